# Wolim

Wolim is an open 2 Gb/s NRZ receive lane on IHP SG13G2 1.2 V CMOS for detector front-end links. It
takes the signal of an optical receiver module whose ROSA has a TIA and no limiting amplifier, over a
lossy board channel, and recovers clock and data with half-rate StrongARM slicers and two phase
interpolators. Its front end is a limiting one: a source-degenerated CTLE with switched rppd legs and a
MIM capacitor, followed by a three-stage CML limiting amplifier whose active-feedback current trades gain
for bandwidth, and a 6-bit offset DAC on the amplifier's first stage. Four 1:4 demultiplexers and a
divider hand 8 data and 8 edge bits to the logic at 250 MHz.

This is release v0.1: every block of the data path is a hand-written ngspice subcircuit in transistors,
and the lane carries PRBS7 through the 14 dB channel at the typical corner. The logic, the model, the
drawn CTLE and the margin scan come in later releases and are listed in `signoff/pending`.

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

All figures come from the schematic netlists of `circuits/` (no block is drawn yet) or from the channel
model, and were made by the benches named in the last column under `signoff` (`signoff run
signoff/wolim.toml`, or `signoff sim signoff/wolim.toml BENCH --corner CORNER` for the corners that a row
does not judge). The lane runs use the codes of `benches/codes/`, swept on the front end at each corner;
the offset DAC sits at mid-scale (code 32), untrimmed.

| Figure | Value | Corner | View | Run |
|---|---|---|---|---|
| channel loss at 1 GHz, 50 ohm ports | 14.30 dB (model 14.26 dB) | none | channel netlist | channel bench |
| channel pulse against the model's | 0.37 % of the peak | none | channel netlist | channel bench |
| PRBS7 errors, bits compared | 0 of 136 | tt, ss_hot, ff_cold | schematic | lane bench |
| eye height at the LA output | 1336, 1334, 1315 mV | tt, ss_hot, ff_cold | schematic | lane bench |
| eye width at the LA output | 0.91, 0.90, 0.86 UI | tt, ss_hot, ff_cold | schematic | lane bench |
| energy per bit, reference included | 7.91 pJ/bit (6.72, 9.21) | tt (ss_hot, ff_cold) | schematic | lane bench |
| edge samples mispaired (c + 12, c + 4) | 0 of 23 and 20 transitions | tt | schematic | lane bench |
| CTLE boost span, smallest step | 7.70 dB, 1.11 dB | ss_hot | schematic | ctle bench |
| PI largest step, wrap included | 39.0, 41.4, 37.7 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| PI smallest step | 20.7, 17.3, 22.6 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| data-to-edge clock skew at the slicers | 4.0, 7.1, 3.1 ps | tt, ss_hot, ff_cold | schematic | pi bench |
| retime and demultiplexer errors, clk4 skewed 100 ps either way | 0 of 128, 0 of 144 bits | ss_hot, ff_cold | schematic | demux bench |
| lane bench CPU time | 373 CPU-s | tt | schematic | `signoff sim ... lane --corner tt` |

A run of 136 bits shows that the lane carries data at these corners. It proves no low error rate, and
ngspice adds no device noise in a transient.

Known shortfalls of this first cut are listed in `signoff/pending` with their figures: a 10 mV input
takes 278 ps to resolve in the slicer at ss_hot against the plan's 200 ps, and two LA tails are short of
headroom at ss_hot. The figures behind them are in the design notes under `doc/notes/`.

The eye below is the LA output of the lane bench at tt, and the loss plot comes from the channel
model and its netlist (`make plots`).

![LA output eye at tt](doc/eye_lane_tt.png)

![Channel insertion loss](doc/channel_loss.png)

## Getting started

The kit (IHP SG13G2 under `$PDK_ROOT`), ngspice and the `signoff` command must be installed. Two
commands set up a fresh machine. The first runs the lane at the typical corner, the second passes the
tests.

```
make setup lane
make setup test
```

`make bench BENCH=pi CORNER=ss_hot` runs one bench at one corner, and `make sweep-codes CORNER=tt`
repeats the recorded code sweep of a corner.

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine. Its configuration is
`signoff/wolim.toml`, which includes the specification's locked limits in `signoff/wolim.limits.toml`.
`signoff run signoff/wolim.toml` runs every bench at every corner and judges every row, and its last
line gives the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is listed in `signoff/pending`, which CI prints after each run. `.ci/run` is the whole of CI.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one leaf block a file, and rx_lane.spice, the level above |
| benches/ | ngspice decks, the channel netlist, the codes of each corner, behavioural stand-ins |
| wolim/ | channel model and netlist generator, measurements, the command benches |
| tables/ | gm/ID, fT, gm/gds and FO4 tables generated from the kit |
| tests/ | pytest; tests/cases for inputs written here, tests/fixtures for files from elsewhere |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, logic rules, design notes and plots |
