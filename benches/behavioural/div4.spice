* div4 stand-in: synchronous divide by 2 and 4
.subckt div4 clk clk2 clk4 vdd vss
abr [clk] [dclk] wolim_adc
ainv c2 c2b_in wolim_inv
a2 c2b_in dclk null null c2 c2b wolim_dff
ax [c2 c4] t4 wolim_xor
a4 t4 dclk null null c4 c4b wolim_dff
aout [c2 c4] [clk2 clk4] wolim_dac
.ends div4
