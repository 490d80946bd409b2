# Limiting amplifier tail headroom at ss_hot

## What fails

With the CTLE in front at code 0, inputs shorted and the offset DAC at code 31, the second and third
stages' tails sit at 0.22 V and 0.24 V at ss_hot against the model's saturation voltage (vdss) of
0.29 V, and the first stage's at 0.29 V. The design review asks for vdss plus 50 mV. At tt the tails
sit at 0.36, 0.28 and 0.30 V against 0.25 V. The amplifier then draws 3.9 mA at ss_hot against
4.5 mA at tt, and its tail output resistance is low (schematic operating point, ss_hot and tt).

## Cause

A tail unit (w = 2 um, l = 0.5 um at 50 uA) has a soft knee near 0.25 V (90 % of its current at
0.3 V, 83 % at 0.2 V in a tt sweep). The internal nodes sit 0.39 V below vdd for gain, so the next
pair's sources sit at about 0.75 V less a gate-source voltage of 0.55 to 0.6 V.

## Status

Not fixed. Raising stage 2 and 3 sources by about 0.1 V at ss_hot needs longer input pairs
(L = 0.18 um saves about 50 mV at the same gm/ID) or smaller drops, and either costs about 15 % of
bandwidth or 2 dB of gain, which the tt targets cannot spare in this topology.
