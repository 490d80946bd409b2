# Offset DAC tails and the bias rule

The offset DAC's legs, cells and dumps must carry their share of the bias rule within 5 % at tt,
ss_hot and ff_cold. The bias bench, `signoff sim signoff/wolim.toml bias --corner CORNER`, checks
them at CTLE code 0, where every leg goes to the cells and the dumps carry nothing. Its figures
below are runs with the extracted CTLE and every other block from its schematic. The sweeps over
CTLE codes 0 to 6 are scratch operating points outside signoff of the pads, CTLE, LA, offset DAC and
bias block, connected as in rx_lane, with the bench's reference, at offset codes 0, 31 and 63.

## What failed

With the circuits of commit 0b98d91 the bias bench gave these worst errors.

| Tail | tt | ss_hot | ff_cold |
|---|---|---|---|
| cells (xmc0 to xmc5) | +5.62 % | -2.19 % | +14.43 % |
| base and legs (xmrb, xmrl0 to xmrl5) | -0.07 % | -3.70 % | +4.04 % |
| CPU-s of the run | 58.8 | 91.5 | 29.1 |

The sweep found the cells up to +10.9 % at tt and +20.6 % at ff_cold at CTLE code 6, and the dumps
up to +42 % at ff_cold at CTLE code 1 (offset code 31).

## Cause

There were two. The cells copied a diode-connected unit whose drain sat at its gate, 0.31 to 0.36 V,
while the cells' drains sit one switch vgs below the supply, 0.39 V at ss_hot to 0.63 V at ff_cold.
The pmos copy that feeds the unit (XMPAO) had its drain at the same low voltage. A leg, 0.5 um by 8
um on vbn, carries a share of the lane's 2 um by 0.5 um unit that moves with the corner, 3.7 % low
at ss_hot and 4.0 % high at ff_cold. We take the cause to be its narrow width, because the share of
a 1 um wide leg moves by under 0.5 % over the three corners (table below). The legs' error adds to
every cell's.

## Fix

Each unit (XMNA, XMNB) now sits under a replica of its cells' switch, three 0.15 um switch units
with the gate at vdd for the cells, one for the dumps. Its gate hangs from the top of that stack
through an nmos follower (XMFA, XMFB) whose current, 4.9 uA at tt and 4.3 to 5.5 uA over the
corners, comes from vdd and leaves by its own vbn device (XMKA, XMKB), so no shift current reaches
the unit. The shift is 0.35 to 0.38 V for the cells, which puts their top at 0.64 to 0.75 V and the
unit's drain within 60 mV of the cells'. The dumps' follower is narrower and shifts 0.37 to 0.42 V.
No cell is cascoded. A 2 pF capacitor across each follower damps the loop (later only across the
cells' follower, see The lane's transient at ff_cold). The legs are now 1 um by 17 um, which carries
1/36.5 of the unit within 0.4 % at the three corners, so the rule's leg (1/36.5 of a unit) and the
bookkeeping in the tail list are unchanged.

| Leg | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.5 by 8 um (before) | 0.0 % | -3.7 % | +4.0 % |
| 1 by 16 um | +6.1 % | +5.7 % | +5.8 % |
| 1 by 17 um (now) | +0.4 % | +0.1 % | -0.1 % |

The leg figures are scratch operating points of the bias block and one leg with its drain at 0.58,
0.50 and 0.66 V.

## Result

Bias bench, circuits of commit f3fdfe1 (later commits change only comments), CTLE code 0.

| Tail | tt | ss_hot | ff_cold | Least margin at ss_hot |
|---|---|---|---|---|
| cells (xmc0 to xmc5) | +0.19 % | -1.20 % | +1.20 % | 149.6 mV |
| base (xmrb) | +0.38 % | +0.09 % | -0.01 % | 86.7 mV |
| legs (xmrl0 to xmrl5) | +0.31 % | 0.00 % | -0.07 % | 77.6 mV |
| dumps (xmdp, xmdn) | no current | no current | no current | 497.0 mV |
| worst tail of the lane | 12.67 % (xla.xmu20) | 9.72 % (xla.xmu20) | 16.97 % (xla.xmu20) | |
| CPU-s of the run | 62.0 | 58.4 | 38.5 | |

Every offset DAC tail holds the rule in the bench. The row tail_current still fails on the LA's fb
units. The least margin of the lane at ss_hot is 13.0 mV on xla.xmt3 (12.9 mV before).

Over every CTLE code (scratch sweep) the cells lie between -1.2 % and +3.1 %, the largest at ff_cold
and CTLE code 6, and the base and legs between -0.1 % and +0.7 %. The dumps lie between -4.9 %
(ss_hot, code 6) and +6.2 % (ff_cold, code 1), so they miss the rule at ff_cold with one leg
released. Their series device (1 um for 32 cells) has no replica in whole minimum devices, and one
minimum device runs less dense than it. A series device of 32 minimum units under a 3-unit replica
matches the density but did no better (below).

A scratch transient at ss_hot and ff_cold (supply ramp from 0 in 20 ns, CTLE code 0 to 3 at 300 ns,
offset code 0 to 63 and back) shows the cells' current settled to 1 % in 184 ns after the ramp and
in 133 ns after the CTLE step at ss_hot (135 and 79 ns at ff_cold), against 178 and 70 ns before at
ss_hot. After an offset code step the gate line settles within 1 ns. Without the 2 pF capacitors the
lines rang for about 100 ns after the CTLE step. The dumps, which start from no current at CTLE code
0, reach 90 % of their current 266 ns after the CTLE step at ss_hot, 83 ns later than before, and
158 ns after it at ff_cold. The equalizer training waits 64 cycles of its clock after it changes the
codes.

## Other rows with these circuits

| Bench, corner | Figures | CPU-s |
|---|---|---|
| model, tt | offset DAC range 43.30 mV (least, CTLE code 0, 45.71 mV before), largest step 1.900 mV (2.087 mV before), smallest 1.354 mV, cdr log10 BER -91.83 (-101.29 before), CDR peak phase error 102.0 ps (96.3 ps before), inner eye at the pins 173.67 mV (173.65 mV before) | 615 (555 before) |
| model, ff_cold | offset DAC range 40.71 mV (least, CTLE code 0, against 46.19 mV in the v1.1 CI run), largest step 1.826 mV, LA input and output common modes 0.930 and 0.880 V | 624 |
| model, ss_hot | offset DAC range 45.39 mV (least, CTLE code 0, against 44.92 mV in the v1.1 CI run), largest step 1.964 mV, smallest 1.419 mV, cdr log10 BER -92.55, LA input and output common modes 0.850 and 0.786 V | 779 |
| frontend, ff_cold | linear agreement 0.8 %, linear eye 201.9 mV against the model's 200.4 mV, 148 bits | 137 |
| offset, tt, no mismatch samples (`--samples 0`) | residual 0.914 mV at trimmed code 32 (1.002 mV with the circuits of commit 0b98d91) | 52 |

The range at ff_cold fell by the 14 % that the cells carried above the rule there and the 4 % of the
legs, and it now clears its 40 mV row by 0.71 mV. At tt and ss_hot every one of the 64 codes at each
of the 7 CTLE codes steps up, by 1.35 mV or more, so the conversion stays monotonic there. The
smallest step at ff_cold was not read. The model bench ran at tt, ss_hot and ff_cold, and at tt also
on the circuits of commit 0b98d91 for the figures marked before there. The CDR's estimated error
rate at tt moved by 9.5 decades while the eye at the pins stayed within 0.02 mV. We take the cause
to be the bring-up's codes and phase trace, from which the model's CDR run starts. The trace's mean
moved from 19.28 to 19.16 codes. The estimate stays 80 decades inside its row. The offset bench was
not run with its mismatch samples. The DAC's smaller current lifts the LA's first-stage common mode
(osp and osn at offset code 31, scratch sweep) by 4 to 7 mV at tt, by at most 1 mV at ss_hot and by
10 to 12 mV at ff_cold, to 0.865, 0.815 and 0.915 V.

We also tried the dumps' series devices as 32 minimum units under a 3-unit replica. With the
follower sized for them (0.5 by 1 um) they lay between -1.3 % and +7.7 %, again worst at ff_cold
with one leg released, where the dump unit runs in weak inversion and its gate, and with it the
replica's top, falls while the dumps' drains rise. A shift that does not follow the gate would be
needed there, for instance a regulation loop on the unit's drain. The dumps carry only common-mode
current, split evenly between osp and osn, so we kept the 1 um series device, which also keeps 3.8
um of drain off each of osp and osn.

## Attempts

Worst cell error at CTLE codes 0, 3 and 6 (scratch sweep, offset code 31). An ideal voltage source
in place of the follower set the shift in the first three rows, at CTLE codes 0 and 6 only.

| Circuit | tt | ss_hot | ff_cold |
|---|---|---|---|
| ideal shift 0.35 V, old legs | +1.2 % | -4.3 % | +7.0 % |
| ideal shift 0.45 V, old legs | -1.0 % | -5.5 % | +5.1 % |
| ideal shift 0.55 V, old legs | -2.4 % | -8.4 % | +3.9 % |
| follower 1 by 1 um, leg-sized sink (1.4 uA), new legs | +1.6 % | -0.9 % | +3.6 % |
| follower 1 by 0.5 um, 4.9 uA sink | +0.8 % | -1.9 % | +2.0 % |
| follower 2 by 0.5 um, 4.9 uA sink (now) | +1.3 % | -1.0 % | +3.1 % |

1. A shift alone, with the old legs, could not hold both extreme corners: a larger shift lifts the
   replica switch out of triode at ff_cold but leaves XMPAO too little drain voltage at ss_hot,
   where it lost 1.9 % at 0.45 V and 4.8 % at 0.55 V. The legs' own 3.7 % and 4.0 % left no room.
2. A leg-sized sink for the follower slewed the gate line down at 0.3 mV/ns and took 240 ns to
   settle after start-up. The 4.9 uA sink settled faster but rang, which the 2 pF capacitors damp.
3. A 32 by 4 um pmos mirror moved every cell error by -0.3 to -0.6 % and did not help at ss_hot. The
   1 by 0.5 um follower gave the smallest spread, but its cells run 0.6 % lower at ff_cold and CTLE
   code 0, where the offset DAC range has the least room, so we kept the 2 by 0.5 um one.
## The lane's transient at ff_cold

The CI run on a clean clone of f640a3d, which held these DAC references with a 2 pF capacitor across
each follower, stopped the lane bench at ff_cold at its 30-minute limit. Its block simulations and
bring-up had ended after 10 minutes (codes CTLE 6, fb 0, offset 31 and PI 5, the same as a later
model bench at ff_cold on these circuits), and the lane transient then ran for 20 minutes without
ending. We first withdrew the change (commit 33e9292).

We put the cause in ngspice's time stepping rather than in the circuit. We took the lane deck of the CI run at
33e9292 at ff_cold, cut it to 0.5 ns, put these DAC references in and set the front-end codes by hand
(scratch runs, one thread each, 200 s allowed).

| DAC in the deck | Codes (CTLE, fb, offset) that stalled | Codes that ran, and their time |
|---|---|---|
| earlier DAC, diode references | none | 5, 2, 31 and 5, 2, 28 (21 s) |
| capacitors across both followers | 6, 0, 31 and 5, 2, 28 | 17 others, 15 to 83 s |
| the same, each capacitor behind 2 kohm of rppd | 6, 3, 31 | 4 others, 15 to 26 s |
| capacitor on the cells' follower only | none | 28 (CTLE 0 to 6, fb 0 and 2, offset 28 and 31), 13 to 40 s |
| capacitor on the dumps' follower only | none | 6, 0, 31 and 5, 2, 28 and 6, 3, 31, 20 to 26 s |
| no capacitor | none | 5, 2, 31 and the same three, 15 to 23 s where timed |

In the deck that stalled at 5, 2, 28, every DAC node held its operating point within 1 uV over 0.5
ns when the output step was 0.1 ps instead of the bench's 2 ps, and that run ended in seconds. The
offset code moves only the LA's input, not the DAC's references, so the stall needs both capacitors
and a particular state of the lane around them. We did not find what holds the time step down.

The dumps' follower now has no capacitor. In the scratch transient of the Result section the dumps'
gate line settled to 1 mV 126 ns after the CTLE step at tt, 161 ns at ss_hot and 91 ns at ff_cold
(no capacitor on either follower there), with up to 38 mV of overshoot, against 291 ns at ff_cold
with the capacitor. The cells' loop keeps its capacitor, and their current settles as before: 102 ns
after the CTLE step at tt, 132 ns at ss_hot and 79 ns at ff_cold, and within 1.1 ns of an offset code
step. In design runs of the bias bench on these circuits the worst tail of the lane is 3.08 % at tt,
3.32 % at ss_hot and 3.41 % at ff_cold (LA feedback unit xla.xmu20 at ff_cold), and the DAC's cells
lie within 1.25 % at ff_cold.

With these circuits the lane bench at ff_cold (`signoff sim signoff/wolim.toml lane --corner ff_cold`,
extracted CTLE, commit 965f9ca) ran its transient at the codes that had stalled, CTLE 6, fb 0, offset
31 and PI 5, in 882 CPU-s (951 in the CI run at 33e9292 with the earlier DAC, at CTLE 5 and fb 2).
It carried 136 bits with no error, with an eye of 1418.7 mV and 0.887 UI at the LA output, eye
agreement 3.2 %, linear agreement 0.7 % and 10.97 pJ/bit, in 1423 CPU-s in all.

## The dumps at every CTLE code

The dumps missed the rule at ff_cold with one leg released, and the bias bench, at CTLE code 0, does
not see them. Their drains sit one series device below osp and osn, from 0.11 V below their unit's
drain with six legs released to 0.06 V above it with one at ff_cold (scratch operating points, offset
code 31), and in cells 2 um long that difference moved their current with the number of released
legs. Cells and unit 4 um long (the same 4 um width) take about a quarter off it. Scratch operating points of the pads, CTLE
(extracted), LA, offset DAC and bias block at CTLE codes 1 to 6 and offset codes 0, 31 and 63 give
the dumps' current against their share of the rule:

| Dump cells and unit | tt | ss_hot | ff_cold |
|---|---|---|---|
| 4 um by 2 um (before) | -4.38 to +1.79 % | -4.90 to +0.38 % | -3.69 to +6.29 % |
| 4 um by 4 um (now) | -3.11 to +1.30 % | -3.75 to +0.38 % | -2.69 to +4.57 % |

The lowest figure lies at CTLE code 6 (six legs released) and the highest at code 1 at every corner.
The cells' currents do not move. The dumps' gate line carries twice the gate area, and in the scratch
transient of the Result section it settled to 1 mV 280 ns after the CTLE step at tt, 294 ns at
ss_hot and 177 ns at ff_cold, with up to 46 mV of overshoot, within the 64 clk_125 cycles (512 ns)
that training waits after a code change. The bias bench's figures do not change (3.08, 3.32 and
3.41 % at worst, commit 353c2a2). The lane deck cut to 0.5 ns, as above, ran at 24 code sets (CTLE
6, 5, 3 and 1, fb 0, 2 and 3, offset 31 and 28) in 13 to 102 s each.

The lane bench at ff_cold (`signoff sim signoff/wolim.toml lane --corner ff_cold`, extracted CTLE,
commit 353c2a2) trained to CTLE 5, fb 2, offset 31 and PI 5 with these dumps, and carried 136 bits
with no error, with an eye of 1388.7 mV and 0.823 UI at the LA output, eye agreement 4.1 % and 10.97
pJ/bit, its transient in 782 CPU-s and 1262 CPU-s in all.

