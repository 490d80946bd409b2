# Pi bench CPU time

## What fails

The pi bench should take 120 CPU-s a corner, because a planted fault reruns it at every corner and the
model's PI table comes from the same kind of run. It takes four to five times that on this machine,
which was loaded with other runs (load 6 to 9 on 8 threads). With the present cells at tt, the v0.1
bench took 462 CPU-s and 10 000 time points, and the present bench, which also times the loop delay,
591 CPU-s and 12 463 time points (`/usr/bin/time signoff sim signoff/wolim.toml pi --corner tt`,
schematic). The present bench keeps the v0.1 time step and hold times, and its delays agree with those
of the v0.1 bench within 0.14 ps at every code.

## Cause

The run is about 80 ns long and every nanosecond costs about the same. In a 14 ns cut of the deck, 83 %
of the transient's time went into evaluating the devices, and the four demux4 and the div4 hold 940 of
the bench's 1321 transistors. The remaining levers are the time step and the hold time, and both move
the figures by more than a fraction of a ps:

- With a 10 ps step limit, 58 % of the time points sit at the limit, so a larger limit saves points,
  but the delays then move by 1 to 4 ps at 40 ps. Linear and cubic interpolation of the crossings
  agree within 0.15 ps, so the error is in the solution itself.
- Each code needs about 1.5 ns after its change before the timed rising edge, and 1 ns more before
  the falling edge that gives the duty cycle. One period plus a code step a code moves the delays by
  1.3 to 5.4 ps, and puts the edge clock's timed edge after the next code change.
- Newton iterations per time point stay near 3.7. Looser abstol and vntol, trtol = 1 and Gear
  integration saved no iterations.

The loop delay adds 11 ns of run, to wait for a whole word of the old phase and for code 0 to settle,
and its digital bridges add about 8 % more time points per ns.

## Trials

Scratch runs of the pi deck at tt (schematic, outside signoff), on the interpolator and buffer cells as
they were before their tails moved to a local bias unit. The v0.1 bench gave steps of 39.00 and 20.71 ps
and a skew of 4.00 ps with 10 000 time points.

| Change against v0.1 | Time points | Largest, smallest step, skew (ps) | Largest delay change |
|---|---|---|---|
| 15 ps limit, no extra period at codes 8, 16, 24 | 9 045 | 39.19, 20.88, 4.07 | 1.05 ps (code 8) |
| 40 ps limit | 5 122 | 40.86, 20.50, 4.47 | 4.1 ps |
| 20 ps limit, one period and a step a code | | | 5.4 ps |

In the 14 ns cut, the step limit gave these Newton iterations: 6701 at 10 ps, 4631 at 20 ps and 4063
at 40 ps.

## Later cuts

Two cuts came later, and neither changes the full sweep's figures by more than 0.3 ps.

- The model's PI table is swept over codes 0 to 7 alone (with the edge PI at 8 to 15), and the other
  quadrants are taken a quarter period later each. At tt the quarter sweep's table agrees with the
  full sweep within 0.35 ps and takes 248 CPU-s against 509. The pi bench prints the full sweep's
  distance from this rule as quadrant_error_ps (0.43, 1.40 and 0.29 ps at tt, ss_hot and ff_cold).
- The pi bench no longer times the loop delay, which the model's run does, so code 0 settles for
  10.17 ns again. At ss_hot the bench took 399 CPU-s against about 510, and its steps, skew and duty
  errors moved by 0.07 ps at most, and by 0.3 ps at most at tt and ff_cold
  (`signoff sim signoff/wolim.toml pi --corner CORNER`, schematic).


## Cut deck

A run that reads no word from the demultiplexers and the divider needs them only as the digital
buffer's load. The pi deck therefore keeps, of each of them, the devices whose gates sit on its clock
pins, the inverters that those devices drive and the wire capacitors on these nets, and drops the rest
(`wolim/clock_loads.py` cuts them from the schematics that signoff hands the bench, so they follow
every change of the cells). A demux4 keeps 12 of its 222 transistors and the div4 4 of its 52, so the
sweep's deck holds 457 transistors against 1345. The slicers stay whole, because their tail and
precharge nodes set the load on clkd and clke.

The pi bench's sweep runs on this deck. The model's first-quadrant run times the loop step by the words
of the data demultiplexers, so it keeps them and the divider whole and cuts only the edge
demultiplexers (937 transistors). Their stand-ins also keep the enable gates on clk2 and clk4, which
load the divider's outputs.

We first kept the flops' clock gates behind the first inverters as well (36 transistors a demux4, their
data nodes tied to vss). In a scratch run at tt that sweep agreed with the whole deck within 0.002 ps
and took 295 CPU-s against 717. Without the clock gates the delays agree within 0.002 ps too and the
digital buffer's duty error and skew move by 0.013 and 0.023 ps, at 186 to 232 CPU-s for the sweep at
tt, so we kept the smaller cut.

`make pi-deck-check` runs the pi bench's sweep and the model's run on the whole deck and on the cut
deck at tt, ss_hot and ff_cold and prints how far apart they are (benches pi_deck_sweep and
pi_deck_model of `signoff/wolim.toml`, schematic). A bench fails when a delay of the two decks differs by
more than 0.5 ps. It must be rerun whenever the interpolator, the clock buffer, the demultiplexer or
the divider changes. The runs below had this machine at a load of 7 to 13 on 8 cores, beside other
runs, so their CPU times run high against an idle machine.

The table gives the largest differences, cut deck less whole deck, in ps. Every other figure of the
sweep (steps, data-to-edge skew, the slicer clocks' duty error and clk to clkb skew, quadrant error)
and of the model's run (data-to-edge skew, duty error, clk to clkb skew) moved by 0.004 ps at most.
The model run's loop delay is given in ps too.

| Corner | Sweep delays | Sweep digital duty error, skew | Sweep CPU-s, whole and cut | Model run delays | Model run loop delay | Model run CPU-s, whole and cut |
|---|---|---|---|---|---|---|
| tt | 0.002 | 0.013, -0.023 | 733, 186 | 0.002 | 0.011 | 443, 296 |
| ss_hot | 0.001 | -0.013, -0.031 | 764, 219 | 0.001 | 0.020 | 363, 225 |
| ff_cold | 0.003 | 0.007, -0.005 | 707, 192 | 0.044 | -26.5 | 448, 343 |

The sweeps at tt and ss_hot ran at cc1eeee, and the sweep at ff_cold and the model runs at 8ba6745,
whose pi deck is the same. An earlier run at 66370ac, with both runs in one check bench, gave the same
sweep differences at tt and ss_hot (715 and 718 CPU-s for the whole deck, 232 and 225 for the cut one).

A first model run at ss_hot, whose edge demultiplexers had no enable gates, gave the same delays, but
the loop step reached the control pins 8.3 ps earlier and the loop delay moved by 8.4 ps. We put this
down to the loop register, which samples clk4 through a bridge at the simulator's time points, so that a
slightly faster clk4 on the lighter divider output moves the step by a whole time point. With the enable
gates the step lands where it does in the whole deck.

### On the final circuits of release v1.1

`make pi-deck-check` ran again at commit b89ef7b (2 jobs, 55.5 minutes on a machine shared with
other runs), on the interpolator and clock buffer with their local references and gate lines. Every delay of the cut deck lies within 0.06 ps of the whole deck's at every code and
corner, against the 0.5 ps that the benches allow.

| Corner | Sweep delays | Sweep digital duty error, skew | Sweep CPU-s, whole and cut | Model run delays | Model run loop delay | Model run CPU-s, whole and cut |
|---|---|---|---|---|---|---|
| tt | 0.003 | 0.018, -0.014 | 666, 232 | 0.010 | 0.013 | 378, 288 |
| ss_hot | 0.003 | -0.021, -0.032 | 659, 225 | 0.002 | 0.021 | 387, 263 |
| ff_cold | 0.004 | 0.014, -0.010 | 687, 214 | 0.060 | 25.383 | 494, 379 |

Every other figure of the sweep moved by 0.004 ps at most (quadrant error 0, largest step 0.001 ps).
The model run's loop delay at ff_cold again differs by about 25 ps, for the reason given below.

At ff_cold the resetless divider came up in its other state on the cut deck. The loop step reached the
pins 2.000 ns earlier (14.67 against 16.67 ns) and the first dout change 2.026 ns earlier, so the loop
delay came out 26.5 ps shorter (6.639 against 6.665 ns). The loop delay note saw the same spread
between power-up states (6.636 ns at ff_cold with the step at 13.63 ns), so the figure carries about
30 ps of the divider's power-up state whichever deck runs it. The model adds it to 24 ns of update
cycles and 2.76 ns of logic delay, where 26 ps is 0.08 % of the total loop delay.

The pi bench itself took 242 CPU-s at ss_hot on the cut deck (`signoff sim signoff/wolim.toml pi
--corner ss_hot` at 61611b5, schematic, same load), against 399 for the whole deck in the earlier design
run above. It printed the same steps, skew and quadrant error as the v1.0 CI run (43.14, 14.41, 6.17 and
1.40 ps).

With the pi_cells fault's patch applied to a copy of 66370ac, the pi bench on the cut deck gave a
smallest step of 0.03 ps at ss_hot and failed pi_monotonic (and pi_max_step and pi_quadrant), in 254
CPU-s.

## Status

Met on the host of the CI runs at 1f942bc and 3f24548: run alone at 3f24548 under `/usr/bin/time`
(`signoff sim signoff/wolim.toml pi --corner C`), the bench took 115.6, 95.2 and 99.4 CPU-s at tt,
ss_hot and ff_cold against 120, and signoff/pending no longer lists it. That host ran every bench in
about half the CPU-s of the earlier runs below (CI time note), so on a host of the earlier speed the
figure would lie above 120 again.

Before that it was open. In the same job the cut sweep takes 0.25 to 0.29 of the whole deck's CPU time, and the pi bench
took 242 CPU-s at ss_hot against 718 to 764 for the whole sweep in other jobs. That puts the bench at
about 100 to 130 CPU-s a corner on the machine that gave 399 for the whole deck, against 120. We have
not measured it on an idle machine, and CI will give the figure. What is left is the two interpolators,
the three clock buffers and the four slicers, which the bench must keep.
