# Slicer resolve time at ss_hot

The design target is a decision on 10 mV within 200 ps at ss_hot. The slicer does not meet it. The
table gives the time from the clock crossing half swing to q crossing half swing, with the input
alternating in sign every cycle (0.85 V common mode, 300 ohm source, 5 fF on q and qb). These are
standalone schematic transients of one slicer, outside the committed benches.

| Input (differential) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 mV | 190 ps | 278 ps | 136 ps |
| 500 mV | 117 ps | 164 ps | 87 ps |

At ss_hot a fanout-of-four inverter takes 92 ps (inverter table), so 200 ps is about two FO4. The
regenerative pairs sit near 0.5 to 0.6 V during the decision at 1.14 V supply, where both the nmos and
the pmos are barely on, and the regeneration time constant is about 50 ps. Sweeping the tail (3 to
10 um), the input pair (2 to 6 um), the regenerative pairs (1 to 4 um nmos, 0.8 to 3 um pmos) and the
output stage moved the 10 mV figure by about 30 ps. The best figure was 268 ps, with an 8 um tail
that draws 5 % more current; the cell keeps the 6 um tail at 278 ps.

The retime paths need the delay on settled inputs. An edge sample taken on a crossing may resolve
late, and the two retime flops then act as a synchroniser on a value that carries no information.
The demultiplexer bench measures the settled case in place: edg1 reaches its first retime flop 79 ps
ahead of the demultiplexer clock at ss_hot, and the flop still takes data 80 ps after its clock pin,
so the edge path keeps 159 ps of margin.
