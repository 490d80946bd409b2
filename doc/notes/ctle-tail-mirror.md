# The CTLE's tail mirror

The bias rule asks every CML tail to carry its unit count times the reference current within 5 % at
tt, ss_hot and ff_cold (row tail_current). The CTLE's two tails, XMT1 and XMT2, are 20 units each.

## What failed

The tails copied XMB4, a diode-connected unit fed by the pmos mirror XMB2 and XMB3. They carried
+2.1 % at tt, -3.0 % at ss_hot and +8.2 % at ff_cold (bias bench, extracted CTLE, circuits of commit
51c0259, in the note on bias mirrors). A schematic run of the same bench at ff_cold on commit
0b98d91 gave the same +8.21 %.

## Cause

A mirror copies well only where the copy's drain sits at its diode's drain voltage. XMB4's drain
sits at its own gate voltage, while the tails' drains sit on sp and sn, one pair vgs below the input
common mode. The common mode is 0.8 vdd, so the gap follows the corner. In a scratch operating point
of the schematic (CTLE, pads, bias block and the bench's reference) the two voltages were these.

| Corner | vtail (XMB4's drain) | sp (the tails' drains) | Tail error |
|---|---|---|---|
| tt | 0.366 V | 0.374 V | +2.11 % |
| ss_hot | 0.379 V | 0.322 V | -3.02 % |
| ff_cold | 0.349 V | 0.431 V | +8.21 % |

A 12 um by 0.5 um unit moves about 7 % per 0.1 V of drain voltage here. No tail may be cascoded, and
a cascode over the diode could only put its drain below its gate, where ff_cold needs it above.

## Fix

We used the interpolator's local reference. XMB3 now feeds a stack of a one-unit replica of the
input pair over the unit XMB4. The replica is XMRP on gp and XMRN on gn, 1.6 um by 0.13 um each,
together a twentieth of a pair side at the pair's current density, so the unit's drain (rep) sits
one pair vgs below the pair's own inputs, as the tails' drains do. XMB4's gate hangs from the top of
the stack through a level shift. A quarter pmos (XMBS) drives 12.5 uA into the top, through 50 um by
0.5 um of rppd in two halves (XRBSA and XRBSB), and the 1 by 1.2 um sink XMBK on vbn takes it back
out of the gate line, so only their mismatch reaches the unit. The shift is 0.33 V at every corner,
because the current tracks 1/R of rppd, and it holds the top at 0.68 to 0.71 V, where the replica
and XMB3 stay in saturation. The replica's differential currents cancel, so the signal does not
reach the gate line to first order. No tail is cascoded, no tail or instance name changed, and the
tails' gate line keeps its name, vtail.

The new devices are drawn beside the bias unit. XMBS joins XMB2 and XMB3 in their NWell, XMBK sits
between XMB1 and XMB4 in the bias ring, and the replica pair sits at the top of that ring, XMRP
above the axis and XMRN mirrored below it, each gate dropped straight onto its input's Metal4 line.
The two shift halves stand upright to the right of the ring. The cell grew from 163 to 168 um in
width (6358.6 to 6565.3 um2), and its wiring capacitance from 377.7 to 393.9 fF.

The gate line is now a loop, loaded by the tails' gates (1.3 pF at the operating point). A scratch
transient of the same circuit as above, supply ramped from 0 in 20 ns and stepped by 20 mV at
300 ns, brought vtail within 1 mV of its operating point 74 to 152 ns after the start, after an
overshoot of 20 to 23 mV. After the step vtail moved at most 0.94 mV and was back within 0.2 mV in
11 to 14 ns, at tt, ss_hot and ff_cold. The shift therefore has no capacitor across it, unlike the
interpolator's.

## Result

Bias bench, `signoff sim signoff/wolim.toml bias --corner CORNER`, extracted CTLE of commit 2856f7d.

| Corner | XMT1 and XMT2 | Least margin | CPU-s of the run |
|---|---|---|---|
| tt | +0.43 % | 176.0 mV | 39.5 |
| ss_hot | -0.92 % | 99.1 mV | 64.5 |
| ff_cold | +1.97 % | 252.7 mV | 35.4 |

Both tails now hold the rule at the three corners. The row tail_current still fails on other blocks:
the worst tail over the lane is 12.68 % at tt, 9.72 % at ss_hot and 16.98 % at ff_cold, all on the
LA's fb units, which this change does not touch. Row tail_headroom is still set by LA stage 3 at
ss_hot, 12.8 mV against 12.9 mV before.

The LA's first stage moved with the CTLE's output common mode, which is its input. The CTLE now
draws 4.9 % less at ff_cold, so its load drop is smaller and the output common mode rises from
0.9304 to 0.9494 V there (0.8919 to 0.8970 V at tt, and down from 0.8498 to 0.8435 V at ss_hot, ctle
bench). The first stage's tails sit higher with it and carry more.

| LA stage 1 (xla.xmt1) | tt | ss_hot | ff_cold |
|---|---|---|---|
| before, note on bias mirrors (ff_cold: schematic run at commit 0b98d91) | +3.9 % | +1.9 % | +7.05 % |
| after, bias bench above | +4.13 % | +1.68 % | +7.86 % |

The first stage already missed the rule at ff_cold and misses it by 0.8 points more. Stage 2 moved
the other way at ff_cold (+6.57 to +6.48 %), and the LA's fb units, stage 3 and the offset DAC moved
by 0.03 % or less.

## Attempt

The length of the shift was chosen from scratch operating points of the schematic as above, with one
resistor of each length.

| Shift | tt | ss_hot | ff_cold |
|---|---|---|---|
| 30 um | +3.08 % | +2.00 % | +4.56 % |
| 40 um | +1.83 % | +0.66 % | +3.28 % |
| 50 um | +0.46 % | -0.88 % | +2.01 % |
| 60 um | -1.09 % | -2.80 % | +0.63 % |
| 70 um | -2.99 % | -5.51 % | -0.93 % |

The replica's source sits 40 to 45 mV below sp at 50 um, because its drain at the top of the stack
lies 0.13 to 0.26 V below the pair's drains (drain-induced barrier lowering at 0.13 um) and its
1.6 um fingers are narrower than the pair's 8 um. That alone would leave the tails about 3 % high. A
longer shift lifts the top above XMB2's drain (0.48 to 0.65 V), which leaves XMB3 short and the
tails low. 50 um balances the two, as it did in the interpolator. Two halves of 25 um give the same
figures within 0.05 %.

## Other rows with this circuit

| Run | Figures | CPU-s |
|---|---|---|
| `signoff run signoff/ctle.toml -j 1` | SIGNOFF PASS, DRC clean, LVS match, boost span 7.33, 7.52 and 6.96 dB at tt, ss_hot and ff_cold, fault layout_leg caught | 255 |
| `signoff sim signoff/wolim.toml ctle --corner ss_hot`, extracted | boost span 7.52 dB, smallest step 1.16 dB, bandwidth 3.05 to 3.17 GHz, DC gain 0.11 dB at code 0 | 67 |
| the same with `--schematic` | boost span 7.39 dB, smallest step 1.12 dB, bandwidth 3.30 to 3.44 GHz, DC gain 0.14 dB at code 0 | 32 |
| `signoff sim signoff/wolim.toml frontend --corner ff_cold`, extracted CTLE | codes 6, 1, 31; linear eye 203.38 mV on transistors and 201.99 mV on the model over 148 of the 184 bits simulated, agreement 0.7 %, rms difference 0.98 mV | 159 |

The ctle bench of `signoff/ctle.toml` before and after the change, both on the extracted CTLE (the
before run is `signoff sim signoff/ctle.toml ctle` on the layout of commit 0b98d91, 213 CPU-s).

| Figure | tt before | tt after | ss_hot before | ss_hot after | ff_cold before | ff_cold after |
|---|---|---|---|---|---|---|
| boost span (dB) | 7.32 | 7.33 | 7.53 | 7.52 | 6.90 | 6.96 |
| smallest step (dB) | 1.06 | 1.06 | 1.16 | 1.16 | 0.93 | 0.93 |
| DC gain at code 0 (dB) | 0.33 | 0.29 | 0.06 | 0.11 | 0.61 | 0.48 |
| bandwidth at code 0 (GHz) | 3.94 | 3.92 | 3.17 | 3.17 | 4.91 | 4.85 |
| pads' common mode (V) | 0.9599 | 0.9599 | 0.9125 | 0.9125 | 1.0071 | 1.0071 |
| output common mode (V) | 0.8919 | 0.8970 | 0.8498 | 0.8435 | 0.9304 | 0.9494 |
| CTLE current (mA) | 2.193 | 2.171 | 1.878 | 1.925 | 2.593 | 2.466 |

The current now follows the rule: the tails carry 40 times the reference, and the reference branch
draws 12.5 uA more for the shift. The termination and the common-mode divider did not change. The
lane, model, offset and code-sweep benches were not rerun with this circuit.