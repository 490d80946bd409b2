# Root of the clk_125 tree in the stock flow

## What failed

The gearbox divides clk_word by two in a register whose output drives the 1324 clock pins of the
clk_125 registers, the gearbox's own toggle and pairing logic, and the clk_125 port. A clock created
on the register's own output is known to stop the clock tree builder, so the flow puts a buffer
(clk_125_root) in front of the clock pins right after synthesis, and the SDC creates clk_125 on its
output. The first runs of the stock flow on ihp-sg13g2 still went wrong:

- `insert_buffer` without `-buffer_name` stopped OpenROAD with signal 11 in `makeNewInstName`.
- With a name, the clock tree builder skipped clk_125 (CTS-0105, "Net net1 already has clock buffer
  clk_125_root") and left its 1323 clock pins on one sg13g2_buf_8.
- Once the tree was built, clk_125 reached its registers 3.0 ns after clk_word at our clk_word port
  at the slow corner, against 0.35 ns for the clk_word registers.

## Cause

The tree builder skips a clock net that a buffer of the resizer's own (source type TIMING) already
drives, and `insert_buffer` marks its buffers so. The late clock came from the register's output
net. The placer's buffer removal took out the synthesis buffers between the register and the
gearbox's pairing multiplexers, so their select pins and the clock root shared one net, which the
resizer then split with two sg13g2_buf_1 (0.94 ns at slow). With that fixed, the clk_125 port on the
same net pulled a long wire to the die's edge, and the register's output took 0.84 ns at slow.

## Fix

`flow/clock_root.tcl`, the flow's PRE_SYNTH_TCL, leaves the divider register with two loads:
clk_125_data, which drives the port and the gearbox's logic, and clk_125_root, which drives the clock
pins. Both are named again after `insert_buffer` (which makes the given name unique), marked as
netlist cells, and held with the register's net by `set_dont_touch`. The tree builder then builds
clk_125 over all its sinks, and in the final run clk_125 reaches its registers 2.09 ns after clk_word
at the port at the slow corner (register 0.53 ns, clk_125_root 0.26 ns, tree 0.95 ns), against
0.34 ns for the clk_word registers.
