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
* that nothing here depends on vbn. Its current runs 0.84 to 1.14 times the rule over the corners,
* which moves pt by less than 20 mV, 0.5 % on a unit.
XMP1 pt pt vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
XRT pt vss vss rppd w=1u l=43.5u

* amplifier
* pmos pair, because both inputs sit at 0.48 to 0.65 V. A quarter of the target's current in the
* tail keeps it saturated at ss_hot, where the pair's sources reach 0.96 V. The tail hangs from pt
* too, so it flows from the start of the supply ramp and lifts vbn from ground.
XMP2 tail pt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP3 mid iref tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMP4 vbn pt tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMN1 mid mid vss vss sg13_lv_nmos w=1u l=1u ng=1
XMN2 vbn mid vss vss sg13_lv_nmos w=1u l=1u ng=1

* compensation
* XM1 with the pin is the loop's second stage, and a Miller capacitor from its drain to vbn splits
* the poles of vbn and the pin. The blocks load vbn with about 2.3 pF, so the capacitor is 0.73 pF
* (1.5 fF/um2), and 6.3 kohm in series puts a zero under the vbn pole, 67 to 75 degrees of margin.
XCC iref cz cap_cmim w=22u l=22u
XRZ cz vbn vss rppd w=1u l=24u

* wire loads
* iref 100 um from its pin, vbn 200 um to the CML blocks
cw_iref iref vss 16f
cw_pt pt vss 3f
cw_vbn vbn vss 31f
.ends bias
