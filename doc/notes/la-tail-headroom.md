# CML tail headroom at ss_hot

Every CML tail in the lane is an NMOS mirror of vbn. The bias block holds vbn with a 2 um by 0.5 um
unit at 50 uA, and each block now mirrors vbn once more into its own wide unit (12 um by 0.5 um at
50 uA, net vtail inside the block) from which its tails are drawn. The limiting amplifier, the CTLE,
both phase interpolators and the three clock buffers do this. Their ports did not change.

The rule we hold the tails to is a DC one. At ss_hot, with the CTLE at code 0 (highest DC gain, and
so the largest offset DAC current), offset DAC codes 0, 31 and 63 and every fb code, each tail's vds
must be at least the kit model's vdss plus 50 mV.

## What failed

The amplifier's second and third stage tails sat at 0.22 and 0.24 V against a vdss of 0.29 V, and the
amplifier drew 3.9 mA at ss_hot against 4.5 mA at tt. A check of the other blocks at the same
condition found the fb units, the CTLE tails, both PI stages, the clock buffer and the offset DAC's
reference base leg short as well.

| Tail | vds (V) | vdss (V) | vds - vdss (mV) |
|---|---|---|---|
| LA stage 1 (xmt1) | 0.287 | 0.286 | 1 |
| LA stage 2 (xmt2) | 0.224 | 0.286 | -62 |
| LA stage 3 (xmt3) | 0.243 | 0.286 | -43 |
| LA fb units (worst, fb code 3) | 0.173 | 0.279 | -107 |
| CTLE | 0.323 | 0.286 | 38 |
| offset DAC base leg (xmrb) | 0.338 | 0.352 | -15 |
| PI shaping stage | 0.232 | 0.286 | -54 |
| PI cells | 0.218 | 0.286 | -68 |
| clock buffer, second stage | 0.269 | 0.286 | -17 |

These come from a standalone schematic operating point at ss_hot of the pads, CTLE, amplifier, offset
DAC, one PI at code 4 with its clock inputs balanced and one clock buffer, worst over the codes above
(circuits at commit bdc0927).

## Cause

The 2 um unit runs at 25 uA/um, and at ss_hot its vdss is 0.29 V. A pair's source sits one
gate-source voltage (0.55 to 0.6 V at ss_hot) below the previous stage's common mode, which is itself
0.37 V below a 1.14 V supply. That leaves 0.22 to 0.25 V. Lowering the drops or the pairs' density
buys the headroom back only at the cost of gain or bandwidth, because each stage's gain-bandwidth is
set by the pair's fT.

Note that the starved tails also hid part of the problem. Once a tail saturates it draws its full
current, which raises the load drop and lowers the next stage's sources again, so the drops had to be
sized for the full current at ss_hot.

## Fix

A sweep of the unit at ss_hot with 50 uA gave these saturation voltages (diode-connected device, kit
model operating point):

| Unit w by l (um) | vgs (V) | vdss (V) |
|---|---|---|
| 2 by 0.5 | 0.62 | 0.29 |
| 4 by 0.5 | 0.51 | 0.23 |
| 6 by 0.5 | 0.45 | 0.20 |
| 12 by 0.5 | 0.37 | 0.17 |

We took 12 by 0.5 um. Because the tails no longer match the bias block's unit, each block carries a
short mirror (a 2 um unit from vbn, a pmos pair and a 12 um diode), which costs 0.1 mA a block. The
rest was done inside the blocks:

- In the amplifier, the stage-1 load went from 392 to 360 ohm and the stage-2 load from 508 to
  486 ohm. The fb and cross-coupled pairs moved from 0.13 to 0.26 um length at about the same gm, which
  lifts their common sources by 0.1 V.
- In the PI cells, the code switches went from 3 to 4 um.
- In the offset DAC, the base leg's series switch went from 0.5 to 4 um and the reference pmos
  mirrors from 8 to 16 um. The DAC's full scale rose by 2 to 3 % because its legs now saturate.

| Tail | vds - vdss at ss_hot (mV) |
|---|---|
| LA stage 1 | 110 |
| LA stage 2 | 73 |
| LA stage 3 | 67 |
| LA fb units | 120 |
| CTLE | 150 |
| offset DAC cells | 198 |
| offset DAC reference legs | 142 |
| PI shaping stage | 56 |
| PI cells | 53 |
| clock buffer | 91 |

The same operating point on the present circuits gives these. Diode-connected devices are not listed
(the DAC's dump diode carries no current at CTLE code 0).

## Amplifier figures

Schematic AC and DC runs of the amplifier alone, driven at the CTLE's output common mode, loaded by
four slicers and its offset DAC at code 32. Gain and bandwidth are at fb code 0, and the swing is the
limiting output for a ±0.3 V input.

| Corner | Gain before (dB) | Gain now (dB) | Bandwidth before (GHz) | Bandwidth now (GHz) | Swing now (mVppd) | Output common mode now (V) |
|---|---|---|---|---|---|---|
| tt | 31.4 | 31.5 | 1.64 | 1.68 | 1494 | 0.86 |
| ss_hot | 30.6 | 30.1 | 1.61 | 1.64 | 1441 | 0.81 |
| ff_cold | 32.4 | 33.4 | 1.58 | 1.66 | 1553 | 0.90 |

At fb code 3 the bandwidth is 2.27 GHz at tt and 2.09 GHz at ss_hot. The output common mode fell by
20 mV at tt because the third stage now draws its full current.

## Benches after the fix

The lane runs are schematic and use the codes of the committed code sweep (CTLE 6, fb 0, offset 32,
PI 5 at tt, 1 at ss_hot and 8 at ff_cold), so they show that the lane still works with the new blocks.
They do not use codes found by the logic on the model. The circuits column gives the last commit of
circuits/ that the run saw.

| Bench | Corner | Circuits | Figures | CPU (s) |
|---|---|---|---|---|
| ctle | ss_hot | 1656e73 | boost span 7.40 dB, smallest step 1.12 dB, 1.90 mA | 10 |
| ctle | tt | 1656e73 | boost span 7.12 dB, smallest step 1.00 dB, 2.19 mA | 12 |
| lane | tt | 9cd10e7 | 0 errors in 136 bits, eye 1451 mV and 0.899 UI, 8.8 pJ/bit, sample offset 0.008 UI | 484 |
| lane | ss_hot | 7ed2fef | 0 errors in 136 bits, eye 1395 mV and 0.899 UI, 7.3 pJ/bit, sample offset -0.011 UI | 450 |
| lane | ff_cold | 7ed2fef | 0 errors in 144 bits, eye 1492 mV and 0.845 UI, 10.7 pJ/bit, sample offset -0.004 UI | 555 |
| pi | ss_hot | 1656e73 | largest step 40.5 ps, smallest 17.4 ps, data-to-edge skew 5.6 ps, duty error 12.7 ps, clk to clkb skew 9.2 ps | 657 |
| pi | ff_cold | 1656e73 | largest step 37.5 ps, smallest 23.2 ps, data-to-edge skew 3.3 ps, duty error 13.8 ps, clk to clkb skew 13.2 ps | 857 |
| lane | ss_hot | 1656e73 | 0 errors in 136 bits, eye 1374 mV and 0.900 UI, 7.3 pJ/bit, sample offset -0.149 UI | 848 |
| pi | tt | 1656e73 | largest step 37.9 ps, smallest 21.9 ps, data-to-edge skew 4.0 ps, duty error 17.0 ps, clk to clkb skew 16.2 ps | 743 |
| lane | tt | 1656e73 | 0 errors in 136 bits, eye 1393 mV and 0.899 UI, 8.8 pJ/bit, sample offset -0.066 UI | 435 |
| lane | ff_cold | 1656e73 | 0 errors in 144 bits, eye 1442 mV and 0.844 UI, 10.8 pJ/bit, sample offset -0.042 UI | 540 |

The clock buffer change in 1656e73 (see the note on crossed corners) makes the data clock 73 ps earlier
at ss_hot, and the committed PI code of ss_hot was chosen before it. This is why the last lane run
samples 0.149 UI from the eye centre. Its errors, eye height and width hold.

## Clock buffer duty cycle at tt

The clock buffer's duty error at tt rose from 7.7 ps (pi bench before these changes) to 17.0 ps, and
its clk to clkb skew to 16.2 ps at tt and 13.2 ps at ff_cold, against design targets of 15 and 10 ps.
The data and edge buffers had held the skew to 7.3 ps or less. Standalone runs of one PI
and its buffer at code 4 pin it on the buffer's wide tails: with its tails back on vbn and everything
else as now, the high phase is 507 ps at tt against 514 ps. Neither a 0.6 pF capacitor on the local
tail gate, 8 % less tail current nor a shorter tail unit of the same shape moved it by more than 2 ps,
so the cause is not yet known. The tails stay on the wide unit because the DC check needs it (the
buffer's second stage sat 17 mV below vdss at ss_hot on vbn).

The cause was found later: the limiting stage's wide tail lets its current ripple at twice the clock
frequency, and the common-mode ripple that this leaves on both outputs moves each inverter chain's
edges. Keepers that cross-couple the two chains and a shorter coupling network bring the duty error
and the skew within target (clock buffer duty and skew note).
