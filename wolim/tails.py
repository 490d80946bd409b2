"""The lane's CML tails: where they sit in a netlist, their headroom and their current against the bias rule."""

import pathlib

import numpy as np

from wolim import codes

ROOT = pathlib.Path(__file__).resolve().parent.parent
NMOS = "nsg13_lv_nmos"
HEADROOM_NEED = 0.05

# Every current source that feeds a CML pair or the DAC's steering, and the DAC's reference legs,
# by instance, with the current it must carry in reference units. A tail unit is one reference
# current. Diodes are left out because one that carries no current reads below its vdss. The check
# fails if one of them is gone from the netlist, so a renamed tail is renamed here too.
#
# The fb units of the LA are a quarter and a half unit. The DAC's legs and cells are not unit
# multiples. A leg is a 0.5 um by 8 um device on vbn, DAC_LEG reference units. Each cell k carries
# 2^k / 3 of the legs switched to the DAC's reference (nine base legs and one a CTLE bit that is
# set), and each dump half 32 / 3 of the legs released to the dump reference.
DAC_LEG = 1 / 36.5
TAIL_UNITS = {
    "ctle": {"xmt1": 20, "xmt2": 20},
    "la": {"xmt1": 30, "xmt2": 30, "xmt3": 36, "xmu10": 0.25, "xmu11": 0.5, "xmu20": 0.25, "xmu21": 0.5},
    "osdac": {
        **{f"xmc{bit}": 2 ** bit / 3 * DAC_LEG for bit in range(6)},
        "xmdp": 32 / 3 * DAC_LEG, "xmdn": 32 / 3 * DAC_LEG,
        "xmrb": 9 * DAC_LEG,
        **{f"xmrl{leg}": DAC_LEG for leg in range(6)},
    },
    "pi": {"xmit": 8, "xmqt": 8, **{f"xm{cell}t": 3 for cell in range(8)}},
    "clkbuf": {"xmta": 2, "xmtb": 4},
}


def rule_units(block, device, ctle_code):
    """Reference units that DEVICE of BLOCK must carry at CTLE_CODE; 0 for a dump that carries none."""
    units = TAIL_UNITS[block][device]
    if block == "osdac":
        legs = sum(codes.ctle_bits(ctle_code))
        if device.startswith("xmc"):
            units *= 9 + legs
        elif device.startswith("xmd"):
            units *= codes.CTLE_LEGS - legs
    return units


# the lane's CML blocks by their instance in rx_lane
LANE_BLOCKS = {
    "xctle": "ctle", "xla": "la", "xosdac": "osdac",
    "xpid": "pi", "xpie": "pi",
    "xbufd": "clkbuf", "xbufe": "clkbuf", "xbufg": "clkbuf",
}
FRONT_END = ("xctle", "xla", "xosdac")


def tail_names(instances=LANE_BLOCKS):
    """Every tail as INSTANCE.DEVICE, in the order of INSTANCES."""
    return [f"{instance}.{device}" for instance, block in instances.items() for device in TAIL_UNITS[block]]


def subckt_devices(netlist_text):
    """{block: {instance: (nodes, model)}} from the X lines of every subckt, names in lower case."""
    blocks = {}
    current = None
    for line in netlist_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            blocks[current] = {}
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x") and len(words) >= 6:
            blocks[current][words[0]] = (tuple(words[1:5]), words[5])
    return blocks


def schematic_text(blocks):
    return "\n".join((ROOT / "circuits" / f"{block}.spice").read_text() for block in blocks)


def tails_in_netlist(netlist_text, schematic=None, blocks=None):
    """{block.device: (instances)} for every tail of BLOCKS, each NMOS of its block in the cell netlist.

    A drawn block's extracted netlist renumbers and may split its devices. There the tail is every NMOS
    whose drain, gate, source and bulk are those of the schematic's device. The first of them gives the
    tail's drain voltage and saturation voltage, and their currents add up to the tail's.
    """
    blocks = list(TAIL_UNITS) if blocks is None else list(blocks)
    cells = subckt_devices(netlist_text)
    drawn = None
    found = {}
    for block in blocks:
        if block not in cells:
            raise ValueError(f"block {block} is not in the cell netlist")
        for device in TAIL_UNITS[block]:
            name = f"{block}.{device}"
            if device in cells[block]:
                if cells[block][device][1] != "sg13_lv_nmos":
                    raise ValueError(f"tail {name} is not an sg13_lv_nmos in the cell netlist")
                found[name] = (device,)
                continue
            if drawn is None:
                drawn = subckt_devices(schematic if schematic is not None else schematic_text(blocks))
            wanted = drawn.get(block, {}).get(device)
            if wanted is None or wanted[1] != "sg13_lv_nmos":
                raise ValueError(f"tail {name} is not an sg13_lv_nmos in the cell netlist or its schematic")
            matches = tuple(instance for instance, entry in cells[block].items() if entry == wanted)
            if not matches:
                raise ValueError(f"tail {name} has no NMOS on {' '.join(wanted[0])} in the cell netlist")
            found[name] = matches
    return found


def tail_vector(path, instance, quantity):
    """The ngspice vector of QUANTITY of one device INSTANCE inside the block at PATH."""
    return f"@n.{path}.{instance}.{NMOS}[{quantity}]"


def finite(values, what):
    for name, value in values.items():
        if value is None or not np.isfinite(value):
            raise ValueError(f"{what} {name} has no finite value")


def tail_margins(vds, vdss, names, need=HEADROOM_NEED):
    """Headroom margin VDS - (VDSS + NEED) of every tail in NAMES; a missing tail raises."""
    margins = {}
    for name in names:
        if name not in vds or name not in vdss:
            raise ValueError(f"tail {name} was not measured")
        if not (np.isfinite(vds[name]) and np.isfinite(vdss[name])):
            raise ValueError(f"tail {name} has no finite operating point")
        if vdss[name] <= 0:
            raise ValueError(f"tail {name} reports a saturation voltage of {vdss[name]:.3g} V")
        margins[name] = vds[name] - vdss[name] - need
    return margins


def tail_errors(currents, units, reference):
    """Share by which every tail in UNITS misses its units times REFERENCE, as I / I_rule - 1.

    CURRENTS and UNITS are keyed by tail. A missing tail, a current of the wrong sign or no reference
    raises.
    """
    if reference is None or not np.isfinite(reference) or reference <= 0:
        raise ValueError(f"the reference current reads {reference}")
    errors = {}
    for name, count in units.items():
        if name not in currents:
            raise ValueError(f"tail {name} was not measured")
        current = currents[name]
        if current is None or not np.isfinite(current) or current <= 0:
            raise ValueError(f"tail {name} carries {current} A")
        errors[name] = current / (count * reference) - 1
    return errors


def lowest(values):
    """(name, value) of the entry of VALUES, a dict, with the lowest value."""
    if not values:
        raise ValueError("no values to compare")
    finite(values, "entry")
    name = min(values, key=values.get)
    return name, values[name]


def worst_magnitude(values):
    """(name, value) of the entry of VALUES, a dict, with the largest magnitude."""
    if not values:
        raise ValueError("no values to compare")
    finite(values, "entry")
    name = max(values, key=lambda key: abs(values[key]))
    return name, values[name]
