* Tail bias: the 50 uA reference mirrored into vbn
.subckt bias iref vbn vdd vss

* reference diode
* tail unit, 25 uA/um at L 0.5, gm/ID 6.7 and vgs 0.57 V from the nmos tt table
XM1 iref iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* mirror up to 100 uA
* two tail units, whose drain sits near vdd - vsg and so matches XM1
XM2 pg iref vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2

* pmos mirror
* 6.4 uA/um at L 0.5, gm/ID 7 and vsg 0.63 V from the pmos tt table (0.67 V at ss_hot),
* which leaves XM2 0.47 V at 1.14 V
XM3 pg pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
XM4 vbn pg vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4

* vbn diode
* Two tail units at 100 uA hold vbn at about 1.2 kohm against the several pF of tail
* gates it carries across the lane.
XM5 vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1 m=2

* wire loads
* iref 100 um from its pin, vbn 200 um to the CML blocks
cw_iref iref vss 16f
cw_pg pg vss 8f
cw_vbn vbn vss 31f
.ends bias
