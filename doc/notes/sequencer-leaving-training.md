# Sequencer hung in bias after leaving training

## What failed

Two logic bench cases leave training halfway and then expect a fresh bring-up to reach ready with
cause 0. manual_during_training sets manual mode 1000 updates into the train state, waits 200
updates and clears it. word_clock_stopped_during_training stops clk_word 1000 updates into the
train state until the watchdog reads cause 1 (no clock), runs it again and then sets and clears
manual mode in the same way.

On the RTL of release v1.0 (rtl/ at commit 5653985, built from a scratch copy) both cases failed
in the same way. After manual mode was cleared the sequencer sat in bias with cause 0, ready 0 and
error 0 for the whole 60 000 updates the cases allow, and train still read busy.

| Case | ready | error | cause | state | train busy | updates waited |
|---|---|---|---|---|---|---|
| manual_during_training | 0 | 0 | 0 | 0 (bias) | 1 | 60 000 |
| word_clock_stopped_during_training | 0 | 0 | 0 | 0 (bias) | 1 | 60 000 |

The run took 283 CPU-s in Icarus for the two cases, with the cases of tests/logic as committed with
this note.

## Cause

The CDR takes train's phase offset only while the sequencer is in the train state. Once the
sequencer left it, train went on to its next MOVE and waited there for an applied offset of 4 codes
that never came. The bias state waits for train to be idle before it starts a calibration, and the
watchdog had no time-out for bias, so nothing but rst_n ended the wait. A watchdog error during
training leaves through the error state and then manual mode, and ends the same way.

## Fix

train has an input that is high only in the train state. While it is low, train drops to idle and
sets its offset to 0 in the same cycle, whatever step it was in. The watchdog also times the bias
state now: 2048 clk_ref cycles (51.2 µs) end in cause 10 (bias_timeout), which is longer than the
2304 updates (737 clk_ref cycles) that a calibration left running needs to end by itself. A dead
lane clock in bias still gives cause 1 first.

## Runs after the fix

Both cases, run alone in Icarus on the fixed RTL, reach ready with cause 0.

| Case | ready | cause | state | train busy | updates from clearing manual mode to ready | CPU-s |
|---|---|---|---|---|---|---|
| manual_during_training | 1 | 0 | 7 (ready) | 0 | 31 840 | 92 |
| word_clock_stopped_during_training | 1 | 0 | 7 (ready) | 0 | 31 840 | 77 |

The whole logic bench with both cases is recorded in the logic document.
