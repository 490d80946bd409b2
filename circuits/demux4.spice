* Retime flops and 1:4 demultiplexer
.subckt demux4 d r1 clk clkb clk2 clk4 q0 q1 q2 q3 vdd vss

* Static master-slave flop, rising edge of ck. The master is open while ck is
* low. ckb must be ck through one inverter, so both phases come from the local
* clock buffers below.
.subckt dmxflop d ck ckb q vdd vss
* input gate and master inverter, 0.3 um nmos and 0.5 um pmos: one FO4 into the slave gate
* (66.7 ps at tt, 92 ps at ss_hot from the inverter table)
XM1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 d ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* master keeper, minimum width so that the input gate overrides it
XM5 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM6 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7 m3 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8 m3 ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
* slave gate and output inverter, sized as the master
XM9 m2 ck s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM10 m2 ckb s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM11 q s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 q s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
* slave keeper, minimum width
XM13 s3 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM14 s3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XM15 s3 ckb s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 s3 ck s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends dmxflop

* r1 buffer
* Four stages, minimum width in front, so that the first retime flop clocks no earlier than the
* second one (dat0 takes both on clkb) and edg1 gets the buffer delay as extra capture time:
* r1 to rp rises in 144 ps at tt and 201 ps at ss_hot, clkb to bp in 141 and 196 ps.
XM1 ra r1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM2 ra r1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3 rb ra vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM4 rb ra vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM5 rn rb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 rn rb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM7 rp rn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8 rp rn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* clk buffer
* 0.5 um nmos for five flops and 8 fF of route (2.0 fF/um input from the inverter table), about two
* FO4; clk to cp rises in 176 ps at tt and 245 ps at ss_hot
XM9 cn clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM10 cn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM11 cp cn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM12 cp cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* clkb buffer for the second retime flop, matched to the r1 buffer
XM13 bn clkb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM14 bn clkb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM15 bp bn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM16 bp bn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* clkb buffer for the output register
* Two more stages put the load edge 327 ps after clkb at tt (463 ps at ss_hot), so that the enable
* settles about 400 ps ahead of it at every corner; sized as the clk buffer for four flops.
XM17 on bp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM18 on bp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM19 op on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM20 op on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* load enable
* The enable is registered on clk so that it changes half a period away from the clkb edge that
* loads the word, whatever the divider's delay. It is high for the clk period after the edge at
* which clk2 and clk4 were both high, that is while both are low.
* Long channels slow the gate down, so that clk2 and clk4 from an early divider (100 ps ahead at
* ff_cold) still change 110 ps after cp rises.
XM21 na clk2 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
XM22 na clk4 vdd vdd sg13_lv_pmos w=0.3u l=0.25u ng=1
XM23 na clk2 nx vss sg13_lv_nmos w=0.3u l=0.25u ng=1
XM24 nx clk4 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1
XM25 both na vss vss sg13_lv_nmos w=0.15u l=0.3u ng=1
XM26 both na vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
XF11 both cp cn enq vdd vss dmxflop
* enable drivers, 0.6 um nmos for eight pass gates and 7 fF of route each, about one FO4
XM27 enb enq vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM28 enb enq vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM29 en enb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM30 en enb vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1

* retime
XF1 d rp rn t1 vdd vss dmxflop
XF2 t1 bp bn t2 vdd vss dmxflop

* shift register
XF3 t2 cp cn s0 vdd vss dmxflop
XF4 s0 cp cn s1 vdd vss dmxflop
XF5 s1 cp cn s2 vdd vss dmxflop
XF6 s2 cp cn s3 vdd vss dmxflop

* load or hold
* Pass gates as wide as the flop input gate. A minimum-width hold gate could not pull the master
* back within the 300 ps left at tt when the enable fell early.
XM31 s3 en l0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM32 s3 enb l0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM33 q0 enb l0 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM34 q0 en l0 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM35 s2 en l1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM36 s2 enb l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM37 q1 enb l1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM38 q1 en l1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM39 s1 en l2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM40 s1 enb l2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM41 q2 enb l2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM42 q2 en l2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM43 s0 en l3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM44 s0 enb l3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM45 q3 enb l3 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM46 q3 en l3 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* output register
XF7 l0 op on q0 vdd vss dmxflop
XF8 l1 op on q1 vdd vss dmxflop
XF9 l2 op on q2 vdd vss dmxflop
XF10 l3 op on q3 vdd vss dmxflop

* wire loads
* clock and enable routes about 40 um across the cell plus one via stack a flop
cw_cp cp vss 8f
cw_cn cn vss 8f
cw_op op vss 8f
cw_on on vss 8f
cw_en en vss 7f
cw_enb enb vss 7f
* short local routes
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_rp rp vss 3f
cw_t2 t2 vss 3f

.ends demux4
