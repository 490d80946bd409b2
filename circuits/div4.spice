* Resetless divider by 2 and 4
.subckt div4 clk clk2 clk4 vdd vss

* Static master-slave flop, rising edge of ck, master open while ck is low;
* sized as the demultiplexer's flop
.subckt divflop d ck ckb q vdd vss
XM1 d ckb m1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 d ck m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM3 m2 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 m2 m1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5 m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM6 m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XM7 m3 ck m1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM8 m3 ckb m1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XM9 m2 ck s1 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM10 m2 ckb s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM11 q s1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 q s1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM13 s3 q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM14 s3 q vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
XM15 s3 ckb s1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM16 s3 ck s1 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends divflop

* local clock buffer
* two flops and 3 fF of route, 0.3 um nmos with pmos-to-nmos ratio 2 (inverter table)
XM1 cn clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2 cn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3 cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4 cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* divide by 2
* minimum-ratio inverter, its load is one flop input and the pass gates below
XM5 h2b h2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM6 h2b h2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XF1 h2b cp cn h2 vdd vss divflop

* divide by 4, toggling while h2 is high
* pass gates as wide as the flop input gate
XM7 h4b h4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM8 h4b h4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
XM9 h4 h2b t4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM10 h4 h2 t4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM11 h4b h2 t4 vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM12 h4b h2b t4 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XF2 t4 cp cn h4 vdd vss divflop

* output drivers
* 1 um nmos for four demultiplexer enable gates and about 25 fF of route across them, a taper of
* three from the 0.3 um stage (2.0 fF/um input from the inverter table)
XM13 o2 h2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM14 o2 h2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM15 clk2 o2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM16 clk2 o2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
XM17 o4 h4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM18 o4 h4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM19 clk4 o4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM20 clk4 o4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2

* wire loads
cw_cp cp vss 3f
cw_cn cn vss 3f

.ends div4
