Lane logic
==========

The logic is not built yet. This page holds the rules that its modules must follow, so that the
design review's cases are in place when the RTL is written. Each module is listed in signoff/pending.

The logic runs on clk_word (250 MHz) for the 8:16 gearbox and on clk_125 for the data path. The
register target and the sequencer's watchdog run on clk_ref, a 40 MHz clock from the chip, so that a
lane without its reference current or quadrature clocks still reports a cause code.

Word timing
-----------

The demultiplexers change dout and eout about 0.6 ns after clk_word falls (the load edge is the
clkd falling edge that follows, plus the output register's delay), and the gearbox captures them on
clk_word rising, about 1.4 ns later. In each word dout[0] is the earliest bit and eout[j] is the edge sample between
dout[j] and dout[j+1]. eout[7] lies between dout[7] and the next word's dout[0]. The flow takes its
input delays for these ports from demultiplexer runs at the slow and fast corners, not from a guess.

Rules per module
----------------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Rule
   * - cdr
     - Votes, the proportional update and the PI decode are one registered clk_125 stage after the
       gearbox, so a dout change reaches a new PI code within three clk_125 cycles. The phase offset for
       training and scans moves the data code only, saturates at -8 to +7 codes whatever is written, and
       freezes the integral path while it is not zero. A change of the applied offset ramps by one code
       per clk_125 update, also on the return to zero, because a jump of eight codes moves the data clock
       by 250 ps at once and can put a runt pulse on the clock that runs the logic. Errors are counted
       only after the ramp has arrived.
   * - prbs
     - The checker declares loss of sync on a run longer than its pattern allows (7 for PRBS7, 15 for
       PRBS15) or on too few transitions, because an all-zeros input satisfies its recursion. A polarity
       bit inverts the data.
   * - offset_cal
     - With cal asserted, the search counts the ones of both data slicers over the 6-bit offset code. It
       reports failure when the code saturates, and a signal at the input when the ones fraction does
       not run from below 10 % to above 90 % over the codes.
   * - train
     - For each CTLE code and feedback code it counts checker errors at phase offsets of +4 and -4
       codes and keeps the pair with the fewest. Ties widen the offset one code at a time up to 7 codes,
       and a tie left then ends with a cause code.
   * - sequencer
     - Every wait has a time-out on clk_ref that ends in an error state with a cause code and keeps the
       last good codes.
   * - margin_scan
     - While the offset code is moved away from its trimmed value, CDR votes are ignored and the phase
       advances at the held integral frequency for a short counting burst. The trimmed code is then
       restored and the loop relocks before the next burst, because a moved threshold shifts rising and
       falling crossings in opposite directions and leaves the loop without a restoring force.
   * - regs
     - An I2C-style target on clk_ref with a lane-clock-alive bit.
