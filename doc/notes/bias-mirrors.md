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
