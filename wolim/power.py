"""Supply current of the lane's blocks, read from the sense sources of rx_lane."""

from wolim import measure

# block figure name and the sense source in rx_lane that feeds it
SENSES = {
    "ctle": "vsense_ctle",
    "la": "vsense_la",
    "osdac": "vsense_osdac",
    "slicers": "vsense_slicers",
    "pi_data": "vsense_pid",
    "pi_edge": "vsense_pie",
    "clkbuf_data": "vsense_bufd",
    "clkbuf_edge": "vsense_bufe",
    "clkbuf_digital": "vsense_bufg",
    "demux": "vsense_demux",
    "divider": "vsense_div",
    "bias": "vsense_bias",
    "pads": "vsense_pads",
}

# The reference's controlled source draws its current from the deck's vdd and hands it to the
# lane's iref pin, so the supply current holds it once and no block's sense source holds it.
REFERENCE_SENSE = "vrefsense"


def vectors(instance="xlane"):
    """ngspice vectors of the block currents and of the reference's, in the order of wave_names."""
    # ngspice names a source inside an instance v.INSTANCE.NAME
    names = [f"i(v.{instance}.{source})" for source in SENSES.values()]
    return names + [f"i({REFERENCE_SENSE})"]


def wave_names():
    return [f"i_{name}" for name in SENSES] + ["i_reference"]


def supply_currents(wave, t0, t1):
    """Mean currents in A over T0 to T1 of every block, the reference, their sum, the supply and the rest.

    WAVE holds "x", the supply current "idd" drawn from vdd and the vectors of wave_names.
    """
    missing = [name for name in ["x", "idd"] + wave_names() if name not in wave]
    if missing:
        raise ValueError(f"no supply current vector {', '.join(missing)}")
    currents = {name: measure.window_mean(wave["x"], wave[f"i_{name}"], t0, t1) for name in SENSES}
    currents["reference"] = measure.window_mean(wave["x"], wave["i_reference"], t0, t1)
    currents["blocks"] = sum(currents[name] for name in SENSES)
    currents["total"] = measure.window_mean(wave["x"], wave["idd"], t0, t1)
    currents["rest"] = currents["total"] - currents["blocks"]
    currents["unaccounted"] = currents["rest"] - currents["reference"]
    return currents


def print_figures(currents):
    for name in list(SENSES) + ["reference", "blocks", "total", "rest", "unaccounted"]:
        print(f"idd_{name}_ma = {currents[name] * 1e3:.4f}")
