# Limiting amplifier fb units starved

## What failed

In the first cut with a cross-coupled pair, each fb lsb was 50 uA and the feedback and cross-coupled
pairs were 0.5 to 1 um wide. The operating point at tt showed the pairs' common sources at 0.08 to
0.12 V and the fb unit drains at 0.06 to 0.10 V, so the units ran in triode and delivered much less
than their nominal current (schematic operating point of the amplifier alone, tt and ss_hot).

## Cause

75 uA a side in a 1 um device is 75 uA/um, which needs about 0.8 V of gate-source voltage with the
gates at the 0.82 V common mode.

## Fix

The fb lsb is now a quarter unit (12.5 uA, w = 0.5 um, l = 0.5 um), the cross-coupled pairs are 2 um
and the feedback pairs 1 um wide. The common sources sit at 0.24 to 0.33 V at tt. At ss_hot the fb
unit drains still fall to 0.17 V at code 3, which weakens the feedback a little at that code.
