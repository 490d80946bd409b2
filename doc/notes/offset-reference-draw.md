# Offset bench samples and the reference resistor

## What failed

Once the benches fed iref from the bandgap-over-rppd reference, every mismatch sample of the offset
bench at tt failed its own consistency check: the leakage run started from another operating point
than the DC sweeps (sample 1: v(inp) 0.86520 V against 0.86637 V at the LA output, with vbn
0.56296 V against 0.56226 V). The threshold devices of the fingerprint had drawn the same shifts in
both runs (signoff sim, offset at tt, 30 samples, all 30 failed).

## Cause

ngspice draws each device's mismatch in netlist order. The reference's rppd resistor came with the
supply and far-end lines, after the front end. In the leakage run the four slicers come between the
two, so the resistor drew another value there and the two runs of one sample held different
reference currents. The ideal 50 uA source drew nothing, which is why this never showed before. The
same deck pair with the v1.0 bias block and LA differed too (0.3 mV at v(inp)), so the bias changes
were not the cause.

## Fix

The offset bench now places the reference lines right after the front end, before any slicer, and
the far-end lines leave them out there. With that order the two runs of sample 1 agree within 1 nV
at v(inp) (operating points of both decks, ngspice by hand).
