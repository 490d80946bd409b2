Wolim receive lane datasheet
============================

Wolim is a 2 Gb/s NRZ receive lane on IHP SG13G2 1.2 V CMOS for detector front-end link chips. It
takes the signal of an optical receiver module whose ROSA has a TIA and no limiting amplifier, after
a lossy board channel, recovers clock and data, and hands a 16-bit word to the chip at 125 MHz. It
brings itself up after reset and can test its own link with a PRBS7 or PRBS15 checker.

The IP has two parts. ``rx_lane`` is the analog macro, every block of it in transistors
(circuits/rx_lane.spice and its leaf blocks), and ``lane_logic`` is synthesizable SystemVerilog
(rtl/, top ``lane_logic``). On the chip the two are placed side by side, and their control and word
ports are connected by name, as the pin table shows.

The front end is a limiting one. A source-degenerated CTLE sets its boost with an rppd resistor, six
NMOS switch legs (seven thermometer codes) and a MIM capacitor, behind a 100 ohm rppd termination
and PMOS switches that isolate the input for offset calibration. A three-stage CML limiting
amplifier (LA) follows, whose 2-bit active-feedback code trades gain for bandwidth, and a 6-bit
offset DAC acts on its first stage. Four half-rate StrongARM slicers take data and edge samples on
clocks from two identical CML phase interpolators (PI), which are fed quadrature 1 GHz clocks and
have 32 codes a period. The edge PI runs at the data code plus 8. Four 1:4 demultiplexers and a
divider hand 8 data and 8 edge bits to the logic at 250 MHz.

The logic pairs two words into 16 bits at 125 MHz and runs a second-order bang-bang CDR on them. It
calibrates the offset with the input isolated, trains the CTLE and feedback codes by checker errors
at a phase offset either side of the recovered centre, and watches every step with time-outs. The
CTLE is drawn and every figure of a bench that holds the CTLE comes from its extracted netlist. The
other blocks are simulated from their schematics with estimated wire loads.

Block diagram
-------------

::

                         rx_lane (vdd 1.2 V)
  padp, padn --> rx_pad x2 --> ctle ----------> la, 3 stages --> slicer x4 ----------> demux4 x4 --> dout[7:0]
  (100 nF on     200 fF/pin   100 ohm, cal      fb 2 bits        dat0 dat1 edg0 edg1    retime, 1:4   eout[7:0]
   the board)                 7 codes           ^ osdac 6 bits                          div4     --> clk_word
  ip, in, qp, qn --> pi (data, code c)     --> clkbuf --> clkd, clkdb --> dat0, dat1
  1 GHz I and Q  \-> pi (edge, code c + 8) --> clkbuf --> clke, clkeb --> edg0, edg1
                  \  pi (data)             --> clkbuf --> dclk, dclkb --> retime, demux4, div4
  iref, 50 uA at tt --> bias --> vbn to every CML tail

                         lane_logic
  clk_word, dout, eout --> gearbox, 16 bits on clk_125 --> CDR, PRBS checker, offset calibration, training
  sequencer and CDR --> cal, ctle[5:0], fb[1:0], os[5:0], data and edge PI controls --> rx_lane
  chip side: clk_ref (40 MHz), rst_n, scl, sda_in, sda_oe, clk_125, word[15:0], pattern[15:0], ready, error

Operation
---------

After ``rst_n`` is released the sequencer waits for the bias to settle and then runs without help
from the chip: offset calibration at CTLE code 3 and feedback code 1, CDR acquisition, PRBS sync,
training of the CTLE and feedback codes, a second calibration at the trained codes and a second
acquisition. It then asserts ``ready``, and ``word[15:0]`` carries the recovered bits on ``clk_125``
with bit 0 the earliest. A step that outlasts its time-out asserts ``error`` and leaves a cause code
in the register block, and the lane keeps the last good codes. The far end must send PRBS7 (or
PRBS15 with register 0x01 set) during bring-up, because training counts checker errors. Manual mode
puts the codes of the register block on the pins instead. The states, time-outs and causes are in the
Lane logic description (sections Sequencer and Registers).

Pins
----

rx_lane
~~~~~~~

Control inputs take CMOS levels (0 or vdd), and every one of them is driven by ``lane_logic``. The
PI controls change on clk_125 as the CDR moves, and the front-end controls only between steps of the
bring-up.

.. list-table::
   :header-rows: 1
   :widths: 22 8 22 48

   * - Pin
     - Dir
     - Connects to
     - Function
   * - padp, padn
     - in
     - board channel, through 100 nF coupling capacitors
     - Differential data input. 100 ohm differential termination to an internal common mode of
       0.8 vdd, and about 200 fF to vss a pin (pad metal and ESD diodes).
   * - ip, in, qp, qn
     - in
     - chip's quadrature clock source
     - 1 GHz I and Q clocks, differential, Q a quarter period after I (see the operating conditions).
   * - iref
     - in
     - reference current, 50 uA at tt, tracking 1/R of rppd
     - Sunk to vss by the bias block's reference unit, whose gate (vbn) sets every CML tail.
   * - vdd, vss
     - supply
     -
     - 1.2 V supply and ground.
   * - cal
     - in
     - lane_logic ``cal``
     - High isolates the CTLE input and ties its gates to the common mode, for offset calibration.
   * - ctle0 to ctle5
     - in
     - lane_logic ``ctle[5:0]``
     - CTLE leg enables. Code k turns 6 - k legs on, so the boost rises with the code.
   * - fb0, fb1
     - in
     - lane_logic ``fb[1:0]``
     - LA active-feedback code, binary.
   * - os0 to os5
     - in
     - lane_logic ``os[5:0]``
     - Offset DAC code, binary. Code 32 is the centre, and a higher code gives more ones.
   * - sgnid, sgnqd, td0 to td7
     - in
     - lane_logic ``sgnid``, ``sgnqd``, ``td[7:0]``
     - Data PI control, I and Q signs and a thermometer of the cells on Q.
   * - sgnie, sgnqe, te0 to te7
     - in
     - lane_logic ``sgnie``, ``sgnqe``, ``te[7:0]``
     - Edge PI control, the same decode at the data code plus 8.
   * - dout0 to dout7
     - out
     - lane_logic ``dout[7:0]``
     - Data bits, ``dout[j]`` the j-th in time.
   * - eout0 to eout7
     - out
     - lane_logic ``eout[7:0]``
     - Edge samples, ``eout[j]`` between ``dout[j]`` and ``dout[j+1]``.
   * - clk_word
     - out
     - lane_logic ``clk_word``
     - 250 MHz word clock from the divider. dout and eout change about 0.6 ns after it falls.

lane_logic, chip side
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 22 10 68

   * - Port
     - Dir
     - Function
   * - clk_ref
     - in
     - 40 MHz reference clock from the chip. It runs the register port and the sequencer's watchdog,
       which keep working when the lane has no bias or no quadrature clock.
   * - rst_n
     - in
     - Asynchronous reset, active low.
   * - scl, sda_in, sda_oe
     - in, in, out
     - I2C-style register port. ``sda_oe`` pulls SDA low.
   * - clk_125
     - out
     - 125 MHz word clock, clk_word divided by two.
   * - word[15:0]
     - out
     - Recovered bits on clk_125, bit 0 the earliest.
   * - pattern[15:0]
     - out
     - PRBS generator output on clk_125.
   * - ready, error
     - out
     - Outcome of the bring-up, on clk_ref.

Registers
---------

The register target answers at 7-bit address 0x2A. A write transaction carries the register
pointer and at most one data byte, and the byte is stored at the STOP. A START or STOP inside a
byte, a second data byte or another address leaves every register as it was. A read returns
consecutive registers from the pointer, except that a burst read from map_data stays at that
address. SCL must stay at least 4 clk_ref cycles in each level.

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

Operating conditions
--------------------

The benches drive the lane under the conditions below. The channel is the project's own model of a
board, and no compliance with a standard is claimed.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Condition
     - Value
   * - Supply, vdd
     - 1.14 to 1.26 V (1.2 V ± 5 %)
   * - Temperature
     - -20 to 85 C
   * - Corners
     - tt (1.2 V, 27 C), ss_hot (ss devices, 1.14 V, 85 C, wcs resistors, capacitors and HBT) and
       ff_cold (ff devices, 1.26 V, -20 C, bcs)
   * - Data rate
     - 2 Gb/s NRZ, UI 500 ps
   * - Frequency offset, far end to quadrature clock
     - up to ±200 ppm (model estimate and logic bench, RTL on model words)
   * - Far end
     - 50 ohm a side, 400 mVppd into a matched load, 80 ps edges (0 to 100 %), PRBS7 in the transistor
       runs
   * - Channel
     - RLGC model with skin and dielectric loss: 2 cm module edge connector, 2 m thin coax, 72 cm FR4
       trace, 100 nF coupling capacitors at the receiver, 14.30 dB at 1 GHz between 50 ohm ports
   * - Pad and ESD capacitance
     - 200 fF a pin
   * - Reference current
     - 0.6 V over 2 by 92.6 um of the PDK's rppd into iref: 50.0 uA at tt, 45.0 uA at ss_hot and
       55.9 uA at ff_cold
   * - Quadrature clock
     - 1 GHz, I and Q differential with Q 250 ps after I, 400 mVppd (200 mV a line) around 0.9 V,
       100 ps edges (20 to 80 %), 100 ohm source a line
   * - clk_ref
     - 40 MHz

The lane expects the chip's reference to track 1/R of rppd, as a bandgap voltage over an rppd
resistor gives. Every CML load drop in the lane is a tail current through an rppd load, so with this
rule the drops are the same at every corner. A constant current would raise them by about 10 % at
ss_hot and take the tails closer to triode. The benches model the chip's reference as 0.6 V over
2 by 92.6 um of rppd, copied into iref. The pin sinks the current at 0.48 V (ss_hot), 0.57 V (tt) and
0.66 V (ff_cold). The bias block holds its reference unit at the drain voltage that each block's own
input mirror sees, and every block mirrors vbn into its tails.

The chip chooses the reference, not the lane. The lane is specified for a reference within 10 % either
side of the rule, and the loops and start-up benches run the bias block at both ends of that span
(``make reference-ends`` runs the lane itself there, outside CI).

.. figure:: channel_loss.png

   Insertion loss of the channel between 50 ohm ports, pads excluded, from the channel model and
   from its netlist in an ngspice AC run (``make plots``, ``python3 -m wolim.plots_channel``). The
   channel bench of the CI run at commit 05a87a3 measured 14.30 dB at 1 GHz on the
   netlist.

The transistor lane was run on the 14 dB channel only. On the tt model the logic also brings the
lane up on channels scaled to 8 and 20 dB (logic bench).

Electrical characteristics
--------------------------

Every figure in this section comes from the CI run at commit 05a87a3 (version 1.1.2, ``.ci/run`` on a
clean clone) unless its row or caption names another run. The Bench column names the bench
(``signoff sim signoff/wolim.toml BENCH --corner CORNER`` repeats one run), and the View column says
what was simulated. "Extracted CTLE" means the CTLE's extraction from its layout (capacitance only,
parallel fingers merged) with every other block from its schematic. Limits are the specification's unless
marked as a project row.

Link on transistors
~~~~~~~~~~~~~~~~~~~

The lane bench measures the blocks at its corner, runs the logic's bring-up on the model built from
those measurements, and then simulates the whole transistor lane carrying PRBS7 through the channel
on the codes that the logic found. A run of 136 bits shows that the lane carries data at the
corner. It proves no low error rate, and ngspice adds no device noise in a transient.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 16 12 8

   * - Characteristic
     - Value
     - Corner
     - Limit
     - View
     - Bench
   * - PRBS7 bit errors, bits compared
     - 0 of 136, 0 of 136, 0 of 136
     - tt, ss_hot, ff_cold
     - 0 errors in at least 127 bits
     - extracted CTLE
     - lane
   * - Eye height at the LA output, differential
     - 1427.4, 1423.4, 1413.5 mV
     - tt, ss_hot, ff_cold
     - at least 200 mV at ss_hot
     - extracted CTLE
     - lane
   * - Eye width at the LA output
     - 0.881, 0.897, 0.887 UI
     - tt, ss_hot, ff_cold
     - at least 0.55 UI at ss_hot
     - extracted CTLE
     - lane
   * - Eye height at the LA output, model
     - 1449.8, 1444.0, 1458.5 mV
     - tt, ss_hot, ff_cold
     -
     - model
     - lane
   * - Model against transistors, eye height
     - 1.6, 1.4, 3.2 %
     - tt, ss_hot, ff_cold
     - at most 20 %
     - model and extracted CTLE
     - lane
   * - Eye centre from the data sampling instant
     - 0.012, 0.011, 0.016 UI
     - tt, ss_hot, ff_cold
     - at most 0.1 UI (project row)
     - extracted CTLE
     - lane
   * - Edge samples paired with the wrong data bit, edge PI at c + 12 and at c + 4
     - 0 of 23 and 0 of 20, 0 of 24 and 0 of 21, 0 of 23 and 0 of 19 transitions
     - tt, ss_hot, ff_cold
     - 0 at tt (project row)
     - extracted CTLE
     - lane
   * - Energy per bit, clock buffers, PIs, demultiplexers and reference current included
     - 9.23, 7.85, 10.94 pJ/bit (18.5, 15.7, 21.9 mW at 2 Gb/s)
     - tt, ss_hot, ff_cold
     - at most 24 pJ/bit at tt (stretch goal 14)
     - extracted CTLE
     - lane
   * - Codes found by the logic on the model (CTLE, feedback, offset, data PI), the same in the
       model bench at each corner
     - 5, 2, 31, 19; 6, 3, 31, 15; 6, 0, 31, 5
     - tt, ss_hot, ff_cold
     -
     - RTL on model words
     - lane, model
   * - CDR phase over the last 256 updates of the bring-up, mean (least, greatest)
     - 19.11 (18.35, 19.72), 14.44 (14.25, 14.75), 5.28 (4.49, 5.75) codes
     - tt, ss_hot, ff_cold
     -
     - RTL on model words
     - lane

The lane feeds each block through a zero-volt source of its own in rx_lane, so the lane bench
prints the supply current of every block. Each is averaged over the window of the energy per bit,
from one word before the first compared word to the last. The blocks' sum falls short of the supply
current by the reference's own current, which the bench's source draws from vdd and hands to the
iref pin. Nothing else is left over.

.. list-table:: Supply current by block, lane bench, extracted CTLE, CI run at 05a87a3
   :header-rows: 1
   :widths: 46 18 18 18

   * - Block
     - tt
     - ss_hot
     - ff_cold
   * - CTLE
     - 2.164 mA
     - 1.926 mA
     - 2.451 mA
   * - Limiting amplifier with its feedback units
     - 5.599 mA
     - 5.052 mA
     - 6.251 mA
   * - Offset DAC
     - 0.051 mA
     - 0.046 mA
     - 0.057 mA
   * - Slicers, four together
     - 0.207 mA
     - 0.187 mA
     - 0.225 mA
   * - Data PI
     - 2.189 mA
     - 1.955 mA
     - 2.474 mA
   * - Edge PI
     - 2.188 mA
     - 1.955 mA
     - 2.473 mA
   * - Data clock buffer
     - 0.744 mA
     - 0.652 mA
     - 0.872 mA
   * - Edge clock buffer
     - 0.745 mA
     - 0.648 mA
     - 0.862 mA
   * - Digital clock buffer
     - 0.724 mA
     - 0.635 mA
     - 0.850 mA
   * - Demultiplexers, four together
     - 0.619 mA
     - 0.583 mA
     - 0.671 mA
   * - Divider
     - 0.049 mA
     - 0.045 mA
     - 0.053 mA
   * - Bias block
     - 0.060 mA
     - 0.047 mA
     - 0.076 mA
   * - Pads
     - 0.000 mA
     - 0.000 mA
     - 0.000 mA
   * - Sum of the blocks
     - 15.338 mA
     - 13.732 mA
     - 17.314 mA
   * - Reference current
     - 0.050 mA
     - 0.045 mA
     - 0.056 mA
   * - Supply current of the energy per bit
     - 15.388 mA
     - 13.777 mA
     - 17.370 mA

The limiting amplifier draws more than a third of the lane, and the two PIs and three clock buffers
together another 43 %. The PIs and the data and edge clock buffers agree with the pi bench to 0.01 mA.
At 1.2 V and 2 Gb/s each milliampere costs 0.60 pJ/bit, so at tt the 9.23 pJ/bit divides into 3.36
for the LA, 2.63 for the two PIs, 1.33 for the three clock buffers, 1.30 for the CTLE, 0.37 for the
demultiplexers, 0.12 for the slicers and 0.13 for the offset DAC, divider, bias block and reference
together.

.. figure:: eye_lane_tt.png

   Differential eye at the LA output, lane bench at tt, CI run at commit 05a87a3, drawn by ``make
   eye-plots``. Extracted CTLE with the other blocks from their schematics, 136 bits on the codes
   that the logic found on the tt model. The red line is the eye centre.

.. figure:: eye_lane_ss_hot.png

   The same at ss_hot, 136 bits, from the same CI run.

.. figure:: eye_lane_ff_cold.png

   The same at ff_cold, 136 bits, from the same CI run.

Front end
~~~~~~~~~

The ctle bench drives the CTLE from 50 ohm through the pads and loads it with the LA and offset DAC,
as in the lane. Boost is the gain at 1 GHz over the DC gain, and the bandwidth is the highest
frequency at which the gain lies within 3 dB of its peak. The offset bench runs the RTL trim search
on ones counts from the transistor front end with mismatch, at CTLE code 6 and feedback code 1.
Training picks feedback code 3 at ss_hot, where the LA gain is lower and the offsets at the pins are
larger, and the bench does not run there. The front-end bench compares the
linear signal at the LA input, referred to the pins, between the model and the transistor front end
on the same 148 bits of PRBS7, at the codes of the v1.0 bring-up (CTLE, feedback and offset 6, 1 and
31 at tt and ff_cold, 5, 0 and 31 at ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 16 12 8

   * - Characteristic
     - Value
     - Corner
     - Limit
     - View
     - Bench
   * - CTLE boost span, lowest to highest code
     - 7.52 dB
     - ss_hot
     - at least 5 dB
     - extracted CTLE
     - ctle
   * - CTLE boost span, CTLE's own configuration
     - 7.33, 7.52, 6.96 dB
     - tt, ss_hot, ff_cold
     - at least 5 dB
     - extracted CTLE
     - ctle bench of signoff/ctle.toml
   * - Smallest boost step between adjacent codes
     - 1.16 dB
     - ss_hot
     - at least 0.1 dB (monotonic over seven codes)
     - extracted CTLE
     - ctle
   * - Boost, codes 0 to 6
     - 3.90 to 11.42 dB
     - ss_hot
     -
     - extracted CTLE
     - ctle
   * - DC gain, codes 0 to 6
     - 0.12 to -6.88 dB
     - ss_hot
     -
     - extracted CTLE
     - ctle
   * - Bandwidth, codes 0 to 6
     - 3.18 to 3.06 GHz
     - ss_hot
     -
     - extracted CTLE
     - ctle
   * - Offset at the pins after trim, worst slicer
     - 2.87 mV (worst of 30 samples), 2.53 mV (worst of 10)
     - tt, ss_hot
     - at most 5 mV
     - extracted CTLE, mismatch
     - offset
   * - Offset at the pins before trim (code 32), worst slicer
     - 23.7 mV (worst of 30 samples), 14.8 mV (worst of 10)
     - tt, ss_hot
     - printed, no limit
     - extracted CTLE, mismatch
     - offset
   * - Trimmed offset codes
     - 25 to 43, 27 to 39
     - tt, ss_hot
     -
     - extracted CTLE, mismatch
     - offset
   * - Live far end at the pins with cal asserted, peak
     - 778 to 842 uV, 1294 to 1344 uV
     - tt, ss_hot
     -
     - extracted CTLE, mismatch
     - offset
   * - Offset DAC range at the pins, half the span, least over the CTLE codes
     - 44.8, 45.7, 43.6 mV
     - tt, ss_hot, ff_cold
     - at least 40 mV (span ±40 mV)
     - extracted CTLE
     - model
   * - Offset DAC largest step at the pins, over all codes
     - 1.97, 1.98, 1.96 mV
     - tt, ss_hot, ff_cold
     - at most 3 mV (project row)
     - extracted CTLE
     - model
   * - Linear eye at the LA input referred to the pins, transistors and model
     - 234.2 and 233.4 mV, 243.4 and 244.4 mV, 203.5 and 202.1 mV
     - tt, ss_hot, ff_cold
     -
     - extracted CTLE, model
     - frontend
   * - Model against transistors, linear eye height
     - 0.3, 0.4, 0.7 %
     - tt, ss_hot, ff_cold
     - at most 20 %
     - model and extracted CTLE
     - frontend
   * - Model against transistors, rms difference of the linear signal
     - 1.24, 2.60, 0.97 mV
     - tt, ss_hot, ff_cold
     -
     - model and extracted CTLE
     - frontend
   * - Least CML tail drain voltage above vdss + 50 mV (third LA stage, CTLE code 0)
     - 17.5 mV
     - ss_hot
     - at least 0 (project row)
     - extracted CTLE
     - bias
   * - Worst CML tail current off its units times the reference, at the LA feedback unit xla.xmu20
       at every corner
     - 3.11, 3.57, 3.18 %
     - tt, ss_hot, ff_cold
     - at most 5 % (project row)
     - extracted CTLE
     - bias

The offset bench's slicers are noiseless, so its trim search can land a whole DAC step from the
balance point where silicon would land within about half a step. The residual figures are
therefore pessimistic by up to half a step.

.. figure:: linear_eye_ss_hot.png

   Linear eye at the LA input referred to the pins, front-end bench at ss_hot, CI run at commit 05a87a3,
   drawn by ``make linear-eye-plot``. The transistor front end (extracted CTLE) lies over
   the model's pulse response convolved with the same 148 bits, both divided by the CTLE's measured DC
   gain at code 5. The red line is the transistor eye's centre.

The bias rule asks every CML tail to carry its units times the reference current of the corner within
5 %. The bias bench solves the DC operating point of the whole lane at 12 points (offset codes 0, 31
and 63, feedback codes 0 to 3, data PI codes 0 to 28 in steps of 4, the edge PI 8 codes later) at CTLE
code 0, with the reference of the corner (49.99, 44.97 and 55.92 uA). The table gives, for each group
of tails, the worst current error and the least drain voltage above vdss + 50 mV over those points.
Every tail holds it at every corner, under a local reference that sits below a replica of its tails'
pair or switch. The third LA stage at
ss_hot has the least headroom of the lane.

.. list-table:: Tail current error and headroom, bias bench, extracted CTLE
   :header-rows: 1
   :widths: 34 22 22 22

   * - Tails
     - tt
     - ss_hot
     - ff_cold
   * - CTLE (xctle.xmt1, xmt2)
     - +0.40 %, 176.0 mV
     - -0.54 %, 98.6 mV
     - +1.58 %, 253.2 mV
   * - LA stages (xla.xmt1 to xmt3), worst at stage 3
     - +1.58 %, 109.5 mV
     - +1.82 %, 17.5 mV
     - -1.63 %, 199.5 mV
   * - LA feedback units (xla.xmu10 to xmu21), worst at xmu20
     - -3.11 %, 137.3 mV
     - +3.57 %, 41.9 mV
     - -3.18 %, 229.8 mV
   * - Offset DAC cells (xosdac.xmc0 to xmc5)
     - +0.19 %, 270.7 mV
     - -0.85 %, 149.3 mV
     - +0.90 %, 388.5 mV
   * - Offset DAC reference and load units (xosdac.xmrb, xmrl0 to xmrl5)
     - +0.36 %, 205.9 mV
     - +0.45 %, 76.7 mV
     - -0.43 %, 332.2 mV
   * - PI shapers, data and edge (xmit, xmqt)
     - +2.06 %, 100.5 mV
     - +1.51 %, 55.6 mV
     - +2.97 %, 140.5 mV
   * - PI cells, data and edge (xm0t to xm7t)
     - +0.23 %, 138.7 mV
     - -0.46 %, 52.1 mV
     - +1.33 %, 223.8 mV
   * - Clock buffers, data, edge and digital (xmta, xmtb)
     - -1.62 %, 129.0 mV
     - -2.95 %, 44.5 mV
     - +1.26 %, 213.3 mV

The offset DAC's dumps (xosdac.xmdp, xmdn) carry no current at CTLE code 0 and keep 503.8 mV or
more. Over CTLE codes 1 to 6, where they carry the released legs, they lie between -3.8 and +4.6 % in
scratch operating points (note on the offset DAC tails). The bench took 34.4, 60.2 and 33.3 CPU-s at
tt, ss_hot and ff_cold. The attempts at the rule are in the
design notes Bias mirrors and the reference rule, The CTLE's tail mirror, Offset DAC tails and the
bias rule, and the note on the tail currents of the interpolator and clock buffer.

Bias loops and start-up
~~~~~~~~~~~~~~~~~~~~~~~

Every CML tail hangs from a local reference, and each of those references is a feedback loop: a
one-unit replica of the tails' stack whose top drives the unit's gate line through a level shift or
a follower. The bias block closes one more loop, from vbn through the reference unit and the pin to
its amplifier. The loops bench breaks each loop at a gate with a 1 GH inductor and a 1 F injection
capacitor, keeps a copy of the broken gate on the driving side, and holds every block that loads the
loop (the bias bench's set, CTLE extracted). The offset DAC's two loops carry currents that follow the
CTLE code, so they run at codes 1 to 6. At code 0 no dump leg is released, and the dumps have no loop
there. The bias loop also runs with the reference at 0.9 and 1.1 times its rule.

.. list-table:: Least phase margin of each loop, loops bench, extracted CTLE, CI run at 05a87a3
   :header-rows: 1

   * - Loop
     - tt
     - ss_hot
     - ff_cold
     - Crossover at ss_hot
   * - Bias block, reference at 0.9 to 1.1 times the rule
     - 65.4 deg
     - 65.6 deg
     - 64.4 deg
     - 10.9 to 11.1 MHz
   * - Offset DAC cells, CTLE code 6
     - 62.1 deg
     - 63.6 deg
     - 61.4 deg
     - 1.67 MHz
   * - Offset DAC dumps, worst CTLE code 1 to 6
     - 63.5 deg
     - 64.3 deg
     - 62.4 deg
     - 3.19 to 6.62 MHz
   * - LA stage and feedback gate lines
     - 86.9 deg
     - 88.5 deg
     - 86.1 deg
     - 1.22 and 6.11 MHz
   * - CTLE local reference
     - 85.2 deg
     - 86.5 deg
     - 84.4 deg
     - 29.7 MHz
   * - PI shapers and cells, both PIs
     - 93.1 deg
     - 93.9 deg
     - 92.6 deg
     - 21.5 to 25.1 MHz
   * - Clock buffers, all three
     - 91.1 deg
     - 91.3 deg
     - 91.1 deg
     - 132 MHz

The least margin over every loop is the loop_margin row (45 degrees at least, the plan's design
target 60). The bias loop's gain is 53.9 to 58.3 dB at DC and in phase there, so it has no low-gain
margin to lose. The offset DAC's cells have the least gain margin, 10.5 dB where their phase crosses
-180 degrees at 7.3 to 12.7 MHz.

The same bench steps the CTLE code at ss_hot through every single-code step, up from 0 to 6 and back
down, each held 1 us, and times every tail's device current to 1 % of its final value. The slowest
step is 2 to 1, after which a dump half settles in 314 ns, against the 512 ns that training waits
after a code change (the loop_settle row). After the step to code 0 the dumps carry no current and
are not timed.

The start-up bench ramps the supply from 0 V to vdd in 10 us with no nodeset and no initial condition,
and judges every tail against its units times the reference current 10 us after the ramp ends. The
reference is the bandgap-over-rppd rule through a pmos mirror whose compliance ends about 0.2 V under
vdd, and the clocks sit at 0.9 V through 100 ohm. At every corner the ramp ends in the same state as
the DC operating point.

.. list-table:: Start-up from a supply ramp, startup bench, extracted CTLE, CI run at 05a87a3
   :header-rows: 1

   * - Corner
     - Reference at the rule
     - vbn
     - Worst tail at 0.9, 1 and 1.1 times the rule
     - Row figure (at most 5 %)
   * - tt
     - 50.02 uA
     - 0.5640 V
     - +3.59, +2.06, -3.07 %
     - 3.59 %
   * - ss_hot
     - 45.16 uA
     - 0.6095 V
     - +3.11, -3.02, -4.74 %
     - 4.74 %
   * - ff_cold
     - 55.67 uA
     - 0.5216 V
     - +4.47, +3.03, -2.60 %
     - 4.47 %

The lane itself was run with the reference at both ends of its tolerance by ``make reference-ends``
(lane bench at ss_hot and ff_cold, outside CI) at commit 4940973, whose circuits differ from the
release's by one comment. Every row of the lane bench held.

.. list-table:: Lane at the reference's ends, lane bench, extracted CTLE
   :header-rows: 1

   * - Reference
     - Corner
     - Codes (CTLE, fb)
     - Errors
     - Eye at the LA output
     - Energy
   * - 0.9 times the rule
     - ss_hot
     - 6, 3
     - 0 of 136
     - 1252.6 mV, 0.898 UI
     - 7.26 pJ/bit
   * - 0.9 times the rule
     - ff_cold
     - 5, 1
     - 0 of 136
     - 1285.1 mV, 0.829 UI
     - 10.11 pJ/bit
   * - 1.1 times the rule
     - ss_hot
     - 6, 0
     - 0 of 136
     - 1537.9 mV, 0.891 UI
     - 8.43 pJ/bit
   * - 1.1 times the rule
     - ff_cold
     - 6, 1
     - 0 of 136
     - 1528.2 mV, 0.879 UI
     - 11.74 pJ/bit

At 1.1 times the rule the third LA stage's tail at ss_hot sits 22.0 mV below vdss + 50 mV in the
start-up bench, though its current still holds the rule. From a cold start the channel's coupling
capacitors charge through the CTLE's common-mode divider in about 2 ms, far longer than the bias.
Both are open items in signoff/pending.

Clocks and word path
~~~~~~~~~~~~~~~~~~~~

The pi, hold, ramp and demux benches hold no CTLE, so their view is the schematic. The pi bench
drives both PIs from the same quadrature source lines through their clock buffers into the slicers.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 16 12 8

   * - Characteristic
     - Value
     - Corner
     - Limit
     - View
     - Bench
   * - PI largest step, wrap from code 31 to 0 included
     - 39.3, 42.5, 38.2 ps
     - tt, ss_hot, ff_cold
     - at most 50 ps
     - schematic
     - pi
   * - PI smallest step
     - 21.1, 16.8, 22.9 ps
     - tt, ss_hot, ff_cold
     - at least 1 ps (monotonic)
     - schematic
     - pi
   * - PI delay off the quarter-period quadrant rule
     - 0.36, 1.77, 0.38 ps
     - tt, ss_hot, ff_cold
     - at most 3 ps (project row)
     - schematic
     - pi
   * - Data-to-edge clock skew at the slicer clock pins
     - 6.4, 8.7, 5.4 ps
     - tt, ss_hot, ff_cold
     - at most 10 ps (project row)
     - schematic
     - pi
   * - Data and edge clock buffers, duty-cycle error
     - 3.3, 5.3, 2.3 ps
     - tt, ss_hot, ff_cold
     - design target 15 ps
     - schematic
     - pi
   * - Data and edge clock buffers, clk to clkb skew
     - 1.0, 1.5, 1.7 ps
     - tt, ss_hot, ff_cold
     - design target 10 ps
     - schematic
     - pi
   * - Digital clock buffer, duty-cycle error
     - 1.2, 3.2, 1.8 ps
     - tt, ss_hot, ff_cold
     - design target 15 ps
     - schematic
     - pi
   * - Digital clock buffer, clk to clkb skew
     - 3.4, 6.7, 3.5 ps
     - tt, ss_hot, ff_cold
     - design target 10 ps
     - schematic
     - pi
   * - Supply current of one PI, of one clock buffer
     - 2.19 and 0.74 mA, 1.96 and 0.65 mA, 2.48 and 0.86 mA
     - tt, ss_hot, ff_cold
     -
     - schematic
     - pi
   * - Edge capture hold margin, data clock 7 codes above the centre
     - 27.1, 21.6, 23.1 ps
     - tt, ss_hot, ff_cold
     - at least 0 (project row)
     - schematic
     - hold
   * - Narrowest clock phase while the data code ramps 8 codes up and back, divider slips
     - 462.2 ps, 0
     - ss_hot
     - at least 200 ps, 0 slips (project rows)
     - schematic
     - ramp
   * - Retime, demultiplexer and divider errors, clk4 skewed 100 ps either way
     - 0 of 128 bits, 0 of 144 bits
     - ss_hot, ff_cold
     - 0 errors in at least 96 bits (project rows)
     - schematic
     - demux
   * - Setup margin of edg1 at its first retime flop
     - 158.8, 195.4 ps
     - ss_hot, ff_cold
     -
     - schematic
     - demux

CDR and error rate, model estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench measures the blocks at its corner, runs the logic's bring-up on the model built from
those measurements, and runs the lane model at the codes that the bring-up found, which are the lane
bench's codes at each corner (see the link table above). Every figure it gives is an estimate. It
assumes 2 mV rms of white noise at the pins from 0 to 10 GHz, 3 ps rms of random jitter, 0.4 UIpp of
1 MHz sinusoidal jitter, a 200 ppm frequency offset, a 5 mV residual offset, random data and the
baseline wander of PRBS7. The CDR runs with kp 32 and ki 2, with its votes reaching the interpolator
pins two RTL cycles after their update, over 64000 simulated bits (seed 1). The BER is the
statistical eye averaged over the loop's sampling instants, with each tail of the phase error beyond
its 0.05 quantile replaced by a Gaussian fitted on the Q scale, which errs on the pessimistic side
(model description, section Fitted tails of the phase error). The jitter tolerance row takes the
worst of 28 runs of 128000 bits (0.4 UIpp at 1, 2, 3, 5, 10, 20 and 50 MHz on seeds 1 to 4), and each
run goes on to twice the bits to show that the estimate has settled.
The BER, jitter tolerance, peak phase error and loop delay below include the logic's 2.76 ns from
clk_word to its latest interpolator pin (design review F1). The model bench of this CI run wrote
parameter sets that agree with those committed in tests/cases at commit 10b0d91, which the logic
bench reads, within a relative 1.5e-5 in every value of 1e-12 or more (smaller entries are rounding
at zero).

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 16 12 8

   * - Characteristic
     - Value
     - Corner
     - Limit
     - View
     - Bench
   * - Estimated log10 BER of the CDR
     - -16.64, -20.07, -20.75
     - tt, ss_hot, ff_cold
     - at most -12
     - model
     - model
   * - Estimated log10 BER with 0.4 UIpp sinusoidal jitter from 1 to 50 MHz, worst, at its frequency
     - -12.78 at 2 MHz, -12.22 at 3 MHz, -13.04 at 3 MHz
     - tt, ss_hot, ff_cold
     - at most -12
     - model
     - model
   * - Largest move of those 28 estimates when each run goes on to twice the bits (estimates under
       -16 counted at -16)
     - 0.65, 0.47, 0.93 decade
     - tt, ss_hot, ff_cold
     - at most 1 decade (project row)
     - model
     - model
   * - Largest 1 MHz sinusoidal jitter at an estimated 1e-12, seed 1
     - 0.47, 0.45, 0.52 UIpp
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Least sinusoidal jitter at an estimated 1e-12 from 1 to 50 MHz, worst of seeds 1 to 4
     - 0.422 UIpp at 10 and 50 MHz, 0.406 UIpp at 3 MHz, 0.422 UIpp at 3, 10 and 50 MHz
     - tt, ss_hot, ff_cold
     - design target 0.5 UIpp
     - model
     - ``make jtol`` at 8d9a7a7, outside CI
   * - Largest move of a jitter tolerance point at twice the bits
     - 0.80 decade
     - tt, ss_hot, ff_cold
     - at most 1 decade
     - model
     - ``make jtol`` at 8d9a7a7, outside CI
   * - CDR peak phase error, PI steps included
     - 97.2, 101.8, 91.9 ps
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Total loop delay: 2 updates of 8 ns, 2.76 ns from the logic to its pins, and the PI-to-dout
       delay
     - 25.44, 25.46, 25.40 ns
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Statistical eye width at 1e-12
     - 0.69, 0.76, 0.67 UI
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Inner eye at the pins, Q
     - 174 mV, 18.6; 229 mV, 22.4; 167 mV, 14.9
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Voltage margin at the pins
     - 98, 147, 78 mV
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Timing margin
     - 235, 226, 240 ps
     - tt, ss_hot, ff_cold
     -
     - model
     - model
   * - Assumed pin noise through CTLE codes 0 to 6, referred to the pins
     - 2.30 to 5.37 mV rms
     - tt
     -
     - model
     - model

.. figure:: jtol.png

   Largest sinusoidal jitter at an estimated 1e-12 against its frequency, model estimate from
   ``make jtol`` at commit 8d9a7a7 on the parameter sets of commit 10b0d91 (``doc/jtol.txt``), at the
   codes of the bring-up on each set, with kp 32, ki 2 and two RTL cycles, 200 ppm, 3 ps rms RJ and
   2 mV rms pin noise, worst of seeds 1 to 4 at 128000 bits a run or 16 periods of the jitter, each
   tail of the phase error fitted beyond its 0.05 quantile. No point moved by more than 0.80 decade
   at twice the bits. The star is the specification's point.

.. figure:: bathtub_tt.png

   Bathtub of the model at tt, CTLE 5 and feedback 2, the codes of the bring-up on the set, with and
   without 3 ps rms of random jitter (``make model-plots``), drawn at commit f4aadc1 from the tt
   parameter set of commit 10b0d91, which the model bench wrote.
   Its width at 1e-12, 0.69 UI (0.688 UI), is the statistical eye width that the model bench prints
   at tt.
   The estimate assumes 2 mV rms of pin noise to 10 GHz, a 5 mV offset and random data, and no
   sinusoidal jitter.

Logic on model words
~~~~~~~~~~~~~~~~~~~~

The logic bench runs the RTL in Icarus around the model's word source, with the loops closed
through the model. It reads the committed parameter sets of tests/cases (commit 10b0d91), which
``make cases`` wrote with the model bench on the extracted CTLE and which the model bench of this CI
run wrote again to within a relative 1.5e-5.

.. list-table::
   :header-rows: 1
   :widths: 30 22 12 16 12 8

   * - Characteristic
     - Value
     - Corner
     - Limit
     - View
     - Bench
   * - Logic bench cases, failed checks
     - 38 cases, 0 failures
     - none
     - at least 10 cases, 0 failures
     - RTL on model words
     - logic
   * - CTLE code trained on 8, 14 and 20 dB channels
     - 5, 6, 6
     - tt model
     -
     - RTL on model words
     - logic
   * - Checker errors at +200 and -200 ppm with 0.4 UIpp of 1 MHz jitter
     - 0 in 16000 bits each
     - tt model
     -
     - RTL on model words
     - logic
   * - dout change to a new PI code at the pins
     - 2 clk_125 cycles
     - none
     -
     - RTL
     - logic

.. figure:: training_tt.png

   Training trace of a bring-up on the tt model (``make training-plot``, tests/cases parameter set
   at tt, RTL on model words). The bars are the checker errors in 2048 bits at +4 and -4 codes for
   every CTLE and feedback pair, with 0.5 added for the log scale. The tied pairs were measured
   again up to 7 codes, where the fewest errors won, and training chose CTLE 5 and feedback 2. Drawn
   at commit f4aadc1 from the parameter set of commit 10b0d91.

CTLE layout
~~~~~~~~~~~

The CTLE with its termination, common-mode reference, cal switches and degeneration legs is drawn
from the PDK's own device cells by layout/ctle.py (``make layout``). These figures come from
``signoff run signoff/ctle.toml`` in the CI run at commit 05a87a3.

.. list-table::
   :header-rows: 1
   :widths: 40 35 25

   * - Characteristic
     - Value
     - Check
   * - Cell size
     - 168 by 39 um, 6565.3 um2
     - lvs
   * - Wiring capacitance, all nets
     - 393.9 fF
     - pex
   * - DRC
     - no violation
     - drc
   * - LVS
     - 47 devices and 14 ports match
     - lvs

.. figure:: ctle_layout.png

   CTLE layout drawn from build/gds/ctle.gds by layout/plot.py (``make layout-plot``). The layout
   script has not changed since release v0.3.

Logic implementation
--------------------

The logic goes through the PDK's stock OpenROAD flow by one short script, which the flow bench
runs. It is timed at the stock flow's two Liberty corners, slow (1.08 V, 125 C) and fast (1.32 V,
-40 C), which enclose the lane's supply and temperature range, with a 5 % on-chip-variation derate
on cells and nets. The clocks are clk_word at 4 ns, clk_125 at 8 ns, which the gearbox divides from
clk_word, and clk_ref at 25 ns. clk_ref is asynchronous to both lane clocks, because every signal
between the two clock trees passes a synchronizer. The input delays of dout and eout come from
demultiplexer runs at ss_hot (latest change) and ff_cold (earliest change), as the Lane logic
description explains (section Word timing).

The flow bench prints the routing and design-rule violations, the worst setup and hold slack over
both Liberty corners, the derate that the timing applied, the cell count and the core area. The rows
flow_violations, flow_setup_slack, flow_hold_slack and flow_derate hold it to no violation, no
negative slack and a derate of at least 5 %. The settings, the constraints and their reasons are in
the Logic flow description.

.. list-table::
   :header-rows: 1
   :widths: 40 22 16 22

   * - Figure
     - Value
     - Limit
     - Run
   * - routing and design-rule violations after the final step
     - 0
     - 0
     - flow bench
   * - worst setup slack, slow and fast corner
     - 0.852 ns, 1.201 ns
     - 0 ns at least
     - flow bench
   * - worst hold slack, slow and fast corner
     - 0.187 ns, 0.076 ns
     - 0 ns at least
     - flow bench
   * - on-chip-variation derate, early and late
     - 5 %
     - 5 % at least
     - flow bench
   * - clk_word's waveform, high time
     - 1.961 ns of 4 ns, the least high time of clk4 (1.9612 ns at ss_hot, 1.9817 ns at ff_cold)
     - measured high time at least the waveform's (project row demux_word_high)
     - demux bench, schematic
   * - input delay of dout and eout after clk_word falls, max and min
     - 0.742 ns (0.736 ns at ss_hot and the largest high time less the waveform's), 0.426 ns
       (ff_cold)
     - the words' latest change within the max (project row demux_word_late)
     - demux bench, schematic
   * - clk_word to the latest interpolator pin (te[2]), slow corner
     - 2.76 ns
     -
     - OpenSTA on the final results of the flow bench of the v1.0 CI run (commit 37896de)
   * - cells without fill, cell area, core area
     - 10222, 190882 um2, 376528 um2
     -
     - flow bench

The flow figures come from the flow bench (``signoff sim signoff/wolim.toml flow``) of the CI run at
commit 05a87a3, on the RTL with the margin scan, routed and extracted by the flow,
unless their row names another run. The flow bench took 1847 CPU-s on four threads.

Margin scan
-----------

The built-in margin scan measures the lane's eye in place, with the link running, from PRBS
checker errors. Once the lane is ready, a register write starts it. For every point it sets the
data clock's phase offset, from -8 to +7 PI codes, through the CDR's offset ramp, and the offset
code around the trimmed code, and it counts checker errors over a fixed burst once the offset has
arrived. A point passes when its burst counts no error, and the pass map is read over the register
port. At the end the phase offset ramps back to zero and the trimmed code is restored.

Moving the offset code also moves the edge slicers' threshold, which would leave the CDR without a
restoring force, and a data clock near the eye's edge spoils the votes as well. From the moment a
point is applied until its data have passed, the CDR votes are therefore ignored and the phase
advances at the held integral frequency over one 1024-bit burst. Then the trimmed code and offset 0
come back and the loop relocks for 16 updates before the next point. The map has 16 columns (phase
offsets -8 to +7) and 15 rows (the trimmed code less 28 to plus 28 in steps of 4), and a whole scan
takes about 26 000 updates (210 µs). The registers, the abort rules and the cause codes of the scan
are in the Lane logic description.

The scan bench (``signoff sim signoff/wolim.toml scan --corner tt``, the CTLE extracted) runs the
block simulations and the model at tt, then the bring-up and the RTL scan in
Icarus on the model's words, and compares the scan's eye width in PI codes with the model's. The
model's width is the expected number of phase offsets whose 1024-bit burst is clean, from its
statistical eye over the lane's PRBS7 and the spread of its own loop's codes. The stretch row
scan_agreement asks for the two widths to lie within 2 PI codes of each other at tt. The figures
below come from the scan bench of the CI run at commit 05a87a3.

.. list-table::
   :header-rows: 1
   :widths: 40 14 10 14 22

   * - Figure
     - Value
     - Corner
     - Limit
     - View, run
   * - codes of the bring-up (CTLE, feedback, trimmed offset)
     - 5, 2, 31
     - tt
     -
     - RTL on model words, scan bench
   * - scan eye width at the trimmed code
     - 14 codes (0.88 UI)
     - tt
     -
     - RTL on model words, scan bench
   * - model eye width, same criterion
     - 14.24 codes
     - tt
     -
     - model (estimate), scan bench
   * - scan width against the model's (scan_agreement)
     - 0.24 codes
     - tt
     - 2 codes at most (stretch)
     - RTL and model, scan bench
   * - scan eye height
     - 60 offset codes, every row open at phase offset 0
     - tt
     -
     - RTL on model words, scan bench

The height is the span of the scan's rows, because every row passes at the centre. The outer rows lie
28 codes from the trimmed one, about ±54 mV at the pins with the DAC's 1.92 mV largest step at CTLE
code 5 (model bench figure at tt), well inside the inner eye. The model's figures are estimates with
2 mV rms of white pin noise to 10 GHz, 3 ps rms of random jitter and 0 ppm, no sinusoidal jitter, PRBS7
and seed 1. A point at the eye's edge passes or fails by chance in a single burst, so the scan's width
scatters by about 0.9 codes rms about the model's.

.. figure:: margin_scan_tt.png

   Pass map of the margin scan at tt over the model's contour of a clean burst half the time, drawn by
   ``make scan-plot`` at commit b94aa87 from the committed tt parameter set of commit 8577343 (RTL in
   Icarus on model words, model). The scan found 14 codes against the model's 14.25.

Unmet design targets
--------------------

The figures below miss a target of the project, and each is listed in signoff/pending with the
attempts made. No row of the specification or of the project is among them.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Target
     - Figure
     - Run
   * - CML tail drain at least 25 mV above vdss + 50 mV at ss_hot
     - 17.5 mV at the third LA stage. The PI cells keep 52.1 mV, the PI shapers 55.6 mV and the
       clock buffers 44.5 mV. The project row tail_headroom (0 mV or more) holds.
     - bias bench, extracted CTLE, CI run at 05a87a3 (design note Front-end tail headroom with exact
       tail currents)
   * - Slicer decision on 10 mV within 200 ps
     - 278 ps at ss_hot (190 ps at tt, 136 ps at ff_cold). The settled edge path keeps 158.8 ps of
       setup margin at ss_hot.
     - standalone transients of one slicer, schematic, design runs outside CI (design note Slicer
       resolve time at ss_hot); demux bench of the CI run at 05a87a3
   * - PI largest step within 40 ps at every corner
     - 42.45 ps at ss_hot (39.29 ps at tt, 38.18 ps at ff_cold). The specification's row
       pi_max_step (50 ps) holds.
     - pi bench, schematic, CI run at 05a87a3 (design notes Headroom of the interpolator and clock
       buffer tails, Clock buffer duty error and clk to clkb skew)
   * - Sinusoidal jitter tolerance of 0.5 UIpp at an estimated 1e-12 from 1 to 50 MHz
     - 0.406 UIpp at ss_hot, at 3 MHz (0.422 UIpp at tt and ff_cold), with each tail of the
       phase error a Gaussian fitted beyond its 0.05 quantile, which is pessimistic. The row
       jtol_ber at 0.4 UIpp holds at every corner.
     - ``make jtol`` at commit 8d9a7a7, model estimate, worst of four seeds (design notes Jitter
       tolerance dip from the CDR's loop delay, Convergence of the CDR's BER estimate)
   * - Clock buffers and LA gain at the crossed corners, outside tt, ss_hot and ff_cold
     - LA gain 29.5 dB (tt, bcs) and 28.4 dB (ff, 1.14 V, 85 C) against 30 dB. The clock buffers
       missed 15 ps of duty error and 10 ps of skew there (up to 19.2 and 18.5 ps) before their
       redesign, and the pi bench has not been rerun at the crossings since. The ctle, demux and pi
       rows held at all four crossings. The lane carried 136 bits of PRBS7 with 0 errors at all four
       crossings (ss, 1.14 V, -20 C in a design run at 41b0fde, eye 1419.6 mV and 0.893 UI at the LA
       output).
     - ``make crossed`` and standalone runs, schematic and extracted CTLE, design runs outside CI
       (design note Crossed corners)
   * - Bench CPU time: model 150, lane 600, ramp 200, scan 200 and front-end 60 CPU-s a corner,
       logic 300 CPU-s
     - lane 518 to 611 (ff_cold misses; 592 in the CI run at 3f24548), model 263 to 285, front-end 66
       to 76, scan 226 and logic 329 CPU-s, with the benches side by side on 8 cores. The ramp bench
       took 231.6 CPU-s at ss_hot.
     - CI run at 1f942bc for the lane, model, front-end, scan and logic benches; a design run at
       3f24548 for the ramp bench, which prints no CPU time (design notes CI time, Phase offset ramp
       on transistors)
   * - Tail headroom with the reference at the ends of its tolerance
     - -22.0 mV at the third LA stage at ss_hot with the reference at 1.1 times its rule. The tails'
       currents still hold the rule's 5 % there (4.74 % at worst), and no row reads the headroom at
       the reference's ends.
     - startup bench, extracted CTLE, CI run at 05a87a3 (design note Start-up from a supply ramp)
   * - Bias rule of 5 % at the crossed corners
     - The offset DAC's reference legs miss it, xosdac.xmrb by 22.6 to 29.6 % high at ss, 1.14 V,
       -20 C over the reference's ends and xosdac.xmrl0 by 17.5 % low at ff, 1.14 V, 85 C. The tails
       hold it at tt with wcs and with bcs passives (4.38 and 3.75 %).
     - startup bench, extracted CTLE, design runs on the bias block of 7bf4188 (design notes Crossed
       corners, Start-up from a supply ramp)
   * - Input common mode settled after a cold start
     - The pads reach 0.39 V after 400 us and 0.889 of 0.96 V after 2 ms, while the sequencer waits
       5 us for the bias before it calibrates.
     - scratch run at tt, outside CI (design note Start-up from a supply ramp)

Three targets of the project are met on a host that took about half the CPU-s of the CI run at
05a87a3 on the same benches. In the CI run at 1f942bc the whole of CI took 1081 s against 30 minutes,
and the loops bench 14.5, 48.2 and 11.9 CPU-s at tt, ss_hot and ff_cold against 100 (extracted CTLE).
In design runs at 3f24548 the pi bench took 115.6, 95.2 and 99.4 CPU-s against 120 (schematic PI). At
05a87a3 the first two took 2337 s and up to 108.9 CPU-s, and the pi bench 242 CPU-s at ss_hot in an
earlier design run on a loaded machine (design notes CI time, Pi bench CPU time).

Limits of the figures
---------------------

The transistor lane ran 136 bits a corner at tt, ss_hot and ff_cold, without device mismatch
and only on the 14 dB channel. Mismatch was simulated in the offset bench alone (30 samples
at tt, 10 at ss_hot). The CTLE is the only drawn block, and the other blocks carry estimated wire
loads. Every error rate in this datasheet is a model estimate under the noise and jitter named with
it.
