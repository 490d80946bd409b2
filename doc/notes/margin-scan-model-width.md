# Margin scan against the model: the pass criterion

The first comparison of the scan with the model took a point as open in the model when the mean BER
over the loop's code histogram, on the model's statistical eye, stayed below one error in a burst
(1/1024). On the tt model (CTLE code 5, feedback code 2) that gave a width of 11 codes against the
scan's 14, more than the 2 codes that row scan_agreement allows. Two things were wrong with it.

The mean over the histogram suits a loop that keeps moving during the count, but the scan holds the
votes off, so each burst is counted at the one code the relock left. At -6 codes the mean BER was
2.7e-3, almost all of it from the 8 % of updates at the worst code, while the two codes that hold
91 % of the updates give a clean burst at least 90 % of the time. The model now takes the chance of
a clean burst, exp(-1024 BER) averaged over the histogram.

The statistical eye assumes random data, and near its edge it closes on patterns that PRBS7 never
sends. With CTLE code 6 and feedback code 1, the bring-up's choice in one run, the scan passed at all
16 offsets of the trimmed row, and the code one inside the edge gave a BER of 4e-3 on random data
but 8e-5 over the lane's PRBS7 period. The model's eye is now the statistical eye taken over that
period.

A scan takes each point once, so a point near the edge passes or fails by chance. The model's width
is therefore the number of passing offsets that the scan can expect, the sum of the chances along
the trimmed row, and the scan scatters about it by 0.87 codes rms at tt. The scan bench at tt now
gives 13 codes against an expected 13.53 (12.90 on random data).
