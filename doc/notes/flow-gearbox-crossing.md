# Hold and removal between clk_word and clk_125 in the stock flow

## What failed

clock_tree_synthesis, run in an OpenROAD session of its own on the flow's placement with both Liberty
corners loaded, left removal failures where clk_word registers release clk_125 registers. The worst
was at the gearbox's data and edges registers, whose reset comes from rst_word_n: -1.31 ns at the
fast corner, before repair. The pair registers that feed those registers meet the same race in
their hold check, and their exception went in before the first run with a built tree.

## Cause

clk_125 is divided from clk_word and then passes its own tree of 1324 sinks, so it reaches its
registers later than clk_word reaches the gearbox, by 0.67 ns at the fast corner and 1.75 ns at the
slow one in the final run. A timer that knows nothing of the gearbox's enable checks each pair
register against the clk_word edge at which the clk_125 registers take it, and a register released
by rst_word_n against the same edge. With both Liberty corners in one session, the fast corner's
check also took clk_125's source path up to the divider at the slow corner's delay, which added
about 0.9 ns of pessimism to the removal figure above.

## Fix

Two exceptions in flow/constraint.sdc, each with its reason beside it:

- The gearbox forms a pair only on the clk_word edges where clk_125 falls, so the pair registers are
  checked for hold one clk_word period later (`set_multicycle_path -hold 1`). Setup stays a single
  clk_word period.
- The release of rst_word_n at clk_125 registers (the gearbox's data and edges registers and clk_125's
  reset synchronizer) is checked for recovery only. Whatever those registers take in the cycle of the
  release is dropped, because everything after them stays in reset until rst_125_n releases two
  clk_125 edges later.

An RTL change would remove the second exception: reset the gearbox's clk_125 registers from
rst_125_n, as every other clk_125 register is.
