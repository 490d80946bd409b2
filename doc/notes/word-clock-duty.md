# Duty of the word clock

## What failed

The flow's constraints gave clk_word a 50 % waveform, and the lane's divider does not keep it. The
first runs of the demux bench that print clk4's high time read the constraints with the waveform
`{0 2.0}`, and the row demux_word_high failed at both of its corners. All figures are on the
schematic.

| Run | word_high_min_ns | word_high_max_ns | word_high_margin_ps |
|---|---|---|---|
| `signoff sim signoff/wolim.toml demux --corner ss_hot --out build/sim-demux` | 1.9612 | 1.9668 | −38.8 |
| `signoff sim signoff/wolim.toml demux --corner ff_cold --out build/sim-demux-ff` | 1.9817 | 1.9838 | −18.3 |

clk4 falls early, so dout and eout change up to 39 ps sooner after clk_word rises than the flow
assumed. That time comes off the hold of the later word at the gearbox's clk_125 registers.

## Cause

Both edges of clk4 follow the rising edge of the divider's clock, through the second divflop and the
two output inverters. A scratch deck of div4 alone (outside signoff, the corner headers of the runs
above, a 1 GHz clock through 100 ohm with 40 ps edges, 20 fF on clk2 and 25 fF on clk4) gave these
delays after the divider's clock rises, at half supply.

| Corner | h4 rises | h4 falls | clk4 rises | clk4 falls |
|---|---|---|---|---|
| ss_hot | 304.9 ps | 264.3 ps | 492.7 ps | 457.0 ps |
| ff_cold | 162.7 ps | 140.9 ps | 263.5 ps | 252.2 ps |

Most of the difference comes from the flop. Its output inverter has a 0.5 um pmos against a 0.3 um
nmos, so q rises about 41 ps later than it falls at ss_hot and 22 ps later at ff_cold. The two
output inverters add only about 5 ps more, and clk2 has the same shape.

## Fix

The constraints now carry the measured waveform and no circuit was changed. clk_word rises at 0 and
falls at 1.961 ns, the least high time of the two corners cut to the picosecond, and the max input
delay of the words grows from 0.736 to 0.742 ns to cover the largest high time at ss_hot. The demux
bench reads both back from flow/constraint.sdc, and the rows demux_word_high and demux_word_late
hold them at ss_hot and ff_cold. Rerun with the new constraints (bf8734c, same commands), they read
0.2 and 0.7 ps at ss_hot and 20.7 and 56.4 ps at ff_cold, and every other figure of the bench was
unchanged.

A wider pmos in divflop's output inverter would bring the duty back towards 50 %, but it would also
move the divider's delays, which the demux, hold and ramp benches measure. We left it as it is,
because the hold slack of the words in the flow stays positive. OpenSTA on the final results of
the flow run at 12ef470 gives the later word 0.572 ns of hold slack into the clk_125 registers at
the slow corner and 0.969 ns at the fast one.
