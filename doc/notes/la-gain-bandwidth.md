# Limiting amplifier gain and bandwidth

## What failed

The first three-stage cut (pairs at 10 to 20 uA/um, L = 0.13 um, no neutralization) gave 24.2 dB
and 1.91 GHz at fb code 0, and at 8 uA/um 31.8 dB but only 0.73 GHz. No density reached 30 dB and
1.5 GHz together (schematic AC runs of the amplifier alone at tt, 20 fF slicer load per side).

## Cause

Two device effects, both from tt sweeps of a 10 um device. The pair's Cgd is 0.47 fF/um, 37 % of its
Cgg, so the next stage's Miller capacitance roughly doubles each node's load. And gm/gds is only 17 at
L = 0.13 um, which costs about 2 dB a stage against gm·R. Each stage's pole does not depend on its
current once the next stage is scaled with it, so more tail current does not help (100 against 110
units gave the same 32.9 dB and 1.5 GHz).

## Fix

Cross-coupled MIM capacitors of 0.85 fF per um of pair width neutralize most of Cgd (1.05 GHz became
1.46 GHz at 29.6 dB). The fb units now steer between the negative feedback pair and a small
cross-coupled pair, so code 0 gives the gain and code 3 the bandwidth. At tt, code 0 gives 31.4 dB and
1.64 GHz with the offset DAC as load (schematic AC, tt).
