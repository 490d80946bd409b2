# Loop delay without the logic's clock to pin delay

## What failed

The CDR estimate took its loop delay as the RTL's 3 updates of 8 ns plus the pi deck's time from a
code step at the interpolator pins to the first dout change (see the loop delay note). The pi deck
steps the pins 100 ps after clk4 rises. In the routed logic of the flow bench, the latest
interpolator pin (te[2]) changes 2.76 ns after clk_word rises at the logic's port at the slow Liberty
corner with 5 % derate, and sgnie 0.99 ns after it at the fast corner (OpenSTA on the run's
6_final.odb and SPEF). The estimate was therefore a third of an update short.

## Cause

The clock tree of clk_125, the output flops and the output buffers sit between the clock edge that
the RTL's cycle count ends on and the pins that the pi deck starts from. Neither run saw them.

## Fix

wolim.model.cdr adds LOGIC_PIN_NS = 2.76 to the total loop delay at every corner, which overstates it
at tt and ff_cold. On the parameter sets of release v0.3 the peak phase error at tt grew from 95.4 to
100.9 ps (`python3 -m wolim.model.report tests/cases/params_tt.json`, model). In the CI run of release
v1.0 (commit 37896de) the total loop delay is 33.45 ns at tt and cdr_ber holds at every corner, worst
-95.7 at ff_cold (model bench). The design review lists it as F1.
