# Bias mirrors and the reference rule

The lane's bias rule is a current that tracks 1/R of rppd, as a bandgap voltage over an rppd
resistor gives. The benches feed the iref pin 0.6 V over 2 by 92.6 um of rppd, which is 50.0 uA at
tt, 45.0 uA at ss_hot and 55.9 uA at ff_cold. Every load drop in the lane is then the same at every
corner. A CML tail must carry its unit count times that current within 5 %.

The bias bench checks this. It holds the CTLE, LA, offset DAC, both PIs and the three clock buffers,
connected as in rx_lane, at CTLE code 0, and steps through twelve DC operating points that cover
offset codes 0, 31 and 63 with fb codes 0 to 3, and PI codes 0 to 28 in steps of 4 (the edge PI 8
codes later). It prints the worst current error and the least headroom over every tail. Figures
below are schematic runs except where the CTLE is named, which is its extracted netlist.

## What failed

With the bench reference in place of the ideal 50 uA source and the v1.0 circuits, the bench gave
these worst errors and margins (bias bench, extracted CTLE, commit 1b0f786, 18 to 29 CPU-s a corner).

| Tail | tt | ss_hot | ff_cold |
|---|---|---|---|
| CTLE | +2.1 % | -9.1 % | +15.7 % |
| LA stage 3 | -3.8 % | -13.4 % | +13.4 % |
| LA fb units | -17.8 % | -26.2 % | -7.1 % |
| offset DAC cells | +5.6 % | -7.6 % | +21.2 % |
| PI cells | -4.2 % | -14.7 % | +8.3 % |
| clock buffer | -2.3 % | -11.9 % | +10.5 % |
| worst, all tails | 17.76 % | 26.21 % | 21.15 % |

## Cause

Every mirror in the chain works at a drain voltage other than its diode's. In the bias block the
pin's diode sat at 0.60 V and its copy at 0.485 V at ss_hot. In each block the first unit on vbn
sits under a pmos diode, at 1.14 - 0.66 = 0.48 V at ss_hot and 1.26 - 0.61 = 0.65 V at ff_cold,
against 0.60 V and 0.53 V for a diode-connected vbn unit. A 2 um by 0.5 um unit moves 2.8 % per
0.1 V there, so that step alone costs 3 % either way. The tails of a 12 um by 0.5 um unit sit at
0.22 to 0.34 V at ss_hot and 0.34 to 0.43 V at ff_cold, against their diode's 0.37 and 0.35 V, and
move 7 % per 0.1 V. The fb units are 3 um fingers on a diode of 6 um fingers, whose current density
at one gate voltage is about 15 % lower (narrow-width effect). The errors add up in the same
direction at each extreme corner, because all of them follow the supply.

## Fix

The bias block now holds its vbn unit with its drain at the drain voltage that each block's own vbn
unit sees. A replica of a block's input mirror (a vbn unit under an 8 um by 0.5 um pmos diode) gives
that voltage, and a small pmos-input amplifier drives vbn until the unit on the pin sinks the pin's
current at it. A Miller capacitor from the pin to vbn stabilizes the loop, and a weak device lifts
vbn from ground at start-up. A 2 uA step on the pin settles in about 40 ns with no ringing
(transient, ss_hot). The pin now sits within 5 mV of the replica at every corner.

In the LA the tails moved to a 48 um by 2 um unit, whose current moves 5 % per 0.1 V. The fb units
are two of its eight fingers, so they share its geometry. The pmos pair of the local mirror is
32 um by 2 um. The unit's diode sits under a cascode whose gate is a replica of the second stage's
input common mode (a reference current through 4.5 kohm of rppd), so its drain follows the tails'
drains over supply and temperature where there is room for the cascode.

The CTLE's local mirror is unchanged, because its devices are drawn, and so are the PI and the clock
buffer, which belong to another part of this release.

## Result

Worst error and least margin per tail (bias bench, extracted CTLE, circuits at commit 51c0259).

| Tail | tt | ss_hot | ff_cold |
|---|---|---|---|
| CTLE | +2.1 % | -3.0 % | +8.2 % |
| LA stage 1 | +3.9 % | +1.9 % | +7.1 % |
| LA stage 2 | +3.1 % | +0.8 % | +6.6 % |
| LA stage 3 | +5.4 % | +2.8 % | +8.7 % |
| LA fb units | +12.7 % | +9.7 % | +17.0 % |
| offset DAC legs | -0.1 % | -3.7 % | +4.0 % |
| offset DAC cells | +5.6 % | -2.2 % | +14.4 % |
| PI shapers | -6.1 % | -9.6 % | -2.2 % |
| PI cells | -4.2 % | -9.7 % | +2.1 % |
| clock buffer stages | -2.3 % | -6.9 % | +4.2 % |
| worst, all tails | 12.68 % | 9.72 % | 16.98 % |
| CPU-s | 60.2 | 64.7 | 32.5 |

The 5 % rule is not met. What is left has one cause in every block that we could change: a
diode-connected unit can only copy a tail whose drain sits near its own gate voltage. At ff_cold the
tails' drains (0.37 to 0.52 V) lie above the unit's gate (0.30 V for the LA), and a cascode over the
diode can only put its drain below its gate. The LA's replica works at ss_hot and tt and runs out of
room at ff_cold, where it leaves the diode's drain at 0.28 V. The fb units' drains sit higher still
(0.44 to 0.52 V at ff_cold), on the sources of the feedback and cross-coupled pairs, and the DAC
cells (0.39 to 0.56 V) lie above their long diodes in the same way.

## Attempts

1. The pin straight into a vbn diode, with the bias block's own pmos stage removed. This took 3 to
   4 % off every tail (ss_hot worst 23.8 %, ff_cold 17.4 %), but left each block's first unit 3 %
   off either way, because a diode sits at its gate voltage and the blocks' units do not.
2. The bias amplifier above, and in the LA a replica pair whose gates were the second stage's own
   inputs. That loop fed back positively through the stage's load drop and latched the amplifier
   at ss_hot and ff_cold (tail errors of +269 % and -100 %). An independent common-mode replica
   replaced it (LA stage errors +0.4 to +9.1 % over the three corners with 12 um by 0.5 um units).
3. Long units in the LA (48 um by 2 um). This is the present design. A 96 um by 2 um unit lowered
   vdss by 19 mV at ss_hot, but its diode's gate fell to 0.27 V, which left the replica cascode no
   room at any corner, and the errors grew to +2.1 to +11.7 % on the stages and up to +23 % on the fb
   units. Lower density also makes a unit more sensitive to its drain voltage (weak inversion).

The next step is a regulation loop in each block like the bias block's, which drives the tails'
gate line from a comparison of the unit's drain with a replica of the tails' drains. Its dominant
pole has to be the gate line, which carries about 75 pF of tail gates in the LA, so the unit's drain
needs a low impedance, for instance the source of the replica pair itself with the current compared
at its drain through a level-shifting follower. We did not build it in this release.

## Other rows with these circuits

These runs hold the bias block and LA of commit 51c0259 and the extracted CTLE.

| Bench, corner | Figures | CPU-s |
|---|---|---|
| model, ss_hot | offset DAC range 44.92 mV (least over CTLE codes), step 2.012 mV (largest), cdr log10 BER -135.6 | not recorded |
| ctle, ss_hot | boost span 7.53 dB, smallest step 1.16 dB, bandwidth 3.05 to 3.17 GHz | 61 |
| offset, tt, 30 samples | residual 0.44 to 2.40 mV at the pins, all samples | 1416 |
| lane, ss_hot | 0 errors in 136 bits, eye 1434.9 mV and 0.891 UI at the LA output, model agreement 2.5 %, pairing errors 0 | 1399 |

The lane run under signoff sim stopped at its 30-minute limit on a machine loaded to about 9 runs on
8 cores, so the figures above come from the same bench command run by hand on the header and cell
netlist that signoff had written for it. The offset figure is a schematic run of every block but the
CTLE.

## Local references in the LA

### What failed

The LA of commit 51c0259 missed the rule at every corner, most at the fb units (bias bench, extracted
CTLE, run at commit 0b98d91 with the same LA, 59, 90 and 43 CPU-s at tt, ss_hot and ff_cold).

| Tail | tt | ss_hot | ff_cold | Least margin at ss_hot |
|---|---|---|---|---|
| LA stage 1 (xmt1) | +3.93 % | +1.93 % | +7.09 % | 58.0 mV |
| LA stage 2 (xmt2) | +3.11 % | +0.82 % | +6.57 % | 28.6 mV |
| LA stage 3 (xmt3) | +5.36 % | +2.77 % | +8.68 % | 12.9 mV |
| LA fb unit xmu10 | +10.74 % | +7.64 % | +15.23 % | 44.5 mV |
| LA fb unit xmu11 | +9.15 % | +5.93 % | +13.74 % | 46.6 mV |
| LA fb unit xmu20 | +12.68 % | +9.72 % | +16.98 % | 34.8 mV |
| LA fb unit xmu21 | +12.66 % | +9.67 % | +16.94 % | 36.8 mV |

### Cause

The unit's diode sat under a cascode whose gate was the common-mode replica, and the cascode's drain
was the diode's own gate. At ff_cold that put the cascode in triode (0.02 V across it), and the diode's
drain sat at 0.28 V against the stage tails' 0.35 to 0.42 V, which cost the stages 5 to 9 %. The fb
units sit higher still, at the sources of their pairs, 0.38 to 0.60 V at ff_cold. There the unit's
current moves 5 % per 0.1 V, which gave the fb units 7 to 17 % over the twelve points. Their drains
also span 0.2 V with the codes, because a pair's common source follows the larger of its gates, and at
offset codes 0 and 63 the whole amplifier is switched to one side. Even a unit at the middle of that
span would leave a 12 um by 2 um fb unit about 5 % off at both ends.

### Fix

The LA now has two gate lines, each under a local reference in the pattern of the interpolator's
(note on the tail currents of the interpolator and clock buffer). Each reference unit sits under a
replica of the stack above its tails, and its gate hangs from the top of the stack through a level
shift, a quarter unit in rppd. The shift current enters by its own pmos and leaves by its own vbn
device, and 1 pF lies across the shift. No tail is cascoded and no tail or instance name changed.

| Line | Reference unit | Replica above it | Shift | Tails on it |
|---|---|---|---|---|
| vtail | one 48 um by 2 um unit (XMB4) | a 4 um stage pair device (XMR) | 50 um of rppd, 0.33 V | xmt1, xmt2, xmt3 |
| vtailfb (new) | four fb lsbs, 36 um by 6 um each (XMB6) | four lsb switches, 4 um (XMRS), and a 5.33 um by 0.26 um fb pair device (XMRF) | 70 um of rppd, 0.45 V | xmu10, xmu11, xmu20, xmu21 |

Both replica devices have their gates on one common-mode replica, a reference current through 9.7 um
of rppd (0.28 V below vdd at tt), rather than on the stages' own lines. A replica on the inputs of
stage 2 or 3 would see the previous stage's tail, which hangs on the same gate line, through that
stage's load, a positive feedback like the one that latched the earlier amplifier loop (attempt 2
above). The fb units moved from 12 um by 2 um to a unit of their
own, 36 um by 6 um at a quarter of the reference current. Its current moves 6.9 % from 0.38 to 0.60 V
of drain at ff_cold against 9.5 % for the old unit (kit model), and its vdss is the same 0.17 V at
ss_hot. The fb reference holds four lsbs so that the shift's mismatch (up to 3 % of 12.5 uA at ff_cold)
lands a quarter on the unit. The LA draws 5.53, 4.95 and 6.23 mA at tt, ss_hot and ff_cold against
5.64, 4.95 and 6.54 mA before (operating point at CTLE code 3, offset code 31, fb code 1), because the
tails no longer run high. The fb reference and the two shift currents add 75 uA at tt.

### Result

Worst error over the bench's twelve points and least margin at ss_hot of every LA tail (bias bench,
extracted CTLE, circuits at commit 7e442be).

| Tail | tt | ss_hot | ff_cold | Least margin at ss_hot |
|---|---|---|---|---|
| LA stage 1 (xmt1) | -0.23 % | +0.30 % | -0.68 % | 60.0 mV |
| LA stage 2 (xmt2) | -1.00 % | -0.96 % | -0.89 % | 34.2 mV |
| LA stage 3 (xmt3) | +1.80 % | -1.70 % | +2.20 % | 19.2 mV |
| LA fb unit xmu10 | -2.72 % | -2.70 % | +2.47 % | 53.5 mV |
| LA fb unit xmu11 | -2.66 % | -2.63 % | -2.37 % | 55.6 mV |
| LA fb unit xmu20 | +3.09 % | +3.11 % | +3.42 % | 43.6 mV |
| LA fb unit xmu21 | +3.09 % | +3.10 % | +3.42 % | 45.6 mV |
| CPU-s of the run | 59.6 | 69.1 | 38.1 | |

Every LA tail now holds the rule at the three corners, within 3.42 %. The least margin of the lane at
ss_hot is still xla.xmt3 and rose from 12.9 to 19.2 mV, because the tail no longer runs 2.8 % high.
The same runs give the other blocks' tails as follows, none of which this change touches.

| Tail | tt | ss_hot | ff_cold |
|---|---|---|---|
| CTLE (drawn) | +2.11 % | -3.01 % | +8.21 % |
| offset DAC legs | -0.07 % | -3.71 % | +4.04 % |
| offset DAC cells | +5.65 % | -2.18 % | +14.49 % |
| PI shapers | +2.09 % | +1.11 % | +3.37 % |
| PI cells | +0.25 % | -0.84 % | +1.72 % |
| clock buffers | -1.59 % | -3.32 % | +1.65 % |
| worst, all tails | 5.65 % (xosdac.xmc2) | 3.71 % (xosdac.xmrl0) | 14.49 % (xosdac.xmc1) |

The row tail_current now fails only at tt and ff_cold, on the offset DAC cells and at ff_cold the
CTLE.

### Steps

The sizes came from scratch operating points outside signoff: the bench's pads, CTLE (extracted), LA,
offset DAC and bias block, its reference and its twelve offset and fb points, with the PIs and clock
buffers left out because they share only the supply and vbn with the front end. At the present circuit
these points give the bias bench's LA figures to the hundredth of a percent.

| Step | Worst LA tail, tt | ss_hot | ff_cold |
|---|---|---|---|
| stage replica 5 um under a 50 um shift, common mode 12.5 um; fb reference one 24 um by 4 um lsb under a 1.33 um pair device and a 50 um shift, its own common mode 8.3 um | not run | 4.76 % | 4.23 % |
| common mode 10 um; fb reference four lsbs; fb shift 70 um | 4.37 % | 4.49 % | 3.98 % |
| fb common mode 9.4 um | 3.67 % | 3.79 % | 3.58 % |
| fb units 36 um by 6 um | 3.21 % | 3.17 % | 3.24 % |
| one common mode for both replicas, 9.7 um | 3.09 % | 3.11 % | 3.42 % |
| stage replica 4 um (final) | 3.09 % | 3.11 % | 3.42 % |

In the first step the fb replica pair sat in triode at ff_cold (0.11 V across it under the 50 um
shift), and the shift's pmos and sink differed by 3 % there, which landed whole on a one-lsb unit. The
last step moved only the stage tails, from -2.48 to +1.50 % to -1.70 to +2.20 % over the corners.

### Start-up

A scratch transient of the same front end (offset code 31, fb code 1, supply ramped from 0 in 20 ns, a
20 mV supply step at 1.4 us) shows both lines reaching their operating points with no ringing, vtail
from below and vtailfb with 0.12 mV of overshoot. The new vtail settles within 2 mV in 0.80 us at
ss_hot and 0.47 us at ff_cold, against 0.56 and 0.37 us before, because the 75 pF of tail gates now
charges through the 26 kohm shift. vtailfb settles in 0.23 and 0.13 us. The supply step moves each
gate line by less than 0.6 mV, as it moved the old vtail by 0.5 mV.

### Other rows with these circuits

| Bench, corner | Figures | CPU-s |
|---|---|---|
| frontend, ss_hot | linear eye 244.44 mV, model 245.22 mV, agreement 0.3 %, rms difference 2.66 mV (v1.1 CI run 244.5, 245.3 mV, 0.3 %, 2.85 mV) | 211 |
| frontend, ff_cold | linear eye 201.93 mV, model 200.38 mV, agreement 0.8 %, rms difference 0.99 mV (v1.1 CI run 201.9, 200.4 mV, 0.8 %, 1.01 mV) | 156 |
| lane, tt | bring-up codes 5, 1, 31, 3 (v1.1 CI run 5, 0, 31, 19), 0 errors in 136 bits, eye at the LA output 1421.8 mV and 0.882 UI (1471 mV, 0.882 UI), model eye 1455.5 mV (1511 mV), agreement 2.4 % (2.7 %), sample offset 0.023 UI (0.018), pairing errors 0, energy 9.27 pJ/bit (9.34) | 1270 |
| lane, ff_cold | bring-up codes 6, 0, 31, 5 (v1.1 CI run 6, 0, 31, 21), 0 errors in 136 bits, eye at the LA output 1422.4 mV and 0.883 UI (1510 mV, 0.882 UI), model eye 1464.7 mV (1561 mV), agreement 3 % (3.4 %), sample offset 0.014 UI, pairing errors 0, energy 11.09 pJ/bit (11.28) | 1441 |
| model, ss_hot | bring-up codes 6, 2, 31, 15 as in the v1.1 CI run, cdr log10 BER -103.27 (-92.7), jtol log10 BER -38.31 (-37.8), offset DAC range 45.47 mV (44.9) and largest step 2.037 mV (2.01), LA input and output common mode 0.8498 and 0.7907 V | 607 |
| model, tt | bring-up codes 5, 1, 31, 3 (v1.1 CI run 5, 0, 31, 19), cdr log10 BER -104.93 (-101.3), jtol log10 BER -26.42 at 5 MHz (-26.2), offset DAC range 47.18 mV (45.7) and largest step 2.155 mV (2.09), inner eye at the pins 173.65 mV, Q 18.45 (174 mV, 18.4), LA input and output common mode 0.8919 and 0.8479 V | 533 |
| model, ff_cold | bring-up codes 6, 0, 31, 5 (6, 0, 31, 21), cdr log10 BER -119.32 (-107.5), jtol log10 BER -26.07 at 5 MHz (-30.3 at 3 MHz), offset DAC range 48.99 mV (46.2) and largest step 2.284 mV (2.15), inner eye at the pins 163.46 mV, Q 14.49 (163 mV, 14.4), LA input and output common mode 0.9304 and 0.9043 V | 616 |

Every row of these benches holds. The bring-up chose fb code 1 instead of 0 at tt and other PI codes
at tt and ff_cold, and the worst jitter tolerance at ff_cold moved from -30.3 to -26.07, still far under
its -12. The figures in brackets are those of the v1.1 CI run.

The frontend bench's figures sit at the LA input, so they show only that the LA's input did not
change. The LA's own gain and bandwidth come from the AC transfers that the frontend and model benches
build the model from, run here from the frontend bench's AC deck at each corner with the old and the new
LA (schematic LA, extracted CTLE, four slicers as load, CTLE code 3).

| fb code | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| 0 | 31.01 dB, 1.77 GHz | 30.35 dB, 1.74 GHz | 29.87 dB, 1.75 GHz | 29.60 dB, 1.73 GHz | 32.76 dB, 1.74 GHz | 31.55 dB, 1.69 GHz |
| 1 | 28.69 dB, 2.10 GHz | 28.16 dB, 2.04 GHz | 27.86 dB, 1.99 GHz | 27.66 dB, 1.97 GHz | 30.05 dB, 2.16 GHz | 29.07 dB, 2.08 GHz |
| 2 | 27.38 dB, 2.28 GHz | 26.90 dB, 2.22 GHz | 26.69 dB, 2.13 GHz | 26.52 dB, 2.11 GHz | 28.58 dB, 2.40 GHz | 27.69 dB, 2.29 GHz |
| 3 | 26.20 dB, 2.43 GHz | 25.76 dB, 2.37 GHz | 25.62 dB, 2.26 GHz | 25.47 dB, 2.23 GHz | 27.27 dB, 2.59 GHz | 26.44 dB, 2.47 GHz |

The gain falls by 0.2 to 0.3 dB at ss_hot, 0.4 to 0.7 dB at tt and 0.8 to 1.2 dB at ff_cold, the
bandwidth by 20 to 120 MHz, because the tails no longer run 4 to 17 % above the rule at tt and ff_cold.
The spread of the gain over the corners at fb code 0 shrinks from 2.9 to 2.0 dB. The LA output's eye
in the lane bench is 49 mV lower at tt (1421.8 mV) and 88 mV lower at ff_cold (1422.4 mV), because the
third stage's tail carries about 4 and 6 % less, and the model's eye fell with it.

The common modes move up with the smaller load currents (operating point at CTLE code 3, offset code 31,
fb code 1).

| Node | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| stage 1 output (osp, osn), the offset DAC's outputs | 0.8598 V | 0.8704 V | 0.8130 V | 0.8173 V | 0.9020 V | 0.9219 V |
| LA output, the slicers' input | 0.8351 V | 0.8479 V | 0.7858 V | 0.7907 V | 0.8801 V | 0.9043 V |

The LA input is the CTLE's output and does not move. The offset DAC cells, whose drains sit on the
stage 1 output, read +14.49 % at ff_cold in the bias bench against +14.43 % in the v1.1 CI run. The
offset bench was not run.

The offset DAC's cells and dumps later moved to replica references of their own, which hold its cells
within 1.25 % at ff_cold; see the note on the offset DAC tails and the bias rule.
