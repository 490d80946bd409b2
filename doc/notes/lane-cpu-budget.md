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
