# Lane bench over its CPU budget

## What failed

The first whole-transistor lane at tt took 591 CPU-s: 95 ns of main run and a separate 83 ns
pairing run with the edge PI at c + 12 and c + 4. The budget is 400 CPU-s at tt. About 15 ns of
every run is the channel's bulk delay, which the lane simulates with its clocks running and no
data, and the PSP devices cost about 3.3 CPU-s per simulated ns.

## Cause

Each run pays the channel delay and the settling time again, and the pairing run repeated both.

## Fix

The pairing check moved into the main run. The edge PI starts at c + 12 for five words, moves to
c + 4 for five words and ends at c + 8, with two words left unread after each change. The edge
code reaches only the edge slicers, so dout is compared over the whole run. The maximum time step
went from 5 ps to 20 ps. The lane bench at tt now
takes 373 CPU-s (`signoff sim signoff/wolim.toml lane --corner tt`).

## Codes found on the model

The lane bench now finds its own codes. It runs the block simulations for the model, the logic's
bring-up on the model in Icarus, and then the transistor lane on the codes that the bring-up found.
The budget for the whole of it is 600 CPU-s a corner. The first runs took 1116 CPU-s at tt, 1188
at ss_hot and 1160 at ff_cold (`signoff sim signoff/wolim.toml lane --corner CORNER`, schematic), as
printed by the bench itself:

| Step | tt (CPU-s) | ss_hot (CPU-s) | ff_cold (CPU-s) |
|---|---|---|---|
| block simulations | 629 | 712 | 660 |
| bring-up in Icarus | 44 | 31 | 22 |
| lane transient | 442 | 445 | 477 |

The block simulations other than the PI table take about 35 s wall. The PI table is one 81 ns
transient of both interpolators with their buffers, slicers, demultiplexers and divider, and it takes
about 590 CPU-s at tt, which is the pi bench's own excess (see the note on the pi bench's CPU time). The
lane transient is 95 ns as before. It took 442 CPU-s here against 373 in v0.1, and a scratch run of the
same deck before the v0.2 block changes took 438 on this busy machine, so we put most of the
difference down to load. We keep its 136 compared bits.

Open. The lane fits its budget once the PI table run comes down to about 120 CPU-s.
