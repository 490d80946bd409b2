# Start-up from a supply ramp

The startup bench ramps the supply from 0 V to vdd in 10 us and runs on to 20 us. It holds the same
blocks as the bias bench (the CTLE, LA and offset DAC with their pads, both PIs, the three clock
buffers and the bias block, connected as in rx_lane) and judges every tail of the bias bench against
its units times the reference current at 20 us. The figure is the worst of three ramps, with the
reference at 0.9, 1 and 1.1 times its rule. All three ramps run in one ngspice run.

The transient starts from its own operating point at 0 s, where every source has its value at 0 s,
so the supply is at 0 V. No node is set or held. The bench stops if the deck, the corner's header or
the cell netlist holds a .nodeset, a .ic or uic, and it reads the initial transient solution of each
ramp in the log, where vdd and vbn must both be at 0 V.

## Deck

| Part | How it is held |
|---|---|
| supply | PWL from 0 V to vdd in 10 us |
| reference | bandgap over rppd through a pmos mirror of kit devices, sensed at the mirror's output |
| clocks | 0.9 V through 100 ohm a line, as in the bias bench |
| pads | on the CTLE's termination alone, as in the bias bench |
| controls | tied to vdd or ground, so a 1 ramps with the supply |
| codes | CTLE 0 (the bias bench's code), os 32, fb 1, data PI 0, edge PI 8 (the logic's reset codes) |

The bandgap and the amplifier that forces it across the rppd are behavioural. The bandgap follows the
supply less 0.3 V until it reaches 0.6 V. The amplifier is a 10 uS transconductor limited to 5 uA,
whose output stays between the rails, into 2 pF to the supply. It drives the gates of two 64 um by
2 um pmos devices, one over the rppd and one into the pin. In DC sweeps of the mirror alone the
output's vdss at the rule is 0.193, 0.213, 0.178 and 0.169 V at tt, ss_hot, ff_cold and ss_cold, so
the pin's compliance ends about 0.2 V below vdd.

The far end is left out. It reaches the pads only through the channel's 100 nF coupling capacitors,
which carry no DC current at their steady charge. From a cold start they charge through the CTLE's
common-mode divider instead, which takes far longer than the bias (see below).

## Results

Schematic blocks with the extracted CTLE and the present bias block, at commit b52df8c. tt ran with
`signoff sim signoff/wolim.toml startup --corner tt --out build/sim-startup-tt`, ss_hot and ff_cold
with `--corner ss_hot,ff_cold -j 2 --out build/sim-startup`, and ss_cold with
`signoff sim benches/crossed.toml startup --corner ss_cold --out build/sim-crossed`.

| Corner | Reference factor | Reference (uA) | vbn (V) | Worst tail |
|---|---|---|---|---|
| tt | 1.0 | 50.02 | 0.5640 | xpid.xmit +2.08 % |
| tt | 0.9 | 44.87 | 0.5476 | xpid.xmit +3.22 % |
| tt | 1.1 | 55.21 | 0.5797 | xbufd.xmtb -2.72 % |
| ss_hot | 1.0 | 45.14 | 0.6086 | xbufd.xmtb -3.37 % |
| ss_hot | 0.9 | 40.49 | 0.5898 | xpid.xmit +2.27 % |
| ss_hot | 1.1 | 49.83 | 0.6266 | xbufd.xmtb -4.70 % |
| ff_cold | 1.0 | 55.72 | 0.5223 | xpid.xmit +3.41 % |
| ff_cold | 0.9 | 49.98 | 0.5074 | xpid.xmit +4.52 % |
| ff_cold | 1.1 | 61.50 | 0.5365 | xpid.xmit +2.33 % |
| ss_cold | 1.0 | 46.04 | 0.6120 | xosdac.xmrb +27.01 % |
| ss_cold | 0.9 | 41.27 | 0.5975 | xosdac.xmrb +30.39 % |
| ss_cold | 1.1 | 50.85 | 0.6259 | xosdac.xmrb +24.10 % |

| Corner | tail_error_pct | Least headroom (mV) | CPU-s |
|---|---|---|---|
| tt | 3.22 | +69.3, xla.xmt3 at 1.1 | 32.2 |
| ss_hot | 4.70 | -22.3, xla.xmt3 at 1.1 | 30.5 |
| ff_cold | 4.52 | +128.1, xpid.xmit at 1.1 | 31.9 |
| ss_cold | 30.39 | -12.7, xla.xmt2 at 1.1 | 33.8 |

The startup_tails row (5 %) holds at tt, ss_hot and ff_cold. ss_cold is outside the sign-off corners
and fails it, for a reason that has nothing to do with the start-up (below).

## One operating state

We ran each corner's deck once more as DC operating points with the supply held at vdd (scratch
copies of the bench's decks with op in place of each ramp). At all four corners and all three
reference factors, every tail's current at the end of the ramp agrees with the DC point within
0.003 %, and vbn within 1 uV. The ramp thus lands on the DC state, and no second state was met. At
ss_cold ngspice found that DC point only through its transient operating point, after gmin and
source stepping had failed, while the ramp needs no stepping at all.

In a scratch run of the ss_hot deck that wrote the waveforms, the tails took most of their current
between 5 and 7 us, with the supply at 0.57 to 0.80 V. vbn passed 0.629 V at 8 us, while the
reference mirror was still short of headroom, and settled to 0.6086 V by 10.5 us.

## With the bias block of 08049ee

The bias block without the inner positive loop (commit 08049ee, merged as b2f9277) was run the same
way, with `--out build/sim-startup-bias1` for tt, ss_hot and ff_cold and
`--out build/sim-crossed-bias1` for ss_cold.

| Corner | Worst at 1.0 | Worst at 0.9 | Worst at 1.1 | tail_error_pct | vbn at 1.0 (V) | Reference at 1.0 (uA) | CPU-s |
|---|---|---|---|---|---|---|---|
| tt | xpid.xmit +2.09 % | xpid.xmit +3.62 % | xbufd.xmtb -3.04 % | 3.62 | 0.5640 | 50.02 | 30.0 |
| ss_hot | xbufd.xmtb -3.81 % | xpid.xmit +2.21 % | xbufd.xmtb -5.47 % | 5.47 | 0.6075 | 45.10 | 31.6 |
| ff_cold | xpid.xmit +3.83 % | xpid.xmit +5.33 % | xpid.xmit +2.43 % | 5.33 | 0.5231 | 55.77 | 29.4 |
| ss_cold | xosdac.xmrb +26.42 % | xosdac.xmrb +30.21 % | xosdac.xmrb +23.16 % | 30.21 | 0.6111 | 46.00 | 32.0 |

Again every tail at the end of each ramp agrees with the DC point within 0.0002 %, and vbn within
1 uV. The DC points now solve by dynamic gmin stepping alone at all four corners, ss_cold included.

The row now fails at ss_hot and ff_cold, at the ends of the reference's tolerance. The drain target
pt takes its current from its own rppd, so it stays put when the reference moves, while the blocks'
input mirrors carry the reference itself. In DC operating points of the same decks, pt sat at
0.4980 V at ss_hot whatever the reference, and the PI and clock buffer mirrors' drains at 0.4805,
0.4960 and 0.4659 V at 1.0, 0.9 and 1.1 times the rule. At ff_cold pt sat at 0.6365 V and those
drains at 0.6540, 0.6681 and 0.6406 V. The old replica drain carried the reference and followed it,
which kept the same tails at -4.70 % (ss_hot, 1.1) and +4.52 % (ff_cold, 0.9). The fix belongs to the
bias block, whose target would have to follow the pin's current without closing a second loop
through vbn.

## What failed

### The ramp stopped at ss_cold

With the trapezoidal rule and 50 ns steps, all three ramps at ss_cold stopped at 6.86 us ("Timestep
too small", trouble with the pad's ESD diode d.xpadp.xd1.diodevdd_2kv), with vdd at 0.78 V, just
as the tails turned on. Of six scratch runs of the first ramp at steps from 10 to 51 ns, two stopped
(50 ns, and 49 ns at 6.89 us with trouble at node refgate), and four ran through. With Gear
integration all six ran through, so the bench now uses Gear. We take it that the trapezoidal rule
rings on stiff nodes such as the pads (50 ohm and 200 fF, 10 ps) when the tails turn on. At tt,
ss_hot and ff_cold the figures with Gear are those with the trapezoidal rule to every printed digit.

### The tails at ss_cold

The bias bench gives the same error at ss_cold as its DC operating point (27.17 %, xosdac.xmrb,
from a copy of benches/crossed.toml with the bias bench added, `signoff sim` at ss_cold). There the
offset DAC's reference legs run 27 % high and its cells 22 % high, and every other tail runs 3.6 to
10.1 % low. The legs are 1 um by 17 um devices on the 2 um by 0.5 um vbn unit, matched to it at tt,
ss_hot and ff_cold only, and we take it that the two lengths part at ss and -20 C. The fix belongs to the offset DAC and
to the blocks' local references, whose errors all grow at the slow cold corner. It was not attempted
here, since the circuits were not ours to change.

### Headroom at 1.1 times the rule

The least headroom at 1.1 times the rule is -22.3 mV at ss_hot (LA stage 3) and -12.7 mV at ss_cold
(LA stage 2). The tail_headroom row is held at the rule only, while the lane is specified for a
reference within 10 % of it. No row reads this bench's headroom.

### The input common mode from a cold start

A scratch run at tt (CTLE schematic, pads, bias block and the mirror, the far end at 0 V through
50 ohm and the channel, 2 ms in 1 us steps) shows how slowly the coupling capacitors charge from
0 V. They load the CTLE's common-mode divider (about 3.8 kohm by its squares) with 200 nF, so the pads reach
0.39 V at 400 us, 0.62 V at 800 us and 0.889 V of 0.96 V at 2 ms. The CTLE's tail carries 0.3 uA
at 20 us, 138 uA at 400 us and 1005 uA at 2 ms. The sequencer waits 200 clk_ref cycles (5 us) for
the bias before it calibrates the offsets. Whether the chip's reset outlasts the coupling
capacitors' charge is not settled by any bench.
