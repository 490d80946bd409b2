# Clock buffer duty error and clk to clkb skew

The clock buffer takes the interpolator's CML clock through an input pair and a limiting pair, couples
each limiting output (ap0, an0) through a capacitor onto a first inverter biased at its switching
point by the trip replica, and then runs each phase through its own chain of inverters to the drivers
(clk, clkb). Before the changes below, the two chains met only at the weak keepers before the drivers.

## What failed

After the CML tails moved onto the local wide unit (see the CML tail headroom note), the data and edge
buffers missed the design targets of 15 ps duty-cycle error and 10 ps clk to clkb skew, and the
digital buffer missed the skew target at every corner.

| Corner | Duty error (ps) | clk to clkb skew (ps) | Digital duty error (ps) | Digital skew (ps) |
|---|---|---|---|---|
| tt | 17.0 | 16.0 | 15.4 | 19.8 |
| ss_hot | 12.7 | 9.2 | | 13.6 |
| ff_cold | 13.8 | 13.2 | | 16.3 |

The tt row comes from `signoff sim signoff/wolim.toml pi --corner tt -j 1` on the schematic before the
change. The other rows are the earlier pi bench runs of the same circuit recorded in the CML tail
headroom note and the pending list.

## Cause

The duty error and the skew are nearly equal, which tells us that clk and clkb each have the same long
high phase. The differential signal is not at fault: it crosses within 0.2 ps of half a period at every
stage. The single-ended nodes are. We traced them in standalone schematic transients of both
interpolators at a fixed code with the three buffers and the pi bench's slicer, demux4 and div4 loads
(14 ns, the last 4 ns measured). At code 0 these runs give the pi bench's code-0 figures to 0.1 ps. The
table is the data buffer at tt and code 4, with each CML node taken at its own mean and each CMOS
node at half supply.

| Node | High phase (ps) |
|---|---|
| fp, input stage | 503.3 |
| ap0, limiting stage | 509.6 |
| ap, after the coupling | 522.8 |
| b1p, first inverter | 484.4 |
| clk | 513.3 |

At each crossing the limiting pair's common source dips (58 mV peak to peak at tt), and its tail, four
12 um by 0.5 um units, does not hold its current against that. Its drain capacitance, its output
conductance (139 uS) and its gate, which the drain drags by 5 mV, together let the current ripple by
35 uA peak to peak at twice the clock frequency. The output common mode of ap0 and an0 then ripples by
47 mV and peaks about 80 ps before each crossing. The coupling capacitor puts each chain's threshold at
the mean of its own phase, so this ripple moves the rising and falling crossings of each phase in
opposite directions. The 5 kohm coupling network made it worse. It loaded the limiting stage at 1 GHz,
and its 530 MHz corner advanced the fundamental by 28 degrees against 15 for the ripple, which moved
the crossings towards the ripple's peak. The inverters and the old keepers took back about 9 ps.

These runs bear it out, all at tt and code 4:

- With an ideal 200 uA source in place of the limiting tail, the common-mode ripple falls to 13.5 mV,
  ap's high phase to 500.7 ps and the skew to 2.7 ps.
- A 5 pF capacitor on the local tail gate only takes the skew from 13.6 to 10.1 ps. Tail units of the
  same aspect ratio but shorter (3 um by 0.13 um, 6 um by 0.26 um) leave a 25 to 29 uA ripple and 10.9
  to 12.7 ps of skew, so a smaller tail that keeps the headroom rule does not cure it.
- The old tails on vbn had a sixth of this width, which fits the 7 ps of high phase that the CML tail
  headroom note lost when it put the tails back on vbn.

The digital buffer has a second cause. dclk drives about 12 fF more gate than dclkb (the div4, the
larger clk inverters of the demux4 and two more retime inputs), which delays it by about 5 ps at tt and
6 ps at ss_hot. That delay adds to the duty error on one pair of edges and subtracts from it on the
other, which is why the standalone code-0 run at tt gave 19.6 ps of skew on one pair and 9.8 ps on the
other.

## Attempts

Each attempt was run with `signoff sim signoff/wolim.toml pi --corner CORNER -j 1` on the schematic,
first at tt. Figures are in ps, except the data buffer's current. The delay is the data clock's delay
at code 0 against the I source, 609.9 ps at tt before the change.

### Attempt 1

We raised the coupling resistors from 5 to 20 kohm, cross-coupled the first inverters with keepers of
0.6 um and 0.3 um, and added cross-coupled output keepers of the table's cell (2 um and 1 um).

| Corner | Duty error | clk to clkb skew | Digital duty error | Digital skew | Largest step | Smallest step | Data-to-edge skew | Quadrant error | Buffer current (mA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 6.75 | 1.48 | 3.80 | 3.99 | 39.46 | 19.76 | 4.94 | 1.09 | 0.685 |
| ss_hot | 9.33 | 1.09 | 5.51 | 7.42 | 42.52 | 15.57 | 6.73 | 3.21 | 0.597 |
| ff_cold | 4.62 | 1.34 | 2.64 | 3.43 | 38.10 | 21.78 | 4.02 | 0.60 | 0.799 |

The data clock's delay at code 0 was 680.3 ps at tt. The quadrant error at ss_hot breaks its 3 ps
row. With 20 kohm the coupling nodes settle with a time constant of about 1.4 ns, so a code step's
shift of each node's mean has not died out when the bench measures the clock. The codes at a sign flip
are held one period longer than the others, so the residue differs between quadrants. The same residue
explains why the duty error (the low phase after a step) is larger than the skew.

### Attempt 2

We went back to a 0.3 ns coupling network, now 10 kohm with 25 fF, which loads the limiting stage half
as much at 1 GHz (ap0 swings 20 % more at ss_hot than with 5 kohm and 50 fF). The first-inverter keepers
stayed, and the output keepers grew to 4 um and 2 um, half the driver.

| Corner | Duty error | clk to clkb skew | Digital duty error | Digital skew | Largest step | Smallest step | Data-to-edge skew | Quadrant error | Buffer current (mA) | Delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.26 | 0.83 | 1.34 | 3.39 | 39.17 | 20.14 | 4.05 | 0.33 | 0.725 | 666.7 |
| ss_hot | 6.05 | 1.34 | 3.17 | 6.60 | 43.14 | 14.41 | 6.17 | 1.40 | 0.631 | 803.2 |
| ff_cold | 1.81 | 1.26 | 1.15 | 3.02 | 37.68 | 22.21 | 3.19 | 0.31 | 0.853 | 569.8 |

Every target and every pi row is met, at 14 % more buffer current at tt. The first inverters now have
to overpower their keepers with a partial swing, which with the output keepers adds 57 ps to the
buffer at tt. The largest step at ss_hot rose from 40.5 to 43.1 ps, against the design target of 40 ps
in the architecture (Blocks, pi). We did not trace that rise. The hold and ramp benches at tt gave a
hold margin of 28.4 ps and a narrowest phase of 459.4 ps with no divider slips.

### Attempt 3

We kept the coupling network and the output keepers of attempt 2 and moved the keepers from the first
inverters to the second-stage outputs (b2p, b2n), which switch with full swing.

| Corner | Duty error | clk to clkb skew | Digital duty error | Digital skew | Largest step | Smallest step | Data-to-edge skew | Quadrant error | Buffer current (mA) | Delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 5.10 | 3.21 | 3.68 | 5.58 | 38.17 | 21.88 | 3.78 | 0.26 | 0.718 | 637.9 |
| ss_hot | 7.84 | 3.13 | 5.10 | 6.32 | 40.61 | 17.93 | 5.17 | 0.98 | 0.624 | 760.2 |
| ff_cold | 3.20 | 2.43 | 2.23 | 4.28 | 37.52 | 22.94 | 3.21 | 0.37 | 0.845 | 548.9 |

Every target and every pi row is met. The buffer adds 28 ps at tt, and the steps are those of the old
buffer within 0.7 ps. The hold and ramp benches at tt gave a hold margin of 30.1 ps and a narrowest
phase of 463.5 ps with no divider slips. In the standalone runs at ss, 1.14 V and -20 C (code 4) the
skew is 0.3 ps and the digital skew 5.6 ps, against 6.1 and 11.2 ps for attempt 2 and 9.9 and 17.8 ps
before.

## Result

The buffer in the netlist is attempt 2. Attempts 2 and 3 both meet 15 ps of duty error and 10 ps of
clk to clkb skew at tt, ss_hot and ff_cold with every pi row held, and both draw 12 to 14 % more than
the old buffer at tt. Attempt 3 does so with half the added delay and without widening the steps.
With either one, the clk to clkb skew of the data and edge buffers is 0.8 to 3.2 ps. At code 0, which
is held for 10 ns, their duty error is 1.2 ps or less with attempt 2 and about 3 ps with attempt 3, and
the rest of the bench's figure is the low phase right after a code step.

Attempt 2 then went through the CI run of release v1.0 (commit 37896de), where the lane, model, scan,
hold and ramp rows held at every corner they name. For attempt 3 we did not run the lane or model bench,
the hold bench at ss_hot and ff_cold or the ramp bench at ss_hot, and neither attempt was run at the
crossed corners with the pi bench. The limiting stage's tail still ripples,
and the keepers only hide it.
