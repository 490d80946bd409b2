# Jitter tolerance dip from the CDR's loop delay

## What failed

The specification holds the CDR at an estimated 1e-12 with 0.4 UIpp of sinusoidal jitter at 1 MHz,
and the design adds a target of 0.5 UIpp at every frequency from 1 to 50 MHz. The v1.0 loop (kp 64,
ki 2, three RTL cycles, 33.45 ns in all from a PI code step to the code step its votes cause) meets
the 1 MHz point with about 0.86 to 0.90 UIpp but dips far below it a few MHz higher. A sweep of that
loop on the committed parameter sets, at the codes of the logic's bring-up and worst of seeds 1 to 4,
gave these tolerances (model estimate, UIpp):

| Corner | 1 MHz | 3 MHz | 5 MHz | 50 MHz |
|---|---|---|---|---|
| tt | 0.891 | 0.453 | 0.430 | 0.531 |
| ss_hot | 0.859 | 0.414 | 0.359 | 0.508 |
| ff_cold | 0.898 | 0.414 | 0.414 | 0.508 |

At ss_hot and 5 MHz even the specification's 0.4 UIpp fails. The run was
`python3 -m wolim.model.jtol tests/cases OUT.txt OUT.png --kp 64 --cycles 3 --frequencies 1,3,5,50`
at commit a60f87c, parameter sets of 37896de, 200 ppm, 3 ps rms RJ, 2 mV rms pin noise, 32000 bits
a run.

## Cause

A bang-bang loop moves its phase by a fixed step, kp × 4 / 1024 codes an update (0.25 code, 7.8 ps,
at kp 64), whichever way the votes go. The votes that would reverse it arrive one loop delay later,
about four updates at 33.45 ns, so the loop overshoots by several steps and dithers with a period of
a few loop delays. Jitter whose period lies near that of the dither adds to it, and the loop then
amplifies the jitter instead of following it. The dip sits near 3 to 5 MHz. At 50 MHz the
jitter is faster than the loop and passes whole, so the limit there is the eye at 1e-12 less the
dither.

## Fix

The proportional gain is halved to kp 32 and the logic's latency cut from three clk_125 cycles to
two, which gives 25.45 ns in all. Both shrink the overshoot. With this loop `make jtol` at commit
a60f87c gives
(model estimate, least from 1 to 50 MHz, worst of seeds 1 to 4):

| Corner | 1 MHz | Least from 1 to 50 MHz |
|---|---|---|
| tt | 0.648 | 0.547 at 3 and 50 MHz |
| ss_hot | 0.563 | 0.477 at 50 MHz, 0.492 at 5 MHz |
| ff_cold | 0.602 | 0.523 at 3, 5 and 50 MHz |

The project row jtol_ber (worst log10 BER with 0.4 UIpp at 1, 2, 3, 5, 10, 20 and 50 MHz, four
seeds) reads -36.14, -30.80 and -27.94 at tt, ss_hot and ff_cold in model bench runs
(`signoff sim signoff/wolim.toml model --corner CORNER` at commit 99963fe for tt and 3ddbf7e for the
others), and the specification's row cdr_ber reads
-121.03, -82.71 and -97.20 in the same runs.

## Attempts at the 0.5 UIpp target at ss_hot

The target is still missed at ss_hot. Each attempt ran `python3 -m wolim.model.jtol` on the
committed ss_hot parameter set at its bring-up codes (CTLE 5, fb 0, os 31), worst of seeds 1 to 4,
with `--kp`, `--cycles`, `--frequencies 1,3,5,50` and `--corners ss_hot` (attempt 1 is the full
`make jtol`). Attempt 2 ran at commit 3ddbf7e, the others at a60f87c, whose model is the same.

| Attempt | 1 MHz | 3 MHz | 5 MHz | 50 MHz |
|---|---|---|---|---|
| 1. kp 32, two cycles (the change made) | 0.563 | 0.523 | 0.492 | 0.477 |
| 2. kp 24, two cycles | 0.586 | 0.508 | 0.500 | 0.492 |
| 3. kp 32, one cycle | 0.594 | 0.531 | 0.539 | 0.500 |

A lower gain helps at 5 and 50 MHz and costs a little at 3 MHz, where the loop must still slew. It
also slows acquisition. From a zero integral with ±200 ppm and 0.4 UIpp at 1 MHz, over 6000 updates
after the first 200 (`cdr.estimate` with start_freq=0, ss_hot, seed 1), kp 24 gives log10 BER -9.3
and -13.1, against -30.0 and -47.1 at kp 32 and -3.7 and -4.9 at kp 16, because the proportional path
must carry the whole offset while the integral charges (256 kp / ki updates).

One cycle reaches 0.5 UIpp at all four frequencies with no margin at 50 MHz. Swept at the row's seven
frequencies on all three parameter sets (`--kp 32 --cycles 1 --frequencies 1,2,3,5,10,20,50`,
commit 2c6ba13), kp 32 with one cycle holds 0.5 UIpp or more everywhere from 1 to 50 MHz, least
0.539 UIpp at tt (10 MHz), 0.500 at ss_hot (50 MHz) and 0.523 at ff_cold (10 and 50 MHz). It would
need the votes, the proportional update and the PI decode in the same clk_125 cycle as the
gearbox's output. We keep kp 32 with two cycles, which the logic also takes, and hold the target
open.

At 50 MHz the jitter's period, 20 ns, is shorter than the 25.5 ns loop delay. The statistical eye at
ss_hot is 0.719 UI wide at 1e-12, and the loop's dither with 200 ppm and no jitter reaches 48 to
50 ps (about 0.1 UI) each side of its mean over seeds 1 to 4 (cdr.estimate with 2000 recorded
updates). That leaves about 0.52 UIpp. The sinusoid dwells at its peaks, where the dither's largest
excursions land, so the sweep finds 0.48 UIpp.

Most of these estimates rest on fewer than 10 sampled instants at the tolerance found (the table's
tail_samples), so the phase-error histogram of a 32000-bit run is too short to resolve 1e-12 there.
The differences between the attempts, 0.008 to 0.05 UIpp, are of the order of the bisection's
resolution (0.008 UIpp) and of the spread between seeds.

## On the parameter sets of the offset DAC's and the LA's local references

`make jtol` ran twice on the loop above (kp 32, two RTL cycles; model estimate, worst of seeds 1 to
4), each time on the parameter sets that `make cases` had just written.

| Parameter sets | Codes at ff_cold (CTLE, fb, os) | tt | ss_hot | ff_cold | CPU-s |
|---|---|---|---|---|---|
| commit 410bc4a, offset DAC dumps 2 um long | 6, 0, 31 | 0.508 at 3, 5 and 50 MHz | 0.539 at 50 MHz | 0.500 at 50 MHz | 1832 |
| commit 8577343, dumps 4 um long (present) | 5, 2, 31 | 0.508 at 3, 5 and 50 MHz | 0.539 at 5 and 50 MHz | 0.414 at 5 MHz | 1988 |

The figures are the least tolerance from 1 to 50 MHz in UIpp. The codes at tt (5, 2, 31) and ss_hot
(5, 3, 31) are the same in both. The longer dumps move the dumps' currents by up to 1.7 % and the
LA's first-stage common mode by under 1 mV (scratch operating points in the note on the offset DAC
tails), and that is enough to move training at ff_cold. At 7 codes its bring-up on the present set
counted 597 errors at CTLE 6 with fb 0, 880 at CTLE 5 with fb 2 and 1202 at CTLE 6 with fb 3, all
within twice the fewest plus 16, and took the lowest CTLE code, as its rule says (logic document,
section Training). The model puts the inner eye at the pins at 123.0 mV there against 166.6 mV at
CTLE 6 and fb 0, and the row jtol_ber at 0.4 UIpp reads -14.35 against -27.8 (runs of `make cases`).
So the 0.5 UIpp target at ff_cold hangs on the tie rule, which ranks pairs only by error counts that
scatter with the loop's dither. A rule that keeps the fewest errors where they differ by more than
the scatter is the next step. 23 of the 36 points
of the present run rest on fewer than 10 sampled instants.
