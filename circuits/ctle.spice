* Source-degenerated CTLE with termination, common-mode reference and cal isolation
.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd vss

* termination, 50 ohm a side
* 257 ohm/sq and 70 ohm.um of heads from a tt sweep of rppd
XRT1 inp vcm vss rppd w=6u l=0.9u
XRT2 inn vcm vss rppd w=6u l=0.9u

* common-mode reference
* VCM sits at 0.8 vdd (0.96 V at tt, 0.91 V at ss_hot) so that the pair's sources stay near
* 0.35 V and the tails keep their headroom. The divider draws 50 uA.
XRV1 vdd vcm vss rppd w=0.5u l=9.07u
XRV2 vcm vss vss rppd w=0.5u l=37.08u
* 1.35 pF, 1.5 fF/um2
XCV vcm vss cap_cmim w=30u l=30u

* cal complement
XMI1 calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI2 calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* cal isolation
* The switches are PMOS alone because an NMOS at the 0.96 V common mode would see only
* 0.24 V of gate drive. Series: 134 ohm at tt and 170 ohm at ss_hot, from 1/gm of 0.31 mS/um
* at vsg 0.96 V in the pmos tt table (0.25 mS/um ss_hot).
XMSP inp cal gp vdd sg13_lv_pmos w=24u l=0.13u ng=4
XMSN inn cal gn vdd sg13_lv_pmos w=24u l=0.13u ng=4
* shunt to VCM, 270 ohm at tt by the same table
XMHP gp calb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=2
XMHN gn calb vcm vdd sg13_lv_pmos w=12u l=0.13u ng=2

* input pair
* 15.6 uA/um at 1 mA, gm/ID 11.1, vgs 0.58 V and fT 16.5 GHz from the nmos tt table
XM1 outn gp sp vss sg13_lv_nmos w=64u l=0.13u ng=8
XM2 outp gn sn vss sg13_lv_nmos w=64u l=0.13u ng=8

* loads
* 300 ohm at 1 mA puts the output common mode 0.3 V below vdd, 0.25 mA/um of rppd width
XRL1 vdd outn vss rppd w=4u l=4.4u
XRL2 vdd outp vss rppd w=4u l=4.4u

* tail bias
* The tails run from their own wide unit, 12 um at 50 uA, whose vdss is 0.17 V at ss_hot
* against 0.29 V for the lane's 2 um unit (operating point of the kit model). With the 2 um
* unit the tails sat 38 mV above vdss at ss_hot.
XMB1 pmirror vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* 6.25 uA/um, vsg 0.67 V at ss_hot from the pmos table
XMB2 pmirror pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMB3 top pmirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* tail reference
* A tail copies its unit only where their drains sit alike, and the tails' drains sit on sp and sn,
* one pair vgs below the input common mode, 0.32 V at ss_hot to 0.44 V at ff_cold. As a diode the
* unit sat at its own vgs, 0.38 to 0.35 V, and the tails carried -3.0 to +8.2 % against the rule.
* So the unit sits under a one-unit replica of the pair, with its gates on gp and gn, and its gate
* hangs from the top of the stack through a level shift, as in the interpolator. No tail is cascoded.
XMRP top gp rep vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMRN top gn rep vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* a twentieth of a pair side, 3.2 um at 15.6 uA/um, split over gp and gn so that both inputs carry
* the same load and the differential signal cancels in it
XMB4 rep vtail vss vss sg13_lv_nmos w=12u l=0.5u ng=2
* one tail unit, 4.2 uA/um, gm/ID 11.5 from the nmos ss_hot table
XMBS top pmirror vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XRBSA top shift vss rppd w=0.5u l=25u
XRBSB shift vtail vss rppd w=0.5u l=25u
XMBK vtail vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
* a quarter of XMB2 and a quarter of XMB1, 12.5 uA, through 50 um of rppd in two halves that
* stand side by side. The shift is 0.33 V at every corner, because the current tracks 1/R of rppd,
* and holds the top of the stack at 0.68 to 0.71 V, where the replica and XMB3 stay in saturation.
* The sink is the interpolator's 1 by 1.2 um device, which matches the quarter pmos within 1 %.
* 40 um of rppd put the tails at +1.8, +0.7 and +3.3 % (tt, ss_hot, ff_cold) and 60 um at -1.1,
* -2.8 and +0.6 %. The tails' 1.3 pF of gate holds the line: after a 20 mV supply step it moves
* under 1 mV and is back within 0.2 mV in 15 ns at every corner, so the shift has no capacitor.

* tails, 20 units of 50 uA each
XMT1 sp vtail vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=20
XMT2 sn vtail vss vss sg13_lv_nmos w=12u l=0.5u ng=2 m=20

* degeneration
* The base resistor alone (code 6) is 1400 ohm. Each leg brings the total down by a factor
* of 1.26, to 350 ohm with all six legs on (code 0), which gives near-equal boost steps in
* dB and 0 dB of DC gain at code 0. A leg is two rppd halves around its switch. Each switch
* is sized to about 10 % of its leg from 1/gm of 0.61 mS/um at vgs 0.9 V in the nmos tt
* table, and the halves are shortened by that amount.
XRS sp sn vss rppd w=1u l=5.18u
* 0.49 pF, zero at 230 MHz at code 6 and 930 MHz at code 0
XCS sp sn cap_cmim w=18u l=18u

* leg 0, 5.39 kohm
XRG0A sp g0a vss rppd w=1u l=9.12u
XMG0 g0a ctle0 g0b vss sg13_lv_nmos w=2.5u l=0.13u ng=1
XRG0B g0b sn vss rppd w=1u l=9.12u
* leg 1, 4.28 kohm
XRG1A sp g1a vss rppd w=1u l=7.27u
XMG1 g1a ctle1 g1b vss sg13_lv_nmos w=3.5u l=0.13u ng=1
XRG1B g1b sn vss rppd w=1u l=7.27u
* leg 2, 3.39 kohm
XRG2A sp g2a vss rppd w=1u l=5.65u
XMG2 g2a ctle2 g2b vss sg13_lv_nmos w=4u l=0.13u ng=1
XRG2B g2b sn vss rppd w=1u l=5.65u
* leg 3, 2.69 kohm
XRG3A sp g3a vss rppd w=1u l=4.42u
XMG3 g3a ctle3 g3b vss sg13_lv_nmos w=5u l=0.13u ng=1
XRG3B g3b sn vss rppd w=1u l=4.42u
* leg 4, 2.14 kohm
XRG4A sp g4a vss rppd w=1u l=3.47u
XMG4 g4a ctle4 g4b vss sg13_lv_nmos w=6.5u l=0.13u ng=2
XRG4B g4b sn vss rppd w=1u l=3.47u
* leg 5, 1.70 kohm
XRG5A sp g5a vss rppd w=1u l=2.71u
XMG5 g5a ctle5 g5b vss sg13_lv_nmos w=8.5u l=0.13u ng=2
XRG5B g5b sn vss rppd w=1u l=2.71u

.ends ctle
