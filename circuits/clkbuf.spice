* CML to CMOS clock buffer: two CML gain stages, AC-coupled self-biased inverters, cross-coupled drivers
.subckt clkbuf inp inn clk clkb vbn vdd vss

* tail bias
* The tails run from their own wide unit, 24 um at 50 uA, whose vdss at ss_hot is 0.153 V against
* 0.175 V for a 12 um unit and 0.29 V for the lane's 2 um unit (operating point of the kit model).
* 1.9 uA/um, gm/ID 15 from the nmos ss_hot table; the pmos at 6.25 uA/um needs 0.67 V at ss_hot.
XMB1 pmirror vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 pmirror pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* local reference
* As in the interpolator, the unit sits under a one-unit replica of the input pair, its gates on the
* buffer's inputs, and its gate hangs from the top of the stack through a quarter-unit level shift in
* rppd (0.33 V), so its drain follows the tails' drains over the corners.
XMB3 top pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMRa top inn rep vss sg13_lv_nmos w=3u l=0.13u ng=1
XMRb top inp rep vss sg13_lv_nmos w=3u l=0.13u ng=1
* half the input pair, 25 uA a side at 8.3 uA/um. The limiting stage's tail sits 20 to 35 mV below
* the input stage's, which costs it under 4 %, so one reference serves both. A replica on fn and fp,
* the limiting pair's own inputs, latched at start-up with the tails full on and fn and fp at 0.08 V,
* because those nodes hang from the input stage's load.
XMB4 rep vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4
* one tail unit
XMS top pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRS top vtail vss rppd w=0.5u l=50u
XMK vtail vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
* a quarter of XMB2 and a quarter of XMB1, 12.5 uA, as in the interpolator
XCS top vtail cap_cmim w=26u l=26u
* 1 pF across the shift, as in the interpolator

* input stage
XMa fp inn csa vss sg13_lv_nmos w=6u l=0.13u ng=2
XMb fn inp csa vss sg13_lv_nmos w=6u l=0.13u ng=2
* 8.3 uA/um at balance, gm/ID 13.2 and vgs 0.53 from the nmos tt table. The 4 um pair's 0.57 V
* left its tail at ss_hot too little above vdss under the interpolator's 0.82 V common mode, and
* 6 um still keeps the second buffer on the same interpolator to a few fF.
XMta csa vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=2
* two tail units, 100 uA
XRa vdd fp vss rppd w=0.5u l=11.4u
XRb vdd fn vss rppd w=0.5u l=11.4u
* 6 kohm, gain 3.4 (2.8 at ss_hot), 0.6 V full swing at 0.9 V common mode

* limiting stage
XMc ap0 fn csb vss sg13_lv_nmos w=8u l=0.13u ng=4
XMd an0 fp csb vss sg13_lv_nmos w=8u l=0.13u ng=4
* 12.5 uA/um at balance, gm/ID 11.5 from the nmos tt table, switched fully by 0.25 V,
* which the first stage gives at the lowest interpolator swing
XMtb csb vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=4
* four tail units, 200 uA
XRc vdd ap0 vss rppd w=0.5u l=7.6u
XRd vdd an0 vss rppd w=0.5u l=7.6u
* 4 kohm, 0.8 V full swing at every interpolator code; at ss_hot the first inverters
* need the 0.2 V that this leaves after the coupling to reach both rails

* trip-point replica
XMrp trip trip vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XMrn trip trip vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* same devices as the first stage, so its bias sits at their switching point

* coupling and bias
XCp ap0 ap cap_cmim w=4.1u l=4.1u
XCn an0 an cap_cmim w=4.1u l=4.1u
* 25 fF against about 7 fF of first-stage gate and wire (2 fF/um from the inverter table)
XRp trip ap vss rppd w=0.5u l=19u
XRn trip an vss rppd w=0.5u l=19u
* 10 kohm, 0.3 ns with the coupling capacitor, corner 500 MHz. The time constant must stay this
* short, because a code step leaves a baseline shift on each coupling node that has to die out
* within the code (at 20 kohm and 50 fF the PI's quadrant error reached 3.2 ps at ss_hot). At
* 5 kohm and 50 fF the network loaded the limiting stage at 1 GHz, and ap0 swung 17 % less at
* ss_hot.

* first stage
XM1pp b1p ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM1pn b1p ap vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM1np b1n an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM1nn b1n an vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* the inverter table's 1u/2u cell (FO4 67 ps at tt, 92 ps at ss_hot), gain about 5 at its trip point.
* A half cell, which we had first, barely turns on at ss, 1.14 V and -20 C and could not swing its
* output within a half period there, so clk's duty-cycle error reached 95 ps.

* first-stage keepers
* The limiting stage's tail current ripples at twice the clock frequency, so ap and an carry the
* same common-mode ripple, and each chain alone would switch away from the differential crossing.
* Cross-coupled at the first inverters, the two chains switch together. 0.6u/0.3u is a third of
* the table's cell, which the 0.4 V that reaches the inverters at ss_hot still flips.
XMk1pp b1n b1p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMk1pn b1n b1p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMk1np b1p b1n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMk1nn b1p b1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* second stage
XM2pp b2p b1p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM2pn b2p b1p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XM2np b2n b1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XM2nn b2n b1n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* same size as the first stage

* third stage
XM3pp b3p b2p vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM3pn b3p b2p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XM3np b3n b2n vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XM3nn b3n b2n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* fan-out 2

* cross-coupled keepers align the two phases
XMkpp b3n b3p vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMkpn b3n b3p vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMknp b3p b3n vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMknn b3p b3n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* a seventh of the third stage, so they pull skew in without slowing the edge

* drivers
XM4pp clk b3p vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM4pn clk b3p vss vss sg13_lv_nmos w=4u l=0.13u ng=2
XM4np clkb b3n vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
XM4nn clkb b3n vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* fan-out 2; drives a slicer clock pin (about 10 fF) or the digital loads (about 20 fF of
* demux4 and div4 clock inverters) plus route

* output keepers
* dclk drives about 12 fF more gate than dclkb (the div4, the larger clk inverters of the demux4
* and two more retime inputs), which delays it by some 6 ps at ss_hot. Twice the table's cell,
* half the driver, takes about a third of that out.
XMkopp clkb clk vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMkopn clkb clk vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMkonp clk clkb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
XMkonn clk clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* estimated wire loads
* coupling nodes 5 um, outputs 30 um with one via
cw_ap ap vss 1f
cw_an an vss 1f
cw_clk clk vss 5f
cw_clkb clkb vss 5f
.ends clkbuf
