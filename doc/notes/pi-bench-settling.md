# Pi bench: hold time, settling and CPU time

## What failed

The first pi bench held each code for 1.5 ns and timed the last clock edge of the hold. Its steps
alternated between about 18 and 46 ps from code to code at tt, while the same circuit held for 4 ns a
code gave a smooth 24 to 39 ps. The runs were the pi bench at tt with capacitor stand-ins for the
demultiplexers and divider, and a scratch sweep of one interpolator and one buffer.

## Cause

A hold of 1.5 periods lets the timed edge fall alternately early and late after its code change, and
the clock buffer takes about 1.5 ns to settle after a step of phase (its coupling capacitors and the
partial swing of its first inverters). Codes timed 0.5 ns after their change read a few ps early,
codes timed 1.4 ns after it did not, so the error landed in every other step. The codes at which a sign
flips (8, 16, 24) disturb the outputs for longer, because the flipped shaping stage kicks them through
the idle pairs' gate-drain capacitance, and the first code needs about 8 ns at ss_hot for the buffers
to reach a steady duty cycle.

## Fix

Every code is now held two periods plus one code step (2.031 ns), so that the timed edge sits at the
same place after each code change, about 1.5 ns after it. Codes 8, 16 and 24 get one more period. Code
0 was held 10.17 ns, and since the run first times the loop delay it is held 21.17 ns. In a scratch
sweep at tt (with an earlier buffer), steps taken this way agreed with steps from 4 ns holds within
about 2 ps.

This costs CPU time. The run lasts about 87 ns, and the four demux4 and the div4 hold about 70 % of the
bench's transistors, so one corner takes about 2.5 times the 120 CPU-s planned (the pi bench's CPU time
has its own note). The same bench with capacitors in place of those cells took 55 to 70 CPU-s.
