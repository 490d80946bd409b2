* Tail bias: the reference current held in the vbn unit at the receivers' own drain voltage
.subckt bias iref vbn vdd vss

* reference unit
* The unit every block mirrors, 2 um by 0.5 um at one reference current. The amplifier below sets
* vbn so that it sinks the pin's current with its drain at pt, the drain voltage that each block's
* own vbn unit sees under its pmos diode. A diode-connected unit would sit at its vgs instead,
* 0.12 V above that drain at ss_hot and 0.12 V below it at ff_cold, a 3 % error either way.
XM1 iref vbn vss vss sg13_lv_nmos w=2u l=0.5u ng=1

* drain target
* pt follows the blocks' input drains over the corners and a little further, without vbn. A narrow
* pmos under a level shift of rppd gives it that span: its current runs 0.81 to 1.17 times the rule
* over the corners, and the shift grows with it, so pt moves 0.21 V from ss_hot to ff_cold where the
* blocks' drains move 0.18 V. With the amplifier's 4 mV of offset, XM1's drain sits 9 mV under
* those drains at ss_hot, 20 mV over them at ff_cold and 5 mV over them at tt, because at the
* reference's ends the worst tails run low at ss_hot and high at ff_cold.
XMP1 pt pg vdd vdd sg13_lv_pmos w=1.5u l=0.5u ng=1
XRD pt pg vss rppd w=1u l=29u
XRT pg vss vss rppd w=1u l=15u

* amplifier
* pmos pair, because both inputs sit at 0.47 to 0.67 V. The tail hangs from pt, 10.6 uA at tt,
* ss_hot and ff_cold, so it flows from the start of the supply ramp and needs nothing from vbn. Its
* drain sits 0.16 to 0.19 V under vdd, below the model's vdss, which costs only common-mode
* rejection, since both inputs stay at pt.
XMP2 tail pt vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
XMP3 mid iref tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMP4 vbn pt tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
XMN1 mid mid vss vss sg13_lv_nmos w=1u l=1u ng=1
XMN2 vbn mid vss vss sg13_lv_nmos w=1u l=1u ng=1

* compensation
* XM1 with the pin is the loop's second stage, and a Miller capacitor from its drain to vbn splits
* the poles of vbn and the pin. The blocks load vbn with about 2.3 pF, so the capacitor is 0.73 pF
* (1.5 fF/um2), and 6.3 kohm in series puts a zero under the vbn pole. This gave 66 to 77 degrees
* over the corners and the reference's tolerance, against 44 degrees with 0.5 pF and no resistor.
XCC iref cz cap_cmim w=22u l=22u
XRZ cz vbn vss rppd w=1u l=24u

* start-up
* With vbn at ground the pin rises, and this device lifts vbn until XM1 conducts. Without it the
* bias bench's operating point failed at tt, where gmin stepping, source stepping and the transient
* operating point all gave up at one of its twelve points. In operation its gate sits at most 0.17 V
* above its source (ff_cold, 0.9 times the rule), where it carries 3 nA.
XMS vdd iref vbn vss sg13_lv_nmos w=0.5u l=2u ng=1

* wire loads
* iref 100 um from its pin, vbn 200 um to the CML blocks
cw_iref iref vss 16f
cw_pt pt vss 3f
cw_vbn vbn vss 31f
.ends bias
