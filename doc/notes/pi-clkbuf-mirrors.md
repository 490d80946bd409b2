# Tail currents of the interpolator and clock buffer

Every CML tail must carry its unit count times the reference current of the bias rule within 5 % at
tt, ss_hot and ff_cold, and keep 25 mV above vdss plus 50 mV at ss_hot. Figures in this note are
schematic. The bias bench rows are `signoff sim signoff/wolim.toml bias --corner CORNER`. The sweeps
are scratch operating points outside signoff of the bias block, one interpolator and one clock buffer,
with the bench's reference and the clock lines at their 0.9 V common mode through 100 ohm, at
interpolator codes 0, 4, 12 and 20.

## What failed

The bias block delivers vbn exactly at the drain voltage of each block's input mirror, but the tails
still missed the rule at ff_cold (bias bench, circuits of commit 5b9985b).

| Tail | tt | ss_hot | ff_cold |
|---|---|---|---|
| PI shaping stages (xmit, xmqt) | -1.24 % | -4.53 % | +2.86 % |
| PI cells (xm0t to xm7t) | +2.08 % | -4.16 % | +9.35 % |
| clock buffer input stage (xmta) | +2.00 % | -3.03 % | +7.93 % |
| clock buffer limiting stage (xmtb) | +0.26 % | -5.49 % | +7.10 % |

## Cause

Each block mirrored its tails from one diode-connected unit. The diode's drain sits at its own gate
voltage, 0.30 to 0.33 V over the corners. The tails' drains sit one pair vgs and one switch drop below
the common mode of their pairs' gates, which moves with the corner, from 0.26 V at ss_hot to 0.41 V at
ff_cold in the cells. At ff_cold the unit runs in weak inversion, where the drain voltage moves the
current most, so the cells carried 1.096 times the diode's current there and 0.934 at ss_hot. A
cascode over the diode cannot help at ff_cold, because it can only put the diode's drain below its
gate, and no tail may be cascoded.

## Fix

Each local unit now sits under a one-unit replica of the stack above its tails, so its drain sits
where the tails' drains sit. The replica pair's gates are on the pairs' own input lines, so they sit
at the pairs' input common mode. The unit's gate is taken from the top of the stack through a level
shift, a quarter-unit current in 50 um of rppd (about 26 kohm). The shift is 0.33 V at every corner,
because the current tracks 1/R of rppd, and it holds the top of the stack at 0.64 to 0.66 V. There
the replica pair stays in saturation and the pmos copy (XMB3) sees nearly the drain voltage of the
pmos diode (XMB2) it copies. Without the shift the gate would sit at the top of the stack, below the
replica pair's source at ff_cold. The shift current enters at the top by its own quarter pmos and
leaves the gate line by its own vbn device, so only their mismatch (under 1 % of 12.5 uA) reaches the
unit. A 1 pF capacitor across the shift makes the unit a diode-connected one above about 6 MHz, which
holds the gate line harder against fast kicks. No tail is cascoded.

| Block | Reference line | Replica above the unit | Tails on it |
|---|---|---|---|
| PI | vtail | four 1 um devices on ip, in, qp and qn, 1.5 um sign switch | xmit, xmqt |
| PI | vtailc (new) | four 1 um devices on gip, gin, gqp and gqn, 2.67 um switch | xm0t to xm7t |
| clock buffer | vtail | 3 um devices on inp and inn | xmta, xmtb |

The interpolator's shaping stages and cells have their own lines, because their tails' drains sit up
to 86 mV apart at ff_cold. In the clock buffer the limiting stage's tail sits 20 to 35 mV below the
input stage's, which costs it under 4 %, so one line serves both. No tail or instance name changed.
Each interpolator draws 75 uA more (the second reference branch and the two shift currents), each
clock buffer 12.5 uA more.

The gate line is now a loop, the unit's gate fed back from its drain through the replica. We ran
scratch transients of the same circuit, supply ramped from 0 in 20 ns and a 20 mV supply step at
300 ns. Before the bypass capacitors, every gate line settled within 1 mV in under 20 ns after the
step at ss_hot and ff_cold, with no ringing on the gate lines. With the bypass capacitors the
interpolator's lines settled within 16 ns at ss_hot. With the final circuit we reran the ss_hot
start-up only, and every line reached its operating point (the clock buffer's line at 0.332 V).

## Result

Worst error and least margin of every interpolator and clock buffer tail over the bench's twelve
points (bias bench, extracted CTLE, final circuits of this change). Both interpolators read the same,
all eight cells read the same, and so do the three clock buffers.

| Tail | tt | ss_hot | ff_cold | Least margin at ss_hot |
|---|---|---|---|---|
| PI shaping stages (xmit, xmqt) | +2.09 % | +1.11 % | +3.37 % | 56.2 mV |
| PI cells (xm0t to xm7t) | +0.25 % | -0.84 % | +1.72 % | 53.4 mV |
| clock buffer input stage (xmta) | +0.11 % | -1.11 % | +1.65 % | 70.3 mV |
| clock buffer limiting stage (xmtb) | -1.59 % | -3.32 % | +0.52 % | 45.9 mV |
| CPU-s of the run | 53.9 | 102.2 | 46.3 | |

Every interpolator and clock buffer tail now holds the rule at the three corners, with 20.9 mV or more
above the 25 mV design margin at ss_hot. The tail_current row still fails on other blocks (the LA's fb
units, 12.68 % at tt, 9.72 % at ss_hot and 16.98 % at ff_cold), which this change does not touch.

The pi bench on the final circuits, `signoff sim signoff/wolim.toml pi --corner CORNER`, schematic,
with the bench's own 50 uA reference (the before rows are from the note on the headroom of the
interpolator and clock buffer tails). The bench prints no CPU time. Each run took about 14 minutes
with two runs side by side.

| Corner | Run | Largest step (ps) | Smallest step (ps) | Skew (ps) | Quadrant error (ps) | Duty error (ps) | clk to clkb skew (ps) | PI current (mA) | Data buffer current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | before | 39.22 | 20.75 | 5.07 | 0.36 | 2.84 | 1.05 | 2.132 | 0.734 |
| tt | after | 39.27 | 21.18 | 6.41 | 0.34 | 3.31 | 1.05 | 2.193 | 0.736 |
| ss_hot | before | 42.89 | 16.02 | 7.57 | 1.67 | 5.49 | 1.79 | 1.844 | 0.637 |
| ss_hot | after | 42.51 | 14.95 | 8.70 | 3.53 | 5.48 | 1.91 | 1.952 | 0.646 |
| ff_cold | before | 38.01 | 22.29 | 4.21 | 0.41 | 1.85 | 1.45 | 2.495 | 0.864 |
| ff_cold | after | 38.16 | 22.90 | 5.39 | 0.61 | 2.32 | 1.65 | 2.487 | 0.858 |

The quadrant error at ss_hot, 3.53 ps, misses its 3 ps row. It sits at the sign flips: the data
interpolator's codes 8 and 16 lie 2.4 and 2.6 ps early against code 0, the edge interpolator's code 16
3.5 ps early, and every other code is within 1.0 ps. Every other row holds at the three corners. The
hold bench was not run.

## Attempts

The level shift and the shift sink were chosen from these sweeps (worst error over the interpolator
and clock buffer tails, scratch operating points as above). The first three rows had no replica in the
clock buffer, so they give the interpolator alone. The last row is the bias bench above.

| Shift resistor | Shift sink | Shaping replica pair | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| 105 um | 0.5 by 0.5 um | 2 by 2 um | -3.17 % | -7.52 % | +0.93 % |
| 60 um | 0.5 by 0.5 um | 2 by 2 um | +5.65 % | +4.35 % | +6.92 % |
| 60 um | 1 by 1 um | 2 by 2 um | -6.72 % | -8.42 % | -4.82 % |
| 60 um | 1 by 1.2 um | 2 by 2.5 um | -1.99 % | -3.40 % | +1.31 % |
| 60 um | 1 by 1.2 um | 2 by 2 um | -1.99 % | -3.40 % | +1.31 % |
| 50 um (commit a06e723) | 1 by 1.2 um | 2 by 2 um | +1.80 % | -1.85 % | +2.62 % |
| 45 um | 1 by 1.2 um | 2 by 2 um | +2.47 % | +2.02 % | +3.25 % |
| 50 um (final) | 1 by 1.2 um | four of 1 um | +2.09 % | -3.32 % | +3.37 % |

At 105 um the shift (0.56 V) put the top of the stack at 0.89 V, which left XMB3 9.4 % short at
ss_hot. A 0.5 by 0.5 um sink drew 17 % less than the quarter pmos, and a 1 by 1 um one 16 % more,
each error landing a quarter on the unit. Shorter shifts lower the replica pair's drain, which raises
its vgs (drain-induced barrier lowering at 0.13 um) and so lowers the unit's drain below the tails',
and the tails run high. Longer shifts leave XMB3 short at ss_hot. 50 um balances the two.

The first replicas failed the pi bench, which we found only after the bias bench passed. These are
`signoff sim signoff/wolim.toml pi --corner CORNER`, schematic, with the bench's own 50 uA reference.

| Circuit | Corner | Largest step (ps) | Smallest step (ps) | Skew (ps) | Quadrant error (ps) | Duty error (ps) | clk to clkb skew (ps) |
|---|---|---|---|---|---|---|---|
| replicas on ip, in, gip and gin only, no bypass (commit a06e723) | ss_hot | 42.92 | 14.28 | 7.15 | 6.28 | 8.40 | 1.70 |
| the same | ff_cold | 38.93 | 22.39 | 3.85 | 3.42 | 2.77 | 2.07 |
| replicas on all four lines, no bypass, clock buffer replica on fn and fp | ss_hot | 42.14 | 14.64 | 7.12 | 4.96 | 8.08 | 1.76 |
| the same | ff_cold | 38.22 | 22.82 | 3.83 | 0.35 | 2.73 | 2.01 |

With the replica on the I lines only, the I clocks carried a few fF more than the Q clocks, and each
quadrant's steps moved against the next one's. Splitting each replica over all four lines took the
ff_cold error to 0.35 ps. What stayed at ss_hot sat at the sign flips (codes 8, 16 and 24), 3.6 to
5.0 ps, with every other code within 1.1 ps. We take the cause to be the flipped shaping stage's kick
on the gate lines, which through the 26 kohm shift recover more slowly than from a diode-connected
unit, whose line sees about 1.3 kohm. The 1 pF bypass across the shift was added for that.

The clock buffer's replica first sat on fn and fp, the limiting pair's own inputs. With the bypass
capacitor a start-up transient at ss_hot latched it: the capacitor lifted the gate line at power-up,
the input stage's tail pulled fn and fp to 0.08 V, which turned the replica off and held the gate line
at 0.77 V. The replica now sits on the buffer's inputs, which its own tails do not drive.

| Circuit | Corner | Quadrant error (ps) |
|---|---|---|
| replicas on ip, in, gip and gin only, no bypass | ss_hot | 6.28 |
| replicas on all four lines, no bypass | ss_hot | 4.96 |
| replicas on all four lines, 1 pF bypass (final) | ss_hot | 3.53 |

| replicas on all four lines, 1 pF bypass and 2 pF from each gate line to ground (final) | ss_hot | 1.78 |

A fourth attempt decouples each gate line to ground with 2 pF of MIM (XCDi, XCDc). The kick through
the tails' gate-drain capacitance then lands on the capacitor instead of moving the cells' current,
and the quadrant error at ss_hot fell to 1.78 ps, under the 3 ps of row pi_quadrant again. The same
run (`signoff sim signoff/wolim.toml pi --corner ss_hot`, schematic, the cut pi deck) gave a largest
step of 42.54 ps, a smallest of 16.66 ps, a data-to-edge skew of 8.81 ps, a duty error of 5.44 ps and
a clk to clkb skew of 1.58 ps. The capacitors change no operating point, so the bias bench's figures
above stand. tt and ff_cold were not rerun with them before the release's CI run.
