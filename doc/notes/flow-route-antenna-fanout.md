# Fanout after the detailed router's antenna repair

## What failed

The first flow run with clk_word's measured waveform (`FLOW_CORES=2 signoff sim signoff/wolim.toml
flow --out build/sim-flow` at 12ef470) missed flow_violations with two max fanout violations in the
final report. Routing, slew and capacitance were clean.

| Driver | Net | Loads | Of which diodes |
|---|---|---|---|
| place2478 (sg13g2_buf_1) | net2477 | 11 | ANTENNA_2, ANTENNA_4, ANTENNA_5 |
| place2479 (sg13g2_buf_1) | net2478 | 9 | ANTENNA_1 |

Both nets run to u_sequencer.u_status_sync and already drove 8 pins, the Liberty limit, before the
diodes went in.

## Cause

After its first pass the detailed router checks antennas, puts diodes on the nets that fail and
routes again, up to five times. In this run it found 3, 1 and 1 violations and put in 5
sg13g2_antennanp diodes. Each diode counts as a load, and no repair of the design follows this step,
so flow/fanout.tcl, which runs after the global router's antenna repair, can't see them. The note
"Fanout of 10 after the global router's antenna repair" had already named this gap.

Where the diodes land depends on the placement. The same flow on the constraints of ca1fb0f
(clk_word at 50 %), run by hand with `FLOW_CORES=2 bash flow/run.sh` from an export of that commit,
needed no diode after detailed routing and ended with no violation, setup slack of 0.834 and
1.180 ns, hold slack of 0.179 and 0.072 ns and 10713 cells. The waveform changed the timing-driven
placement and the clock trees, and with them the routes.

## Fix

flow/route_fanout.tcl is the flow's POST_DETAIL_ROUTE_TCL. It counts the input pins of every signal
net in the database, and if any net has more than 8, it repairs the design, legalizes, updates the
global routes and routes again. It counts in the database because `sta::max_fanout_violation_count`
crashed with a segmentation fault in this step, in the first try of the hook (the detailed route
step of a copy of the failed run, rerun with the hook in place).

The hook was then run on the failed run's routed design (5_2_route.odb) by hand, and the flow's
fill and final steps were run after it. The repair put in 2 buffers, the detailed router
converged to no violation in four passes, and the antenna check found no net or pin violation.
The flow bench's figures of that copy, read with `python3 -m wolim.benches.flow FOLDER --read`,
were no violation, setup slack of 0.866 and 1.212 ns, hold slack of 0.219 and 0.091 ns at the slow
and fast corners, and 10438 cells.

The whole flow with the hook in place (`FLOW_CORES=2 signoff sim signoff/wolim.toml flow --out
build/sim-flow2` at 539342c) found the same two nets, put in 2 buffers, and met flow_violations,
flow_setup_slack, flow_hold_slack and flow_derate. It ended with no violation, setup slack of 0.866
and 1.210 ns, hold slack of 0.219 and 0.091 ns, 10438 cells and no antenna violation after
detailed routing, in 1459 s of wall time on two threads.
