# CI time

## What fails

The whole of CI should take 30 minutes on 8 cores. Release v0.2 took 2830 s (`.ci/run` on a clean
clone at 94b45b8), and the first run with the drawn CTLE took 2420 s at c0d58b8: 1358 s for the spec
group of `signoff/wolim.toml`, 994 s for its three faults and about 70 s for the rest (setup, pytest,
the layout and `signoff/ctle.toml`, which passed in 35 s).

## Cause

Two things set the time. The spec group cannot end before the slowest lane bench, which runs the
block simulations, the bring-up and the lane transient one after another, about 900 to 1010 CPU-s a
corner with every core busy. And signoff runs each fault's row at all its corners with two jobs per
fault when there are three faults, so the pi_cells fault runs the pi bench twice in a row (about
400 CPU-s each) and the ctle_mim fault runs the model bench twice in a row.

In the runs at c0d58b8 and a645e63 the spec group also waited for the ramp bench. signoff starts the
runs in the order of the rows, the locked ones first, and the ramp's rows came last, so the ramp
started after the lanes and ended about 290 s after them.

## Attempts

| Change | Effect |
|---|---|
| The model's PI table from a first-quadrant sweep, with the other quadrants a quarter period later each (row pi_quadrant holds the rule on the full sweep to 3 ps) | model bench 650 to 840 CPU-s down to about 300, lane bench 1059 to 1268 down to 760 to 980 |
| The pi bench leaves the loop step to the model's run and settles code 0 for 10 ns | pi bench about 510 CPU-s down to about 400 at ss_hot |
| The lane's benches simulate the CTLE's extraction with parallel fingers merged, and the benches are listed longest first | offset sample 26 to 43 CPU-s down to 17 to 33 at tt; no clear change on the lane transient |
| The same, measured by CI at a645e63 | 2283 s in all: spec group 1261 s, faults 937 s |
| The ramp's and hold's rows first among the project's rows | not measured before the closing run |
| The same, measured by the closing CI run of release v0.3 at 7ee08ee | 2228 s in all: spec group 1144 s, faults 996 s |

## Release v1.0

The flow bench and the scan bench came with v1.0. In the CI run at 37896de the flow took 720 s of wall
time and 1593 CPU-s on its four cores, and the scan bench 432 CPU-s. The spec group took 1640 s and
the whole run 3218 s. Its fault phase took 1490 s, because a release run of the same configuration
was started beside it on the same 8 cores, so that figure is not comparable with the earlier ones.

## Status

Open, listed in signoff/pending as ci_time. Below 30 minutes would need a lane bench well under
600 CPU-s or fewer fault rounds, and the lane's block simulations and transient are each already
cut to what their figures allow (see the notes on the lane's and the pi bench's CPU time).
