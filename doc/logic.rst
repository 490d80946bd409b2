Lane logic
==========

The lane logic turns the demultiplexer words into a 16-bit word at 125 MHz, steers the two phase
interpolators, and brings the lane up by itself after reset. It is synthesizable SystemVerilog
under rtl/, one module a file, with ``lane_logic`` at the top. Every flop has an asynchronous
reset, and the design has no latches and no initial blocks.

Two clock trees meet in it. clk_word (250 MHz) comes from the lane's own divider, and we divide it
by two to get clk_125, on which the data path runs. clk_ref (40 MHz) comes from the chip and does
not pass through the lane, so the register port and the sequencer's watchdog keep working when the
lane has no bias or no quadrature clock. Single signals cross through two-flop synchronizers, and
slowly changing buses through a synchronizer that only takes a value seen twice in a row.

Modules
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Module
     - Function
   * - gearbox
     - Divides clk_word by two into clk_125 and pairs two words into ``data[15:0]`` and
       ``edges[15:0]``, the earlier word in bits 0 to 7. The earlier word is held on the clk_word edge
       where clk_125 falls, and the clk_125 register takes it with the later word straight from the
       pins, so the data path after it has a whole period.
   * - cdr
     - Alexander votes over 16 bits, second-order bang-bang filter, phase offset ramp, lock
       detector and the interpolator decode, all in one registered clk_125 stage.
   * - prbs
     - PRBS7 and PRBS15 generator (``pattern`` port) and self-synchronising checker with a 16-bit
       error counter and a polarity bit.
   * - offset_cal
     - Sweep of the 6-bit offset code with the input isolated, counting the ones of the data slicers.
   * - train
     - Search over the 7 CTLE codes and 4 feedback codes by checker errors at a phase offset either
       side of the recovered centre.
   * - sequencer
     - Bring-up state machine on clk_125, watchdog, lane-clock watch, error and cause on clk_ref.
   * - margin_scan
     - Map of checker bursts over data phase offset and offset code, with its request, time-out and
       map readout on clk_ref.
   * - regs
     - I2C-style register target on clk_ref.
   * - synchronizer, bus_sync, reset_sync
     - Clock-domain crossings and per-domain reset release.
   * - ones_count
     - Number of ones in a vector, summed as a balanced tree.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Use
   * - clk_word, dout[7:0], eout[7:0]
     - in
     - Word clock and words from the demultiplexers. ``dout[j]`` is the j-th bit in time and
       ``eout[j]`` the edge sample between ``dout[j]`` and ``dout[j+1]``.
   * - clk_ref, rst_n
     - in
     - Chip reference clock and the asynchronous reset, active low.
   * - cal, ctle[5:0], fb[1:0], os[5:0]
     - out
     - Front-end controls. ``ctle`` is the leg enable of ``wolim.codes.ctle_bits`` (code k turns
       6 - k legs on), ``os`` is binary.
   * - sgnid, sgnqd, td[7:0]
     - out
     - Data interpolator, decoded as ``wolim.codes.pi_controls`` with ``td`` a thermometer.
   * - sgnie, sgnqe, te[7:0]
     - out
     - Edge interpolator, the same decode at code + 8.
   * - scl, sda_in, sda_oe
     - in, in, out
     - Register port. ``sda_oe`` pulls SDA low.
   * - clk_125, word[15:0], pattern[15:0]
     - out
     - Recovered word for the chip and the generator's pattern, both on clk_125.
   * - ready, error
     - out
     - Sequencer outcome on clk_ref.

Clock recovery
--------------

Each update takes the 16 data and 16 edge bits and the last data and edge bit of the previous
update. Where ``d[j]`` differs from ``d[j+1]`` there is a transition, and the edge sample votes
early when it equals ``d[j]`` and late when it equals ``d[j+1]``. The net vote is the sign of early
minus late. An early vote raises the code, because a higher code means a later clock.

The phase accumulator is 15 bits, 5 code bits above 10 fraction bits, and wraps over the 32 codes.
The frequency register is signed 20 bits in units of 2^-16 code per update. Every update adds
``vote * (kp << 2) + (freq >>> 6)`` to the phase, using the frequency before this update's vote,
and then ``vote * ki`` to the frequency, which saturates at its range. The data code is
``((phase + 512) >> 10) + applied offset`` and the edge code is the rounded phase + 8, both modulo
32. The votes, both sums and the decode are one register stage after the gearbox register, so a
change of dout reaches the interpolator pins in 2 clk_125 cycles, whichever word of the pair it
falls in. Release v1.0 formed the pair on clk_word and registered it once more on clk_125, which took
3 cycles for the earlier word. We took that stage out, because the loop's jitter tolerance near 5 MHz
needs the shorter delay together with the lower proportional gain of 32. To fit that stage into 8 ns at the slow corner, we count early and late votes
with adder trees and form the three possible phases (vote +1, 0 and -1) with their decodes beside
the vote, which then only selects one of them.

The phase offset register is saturated to -8 .. +7 codes. The applied offset then moves one code an
update toward it, also on the way back to zero, and while it is not zero the frequency register is
held. The offset moves the data clock only, so the edge samples keep the loop centred during
training.

The lock detector counts transitions and the net vote over windows of 64 updates, from the
registered vote one update late. A window is good
when it holds at least 128 transitions and the net vote lies within ±24, and two good windows in a
row set ``locked``. A window with fewer transitions sets ``no_signal``.

PRBS checker
------------

The checker predicts every bit from the received bits 7 and 6 (PRBS7) or 15 and 14 (PRBS15) before
it, after the polarity bit has been applied. It enters sync after 4 updates without a mismatch or
a long run. It leaves sync on a run of more equal bits than the pattern holds (8 for PRBS7, 16 for
PRBS15), and on a window of 16 updates with fewer than 64 transitions or more than 64 mismatches.
An all-zeros input satisfies the recursion, which is why the run and transition rules are there.
The error counter adds the mismatches of each update one update later, only while in sync, and
saturates at 65535.

Offset calibration
------------------

With ``cal`` asserted the slicers see only the chain offset, because the CTLE opens its input and
ties its gates to the common mode. We step ``os`` from 0 to 63, skip 4 updates after each step and
count the ones of the 16 data bits over the next 32 updates (512 bits). A higher code gives more
ones. The result is whichever of the two codes around the first crossing of 50 % lies nearer to
half. The sweep fails as saturated when the count is already above half at code 0 or never gets
there, and as a signal at the input when it never runs from below 10 % to above 90 %. A live far
end that leaks past the switches gives a flat count near half and trips the second rule. One sweep
takes 2304 updates (18.4 µs).

Training
--------

For each pair, in the order CTLE code then feedback code, training sets the codes, moves the data
clock to +4 codes, waits for the ramp to arrive and 64 updates more, and counts checker errors over
128 updates (2048 bits). It then does the same at -4 codes with 8 updates of settling. Every update
spent out of sync counts as 16 errors, so a pair that never syncs scores 2048 at each offset.

The pairs whose sum is at most twice the lowest sum plus 16 errors are tied (``TIE_MARGIN``), because
near the eye edge the counts scatter with the loop's dither and a small difference ranks nothing.
The logic does not keep the sums. For a sum t the rule reads ceil((t - 16) / 2) <= lowest sum, so it
keeps that 11-bit figure for each pair and the running lowest sum, and finds the same tied set. When
more than one is left, we measure the tied pairs again one code wider, up to 7 codes. At 7 codes the
pair with the fewest errors wins, and only among equal counts does the lowest CTLE code (then the
lowest feedback code) win. The logic keeps the index of the pair with the running lowest sum, and
because the pairs come in code order, a strict comparison keeps the lowest of equal counts.
``tie_broken`` is set in the status register when more than one pair was still within the margin at 7
codes, so that the counts alone chose. On an open eye several CTLE codes can count zero errors even at
7 codes, and every one of them keeps an eye wider than 7 codes either side. The lowest one has the
least boost, so it adds the least noise (the model bench of the CI run of release v1.0 puts 2.3 mV at
code 0 against 5.4 mV at code 6, pin referred, at tt) and does not over-equalize a short channel.
Where the counts at 7 codes differ, the count decides. The margin is there for the scatter near the
eye edge at the narrower widths. Release v1.1 kept it at 7 codes as well, and the review of v1.1
(finding X3) found a pair with 880 errors at 7 codes taken at ff_cold over one with 597, only
because its CTLE code was lower. A middle-of-the-set rule and an exact tie both took the top code on
the 8 dB channel once the model carried the amplifier's delay in limiting, where the counts at 7
codes ran from 239 to 2004 errors with the order changing from run to run. With the margin kept up to
6 codes, the 8 dB channel still takes CTLE code 5 (case training_channels). Training fails only when
no pair counts fewer than 64 errors at +4 and -4 codes together. Widening is cheap when few pairs tie,
and a full pass over 28 pairs takes about 9700 updates (78 µs).

Sequencer
---------

After reset the sequencer waits for the bias to settle, then runs offset calibration at CTLE code 3
and feedback code 1, acquires the CDR, waits for PRBS sync, trains, calibrates again at the trained
codes and acquires again before it asserts ``ready``. A long channel can leave code 3 without an
open eye, so while the checker finds no pattern the sequencer raises the CTLE code by one every 512
updates, up to code 6. It keeps the last good codes, so a failure
leaves the lane on the codes it had before the failing step. The CDR votes are off during
calibration, and on from acquisition onwards.

Training runs only while the sequencer is in the train state. When the sequencer leaves it early
(manual mode, a watchdog error), training drops back to idle with its phase offset at 0 at once,
because the CDR no longer takes that offset and a training left waiting for it would hold the next
bring-up in bias.

The watchdog on clk_ref restarts its count whenever the state changes. A state that outlasts its
time-out ends in the error state with the cause below, and the cause stays readable over the port
even if clk_125 has stopped. The lane clock counts as alive while a divided clk_125 toggles within
every 16 clk_ref cycles. After the bias wait, a dead lane clock ends in cause 1 from any state but
manual.

.. list-table::
   :header-rows: 1
   :widths: 8 14 40 20 18

   * - State
     - Name
     - Leaves when
     - Time-out (clk_ref cycles)
     - Cause on time-out
   * - 0
     - bias
     - 200 clk_ref cycles after reset, with the lane clock alive and no calibration or training
       running
     - 2048 (51.2 µs)
     - 10, or 1 for a dead lane clock
   * - 1
     - cal
     - the sweep ends
     - 2048 (51.2 µs)
     - 2
   * - 2
     - acquire
     - ``locked``
     - 4096 (102.4 µs)
     - 5 or 6
   * - 3
     - sync
     - the checker is in sync
     - 1024 (25.6 µs)
     - 7
   * - 4
     - train
     - training ends
     - 32768 (819 µs)
     - 8
   * - 5
     - recal
     - the sweep ends
     - 2048
     - 2
   * - 6
     - reacquire
     - ``locked``
     - 4096
     - 5 or 6
   * - 7
     - ready
     - never
     - none
     -
   * - 8
     - error
     - never
     - none
     -
   * - 9
     - manual
     - the manual bit is cleared, then bias
     - none
     -

.. list-table::
   :header-rows: 1
   :widths: 8 22 70

   * - Cause
     - Name
     - Meaning
   * - 0
     - none
     - No error.
   * - 1
     - no_clock
     - The lane clock stopped or never started.
   * - 2
     - cal_timeout
     - A calibration sweep did not end in time.
   * - 3
     - offset_range
     - The calibration saturated and some code counted below 10 % or above 90 % ones, so the offset
       lies beyond the DAC's range.
   * - 4
     - cal_signal
     - The calibration failed and no code counted below 10 % or above 90 %, so a signal reaches
       the slicers with ``cal`` asserted.
   * - 5
     - no_signal
     - Acquisition timed out and the last lock window saw too few transitions (a silent far end,
       when little noise reaches the slicers).
   * - 6
     - no_lock
     - Acquisition timed out with transitions present.
   * - 7
     - no_sync
     - The checker found no pattern in time. A silent far end also ends here when noise at the pins
       passes the lock window.
   * - 8
     - train_timeout
     - Training did not end in time.
   * - 9
     - train_fail
     - Every pair failed.
   * - 10
     - bias_timeout
     - The sequencer stayed in bias, with the lane clock alive, because a calibration or training
       did not stop.

Manual mode (control bit 0) stops the sequence, puts the codes from the code registers on the pins
and runs the CDR. Clearing the bit restarts the sequence from bias. Entering manual mode also clears
a watchdog error.

Margin scan
-----------

The margin scan maps the eye that the data slicers see while the far end sends the checker's pattern
(PRBS7 or PRBS15). It visits 16 data phase offsets (-8 to +7 codes, one UI) against 15 offset codes
4 codes apart and centred on the trimmed code (about ±60 mV at the pins at tt), 240 points in all. A
point passes when the checker stays in sync and counts no mismatch over a burst of 64 updates (1024
bits), so the edge of the open region is a BER contour near 1e-3.

A write of 1 to bit 0 of scan_control starts a scan when the sequencer is ready or in manual mode.
The scan takes the offset code at the pins as the trimmed code and works column by column from -8
codes, and within a column from the lowest offset code up. Each point goes through four steps:

1. The CDR votes are switched off, the offset code is set and the applied phase offset moves to the
   column's value through the CDR's ramp, one code an update.
2. Once the ramp has arrived, 6 updates pass so that every word the checker sees was taken at the
   point.
3. The burst is counted.
4. The trimmed code comes back and the offset ramps back to 0. 6 updates later the votes are on
   again, and the loop relocks for 16 updates before the next point.

A scan takes about 26 000 updates (210 µs). It ends with the phase offset at 0, the trimmed code on
the pins and the loop running as before, and scan_status then reads done. To read the map, write 0
to map_pointer and read 30 bytes from map_data in one burst. Point i of the visiting order, with i
= 15 × column + row, column 0 at -8 codes and row 0 at the trimmed code less 28, is bit i mod 8 of
byte i div 8. The map holds a whole scan only after a scan that ended with cause 0. A row whose code
would fall outside 0 to 63 is not measured, reads as failing and sets the clipped bit, which happens
only for a trimmed code below 28 or above 35.

While a point is applied, the CDR votes are ignored and the phase advances at the frequency
register's held value, which still follows a frequency offset. The offset DAC sits on the
amplifier's first stage, so a moved offset code shifts the edge slicers' threshold as much as the
data slicers', and the edge samples no longer balance at the crossing. A data clock moved toward the
eye's edge also spoils the votes, because each vote compares the edge sample with the data bits on
either side of it. Points at the trimmed code are therefore measured with the votes off as well.
The votes stay off for at most about 95 updates (0.76 µs) a point.

A write to any register during a scan aborts it, and the write itself is stored. The trimmed code
comes back at once, the offset ramps back to 0, the votes come back 6 updates after it has arrived,
and the scan ends with cause 2. The other causes below end a scan in the same way, except that with
the lane clock stopped nothing on clk_125 moves. The clk_ref side then ends the request as soon as the
lane clock no longer counts as alive, and the cause reads over the port, but the map cannot be read
until the lane clock runs again. A start while the lane clock is dead ends at once with cause 1.

.. list-table::
   :header-rows: 1
   :widths: 8 16 76

   * - Cause
     - Name
     - Meaning
   * - 0
     - none
     - The scan visited every point.
   * - 1
     - no_clock
     - The lane clock stopped or was not running at the start.
   * - 2
     - aborted
     - A register write came during the scan.
   * - 3
     - not_ready
     - The sequencer was neither ready nor in manual mode at the start, or left that state.
   * - 4
     - timeout
     - The scan did not end within 16384 clk_ref cycles (410 µs).

Registers
---------

The target answers at 7-bit address 0x2A. A write transaction carries the register pointer and at
most one data byte, and the byte is stored at the STOP. A START or STOP inside a byte, a second data
byte or another address leaves every register as it was. A read returns consecutive registers from
the pointer, except that a burst read from map_data stays at that address. SCL must stay at least 4
clk_ref cycles in each level.

.. list-table::
   :header-rows: 1
   :widths: 10 18 8 10 54

   * - Address
     - Name
     - Access
     - Reset
     - Content
   * - 0x00
     - control
     - rw
     - 0
     - bit 0 manual mode
   * - 0x01
     - prbs
     - rw
     - 0
     - bit 0 PRBS15 (else PRBS7), bit 1 inverted polarity
   * - 0x02
     - ctle
     - rw
     - 3
     - write: manual CTLE code (values above 6 are stored as 6); read: code at the pins
   * - 0x03
     - fb
     - rw
     - 1
     - write: manual feedback code; read: code at the pins
   * - 0x04
     - os
     - rw
     - 32
     - write: manual offset code; read: code at the pins
   * - 0x05
     - kp
     - rw
     - 32
     - proportional gain, 2^-8 code a vote
   * - 0x06
     - ki
     - rw
     - 2
     - integral gain, 2^-16 code per update a vote
   * - 0x07
     - phase_offset
     - rw
     - 0
     - data phase offset in codes, two's complement, saturated to -8 .. +7 where it is applied
   * - 0x08
     - status
     - ro
     - 0
     - bit 0 ready, 1 error, 2 lane clock alive, 3 tie broken, 4 CDR locked, 5 checker in sync
   * - 0x09
     - cause
     - ro
     - 0
     - cause code
   * - 0x0A
     - state
     - ro
     - 0
     - sequencer state
   * - 0x0B
     - errors_low
     - ro
     - 0
     - checker errors, bits 7:0; reading it latches bits 15:8, writing it clears the counter
   * - 0x0C
     - errors_high
     - ro
     - 0
     - checker errors, bits 15:8 as latched
   * - 0x0D
     - applied_offset
     - ro
     - 0
     - applied phase offset, two's complement
   * - 0x0E
     - data_code
     - ro
     - 0
     - data interpolator code
   * - 0x0F
     - train_width
     - ro
     - 4
     - widest offset the last training used
   * - 0x10
     - scan_control
     - wo
     - 0
     - writing 1 to bit 0 starts a margin scan; reads 0
   * - 0x11
     - scan_status
     - ro
     - 0
     - bit 0 busy, 1 done, 2 clipped
   * - 0x12
     - scan_cause
     - ro
     - 0
     - cause code of the last scan
   * - 0x13
     - scan_trim
     - ro
     - 32
     - offset code the last scan was centred on
   * - 0x14
     - map_pointer
     - rw
     - 0
     - map byte that map_data returns, 0 to 29
   * - 0x15
     - map_data
     - ro
     - 0
     - map byte at map_pointer; every byte read advances map_pointer

Word timing
-----------

The demultiplexers change dout and eout about 0.6 ns after clk_word falls, and the gearbox captures
them on clk_word rising, about 1.4 ns later. The flow takes its input delays for these ports from
demultiplexer runs at the slow and fast corners, not from a guess. The same runs give clk_word's
waveform, because the divider holds clk_word high for about 1.96 ns of its 4 ns, not for half.

Testbench
---------

The logic bench (``python3 -m wolim.benches.logic``, bench logic) runs the cocotb cases of
tests/logic on Icarus through a small wrapper, tests/logic/lane_bench.sv, which takes both words of
the next clk_125 cycle from the harness at once. The harness (wolim/logic_harness.py) reads the
pins after every clk_125 edge, turns them back into codes with ``wolim.codes`` and asks
``wolim.model.words.WordSource`` for the next 16 bits with the lane's pairing, so the loops close
around the model. The parameters come from tests/cases/params_<corner>.json, or from the synthetic
set tests/cases/params_synthetic.json where a corner has none yet. Every case is bounded by counts
of updates. The bench prints ``logic.cases`` and ``logic.failures`` (failed checks) and names each
failing case.

With ``cal`` asserted the words still carry a little of the far end, because WordSource adds the
live signal scaled to a peak of 0.8 mV at the pins (``cal_leak_mv``). That is the leakage through the
open cal switches that the offset bench measures at tt on the extracted CTLE. The case
offset_cal_signal_at_input raises the leak in steps of 1.25 until every offset code reads between 10
and 90 % ones on the model (55.5 mV on the tt model), checks that the sweep then crosses half well
inside the codes, and expects cause 4. The cases manual_during_training and
word_clock_stopped_during_training leave training halfway, the first by manual mode set and cleared,
the second by stopping clk_word until the watchdog reads cause 1 and then setting and clearing manual
mode, and both expect a fresh bring-up to ready with cause 0.

The case training_last_tie needs error counts that the model would give only by chance, so it wraps
WordSource in ``ScriptedErrors``. While the data clock stands off centre, that source flips data bits
at a rate chosen for each CTLE code, feedback code and offset, always a bit inside a run of three, so
that no run grows past the checker's limit and the two votes at the new transitions cancel. Each
flip costs three checker mismatches. CTLE 3 with fb 1 and CTLE 5 with fb 1 count 0 and 12 errors at 4
codes and 48 and 24 at 7, and every other pair counts hundreds off centre. Both pairs stay within the
margin to the end, and the case expects CTLE 5 with fb 1 and the tie-broken bit. The lane runs the
normal bring-up throughout, and calibration, acquisition and sync see the model's words unchanged.

The ±200 ppm lock cases start from the reset gains with the frequency register at 0 and check that
it is 0. That is the hardest start, because until the integral has caught up, the proportional path
alone follows the offset and the jitter, and at the gain of 32 it can step the phase by at most
0.125 code an update against the 0.051 that 200 ppm needs.

``wolim.logic.bring_up(params, folder, seed=1, loss_db=None)`` runs one bring-up at 0 ppm without
jitter for other benches and returns the codes, the last 512 phase updates after ready and the
training table. ``make training-plot`` draws that table at tt into doc/training_tt.png.

The cases of tests/logic/cases_scan.py run the margin scan in manual mode on the tt model (CTLE code
5, feedback code 1). One scans the whole map and checks that no vote reached the loop while a point
was applied, that the map is open in the middle and closed at the edges (at most a third of the rows
pass at -8 or at +7 codes), and that the trimmed code and offset 0 are back at the end. The other
two stop the lane clock during a scan and cut a scan short with a write while a point stands at -8
codes and a moved offset code.

Two design runs of the whole bench on release v1.1, one case module at a time (``JOBS`` set to 1),
gave the figures below, the second after the harness stopped building per-bit code arrays, which
leaves every bit the same. The machine was shared with other simulations at a load of 5 to 15 on 8
cores, which slows every case. On the same machine, case training_tt took 72 CPU-s on the RTL and
cases of release v1.0 (301 µs simulated) and 66 to 75 CPU-s on those of v1.1 (290 µs simulated), so
most of the rise over the 446 CPU-s of the v1.0 CI run comes from the load, and 155 to 183 CPU-s
from the three new cases.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - cases, failed checks
     - 37, 0
   * - codes trained at the nominal channel (CTLE, feedback), tt, ss_hot, ff_cold models
     - 6 and 1, 5 and 0, 6 and 0
   * - CTLE code trained at 8, 14 and 20 dB, tt model
     - 5, 6, 6
   * - dout change to a new PI code
     - 2 clk_125 cycles
   * - integral at +200 and -200 ppm with 0.4 UIpp of 1 MHz jitter
     - -0.0506 and 0.0515 code an update, against ±0.0512
   * - leak that keeps every code within 10 to 90 % ones, tt model
     - 55.5 mV
   * - CPU time, whole bench
     - 994 s and 1099 s
   * - CPU time, training module (5 cases) and the cases leaving training (2 cases)
     - 466 and 142 s, then 513 and 164 s

With the fewest errors deciding at 7 codes, one run of the whole bench with two case modules side by
side (``signoff sim signoff/wolim.toml logic --out build/sim-logic``, on a machine shared with other
simulations) gave the figures below. The bring-up of ``wolim.bring_up.codes_on`` on the present
parameter sets, run on both rules, trains differently only at ss_hot. CTLE 6 with fb 2 (812 errors at
7 codes) and with fb 3 (461) are both within the margin there, and fb 3 now wins over fb 2.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - cases, failed checks
     - 38, 0
   * - codes trained at the nominal channel (CTLE, feedback), tt, ss_hot, ff_cold models
     - 5 and 2, 6 and 3, 6 and 0
   * - CTLE code trained at 8, 14 and 20 dB, tt model
     - 5, 6, 6
   * - CPU time, whole bench
     - 577 s (846 s in the CI run at 05a87a3, benches side by side on 8 cores)

Scan bench
----------

The scan bench (``python3 -m wolim.benches.scan``, bench scan) measures the blocks at its corner as
the model bench does, brings the RTL up in Icarus on WordSource words of that model (0 ppm, no SJ,
seed 1) and runs one scan. ``wolim.logic.margin_scan`` does the Icarus part and ``wolim.margin``
the rest. The scan's width is the number of passing phase offsets on the trimmed row, in PI codes,
and its height the number of passing rows at offset 0 times 4, in offset DAC codes.

The model's width is taken at the scan's own criterion. With the votes off, the data code stays
where the loop left it for the whole burst, so the chance of a clean burst at a point is exp(-1024
BER) averaged over the code histogram of the model's loop (``wolim.model.cdr.simulate`` on the same
codes at 0 ppm). The BER is the statistical eye at that code's sampling phase with the point's
threshold offset, taken over the lane's PRBS7 in place of random data, because near its edge a
random-data eye closes on patterns that the checker never sees. On the tt model at CTLE code 6 and
feedback code 1, one code inside the eye's edge, PRBS7 gives 8e-5 and random data 4e-3. A point that
is clean half of the time at a single code lies on the contour at a BER of 0.69/1024, near 1/bits.
The model's width is the number of passing offsets that the scan can expect, the sum of these
chances along the trimmed row, and its height likewise. The scan takes each point once, at whatever
code the relock left, so points near the edge pass by chance and the scan's width scatters by about
one code (0.87 codes rms at tt) around the model's. Row scan_agreement holds the difference to 2
codes at tt.

In the CI run of release v1.0 (commit 37896de), ``signoff sim signoff/wolim.toml scan --corner tt``
(blocks from the schematic, the CTLE from its extracted layout) gave these figures:

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - tt
     - Note
   * - codes from the bring-up (CTLE, fb, trimmed offset)
     - 6, 1, 31
     -
   * - width_codes, model_width_codes
     - 13, 14.00
     - the model's expected count of clean offsets on the trimmed row
   * - width_error_codes
     - 1.00
     - row scan_agreement, at most 2
   * - random_data_width_codes
     - 14.00
     - the model's width on random data, for comparison
   * - height_codes, model_height_codes
     - 60, 60
     - every row passes at offset 0, so the DAC's span limits both
   * - scan_updates, bring_up_updates
     - 26 221, 37 633
     -
   * - CPU seconds: blocks, RTL, model
     - 364, 65, 3
     -

``make scan-plot`` (``wolim.plots_scan``) runs the same RTL scan on tests/cases/params_tt.json and
draws its map over the model's contour of a clean burst half of the time into doc/margin_scan_tt.png.

.. image:: margin_scan_tt.png
