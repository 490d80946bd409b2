# Pi bench CPU time

## What fails

The pi bench should take 120 CPU-s a corner, because a planted fault reruns it at every corner and the
model's PI table comes from the same kind of run. It takes four to five times that on this machine,
which was loaded with other runs (load 6 to 9 on 8 threads). With the present cells at tt, the v0.1
bench took 462 CPU-s and 10 000 time points, and the present bench, which also times the loop delay,
591 CPU-s and 12 463 time points (`/usr/bin/time signoff sim signoff/wolim.toml pi --corner tt`,
schematic). The present bench keeps the v0.1 time step and hold times, and its delays agree with those
of the v0.1 bench within 0.14 ps at every code.

## Cause

The run is about 80 ns long and every nanosecond costs about the same. In a 14 ns cut of the deck, 83 %
of the transient's time went into evaluating the devices, and the four demux4 and the div4 hold 940 of
the bench's 1321 transistors. The remaining levers are the time step and the hold time, and both move
the figures by more than a fraction of a ps:

- With a 10 ps step limit, 58 % of the time points sit at the limit, so a larger limit saves points,
  but the delays then move by 1 to 4 ps at 40 ps. Linear and cubic interpolation of the crossings
  agree within 0.15 ps, so the error is in the solution itself.
- Each code needs about 1.5 ns after its change before the timed rising edge, and 1 ns more before
  the falling edge that gives the duty cycle. One period plus a code step a code moves the delays by
  1.3 to 5.4 ps, and puts the edge clock's timed edge after the next code change.
- Newton iterations per time point stay near 3.7. Looser abstol and vntol, trtol = 1 and Gear
  integration saved no iterations.

The loop delay adds 11 ns of run, to wait for a whole word of the old phase and for code 0 to settle,
and its digital bridges add about 8 % more time points per ns.

## Trials

Scratch runs of the pi deck at tt (schematic, outside signoff), on the interpolator and buffer cells as
they were before their tails moved to a local bias unit. The v0.1 bench gave steps of 39.00 and 20.71 ps
and a skew of 4.00 ps with 10 000 time points.

| Change against v0.1 | Time points | Largest, smallest step, skew (ps) | Largest delay change |
|---|---|---|---|
| 15 ps limit, no extra period at codes 8, 16, 24 | 9 045 | 39.19, 20.88, 4.07 | 1.05 ps (code 8) |
| 40 ps limit | 5 122 | 40.86, 20.50, 4.47 | 4.1 ps |
| 20 ps limit, one period and a step a code | | | 5.4 ps |

In the 14 ns cut, the step limit gave these Newton iterations: 6701 at 10 ps, 4631 at 20 ps and 4063
at 40 ps.

## Later cuts

Two cuts came later, and neither changes the full sweep's figures by more than 0.3 ps.

- The model's PI table is swept over codes 0 to 7 alone (with the edge PI at 8 to 15), and the other
  quadrants are taken a quarter period later each. At tt the quarter sweep's table agrees with the
  full sweep within 0.35 ps and takes 248 CPU-s against 509. The pi bench prints the full sweep's
  distance from this rule as quadrant_error_ps (0.43, 1.40 and 0.29 ps at tt, ss_hot and ff_cold).
- The pi bench no longer times the loop delay, which the model's run does, so code 0 settles for
  10.17 ns again. At ss_hot the bench took 399 CPU-s against about 510, and its steps, skew and duty
  errors moved by 0.07 ps at most, and by 0.3 ps at most at tt and ff_cold
  (`signoff sim signoff/wolim.toml pi --corner CORNER`, schematic).


Open. The bench is kept at the accuracy of v0.1. Reaching 120 CPU-s would take a cheaper deck of the
same loads, for example the demultiplexers' and divider's clock input stages alone for the code table
and the loop delay in its own short run, and that changes what the bench carries.
