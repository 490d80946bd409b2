* Phase interpolator: shaped I and Q with sign selection, eight steering cells
.subckt pi ip in qp qn sgn_i sgn_q t0 t1 t2 t3 t4 t5 t6 t7 outp outn vbn vdd vss

* control complements
* static CMOS levels, minimum inverters
XMsip sgn_ib sgn_i vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsin sgn_ib sgn_i vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMsqp sgn_qb sgn_q vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMsqn sgn_qb sgn_q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt0p tb0 t0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt0n tb0 t0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt1p tb1 t1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt1n tb1 t1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt2p tb2 t2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt2n tb2 t2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt3p tb3 t3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt3n tb3 t3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt4p tb4 t4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt4n tb4 t4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt5p tb5 t5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt5n tb5 t5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt6p tb6 t6 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt6n tb6 t6 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
XMt7p tb7 t7 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
XMt7n tb7 t7 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* tail bias
* The tails run from their own wide unit, 24 um at 50 uA, whose vdss at ss_hot is 0.153 V against
* 0.175 V for a 12 um unit and 0.29 V for the lane's 2 um unit (operating point of the kit model).
* 1.9 uA/um, gm/ID 15 from the nmos ss_hot table; the pmos at 6.25 uA/um needs 0.67 V at ss_hot.
XMB1 pmirror vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMB2 pmirror pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* local references
* A tail copies its unit only where their drains sit alike, and the tails' drains sit one pair vgs and
* one switch drop below the clocks' common mode, 0.26 V at ss_hot to 0.41 V at ff_cold. So each unit
* sits under a one-unit replica of its tails' switch and pair, the pair's gates on the pairs' own
* inputs, and its gate hangs from the top of the stack through a level shift. The shift is a quarter
* unit in rppd, 0.33 V at every corner, which holds the top at 0.64 to 0.66 V, where both the replica
* pair and XMB3 stay in saturation. Its current comes in by its own pmos and leaves by its own vbn
* device, so only their mismatch reaches the unit. No tail is cascoded.

* shaping stage reference
XMB3 topi pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMRia topi ip repsi vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRib topi in repsi vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRqa topi qp repsi vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRqb topi qn repsi vss sg13_lv_nmos w=1u l=0.13u ng=1
* an eighth of a shaping pair, 4 um at 12.5 uA/um, split over the four clock lines so that I and Q
* carry the same load. On ip and in alone it moved the PI's quadrant error at ss_hot to 6.3 ps.
XMRis repsi vdd repi vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* an eighth of a sign switch
XMB4 repi vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4
* one tail unit
XMSi topi pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRSi topi vtail vss rppd w=0.5u l=50u
XMKi vtail vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
* a quarter of XMB2 and a quarter of XMB1, 12.5 uA. The 1 by 1.2 um sink matches the pmos within
* 1 % at the three corners with its drain at 0.31 V, where a 0.5 by 0.5 um one sank 17 % less.
* 50 um of rppd: 60 um left XMB3 3 % short at ss_hot, and below 50 um the replica pair's drain
* falls far enough below the pairs' that the tails run 3 % above the rule at ff_cold.
XCSi topi vtail cap_cmim w=26u l=26u
* 1 pF across the shift makes the unit a diode above 1/(2 pi 26 kohm 1 pF), 6 MHz, which holds the
* gate line harder against the sign flips' kicks. It took the PI's quadrant error at ss_hot from 5.0
* to 3.5 ps.

* cell reference
XMB5 topc pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMRca topc gip repsc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRcb topc gin repsc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRcc topc gqp repsc vss sg13_lv_nmos w=1u l=0.13u ng=1
XMRcd topc gqn repsc vss sg13_lv_nmos w=1u l=0.13u ng=1
* a third of a cell pair, 4 um at 12.5 uA/um, split over the four shaped lines like the one above
XMRcs repsc vdd repc vss sg13_lv_nmos w=2.67u l=0.13u ng=1
* a third of a cell switch
XMB6 repc vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4
* one tail unit
XMSc topc pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRSc topc vtailc vss rppd w=0.5u l=50u
XMKc vtailc vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
* as XMSi, XRSi and XMKi
XCSc topc vtailc cap_cmim w=26u l=26u
* as XCSi
* gate line decoupling
* 2 pF from each gate line to ground takes the sign flips' kicks through the tails' gate-drain
* capacitance, which the 26 kohm shift alone let through to the cells' current.
XCDi vtail vss cap_cmim w=36.5u l=36.5u
XCDc vtailc vss cap_cmim w=36.5u l=36.5u

* I shaping stage
* The straight and crossed pairs share the loads, and the sign switch picks one of them.
XMia sin ip csi_s vss sg13_lv_nmos w=16u l=0.13u ng=4
XMib sip in csi_s vss sg13_lv_nmos w=16u l=0.13u ng=4
XMic sip ip csi_x vss sg13_lv_nmos w=16u l=0.13u ng=4
XMid sin in csi_x vss sg13_lv_nmos w=16u l=0.13u ng=4
* 12.5 uA/um at balance, gm/ID 11.5 and vgs 0.57 from the nmos tt table, gain 2.8, so 200 mV switches it
XMis csi_s sgn_i taili vss sg13_lv_nmos w=12u l=0.13u ng=4
XMix csi_x sgn_ib taili vss sg13_lv_nmos w=12u l=0.13u ng=4
* triode at vgs 0.88, 52 mV at 360 uA at ss_hot, where the 6 um switch dropped 100 mV
XMit taili vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=8
* eight tail units, 400 uA
XRip vdd sip vss rppd w=1u l=4.5u
XRin vdd sin vss rppd w=1u l=4.5u
* 1.2 kohm, 0.48 V full swing at 0.96 V common mode
XCi sip sin cap_cmim w=8u l=8u
* 96 fF across, first pole near 250 ps with the drains and the second section
XRi2p sip gip vss rppd w=0.5u l=3.7u
XRi2n sin gin vss rppd w=0.5u l=3.7u
XCi2 gip gin cap_cmim w=4u l=4u
* 2 kohm and 24 fF across plus eight pair gates, second pole near 200 ps

* Q shaping stage
* The straight and crossed pairs share the loads, and the sign switch picks one of them.
XMqa sqn qp csq_s vss sg13_lv_nmos w=16u l=0.13u ng=4
XMqb sqp qn csq_s vss sg13_lv_nmos w=16u l=0.13u ng=4
XMqc sqp qp csq_x vss sg13_lv_nmos w=16u l=0.13u ng=4
XMqd sqn qn csq_x vss sg13_lv_nmos w=16u l=0.13u ng=4
* 12.5 uA/um at balance, gm/ID 11.5 and vgs 0.57 from the nmos tt table, gain 2.8, so 200 mV switches it
XMqs csq_s sgn_q tailq vss sg13_lv_nmos w=12u l=0.13u ng=4
XMqx csq_x sgn_qb tailq vss sg13_lv_nmos w=12u l=0.13u ng=4
* triode at vgs 0.88, 52 mV at 360 uA at ss_hot, where the 6 um switch dropped 100 mV
XMqt tailq vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=8
* eight tail units, 400 uA
XRqp vdd sqp vss rppd w=1u l=4.5u
XRqn vdd sqn vss rppd w=1u l=4.5u
* 1.2 kohm, 0.48 V full swing at 0.96 V common mode
XCq sqp sqn cap_cmim w=8u l=8u
* 96 fF across, first pole near 250 ps with the drains and the second section
XRq2p sqp gqp vss rppd w=0.5u l=3.7u
XRq2n sqn gqn vss rppd w=0.5u l=3.7u
XCq2 gqp gqn cap_cmim w=4u l=4u
* 2 kohm and 24 fF across plus eight pair gates, second pole near 200 ps

* steering cells, t high puts the cell on Q
* pairs 6u: 75 uA a side, 12.5 uA/um, gm/ID 11.7 and vgs 0.57 from the nmos tt table, 37 mV less
* vgs at ss_hot than the 4 um pair, which the tails below them need for headroom
* switches 8u: triode at vgs 0.88, 29 mV at 135 uA at ss_hot
* tails: three units, 150 uA
XM0ia outn gip ci0 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM0ib outp gin ci0 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM0qa outn gqp cq0 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM0qb outp gqn cq0 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM0si ci0 tb0 tail0 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM0sq cq0 t0 tail0 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM0t tail0 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM1ia outn gip ci1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM1ib outp gin ci1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM1qa outn gqp cq1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM1qb outp gqn cq1 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM1si ci1 tb1 tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1sq cq1 t1 tail1 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1t tail1 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM2ia outn gip ci2 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2ib outp gin ci2 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2qa outn gqp cq2 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2qb outp gqn cq2 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM2si ci2 tb2 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2sq cq2 t2 tail2 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM2t tail2 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM3ia outn gip ci3 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3ib outp gin ci3 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3qa outn gqp cq3 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3qb outp gqn cq3 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM3si ci3 tb3 tail3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3sq cq3 t3 tail3 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM3t tail3 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM4ia outn gip ci4 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM4ib outp gin ci4 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM4qa outn gqp cq4 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM4qb outp gqn cq4 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM4si ci4 tb4 tail4 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4sq cq4 t4 tail4 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM4t tail4 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM5ia outn gip ci5 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM5ib outp gin ci5 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM5qa outn gqp cq5 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM5qb outp gqn cq5 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM5si ci5 tb5 tail5 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5sq cq5 t5 tail5 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM5t tail5 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM6ia outn gip ci6 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM6ib outp gin ci6 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM6qa outn gqp cq6 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM6qb outp gqn cq6 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM6si ci6 tb6 tail6 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM6sq cq6 t6 tail6 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM6t tail6 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3
XM7ia outn gip ci7 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM7ib outp gin ci7 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM7qa outn gqp cq7 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM7qb outp gqn cq7 vss sg13_lv_nmos w=6u l=0.13u ng=4
XM7si ci7 tb7 tail7 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM7sq cq7 t7 tail7 vss sg13_lv_nmos w=8u l=0.13u ng=4
XM7t tail7 vtailc vss vss sg13_lv_nmos w=24u l=0.5u ng=4 m=3

* output loads
XRop vdd outp vss rppd w=1u l=1.8u
XRon vdd outn vss rppd w=1u l=1.8u
* 500 ohm, 0.6 V full swing, 0.9 V common mode

* estimated wire loads
* shaper outputs 40 um with two vias, cell gates 30 um, outputs 40 um to the buffers
cw_sip sip vss 8f
cw_sin sin vss 8f
cw_sqp sqp vss 8f
cw_sqn sqn vss 8f
cw_gip gip vss 6f
cw_gin gin vss 6f
cw_gqp gqp vss 6f
cw_gqn gqn vss 6f
cw_outp outp vss 8f
cw_outn outn vss 8f
.ends pi
