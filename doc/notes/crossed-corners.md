# Crossed corners

The locked corners pair slow devices with heat and the lowest supply, and fast devices with cold and
the highest supply. The specification's ranges (1.14 to 1.26 V, -20 to 85 C) also allow the crossings
below, and we run each block's shortest bench there once. CI does not run them. They live in
benches/crossed.toml, outside signoff/, which holds the four corners and the ctle, demux, pi, lane and
startup benches and no limit rows. `make crossed` runs every bench at every crossing and fails if any run fails
(`make crossed CROSSED_BENCHES=pi CROSSED_CORNERS=ss_cold` runs one).

| Corner | Devices | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot | ff | 1.14 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

Every figure below is from the schematic.

## Results

The pi bench figures below were taken with the clock buffer before its duty and skew change, and the
crossings have not been run again since (clock buffer duty and skew note).

Each bench ran once a corner through `make crossed`. The amplifier and the tail headroom are not
printed by any of these benches, so we add standalone operating-point and AC runs of our own for them at the same corners.

### CTLE, ctle bench

| Corner | Boost span (dB) | Smallest step (dB) | Output common mode (V) | Current (mA) | CPU (s) |
|---|---|---|---|---|---|
| ss_cold | 7.39 | 1.11 | 0.874 | 1.75 | 11 |
| ff_hot | 6.71 | 0.88 | 0.831 | 2.40 | 12 |
| tt_wcs | 7.39 | 1.11 | 0.862 | 2.19 | 12 |
| tt_bcs | 6.72 | 0.88 | 0.920 | 2.20 | 11 |

The specification asks for a span of 5 dB or more and a monotonic boost (smallest step 0.1 dB or
more). Every crossing holds both. A second run on the final circuits (commit 1656e73) gave the same
figures.

### Slicer, demux4 and div4, demux bench

| Corner | Errors | Bits | edg1 margin (ps) | CPU (s) |
|---|---|---|---|---|
| ss_cold | 0 | 128 | 152 | 184 |
| ff_hot | 0 | 144 | 180 | 160 |
| tt_wcs | 0 | 128 | 186 | 192 |
| tt_bcs | 0 | 128 | 186 | 168 |

The project's own rows ask for 0 errors over 96 bits or more. These cells hold no kit resistors or
capacitors, so tt_wcs and tt_bcs give the same figures.

### Phase interpolators and clock buffers, pi bench

Figures in ps. The clock buffer changed during this work (see below), so the table gives both
versions where we ran both.

| Corner | Clock buffer | Largest step | Smallest step | Data-to-edge skew | Duty error | clk to clkb skew | Digital duty error | Digital clk to clkb skew | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | half-size first inverter | 43.5 | 9.7 | 14.1 | 95.2 | 103.6 | 97.4 | 107.4 | 517 |
| ss_cold | full-size first inverter | 40.7 | 15.2 | 6.9 | 10.1 | 13.0 | 12.1 | 18.4 | 672 |
| ff_hot | half-size first inverter | bench failed | | | | | | | 553 |
| ff_hot | full-size first inverter | 37.0 | 23.1 | 3.5 | 11.0 | 9.5 | 9.2 | 13.2 | 571 |
| tt_wcs | half-size first inverter | 39.4 | 19.3 | 4.5 | 15.6 | 12.7 | 14.0 | 16.1 | 619 |
| tt_wcs | full-size first inverter | 38.3 | 21.2 | 4.3 | 15.3 | 13.2 | 13.2 | 17.0 | 588 |
| tt_bcs | half-size first inverter | 38.0 | 21.3 | 4.4 | 19.4 | 18.2 | 17.3 | 21.9 | 604 |
| tt_bcs | full-size first inverter | 37.9 | 22.0 | 4.0 | 19.2 | 18.5 | 17.2 | 22.3 | 598 |

The specification allows 50 ps for the largest step and asks for a monotonic code (smallest step
1 ps or more). The project's row holds the data-to-edge skew to 10 ps, and the design targets give the clock
buffer 15 ps of duty error and 10 ps of clk to clkb skew. At ff_hot the bench stopped with "the loop
pattern crosses 38 ps from a sampling instant, closer than 60 ps", a guard of its loop-delay
measurement, which a later version of the bench replaced by a pattern timed from clkd.

### Limiting amplifier, standalone AC

The amplifier alone is driven at the CTLE's output common mode of that corner (from the ctle bench
above) and loaded by four slicers and its offset DAC at code 32.

| Corner | Gain, fb 0 (dB) | Bandwidth, fb 0 (GHz) | Bandwidth, fb 3 (GHz) | Swing (mVppd) | Output common mode (V) |
|---|---|---|---|---|---|
| ss_cold | 33.2 | 1.65 | 2.18 | 1363 | 0.84 |
| ff_hot | 28.4 | 1.60 | 2.14 | 1444 | 0.80 |
| tt_wcs | 33.2 | 1.72 | 2.30 | 1594 | 0.83 |
| tt_bcs | 29.5 | 1.63 | 2.21 | 1384 | 0.88 |

The design targets are 30 dB, 1.5 GHz and 500 mVppd at tt. Bandwidth and swing hold at every crossing. The gain
falls below 30 dB where the load resistors are at their low corner (tt_bcs, ff_hot), by 0.5 and
1.6 dB. The amplifier before the tail change gave 29.4 and 27.7 dB there, so this is not new. We
checked whether a stronger cross-coupled pair at fb code 0 buys it back: 8 um pairs give 30.0 dB at
tt_bcs but drop the tt bandwidth to 1.51 GHz and the tt_bcs bandwidth to 1.47 GHz, because each
stage's gain-bandwidth is fixed by the pair's fT. The lane's training chooses the fb code on the
eye, and the lane is not run at the crossings.

### Tail headroom, standalone operating point

Same condition as the DC check at ss_hot (CTLE code 0, offset DAC codes 0, 31 and 63, fb codes 0
to 3, PI at code 4 with balanced inputs). Worst vds minus vdss in each block, in mV:

| Corner | LA | CTLE | Offset DAC | PI | Clock buffer |
|---|---|---|---|---|---|
| ss_cold | 85 | 156 | 172 | 80 | 114 |
| ff_hot | 124 | 218 | 245 | 108 | 149 |
| tt_wcs | 114 | 223 | 262 | 106 | 140 |
| tt_bcs | 163 | 225 | 262 | 107 | 180 |

Every tail keeps the 50 mV that we hold it to at ss_hot.

### The lane, lane bench (release v1.1)

`make crossed` now runs the lane bench at the four crossings too. The ff_hot, tt_wcs and tt_bcs rows
come from runs on the v1.1 circuits before the release's CI run (`signoff sim benches/crossed.toml lane --corner
ss_cold,ff_hot,tt_wcs,tt_bcs -j 4`, schematic blocks with the extracted CTLE, four runs side by side
beside other jobs). Each compared 136 bits of PRBS7 on the codes that the logic found on the model of
its own crossing.

| Corner | Codes (CTLE, fb, os, PI) | Errors in 136 bits | LA eye (mV, UI) | Model eye (mV), agreement | Linear agreement | Energy (pJ/bit) | CPU-s |
|---|---|---|---|---|---|---|---|
| ss_cold | 5, 0, 31, 14 | 0 | 1419.6, 0.893 | 1452.9, 2.3 % | 1.6 % | 7.66 | 1637 |
| ff_hot | 6, 3, 31, 20 | 0 | 1240.9, 0.889 | 1291.6, 4.1 % | 0.8 % | 9.91 | 1183 |
| tt_wcs | 5, 2, 31, 2 | 0 | 1473.2, 0.895 | 1516.1, 2.9 % | 0.1 % | 8.65 | 1194 |
| tt_bcs | 6, 3, 31, 19 | 0 | 1411.7, 0.886 | 1448.9, 2.6 % | 0.8 % | 10.17 | 1225 |

At ss_cold the bench first stopped in the operating point of its servo deck. The ss_cold row comes
from a later run at commit 41b0fde (`signoff sim benches/crossed.toml lane --corner ss_cold`, the
CTLE extracted and every other block schematic, beside one other lane run and other jobs), after the
repair described in the next section. The other three rows are the earlier runs and were not run
again. At ss_cold the edge samples were paired with 0 errors in 24 and 21 transitions, and the
sampling instant sat 0.021 UI before the eye centre.

### Start-up, startup bench

The startup bench ran at ss_cold on the present bias block (`signoff sim benches/crossed.toml
startup --corner ss_cold --out build/sim-crossed`, commit b52df8c), and at all four crossings on the
bias block of 08049ee (merged as b2f9277, `--corner ss_cold --out build/sim-crossed-bias1`, then
`--corner ff_hot,tt_wcs,tt_bcs -j 2 --out build/sim-crossed-rest`). The CTLE is extracted and every
other block schematic. The figure is the worst of the reference at 0.9, 1 and 1.1 times its rule,
against the 5 % that the startup_tails row holds at the sign-off corners.

| Corner | Bias block | Worst tail (reference factor) | tail_error_pct | vbn at the rule (V) | Reference at the rule (uA) | Least headroom (mV) | CPU-s |
|---|---|---|---|---|---|---|---|
| ss_cold | present | xosdac.xmrb (0.9) | 30.39 | 0.6120 | 46.04 | -12.7, xla.xmt2 at 1.1 | 33.8 |
| ss_cold | 08049ee | xosdac.xmrb (0.9) | 30.21 | 0.6111 | 46.00 | -8.3, xla.xmt2 at 1.1 | 32.0 |
| ff_hot | 08049ee | xosdac.xmrl0 (1.1) | 18.34 | 0.5295 | 54.97 | +40.5, xla.xmt3 at 1.1 | 34.7 |
| tt_wcs | 08049ee | xosdac.xmc1 (0.9) | 4.90 | 0.5497 | 45.47 | +81.6, xla.xmt3 at 1.1 | 32.5 |
| tt_bcs | 08049ee | xosdac.xmc5 (1.1) | 4.07 | 0.5807 | 55.58 | +59.1, xla.xmt3 at 1.1 | 30.6 |

At ss_cold the ramps end in the deck's DC state with both bias blocks, and that state misses the bias
rule (start-up note). At ff_hot the offset DAC's reference legs run 15.7 to 18.3 % low, the opposite
of their 27 % high at ss_cold, which fits their 1 um by 17 um devices parting from the 2 um by
0.5 um vbn unit at the crossings. We did not compare the ff_hot, tt_wcs and tt_bcs ramps with their
DC points.

## The lane's operating points at ss_cold

### What failed

The lane bench at ss_cold (`signoff sim benches/crossed.toml lane --corner ss_cold`, commit b89ef7b)
stopped in the DC operating point of its block simulations' servo deck. That deck holds the whole
chain at the mid codes, five LAs with their offset DACs at CTLE code 0 and the whole chain twice at
CTLE code 6, each with a servo that holds its LA output at 0 V, and the bias block on vbn. ngspice's
dynamic gmin stepping, true gmin stepping and source stepping failed, and its transient operating
point ran for 32 CPU-min without an end before we stopped it. With the servo deck repaired alone
(commit 1d74977), the bench got through the block simulations and the bring-up and then failed in
the same way at the operating point of the lane transient, where the transient operating point
ended with "timestep too small" and iref at nan.

### Cause

The bias block alone solves at ss_cold (iref 0.4679 V, vbn 0.6113 V, its replica's drain 0.4641 V).
From a supply ramp of 0 to 1.14 V in 20 ns, with every node at 0 V, it reaches the same point within
40 ns, so the circuit starts. Both decks solve by dynamic gmin stepping when a source holds vbn at
the block's own 0.6113 V, and the servo deck's outputs then agree with those of the deck proper
within 0.5 uV (trip -0.8413 mV). Of the servo deck's parts, the whole chain alone or with one LA and
its DAC solves with the bias block on vbn, and the five LAs with their DACs do not, with the whole
chain or without it.

We take it that each stepping carries the bias loop far from its operating point, and that the
blocks on vbn cannot follow it within a step. With equal shunts from each of the bias block's nodes
to ground, the loop takes over between 100 and 300 kohm, where iref falls from 1.26 to 0.48 V and
vbn rises from 0.55 to 0.61 V. The servo loops and the tails of every block on vbn move with it.

### Fix

The servo deck and the lane deck are now each solved first with vbn held at the bias block's own
operating point, which a run of the bias block alone gives. In the servo deck the source drives the
blocks' vbn and the bias block keeps a node of its own. In the lane deck the source sits on
xlane.vbn. Every node voltage of that solution then starts the deck proper as a .nodeset. The
figures still come from the deck with the bias block on vbn, since a nodeset only starts the search.
In our runs of the ss_cold decks outside signoff, the held servo deck took 16 CPU-s and the deck
proper then solved without stepping in 4 CPU-s. The held lane deck took 21 CPU-s, and the lane's
transient then found its initial point without stepping. The bias block is unchanged, and so are
the other decks that hold it. The ac, dac, curve and limit decks and the pi bench's deck solved at
ss_cold in the runs below, and the ctle bench's deck in the runs at the crossings above.

| Attempt | What it did |
|---|---|
| .nodeset of the bias block's five nodes from its own operating point, servo deck | the steppings ran again, and source stepping completed with the values to five digits (79 CPU-s) but failed with the same values to six, so we did not keep it |
| iteration limits raised (itl1 1000, itl2 200), servo deck, as a diagnosis only | itl1 changed nothing, and with itl2 source stepping completed on the whole deck but failed on the cut deck of the whole chain and the five LAs |
| each deck solved first with vbn held, then started from that solution (kept) | both decks solve at ss_cold, and the figures at tt are those of the CI run |

ngspice's transient operating point is no fallback here. On the cut deck of the whole chain and the
five LAs it ended "successfully" with the mid chain's servo at -25.7 mV against -0.84 mV.

### Runs

CPU-s are the bench's own cpu_s, or the shell's user and system time where it printed none. The
CTLE is extracted and every other block schematic.

| Bench, corner, commit | Figures | CPU-s |
|---|---|---|
| lane, ss_cold, b89ef7b | no operating point for the servo deck, stopped by hand after 32 CPU-min in the transient operating point | 2215 |
| lane, ss_cold, 1d74977 | block simulations and bring-up ran (codes 5, 0, 31, 14), no operating point for the lane transient | 801 |
| model, tt, 1d74977 | codes 5, 2, 31, 19, cdr log10 BER -94.03, jtol log10 BER -25.44 at 5 MHz, offset DAC range 47.31 mV and largest step 2.161 mV, inner eye at the pins 174.28 mV with Q 18.61, as in the CI run at 33e9292 | 466 |
| lane, ss_cold, 41b0fde | codes 5, 0, 31, 14, 0 errors in 136 bits, LA eye 1419.6 mV and 0.893 UI, model eye 1452.9 mV (2.3 %), linear agreement 1.6 %, 7.66 pJ/bit, pairing 0 errors in 24 and 21 transitions | 1637 |
| lane, tt, 41b0fde | codes 5, 2, 31, 19, 0 errors in 136 bits, LA eye 1427.5 mV and 0.881 UI, model eye 1450.4 mV (1.6 %), 9.25 pJ/bit, pairing 0 errors in 23 and 20 transitions, as in the CI run at 33e9292 | 1253 |

The two held decks add about 20 CPU-s each to every run of the block simulations and of a lane
transient, at every corner. The lane bench at tt took 1253 CPU-s against 1304 in the CI run, on a
machine with other load.

## What failed and what was done

At ss_cold the clock buffers fell apart. The duty error reached 95 ps and clk to clkb 104 ps, and the
data-to-edge skew (14 ps) broke the project's row. The first inverter after the coupling capacitors
was half of the table's cell and self-biased at its trip point, about 0.58 V. At ss and -20 C both of
its devices are then barely on, and with the 0.4 V that reaches its input it could not swing its
output to the rails within a half period (its output stayed between 0.27 and 1.11 V).

We made the first inverters and the trip replica the table's full cell (pmos 2 um, nmos 1 um), so
that the inverter drives the second stage at fan-out 1. In standalone runs of one PI and its buffer
at code 4, the duty error at ss_cold fell from 95 to 10 ps, and the other corners moved by a few ps
(tt 13 to 14 ps, ss_hot 2 to 7 ps). A larger swing into the inverters (5 kohm limiter loads) or a
capacitor on the trip node helped much less. The buffer is now 73 ps faster at ss_hot, 38 ps at tt
and 20 ps at ff_cold, so every PI table and code file made before the change is stale.

What stays unmet at the crossings:

- clk to clkb skew is 13.0 ps at ss_cold for the data and edge buffers and 18.4 ps for the digital
  buffer, against the design target of 10 ps. The digital buffer misses it at ss_hot as well (13.7 ps).
- At tt_bcs the duty error is 19.2 ps and the clk to clkb skew 18.5 ps with the new buffer, much as
  with the old one, against 15 and 10 ps. At tt_wcs the old buffer gave 15.6 and 12.7 ps. The
  buffer misses both targets at tt as well (17.0 and 16.2 ps, see the tail headroom note).
- With the new buffer and the current pi bench (loop delay 6.64 and 6.65 ns), ff_hot passes every
  PI figure but the digital buffer's 13.2 ps skew, and tt_wcs reads 15.3 ps of duty error and 13.2 ps
  of skew (`signoff sim benches/crossed.toml pi --corner ff_hot`, then `tt_wcs`, schematic).
- The amplifier's small-signal gain is under 30 dB at tt_bcs and ff_hot (above).
