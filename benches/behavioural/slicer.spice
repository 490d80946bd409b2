* slicer stand-in: a flop sampling the sign of the input on clk rising
.subckt slicer inp inn clk q qb vdd vss
bd d vss v = v(inp) > v(inn) ? 1.2 : 0
abr [d clk] [dd dclk] wolim_adc
aff dd dclk null null dq dqb wolim_dff
aout [dq dqb] [q qb] wolim_dac
.ends slicer
