* clkbuf stand-in: comparator to CMOS levels with 20 ps edges
.subckt clkbuf inp inn clk clkb vbn vdd vss
bc c vss v = v(vdd) * (0.5 + 0.5 * tanh((v(inp) - v(inn)) / 0.01))
rc c clk 1k
cc clk vss 20f
bcb cb vss v = v(vdd) * (0.5 - 0.5 * tanh((v(inp) - v(inn)) / 0.01))
rcb cb clkb 1k
ccb clkb vss 20f
.ends clkbuf
