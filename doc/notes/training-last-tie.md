# Training's last tie

## Cause

Training keeps every pair whose errors at both offsets add up to at most twice the fewest plus 16
(`TIE_MARGIN`) as tied, and measures the tied pairs again one code wider. Release v1.1 applied the
same margin at 7 codes and then took the tied pair with the lowest CTLE code, whatever its count.
The margin is there for the scatter near the eye edge at the narrower widths, but at 7 codes it let
a pair with half again as many errors win on its code alone. On the parameter sets of commit 8577343
at ff_cold, the bring-up counted these sums at 7 codes, all within the margin of the fewest:

| CTLE, fb | Errors at +7 and -7 codes |
|---|---|
| 5, 2 | 880 |
| 6, 0 | 597 |
| 6, 3 | 1202 |

The v1.1 rule took CTLE 5 with fb 2. The review of v1.1 (finding X3) puts the model's inner eye at the
pins at 123.0 mV there against 166.6 mV at CTLE 6 with fb 0.

## Fix

At 7 codes the pair with the fewest errors wins, and only among equal counts the lowest CTLE code
and then the lowest feedback code. rtl/train.sv keeps the index of the pair with the running lowest
sum in its EVALUATE state. The pairs are visited in code order, so a strict comparison keeps the
lowest of equal counts. A lone tied pair at a narrower width is always that pair too, so the scan of
the tied set that the v1.1 logic ran before it finished is gone. The module alone synthesises
(`yosys -p "read_slang rtl/train.sv rtl/ones_count.sv --top train; synth -top train; stat"`) to 2883
cells against 2951 before. The margin rule at 4 to 6 codes is
unchanged. `tie_broken` (status bit 3) now means that more than one pair was still within the
margin at 7 codes, so that the counts alone chose.

## Runs

All runs are the RTL in Icarus on model words (`WordSource`), at 0 ppm with the harness's seed 1.
The parameter sets are the model bench's (`make cases`), with the CTLE extracted and every other
block from its schematic.

The new logic bench case training_last_tie wraps WordSource on a 3 dB channel without noise or
random jitter in `ScriptedErrors`, which flips data bits while the data clock stands off centre. It
gave CTLE 3 with fb 1 and CTLE 5 with fb 1 sums of 0 and 12 at 4 codes and 48 and 24 at 7 codes, with
every other pair far outside the margin. On a copy of the worktree with rtl/train.sv of main (the
v1.1 rule), `signoff sim signoff/wolim.toml logic --out build/sim-logic` failed one check of 38
cases (715 CPU-s), in this case:

```
FAIL fewest errors at 7 codes chosen over the lowest CTLE code (3, 1) against (5, 1)
```

On the new RTL the same command passed all 38 cases with no failed check (577 CPU-s), and the case
took CTLE 5 with fb 1, tie-broken bit set, train width 7. The case training_ss_hot took CTLE 6 with
fb 2 on the v1.1 rule and fb 3 on the new one, and both passed.

The codes below come from `wolim.bring_up.codes_on` on each parameter set, once with the v1.1 rule
and once with the new one. The sets of commit fdc2590 are those of release v1.1, those of 10b0d91
are in tests/cases now, and 8577343 was run at ff_cold only.

| Parameter sets | Corner | Pairs within the margin at 7 codes (errors) | v1.1 rule (CTLE, fb, os, pi) | New rule |
|---|---|---|---|---|
| 10b0d91 | tt | 5, 2 (83), 6, 3 (149) | 5, 2, 31, 19 | 5, 2, 31, 19 |
| 10b0d91 | ss_hot | 6, 2 (812), 6, 3 (461) | 6, 2, 31, 15 | 6, 3, 31, 15 |
| 10b0d91 | ff_cold | 6, 0 (306) | 6, 0, 31, 5 | 6, 0, 31, 5 |
| fdc2590 | tt | 5, 0 (228), 6, 1 (365), 6, 2 (296) | 5, 0, 31, 19 | 5, 0, 31, 19 |
| fdc2590 | ss_hot | 6, 2 (330) | 6, 2, 31, 15 | 6, 2, 31, 15 |
| fdc2590 | ff_cold | 6, 0 (614), 6, 3 (774) | 6, 0, 31, 21 | 6, 0, 31, 21 |
| 8577343 | ff_cold | 5, 2 (880), 6, 0 (597), 6, 3 (1202) | 5, 2, 31, 5 | 6, 0, 31, 5 |

Every bring-up reached ready with cause 0. On the present sets only ss_hot changes, to fb 3. The
jitter tolerance at the new ss_hot codes was not run here.
