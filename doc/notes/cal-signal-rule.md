# Calibration rule for a signal at the input

## What failed

offset_cal refuses a sweep whose ones fraction never runs from below 10 % to above 90 %, because a
far end that still reaches the slicers with cal asserted flattens the sweep near half, and the
sequencer then ends in cause 4 (cal_signal). No logic bench case could fail that rule. The model's
words carried only offsets and noise while cal was asserted, so a copy of offset_cal that never
reports the signal still passed offset_cal_live_far_end and offset_beyond_range.

## Cause

WordSource dropped the far end's signal entirely with cal asserted. The offset bench measures what
the live far end actually leaks through the open cal switches: 779 to 863 µV peak at the pins at tt
over its 30 samples, on the extracted CTLE (the drawn switches carry 3.0 fF from each pad to its
gate).

## Fix

With cal asserted, WordSource now adds the same pin-referred signal that it samples with cal
released, scaled so that its largest pulse peaks at ``cal_leak_mv`` (0.8 mV by default, the offset
bench's figure). pytest checks that a leaking word equals a live word with its threshold moved in
proportion, bit for bit, and that the leak follows the sent bits.

The new case offset_cal_signal_at_input starts from 0.8 mV and raises the leak by a factor of 1.25
until every offset code at CTLE code 3 and feedback code 1 reads between 10 and 90 % ones over 512
bits on the model. On the tt parameter set that takes 55.5 mV, where code 0 reads 15.0 % and code 63
86.9 %. The case checks that the sweep crosses half well inside the codes, because a crossing at
code 0 would fail as saturated and give cause 4 even without the signal rule. It then brings the
RTL up on those words and expects the error state with cause 4, never ready, and offset code 32 kept.

## Runs

One case in Icarus each, with the cases of tests/logic as committed with this note.

| RTL | error | cause | offset code after | states seen | result |
|---|---|---|---|---|---|
| rtl/ | 1 | 4 | 32 | bias, cal, error | pass, 19 CPU-s |
| scratch copy with offset_cal's ``fail_signal <= 1'b1`` changed to ``1'b0`` (not committed) | 0 | 0 | 24 | bias, cal, acquire | fails 3 of its 6 checks, 16 CPU-s |

The mutant calibrates to code 24 on the leaking words and goes on to acquisition, so the case
catches it.
