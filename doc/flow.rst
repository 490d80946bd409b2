Logic flow
==========

The lane logic (``lane_logic`` and every other file of rtl/) is placed and routed by the stock
OpenROAD-flow-scripts flow on the kit's ihp-sg13g2 platform. ``flow/run.sh [FOLDER]`` copies flow/
and rtl/ into the run folder (build/flow by default, which is what ``make flow`` uses) and runs the
flow's ``finish`` target there, so nothing is written into the tracked tree. Synthesis reads the
SystemVerilog through the flow's own slang front end, so no conversion step is needed. The flow
times and repairs the design at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners
in one session and reports after its final extraction. Its ``make lvs`` fails as installed, and
nothing here uses it.

Settings
--------

flow/config.mk sets the following beside the platform's defaults.

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Setting
     - Value
     - Why
   * - CORNERS
     - slow fast
     - The platform's SLOW_LIB_FILES and FAST_LIB_FILES, so that every repair sees both corners.
   * - HOLD_SLACK_MARGIN
     - 0.05 ns
     - Hold repair aims a little above zero.
   * - SYNTH_HDL_FRONTEND
     - slang
     - Reads the SystemVerilog of rtl/ as it is.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 45 %, 0.6
     -
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT
     - 1, 1
     - Pin access. Without the padding detailed routing took about twice as long (note "Detailed
       routing time of the logic").
   * - MAKE_TRACKS
     - flow/tracks.tcl
     - Metal1 to Metal5 on the cells' 0.48 um by 0.42 um grid.
   * - FASTROUTE_TCL
     - flow/fastroute.tcl
     - Half of each signal layer held back in global routing. The flow applies it at the
       floorplan. Against 30 % it spreads the routes and cut detailed routing by about a
       quarter (CI time note).
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The Liberty fanout limit of 8 also binds the clock trees.
   * - PRE_SYNTH_TCL
     - flow/clock_root.tcl
     - Puts the root buffer of clk_125 in (note "Root of the clk_125 tree in the stock flow").
   * - POST_GLOBAL_ROUTE_TCL
     - flow/fanout.tcl
     - Repairs the design again after the antenna diodes of global routing (note "Fanout of 10
       after the global router's antenna repair").
   * - POST_DETAIL_ROUTE_TCL
     - flow/route_fanout.tcl
     - Repairs the design and routes the changed nets again if the detailed router's antenna diodes
       take a net past 8 loads (note "Fanout after the detailed router's antenna repair").
   * - FILL_CELLS
     - sg13g2_fill_1, _2, _4, _8
     - No decaps.
   * - SKIP_REPORT_METRICS, PRE_FINAL_REPORT_TCL
     - 1, flow/metrics.tcl
     - The metrics reports of the steps before the final one are skipped, because no figure reads
       them, and flow/metrics.tcl turns them on again for the final report. This saves about a
       minute (CI time note).
   * - POST_FINAL_REPORT_TCL
     - flow/corners.tcl
     - Writes the worst setup and hold slack of each corner to 6_corners.rpt.
   * - NUM_CORES, OR_SEED
     - 4 or FLOW_CORES, 11
     - Four threads unless the environment's FLOW_CORES gives another count, and a fixed seed for
       the detailed router. signoff counts the flow bench as one run of one core, so the extra
       threads come on top of its other runs (CI time note).

Clocks
------

.. list-table::
   :header-rows: 1
   :widths: 15 15 20 50

   * - Clock
     - Period
     - Waveform
     - Source
   * - clk_word
     - 4.0 ns
     - rises at 0, falls at 1.961 ns
     - Port clk_word, from the lane's divider.
   * - clk_125
     - 8.0 ns
     - from clk_word's rising edges
     - Generated, clk_word divided by two, on the output of clk_125_root. The flow inserts this
       buffer between the gearbox's divider register and the clock pins it drives, because a clock
       created on the register's own output is known to stop the clock tree builder.
   * - clk_ref
     - 25.0 ns
     - 50 %
     - Port clk_ref, from the chip.

clk_word's falling edge launches dout and eout, so its place sets the hold of the later word at the
gearbox's clk_125 registers, which take it on a rising edge delayed by the clk_125 tree. The
divider's duty is not 50 %. The demux bench measures the high time of clk4, the net that the lane
gives the logic as clk_word, at half supply over both divider skews of its run, on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Figure
     - ss_hot
     - ff_cold
   * - ``word_high_min_ns``
     - 1.9612 ns
     - 1.9817 ns
   * - ``word_high_max_ns``
     - 1.9668 ns
     - 1.9838 ns

The runs are ``signoff sim signoff/wolim.toml demux --corner ss_hot --out build/sim-demux`` and the
same at ff_cold. The waveform takes the least high time, 1.9612 ns, cut to 1.961 ns, because an
early fall is the hold case. A late fall is the setup case, so the largest high time of the ss_hot
run, less the waveform's, is added to the max input delay of the words (below). The phase in which
the bench's divider clock switches from late to early is left out, because that clock loses 200 ps
there. In both runs that step fell in a low phase of clk4, so no high phase was left out.

The demux bench reads the waveform and the input delays back from flow/constraint.sdc and prints
two margins, which the project rows demux_word_high and demux_word_late hold at 0 or more at ss_hot
and ff_cold. ``word_high_margin_ps`` is the least high time less the waveform's. ``word_late_margin_ps``
is the waveform's high time plus the max input delay, less the largest high time and the latest
change after clk4 falls. A divider that shortens its high phase, or a demux4 that changes its
words later, fails one of them before the flow is rerun.

clk_ref is asynchronous to clk_word and clk_125, because every signal between them passes a two-flop
or a bus synchronizer. The SDC applies a 5 % derate, early and late, on cell and net delays
(``set_timing_derate``), so the flow's own timing and repair carry it.

Port constraints
----------------

Delays on clk_125 count from its edge at clk_125_root, and the input delays of dout and eout from
clk_word falling at our clk_word port. Since release v1.1 the later word of a pair goes from the pins
straight into the gearbox's clk_125 registers, which take it on the clk_word edge after it changes
plus the insertion delay of the clk_125 tree, so the demultiplexers' earliest change must come after
that delay for hold. Every output drives 20 fF. dout and eout are driven by an
sg13g2_inv_1, because the demux4 output flop ends in an inverter of 0.3 um nmos and 0.5 um pmos,
and the other inputs by an sg13g2_buf_4.

.. list-table::
   :header-rows: 1
   :widths: 24 12 10 10 44

   * - Ports
     - Clock
     - Max
     - Min
     - Reason
   * - dout[7:0], eout[7:0]
     - clk_word falling
     - 0.742 ns
     - 0.426 ns
     - Latest and earliest change of any dout or eout pin after clk4 falls in the demux bench,
       schematic: ``word_delay_max_ns`` of ``signoff sim signoff/wolim.toml demux --corner ss_hot``
       (0.7356 ns unrounded) and ``word_delay_min_ns`` of the same at ff_cold. The max also carries
       the largest high time of the ss_hot run less the waveform's (1.9668 less 1.961 ns), rounded up.
       The bench's divider runs 100 ps late and then 100 ps early, so the spread is wider than in
       the lane.
   * - rst_n, scl, sda_in
     - none
     - 4.0 ns
     - none
     - Asynchronous and synchronized, so only the route to the first flop is bounded
       (``set_max_delay -ignore_clock_latency``, no hold).
   * - cal, ctle[5:0], fb[1:0], os[5:0]
     - clk_125
     - 0.0 ns
     - 0.0 ns
     - Levels into the front end. Every count waits at least 4 updates after a code changes.
   * - sgnid, sgnqd, td[7:0], sgnie, sgnqe, te[7:0]
     - clk_125
     - 4.0 ns
     - 0.0 ns
     - Levels into the interpolators. Their delay adds to the CDR loop delay. The latest changes
       2.74 ns after clk_word at the port at the slow corner (sgnqd, v1.1 run), and the model adds
       2.76 ns to its loop delay.
   * - word[15:0], pattern[15:0]
     - clk_125
     - 4.0 ns
     - 0.0 ns
     - The chip takes them on the next edge of the clk_125 port and gets half of the period.
   * - sda_oe, ready, error
     - clk_ref
     - 12.5 ns
     - 0.0 ns
     - Levels for the SDA pad and the chip, half a period.
   * - clk_125
     -
     -
     -
     - Leaves as the chip's word clock and takes no delay.

Exceptions
----------

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Exception
     - Reason
   * - ``set_multicycle_path -hold 1`` from the gearbox's first_data and first_edges registers to
       its data and edges registers
     - The earlier word is held only on the clk_word edges where clk_125 falls, so the held word
       that the clk_125 registers take changes again one clk_word period after their edge, not at it.
   * - ``set_false_path -hold`` from rst_word_n's register to clk_125
     - The release may land on a clk_125 edge at the gearbox's data and edges registers and at
       clk_125's reset synchronizer. That is harmless, because everything after them stays in reset
       until rst_125_n releases two clk_125 edges later. Recovery is still checked.

The note "Hold and removal between clk_word and clk_125 in the stock flow" explains both. The second
goes away if the gearbox's clk_125 registers are reset from rst_125_n.

Flow bench
----------

The flow bench (``python3 -m wolim.benches.flow``, bench flow, no corners) runs flow/run.sh in
``$SIGNOFF_DIR/flow`` and reads the reports of the run. Any missing report, line it can't parse or
failed step fails the bench.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Read from
   * - violations
     - The sum of the routing violations and the design-rule violations below.
   * - routing_violations
     - Violations in the detailed router's DRC report (5_route_drc.rpt), which must agree with the
       last count in its log.
   * - slew_violations, capacitance_violations, fanout_violations
     - The max slew, max capacitance and max fanout violation counts of the final report
       (6_finish.rpt), after the final extraction.
   * - setup_slack_ns, hold_slack_ns
     - The worst of the two corners in 6_corners.rpt, also printed per corner.
   * - derate_pct
     - The smallest margin of the global ``set_timing_derate`` lines in the flow's final SDC
       (6_final.sdc, written by OpenSTA and read by the final report), over early and late, cell and
       net, clock and data, rise and fall.
   * - cells, cell_area_um2, core_area_um2
     - The final report's metrics, fill cells left out.
   * - wall_s, cpu_s
     - Wall time of flow/run.sh and the CPU time of it and its children.

Results
-------

All figures come from one run of the flow bench on the rtl/ of release v1.1 (loop latency of 2
clk_125 cycles, kp 32, the training's halved totals and the sequencer's bias time-out), ``signoff sim
signoff/wolim.toml flow --corner tt --out build/flow_signoff`` (the corner name is nominal, the flow
times its own slow and fast corners), after the final extraction. The figures of release v1.0 are
beside them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - v1.1
     - v1.0
   * - violations (routing, slew, capacitance, fanout)
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
   * - worst setup slack, slow and fast corner
     - 0.784 ns, 1.181 ns
     - 0.844 ns, 1.182 ns
   * - worst hold slack, slow and fast corner
     - 0.182 ns, 0.073 ns
     - 0.151 ns, 0.062 ns
   * - derate, early and late
     - 5 %
     - 5 %
   * - flip-flops after synthesis
     - 1731
     - 1819
   * - cell area after synthesis
     - 174408 um2
     -
   * - cells, fill left out
     - 10726
     - 10752
   * - cell area, core area
     - 194180 um2, 385640 um2
     - 197898 um2, 386235 um2
   * - wall time and CPU time on 4 cores
     - 2169 s, 3360 s
     - 542 s, 1433 s

The v1.1 run shared the machine with other simulations (a load of about 11 on 8 cores), which is
why its wall and CPU times are so much longer. Its detailed routing alone took about 22 minutes.

The rows flow_violations, flow_setup_slack, flow_hold_slack and flow_derate were met in that run.
With half of each signal layer held back in global routing, a design run of flow/run.sh on three
threads (b82b8c6 with that change) met them too, with no violation, setup slack of 0.834 and
1.180 ns, hold slack of 0.179 and 0.072 ns at the slow and fast corners and 10713 cells. Its
latest interpolator control was sgnie, 2.73 ns after clk_word at the slow corner and 1.83 ns at
the fast one.
OpenSTA on the run's 6_final.odb and SPEF, with both corners loaded as in the flow, gives the words
from the demultiplexers 1.02 ns of setup slack at the slow corner and 1.18 ns at the fast one, both
into the clk_word registers that hold the earlier word. The later word, which goes straight into the
clk_125 registers, has 2.20 and 1.93 ns of setup slack and 0.48 and 0.93 ns of hold slack at the slow
and fast corners. Its hold margin is the smaller one at the slow corner, because the clk_125 tree
delays the capturing edge there most. In release v1.0 the words had 2.41 ns of hold slack at both
corners, all into clk_word registers.

Measured waveform of clk_word
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With clk_word falling at 1.961 ns and the words' max input delay at 0.742 ns, the flow bench was run
on the rtl/ of release v1.1.1 with ``FLOW_CORES=2 signoff sim signoff/wolim.toml flow --out
build/sim-flow2`` at 539342c, which also has the fanout repair after detailed routing. For
comparison, flow/run.sh of ca1fb0f, with clk_word at 50 % and without that repair, was run by hand
on two threads from an export of that commit, and its reports were read with ``python3 -m
wolim.benches.flow FOLDER --read``. Its figures are the same as those of the design run at b82b8c6
above. The words' slacks come from OpenSTA on each run's 6_final.odb, 6_final.sdc and SPEF, with
both corners loaded as in the flow.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - measured waveform
     - 50 %
   * - violations (routing, slew, capacitance, fanout)
     - 0 (0, 0, 0, 0)
     - 0 (0, 0, 0, 0)
   * - worst setup slack, slow and fast corner
     - 0.866 ns, 1.210 ns
     - 0.834 ns, 1.180 ns
   * - worst hold slack, slow and fast corner
     - 0.219 ns, 0.091 ns
     - 0.179 ns, 0.072 ns
   * - later word into the clk_125 registers, hold slack, slow and fast corner
     - 0.572 ns, 0.969 ns
     - 0.467 ns, 0.913 ns
   * - later word into the clk_125 registers, setup slack, slow and fast corner
     - 2.128 ns, 1.912 ns
     - 2.209 ns, 1.937 ns
   * - earlier word into the clk_word registers, setup slack, slow and fast corner
     - 1.052 ns, 1.210 ns
     - 1.022 ns, 1.180 ns
   * - cells, fill left out
     - 10438
     - 10713
   * - cell area, core area
     - 186206 um2, 385640 um2
     - 194077 um2, 385640 um2
   * - wall time and CPU time on 2 threads
     - 1459 s, 2730 s
     -

The earlier fall costs the later word 39 ps of hold at the clk_125 registers on the same layout, but
the new constraints also changed the timing-driven placement and the clock trees. At the slow
corner the clk_125 tree reaches the worst of those registers 1.973 ns after clk_word rises, against
2.123 ns in the run at 50 %, so their hold slack grew.
The fast corner's worst setup path is the earlier word into the clk_word registers in both runs.
The first run with the new constraints (12ef470, ``--out build/sim-flow``) had the same slacks but
two fanout violations, from diodes that the detailed router put in. flow/route_fanout.tcl repairs
them (note "Fanout after the detailed router's antenna repair").

The CI run at commit 05a87a3 ran the flow bench on four threads on the merged logic, with training's
new tie rule and the measured waveform. It met every flow row with no violation, setup slack of
0.852 and 1.201 ns and hold slack of 0.187 and 0.076 ns at the slow and fast corners, 10222 cells
and 190882 um2 of cells in 376528 um2 of core, in 806 s and 1847 CPU-s. Its detailed router left no
net over the fanout limit, so flow/route_fanout.tcl found nothing to repair there.

The waveform holds no phase step of the interpolator. When the CDR moves the data code while
clk_word is high, that high phase loses one PI step, up to 42.5 ps at ss_hot in the pi bench, which
the later word's 0.572 ns of hold slack at the slow corner covers.

The interpolator controls reach their pins later than the pi deck steps them. The deck steps them
100 ps after clk4 rises and times the loop from the pins, while in the routed logic of release
v1.0 te[2] changed 2.76 ns after clk_word rises at our port at the slow corner, and sgnie 0.99 ns
after it at the fast corner (OpenSTA on that run's 6_final.odb and SPEF). The model adds the slow
corner's 2.76 ns to its total loop delay at every corner (design review F1). In the v1.1 run the
latest pin is sgnqd, 2.74 ns after clk_word at the slow corner and 1.83 ns at the fast one, so the
model's figure still covers it.
