# Clock buffer delay that moved with the interpolator code

## What failed

The first clock buffer coupled each interpolator output through 50 fF straight into a self-biased
inverter chain. In the pi bench at tt its steps ran from 13 to 51 ps, although the interpolator output
itself stepped 22 to 37 ps, and the duty-cycle error reached 48 ps. With a CML preamplifier of gain
2.3 in front, the static steps (each code held 4 ns) still ran 17 to 41 ps. At ss_hot, with a CML
limiter of 2 kohm loads, a static run at code 0 gave 42 ps of duty-cycle error and 15 ps of clk to
clkb skew.

## Cause

The interpolator's output swing falls by about 30 % at mid codes, where I and Q add at 90 degrees.
Neither the inverters alone nor the first preamplifier limited that swing, so the first inverter,
which saw only 0.1 to 0.2 V about its trip point, switched slowly and with a delay that followed the
swing: up to 26 ps from code to code at ss_hot. The same partial swing on the first inverter's output
made the two halves of the period unequal at ss_hot.

## Fix

The buffer now has two CML stages before the coupling capacitors: a 4 um input pair at 100 uA into
6 kohm (gain 3.4, 2.8 at ss_hot) and an 8 um limiting pair at 200 uA into 4 kohm, which switches fully
at the lowest interpolator swing and leaves about 0.2 V on each first inverter at ss_hot. The input
pair stays small so that the digital buffer, which hangs on the data interpolator beside the data
buffer, adds little load there. In the pi bench the duty-cycle error is then 7.7 ps at tt, 11.6 ps at
ss_hot and 6.9 ps at ff_cold. The buffer still adds to the largest step, by about 3.5 ps at tt and 6 ps
at ss_hot (the interpolator alone steps at most 35.5 ps at both), which leaves ss_hot at 41.4 ps
against the 40 ps design target.
