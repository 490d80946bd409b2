"""Clock-input stand-ins for cells whose outputs a run does not read, cut from their own schematics."""

from dataclasses import dataclass

SUPPLIES = ("vdd", "vss", "0")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CLOCK_PINS = {"demux4": ("r1", "clk", "clkb"), "div4": ("clk",)}
DIVIDED_CLOCKS = ("clk2", "clk4")
SUFFIX = "_clock"


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple
    model: str
    params: tuple


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Every subcircuit of a netlist by name, nested ones too: (pins, element lines as word lists)."""
    cells, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if len(words) < 2:
                raise ValueError(".subckt without a name")
            stack.append((words[1], [w for w in words[2:] if "=" not in w], []))
        elif words[0] == ".ends":
            if not stack:
                raise ValueError(".ends outside a subcircuit")
            name, pins, body = stack.pop()
            cells[name] = (pins, body)
        elif stack and not words[0].startswith("."):
            stack[-1][2].append(words)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return cells


def flat_elements(cells, name, nets=None, prefix=""):
    """The devices and capacitors of cell NAME with its subcircuit instances expanded.

    Inner nets of an instance take its name as a prefix (xf3_m1), and the cell's own pins map to NETS.
    """
    if name not in cells:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    pins, body = cells[name]
    if nets is not None and len(nets) != len(pins):
        raise ValueError(f"{name} has {len(pins)} pins, not {len(nets)}")
    mapping = dict(zip(pins, nets if nets is not None else pins))

    def net(node):
        if node in mapping or node in SUPPLIES:
            return mapping.get(node, node)
        return prefix + node

    elements = []
    for words in body:
        plain = [w for w in words if "=" not in w]
        params = tuple(w for w in words if "=" in w)
        if words[0].startswith("x"):
            *nodes, model = plain[1:]
            if model in cells:
                elements += flat_elements(cells, model, [net(n) for n in nodes], f"{prefix}{words[0]}_")
            else:
                elements.append(Element(prefix + words[0], tuple(net(n) for n in nodes), model, params))
        elif words[0].startswith("c"):
            if len(plain) < 4:
                raise ValueError(f"capacitor {words[0]} of {name} has no value")
            elements.append(Element(prefix + words[0], (net(plain[1]), net(plain[2])), "c", (plain[3],)))
    return elements


def stage_output(device):
    """The net that a device drives from a supply, or None for a pass device."""
    drain, _, source, _ = device.nodes
    if source in SUPPLIES and drain not in SUPPLIES:
        return drain
    if drain in SUPPLIES and source not in SUPPLIES:
        return source
    return None


def clock_load(text, name, clock_pins=None):
    """A subcircuit NAME_clock with NAME's pins that keeps only the clock-input stages of NAME.

    It keeps the devices whose gates sit on a clock pin, the inverters that their outputs drive and the
    wire capacitors among those nets, and drops the flops' clock gates behind them. A clock pin that
    drives a pass gate would leave its channel nets loose, and those are tied to vss.
    """
    if clock_pins is None and name not in CLOCK_PINS:
        raise ValueError(f"no clock pins known for {name}")
    cells = subcircuits(text)
    clocks = set(clock_pins or CLOCK_PINS[name])
    if name not in cells:
        raise ValueError(f"the netlist holds no subcircuit {name}")
    pins = cells[name][0]
    missing = clocks - set(pins)
    if missing:
        raise ValueError(f"{name} has no pin {', '.join(sorted(missing))}")
    elements = flat_elements(cells, name)
    mos = [e for e in elements if e.model in MOS_MODELS]
    for device in mos:
        if len(device.nodes) != 4:
            raise ValueError(f"device {device.name} of {name} has {len(device.nodes)} nodes, not 4")

    first = [m for m in mos if m.nodes[1] in clocks]
    if not first:
        raise ValueError(f"no device of {name} takes its gate from {', '.join(sorted(clocks))}")

    outputs = {stage_output(m) for m in first} - {None} - clocks
    second = [m for m in mos if m.nodes[1] in outputs and m not in first and stage_output(m)]
    kept = first + second
    driven = clocks | outputs | {stage_output(m) for m in second}
    channel = {n for m in kept for n in (m.nodes[0], m.nodes[2])}
    loose = channel - driven - set(SUPPLIES)

    def tie(node):
        return "vss" if node in loose else node

    lines = [f"* clock inputs of {name}, cut from its schematic",
             f".subckt {name}{SUFFIX} {' '.join(pins)}"]
    for m in kept:
        lines.append(" ".join([_instance(m.name), *(tie(n) for n in m.nodes), m.model, *m.params]))
    for c in elements:
        if c.model == "c" and all(n in driven or n in SUPPLIES for n in c.nodes):
            lines.append(" ".join([_capacitor(c.name), *c.nodes, *c.params]))
    lines.append(f".ends {name}{SUFFIX}")
    return "\n".join(lines) + "\n"


def _instance(name):
    return name if name.startswith("x") else "x" + name


def _capacitor(name):
    return name if name.startswith("c") else "c" + name
