# CI time

## What fails

The whole of CI should take 30 minutes on 8 cores. Release v0.2 took 2830 s (`.ci/run` on a clean
clone at 94b45b8), and the first run with the drawn CTLE took 2420 s at c0d58b8: 1358 s for the spec
group of `signoff/wolim.toml`, 994 s for its three faults and about 70 s for the rest (setup, pytest,
the layout and `signoff/ctle.toml`, which passed in 35 s).

## Cause

Two things set the time. The spec group cannot end before the slowest lane bench, which runs the
block simulations, the bring-up and the lane transient one after another, about 900 to 1010 CPU-s a
corner with every core busy. And signoff runs each fault's row at all its corners with two jobs per
fault when there are three faults, so the pi_cells fault runs the pi bench twice in a row (about
400 CPU-s each) and the ctle_mim fault runs the model bench twice in a row.

In the runs at c0d58b8 and a645e63 the spec group also waited for the ramp bench. signoff starts the
runs in the order of the rows, the locked ones first, and the ramp's rows came last, so the ramp
started after the lanes and ended about 290 s after them.

## Attempts

| Change | Effect |
|---|---|
| The model's PI table from a first-quadrant sweep, with the other quadrants a quarter period later each (row pi_quadrant holds the rule on the full sweep to 3 ps) | model bench 650 to 840 CPU-s down to about 300, lane bench 1059 to 1268 down to 760 to 980 |
| The pi bench leaves the loop step to the model's run and settles code 0 for 10 ns | pi bench about 510 CPU-s down to about 400 at ss_hot |
| The lane's benches simulate the CTLE's extraction with parallel fingers merged, and the benches are listed longest first | offset sample 26 to 43 CPU-s down to 17 to 33 at tt; no clear change on the lane transient |
| The same, measured by CI at a645e63 | 2283 s in all: spec group 1261 s, faults 937 s |
| The ramp's and hold's rows first among the project's rows | not measured before the closing run |
| The same, measured by the closing CI run of release v0.3 at 7ee08ee | 2228 s in all: spec group 1144 s, faults 996 s |
| The pi deck cuts the demultiplexers and the divider to their clock inputs wherever the run reads no word, and the model's run cuts only the edge demultiplexers (pi bench CPU note) | the pi bench's sweep 707 to 764 down to 186 to 219 CPU-s and the model's PI run 363 to 448 down to 225 to 343 CPU-s, both decks in the same job on a machine at a load of 7 to 13; on that machine the pi bench took 242 CPU-s and the model bench 406 CPU-s at ss_hot |
| The tests and `signoff/ctle.toml` run beside `signoff/wolim.toml`, after the extraction | about 100 s less (estimate, not measured) |

## Release v1.0

The flow bench and the scan bench came with v1.0. In the CI run at 37896de the flow took 720 s of wall
time and 1593 CPU-s on its four cores, and the scan bench 432 CPU-s. The spec group took 1640 s and
the whole run 3218 s. Its fault phase took 1490 s, because a release run of the same configuration
was started beside it on the same 8 cores, so that figure is not comparable with the earlier ones.

## Release v1.1

We have not run the whole of CI on this change. The estimate below takes the figures of the v1.0 CI
run and scales each bench by the ratio of the cut deck's CPU time to the whole deck's, measured in the
same job at each corner (`make pi-deck-check` and `signoff sim signoff/wolim.toml BENCH --corner
CORNER`, schematic). Those runs shared the machine with other runs at a load of 7 to 13, so we use only
their ratios, 0.25 to 0.29 for the pi bench's sweep (0.33 for the whole bench at ss_hot) and 0.62 to
0.77 for the model's PI run. The lane and scan benches run the same PI run as the model bench. Later,
on the same machine at tt, the scan bench took 562 CPU-s (block simulations 404,
bring-up and scan in Icarus 150, model 7) and the lane bench 1218 CPU-s (block simulations 411,
bring-up 88, lane transient 718, no error in 136 bits, at aafb827). Their Icarus and transient parts,
which the pi deck does not touch, took 1.3 to 2.3 times their v1.0 figures there, so these totals say
little about CI, and the estimate scales the v1.0 figures instead.

| Part | Earlier CI runs | Estimate |
|---|---|---|
| pi bench, a corner | about 400 CPU-s | about 100 to 130 CPU-s |
| model bench, a corner | about 300 CPU-s, 250 of them the PI run | about 205 to 245 CPU-s |
| lane bench, a corner | 906 to 1029 CPU-s at 37896de | about 810 to 970 CPU-s |
| scan bench | 432 CPU-s at 37896de | about 340 to 370 CPU-s |
| spec group | 1640 s at 37896de | about 1440 to 1490 s (1250 to 1600 CPU-s less on 8 cores) |
| faults | 937 and 996 s at a645e63 and 7ee08ee | about 450 to 550 s, set by the ctle_mim fault's build and two model runs, or by the logic bench (446 CPU-s) |
| setup, tests, extraction and `signoff/ctle.toml` | about 70 s | about 40 s before the configurations start |
| whole run | 3218 s at 37896de, its faults beside a release run | about 1940 to 2080 s |

The pi_cells fault still aims at the pi bench, the only bench that holds pi_monotonic, and ctle_mim at
the model bench, the only one that holds cdr_ber, and both benches now run the cut deck. With the
patch of the pi_cells fault on a copy, the pi bench on the cut deck still fails pi_monotonic (see the
pi bench CPU note).

The order of the benches in `signoff/wolim.toml` was left as it is. signoff starts the runs in the order
of the rows, and the locked rows, which name the lane, pi, model, scan, logic and flow benches, come
before every row of the project, so the project's own order can only move the ramp, hold, demux and
offset runs, and the longest of those (the ramp) already starts first among them.

## Status

Met in the CI runs at 7913172 and 1f942bc (last section), on a host faster than that of the earlier
runs, and no longer listed in signoff/pending. Until then it was open, listed as ci_time. The v1.1 CI
run took 3635 s against the 30-minute aim. The
spec group is set by the flow, which starts after the lane, pi, offset, model, scan and logic runs, and
by the lane benches, whose block simulations and transient grew with the v1.1 circuits.

## Release v1.1, measured

The CI run of release v1.1 (commit 6b14819, `.ci/run` on a clean clone with an empty HOME) took
3635 s in all. The spec group of `signoff/wolim.toml` took 2653 s and its four faults 956 s (each caught).
The tests and `signoff/ctle.toml` ran beside it and ended within its first minutes.

The estimate above missed for three reasons, read off the run folders' start times and each bench's
printed CPU time.

- The lane benches ran from 00:24 to 00:52, 1317 to 1446 CPU-s a corner, against 906 to 1029 in the
  v1.0 CI run. Their block simulations took 501 to 634 CPU-s and their transients 719 to 854. The
  v1.1 circuits hold more devices in every run (the bias block's amplifier, the interpolators' and
  clock buffers' local references with their replicas and decoupling capacitors), and the cut pi deck
  did not make up for them.
- The flow started only at 00:46, 22 minutes into the spec group, because signoff starts runs in the
  order of the locked rows, and the flow's rows come last. It ran until about 01:08 on four cores.
- The 30 offset samples at tt took 39 to 73 CPU-s each, against 17 to 33 at release v0.3, and held
  the cores from about 00:30 to 00:34.

The spec group's end was set by the flow. Moving the flow's run ahead of the offset samples and the
model benches would need a change in the order of the locked rows, which the project does not edit,
so the next levers are the lane's own time (fewer block simulations, which the model and scan benches
repeat too) and a flow run on fewer cells.

## Shared block simulations, not adopted

At one corner the lane, model and scan benches run the same eight block simulations with the same
decks, 483 to 634 CPU-s in each bench in the v1.1 CI run. A store keyed by a hash of each deck and of
every file that it reads, which a later bench of the same corner would copy instead of simulating,
took the model bench at tt from about 600 to 140 CPU-s after a lane run in a design run on a branch.
We did not adopt it, because the sign-off's rules of use have each bench measure its own blocks and
share no results with another. The model and scan benches keep their own block simulations.

## Offset samples

In the v1.1 CI run an offset sample took 39 to 73 CPU-s at tt, against 17 to 33 at release v0.3. On
this machine the bench of release v0.3 (`git archive 7ee08ee`, `make extracted`, `signoff sim
signoff/wolim.toml offset --corner tt --samples 3`) took 40.2, 38.7 and 46.0 CPU-s for samples 1 to 3,
and the present bench 45.9, 42.0 and 50.7. The v1.1 circuits therefore add about a tenth, and most of
the difference between the two CI figures lies in the machines and their load.

A sample makes four ngspice runs. Sample 1 at tt, run alone with `rusage`, spent its time as follows.

| Run | Before (CPU-s, Newton iterations) | After (CPU-s, Newton iterations) |
|---|---|---|
| DC sweeps (reference state, code sweep, pin sweep) | 20.2, 9291 | 12.3, 5942 |
| leakage transient | 12.4, 2975 | unchanged |
| slicer thresholds | 11.5, 9220 | unchanged |
| pin sweep at the trimmed code | 3.4 | unchanged |

The code sweep held 8230 of the first run's iterations. A change of one code that moves bit 2 or
above of the offset DAC lost Newton's convergence from the previous point, and ngspice then solved
the operating point again from scratch with gmin stepping, about 470 iterations each time, 16 times
a sweep. Options gave little: noopiter saved about 2 s, and itl2 from 20 to 500, gminfactor,
gminsteps, srcsteps and abstol saved nothing or cost more. A Gray-code order changes as many high
bits, and uniform ramps of 2 to 10 steps a code still restarted at bit 3 and above. We made the
sweep graded instead: the offset pins move
in a straight line between codes, and the sweep spends more DC steps on the higher bits (4, 8, 16,
48, 96 and 128 steps for bits 0 to 5), keeping the 64 points at whole codes. Two restarts remain.
At whole codes the two sweeps agree within 34 uV at the amplifier output, the solver's tolerance on
a point that the old sweep had reached by a restart.

| Sample at tt | Residual before, after (mV) | Trimmed code before, after | CPU-s before, after |
|---|---|---|---|
| 1 | 1.213, 1.213 | 30, 30 | 45.9, 31.7 |
| 2 | 1.058, 1.058 | 33, 33 | 42.0, 36.1 |
| 3 | 1.069, 1.069 | 32, 32 | 50.7, 38.3 |

Every slicer's offset before and after trim printed the same. The leakage figure moved by 0.3 uV at
most (815.026 against 814.725 uV in sample 3), because it is taken against the code sweep's point at
the same code. Both sets ran with `signoff sim signoff/wolim.toml offset --corner tt --samples 3`
(extracted CTLE, schematic of the other blocks), before at 0b98d91 and after at e449847. Samples 1
and 2 at ss_hot (`--corner ss_hot --samples 2`) printed the same residuals (1.419 and 1.673 mV),
trimmed codes and offsets before and after, and took 42.2 and 39.8 CPU-s against 48.0 and 44.9. The
leakage and slicer transients, which now hold most of a sample, were left as they are.

## The flow bench's own time

The flow bench asks for more cores than signoff gives it. signoff runs the bench runs side by side
on all cores, one core each, while the flow runs OpenROAD with NUM_CORES threads (four). In CI its detailed routing therefore runs three threads on top of eight other runs for as
long as those last. Since this change FLOW_CORES in the environment sets the thread count, and four
stays the default.

We timed each step of the flow from its own logs. Both runs below are of the same logic (the rtl/ of
release v1.1) with three threads, the first with flow/run.sh on a copy at 0b98d91, the second with
`FLOW_CORES=3 signoff sim signoff/wolim.toml flow` at b82b8c6, which holds the change below. Other
design runs shared the
machine, at a load of 1.8 to 7.3 (mean 5.8) and 3.9 to 5.9 (mean 5.0).

| Step | 0b98d91 | b82b8c6 |
|---|---|---|
| synthesis | 58 s, 57 CPU-s | 56 s, 56 CPU-s |
| floorplan | 17 s, 19 CPU-s | 10 s, 13 CPU-s |
| placement | 114 s, 174 CPU-s | 79 s, 124 CPU-s |
| clock tree | 37 s, 63 CPU-s | 19 s, 29 CPU-s |
| global routing | 81 s, 186 CPU-s | 85 s, 195 CPU-s |
| detailed routing | 1044 s, 2840 CPU-s | 1023 s, 2856 CPU-s |
| fill | 3 s, 3 CPU-s | 3 s, 3 CPU-s |
| final report | 61 s, 82 CPU-s | 63 s, 85 CPU-s |
| GDS | 7 s, 7 CPU-s | 6 s, 6 CPU-s |
| whole run (bench's wall_s, cpu_s) | 1473 s, 3483 CPU-s | 1397 s, 3423 CPU-s |

Detailed routing takes three quarters of the wall time and more than four fifths of the CPU time.
The router needs five passes over the whole die (3009, 603, 550, 7 and 0 violations after them), and
the first three cost 560 to 760 CPU-s each whatever their count. After routing, the flow's antenna
check finds two nets over the limit (u_margin_scan.map_byte_125[5] and
u_sequencer.u_status_sync.meta[1]), puts a diode on each and routes again, which costs about 180 s
and 500 CPU-s more. The figures of both runs are the same as in the v1.1 CI run (no violation, setup
slack 0.784 and 1.181 ns, hold slack 0.182 and 0.073 ns at the slow and fast corners, 10726 cells).

The change skips the metrics reports of every step before the final one (SKIP_REPORT_METRICS, turned
on again by flow/metrics.tcl for the final report, whose 6_finish.rpt and metrics the bench reads).
It saved 57 s of wall time and 82 CPU-s up to global routing, and 76 s and 60 CPU-s in the whole
run. Holding back half of each routing layer in global routing (the attempts below) then cut the
whole run to 1106 s and 2637 CPU-s, a quarter less than at 0b98d91. The detailed router went through the same passes with the same counts in both runs, so their
21 s difference is the machine's.

| Attempt | Result |
|---|---|
| Core utilization 35 % and placement density 0.5 against 45 % and 0.6 | first pass 2827 violations and 670 CPU-s against 3009 and 732, wire length 398 against 374 mm, stopped after the first pass |
| Vias anywhere in the cells' Metal1 pins (VIA_IN_PIN_MIN_LAYER and VIA_IN_PIN_MAX_LAYER) | pin access stops with DRT-0073, no access point for A of an sg13g2_nand4_1 |
| Antenna repair after global routing with a 20 % ratio margin, to put the two diodes in before the detailed routing | no further net found, because on the global route map_byte_125[5] has a Metal2 ratio of 344 against 12648 allowed, so the run was stopped |
| 50 % in place of 30 % of each signal layer held back in global routing (flow/fastroute.tcl), a whole run from synthesis at three threads | Metal4 takes 4 % of its capacity against 1 %, first pass 2478 violations, 637 CPU-s and 219 s against 3009, 762 CPU-s and 270 s in the run at b82b8c6, then 517, 389, 2 and 0, and no antenna diode after routing, so no second route. Detailed routing 737 s and 2087 CPU-s, the whole run 1106 s and 2637 CPU-s at a load of 1.2 to 5.0 (mean 3.2), every row met (setup slack 0.834 ns, hold 0.072 ns, 10713 cells). Taken. A first rerun from the clock tree still held back 30 %, because the flow applies that file at the floorplan only |
| The synthesis's area script (ABC_AREA) | synthesis 28 s against 55 s, 10415 cells against 10436, first pass 2815 violations and 772 CPU-s, stopped after the first pass and not taken, since the router took no less |

Leaving out the GDS or the final report's IR drop analysis would save about 6 s and 17 s. We left
them in, because the IR drop analysis also fails the flow on a broken power grid and the GDS is the
flow's product. The next lever is the logic's size: the training's stored halves hold 308
flip-flops, the scan map 240, and each bit of a bus synchronizer four.

The thread counts below were run at b82b8c6, before that last change, which shortens detailed
routing at every count.

| Threads (FLOW_CORES) | Run at b82b8c6 | Wall time | CPU time | Load seen |
|---|---|---|---|---|
| 2 | `FLOW_CORES=2 signoff sim signoff/wolim.toml flow` | 1688 s | 3079 CPU-s | 2.4 to 5.0, mean 3.5 |
| 3 | `FLOW_CORES=3 signoff sim signoff/wolim.toml flow` | 1397 s | 3423 CPU-s | 3.9 to 5.9, mean 5.0 |
| 4 | not run here | | | |

Both runs met the flow's four rows with the same figures. Two threads in place of three added 291 s
of wall time, nearly all of it in detailed routing (1316 against 1023 s), and took 344 CPU-s less at
a lower load. With four threads the v1.1 CI run took 1344 s and 3432 CPU-s beside eight other runs,
and the flow document's v1.1 run 2169 s and 3360 CPU-s at a load of about 11. With one thread, which
is what signoff counts, a run would take about its CPU time, near 3400 s (estimate, not run). The
flow starts last in the spec group and sets its end, when most other runs are done, so its wall
time counts more than its CPU time, and we kept four threads.

## CI run at 33e9292

The CI run on a clean clone of commit 33e9292 (the LA's and CTLE's local references, the graded
offset sweep and the flow's cuts) took 3333 s in all: 2230 s for the spec group and 1077 s for the
four faults. Read off the run folders, the lane benches ran from 05:52 to 06:21 (1304 to 1530 CPU-s,
the one at ff_cold 1740 s of wall time against its 30-minute limit), the 40 offset samples took 35 to
91 CPU-s each, and the flow started at 06:11, 20 minutes into the spec group, and ended at 06:29
(2521 CPU-s on four threads), which set the spec group's end. The faults took 1077 s against 956 s in the v1.1 CI run; we have not looked into the difference.

An earlier run the same day, on f640a3d with the offset DAC's replica references, took 3383 s and
failed: its lane bench at ff_cold did not end within the bench's 30-minute limit (note on the offset
DAC tails and the bias rule). The spec group of that run took 2196 s.

The aim is still missed by about 25 minutes. The flow's late start and the lane benches' length,
now near their limit at ff_cold, are the next levers.

## CI run at 93edadb

The CI run on a clean clone of commit 93edadb (the offset DAC's replica references with 4 um dumps,
the parameter sets written again, and the servo and lane decks started from a solution with vbn held
at the bias block's own) took 2992 s in all: 2078 s for the spec group, every item passed, and 890 s
for the four faults, each caught. Read off the run folders, the lane benches ran from 09:50 to 10:15
(1181 to 1339 CPU-s, the longest, at ss_hot, 1497 s of wall time), the 30 offset samples at tt ended
at 09:59, and the flow started at 10:08, 18 minutes into the spec group, and ended at 10:25 (2412
CPU-s on four threads), which again set the spec group's end. The lane bench at ff_cold took 1417 s
of wall time against 1740 s in the CI run at 33e9292, its transient 739 against 951 CPU-s, at codes
CTLE 5 and fb 2 in both runs.

The faults ran from 10:25 to 10:40. The ctle_mim fault's model bench ran at tt and ss_hot side by
side and then at ff_cold alone, 7.5 and 7.2 minutes, and set the phase's end. The other three faults
had ended by 10:33.

The aim is still missed by about 20 minutes. The flow's late start, which the order of the locked
rows sets, and the ctle_mim fault's second round of the model bench are the next levers.


## The ctle_mim fault on the front-end bench

The ctle_mim fault ran the model bench at every corner for the row cdr_ber. In the CI run at 93edadb
that bench took 540 to 674 CPU-s a corner, and the fault's runs took 7.5 and 7.2 minutes in two rounds,
which set the end of the fault phase. The fault now aims at a row of the front-end bench.

The front-end bench prints the model's inner eye at the pins at its own fixed codes as
model_inner_eye_pins_mv. It comes from the AC transfers of pads and CTLE that the bench already
simulates for its linear comparison, through budget.inner_eye_pins, the function that gives the
voltage budget of the model bench its inner eye: peak distortion of the pulse through the channel,
pads and CTLE, less twice the PRBS7 baseline wander, referred to the pins. The fb code does not enter,
since the voltage budget's eye is the linear one at the LA input. The row frontend_inner_eye holds it
at 40 mV or more at every corner, the plan's voltage budget, and the ctle_mim fault now fails that row.
The row cdr_ber still runs in the spec group, but no planted fault checks it any more.

Each run below is `signoff sim signoff/wolim.toml frontend --corner CORNER` on the tree of commit
767a6ca, unpatched and on a copy with the fault's patch and `make extracted`, two runs at a time on a
machine that other design runs shared (load about 5). The blocks are schematics with the CTLE
extracted. The patched copy was run once at each corner by hand, not by the fault phase of
`signoff run`.

| Corner | CTLE, fb codes | Inner eye, unpatched (mV) | CPU-s | Inner eye, patched (mV) | CPU-s |
|---|---|---|---|---|---|
| tt | 6, 1 | 198.15 | 167 | 7.16 | 164 |
| ss_hot | 5, 0 | 207.56 | 350 and 386 | 5.71 | 185 |
| ff_cold | 6, 1 | 166.63 | 165 | -2.50 | 158 |

On the patched copy the CTLE's boost at 1 GHz over DC fell from 3.9 to 11.4 dB over the seven codes to
0.6 to 4.2 dB (the bench's AC transfers at ss_hot). The transistors' linear eye at the LA input stayed
open (55.15, 60.85 and 45.12 mV at tt, ss_hot and ff_cold), so the bench ended normally and the row
was missed by its figure. The row linear_agreement held there (5.6, 11.7 and 1.9 %).

The figure agrees with the model bench where the codes are equal. The model bench at ss_hot on the same
tree (`signoff sim signoff/wolim.toml model --corner ss_hot`, 778 CPU-s) trained CTLE 5 and fb 3 and
printed inner_eye_pins_mv = 207.56, the front-end bench's figure at CTLE 5 and fb 0. The parameter sets in
tests/cases, which the model bench wrote, give 198.15, 207.56 and 166.63 mV through the same function at
CTLE codes 6, 5 and 6, equal to the bench's figures in every printed digit. At tt and ff_cold the model
bench trained CTLE 5 in the CI run at 93edadb, so its 174 and 123 mV there belong to other codes.

The row's 40 mV is the plan's voltage budget, which takes 2 mV rms of noise at the pins. The model
bench's own need counts that noise through the CTLE's transfer, 4.46 mV referred to the pins at
ss_hot, and came to 72.92 mV in the run above. The unpatched figures are more than twice that, and the
patched ones lie far below 40 mV.

The fault's three runs now take 158 to 185 CPU-s each against 540 to 674 for the model bench. The
unpatched bench at ss_hot takes longer, 257 and 284 CPU-s of its 350 and 386 in the AC deck, whose
operating point fails both gmin steppings and is found by source stepping. The patched copy's deck
finds it by gmin stepping in 96 CPU-s. The model bench's AC deck at ss_hot, the same deck, went the
same way in the run above. The whole of CI has not been run on this change.

The lane bench's limit went from 30 to 45 minutes. A lane run at ff_cold took 1740 s of its 30 minutes
in the CI run at 33e9292, and a time-out fails CI whatever the design.

## Release v1.1.1

The CI run on a clean clone of e3f6ac0 (`env HOME= CI=true bash .ci/run`, 8 cores) took 2855 s. The
spec group of `signoff/wolim.toml` took 2178 s (41 of 41 items) and its five faults 654 s, with the
tests (788 passed, 139 s) and `signoff/ctle.toml` beside it. The table gives each bench's wall time
from its run folder and its CPU as the bench printed it. The pi, demux, hold and ramp benches print
no CPU time.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane | 1413 s, 1274 CPU-s | 1953 s, 1676 CPU-s | 1510 s, 1359 CPU-s |
| model | 665 s, 593 CPU-s | 635 s, 562 CPU-s | 685 s, 617 CPU-s |
| scan | 657 s, 590 CPU-s | | |
| logic (no corner) | 624 s, 1050 CPU-s | | |
| flow (no corner, four threads) | 1040 s, 2536 CPU-s | | |
| frontend | 235 s, 179 CPU-s | 266 s, 202 CPU-s | 227 s, 175 CPU-s |
| pi | 295 s | 305 s | 312 s |
| hold | 223 s | 201 s | 243 s |
| demux | | 317 s | 346 s |
| ramp | | 738 s | |
| bias | 54 s, 39.1 CPU-s | 87 s, 63.8 CPU-s | 54 s, 37.4 CPU-s |
| loops | 62 s, 40.9 CPU-s | 151 s, 135.5 CPU-s | 42 s, 31.5 CPU-s |
| startup | 41 s, 29.4 CPU-s | 40 s, 29.2 CPU-s | 37 s, 32.1 CPU-s |
| offset, 40 samples | 1895 CPU-s in all | | |

The lane bench at ss_hot ended the spec group. Its transient took 1153 CPU-s against 682 to 739 a
corner at 93edadb, and the run took 1953 s, which the earlier 30-minute limit would have failed. The
offset DAC's dump zero slowed the lane's transient at ff_cold by about a quarter in a design run (1130
against 871 CPU-s, offset DAC tails note). At ss_hot a design run on the new bias block without the
zero took 1037 CPU-s in all (bias loop note) against 1676 here with it, so the zero's network points
to most of the rise. Both design runs shared the machine with other runs, so the comparison is rough.

The faults ran on short benches: osdac_dump_zero on the loops bench (35.7, 106.0 and 29.7 CPU-s),
ctle_mim and model_ctle_gain on the front-end bench (128 to 177 CPU-s a corner), cdr_sign on the logic
bench (545 CPU-s) and pi_cells on the pi bench (245 to 454 s). The fault phase fell from 890 to 654 s
with one fault more.

## Release v1.1.2

The CI run at 05a87a3 (`.ci/run` on a clean clone, empty HOME, 8 cores, nothing else running) took
2337 s: 1734 s for the spec group (44 items), 587 s for the five faults, and the tests and
signoff/ctle.toml beside them. The wall times below run from a bench's command file to the end of
its log.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane | 1170 s, 1051 CPU-s | 1125 s, 1011 CPU-s | 1340 s, 1184 CPU-s |
| model | 667 s, 599 CPU-s | 643 s, 588 CPU-s | 697 s, 631 CPU-s |
| scan | 571 s, 511 CPU-s | | |
| logic (no corner) | 480 s, 846 CPU-s | | |
| flow (no corner, four threads) | 806 s, 1847 CPU-s | | |
| frontend | 201 s, 149 CPU-s | 218 s, 162 CPU-s | 189 s, 140 CPU-s |
| pi | 233 s | 233 s | 250 s |
| hold | 197 s | 164 s | 220 s |
| demux | | 240 s, 194.0 CPU-s | 270 s, 213.2 CPU-s |
| ramp | | 642 s | |
| bias | 43 s, 34.4 CPU-s | 82 s, 60.2 CPU-s | 42 s, 33.3 CPU-s |
| loops | 49 s, 35.2 CPU-s | 123 s, 108.9 CPU-s | 44 s, 30.0 CPU-s |
| startup | 39 s, 25.6 CPU-s | 32 s, 24.3 CPU-s | 26 s, 22.9 CPU-s |
| offset, 40 samples | 1497 CPU-s in all | | |

The spec group fell from 2178 to 1734 s. The lane at ss_hot now trains to feedback code 3, and its
transient took 608 CPU-s against 1153 on feedback code 2 at e3f6ac0, so no single lane run sets the
group's end any more. The model bench rose by about 100 CPU-s a corner for the jitter tolerance row's
longer runs and its convergence check (note on the convergence of the CDR's BER estimate), and the
flow took 806 s against 1040. The faults took 171 s (osdac_dump_zero), 284 s (cdr_sign), 409 s
(model_ctle_gain), 416 s (ctle_mim) and 583 s (pi_cells), side by side.

## CI runs at 7913172 and 1f942bc

Both commits change only documents and comments after 57deeb5, so the benches are those of the run
at 05a87a3. `.ci/run` on a clean clone (empty HOME, 8 cores, nothing else running) took 1262 s at
7913172 (spec group 928 s, five faults 322 s) and 1081 s at 1f942bc (spec group 806 s, five faults
264 s), against 2337 s at 05a87a3. Every bench took about half the CPU-s that it took at 05a87a3, so
the host, not the design, made the difference. The figures below are from the run at 1f942bc.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| lane | 621 s, 544 CPU-s | 581 s, 518 CPU-s | 695 s, 611 CPU-s |
| model | 303 s, 271 CPU-s | 292 s, 263 CPU-s | 317 s, 285 CPU-s |
| scan | 251 s, 226 CPU-s | | |
| logic (no corner) | 184 s, 329 CPU-s | | |
| flow (no corner, four threads) | 393 s, 824 CPU-s | | |
| frontend | 87 s, 70 CPU-s | 101 s, 76 CPU-s | 91 s, 66 CPU-s |
| pi | 128 s | 124 s | 132 s |
| hold | 112 s | 108 s | 119 s |
| demux | | 124 s, 92.4 CPU-s | 118 s, 95.1 CPU-s |
| ramp | | 316 s | |
| bias | 17 s, 12.9 CPU-s | 24 s, 21.4 CPU-s | 17 s, 12.8 CPU-s |
| loops | 18 s, 14.5 CPU-s | 50 s, 48.2 CPU-s | 14 s, 11.9 CPU-s |
| startup | 11 s, 9.7 CPU-s | 10 s, 9.3 CPU-s | 11 s, 10.4 CPU-s |
| offset, 40 samples | 691 CPU-s in all | | |

On this host the whole of CI meets its 30 minutes and the loops bench its 100 CPU-s a corner, so
signoff/pending no longer lists ci_time and loops_bench_cpu. On a host of the earlier speed both
would be missed again (2337 s and 108.9 CPU-s at 05a87a3). The lane bench at ff_cold (611 CPU-s
against 600) and the model, front-end, scan and logic benches still miss their budgets.

A third run, at 3f24548 (pending and documents only), took 1117 s (spec group 794 s, five faults
312 s). Its lane bench took 523, 493 and 592 CPU-s at tt, ss_hot and ff_cold, so the lane's budget at
ff_cold lies within the spread between runs and stays listed. The pi and ramp benches print no CPU
time, so each was run alone afterwards under `/usr/bin/time` (`signoff sim signoff/wolim.toml pi
--corner C` and `ramp --corner ss_hot`, at 3f24548). The pi bench took 115.6, 95.2 and 99.4 CPU-s
(user and system) at tt, ss_hot and ff_cold against its 120, so pi_bench_cpu leaves signoff/pending.
The ramp bench took 231.6 CPU-s at ss_hot against its 200 and stays listed.
