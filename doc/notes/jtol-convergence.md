# Convergence of the CDR's BER estimate

## What failed

The CDR estimate averaged the statistical eye's BER over the loop's simulated sampling instants,
with RJ in the eye curve. Near the eye's edge the BER falls by several decades for every few
picoseconds, so the average rested on the few instants that strayed farthest, and a longer run
that strayed farther moved it by many decades. On the v1.1 parameter sets at ff_cold with 0.4 UIpp
of SJ at the bring-up's codes, four times the bits moved the worst estimate of the jtol_ber row at
2 MHz from -21.91 to -17.09 and at 50 MHz from -20.98 to -16.14, and 23 of the 36 points of
`make jtol` rested on fewer than 10 instants (finding X5 of the design review, section Review of
v1.1).

## Fix

Each tail of the phase error beyond its 0.05 quantile is now a Gaussian of its own mean and sigma,
fitted on the Q scale, and the eye is integrated over it (model description, section Fitted tails
of the phase error). The row jtol_ber, the row cdr_ber, the 1 MHz tolerance and `make jtol` all use
this estimate. The model bench prints the row's worst estimate at its bits and at twice as many
(jtol_log10_ber and jtol_log10_ber_2x) and the largest move over the 28 points
(jtol_convergence_decades), which the new row jtol_convergence holds to one decade. `make jtol`
prints both estimates at each point's tolerance and fails past one decade. An estimate under -16
counts at -16 in both checks.

The fit is pessimistic. In every run we looked at, the deepest instants lie inside the fitted line
on the Q scale, because the sinusoid's swing is bounded. The estimates therefore fell by a large
step. cdr_ber at tt now reads -16.64 against -93.57 for the plain average of the same run.

## Runs

Scratch runs of `cdr.simulate` and `cdr.fitted_log10_ber` at commit f75b872 on the committed ff_cold
set at its bring-up codes (CTLE 6, fb 0, os 31) with 0.4 UIpp at the row's seven frequencies and
seeds 1 to 4 gave the largest move when the recorded updates were doubled. Each figure is in decades.
Points at 1 MHz are left out, because there the estimate lies under -16.

| Quantile | 2000 to 4000 updates | 4000 to 8000 updates |
|---|---|---|
| 0.05 | 1.12 (2 MHz, seed 3) | 0.85 (50 MHz, seed 1) |
| 0.02 | 3.23 (3 MHz, seed 1) | 1.62 (10 MHz, seed 1) |

At 1 MHz the 0.05 fit lay between -21 and -29 and moved by up to 6.77 decades from 2000 to 4000
updates and by 1.99 from 8000 to 16000, which is why the checks hold estimates under -16 at -16.

The model bench (`signoff sim signoff/wolim.toml model --corner CORNER`, schematic with the
extracted CTLE) gave these figures. The runs at f75b872 recorded 4000 updates a run in the row and
those at aa8befb 8000.

| Commit | Corner | jtol_log10_ber | jtol_log10_ber_2x | jtol_convergence_decades | cdr_log10_ber | model CPU-s |
|---|---|---|---|---|---|---|
| f75b872 | tt | -12.17 at 2 MHz | -12.78 | 0.89 | -16.64 | 76 |
| f75b872 | ss_hot | -12.05 at 3 MHz | -11.98 | 2.83 | -19.39 | 70 |
| aa8befb | tt | -12.78 at 2 MHz | -13.15 | 0.65 | -16.64 | 116 |
| aa8befb | ss_hot | -11.98 at 3 MHz | -11.95 | 0.75 | -19.39 | 122 |
| aa8befb | ff_cold | -13.04 at 3 MHz | -12.92 | 0.93 | -20.75 | 121 |

At ss_hot with 4000 updates the point at 3 MHz on seed 2 moved from -14.81 to -11.98. A scratch
run on that bench's parameter set read -14.35, -14.81, -11.98, -12.14 and -12.28 at 2000, 4000,
8000, 16000 and 32000 recorded updates, so the row now records 8000. Before the change the model
bench at tt took 376 CPU-s, 30 of them for the model's figures (commit ca1fb0f).

`make jtol` (commit f75b872, `doc/jtol.txt`) found a least tolerance from 1 to 50 MHz of 0.406 UIpp
at tt (2 and 50 MHz), 0.414 at ss_hot (3 MHz) and 0.414 at ff_cold (10 MHz), in 2589 CPU-s. It ran
2000 recorded updates or 16 SJ periods a run and failed its own check at ss_hot and 0.5 MHz (-12.00
against -13.51). From 1 to 50 MHz the largest move was 0.96 decade. With `--updates 8000
--frequencies 1,2,3,5,10,20,50` (commit 2b02683, 2062 CPU-s) the largest move was 0.56 decade and
the least tolerance 0.422 UIpp at tt (10 and 50 MHz), 0.398 at ss_hot (3 MHz) and 0.422 at ff_cold
(3, 10 and 50 MHz). The full sweep from 100 kHz with 8000 updates is the one committed (below).

## Deeper fits on long runs

To see how far the fit errs, we ran single points of the row for 512 000 recorded updates (8.2
million bits) in scratch runs of `cdr.simulate` at commit cdec80c on the sets of tests/cases, each
at its bring-up codes on the present training rule, and fitted the first 8000, 16 000 and so on up
to all 512 000 updates with tails beyond several quantiles. Each run took about 100 CPU-s. The table
gives the estimates on all 512 000 updates.

| Corner, codes | SJ, seed | Quantile 0.05 | 0.01 | 0.002 | 0.001 | Plain average |
|---|---|---|---|---|---|---|
| tt, CTLE 5 fb 2 | 2 MHz, 1 | -13.72 | -17.92 | -23.19 | -24.37 | -33.88 |
| ss_hot, CTLE 6 fb 3 | 3 MHz, 2 | -12.46 | -19.45 | -28.61 | -29.04 | -39.65 |
| ss_hot, CTLE 6 fb 2 | 3 MHz, 2 | -12.37 | not fitted | not fitted | not fitted | -38.39 |
| ff_cold, CTLE 6 fb 0 | 2 MHz, 3 | -14.83 | -19.23 | -19.67 | -19.48 | -35.13 |
| ff_cold, CTLE 6 fb 0 | 3 MHz, 1 to 4 | -13.01 to -13.05 | -13.14 to -13.19 | -19.46 to -20.15 | -19.54 to -20.35 | -27.95 to -28.95 |

In these runs the 0.05 fit moved by at most 0.93 decade from 8000 to 16 000 updates (ff_cold, 3 MHz,
seed 3, from -13.86 to -12.93), and it stayed within 1.2 decades of its figure at 8000 updates up to
512 000, never above -12.66. The fits beyond 0.001 drifted towards the limit as the runs grew (at ff_cold and 2 MHz from -29.07 at
8000 updates to -19.48 at 512 000), because the far tail holds rare excursions that short runs do not
see, and they settled only after about 128 000 updates. They lie 5 to 17 decades under the 0.05 fit,
so the 0.05 fit is a pessimistic bound on every point we ran. The plain average of the same runs is
10 to 20 decades lower again, and it too kept moving up to the last doubling.

We tried the 0.01 quantile in the row with 16 000 recorded updates (commit cdec80c, `signoff sim
signoff/wolim.toml model --corner ss_hot,ff_cold -j 2`). It gave jtol_log10_ber -16.96 at ss_hot with
no move, but at ff_cold -13.16 at 3 MHz and a move of 1.37 decades when the bits were doubled, so the
row jtol_convergence failed there. A fit beyond 0.001 would need runs of about 128 000 updates at
each of the row's 28 points, about 700 CPU-s a point with the check, far beyond the bench's budget.
The row and `make jtol` therefore keep the 0.05 quantile and 8000 updates.

## What is still failing

The row jtol_ber holds at every corner with the fit, on the codes of the present training rule
(at ss_hot CTLE 6 and fb 3, -12.22 at 3 MHz and a move of 0.47 decade in `signoff sim signoff/wolim.toml model --corner
ss_hot` at commit 6637e26, whose estimate is the present one). The design target of 0.5 UIpp from 1 to 50 MHz
is missed at every corner. `make jtol` at commit 8d9a7a7 (`make jtol JTOL_OPTIONS="--processes 6"`,
4428 CPU-s) found a least tolerance of 0.422 UIpp at tt (10 and 50 MHz), 0.406 at ss_hot (3 MHz) and
0.422 at ff_cold (3, 10 and 50 MHz), with 0.484, 0.461 and 0.492 UIpp at 1 MHz, and moved no point
by more than 0.80 decade. These come from the 0.05 fit, which the long runs above show to be
pessimistic, so they are lower bounds.

## Attempts on the loop

Each attempt ran the row's 28 runs (0.4 UIpp, 8000 recorded updates, and twice as many for the
check) in a scratch script calling `cdr.estimate` with `kp` and `cycles`, on the parameter sets
that the model bench runs at aa8befb wrote, at their codes. Figures are the worst log10 BER, the
worst at twice the bits and the largest move.

| Loop | tt | ss_hot | ff_cold |
|---|---|---|---|
| kp 32, two cycles (present) | -12.78 at 2 MHz | -11.98 at 3 MHz, -11.95, 0.75 | -13.04 at 3 MHz |
| kp 24, two cycles | not run | -11.79 at 2 MHz, -12.42, 0.62 | not run |
| kp 28, two cycles | -13.46 at 50 MHz, -13.49, 0.85 | -12.49 at 1 MHz, -12.98, 0.77 | -13.23 at 2 MHz, -13.21, 0.47 |
| kp 32, one cycle | not run | -13.29 at 50 MHz, -13.28, 0.50 | not run |

A lower gain shrinks the dither, which helps at 3 MHz, but slews more slowly, which costs at 1 and
2 MHz. kp 28 holds the row at every corner. One cycle would need the votes, the proportional
update and the PI decode in the gearbox's clk_125 cycle, which the logic does not do (CDR loop
peaking note). The loop's kp is a constant of the RTL, so kp 28 needs the logic's change and the
logic bench's ±200 ppm lock cases from a zero integral. In the model, from a zero integral with
0.4 UIpp at 1 MHz over 6000 updates after the first 200 (ss_hot, seed 1), kp 28 gives -8.26 and
-9.12 at +200 and -200 ppm against -8.51 and -12.60 at kp 32 with the fitted estimate, whose tails
then hold the acquisition's transient. None of this has been run through `make jtol`.
