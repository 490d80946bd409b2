# Checker errors in the 200 ppm lock cases

The logic bench cases lock_ppm_plus_200_sj and lock_ppm_minus_200_sj lock the CDR on model words
with 200 ppm and 0.4 UIpp of 1 MHz jitter and then count checker errors over 16000 bits. In their
first runs they counted 16 and 3 errors, and a loop of `wolim.model.cdr.Loop` on the same word
source in Python showed the same, also at 0 ppm with jitter when the lock sat near code 31. The
word source took the sampling delay straight from the unwrapped interpolator table, so a step of
the data code from 31 to 0 moved the samples back by about 969 ps and two bits were sampled twice.
On the lane the clock edge only moves by one code step. The word source now follows the data code
round the wrap, and both cases count 0 errors.

The same runs showed the integral at only 0.035 of the 0.051 code per update that 200 ppm needs
after 9000 updates. The proportional path carries the residual drift with a net vote bias of
256 r / kp, so the integral settles with a time constant of 256 kp / ki updates, 8192 at the reset
gains. The cases now run 24000 updates (about three time constants) before
they measure, and read 0.048 and 0.049 code per update (logic bench, synthetic parameters).
