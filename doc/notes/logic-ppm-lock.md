# Checker errors in the 200 ppm lock cases

The logic bench cases lock_ppm_plus_200_sj and lock_ppm_minus_200_sj lock the CDR on model words
with 200 ppm and 0.4 UIpp of 1 MHz jitter and then count checker errors over 16000 bits. They
counted 16 and 3 errors (logic bench, synthetic parameters), and the integral had reached only
0.036 of the 0.051 code per update that 200 ppm needs after 9000 updates.

A loop of `wolim.model.cdr.Loop` on the same word source in Python shows the same errors, also at
0 ppm with jitter when the lock sits near code 31. The word source takes the sampling delay
straight from the unwrapped interpolator table, so a step of the data code from 31 to 0 moves the
samples back by about 969 ps and two bits are sampled twice. On the lane the clock edge only moves
by one code step. The errors come from these slips and not from the RTL.

Status: the cases stay in and fail until the word source counts the wraps of the data code.
