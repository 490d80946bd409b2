"""The chip's reference current as the benches feed it to the lane's iref pin."""

# The lane expects a bandgap voltage over an rppd resistor of its own kit, so that every tail current
# tracks 1/R of rppd and every load drop stays put over process and temperature. 0.6 V over 2 by
# 92.6 um of rppd gives 50.0 uA at tt, 45.0 uA at ss_hot and 55.9 uA at ff_cold.
BANDGAP_V = 0.6
RESISTOR_W_UM = 2.0
RESISTOR_L_UM = 92.6
NOMINAL_A = 50e-6


def lines(pin="iref", supply="vdd", ground="0"):
    """Bench lines that source the reference into PIN from SUPPLY; the chip's reference lies outside the IP."""
    return [
        "* reference, bandgap over rppd",
        f"vbandgap refbg {ground} {BANDGAP_V}",
        "vrefsense refbg refr 0",
        f"xrref refr {ground} {ground} rppd w={RESISTOR_W_UM}u l={RESISTOR_L_UM}u",
        f"fref {supply} {pin} vrefsense 1",
    ]
