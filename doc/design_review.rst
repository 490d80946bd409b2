Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan. Eleven
faults (R1 to R11) came out of the first review and four cases (S1 to S4) out of a second reading. Each
one is listed below with its failing case, its severity, the fix taken and the test or run that covers
it. Where that test belongs to a part that is not built yet, signoff/pending carries it under its own key
and the rule is written into the description of that part (see the logic description in doc/logic.rst).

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
     - The T-switch is in the CTLE. The offset bench with a live far end and the logic case with live
       data are pending (offset_bench, logic_bench).
   * - R3
     - Five to six updates between a vote and a new PI code give a dither of about three codes, which
       uses up the timing margin.
     - puts cdr_ber at risk
     - Votes, proportional update and PI decode sit in one registered clk_125 stage.
     - Pending with the logic and the model (logic_bench, model_bench).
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
     - Lane pairing runs at tt with the edge PI at c + 12 and at c + 4 (row lane_pairing). The vote check
       through the RTL phase detector is pending (logic_bench).
   * - R6
     - A silent far end gives all zeros, which the self-synchronising checker accepts, so training ties
       at zero errors and the sequencer reaches ready on a dead link.
     - breaks the product in use
     - Loss of sync on long runs or too few transitions, a polarity bit, and a bounded tie widening that
       ends with a cause code.
     - Pending (logic_bench).
   * - R7
     - Without the reference current or the quadrature clocks the lane clock stops, and a sequencer and
       register port on that clock freeze without a cause.
     - breaks the product in use
     - Registers and the watchdog run on clk_ref, with a lane-clock-alive bit.
     - Pending (logic_bench).
   * - R8
     - Phase offsets beyond +8 codes pair the edge sample with the next crossing, and the integral winds.
     - costs margin
     - The offset saturates at -8 to +7 codes and freezes the integral path.
     - Pending (logic_bench, and a hold-margin run of slicer and retime flop at +7 codes at ff_cold).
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
     - Pending (model_bench, with a unit test of a 40 mV eye and 2 mV rms noise giving Q = 10).
   * - R11
     - A fixed offset DAC cannot span 40 mV at every CTLE code and corner, and an NMOS DAC pulls the
       first stage's common mode down.
     - breaks the specification's range
     - The DAC is sized from the first stage's gm, takes its current from that stage's tail and scales
       its full scale with the CTLE code.
     - Pending (offset_bench DC check at ss_hot, model_bench range and step at every CTLE code).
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
     - Pending (logic_bench, and a ramp run of PI, clock buffer and divider).
   * - S3
     - No edge is agreed on which dout and eout change, so words may mix old and new bits behind the
       clock tree.
     - breaks prbs_typical
     - dout and eout change about 0.6 ns after clk_word falls and are captured on clk_word rising.
       The demultiplexer's load enable is itself registered on the digital clock, because a
       decoded enable changed only 100 to 300 ps before its load edge at ss_hot.
     - The demux bench and lane words. Input delays of the flow from demultiplexer runs at the slow and
       fast corners are pending (flow_bench).
   * - S4
     - Stepping the offset DAC in a margin scan also moves the edge slicers' threshold, which leaves the
       CDR without a restoring force.
     - costs margin
     - With the offset code moved, CDR votes are ignored and the phase advances at the held integral
       frequency for a short counting burst, then the trimmed code is restored and the loop relocks.
     - Pending (margin_scan, scan_bench).
