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


## The dump loop's margin

The design review of v1.1 (finding X1) found the dumps' reference loop, unit XMNB under its replica
switch XMQB, node tb, follower XMFB and the gate line nb over the 64 dump cells, with 6.8 degrees of
phase margin at ss_hot and CTLE code 1. We measured both loops of the DAC with scratch AC decks of
the pads, CTLE (extracted), LA, offset DAC and bias block, connected as in rx_lane with the bench's
reference, at fb code 0 and offset code 31. Each loop is broken at its follower's gate (XMFB, XMFA),
which follows its line through an ideal buffer and a low-pass at 0.16 uHz plus the AC source, and
the loop gain is T = -v(line)/v(gate). The follower's gate is left off its line there.

| Loop, CTLE codes | Circuit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| dumps, 1 to 6 | commit ec4fa2b | 10.5 to 15.8° at 21.9 to 34.2 MHz | 8.3 to 17.5° at 18.7 to 26.2 MHz | 15.1 to 18.0° at 25.1 to 40.7 MHz |
| dumps, 1 to 6 | now | 64.4 to 70.9° at 4.64 to 9.25 MHz | 64.9 to 71.7° at 3.24 to 6.63 MHz | 63.5 to 68.7° at 6.24 to 12.0 MHz |
| cells, 1 to 6 | commit ec4fa2b | 55.5 to 58.9° at 4.00 to 4.34 MHz | 57.6 to 61.1° at 2.83 to 3.07 MHz | 54.4 to 57.3° at 5.49 to 5.96 MHz |
| cells, 0 to 6 | now | 62.3 to 66.1° at 2.38 to 2.60 MHz | 63.8 to 67.7° at 1.67 to 1.83 MHz | 61.5 to 64.9° at 3.31 to 3.62 MHz |

The dumps' least margin lies at code 1 or 2 before and at codes 4 to 6 now. Code 0 releases no leg,
so there is no dump loop there. The cells' figures are of commit ebbb16d, whose cells' loop is the
same.

### Cause

The loop has two poles well below its crossover: tb, a high-impedance node whose resistance falls
as the current rises, and the gate line, about 7 pF behind the follower. Its gain follows the
released legs' current, 1.25 uA in the unit at code 1 and 7.36 uA at code 6 (ss_hot). A capacitor
at tb alone makes tb the dominant pole, but its crossover then moves with that current, and one
value can't serve both ends (review finding Y1).

### Fix

A series 70 kohm of rppd and 0.5 pF of cap_cmim now run from tb to ground (XRZB, XCZB). Below their
zero at 4.5 MHz the capacitor holds tb's pole low. Above it tb looks like 70 kohm and the loop falls
through its crossover with the gate line's pole alone, so the zero adds the phase back where the
loop crosses over. The crossover still moves with the legs, 3.2 MHz at code 1 and 6.6 MHz at code 6
at ss_hot, while the margin moves by 6.8 degrees at most over the codes. No capacitor goes across
XMFB.

At code 0 tb falls to ground. Left on tb, the capacitor had to be charged again by one leg's 1.25
uA, and the dumps settled 620 ns after the step from code 0 to 1 at ss_hot. After the step back it
discharged through the fading unit, and the dumps took 1030 ns to fall within 1 % of their current.
So at code 0 a pmos on ctle5 (XMZP) lets go of tb and an nmos (XMZC) parks the capacitor on pa,
which sits at 0.52 to 0.70 V over the corners, close to tb's 0.59 to 0.61 V at code 1. Only code 0
sets ctle5. The capacitor comes back to tb already near its level. At power-up with a code other
than 0 the capacitor starts from ground. That case was not simulated.

The cells' loop had 54.4 to 61.1 degrees with 2 pF across XMFA. With 3.5 pF it has 61.5 to 67.7
degrees at codes 0 to 6.

The bias bench (CTLE code 0) on commit ebbb16d, with the bias block of v1.1, is unchanged to the
last digit: worst tail of the lane 3.08 % at tt, 3.32 % at ss_hot and 3.41 % at ff_cold, least
margin 100.4, 19.2 and 139.9 mV. On commit e3b77a7, with the bias block of the bias loop margins
note, it gives 3.09, 3.77 and 3.89 % (LA feedback unit xla.xmu20 at tt and ff_cold, clock buffer
tail xbufd.xmtb at ss_hot) and 100.4, 21.3 and 139.4 mV, and the DAC's cells lie within +0.22,
-1.59 and +1.62 %. The scratch operating points at CTLE codes 1 to 6 (bias block of v1.1) give the
dumps -3.11 to +1.30 % at tt, -3.75 to +0.38 % at ss_hot and -2.69 to +4.57 % at ff_cold, as in the
previous section.

### Settling

A scratch transient at ss_hot of the same blocks steps the CTLE code from 0 up to 6 and back to 0,
each code held 1.5 us, with 100 ps control edges and a time step of at most 2 ns. It times each
offset DAC tail (cells, dumps, base, legs and both units) and the LA's three tails, from the step to
the last time its current lies more than 1 % off its mean over the last 100 ns of the hold. After
the step to code 0, where the dumps end near 0.1 uA of leakage, the band is 1 % of their current
before the step. The slowest tail is a dump at every step but the one from 5 to 6, where it is the
cells' unit XMNA.

| Step | 0>1 | 1>2 | 2>3 | 3>4 | 4>5 | 5>6 | 6>5 | 5>4 | 4>3 | 3>2 | 2>1 | 1>0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| commit ec4fa2b, ns | 688 | 382 | 255 | 192 | 140 | 122 | 158 | 209 | 273 | 381 | 550 | 225 |
| now, ns | 288 | 216 | 177 | 152 | 134 | 134 | 160 | 177 | 201 | 237 | 314 | 236 |

Every step now settles within the 512 ns that training waits. The cells settle within 132 ns at
every step.

### Attempts

The series pair was chosen from these scratch runs, at ss_hot unless marked, without the switches
to pa. The settling column is the slowest of the steps among codes 1 to 6.

| tb to ground | Code 1 | Code 6 | Code 6, ff_cold | Slowest step, codes 1 to 6 |
|---|---|---|---|---|
| 20 kohm, 1 pF | 63.4° at 1.84 MHz | 47.9° at 3.58 MHz | 47.3° at 6.29 MHz | |
| 35 kohm, 1 pF | 73.2° at 1.93 MHz | 63.1° at 4.07 MHz | 63.1° at 7.36 MHz | |
| 50 kohm, 0.5 pF | 62.0° at 2.96 MHz | 56.6° at 5.66 MHz | 56.7° at 10.1 MHz | 408 ns (2>1) |
| 50 kohm, 0.75 pF | 73.2° at 2.43 MHz | 66.1° at 5.12 MHz | 65.7° at 9.33 MHz | 372 ns (2>1) |
| 50 kohm, 1 pF | 81.5° at 2.10 MHz | 72.6° at 4.85 MHz | 71.5° at 8.99 MHz | 402 ns (2>1) |
| 70 kohm, 0.5 pF (now) | 69.7° at 3.18 MHz | 64.4° at 6.57 MHz | 62.9° at 11.9 MHz | 310 ns (2>1) |
| 70 kohm, 1 pF | 89.5° at 2.47 MHz | 76.9° at 6.18 MHz | 73.4° at 11.5 MHz | |

Without the switches every pair took 620 to 938 ns after the step from code 0 to 1 and 1011 to 1499
ns after the step back. Switched to tb at codes 1 to 6 but left floating at code 0, the capacitor
started from ground after the deck's operating point, and the step from code 0 to 1 took 558 to
1094 ns. With 3 pF across the cells' follower their loop kept 59.8 degrees at ff_cold and code 6,
and with 4 pF 62.9 degrees.

The switch was first a transmission gate, an nmos of 1 um on ctle5b beside a pmos of 2 um (commit
ebbb16d). It gave the same margins within 0.9 degrees, but the cut lane deck below ran 136 to 347 s
(wall) at six of 42 code sets (CTLE 0, fb 3, offset 31 and 28, and 3, 2, 28, 4, 3, 31, 4, 3, 28 and
4, 0, 28) against 8 to 77 s at the others. At CTLE 3, 2, 28 and 4, 3, 31 the DAC of commit ec4fa2b took 12
and 14 s, the same with 3.5 pF across the cells' follower 9 s each, the gate with an ideal 70 kohm
34 and 12 s, the rppd and capacitor with no switch 24 and 17 s, and an nmos alone 15 and 27 s. With
the rppd on the capacitor's side of the gate, or with the pmos's well on its source, the run at 4,
3, 31 had not ended after about 150 and 60 s when we stopped it. We did not find why. An nmos alone held 18 degrees at ss_hot and code 6,
and the pmos alone of 4 um ran both sets in 16 and 27 s.

In the first AC decks the loop was broken by 1 kH from tb to the gate and 1 F from the gate to the
source. With the series pair of rppd and cap_cmim those decks gave noise for T above 1 MHz, though
either device alone beside an ideal one gave a smooth curve (an ideal 50 kohm with the 1 pF
cap_cmim 79.2 and 71.1 degrees at codes 1 and 6, close to the review's 77 and 69). We did not find
why. Below 10 kHz the inductor also loaded tb and read the DC gain about 4 dB low. The buffer and
low-pass break gave the figures of this section.

### The loops bench

The loops bench (`signoff sim signoff/wolim.toml loops --corner CORNER`, extracted CTLE, commit
e3b77a7 with the bias block of the bias loop margins note) breaks each loop at its follower's gate
with the gate's load kept on the line, and agrees with the scratch decks within 1.1 degrees.

| Loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| dumps, codes 1 to 6 | 63.5 to 70.2° at 4.54 to 9.19 MHz | 64.2 to 71.0° at 3.17 to 6.58 MHz | 62.5 to 67.9° at 6.11 to 12.0 MHz |
| cells, codes 1 to 6 | 62.1 to 65.5° at 2.38 to 2.54 MHz | 63.6 to 66.9° at 1.66 to 1.79 MHz | 61.4 to 64.4° at 3.32 to 3.52 MHz |
| CPU-s of the run | 33.4 | 112.9 | 25.2 |

The dumps' gain margin is 26.3 dB or more at ss_hot. At ss_hot its code steps settled within 315 ns
(from 2 to 1, xosdac.xmdn), each within 2 ns of the scratch deck's but the step to code 0, after
which the bench does not time the dumps.

### The lane at ff_cold

The lane deck at ff_cold cut to 0.5 ns, as in The lane's transient at ff_cold, started from the lane
bench's guesses (vbn held at the bias block's own, then node sets), with the bias block of v1.1 and
the codes set by hand. With this DAC it ran at 40 of the 42 code sets of CTLE 0 to 6, fb 0, 2 and 3
and offset 28 and 31, in 10 to 95 CPU-s, the three that had stalled among them (CTLE 6, fb 0,
offset 31 in 61 s, 5, 2, 28 in 95 s and 6, 3, 31 in 65 s). We stopped the run before 6, 2, 28 and
6, 3, 28. Without the guesses the deck at 3, 0, 31 took 496 s with the transmission gate and had
not ended after 530 s with the DAC of commit ec4fa2b, and 12 and 44 s with them. We did not look
where the time went.

The lane bench at ff_cold (`signoff sim signoff/wolim.toml lane --corner ff_cold`, extracted CTLE)
ran twice.

| Run | Codes (CTLE, fb, offset, PI) | Errors in bits | Eye at the LA output | Eye and linear agreement | Energy | CPU-s, transient and all |
|---|---|---|---|---|---|---|
| commit ebbb16d, bias block of v1.1 | 5, 2, 31, 5 | 0 in 136 | 1388.7 mV, 0.823 UI | 4.1 %, 1.1 % | 10.97 pJ/bit | 871, 1456 |
| commit e3b77a7, bias block of the bias loop margins note | 6, 0, 31, 5 | 0 in 136 | 1424.2 mV, 0.887 UI | 3.2 %, 0.7 % | 11.02 pJ/bit | 1130, 1682 |

The second run took 28 min 15 s of wall time on a shared machine, close to the bench's 30 minutes.
Its transient ran 28 % longer than the one at the same codes in the section above (882 CPU-s with
the earlier DAC and bias block). We did not separate the DAC's share from the bias block's.
