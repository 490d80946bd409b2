# Model eye centre early against the transistors

## What failed

The lane bench compares the centre of the model's LA-output eye with the transistors'. The model's
centre came out 31 ps early at tt and 43 ps early at ss_hot, while the model's clock instants agreed
with the transistors' within 0.007 UI. The logic centres its data code on the model's eye, so the
transistor lane sampled 0.085 UI early at ss_hot, close to the 0.1 UI row on the sampling offset.

## Cause

The LA in the model is a Wiener model: the small-signal transfer la[fb], normalised to unit gain,
then the static limiting curve. The static curve cannot add delay, and a limiting LA is slower than
its small-signal phase says. We ran the LA alone (fb code, offset DAC at 32, four clocked slicers as
load) with a ±150 mV differential step of 100 ps edges at its 0.891 V input common mode, and applied
the measured la[fb] to the same input. The crossing delays from input to output were:

| Corner, fb | Transistors | Small-signal model | Extra |
|---|---|---|---|
| tt, 1 | 180.5 ps | 161.3 ps | 19 ps |
| ss_hot, 1 | 196.0 ps | 175.0 ps | 21 ps |
| ss_hot, 3 | 189.8 ps | 157.5 ps | 32 ps |
| ff_cold, 1 | 167.7 ps | 150.3 ps | 17 ps |

This covers about two thirds of the error. The rest is most likely the CTLE, which also carries a
large signal at its output.

## Fix and status

The model takes an optional parameter `la_limit_delay_ps` (one value per fb code) and adds it to
the LA's normalised transfer as a pure delay, so the word source, the statistical eye and the
LA-output waveform all move with it. With 32 ps at ss_hot (CTLE 5, fb 3) the model's eye centre moves
0.064 UI later. The block simulations now measure the delay per fb code (see the note on the LA's
limiting delay in the block measurements), and the parameter sets from `make cases` carry it: 17 to
21 ps at fb 1 and 31 to 32 ps at fb 3 over the three corners (model bench, schematic). At tt the
model's eye centre moved 0.037 UI later and its predicted sampling offset halved. About 11 ps of the
gap to the transistors remains, most likely the CTLE in large signal.
