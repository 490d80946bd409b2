# Training over 8, 14 and 20 dB

The logic bench case training_channels trains the lane on model words over channels scaled to 8,
14 and 20 dB, three bring-ups in one case. Its first runs failed: CTLE code 6 at 8 and 14 dB on the
synthetic parameter set, and at 20 dB cause 9 (synthetic) or cause 7 (tt parameters). Each bring-up
started its own pair of testbench clocks and left the old ones running, so from the second run on
clk_word and clk_ref were driven twice with edges out of step, and those runs are void. The harness
now stops its clocks at the end of a bring-up.

The 20 dB run also showed that the sequencer seeks PRBS sync at CTLE code 3, where a long channel
may leave no open eye. While the checker finds no pattern, the sequencer now raises the CTLE code
by one every 512 updates up to code 6, within the same sync time-out.

On tests/cases/params_tt.json the case now chooses CTLE codes 5, 6 and 6 for 8, 14 and 20 dB
(logic bench, model words, 0 ppm), and every run reaches ready with no cause code.

When the parameter sets gained the amplifier's delay in limiting, the 8 dB channel took the top code
again (logic bench on the new tests/cases/params_tt.json). Every pair counted zero errors up to 6
codes, and at 7 codes the sums ran from 239 to 2004 errors with an order that changed from run to run,
because 7 codes sits on the eye edge where the loop's dither decides the count. An exact tie broken to
the middle pair, and then to the lowest pair, both still took code 6. Training now treats sums within
twice the least plus 16 errors as tied and breaks a tie left at 7 codes to the lowest CTLE code. The
case then chooses codes 1, 6 and 6 for 8, 14 and 20 dB. On this design the model's eye at 8 dB still
widens slightly up to code 6 (0.72 UI at code 0 to 0.86 UI at 1e-12), so the lower code costs eye
width there and buys less noise gain.

With the parameter sets taken on the extracted CTLE and the quarter-sweep PI table (`make cases`),
the case chooses codes 4, 5 and 6 for 8, 14 and 20 dB (`make logic`), and every run still reaches
ready with no cause code.
