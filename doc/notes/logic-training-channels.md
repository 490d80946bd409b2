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
