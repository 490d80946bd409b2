* Tail bias: the reference current held in the vbn unit at the receivers' own drain voltage
.subckt bias iref vbn vdd vss

* reference unit
* The unit every block mirrors, 2 um by 0.5 um at one reference current. The amplifier below sets
* vbn so that it sinks the pin's current with its drain at pt, the drain voltage that each block's
* own vbn unit sees under its pmos diode. A diode-connected unit would sit at its vgs instead,
* 0.12 V above that drain at ss_hot and 0.12 V below it at ff_cold, a 3 % error either way.
XM1 iref vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* drain target
* The blocks' input diode, 8 um by 0.5 um, under a current that rppd sets from pt to ground, so
* that nothing here depends on vbn. Its current is 0.86 to 1.13 times the rule over the corners, and
* the length puts pt 18 mV above the blocks' input drains at ss_hot and 18 mV below them at ff_cold,
* 0.5 % on a unit either way.
XMP1 pt pt vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRT pt vss vss rppd w=1u l=43.5u

* amplifier
* pmos pair, because both inputs sit at 0.48 to 0.65 V. A fifth of the target's current, 8 to
* 14 uA, in the tail keeps it saturated at ss_hot, where the pair's sources reach 0.96 V. The tail
* hangs from pt too, so it flows from the start of the supply ramp and needs nothing from vbn.
XMP2 tail pt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP3 mid iref tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMP4 vbn pt tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMN1 mid mid vss vss sg13_lv_nmos w=1u l=1u ng=1
XMN2 vbn mid vss vss sg13_lv_nmos w=1u l=1u ng=1

* compensation
* XM1 with the pin is the loop's second stage, and a Miller capacitor from its drain to vbn splits
* the poles of vbn and the pin. The blocks load vbn with about 2.3 pF, so the capacitor is 0.73 pF
* (1.5 fF/um2), and 6.3 kohm in series puts a zero under the vbn pole. This gave 64 to 76 degrees
* over the corners and the reference's tolerance, against 44 degrees with 0.5 pF and no resistor.
XCC iref cz cap_cmim w=22u l=22u
XRZ cz vbn vss rppd w=1u l=24u

* start-up
* With vbn at ground the pin rises, and this device lifts vbn until XM1 conducts. Without it the
* bias bench's operating point failed at tt, where gmin stepping, source stepping and the transient
* operating point all gave up at one of its twelve points. In operation its gate sits at most 0.13 V
* above its source, and it carries under 1 nA.
XMS vdd iref vbn vss sg13_lv_nmos w=0.5u l=2u ng=1

* wire loads
* iref 100 um from its pin, vbn 200 um to the CML blocks
cw_iref iref vss 16f
cw_pt pt vss 3f
cw_vbn vbn vss 31f
.ends bias
