# Fanout of 10 after the global router's antenna repair

## What failed

The first complete run of the stock flow ended with one design-rule violation in the final report:
max fanout 10 against the Liberty limit of 8 on the output of clk_125's reset synchronizer
(u_reset_125), which drives the buffer tree of rst_125_n.

## Cause

Its net runs to eight buffers spread over the core. The global router's antenna repair put two
sg13g2_antennanp diodes on it (ANTENNA_1 and ANTENNA_2 in 5_1_grt.odb) after the last repair of the
design, and the timer counts each diode as a load.

## Fix

flow/fanout.tcl, the flow's POST_GLOBAL_ROUTE_TCL, repairs the design once more after the antenna
repair, legalizes and routes the changed nets again. Diodes that the detailed router adds later
are handled by flow/route_fanout.tcl in the same way (note "Fanout after the detailed router's
antenna repair").

On the rtl/ of release v1.1 the global router's antenna repair puts in three jumpers and no diodes,
and the antenna check after detailed routing puts a diode on each of u_margin_scan.map_byte_125[5]
and u_sequencer.u_status_sync.meta[1] and routes again. The final report still shows no fanout
violation (`FLOW_CORES=3 signoff sim signoff/wolim.toml flow` at b82b8c6, CI time note). With
half of each signal layer held back in global routing (dbb76cf) the check after detailed routing
found no net over the limit in a design run on three threads.
