# Phase offset ramp on transistors

The logic moves the applied data phase offset by one code an update, so the data clock steps by about
31 ps each 8 ns. The ramp bench checks on transistors that these steps leave no runt on the data clock
or on the divider's outputs, and that the divider keeps its count.

## Method

The data interpolator drives both of its clock buffers. clkd goes to the two data slicers, and dclk to
the div4 and the four demux4, wired as in the lane. The data code climbs eight codes from 4 to 12 and
comes back, one code every 8 ns. The offset saturates at -8 and +7, so eight codes is its widest
excursion, and the ramp crosses the sign flip at code 8 on the way up and on the way down. All
control pins of a step switch together in 50 ps.

The logic changes the codes at a fixed place in the clock period, which depends on its clock tree and
corner. Each update therefore lands at its own place here: the climb's eight steps cover the period
every 125 ps, and the descent's lie halfway between them.

From one period before the first step to the end of the run, the bench prints the narrowest high and
low phase at half supply of clkd, clkdb, dclk, dclkb, clk2 and clk4, and the narrowest of them all as
`min_pulse_ps`. `divider_slips` counts the clk4 periods that do not hold exactly four dclk and two clk2
rising edges, so a missed or extra count anywhere shows.

The row's bound comes from a second run, a pulse search on one demux4 and one div4. Their clock keeps
its rising edges on a 1 ns grid, with the demux bench's 40 ps edges, while the high or the low phase
narrows from 260 ps to 40 ps in 20 ps steps. Each width is tried on two high and two low phases,
because the divider's state and the data alternate from edge to edge and a flop can be slower in one
direction. An edge is taken when clk2 changes exactly once after it and the first retime flop holds
the bit that d held at it. `pulse_need_ps` is the narrowest width down to which every phase was taken.
At ss_hot it is 200 ps, and that is the bound of row ramp_min_pulse. Both ramp rows are held at ss_hot
alone, where the flops need the longest pulse and the PI takes its largest step. The first search
narrowed each phase once, and at ss_hot its passes and failures did not follow the width, because a
missed count at one width changed the direction that the next width tried.

## Results

`signoff sim signoff/wolim.toml ramp --corner CORNER`, schematic.

| Corner | Narrowest phase | Steady low phase | clk2, clk4 narrowest | Slips | Pulse need | CPU-s |
|---|---|---|---|---|---|---|
| tt | 451.8 ps (clkd low) | 487 ps | 926.6, 1969.7 ps | 0 | 140 ps | 382 |
| ss_hot | 457.4 ps (clkd low) | 492 ps | 916.2, 1948.7 ps | 0 | 200 ps | 331 |
| ff_cold | 454.2 ps (clkd low) | 489 ps | 933.6, 1972.4 ps | 0 | 100 ps | 372 |

The narrowest phase is the low phase in which a step down lands, about one step shorter than the
steady low phase, and dclk follows clkd within 2 ps. No step made a runt, so the narrowest phase
stays more than twice the 200 ps that the flops need.

## CPU time

The target is 200 CPU-s a corner, and the bench takes 331 to 382. The four demux4 hold about 80 % of
the transistors and the ramp lasts 133 ns. At ss_hot, raising the largest time step from 10 to 50 ps
took the run from 614 to 363 CPU-s (17 124 to 7 546 time points) and moved no phase by more than 4 ps.
A 100 ps limit saved only 6 % more points, because the truncation error sets the step at the clock
edges. The pulse search keeps a 20 ps limit: with 50 ps it stopped at ff_cold on a time step too small
at the clock pin. It takes 20 to 30 CPU-s. The open item is ramp_bench_cpu.
