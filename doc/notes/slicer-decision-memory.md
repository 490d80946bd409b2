# Slicer decision memory

## What fails

A slicer decision leans towards the opposite of the one before it. On a staircase input that rises by
0.2 mV a cycle, the decisions alternate 0 and 1 over a band instead of turning over once: from -1.6 to
+1.6 mV at tt, -1.0 to +1.0 mV at ss_hot and -2.4 to +2.4 mV at ff_cold. These are standalone schematic
transients of one slicer built from the model bench's slicer deck (30 ps clock edges through 100 ohm,
390 ohm source a side, 5 fF on q and qb), outside the committed benches.

The model bench measures the effect as the slicer's sensitivity. Its input repeats each sign twice
(+ + - - + +) about the threshold, and an input counts when sn and sp split by half the supply the
right way within 500 ps of the clock edge. Inputs of 1.5 mV and less fail on the repeated sign, so the
sensitivity is 2.0 mV at tt and 3.0 mV at ff_cold (tests/cases/params_tt.json and params_ff_cold.json,
schematic).

## Cause

Not traced yet. The band is symmetric about the threshold and follows the last decision, so some charge
left on the regenerative pair or the input pair after the decision is the likely source. The output
latch is ruled out by the earlier fix (see the slicer hysteresis note), since sp and sn now see only
inverters.

## Status

Open, with no row at risk. Referred to the pins through the chain's DC gain at fb 1 (13.3 at CTLE code
6 and 30.3 at code 0, tt), 2 mV at the slicer is 0.15 mV at the pins, against the 40 mV voltage budget.
The model takes the figure from slicer_sensitivity_mv. The offset figure in the parameter set is the
centre of the band, so the memory does not move it.
