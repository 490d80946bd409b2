# Crossed corners

The locked corners pair slow devices with heat and the lowest supply, and fast devices with cold and
the highest supply. The specification's ranges (1.14 to 1.26 V, -20 to 85 C) also allow the crossings
below, and we run each block's shortest bench there once. CI does not run them. They live in
benches/crossed.toml, outside signoff/, which holds the four corners and the ctle, demux and pi benches
and no limit rows. `make crossed` runs every bench at every crossing and fails if any run fails
(`make crossed CROSSED_BENCHES=pi CROSSED_CORNERS=ss_cold` runs one).

| Corner | Devices | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -20 C | wcs |
| ff_hot | ff | 1.14 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |

Every figure below is from the schematic.

## Results

The pi bench figures below were taken with the clock buffer before its duty and skew change, and the
crossings have not been run again since (clock buffer duty and skew note).

Each bench ran once a corner through `make crossed`. The amplifier and the tail headroom are not
printed by any of these benches, so we add standalone operating-point and AC runs of our own for them at the same corners.

### CTLE, ctle bench

| Corner | Boost span (dB) | Smallest step (dB) | Output common mode (V) | Current (mA) | CPU (s) |
|---|---|---|---|---|---|
| ss_cold | 7.39 | 1.11 | 0.874 | 1.75 | 11 |
| ff_hot | 6.71 | 0.88 | 0.831 | 2.40 | 12 |
| tt_wcs | 7.39 | 1.11 | 0.862 | 2.19 | 12 |
| tt_bcs | 6.72 | 0.88 | 0.920 | 2.20 | 11 |

The specification asks for a span of 5 dB or more and a monotonic boost (smallest step 0.1 dB or
more). Every crossing holds both. A second run on the final circuits (commit 1656e73) gave the same
figures.

### Slicer, demux4 and div4, demux bench

| Corner | Errors | Bits | edg1 margin (ps) | CPU (s) |
|---|---|---|---|---|
| ss_cold | 0 | 128 | 152 | 184 |
| ff_hot | 0 | 144 | 180 | 160 |
| tt_wcs | 0 | 128 | 186 | 192 |
| tt_bcs | 0 | 128 | 186 | 168 |

The project's own rows ask for 0 errors over 96 bits or more. These cells hold no kit resistors or
capacitors, so tt_wcs and tt_bcs give the same figures.

### Phase interpolators and clock buffers, pi bench

Figures in ps. The clock buffer changed during this work (see below), so the table gives both
versions where we ran both.

| Corner | Clock buffer | Largest step | Smallest step | Data-to-edge skew | Duty error | clk to clkb skew | Digital duty error | Digital clk to clkb skew | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | half-size first inverter | 43.5 | 9.7 | 14.1 | 95.2 | 103.6 | 97.4 | 107.4 | 517 |
| ss_cold | full-size first inverter | 40.7 | 15.2 | 6.9 | 10.1 | 13.0 | 12.1 | 18.4 | 672 |
| ff_hot | half-size first inverter | bench failed | | | | | | | 553 |
| ff_hot | full-size first inverter | 37.0 | 23.1 | 3.5 | 11.0 | 9.5 | 9.2 | 13.2 | 571 |
| tt_wcs | half-size first inverter | 39.4 | 19.3 | 4.5 | 15.6 | 12.7 | 14.0 | 16.1 | 619 |
| tt_wcs | full-size first inverter | 38.3 | 21.2 | 4.3 | 15.3 | 13.2 | 13.2 | 17.0 | 588 |
| tt_bcs | half-size first inverter | 38.0 | 21.3 | 4.4 | 19.4 | 18.2 | 17.3 | 21.9 | 604 |
| tt_bcs | full-size first inverter | 37.9 | 22.0 | 4.0 | 19.2 | 18.5 | 17.2 | 22.3 | 598 |

The specification allows 50 ps for the largest step and asks for a monotonic code (smallest step
1 ps or more). The project's row holds the data-to-edge skew to 10 ps, and the design targets give the clock
buffer 15 ps of duty error and 10 ps of clk to clkb skew. At ff_hot the bench stopped with "the loop
pattern crosses 38 ps from a sampling instant, closer than 60 ps", a guard of its loop-delay
measurement, which a later version of the bench replaced by a pattern timed from clkd.

### Limiting amplifier, standalone AC

The amplifier alone is driven at the CTLE's output common mode of that corner (from the ctle bench
above) and loaded by four slicers and its offset DAC at code 32.

| Corner | Gain, fb 0 (dB) | Bandwidth, fb 0 (GHz) | Bandwidth, fb 3 (GHz) | Swing (mVppd) | Output common mode (V) |
|---|---|---|---|---|---|
| ss_cold | 33.2 | 1.65 | 2.18 | 1363 | 0.84 |
| ff_hot | 28.4 | 1.60 | 2.14 | 1444 | 0.80 |
| tt_wcs | 33.2 | 1.72 | 2.30 | 1594 | 0.83 |
| tt_bcs | 29.5 | 1.63 | 2.21 | 1384 | 0.88 |

The design targets are 30 dB, 1.5 GHz and 500 mVppd at tt. Bandwidth and swing hold at every crossing. The gain
falls below 30 dB where the load resistors are at their low corner (tt_bcs, ff_hot), by 0.5 and
1.6 dB. The amplifier before the tail change gave 29.4 and 27.7 dB there, so this is not new. We
checked whether a stronger cross-coupled pair at fb code 0 buys it back: 8 um pairs give 30.0 dB at
tt_bcs but drop the tt bandwidth to 1.51 GHz and the tt_bcs bandwidth to 1.47 GHz, because each
stage's gain-bandwidth is fixed by the pair's fT. The lane's training chooses the fb code on the
eye, and the lane is not run at the crossings.

### Tail headroom, standalone operating point

Same condition as the DC check at ss_hot (CTLE code 0, offset DAC codes 0, 31 and 63, fb codes 0
to 3, PI at code 4 with balanced inputs). Worst vds minus vdss in each block, in mV:

| Corner | LA | CTLE | Offset DAC | PI | Clock buffer |
|---|---|---|---|---|---|
| ss_cold | 85 | 156 | 172 | 80 | 114 |
| ff_hot | 124 | 218 | 245 | 108 | 149 |
| tt_wcs | 114 | 223 | 262 | 106 | 140 |
| tt_bcs | 163 | 225 | 262 | 107 | 180 |

Every tail keeps the 50 mV that we hold it to at ss_hot.

### The lane, lane bench (release v1.1)

`make crossed` now runs the lane bench at the four crossings too. The runs below were made on the
v1.1 circuits before the release's CI run (`signoff sim benches/crossed.toml lane --corner
ss_cold,ff_hot,tt_wcs,tt_bcs -j 4`, schematic blocks with the extracted CTLE, four runs side by side
beside other jobs). Each compared 136 bits of PRBS7 on the codes that the logic found on the model of
its own crossing.

| Corner | Codes (CTLE, fb, os, PI) | Errors in 136 bits | LA eye (mV, UI) | Model eye (mV), agreement | Linear agreement | Energy (pJ/bit) | CPU-s |
|---|---|---|---|---|---|---|---|
| ss_cold | no run | | | | | | |
| ff_hot | 6, 3, 31, 20 | 0 | 1240.9, 0.889 | 1291.6, 4.1 % | 0.8 % | 9.91 | 1183 |
| tt_wcs | 5, 2, 31, 2 | 0 | 1473.2, 0.895 | 1516.1, 2.9 % | 0.1 % | 8.65 | 1194 |
| tt_bcs | 6, 3, 31, 19 | 0 | 1411.7, 0.886 | 1448.9, 2.6 % | 0.8 % | 10.17 | 1225 |

At ss_cold the bench stopped in its first block simulation: the DC operating point of the servo deck
(pads, CTLE, LA, offset DAC and slicers with the bias block) did not converge, with ngspice naming the
iref node after gmin and source stepping failed. The bias block alone, with the reference and one
block's input mirror as its load, settles at ss_cold (iref 0.468 V against its replica's 0.464 V,
vbn 0.611 V, 45.8 uA). So the regulated bias block solves there, and what fails is the simulator's
search for the whole front end's operating point through its high-gain loop. This stays open (listed
under crossed_corners in signoff/pending). An initial condition for vbn in the benches, or a lower
loop gain in the bias amplifier, are the next things to try, and neither has been run.

## What failed and what was done

At ss_cold the clock buffers fell apart. The duty error reached 95 ps and clk to clkb 104 ps, and the
data-to-edge skew (14 ps) broke the project's row. The first inverter after the coupling capacitors
was half of the table's cell and self-biased at its trip point, about 0.58 V. At ss and -20 C both of
its devices are then barely on, and with the 0.4 V that reaches its input it could not swing its
output to the rails within a half period (its output stayed between 0.27 and 1.11 V).

We made the first inverters and the trip replica the table's full cell (pmos 2 um, nmos 1 um), so
that the inverter drives the second stage at fan-out 1. In standalone runs of one PI and its buffer
at code 4, the duty error at ss_cold fell from 95 to 10 ps, and the other corners moved by a few ps
(tt 13 to 14 ps, ss_hot 2 to 7 ps). A larger swing into the inverters (5 kohm limiter loads) or a
capacitor on the trip node helped much less. The buffer is now 73 ps faster at ss_hot, 38 ps at tt
and 20 ps at ff_cold, so every PI table and code file made before the change is stale.

What stays unmet at the crossings:

- clk to clkb skew is 13.0 ps at ss_cold for the data and edge buffers and 18.4 ps for the digital
  buffer, against the design target of 10 ps. The digital buffer misses it at ss_hot as well (13.7 ps).
- At tt_bcs the duty error is 19.2 ps and the clk to clkb skew 18.5 ps with the new buffer, much as
  with the old one, against 15 and 10 ps. At tt_wcs the old buffer gave 15.6 and 12.7 ps. The
  buffer misses both targets at tt as well (17.0 and 16.2 ps, see the tail headroom note).
- With the new buffer and the current pi bench (loop delay 6.64 and 6.65 ns), ff_hot passes every
  PI figure but the digital buffer's 13.2 ps skew, and tt_wcs reads 15.3 ps of duty error and 13.2 ps
  of skew (`signoff sim benches/crossed.toml pi --corner ff_hot`, then `tt_wcs`, schematic).
- The amplifier's small-signal gain is under 30 dB at tt_bcs and ff_hot (above).
