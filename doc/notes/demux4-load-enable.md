# Demultiplexer load enable

## What failed

The first demux4 decoded its load enable as NOR(clk2, clk4) and used it directly on the output
register, which is clocked by clkb. In the demux bench at tt, the run with clk4 100 ps early gave 39
errors in 157 bits, each word bit reading as the OR of two successive samples. At ss_hot every word
read all ones.

## Cause

The divider switches clk2 and clk4 about 320 ps after clk at tt and 420 ps at ss_hot, and the NOR
gate adds 100 to 150 ps more. The enable therefore changed 200 to 300 ps before the clkb edge that
loads the output register, and with the divider 100 ps late only 95 ps before it. The hold pass gates
were minimum width and could not pull the master back before it closed (tt), and at ss_hot a slow
enable edge left the master at 0.65 V when its nmos pass device turned off, so it fell back to the
old value.

## Fix

The enable is now AND(clk2, clk4) captured by a flop on clk and buffered, so it changes one flop delay
after clk whatever the divider's delay and skew, and it is high for the clk period after clk2 and clk4
fall. The output register runs on clkb through four stages, which puts its load edge 327 ps after
clkb at tt and 463 ps at ss_hot, about 400 ps after the enable settles. The hold pass gates are as wide
as the load pass gates. The gate in front of the enable flop has long channels, so that clk2 and clk4
from a divider 100 ps early still change 110 ps after the flop's clock at ff_cold. The demux bench has
no errors at tt, ss_hot and ff_cold with clk4 100 ps late and 100 ps early.

## Local clock buffers

A first attempt delayed r1 with one slow long-channel inverter between the two clock phases. That
skewed rn against rp by about 100 ps, so the flop's nmos pass device closed long before its pmos and
the setup time grew to the whole buffer delay. The r1 buffer is now four ordinary stages. It is
matched to the buffer of the second retime flop, so that dat0, which both flops take on clkb, has no
hold race: r1 to rp rises in 144 ps at tt, 201 ps at ss_hot and 105 ps at ff_cold, and clkb to bp in
141, 196 and 105 ps.
