# Front-end tail headroom with exact tail currents

The design target is 25 mV or more above vdss plus 50 mV at every front-end tail (CTLE, LA stages
and fb units, offset DAC) at ss_hot, in the same run in which every tail carries its rule current.
The bias bench measures both over every CML tail of the lane, at CTLE code 0, offset codes 0, 31
and 63 and fb codes 0 to 3.

## What failed

With the v1.0 circuits the front end's least margin at ss_hot was 44.4 mV (LA stage 3), but only
because the tails were starved. LA stage 3 carried 13.4 % less than its rule (bias bench, extracted
CTLE, commit 1b0f786). Raised to the rule, its load drops grow and the margin falls, which the design
review found too (finding W1).

## Cause

At ss_hot a stage's tail sits at the supply, less its load drop (0.36 V), less the next pair's
gate-source voltage (about 0.55 V). That leaves 0.23 to 0.29 V against a vdss of 0.17 V for the
tail unit, and the supply is the lowest of the three corners. Once the bias rule holds the currents,
the drops are the same at every corner, so only the supply and the pairs' vgs move.

## Attempts

| Attempt | LA stage 2 | LA stage 3 | least front-end tail | LA worst current error |
|---|---|---|---|---|
| 12 um by 0.5 um tails, loads as v1.0, bias amplifier (schematic) | +0.0 mV | -5.8 mV | stage 3 | +8.5 % (ff_cold) |
| 1. 48 um by 2 um tails, stage 1 and 2 loads 10 % lower (325 and 440 ohm) | +28.6 mV | +12.9 mV | stage 3, 12.9 mV | +8.7 % (ff_cold), fb +17.0 % |
| 2. as 1 with 96 um by 2 um tails | +42.0 mV | +26.5 mV | stage 3, 26.5 mV | +11.7 % (ff_cold), fb +23 % |

Attempt 1 is the design as committed (bias bench, extracted CTLE, circuits at commit 51c0259). The
other front-end tails have room: CTLE 101.9 mV, LA stage 1 58.0 mV, fb units 34.8 mV and the DAC's
legs 95.2 mV. Attempt 2 meets the 25 mV target but moves the tail currents further from the rule,
because a unit at lower current density is more sensitive to its drain voltage and its lower gate
voltage leaves the LA's replica cascode no room (bias mirrors note). Its figures are from schematic
design runs.

Lower loads cost gain, but the tails now carry their full current at ss_hot, which gives it back
there. A schematic AC run of pads, CTLE at code 0 and the LA at fb code 0 with its DAC at the
balancing code and four slicers as load (design runs, bench reference in both) gave these figures.

| LA, fb code 0 | tt | ss_hot | ff_cold |
|---|---|---|---|
| v1.0 design, DC gain and bandwidth | 31.45 dB, 1.68 GHz | 29.00 dB, 1.58 GHz | 34.56 dB, 1.70 GHz |
| attempt 1, DC gain and bandwidth | 31.01 dB, 1.78 GHz | 29.87 dB, 1.72 GHz | 32.76 dB, 1.75 GHz |

The model bench at ss_hot agrees (29.87 dB DC, 30.00 dB peak, 1.73 GHz at fb code 0, from its
parameters). The plan's 30 dB is missed at ss_hot by 0.13 dB at DC, as the v1.0 design missed it by
1.0 dB under the same reference, and the 1.5 GHz holds. So there is nothing left to spend, and we did
not cut the loads further. The remaining
levers are a lower vgs for the second and third stages' pairs (wider pairs at lower density, more
input capacitance for the stage before) and the per-block regulation of the tail gate that the bias
mirrors note proposes, which would let the tails use a denser unit without the matching cost.

## Lane least margin

The least margin over the whole lane at ss_hot is the PI cell tail's, 6.6 mV (xpid.xm0t), with the
PI shaper tail at 8.7 mV and the clock buffer at 45.6 mV. Those blocks were not changed here. The
project row tail_headroom (0 mV or more at ss_hot) holds.

The PI and clock buffer tails were then reworked for headroom and for their own mirrors (notes on the
headroom and the tail currents of the interpolator and clock buffer). With them the least margin over
the lane at ss_hot is LA stage 3's 12.9 mV, and the PI cells keep 53.4 mV, the PI shapers 56.2 mV
and the clock buffers 45.9 mV (bias bench, schematic runs on those circuits). The 25 mV design target
stays open at LA stage 3 and is listed in signoff/pending.

