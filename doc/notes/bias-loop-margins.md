# Bias loop margins and settling

The lane holds thirteen bias loops: the bias block's amplifier and the local replica references of
the offset DAC (cells and dumps), the LA (stage and fb gate lines), the CTLE, both interpolators
(shaper tails and cells) and the three clock buffers. The loops bench, `signoff sim
signoff/wolim.toml loops --corner CORNER`, breaks each at a gate and measures its loop gain with
every CML block and the bias block on vbn, as in rx_lane. At ss_hot it also steps the CTLE code
through every single-code step and times every CML tail's current. The figures below are runs of
that bench on the v1.1 circuits with the extracted CTLE and every other block from its schematic.

## Method

Each loop is broken at the gate named in the table below by an inductor of 1 GH from the gate line
to the gate and a capacitor of 1 F from the gate to an AC source. The operating point is the
lane's, and from 1 kHz up the gate follows the injection alone. A copy of the broken device hangs on
the gate line with its drain, source and bulk following the real device's through unity sources,
so the driving side keeps the gate's load and none of the copy's current reaches the block. The
loop gain is T = -v(gate line)/v(gate). The slicers and the digital blocks are left out: they draw
nothing from vbn or from any reference line.

| Loop | Device broken | Gate line |
|---|---|---|
| xbias.amplifier | XMP3 | iref |
| xosdac.cells | XMFA | ta |
| xosdac.dumps | XMFB | tb |
| xla.stage | XMB4 | vtail |
| xla.fb | XMB6 | vtailfb |
| xctle.tail | XMB4 of the schematic, the one NMOS on rep, vtail, vss, vss in the extracted netlist | vtail |
| xpid.shaper, xpie.shaper | XMB4 | vtail |
| xpid.cells, xpie.cells | XMB6 | vtailc |
| xbufd.tail, xbufe.tail, xbufg.tail | XMB4 | vtail |

Every block takes a copy of its subckt with its breaks, so each interpolator and clock buffer
instance has breaks and an injection of its own. A loop not being measured is closed by shrinking
its inductor and capacitor. We first left every break open, and then vbn, with the bias loop open,
floated below a few MHz and carried each injection into every block: the data clock buffer's loop
showed a full turn of phase near 0.2 MHz. Loops that share no forward path are measured in one AC
run. Run one at a time at ss_hot, the twelve local loops came within 0.1 degree and 0.1 dB of the
grouped runs. The LA's loops never share a run with the offset DAC's: they move osp and osn, which
reach the dumps' gate line through the dump cells' drain capacitance, and with the fb loop in its
run the dump loop read 6.6 degrees at tt and code 3 against 9.2 alone.

Every AC analysis starts from no guess, and ngspice reaches the operating point only by gmin
stepping, about 3 CPU-s each. The bench therefore runs 11 AC sweeps (10 a decade, 1 kHz to 10 GHz):
four at CTLE code 1, one for each of codes 2 to 6 with the offset DAC's two loops, and the bias
loop with the reference at 0.9 and 1.1 times the rule.

## What fails

The least phase margin of each loop over the codes and the reference, its crossover and its DC loop
gain.

| Loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| xosdac.dumps | 8.8° at 24.9 MHz, 40.6 dB (code 2) | 7.2° at 16.8 MHz, 41.8 dB (code 1) | 14.2° at 23 MHz, 33.5 dB (code 1) |
| xbias.amplifier | 29.4° at 21 MHz, 28.0 dB (ref 1.1) | 32.8° at 14.2 MHz, 27.5 dB (ref 0.9) | 26.3° at 27.2 MHz, 29.0 dB (ref 1.1) |
| xosdac.cells | 55.5° at 4 MHz, 40.6 dB (code 6) | 57.4° at 2.82 MHz, 40.5 dB (code 6) | 54.2° at 5.48 MHz, 34.7 dB (code 6) |
| xctle.tail | 85.2° at 37.6 MHz, 32.1 dB | 86.4° at 29.7 MHz, 29.7 dB | 84.3° at 45.4 MHz, 33.7 dB |
| xla.fb | 86.9° at 7.69 MHz, 34.9 dB | 88.5° at 6.11 MHz, 30.9 dB | 86.1° at 9.34 MHz, 37.3 dB |
| xla.stage | 91.5° at 1.51 MHz, 36.5 dB | 92.0° at 1.22 MHz, 33.9 dB | 91.3° at 1.82 MHz, 37.9 dB |
| xbufd, xbufe, xbufg | 91.1° at 156 MHz, 33.7 dB | 91.3° at 132 MHz, 31.4 dB | 91.1° at 180 MHz, 35.4 dB |
| xpid, xpie shaper | 93.0° at 33.1 MHz, 33.7 dB | 93.9° at 25.1 MHz, 31.3 dB | 92.5° at 42.7 MHz, 35.2 dB |
| xpid, xpie cells | 93.2° at 28.2 MHz, 33.7 dB | 94.2° at 21.6 MHz, 31.4 dB | 92.7° at 35.8 MHz, 35.2 dB |

The dump loop is the worst at every corner, 7.2 to 15.0 degrees over codes 1 to 6 at ss_hot, with
a gain margin of 3.6 dB at code 1. Its figures at ss_hot and code 1 agree with the design review's
(finding X1 in the review of v1.1: 6.8 degrees at 17.3 MHz and 42 dB). Code 0 releases no dump leg,
so there is no dump loop there. The bias block's loop gain is -180 degrees at DC, 26.6 to 29.7 dB,
from its inner positive loop (finding X2), and its margin is 26.3 to 32.8 degrees with every block
on vbn. The cells' loop keeps 54.2 to 61.1 degrees and falls with the code, since each released leg
takes current from the cells.

At ss_hot the code steps settled, to 1 % of each tail's final current, as below. The slowest tail
of every step but two is a dump (xosdac.xmdp or xosdac.xmdn); the dumps carry no current at code 0,
so they are not timed after the step from 1 to 0.

| Step | 0>1 | 1>2 | 2>3 | 3>4 | 4>5 | 5>6 | 6>5 | 5>4 | 4>3 | 3>2 | 2>1 | 1>0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ns | 674 | 417 | 288 | 221 | 167 | 123 | 183 | 219 | 284 | 414 | 561 | 83 |

Against the 512 ns that training waits after a code change, the step from 0 to 1 and the step from
2 to 1 fail. The step from 0 to 1 starts the dump loop from no current, which the review's step from
1 to 2 did not cover, so a repair of the dump loop needs this step too.

## Cause

The dump loop's gain and crossover scale with the released legs' current while nothing in it
moves its second pole, as the review's finding X1 and its follow-up Y1 describe. The bias block
drove its amplifier's tail and XMP4 from the replica drain pr, which formed a positive loop inside
the outer one (finding X2).

## Fix

The offset DAC now has a series zero at tb (70 kohm and 0.5 pF, the capacitor parked on pa at code
0 by a pmos switch and a precharge device) and 3.5 pF across the cells' follower, and the bias
block's amplifier compares the pin with a drain target from a narrow pmos under a level shift of
rppd, compensated for every block on vbn, with its start-up device kept. With the offset DAC of
e3b77a7 and the bias block of 7bf4188, the circuits of release v1.1.1, the same bench (`signoff sim
signoff/wolim.toml loops --corner tt,ss_hot,ff_cold -j 3`, commit 99f87a9) gives these least
margins, each with its crossover and DC loop gain.

| Loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| xosdac.cells | 62.1° at 2.38 MHz, 40.6 dB (code 6) | 63.6° at 1.67 MHz, 40.5 dB (code 6) | 61.4° at 3.3 MHz, 34.7 dB (code 6) |
| xosdac.dumps | 63.5° at 8.61 MHz, 41.6 dB (code 5) | 64.3° at 5.73 MHz, 40.8 dB (code 4) | 62.4° at 11.9 MHz, 39.7 dB (code 6) |
| xbias.amplifier | 65.4° at 14 MHz, 58.3 dB (ref 0.9) | 65.6° at 10.9 MHz, 55.4 dB (ref 0.9) | 64.4° at 17.4 MHz, 53.9 dB (ref 0.9) |

The other loops keep 84.4 degrees or more. The bias block's loop gain is now in phase at DC, so it
has no gain margin to lose at low gain. The least margin, the cells' at code 6, holds the plan's 60
degrees by 1.4 degrees at ff_cold. At ss_hot the code steps settled as below, the slowest tail a
dump at every step but two.

| Step | 0>1 | 1>2 | 2>3 | 3>4 | 4>5 | 5>6 | 6>5 | 5>4 | 4>3 | 3>2 | 2>1 | 1>0 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ns | 288 | 217 | 177 | 152 | 134 | 133 | 160 | 178 | 202 | 238 | 314 | 84 |

The bench took 43.7, 139.7 and 36.1 CPU-s at tt, ss_hot and ff_cold in that run, beside other runs.
Earlier runs on the offset DAC of ebbb16d and the bias block of 9cca210 gave the same margins within
2 degrees.

## Runs

The runs were made at tt, ss_hot and ff_cold on the schematic with the extracted CTLE, on a machine
shared with other runs. On the v1.1 circuits the AC runs took 41.2, 60.2 and 41.4 CPU-s at tt,
ss_hot and ff_cold, and the transient at ss_hot (12.1 us, 2640 time points at 2.8 Newton iterations
each, 6 ms a load of the models) 65.0 CPU-s, 125.4 in all against the plan's 100. With the fixes
the bench took 40.8, 118.7 (52.1 and 66.4) and 29.3 CPU-s. In the CI run at 1f942bc, on a host that
ran every bench in about half the CPU-s (CI time note), it took 14.5, 48.2 and 11.9 CPU-s, within the
plan's 100. The operating point of every analysis
costs 3 to 5 CPU-s of gmin stepping. A guess from an earlier operating point helped only at that
very point: at another CTLE code, with the offset DAC left free and every other node within 4 mV of
the guess, ngspice still fell back to gmin stepping.

A time step of at most 5 ns kept every settling time within 32 ns of a 2.5 ns run (slowest step
674 ns against 691). With more, the ringing of the dump loop, under a millivolt on its gate line,
escaped the truncation error control: the times came out up to 98 ns long with 10 ns, 357 ns with
20 ns, and 142 ns with 20 ns and the truncation tolerance tightened to trtol 1. Holds of 1.2 us left every tail's current 1.0 us after
a step within 0.02 % of its value at 1.2 us, and no settling time moved by 1 ns; 0.9 us moved them
by up to 27 ns.
