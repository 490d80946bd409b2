* Three-stage CML limiting amplifier with switched active feedback
.subckt la inp inn outp outn fb0 fb1 osp osn vbn vdd vss

* fb complements
XMI0P fb0b fb0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI0N fb0b fb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMI1P fb1b fb1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMI1N fb1b fb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* tail bias
* Every stage tail is a multiple of a 48 um by 2 um unit at one reference current, 0.94 uA/um, whose
* vdss is 0.17 V at ss_hot. At 2 um its current moves 5 % per 0.1 V of drain voltage against 7 % for
* a 12 um by 0.5 um unit. The fb units have a unit of their own on a second gate line, because their
* drains sit 0.1 V above the stage tails' (bias mirrors note).
XMB1 pmirror vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
* long pmos, 1.6 uA/um and vsg 0.64 V at ss_hot, so that the unequal drains of the diode and its
* copies cost under a percent
XMB2 pmirror pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8

* local references
* A tail copies its unit only where their drains sit alike, and no tail may be cascoded. So each unit
* sits under a one-unit replica of the stack above its tails, and its gate hangs from the top of the
* stack through a level shift, a quarter unit in rppd that holds the top 0.33 V (stages) or 0.45 V
* (fb units) above the gate at every corner. There the replica pair stays in saturation at ff_cold,
* where a cascode over a diode had no room. The shift current comes in by its own pmos and leaves by
* its own vbn device, so only their mismatch reaches the unit. The capacitor across the shift makes
* the unit a diode above a few MHz.

* common-mode replica
* One reference current through 9.7 um of rppd, a 0.28 V drop at tt. The replica pairs' gates sit here
* instead of on the stages' own lines, where the stage's load drop would feed back positively. The
* length centres both units' drains among their tails' drains at the three corners.
XMC1 vcm vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XRC vdd vcm vss rppd w=0.5u l=9.7u

* stage reference
XMB3 stagetop pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8
* one-unit replica of a stage pair, 12.5 uA/um. At the pairs' 10 uA/um the stage tails ran 0.8 % lower.
XMR stagetop vcm rtail vss sg13_lv_nmos w=4u l=0.13u ng=1
* one tail unit
XMB4 rtail vtail vss vss sg13_lv_nmos w=48u l=2u ng=8
* a quarter of XMB2 and a quarter of XMB1, 12.5 uA, through 50 um of rppd, 26 kohm and 0.33 V
XMS stagetop pmirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XRS stagetop vtail vss rppd w=0.5u l=50u
XMK vtail vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
* 1 pF, 1.5 fF/um2
XCS stagetop vtail cap_cmim w=26u l=26u

* fb reference
* four fb lsbs, so that the mismatch of the shift current lands a quarter on the unit
XMB5 fbtop pmirror vdd vdd sg13_lv_pmos w=32u l=2u ng=8
* replica of the fb pairs at 9.4 uA/um, as a feedback pair side at code 3
XMRF fbtop vcm fbpair vss sg13_lv_nmos w=5.33u l=0.26u ng=1
* four fb lsb switches
XMRS fbpair vdd fbunit vss sg13_lv_nmos w=4u l=0.13u ng=1
* four fb units
XMB6 fbunit vtailfb vss vss sg13_lv_nmos w=36u l=6u ng=6 m=4
* The fb units' drains sit at the sources of their pairs, which follow the larger of each pair's
* gates and so move 0.2 V with the offset and fb codes. 70 um of rppd, 0.45 V, keeps XMRF in
* saturation with its source at 0.50 V at ff_cold.
XMSF fbtop pmirror vdd vdd sg13_lv_pmos w=8u l=2u ng=2
XRSF fbtop vtailfb vss rppd w=0.5u l=70u
XMKF vtailfb vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
XCSF fbtop vtailfb cap_cmim w=26u l=26u

* stage 1
* osp and osn are this stage's loads. The offset DAC sinks a constant 0.46 mA from them,
* which is why this tail is 30 units where stage 3 has 36.
* 10 uA/um at 0.75 mA a side, gm/ID 12.3, vgs 0.55 V, fT 13 GHz from the nmos tt table
XM1A osn inp t1 vss sg13_lv_nmos w=75u l=0.13u ng=18
XM1B osp inn t1 vss sg13_lv_nmos w=75u l=0.13u ng=18
* 325 ohm carries 1.0 mA a side (tail, fb units and DAC), a 0.33 V drop that leaves the
* second stage's tail about 30 mV above its vdss plus 50 mV at ss_hot (tail headroom note)
XR1A vdd osn vss rppd w=4u l=4.8u
XR1B vdd osp vss rppd w=4u l=4.8u
XMT1 t1 vtail vss vss sg13_lv_nmos w=48u l=2u ng=8 m=30

* stage 2
* same density and gm/ID as stage 1
XM2A o2n osp t2 vss sg13_lv_nmos w=75u l=0.13u ng=18
XM2B o2p osn t2 vss sg13_lv_nmos w=75u l=0.13u ng=18
* 440 ohm at 0.74 mA a side (tail and fb units), a 0.33 V drop
XR2A vdd o2n vss rppd w=4u l=6.6u
XR2B vdd o2p vss rppd w=4u l=6.6u
XMT2 t2 vtail vss vss sg13_lv_nmos w=48u l=2u ng=8 m=30

* stage 3
* 10 uA/um at 0.9 mA a side, as stage 1
XM3A outn o2p t3 vss sg13_lv_nmos w=90u l=0.13u ng=22
XM3B outp o2n t3 vss sg13_lv_nmos w=90u l=0.13u ng=22
* 389 ohm at 0.86 mA a side puts the output common mode 0.34 V below vdd
XR3A vdd outn vss rppd w=4u l=5.86u
XR3B vdd outp vss rppd w=4u l=5.86u
XMT3 t3 vtail vss vss sg13_lv_nmos w=48u l=2u ng=8 m=36

* neutralization
* Cross-coupled MIM capacitors of 0.85 fF per um of pair width, 1.8 times the pair's
* Cgd of 0.47 fF/um in a tt sweep, cancel most of its Miller capacitance. At 1 fF/um
* the response peaks by 0.7 dB. The kit's MIM model has no bottom-plate capacitance,
* so the drawn capacitors will load their bottom-plate side more than simulated here.
XCN1A osp inp cap_cmim w=6.52u l=6.52u
XCN1B osn inn cap_cmim w=6.52u l=6.52u
XCN2A o2p osp cap_cmim w=6.52u l=6.52u
XCN2B o2n osn cap_cmim w=6.52u l=6.52u
XCN3A outp o2p cap_cmim w=7.14u l=7.14u
XCN3B outn o2n cap_cmim w=7.14u l=7.14u

* feedback around stages 1 and 2
* Each fb unit current goes either to a pair that feeds the next stage's output back
* (less gain, more bandwidth) or to a cross-coupled pair on the same loads (more gain,
* less bandwidth). The load current, and so the common mode, does not move with the code.
* The fb lsb is a quarter tail unit, 12.5 uA, so code 3 puts 37.5 uA in the feedback pair and
* code 0 the same in the cross-coupled pair. Its unit is 36 um by 6 um, 0.35 uA/um with vdss 0.17 V
* at ss_hot. Its drain spans 0.38 to 0.61 V with the codes at ff_cold, over which its current moves
* 6.9 %, against 7.7 % for 24 um by 4 um and 9.5 % for 12 um by 2 um (kit model).
* The feedback and cross-coupled pairs are 0.26 um long, because at 0.13 um their common
* sources left the fb units below vdss at ss_hot.
* 9.4 uA/um a side at code 3, gm/ID 11.8 and vgs 0.46 V from the nmos tt table, about the
* gm of the earlier 1 um pair. A larger gm makes the step from code 0 to 1 larger.
XMF1A osp o2p f1 vss sg13_lv_nmos w=2u l=0.26u ng=1
XMF1B osn o2n f1 vss sg13_lv_nmos w=2u l=0.26u ng=1
* 6.3 uA/um a side at code 0, gm/ID 13.4, gm 0.25 mS, 0.09 of 1/360 ohm, far from latching
XMX1A osp osn x1 vss sg13_lv_nmos w=3u l=0.26u ng=1
XMX1B osn osp x1 vss sg13_lv_nmos w=3u l=0.26u ng=1
XMU10 u10 vtailfb vss vss sg13_lv_nmos w=36u l=6u ng=6 m=1
XMS10F f1 fb0 u10 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS10X x1 fb0b u10 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMU11 u11 vtailfb vss vss sg13_lv_nmos w=36u l=6u ng=6 m=2
XMS11F f1 fb1 u11 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS11X x1 fb1b u11 vss sg13_lv_nmos w=2u l=0.13u ng=1

XMF2A o2p outp f2 vss sg13_lv_nmos w=2u l=0.26u ng=1
XMF2B o2n outn f2 vss sg13_lv_nmos w=2u l=0.26u ng=1
XMX2A o2p o2n x2 vss sg13_lv_nmos w=3u l=0.26u ng=1
XMX2B o2n o2p x2 vss sg13_lv_nmos w=3u l=0.26u ng=1
XMU20 u20 vtailfb vss vss sg13_lv_nmos w=36u l=6u ng=6 m=1
XMS20F f2 fb0 u20 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMS20X x2 fb0b u20 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMU21 u21 vtailfb vss vss sg13_lv_nmos w=36u l=6u ng=6 m=2
XMS21F f2 fb1 u21 vss sg13_lv_nmos w=2u l=0.13u ng=1
XMS21X x2 fb1b u21 vss sg13_lv_nmos w=2u l=0.13u ng=1

* wire loads
* stage to stage 20 um, outputs 100 um to the four slicers with two via stacks
cw_osp osp vss 4f
cw_osn osn vss 4f
cw_o2p o2p vss 4f
cw_o2n o2n vss 4f
cw_outp outp vss 17f
cw_outn outn vss 17f
* tail gates 100 um across the three stages, fb unit gates 50 um across the first two
cw_vtail vtail vss 15f
cw_vtailfb vtailfb vss 8f
.ends la
