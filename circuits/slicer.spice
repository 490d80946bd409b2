* StrongARM slicer with SR output latch
.subckt slicer inp inn clk q qb vdd vss

* tail
* 6 um gives a tail current of about 1 mA at the start of evaluation, 352 uA/um at vgs 1.2 from the nmos tt table
XM0 tail clk vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* input pair
* W L of 0.65 um2 holds the pair's offset sigma to 6.8 mV with the kit's 3.9 mV um mismatch coefficient
* (the whole slicer gave 8.5 mV over 25 mismatch samples at tt); at the 0.85 V input common mode
* gm/ID is 4.9 and 112 uA/um from the nmos tt table
XM1 xp inp tail vss sg13_lv_nmos w=5u l=0.13u ng=2
XM2 xn inn tail vss sg13_lv_nmos w=5u l=0.13u ng=2

* regenerative pairs
* they regenerate near vgs 0.6 V, gm/ID 10.4 and 18 uA/um (nmos tt table), 13 uA/um at ss_hot;
* wider devices add as much capacitance as gm and gave no faster decision
XM3 sp sn xp vss sg13_lv_nmos w=2u l=0.13u ng=1
XM4 sn sp xn vss sg13_lv_nmos w=2u l=0.13u ng=1
* the pmos carries 12.8 uA/um at vsg 0.6 V (pmos tt table), so 1.5 um keeps the pairs near balance
XM5 sp sn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1
XM6 sn sp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1

* precharge
* 1 um restores every node to vdd within the 500 ps low phase at ss_hot (173 uA/um at vsg 1.2, pmos tt
* table); smaller ones left a memory of the last decision
XM7 sp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM8 sn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM9 xp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM10 xn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* set and reset inverters
* sp and sn see only these inverters, whose load does not depend on the held state, so the latch below
* adds no hysteresis; minimum pmos-to-nmos ratio 2 from the inverter table
XM11 reset sn vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM12 reset sn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XM13 set sp vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XM14 set sp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* output drivers
* q is pulled up by sp directly and down one inverter after sn; 1.2 um and 0.6 um drive the retime flop
* and about 5 fF of route in one FO4 (66.7 ps at tt, 92 ps at ss_hot from the inverter table)
XM15 q sp vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM16 q reset vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
XM17 qb sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1
XM18 qb set vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* keepers
* they hold q and qb through the precharge and are four times weaker than the drivers
XM19 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM20 q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
XM21 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
XM22 qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* wire loads
cw_sp sp vss 1f
cw_sn sn vss 1f

.ends slicer
