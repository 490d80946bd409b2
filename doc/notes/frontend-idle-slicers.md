# Front-end sweep stalled on idle slicers

## What failed

After the solver change, the code sweep at ss_hot stalled at CTLE code 0: a 1 ns cut of the
front-end deck did not finish in 120 s, and its operating point had needed dynamic gmin stepping.

## Cause

The front-end deck loaded the limiting amplifier with four slicers whose clocks were held low.
With identical inputs the operating point puts every SR latch at its balanced, metastable point,
and the transient then shrinks its step while the latches creep away from it.

## Fix

The slicer loads are clocked at 1 GHz from the bench (two on each phase, through 100 ohm), as in
the lane. The same 2 ns cut now runs in 1.3 s at ss_hot.
