Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Eleven
faults (R1 to R11) came out of the first review and four cases (S1 to S4) out of a second reading. The
first release was then read as a design review (T1 to T5), and so was the plan of the second (T6 to T9).
The extracted CTLE of the third release was compared with its schematic (L1 and L2), and the routed
logic of the fourth with the model's timing (F1). Release v1.0 was then read as a design review (V1 to
V8), and the plan of its repairs once more (W1 to W4). Release v1.1 was read as a design review too (X1
to X5), and so were the plans of v1.1.1 and v1.3 (Y1 to Y3). Release v1.1.1 repairs X1 and X2 with the
fixes of Y1 and Y2, and release v1.1.2 repairs X3 to X5. Y3 belongs to a later release and is not
listed yet. Z1 corrects two statements of the documents.
Each finding is listed below with its failing case, its severity, the fix taken and the test or run that
covers it. Where that test belongs to a part that is not built yet, signoff/pending carries it under its
own key. Figures come from the schematic unless a row says model.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 26 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - 100 ps trapezoids 250 ps apart leave the interpolated sum flat at mid codes, so the PI steps jump
       to about 100 ps and the training offsets of four codes straddle the jump.
     - breaks pi_max_step
     - A shaping stage in each PI input slows the edges at the interpolating pairs to 250 ps or more.
     - pi bench at tt, ss_hot and ff_cold with both PIs on the same source lines (rows pi_max_step,
       pi_monotonic). The 50 ps source-edge case is a recorded run in the PI note.
   * - R2
     - A shunt switch across the line cannot null a live far end, so offset calibration walks to the eye
       edge or saturates.
     - breaks the product in use
     - With cal asserted, series switches open the path from the termination to the CTLE gates and shunt
       switches tie the gates to VCM. The calibration logic reports a signal at the input when the ones
       fraction does not sweep from below 10 % to above 90 %.
     - Offset bench with the far end sending PRBS7 through the channel while cal is asserted: at most
       6.4 uV of it reaches the pins, and the residual is 3.50 mV worst over 30 samples at tt (row
       offset_residual) and 2.13 mV over 10 at ss_hot (row offset_residual_slow). Logic bench cases
       offset_cal_live_far_end and offset_beyond_range (cause 3) cover the calibration and its range
       rule only. Until release v1.1 the model's words carried no far-end signal while cal was
       asserted, so no case could fail the signal rule. Since v1.1 the words carry the leakage that
       the offset bench measures on the extracted CTLE at tt (0.8 mV), and case
       offset_cal_signal_at_input raises it until every code reads between 10 and 90 % ones and
       expects cause 4. A mutant of offset_cal that never reports the signal fails that case (note
       "Calibration rule for a signal at the input").
   * - R3
     - Five to six updates between a vote and a new PI code give a dither of about three codes, which
       uses up the timing margin.
     - puts cdr_ber at risk
     - Votes, proportional update and PI decode sit in one registered clk_125 stage after the gearbox
       register. Since release v1.1 that register takes the later word straight from the pins (V5).
     - Logic bench case loop_latency: a dout change reaches the PI pins in 2 clk_125 cycles (3 before
       release v1.1). The model bench uses those cycles plus the measured path delay and prints the
       peak phase error at every corner (93 to 105 ps in the CI run of release v1.0, commit 37896de,
       with 3 cycles, the PI's own steps and duty error included; row cdr_ber).
   * - R4
     - Retimed data and divider edges change on the same clock edge, so bits land in either word.
     - breaks prbs_typical
     - Every retimed stream changes just after clkd falls, and the divider and demultiplexer shift
       registers switch on clkd rising, half a period away.
     - demux bench at ss_hot and ff_cold with clk4 skewed by 100 ps either way (rows demux_errors,
       demux_bits), then the lane rows.
   * - R5
     - Nothing fixes which edge sample belongs to which data bit, and an RTL that assumes the other
       pairing never locks.
     - breaks the product in use
     - eout[j] is the edge between dout[j] and dout[j+1].
     - Lane pairing runs at tt with the edge PI at c + 12 and at c + 4 (row lane_pairing), and the logic
       bench case vote_pairing feeds late and early words through the RTL's phase detector.
   * - R6
     - A silent far end gives all zeros, which the self-synchronising checker accepts, so training ties
       at zero errors and the sequencer reaches ready on a dead link.
     - breaks the product in use
     - Loss of sync on long runs or too few transitions, a polarity bit, and a bounded tie widening that
       ends with a cause code.
     - Logic bench cases silent_far_end_minus_2mv and silent_far_end_plus_2mv end in cause 5 or 7 and
       never reach ready. PRBS7 and PRBS15 cases run with either polarity.
   * - R7
     - Without the reference current or the quadrature clocks the lane clock stops, and a sequencer and
       register port on that clock freeze without a cause.
     - breaks the product in use
     - Registers and the watchdog run on clk_ref, with a lane-clock-alive bit.
     - Logic bench cases lane_clock_stopped and lane_clock_never_started read cause 1 over the register
       port, and the reset test also runs with clk_word held low.
   * - R8
     - Phase offsets beyond +8 codes pair the edge sample with the next crossing, and the integral winds.
     - costs margin
     - The offset saturates at -8 to +7 codes and freezes the integral path.
     - Logic bench case phase_offset_scan writes -16 to +15 over the port and checks the applied offset
       and an unchanged integral. The hold bench runs both PIs, their clock buffers, the slicers, the
       divider and the demultiplexers with the data code 7 above the centre (codes 15 and 16, row
       hold_margin, schematic). In the CI run of release v1.0 (commit 37896de), at ss_hot, the
       tightest corner, edg0 changes 146.8 ps after dclk rises at the first retime flop's r1 pin,
       whose hold time there is 125 ps, so 21.8 ps remain (28.4 ps at tt and 24.1 ps at ff_cold).
   * - R9
     - The data clock drives the retime flops, demultiplexers and divider while the edge clock drives
       only slicers, which skews the two by 11 to 35 ps.
     - costs margin
     - The digital loads hang on their own clock buffer, fed from the data PI beside the data buffer.
     - pi bench prints the data-to-edge skew at the slicer clock pins at every corner (row pi_skew).
   * - R10
     - Input noise counted after the limiter makes the voltage budget meaningless.
     - model gives false verdicts
     - The voltage budget sits on the linear eye at the LA input, referred to the pins.
     - The model bench prints the inner eye at the pins and its Q at every corner (197 mV and 18.2 at
       tt in the CI run of release v1.0, commit 37896de, model). The unit test
       test_forty_mv_eye_with_two_mv_noise gives Q = 10.
   * - R11
     - A fixed offset DAC cannot span 40 mV at every CTLE code and corner, and an NMOS DAC pulls the
       first stage's common mode down.
     - breaks the specification's range
     - The DAC is sized from the first stage's gm, takes its current from that stage's tail and scales
       its full scale with the CTLE code.
     - Offset bench DC check at ss_hot, highest-gain CTLE code, DAC codes 0, 31 and 63 (row
       tail_headroom, 17.4 mV to spare). The model bench prints the DAC's range and step at the pins for
       all seven CTLE codes (rows osdac_range and osdac_step, 47.1 mV and 2.15 mV worst at tt in the
       CI run of release v1.0, commit 37896de).
   * - S1
     - With the planned captures a word holds the edge before dout[0] and lacks the one after dout[7],
       so half of the CDR votes would be wrong.
     - breaks the product in use
     - dat0 is captured twice on falling edges, so each set of four retimed bits is dat0, edg0, dat1,
       edg1 in time order.
     - Lane pairing runs (row lane_pairing) and the demux bench.
   * - S2
     - A phase-offset jump of eight or more codes moves the data clock by 250 ps at once, which can put a
       runt pulse on the clock that runs the logic.
     - breaks the product in use
     - The applied phase offset ramps by one code per clk_125 update, also on its return to zero, and
       errors are counted only after it has arrived.
     - Logic bench case phase_offset_ramp, also back to zero. The ramp bench steps the data PI eight
       codes up and back, one code every 8 ns, through its clock buffers into the data slicers, the
       divider and the four demultiplexers (rows ramp_min_pulse and ramp_divider_slips at ss_hot,
       schematic). In the CI run of release v1.0 (commit 37896de) the narrowest clock phase at ss_hot
       is 462.9 ps against the 200 ps that the first retime flop and the divider need there, and the
       divider keeps its count. Design runs with the clock buffer before its last change gave
       451.8 ps at tt and 454.2 ps at ff_cold, also without a slip (design note Phase offset ramp on
       transistors).
   * - S3
     - No edge is agreed on which dout and eout change, so words may mix old and new bits behind the
       clock tree.
     - breaks prbs_typical
     - dout and eout change about 0.6 ns after clk_word falls and are captured on clk_word rising.
       The demultiplexer's load enable is itself registered on the digital clock, because a
       decoded enable changed only 100 to 300 ps before its load edge at ss_hot.
     - The demux bench and lane words. The flow's input delays of dout and eout are the demux bench's
       latest change after clk_word falls at ss_hot (0.736 ns, word_delay_max_ns) and earliest at
       ff_cold (0.426 ns, word_delay_min_ns), schematic. In the flow bench's routed logic the words
       keep 1.03 ns of setup slack and 2.41 ns of hold slack at the slow corner (OpenSTA on its final
       results), and rows flow_setup_slack and flow_hold_slack hold.
   * - S4
     - Stepping the offset DAC in a margin scan also moves the edge slicers' threshold, which leaves the
       CDR without a restoring force.
     - costs margin
     - From the moment a scan point is applied until its data have passed, the CDR votes are ignored
       and the phase advances at the held integral frequency over a 1024-bit burst. Then the trimmed
       code and offset 0 come back and the loop relocks for 16 updates. Points at the trimmed code
       are measured the same way, because a data clock near the eye's edge spoils the votes too.
     - Logic bench cases scan_nominal_tt (no vote reached the loop while a point was applied, map
       open in the middle and closed at the edges), scan_register_write and scan_lane_clock_stopped.
       Scan bench at tt in the CI run of release v1.0 (commit 37896de): width 13 codes against the
       14.0 that the model expects (row scan_agreement, model).
   * - T1
     - Every CTLE code from 2 up counts zero errors at the training offsets on the nominal channel, and
       a tie left at the widest offset stopped a healthy link in its error state.
     - breaks the product in use
     - Sums within twice the least plus 16 errors tie. A tie left at 7 codes goes to the tied pair with
       the lowest CTLE code and then the lowest feedback code, the least boost and so the least noise,
       and sets status bit 3. Training fails only when no pair counts fewer than 64
       errors. Since release v1.1.2 the fewest errors at 7 codes win, and the lowest codes only
       among equal counts (X3).
     - Logic bench cases training_tt, training_ss_hot and training_ff_cold reach ready with cause 0 on
       the model of each corner, and training_tie_rule shows the rule on a 3 dB channel.
   * - T2
     - The recorded sweeps pick the top CTLE code at every corner, so a training stuck at the top code
       would pass every bench.
     - hides a logic fault
     - None in the circuit.
     - Logic bench case training_channels: 8, 14 and 20 dB channels on the tt model take CTLE codes 5,
       5 and 6 in the CI run of release v1.0 (commit 37896de).
   * - T3
     - The second and third LA tails sat at 0.22 and 0.24 V at ss_hot, below their saturation voltage.
     - costs margin
     - Every CML block mirrors vbn into its own wide tail unit (12/0.5 um at 50 uA, vdss 0.17 V at
       ss_hot), and the LA's internal drops are smaller.
     - Offset bench row tail_headroom at ss_hot: the worst tail (xla.xmt3) sits 17.4 mV above vdss plus
       50 mV.
   * - T4
     - demux4 had a net named eq, which ngspice reads as an operator in vector expressions.
     - tool trap
     - The net is renamed enq.
     - demux bench at ss_hot and ff_cold, and the lane bench.
   * - T5
     - Only the eye height was compared between model and transistors, so a model timing error would
       make the CDR sample off centre unnoticed.
     - model gives false verdicts
     - The lane bench prints the distance of the transistor eye centre from its sampling instant.
     - Row sample_offset holds it at 0.1 UI or less at every corner. The model's LA carries its measured
       extra delay in limiting (la_limit_delay_ps), which moved its eye centre 19 ps later at tt.
   * - T6
     - Peak distortion on the AC-coupled pulse closes every eye, because the coupling capacitor's tail
       cancels the main cursor.
     - breaks cdr_ber and eye_agreement
     - Peak distortion runs on the pulse without the coupling capacitor over 256 UI, with the change at
       512 UI printed (0.09 % of the main cursor), plus a baseline-wander term for the pattern. A
       closed eye prints a negative height and a log10 BER up to 0.
     - test_ac_coupled_first_order_channel_against_closed_form, test_closed_eye_gives_figures_not_exceptions,
       and the planted CTLE MIM fault, which takes cdr_log10_ber from -133.5 to -4.1 at ss_hot.
   * - T7
     - The data PI code was a snapshot of a dithering loop.
     - breaks T5 and sometimes prbs_corners
     - The hand-off averages the last 256 updates of the phase accumulator at 0 ppm and no sinusoidal
       jitter, takes the code nearest the mean delay of the applied codes, and refuses a drift of more
       than one code between the first and last quarter of the window.
     - tests/test_handoff.py on code traces, and the lane bench at every corner, which prints the
       code with its minimum, maximum and mean.
   * - T8
     - The CDR estimate counted only the RTL's three cycles of loop delay.
     - costs margin
     - The pi deck, as the model and lane benches run it for the PI table, times a registered PI code
       step to the first dout change, and the model adds it to the RTL's cycles.
     - The model bench prints the total loop delay at every corner, and the CDR estimate uses that
       figure. In the CI run of release v1.0 (commit 37896de) it is 33.45 ns at tt: 3 x 8 ns, the
       2.76 ns of F1 and 6.69 ns measured.
   * - T9
     - The 2 mV of input noise never passed through the CTLE's boost.
     - costs margin
     - The noise is white at the pins to 10 GHz and passes through each code's measured transfer.
     - test_white_noise_through_one_zero_one_pole_ctle matches the closed form within 2 %. The model
       bench prints the noise per code (2.32 mV at code 0 to 5.41 mV at code 6, tt, pin referred, in
       the CI run of release v1.0, commit 37896de).
   * - L1
     - The drawn CTLE has 3.0 fF of wiring capacitance from each pad to its gate across the open series
       cal switch (inp to gp, inn to gn), which the schematic lacked. With cal asserted, the live far
       end's leakage at the pins grows from 6.4 uV to 0.78 to 0.86 mV at tt and 1.29 to 1.41 mV at
       ss_hot.
     - costs margin
     - None needed. The shunt switches still hold the gates at VCM, and the trim absorbs the rest.
     - Offset bench on the extracted CTLE (rows offset_residual and offset_residual_slow, 3.26 mV worst
       of 30 samples at tt and 2.62 mV worst of 10 at ss_hot against 5 mV), which prints the leakage.
   * - L2
     - sp and sn carry about 80 fF of wiring capacitance each, which lowers the degeneration zero and
       the bandwidth.
     - none
     - None needed. The boost rises by 0.14 to 0.28 dB a code, the span from 7.40 to 7.53 dB and the
       smallest step from 1.12 to 1.16 dB at ss_hot, and the bandwidth falls by about 7 %.
     - ctle bench on the extracted CTLE (rows ctle_boost_span and ctle_monotonic), and the CTLE's own
       configuration (row boost_span at tt, ss_hot and ff_cold).
   * - F1
     - The model's loop delay started the measured path at the interpolator pins as the pi deck steps
       them, 0.1 ns after clk_word, but the routed logic drives its latest interpolator pin (te[2])
       2.76 ns after clk_word at its port at the slow Liberty corner, so the CDR estimate was
       optimistic.
     - costs margin
     - The model adds the slow corner's 2.76 ns to the loop delay at every corner.
     - OpenSTA on the flow bench's final results for the clock to pin delay, and the model bench,
       which prints the total loop delay. On the parameter sets of release v0.3 the peak phase error
       at tt grew from 95.4 to 100.9 ps with the added delay. In the CI run of release v1.0 (commit
       37896de) the total loop delay is 33.45 ns at tt (model), and cdr_ber holds at every corner
       (worst -95.7, at ff_cold).
   * - V1
     - Tail currents drifted with the corner under an exact 50 uA reference (44 uA a unit at ss_hot, 60
       at ff_cold), because three simple mirrors in a row worked at unequal drain voltages. LA stage 3
       carried 1.50 mA instead of 1.8 mA at ss_hot, a PI cell 123 uA instead of 150 uA.
     - costs margin
     - The bias follows one rule: a current that tracks 1/R of rppd, as a bandgap voltage over rppd
       gives (50 uA at tt). The bias block holds its vbn unit at the drain voltage of each block's
       input mirror with a small amplifier. Every block's local unit sits under a replica of its
       tails' switch or pair, with its gate hung from the top of that stack through a level shift:
       the CTLE (redrawn), the LA's stage tails and its feedback units on a gate line of their own,
       the offset DAC's cells and dumps, the PIs and the clock buffers. The DAC's dumps, which the
       bench sees only at CTLE code 0, are 4 um long, which holds them within -3.8 and +4.6 % at
       every CTLE code.
     - bias bench, row tail_current at every corner (3.08, 3.32 and 3.41 % at worst in the CI run at
       93edadb),
       and scratch operating points of the dumps over CTLE codes 1 to 6 (note on the offset DAC
       tails).
   * - V2
     - The published least tail headroom (17.4 mV, LA stage 3) was not the lane's least. The PI cell
       tail sat 2.7 mV and the PI shaper tail 6.4 mV above vdss + 50 mV at ss_hot, and no bench
       checked the PI or clock-buffer tails.
     - a published figure was untrue
     - Wider PI and clock-buffer tails, switches and pairs, lower LA loads and longer LA units. The
       bias bench holds every CML tail of the lane in one DC run at every PI quadrant.
     - bias bench, row tail_headroom at ss_hot over every CML tail, in the same run as tail_current.
       The 25 mV design target is met everywhere but LA stage 3 (signoff/pending).
   * - V3
     - The eye-height agreement was taken after the limiter, where halving the model's CTLE transfer
       moved the model's eye by only 11 %, inside the 20 % row.
     - the model's validation was weaker than published
     - The front-end bench compares the model's pulse response at the LA input, convolved with the
       bits sent, with the transistors' signal there, referred to the pins, at fixed codes. The lane
       bench prints the same comparison at its trained codes.
     - row linear_agreement at every corner (frontend bench), and the planted fault model_ctle_gain,
       which halves the model's CTLE transfer and took the tt figure from 0.2 to 50.1 %.
   * - V4
     - The model bench published its figures at codes of its own choosing (CTLE 6 and fb 3 at ss_hot,
       where the logic trains 5 and 0).
     - published figures described an unused operating point
     - The model bench runs the logic's bring-up on its own parameters in Icarus and evaluates every
       figure at the codes found.
     - The model and lane benches print the same ctle_code, fb_code, os_code and pi_code at every
       corner.
   * - V5
     - The bang-bang loop peaked near 3 to 5 MHz with 33.45 ns of loop delay: 0.4 UIpp at 5 MHz gave
       log10 BER -12.0 to -9.1 at ss_hot, and the specification's row named only 1 MHz.
     - costs margin
     - kp 32 in place of 64, and the gearbox's clk_125 register takes the later word straight from
       the pins, so a dout change reaches the PI pins in 2 clk_125 cycles instead of 3.
     - row jtol_ber on the model bench (0.4 UIpp at 1 to 50 MHz, four seeds) at every corner, and
       ``make jtol`` with doc/jtol.png. With the converged estimate of release v1.1.2 (X5) the
       0.5 UIpp design target stays open at every corner (signoff/pending).
   * - V6
     - The eye measurement sorted the samples by their own sign, so a bit received wrong at full swing
       left the eye open.
     - the eye rows could not see an error
     - Each UI is sorted by its aligned sent bit, so a disagreeing bit closes the eye.
     - test_one_bit_wrong_at_full_swing_closes_the_eye.
   * - V7
     - With manual mode set during TRAIN and then cleared, train waited in MOVE for an offset the CDR no
       longer received, and BIAS waited for train with no time-out, until rst_n.
     - breaks the product in use
     - train returns to idle with zero offset whenever the sequencer is not in TRAIN, and BIAS has a
       time-out with cause 10.
     - logic bench cases manual_during_training and word_clock_stopped_during_training, which both
       reach ready with cause 0 and both hang on the v1.0 RTL (sequencer note).
   * - V8
     - The calibration's signal-at-input rule (cause 4) had no case that could fail it, because the
       model's words carried no far-end signal while cal was asserted.
     - a published test covered nothing
     - The word source leaks the far end at 0.8 mV while cal is asserted, the offset bench's figure.
     - logic bench case offset_cal_signal_at_input, which expects cause 4. A mutant of offset_cal that
       never reports the cause fails it (calibration signal rule note).
   * - W1
     - V1 and V2 could not both hold at a constant current: raised to nominal at ss_hot, the tails'
       load drops grow and every tail loses 61 to 81 mV. Cascoded tails need about 0.40 V where 0.16
       to 0.26 V is there.
     - breaks a row either way
     - The 1/R rule keeps every load drop constant, and no tail is cascoded.
     - the bias bench, which prints both rows in one run a corner.
   * - W2
     - The jitter-tolerance row failed on the v1.0 loop, and neither gain nor latency alone reached
       0.5 UIpp; kp 16 loses the 200 ppm lock.
     - breaks a row that v1.1 adds
     - kp 32 with one clk_125 cycle fewer, checked against the flow's slack. The row takes the worst
       of four seeds.
     - ``make jtol`` at every corner on four seeds, and the logic bench's +-200 ppm lock cases, which
       start from a zero integral.
   * - W3
     - CI could not reach 30 minutes with the full pi deck in every PI table and the pi_cells fault
       running the full pi bench twice in a row.
     - breaks the CI gate
     - A pi deck whose demultiplexers and divider keep only their clock inputs serves the pi bench and
       the PI table, within 0.06 ps of the full deck at every code and corner on the final circuits. The tests and
       signoff/ctle.toml run beside signoff/wolim.toml.
     - ``make pi-deck-check`` (recorded in the pi bench CPU note), and .ci/run on a clean clone with
       its time recorded in the CI time note.
   * - W4
     - A transistor waveform committed for the V3 comparison would break the specification, and a
       fault on the lane bench would cost about 2 x 970 s.
     - breaks a rule or the CI gate
     - The V3 row sits on the short front-end bench, and its fault is aimed there.
     - the model_ctle_gain fault on the frontend bench.
   * - X1
     - The offset DAC's dump loop (unit, replica switch, node tb, follower, gate line over 64 dump
       cells of about 7 pF) had 6.8 degrees of phase margin at ss_hot and CTLE code 1, and a code
       step rang at 18 MHz. One more pole from the gate line's wiring would make it oscillate.
     - breaks the product in use once drawn
     - A series 70 kohm and 0.5 pF from tb to ground puts a zero below the loop's crossover at every
       number of released legs. At CTLE code 0 no leg is released, so the capacitor waits on the
       reference mirror's drain and needs no time to charge on the step to code 1. The cells' follower
       carries 3.5 pF instead of 2 pF. No capacitor goes across the dumps' follower, which stalled the
       lane's transient at ff_cold.
     - loops bench, row loop_margin at every corner over CTLE codes 1 to 6 (dumps 62.4 to 64.3
       degrees at worst in the CI run at e3f6ac0, against 7.2 to 14.2 on v1.1 in design runs), and
       row loop_settle at ss_hot (314 ns, against 674 ns on v1.1). The osdac_dump_zero fault removes
       the zero and is caught by loop_margin (7.2 degrees at ss_hot). Offset DAC tails note.
   * - X2
     - The bias block was conditionally stable. The replica drain drove both the amplifier's second
       input and its tail, so an inner positive loop latched on its own, the whole loop showed 27 to
       29 dB at -180 degrees at DC, and its margin was 26 to 33 degrees with every block on vbn. Its
       start-up was shown only with an ideal current source.
     - costs margin, start-up unproven
     - The amplifier compares the pin with a drain target from a narrow pmos under a level shift of
       rppd, which depends on no vbn device, so vbn closes one negative loop. Its Miller capacitor is
       sized for the whole vbn load, with a series resistor for a zero under the vbn pole. The datasheet states the reference's tolerance, 10 %
       either side of the rule.
     - loops bench, row loop_margin with the bias loop at 0.9, 1 and 1.1 times the rule (64.4 to 65.6
       degrees at worst in the CI run at e3f6ac0), start-up bench, row startup_tails at every corner
       (4.74 % at worst), and ``make reference-ends`` for the lane at the reference's ends (0 errors
       in 136 bits at ss_hot and ff_cold). Bias loop note, start-up note.
   * - X3
     - Training kept its tie margin at the last width, so at ff_cold on the parameter sets of commit
       8577343 CTLE 5 with fb 2 (880 errors at 7 codes) won over CTLE 6 with fb 0 (597) on its lower
       code. The model's inner eye at the pins was 123.0 mV at the code taken against 166.6 mV.
     - costs margin
     - At 7 codes the pair with the fewest errors wins, and the lowest CTLE code and then the lowest
       feedback code only among equal counts. A lone tied pair at a narrower width is always that
       pair, so the scan of the tied set is gone. tie_broken means that more than one pair was still
       within the margin at 7 codes.
     - logic bench case training_last_tie (two pairs tied at 4 codes, 0 and 12 errors, and unequal
       at 7, 48 and 24), which fails on the v1.1 rule and passes on this one; training_tie_rule on
       the new rule (38 cases, 0 failures in the CI run at 05a87a3). On the sets of tests/cases only
       ss_hot changes, from fb 2 to fb 3, where the lane carried 136 bits with 0 errors and a 1423.4 mV
       eye in the same CI run. ``make jtol`` at every corner on the bring-up's codes (commit 8d9a7a7).
       Note Training's last tie.
   * - X4
     - The gearbox's clk_125 registers take dout straight from the pins, and their hold margin
       rested on a clk_word duty that nothing measured. The flow's constraints assumed 50 %.
     - costs margin
     - The demux bench prints clk4's least and largest high time at ss_hot and ff_cold, 1.9612 and
       1.9668 ns at ss_hot, because the divider flop's output rises later than it falls. The flow
       gives clk_word the least high time as its waveform (the hold case) and adds the largest less
       the waveform's to the words' max input delay (the setup case).
     - demux bench rows demux_word_high and demux_word_late, which read the waveform and the delays
       back from the flow's constraints and fail when the divider shortens the high phase (0.2 and
       0.7 ps at ss_hot in the CI run at 05a87a3); flow rows flow_setup_slack and flow_hold_slack on
       the measured waveform (hold 0.187 and 0.076 ns at slow and fast Liberty in the same run). Note
       The word clock's duty.
   * - X5
     - The jitter-tolerance estimate was not converged at ff_cold. Four times the bits moved the worst
       estimate at 2 MHz from -21.91 to -17.09 and at 50 MHz from -20.98 to -16.14, and 23 of the 36
       points of ``make jtol`` rested on fewer than 10 sampled instants.
     - weakens a proof
     - Each tail of the phase error beyond its 0.05 quantile is a Gaussian fitted on the Q scale, and
       the eye's BER is integrated over it. The row and ``make jtol`` record 8000 updates a run. The
       fit is pessimistic, 5 to 17 decades above fits beyond the 0.001 quantile of runs of 8.2
       million bits.
     - model bench row jtol_convergence (the row's estimates at its bits and at twice as many, at
       most one decade apart, estimates under -16 counted at -16) at every corner, 0.65, 0.47 and
       0.93 decade in the CI run at 05a87a3, where jtol_ber read -12.78, -12.22 and -13.04; ``make
       jtol`` prints both estimates at each point and fails past one decade (0.80 at commit
       8d9a7a7). Note Convergence of the CDR's BER estimate.
   * - Y1
     - A capacitor at tb alone could not repair X1, because the dump loop's gain follows the released
       legs' current (1.25 uA at CTLE code 1, 7.36 uA at code 6). A bench at codes 0, 3 and 6 would
       never see code 1, where the margin is least.
     - breaks both rows of v1.1.1
     - The series zero of X1. The loops bench sweeps CTLE codes 1 to 6 wherever a loop's current
       moves with the code, and says that the dumps have no loop at code 0. Settling is judged on the
       device current.
     - loops bench at every corner over codes 1 to 6, and its step transient at ss_hot over every
       single-code step up and down.
   * - Y2
     - A start-up bench with the clocks and far end toggling would cost 10 000 to 40 000 CPU-s a corner.
     - breaks the CI gate
     - The far end and the clocks sit at their DC levels through their source impedances during the
       ramp, and the bench prints its CPU time.
     - start-up bench at every corner, 29.2 to 32.1 CPU-s a corner for three ramps in the CI run at
       e3f6ac0.
   * - Z1
     - Pin noise can pass the lock window with the far end silent, ending in cause 7, not 5; ss_hot trains
       fb code 3, above the offset bench's code 1.
     - misleads users
     - Cause table and offset texts narrowed.
     - none; documents
