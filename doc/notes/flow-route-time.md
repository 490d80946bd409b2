# Detailed routing time of the logic

## What failed

The first complete run of the stock flow took 904 s of wall time and 2587 s of CPU time on 4 cores,
of which the detailed routing step took 639 s. The aim is well under 15 minutes, because the flow
bench runs in CI beside the other benches.

## Cause

The detailed router started from 2998 violations, nearly all spacing, shorts and rechecks on Metal2
and Metal3, and needed four full passes of about 105 s each, then ten small passes over one
spacing violation between VDD and the clk_word pin at the die's edge. The global router had left
Metal2 at 27 % and Metal3 at 22 % of their capacity, which points to pin access between abutted
cells rather than congestion.

## Fix

One site of padding on each side of every cell in global and detailed placement
(CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT). The router then started
from 2724 violations but cleared them in five passes (105, 78, 73, 22 and 2 s), and the routing step
took 302 s. The whole run took 534 s of wall time and 1455 s of CPU time, with no violations and
positive slack at both corners (flow bench, with the margin scan already in the RTL). The RTL
changed a little between the two runs (lane_logic.sv, 10516 cells before and 10752 after), so the
comparison is not exact.
