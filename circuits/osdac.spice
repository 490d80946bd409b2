* 6-bit offset DAC into the first limiting-amplifier stage, full scale following the CTLE code
.subckt osdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd vss

* code complements
XMOI0P os0b os0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI0N os0b os0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOI1P os1b os1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI1N os1b os1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOI2P os2b os2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI2N os2b os2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOI3P os3b os3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI3N os3b os3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOI4P os4b os4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI4N os4b os4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMOI5P os5b os5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMOI5N os5b os5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI0P ctle0b ctle0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI0N ctle0b ctle0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI1P ctle1b ctle1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI1N ctle1b ctle1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI2P ctle2b ctle2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI2N ctle2b ctle2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI3P ctle3b ctle3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI3N ctle3b ctle3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI4P ctle4b ctle4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI4N ctle4b ctle4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMCI5P ctle5b ctle5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMCI5N ctle5b ctle5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* scale reference
* The full scale must follow the CTLE's DC gain, which falls as legs switch off, so
* each asserted ctle bit adds one leg current to the DAC's reference and each released
* bit moves it to the dump reference. A leg is 1.37 uA at tt against the bias block
* (1.20 uA ss_hot, 1.58 uA ff_cold). Its spread over corners follows the first stage's
* gm, 8.6 to 10.9 mS, so the range referred to the input holds.
* A leg is 1 um by 17 um, which carries 1/36.5 of the bias rule's unit within 0.4 % at tt, ss_hot
* and ff_cold. The 0.5 um by 8 um leg it replaces ran 3.7 % low at ss_hot and 4.0 % high at ff_cold.
* base of 9 legs, always to the DAC reference
XMRB rb vbn vss vss sg13_lv_nmos w=1u l=17u ng=1 m=9
* 4 um keeps the 9 legs' 12 uA from costing XMRB its headroom
XMRBS pa vdd rb vss sg13_lv_nmos w=4u l=0.13u ng=1

* legs
XMRL0 rl0 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMRL1 rl1 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMRL2 rl2 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMRL3 rl3 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMRL4 rl4 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMRL5 rl5 vbn vss vss sg13_lv_nmos w=1u l=17u ng=1
XMSA0 pa ctle0 rl0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB0 pb ctle0b rl0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSA1 pa ctle1 rl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB1 pb ctle1b rl1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSA2 pa ctle2 rl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB2 pb ctle2b rl2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSA3 pa ctle3 rl3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB3 pb ctle3b rl3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSA4 pa ctle4 rl4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB4 pb ctle4b rl4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSA5 pa ctle5 rl5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XMSB5 pb ctle5b rl5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* reference mirrors, 1:1
* vsg 0.63 V at 20 uA, which leaves the legs 0.49 V at ss_hot, 128 mV above their vdss
XMPA pa pa vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMPAO ta pa vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMPB pb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=1
XMPBO tb pb vdd vdd sg13_lv_pmos w=16u l=2u ng=1

* cell references
* A cell is w=4u l=2u. The reference unit is 3 cells, so the 63 cells carry 21 times the
* reference, 0.45 mA at tt with every leg on. A cell copies its unit only where their drains
* sit alike, and the cells' drains sit one switch vgs below the supply, 0.39 to 0.63 V over
* the corners and CTLE codes, above the unit's gate (0.30 to 0.37 V). So each unit sits under
* a replica of its cells' switch, gate at vdd, and its gate hangs from the top of that stack
* through a follower. The follower's current comes from vdd and leaves by its own vbn device,
* so none of it reaches the unit. No cell is cascoded.
XMNA xa na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=3
* The dumps' unit and cells are 4 um long. The dumps' drains sit from 0.11 V below their unit's
* (six legs released) to 0.06 V above it (one, ff_cold), and at 2 um that moved their current
* from -4.9 % (ss_hot) to +6.3 % (ff_cold). At 4 um it stays within -3.8 and +4.6 %.
XMNB xb nb vss vss sg13_lv_nmos w=4u l=4u ng=1 m=3
* three switch units, the density of every steering switch
XMQA ta vdd xa vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=3
* The dump's series device carries 32 cells in 1 um, which no whole number of minimum devices
* scales to 3 cells. One minimum device runs less dense than it, so the dumps' drains sit up
* to 0.09 V below their unit's at CTLE code 6.
XMQB tb vdd xb vss sg13_lv_nmos w=0.15u l=0.13u ng=1
* 0.35 to 0.38 V of shift at 4.9 uA puts the top at 0.64 to 0.75 V, where the replica sits
* near its switches' saturation and XMPAO's drain within 0.23 V of the pmos diode's. A larger
* shift costs XMPAO its current at ss_hot (2 % at 0.45 V), a smaller one leaves the replica in
* triode at ff_cold.
XMFA vdd ta na vss sg13_lv_nmos w=2u l=0.5u ng=1
* 1 um, 0.06 V more shift than XMFA, for one released leg, where the dump unit's gate falls to
* 0.19 V and its replica reaches triode at ff_cold (dumps 6 % high with 2 um dumps)
XMFB vdd tb nb vss sg13_lv_nmos w=1u l=0.5u ng=1

* 4.9 uA at tt; a leg's 1.4 uA slewed the gate lines down at 0.3 mV/ns
XMKA na vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
XMKB nb vbn vss vss sg13_lv_nmos w=1u l=4u ng=1
* The capacitor across the cells' follower damps their loop (gate line about 4 pF). 3.5 pF holds
* 61 to 68 degrees over the corners and CTLE codes, where 2 pF held 54 to 61. The dumps' loop
* has none: with a capacitor across each follower the lane's transient stalled at ff_cold at
* some codes (offset DAC tails note).
XCFA ta na cap_cmim w=48.3u l=48.3u

* dump loop compensation
* The dump loop's gain follows the released legs' current, 1.2 to 7.4 uA at ss_hot, so a lone
* capacitor at tb either left too little margin at code 6 or settled too slowly at code 1. A series
* zero gives the phase back where the loop crosses over, 3.2 to 12 MHz over the codes and corners.
* 70 kohm at 260 ohm/sq, the zero at 4.5 MHz with XCZB
XRZB tb zb vss rppd w=1u l=269.1u
* 0.5 pF; 0.75 pF behind 50 kohm settled the step from code 2 to 1 in 370 ns at ss_hot, against 314
XCZB cb vss cap_cmim w=18.26u l=18.26u
* At code 0 no leg is released and tb falls to ground, so the capacitor leaves tb and waits on pa,
* 0.52 to 0.70 V over the corners, near tb's 0.59 to 0.61 V with one leg released. Left on tb, it
* kept the dumps off their current for 620 ns after the step from code 0 to 1 at ss_hot and for
* 1030 ns after the step back.
* A pmos alone, because tb sits only 0.37 V under an nmos gate at code 6 at ss_hot. With an nmos
* beside it the lane's transient at ff_cold slowed twentyfold at some codes (offset DAC tails
* note). At 4 um the margins stay within 0.9 degrees of that pair's.
XMZP zb ctle5 cb vdd sg13_lv_pmos w=4u l=0.13u ng=1
* precharge only, no current once charged
XMZC cb ctle5 pa vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* binary cells
XMC0 c0 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=1
XMC1 c1 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=2
XMC2 c2 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=4
XMC3 c3 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=8
XMC4 c4 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=16
XMC5 c5 na vss vss sg13_lv_nmos w=4u l=2u ng=1 m=32

* steering
* An asserted bit sends its cell to osn, so a higher code drives the amplifier's
* output positive. Every switch is a multiple of one 0.15 um device, so all bits run
* at the same density (45 uA/um) and the cells see equal drain voltages.
XMW0N osn os0 c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW0P osp os0b c0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMW1N osn os1 c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XMW1P osp os1b c1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=2
XMW2N osn os2 c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XMW2P osp os2b c2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=4
XMW3N osn os3 c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
XMW3P osp os3b c3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=8
XMW4N osn os4 c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
XMW4P osp os4b c4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=16
XMW5N osn os5 c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32
XMW5P osp os5b c5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=32

* dump
* The released legs' share is split evenly between osp and osn, so the DAC always
* sinks the same total and the first stage's common mode holds at every CTLE code.
* Two halves of 32 cells stand for the array's 63, 1.6 % more at most.
* The always-on series devices keep the cells' drain area off osp and osn.
XMDP dp nb vss vss sg13_lv_nmos w=4u l=4u ng=1 m=32
XMDN dn nb vss vss sg13_lv_nmos w=4u l=4u ng=1 m=32
XMDSP osp vdd dp vss sg13_lv_nmos w=1u l=0.13u ng=1
XMDSN osn vdd dn vss sg13_lv_nmos w=1u l=0.13u ng=1

* wire loads
* 30 um from the DAC to the first stage's loads
cw_osp osp vss 5.5f
cw_osn osn vss 5.5f
.ends osdac
