# Slicer hysteresis from its output latch

## What failed

The first slicer drove a NAND SR latch straight from the StrongARM outputs sp and sn. With an input
that alternates between +5 mV and -5 mV every cycle (10 mV differential), its q never toggled at tt,
ss_hot or ff_cold: every decision repeated the previous one. Widening the regenerative pairs later
brought the same fault back at ss_hot, and so did precharge devices of 0.3 um. The runs that showed it
were standalone transients of one slicer with an alternating input, outside the committed benches.

## Cause

Two things remembered the last decision. First, the NAND gate driven by the side that must fall to
flip the latch carries Miller charge from its switching output, while the other side's gate does not,
so the latch load on sp and sn depends on the held state. Because the NAND gates switch near 0.6 V,
in the middle of regeneration, that asymmetry acts as an offset in favour of the held value. Second,
0.3 um precharge devices did not restore xp, xn, sp and sn to vdd within the 500 ps low phase at
ss_hot, so the side that had fallen started the next evaluation lower.

## Fix

sp and sn now drive only two inverters, whose load does not depend on the held state. The output q is
pulled up by sp directly and pulled down by the inverted sn, with weak keepers holding q and qb through
the precharge. All four precharge devices are 1 um. The slicer then resolves an alternating 2 mV input
at every corner (346 ps at ss_hot), and a steady 2 mV input leaves no glitch larger
than 0.12 V on q.
