* Tail bias: the reference current held in the vbn unit at the receivers' own drain voltage
.subckt bias iref vbn vdd vss

* reference unit
* The unit every block mirrors, 2 um by 0.5 um at one reference current. The amplifier below sets
* vbn so that it sinks the pin's current with its drain at pr, the drain voltage that each block's
* own vbn unit sees under its pmos diode. A diode-connected unit would sit at its vgs instead,
* 0.12 V above that drain at ss_hot and 0.12 V below it at ff_cold, a 3 % error either way.
XM1 iref vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* replica of a block's input mirror
* the blocks' first mirror, a vbn unit under an 8 um by 0.5 um pmos diode
XM2 pr vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1
XMP1 pr pr vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2

* amplifier
* pmos pair, because both inputs sit at 0.48 to 0.67 V. A quarter of the reference in the tail
* keeps it saturated at ss_hot, where the pair's sources reach about 0.9 V.
XMP2 tail pr vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP3 mid iref tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMP4 vbn pr tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMN1 mid mid vss vss sg13_lv_nmos w=1u l=1u ng=1
XMN2 vbn mid vss vss sg13_lv_nmos w=1u l=1u ng=1

* compensation
* XM1 with the pin is the loop's second stage, and a Miller capacitor from its drain to vbn splits
* the poles of vbn and the pin. 0.5 pF, 1.5 fF/um2.
XCC iref vbn cap_cmim w=18u l=18u

* start-up
* With vbn at ground the pin rises, and this device lifts vbn until XM1 conducts. In operation
* the pin sits within 0.15 V of vbn and it is off.
XMS vdd iref vbn vss sg13_lv_nmos w=0.5u l=2u ng=1

* wire loads
* iref 100 um from its pin, vbn 200 um to the CML blocks
cw_iref iref vss 16f
cw_pr pr vss 3f
cw_vbn vbn vss 31f
.ends bias
