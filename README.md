# Wolim

Wolim is an open 2 Gb/s NRZ receive lane on IHP SG13G2 1.2 V CMOS for detector front-end links. It
takes the signal of an optical receiver module whose ROSA has a TIA and no limiting amplifier, over a
lossy board channel, and recovers clock and data with half-rate StrongARM slicers and two phase
interpolators. Its front end is a limiting one: a source-degenerated CTLE with switched rppd legs and a
MIM capacitor, followed by a three-stage CML limiting amplifier whose active-feedback current trades gain
for bandwidth, and a 6-bit offset DAC on the amplifier's first stage. Four 1:4 demultiplexers and a
divider hand 8 data and 8 edge bits to the logic at 250 MHz.

This is release v1.1.2. Every block of the data path is a hand-written ngspice subcircuit in transistors,
and the CTLE with its termination, cal switches and degeneration legs is also drawn, by one gdstk script
on the PDK's own device cells. Every bench that includes the CTLE simulates its extracted netlist. The
lane's own SystemVerilog logic calibrates the offset, trains the CTLE and feedback codes and locks its
CDR on a Python model whose parameters come from block simulations at the same corner. The transistor
lane then carries PRBS7 through the 14 dB channel on the codes that the logic found, at the typical,
slow and fast corners, and the model's eye is compared with the transistors'. The logic goes through
the PDK's stock OpenROAD flow at the slow and fast Liberty corners, and its built-in margin scan maps
the eye from checker errors and is compared with the model's eye. Release v1.1 adds a bias bench,
which holds every CML tail of the lane to its units times a reference that tracks 1/R of rppd, and a
front-end bench, which compares the model's linear eye at the LA input with the transistors'.
Release v1.1.1 proves every bias loop. The loops bench breaks each local feedback loop at a gate
with every block that loads it present and prints its phase margin, and it steps the CTLE code to
time the tails' settling. The start-up bench ramps the supply from 0 V with a compliance-limited
reference and no solver aid and judges every tail against the bias rule. Release v1.1.2 lets the
fewest errors at the widest training offset win, fits the tails of the CDR's phase error so that its
BER estimate converges, measures the word clock's duty and constrains the flow with it, and prints
the supply current of every block. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
 far end 50 ohm      channel model           lane (vdd 1.2 V)
 400 mVppd  ---->  connector, coax, FR4  --> rx_pad x2 --> ctle --> la (3 stages) --> slicer x4
 PRBS7, 80 ps       100 nF coupling          200 fF/pin    7 codes   fb 2 b            dat0 dat1 edg0 edg1
                    14.3 dB at 1 GHz                               ^ osdac 6 b          |
                                                                                        v
 quadrature 1 GHz --> pi (data, c)    --> clkbuf (data)    --> clkd, clkd_b --> slicers dat0 dat1
 I, Q, 100 ohm    \-> pi (edge, c+8)  --> clkbuf (edge)    --> clke, clke_b --> slicers edg0 edg1
                   \  data pi         --> clkbuf (digital) --> retime, demux4 x4, div4
                                                                   |
                                          dout[7:0], eout[7:0], clk_word (250 MHz) --> logic
 50 uA reference --> bias --> vbn (every CML tail)
```

## Results

Every figure below comes from the netlists of `circuits/`, with the CTLE extracted from its layout
(capacitance only, parallel fingers merged) in every bench that includes it, from the channel model,
from the Python model on parameters that the block simulations of the same corner measured, or from the
RTL in Icarus on model words, as the View column says. The pi, demux, hold and ramp benches hold no
CTLE, so their view is the schematic. Each figure was made by the run in the last column (`signoff sim
signoff/wolim.toml BENCH --corner CORNER`, which `signoff run` repeats at every corner a row names), in
the CI run at commit 05a87a3 (version 1.1.2, `.ci/run` on a clean clone) unless the column names
another run. The lane and model runs use the codes that the logic found on the model of their own
corner in the same bench run, and the front-end bench uses the codes of the v1.0 bring-up. Model
figures are estimates that assume 2 mV rms of white noise at the pins to 10 GHz, 3 ps rms of random
jitter, 0.4 UIpp of 1 MHz sinusoidal jitter, 200 ppm of frequency offset and a 5 mV residual offset.

| Figure | Value | Corner | View | Run |
|---|---|---|---|---|
| channel loss at 1 GHz, 50 ohm ports | 14.30 dB (model 14.26 dB, v0.2) | none | channel netlist | channel bench |
| channel pulse against the model's | 0.37 % of the peak | none | channel netlist | channel bench |
| codes of the bring-up on the model (CTLE, feedback, offset, data PI) | 5, 2, 31, 19; 6, 3, 31, 15; 6, 0, 31, 5 | tt, ss_hot, ff_cold | RTL on model words | lane bench and model bench, equal at each corner |
| phase accumulator over the last 256 updates, mean (min, max) | 19.11 (18.35, 19.72); 14.44 (14.25, 14.75); 5.28 (4.49, 5.75) codes | tt, ss_hot, ff_cold | RTL on model words | lane bench |
| PRBS7 errors, bits compared | 0 of 136, 0 of 136, 0 of 136 | tt, ss_hot, ff_cold | extracted CTLE | lane bench |
| eye height at the LA output | 1427.4, 1423.4, 1413.5 mV | tt, ss_hot, ff_cold | extracted CTLE | lane bench |
| eye width at the LA output | 0.881, 0.897, 0.887 UI | tt, ss_hot, ff_cold | extracted CTLE | lane bench |
| eye height at the LA output, model | 1449.8, 1444.0, 1458.5 mV | tt, ss_hot, ff_cold | model | lane bench |
| model against transistors, eye height | 1.6, 1.4, 3.2 % | tt, ss_hot, ff_cold | model and extracted CTLE | lane bench |
| transistor eye centre from the sampling instant | 0.012, 0.011, 0.016 UI | tt, ss_hot, ff_cold | extracted CTLE | lane bench |
| energy per bit, reference included | 9.23 pJ/bit (7.85, 10.94) | tt (ss_hot, ff_cold) | extracted CTLE | lane bench |
| edge samples mispaired (c + 12, c + 4) | 0 of 23 and 20 transitions (24 and 21 at ss_hot, 23 and 19 at ff_cold) | tt, ss_hot, ff_cold | extracted CTLE | lane bench |
| linear eye at the LA input referred to the pins, transistors and model | 234.2 and 233.4 mV; 243.4 and 244.4 mV; 203.5 and 202.1 mV | tt, ss_hot, ff_cold | extracted CTLE, model | front-end bench, 148 bits |
| model against transistors, linear eye height and rms difference | 0.3 % and 1.24 mV; 0.4 % and 2.60 mV; 0.7 % and 0.97 mV | tt, ss_hot, ff_cold | model and extracted CTLE | front-end bench |
| CTLE boost span, smallest step | 7.52 dB, 1.16 dB (schematic 7.39, 1.12 dB, CTLE layout description) | ss_hot | extracted CTLE | ctle bench |
| CTLE boost span alone | 7.33, 7.52, 6.96 dB | tt, ss_hot, ff_cold | extracted CTLE | ctle bench of `signoff/ctle.toml` |
| CTLE cell area, wiring capacitance | 6565.3 um2, 393.9 fF | none | layout | `signoff run signoff/ctle.toml` (lvs, pex) |
| PI largest step, wrap included | 39.29, 42.45, 38.18 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| PI smallest step | 21.1, 16.8, 22.9 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| PI delay off the quarter-period quadrant rule | 0.36, 1.77, 0.38 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| data-to-edge clock skew at the slicers | 6.4, 8.7, 5.4 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| cut pi deck against the whole deck, largest delay difference in the pi sweep and in the model's run | 0.003 and 0.010 ps; 0.003 and 0.002 ps; 0.004 and 0.060 ps | tt, ss_hot, ff_cold | schematic | `make pi-deck-check` outside CI, at b89ef7b (pi bench CPU note) |
| retime and demultiplexer errors, clk4 skewed 100 ps either way | 0 of 128 bits, 0 of 144 bits | ss_hot, ff_cold | schematic | demux bench |
| edge capture hold margin with the data clock 7 codes up | 27.1, 21.6, 23.1 ps | tt, ss_hot, ff_cold | schematic | hold bench |
| narrowest clock phase in a phase-offset ramp, divider slips | 462.2 ps, 0 | ss_hot | schematic | ramp bench |
| residual offset at the pins after trim, worst slicer | 2.87 mV worst of 30 samples, 2.53 mV worst of 10 | tt, ss_hot | extracted CTLE, mismatch | offset bench |
| offset at the pins before trim, worst slicer | 23.7 mV, 14.8 mV worst | tt, ss_hot | extracted CTLE, mismatch | offset bench |
| worst CML tail current off its units times the reference (limit 5 %) | 3.11 %, 3.57 %, 3.18 %, at the LA feedback unit xla.xmu20 at every corner | tt, ss_hot, ff_cold | extracted CTLE | bias bench |
| least CML tail drain above vdss + 50 mV, CTLE code 0 | 17.5 mV (xla.xmt3) | ss_hot | extracted CTLE | bias bench |
| least phase margin over every bias loop (bias block at 0.9 to 1.1 times the rule, offset DAC at CTLE codes 1 to 6) | 62.1, 63.6, 61.4 deg, the offset DAC's cells at CTLE code 6 | tt, ss_hot, ff_cold | extracted CTLE | loops bench |
| slowest settling of every tail to 1 % after a single-code CTLE step | 314 ns, step 2 to 1, a dump half | ss_hot | extracted CTLE | loops bench |
| worst CML tail off its rule 10 us after a supply ramp, reference at 0.9 to 1.1 times the rule | 3.59, 4.74, 4.47 % | tt, ss_hot, ff_cold | extracted CTLE | startup bench |
| inner eye at the pins at the front-end bench's codes | 198.2, 207.4, 166.8 mV | tt, ss_hot, ff_cold | model | front-end bench |
| estimated log10 BER of the CDR, 64000 bits simulated, tails of the phase error fitted | -16.64, -20.07, -20.75 | tt, ss_hot, ff_cold | model | model bench |
| jtol_log10_ber, 0.4 UIpp from 1 to 50 MHz, worst of 28 runs of 128000 bits, at its frequency | -12.78 at 2 MHz, -12.22 at 3 MHz, -13.04 at 3 MHz | tt, ss_hot, ff_cold | model | model bench |
| CDR peak phase error, PI steps included | 97.2, 101.8, 91.9 ps | tt, ss_hot, ff_cold | model | model bench |
| total loop delay (2 updates of 8 ns, 2.76 ns from the logic to its pins, the PI-to-dout delay) | 25.44, 25.46, 25.40 ns | tt, ss_hot, ff_cold | model | model bench |
| largest 1 MHz jitter for 1e-12, seed 1 | 0.469, 0.453, 0.516 UIpp | tt, ss_hot, ff_cold | model | model bench |
| least jitter tolerance at 1e-12 from 1 to 50 MHz, worst of four seeds | 0.422 UIpp at 10 and 50 MHz, 0.406 UIpp at 3 MHz, 0.422 UIpp at 3, 10 and 50 MHz | tt, ss_hot, ff_cold | model | `make jtol` at 8d9a7a7 on the parameter sets of commit 10b0d91, outside CI |
| inner eye at the pins, Q | 174 mV, 18.6; 229 mV, 22.4; 167 mV, 14.9 | tt, ss_hot, ff_cold | model | model bench |
| input noise referred to the pins, CTLE code 0 to 6 | 2.30 to 5.37 mV rms | tt | model | model bench |
| offset DAC range and largest step at the pins, worst CTLE code | 44.8 and 1.97 mV; 45.7 and 1.98 mV; 43.6 and 1.96 mV | tt, ss_hot, ff_cold | extracted CTLE | model bench |
| logic bench cases, failed checks | 38 cases, 0 failures | none | RTL on model words | logic bench |
| CTLE code trained at 8, 14 and 20 dB | 5, 6, 6 | tt model | RTL on model words | logic bench |
| dout change to a new PI code | 2 clk_125 cycles | none | RTL | logic bench |
| margin scan eye width at the trimmed code, model's width at the same criterion | 14 codes, 14.24 codes | tt | RTL on model words, model | scan bench |
| margin scan width against the model's (stretch row scan_agreement, 2 codes at most) | 0.24 codes | tt | RTL and model | scan bench |
| margin scan eye height (every row open at the centre, the scan's span) | 60 offset codes | tt | RTL on model words | scan bench |
| routing and design-rule violations of the logic after the stock flow | 0 | slow and fast Liberty | routed logic | flow bench |
| worst setup and hold slack of the logic, 5 % derate | 0.852 and 0.187 ns; 1.201 and 0.076 ns | slow; fast Liberty | routed logic | flow bench |
| logic cells without fill, cell area, core area | 10222, 190882 um2, 376528 um2 | none | routed logic | flow bench |
| dout and eout change after clk_word falls, latest and earliest | 0.736 ns, 0.426 ns | ss_hot, ff_cold | schematic | demux bench |
| clk_word high time at the logic's port, least and largest | 1.9612 and 1.9668 ns; 1.9817 and 1.9838 ns | ss_hot, ff_cold | schematic | demux bench |
| move of the jtol_log10_ber estimates at twice the bits, largest | 0.65, 0.47, 0.93 decade | tt, ss_hot, ff_cold | model | model bench |
| supply current, sum of the blocks and reference | 15.39, 13.78, 17.37 mA (LA 5.60, PIs 4.38, clock buffers 2.21, CTLE 2.16 mA at tt) | tt, ss_hot, ff_cold | extracted CTLE | lane bench |

A run of 136 bits shows that the lane carries data at these corners. It proves no low error rate, and
ngspice adds no device noise in a transient. The error rates of the CDR are estimates of the model
under the noise and jitter named above.

In this CI run the benches ran side by side on 8 cores. The lane bench took 1051, 1011 and 1184 CPU-s
at tt, ss_hot and ff_cold against the plan's 600 (block simulations 354 to 397, bring-up 48 to 58 and
the lane transient 608 to 732). The model bench took 599, 588 and 631 CPU-s against 150, the
front-end bench 149, 162 and 140 against 60, the scan bench 511 against 200, the logic bench 846
against 300, and the flow bench 1847 CPU-s on its four threads. The
loops bench took 35.2, 108.9 and 30.0 CPU-s against the plan's 100, the startup bench 22.9 to 25.6,
the bias bench 33.3 to 60.2 and the demux bench 194.0 and 213.2 a corner, and the offset bench 25.5
to 72.5 a sample. The pi, hold and ramp benches print no CPU time. In design runs the pi bench took
about 400 CPU-s a corner on the whole deck against the plan's 120 (pi bench CPU note).
In the later CI run at 1f942bc, on a faster host and the same benches, each bench took about half as
many CPU-s: the lane bench 544, 518 and 611, the model bench 263 to 285, the front-end bench 66 to 76,
the scan bench 226, the logic bench 329 and the loops bench 14.5, 48.2 and 11.9 (CI time note). Run
alone at 3f24548 under `/usr/bin/time`, the pi bench took 115.6, 95.2 and 99.4 CPU-s against its 120
and the ramp bench 231.6 at ss_hot against its 200. The
shortfalls that remain and the slicer's resolve time are listed in `signoff/pending` with their figures, and the
runs behind them are in the design notes under `doc/notes/`, which also hold the runs at the crossed
corners outside the locked ones.

The eyes below are the LA output of the lane bench on the codes the logic found, from the CI run at
commit 05a87a3. `make eye-plots LANE_RUN=FOLDER` draws them from a lane run's folder, and `make
linear-eye-plot FRONTEND_RUN=FOLDER` draws the front end's linear eye at ss_hot, transistors over the
model, here from the front-end bench of the same CI run. The bathtub is the model's at tt (`make
model-plots`), and the training trace shows the errors counted at both offsets for every CTLE and
feedback code in a bring-up on the tt model (`make training-plot`). Both were drawn at commit f4aadc1
from the tt parameter set in `tests/cases` of commit 10b0d91, which the model bench wrote. The loss
plot comes from the channel model and its netlist (`make plots`). The margin scan's pass map at tt,
from the RTL scan on the tt model's words, lies over the model's contour of a clean 1024-bit burst
(`make scan-plot` at commit b94aa87 on the tt parameter set of commit 8577343). The jitter tolerance
is the model's from `make jtol` at commit 8d9a7a7 on the parameter sets of commit 10b0d91
(`doc/jtol.txt`), worst of four seeds at 128000 bits a run or 16 periods of the jitter, with 200 ppm,
3 ps rms of random jitter and 2 mV rms of pin noise, each tail of the phase error a Gaussian fitted
beyond its 0.05 quantile. No point moved by more than 0.80 decade when its run went on to twice the
bits.

![LA output eye at tt](doc/eye_lane_tt.png)

![LA output eye at ss_hot](doc/eye_lane_ss_hot.png)

![LA output eye at ff_cold](doc/eye_lane_ff_cold.png)

![Linear eye at the LA input referred to the pins at ss_hot, transistors over the model](doc/linear_eye_ss_hot.png)

![Model bathtub at tt](doc/bathtub_tt.png)

![Training trace at tt](doc/training_tt.png)

![Channel insertion loss](doc/channel_loss.png)

![Margin scan at tt over the model's eye](doc/margin_scan_tt.png)

![Jitter tolerance, model](doc/jtol.png)

## CTLE layout

`layout/ctle.py` draws the CTLE cell, 168 by 39 um (6565.3 um2), from the PDK's PCells, with the sizes
read from `circuits/ctle.spice`. `make layout` writes `build/gds/ctle.gds`, and `signoff/ctle.toml`
holds it to zero DRC errors, an LVS match and its boost row on the extracted netlist at every corner.
`make extracted` writes the extraction with each device's parallel fingers merged, which the lane's
benches simulate.
The picture is drawn by `layout/plot.py` (`make layout-plot`). The floorplan, the comparison of the
schematic and the extracted CTLE, and the wiring capacitance by net are in `doc/ctle_layout.rst`.

![CTLE layout](doc/ctle_layout.png)

## Getting started

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice, Icarus Verilog and the `signoff` command must be
installed; `make setup` installs the Python packages, cocotb among them. Two commands set up a fresh
machine. The first runs the lane at the typical corner, the second passes the tests.

```
make setup lane
make setup test
```

Other targets:

| Target | What it runs |
|---|---|
| `make layout` | the CTLE layout, `build/gds/ctle.gds` |
| `make extracted` | its extraction with parallel fingers merged, `build/extracted/ctle_merged.spice`; the lane and bench targets make it first |
| `make layout-plot` | `doc/ctle_layout.png` from that layout |
| `make bench BENCH=pi CORNER=ss_hot` | one bench at one corner |
| `make logic` | the logic bench (RTL in Icarus around the model) |
| `make cases` | the model bench at tt, ss_hot and ff_cold, writing the parameter sets in `tests/cases/` |
| `make eye-plots LANE_RUN=build/signoff/wolim/spec/lane` | `doc/eye_lane_CORNER.png` for every corner of a lane run; RUN_NAME names the run in the titles |
| `make linear-eye-plot FRONTEND_RUN=build/signoff/wolim/spec/frontend` | `doc/linear_eye_ss_hot.png`, the linear eye at the LA input referred to the pins, transistors over the model |
| `make model-plots`, `make training-plot` | the model's bathtub and the training trace from `tests/cases/params_tt.json` |
| `make crossed` | the ctle, demux, pi and lane benches at the crossed corners of `benches/crossed.toml`, outside CI |
| `make jtol` | the model's jitter tolerance from 100 kHz to 50 MHz at every corner on four seeds, `doc/jtol.txt` and `doc/jtol.png`, outside CI; fails when a point moves by more than a decade at twice the bits; `JTOL_OPTIONS="--processes 6"` runs six processes (about 4400 CPU-s in all) |
| `make pi-deck-check` | the cut pi deck against the whole deck at tt, ss_hot and ff_cold, outside CI; rerun it whenever the PI, clock buffer, demux4 or div4 changes |
| `make flow` | the stock OpenROAD flow of the logic in `build/flow` (about 18 minutes on three threads beside other runs; FLOW_CORES sets the thread count, four by default) |
| `make scan-plot` | `doc/margin_scan_tt.png`, the RTL margin scan on the tt model over the model's eye |
| `make sweep-codes CORNER=tt` | the front-end code sweep of v0.1, kept as a record; no row reads it |

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. The lane's configuration is
`signoff/wolim.toml`, which includes the specification's locked limits in `signoff/wolim.limits.toml`.
`signoff run signoff/wolim.toml` runs every bench at every corner, judges every row and plants the
CTLE MIM, PI cell, CDR sign, model CTLE gain and offset DAC dump-zero faults of `tests/faults/`. Its flow bench runs the stock flow once, at
the flow's own slow and fast Liberty corners. `signoff/ctle.toml` is the drawn CTLE's own
configuration: DRC, LVS, extraction, its boost row and the fault that leaves a switch leg unconnected.
The last line of each run gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which CI prints after each run. `.ci/run` is the
whole of CI: it installs what it needs, draws the CTLE, and runs the tests and `signoff/ctle.toml` beside
`signoff/wolim.toml`, keeping every exit code.

Release v1.0 was judged by `signoff run signoff/wolim.toml --release` on a clean clone of commit
37896de, after `make extracted`. It took 2964 s on 8 cores, and its last line was:

```
SIGNOFF PASS wolim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

The CI run of version 1.1.2 (`.ci/run` on a clean clone of commit 05a87a3, with an empty HOME)
took 2337 s on 8 cores: 1734 s for the spec group of `signoff/wolim.toml` (44 of 44 items) and 587 s
for its five faults, each caught, with the tests (877 passed) and `signoff/ctle.toml` beside it. The
latest CI run, on a clean clone of commit 1f942bc, which changes documents and comments only, took
1081 s on a faster host: 806 s for the spec group (44 of 44) and 264 s for the five faults, with 877
tests passed. Both runs' configurations ended as follows:

```
SIGNOFF PASS ctle: 6 passed; not applicable: lef, rebuilt, goals
SIGNOFF PASS wolim: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

Every row of the specification and of the project holds. The plan targets that the lane still misses
(the slicer's resolve time, the interpolator's 40 ps step at ss_hot, the 25 mV of tail headroom at
LA stage 3, the 0.5 UIpp jitter tolerance on the fitted estimate, the crossed corners and the CPU
budgets) are not rows of the specification. They stay in
`signoff/pending` with their figures and the attempts made.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and rx_lane.spice, the level above |
| layout/ | the CTLE layout script and its plot |
| flow/ | the stock OpenROAD flow script of the logic, its settings and its constraints |
| rtl/ | the lane logic in SystemVerilog, one module a file, top `lane_logic` |
| benches/ | ngspice decks, the channel netlist, the crossed-corner configuration, the offset search harness, behavioural stand-ins and the v0.1 code records |
| wolim/ | channel model, block measurements, hand-off, measurements and the command benches |
| wolim/model/ | the lane model: front end, pulse and eye, budgets, CDR and word source |
| tables/ | gm/ID, fT, gm/gds and FO4 tables generated from the kit |
| tests/ | pytest; tests/logic holds the cocotb cases, tests/cases the parameter sets written here, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, CTLE layout, logic, flow, model and offset descriptions, design notes and plots |
