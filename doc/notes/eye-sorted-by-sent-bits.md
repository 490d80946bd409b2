# Eye opening blind to wrong bits

## What failed

The eye measurement sorted the samples at the eye centre by their own sign, so every sample above
zero counted as a one and every other one as a zero. A bit received wrong at full swing then sat with
the other level and left the eye as open as before. The design review found 1.400 V and 0.984 UI with
and without one wrong bit in a PRBS7 eye. In the measurement's own test eye (40 bits of PRBS7,
±0.30 V with one weak one at 0.22 V and one weak zero at −0.26 V) one one received at −0.30 V still
gave 0.48 V and 0.89 UI.

## Cause

The height was the lowest positive sample less the highest negative one, which is always positive,
so the function could never report a closed eye. The width came from the zero crossings alone, and a
wrong bit that does not cross zero inside its UI adds no crossing.

## Fix

The caller now passes the bits sent. At the centre of each crossing-free arc, widest first, the
samples are decided at zero and matched to the sent bits at the whole-bit shift where most of them
agree (an inverted match is not taken). The eye is the first arc on which every UI lies on the side
of its sent bit, and its height is the lowest sample of the sent ones less the highest of the sent
zeros. Where no arc qualifies, a bit was received wrong, the width is 0 and the height at the widest
arc is zero or negative. The test eye with the wrong one now gives −0.04 V and 0 UI, and with a zero
received at +0.30 V it gives −0.08 V. An error-free eye gives the same figures as before, because its
widest arc agrees with the sent bits.

The lane bench (transistor and model eyes at the LA output, and its eye plot), the model's LA-output
eye, the code sweep and the new front-end bench pass the bits sent. The whole pytest suite passes.
The lane bench at tt gives 1408.1 mV and 0.897 UI on transistors and 1462.8 mV on the model, as in
the v1.0 CI run, and the front-end bench at tt, ss_hot and ff_cold measured open eyes at the LA input
through the new function (see the note on the model's linear agreement). The code sweep, a make
target of 60 minutes, was not rerun, so its recorded eyes still come from the old measurement.
