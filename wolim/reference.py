"""The chip's reference current as the benches feed it to the lane's iref pin."""

import os

# The lane expects a bandgap voltage over an rppd resistor of its own kit, so that every tail current
# tracks 1/R of rppd and every load drop stays put over process and temperature. 0.6 V over 2 by
# 92.6 um of rppd gives 50.0 uA at tt, 45.0 uA at ss_hot and 55.9 uA at ff_cold.
BANDGAP_V = 0.6
RESISTOR_W_UM = 2.0
RESISTOR_L_UM = 92.6
NOMINAL_A = 50e-6

# The chip chooses the reference, and the lane is specified for 10 % either side of the rule.
# WOLIM_REFERENCE_SCALE moves every bench's reference within that span, for runs outside CI.
TOLERANCE = 0.10
SCALE_VARIABLE = "WOLIM_REFERENCE_SCALE"


def scale():
    """The reference's factor on the rule, 1 unless the environment sets it within the tolerance."""
    text = os.environ.get(SCALE_VARIABLE, "").strip()
    if not text:
        return 1.0
    try:
        value = float(text)
    except ValueError as err:
        raise ValueError(f"{SCALE_VARIABLE}={text!r} is not a number") from err
    if not 1 - TOLERANCE - 1e-9 <= value <= 1 + TOLERANCE + 1e-9:
        raise ValueError(f"{SCALE_VARIABLE}={value} lies outside the reference's tolerance of {TOLERANCE:.0%}")
    return value


def lines(pin="iref", supply="vdd", ground="0", factor=None):
    """Bench lines that source the reference into PIN from SUPPLY; the chip's reference lies outside the IP."""
    factor = scale() if factor is None else factor
    return [
        "* reference, bandgap over rppd",
        f"vbandgap refbg {ground} {BANDGAP_V * factor:.6g}",
        "vrefsense refbg refr 0",
        f"xrref refr {ground} {ground} rppd w={RESISTOR_W_UM}u l={RESISTOR_L_UM}u",
        f"fref {supply} {pin} vrefsense 1",
    ]


# Mirror
# The chip's reference as it starts with the supply. An amplifier forces the bandgap voltage across
# the rppd through the gate of a pmos, and its twin hands the same current to the pin. The bandgap and
# the amplifier are behavioural and stay within the ramping supply. The bandgap follows the supply
# less BANDGAP_DROP_V until it reaches its voltage. The amplifier is a transconductor of
# AMPLIFIER_S whose current is limited to AMPLIFIER_A and whose output stays between the rails,
# loaded by AMPLIFIER_F to the supply and AMPLIFIER_OHMS beside it (a DC gain of 1000).
#
# The mirror's pmos pair is 64 um by 2 um. At the rule its vdss is 0.17 to 0.21 V at tt, ss_hot,
# ff_cold and ss_cold, so the pin's compliance ends about 0.2 V below vdd, and 2 um keeps the copy
# within 4 % per volt of the pin (DC sweeps of the mirror alone into a source on the pin).
BANDGAP_DROP_V = 0.3
AMPLIFIER_S = 10e-6
AMPLIFIER_A = 5e-6
AMPLIFIER_F = 2e-12
AMPLIFIER_OHMS = 100e6
RAIL_V = 0.1
MIRROR_SENSE = "vrefsense"


def mirror_lines(pin="iref", supply="vdd", ground="0", factor=None):
    """Bench lines of the reference through a pmos mirror into PIN; MIRROR_SENSE carries the pin's current."""
    factor = scale() if factor is None else factor
    error = f"tanh({AMPLIFIER_S / AMPLIFIER_A:.6g}*(v(refr,{ground})-v(refbg,{ground})))"
    raise_room = f"min(max(v({supply},refgate)/{RAIL_V},0),1)"
    lower_room = f"min(max(v(refgate,{ground})/{RAIL_V},0),1)"
    return [
        "* reference, bandgap over rppd through a pmos mirror",
        f"vbandgap refset {ground} {BANDGAP_V * factor:.6g}",
        f"bbandgap refbg {ground} v=min(v(refset,{ground}),max(v({supply},{ground})-{BANDGAP_DROP_V},0))",
        f"bamplifier {ground} refgate i={AMPLIFIER_A:.6g}*(max({error},0)*{raise_room}"
        f"+min({error},0)*{lower_room})",
        f"camplifier refgate {supply} {AMPLIFIER_F:.6g}",
        f"ramplifier refgate {supply} {AMPLIFIER_OHMS:.6g}",
        f"xmrefin refr refgate {supply} {supply} sg13_lv_pmos w=64u l=2u ng=8",
        f"xrref refr {ground} {ground} rppd w={RESISTOR_W_UM}u l={RESISTOR_L_UM}u",
        f"xmrefout refout refgate {supply} {supply} sg13_lv_pmos w=64u l=2u ng=8",
        f"{MIRROR_SENSE} refout {pin} 0",
    ]
