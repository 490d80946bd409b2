# Training over 8, 14 and 20 dB on synthetic parameters

The logic bench case training_channels trains the lane on model words over channels scaled to 8,
14 and 20 dB. On the synthetic parameter set (tests/cases/params_synthetic.json, made up to run
the bench before block results existed) it chose CTLE code 6 at both 8 and 14 dB, and at 20 dB
every pair failed, which ends in cause 9. The case fails on two checks: the 8 dB channel takes the
top code, and there is no code at 20 dB to compare.

The synthetic CTLE spans 2 to 9.4 dB of boost with a peaking pole pair, and its eye at code 6 and
8 dB stays the widest at ±7 codes, so the choice follows the parameters and not the tie rule. The
training table at 8 dB shows many pairs with zero errors up to ±6 codes and a single winner at ±7
codes.

Status: the case picks up tests/cases/params_tt.json as soon as the block results are committed,
and its outcome on those is what counts.
