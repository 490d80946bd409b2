* demux4 stand-in: two retime flops, shift register and load register
.subckt demux4 d r1 clk clkb clk2 clk4 q0 q1 q2 q3 vdd vss
abr [d r1 clk clkb clk2 clk4] [dd dr1 dclk dclkb dclk2 dclk4] wolim_adc
ar1 dd dr1 null null t1 t1b wolim_dff
ar2 t1 dclkb null null t2 t2b wolim_dff
as0 t2 dclk null null s0 s0b wolim_dff
as1 s0 dclk null null s1 s1b wolim_dff
as2 s1 dclk null null s2 s2b wolim_dff
as3 s2 dclk null null s3 s3b wolim_dff
aen [dclk2 dclk4] en wolim_nor
* load register, enabled while clk2 and clk4 are both low
aenb en enb wolim_inv
aa0 [en s3] m0 wolim_and
ah0 [enb o0] h0 wolim_and
ao0 [m0 h0] n0 wolim_or
af0 n0 dclkb null null o0 o0b wolim_dff
aa1 [en s2] m1 wolim_and
ah1 [enb o1] h1 wolim_and
ao1 [m1 h1] n1 wolim_or
af1 n1 dclkb null null o1 o1b wolim_dff
aa2 [en s1] m2 wolim_and
ah2 [enb o2] h2 wolim_and
ao2 [m2 h2] n2 wolim_or
af2 n2 dclkb null null o2 o2b wolim_dff
aa3 [en s0] m3 wolim_and
ah3 [enb o3] h3 wolim_and
ao3 [m3 h3] n3 wolim_or
af3 n3 dclkb null null o3 o3b wolim_dff
aout [o0 o1 o2 o3] [q0 q1 q2 q3] wolim_dac
.ends demux4
