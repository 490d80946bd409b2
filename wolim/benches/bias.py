"""Bias bench: every CML tail of the lane against the bias rule, and its headroom, in one DC deck."""

import sys

from wolim import codes, lane, reference, tails
from wolim.cpu import CpuClock
from wolim.ngspice import SimulationError, bench_env, include, netlist_text, run, view

# operating points
# CTLE code 0 has the highest DC gain and so the largest DAC current. The clocks sit at their common
# mode, balanced, where a pair's common source and so its tail's drain is lowest over the cycle.
CTLE_CODE = 0
OS_CODES = (0, 31, 63)
FB_CODES = (0, 1, 2, 3)
PI_CODES = (0, 4, 8, 12, 16, 20, 24, 28)
EDGE_OFFSET = 8
CLOCK_CM = 0.9
CLOCK_OHMS = 100.0


def points():
    """(os, fb, data PI) codes of every operating point; the edge PI runs EDGE_OFFSET codes later.

    The front end and the clock path share only the supply and vbn, which carries no DC current, so
    the front end's twelve os and fb pairs are walked once while the PI codes take turns beside them.
    """
    pairs = [(os, fb) for os in OS_CODES for fb in FB_CODES]
    count = max(len(pairs), len(PI_CODES))
    return [(*pairs[k % len(pairs)], PI_CODES[k % len(PI_CODES)]) for k in range(count)]


def pi_levels(code):
    sgn_i, sgn_q, on_q = codes.pi_controls(code)
    return [sgn_i, sgn_q] + codes.thermometer(on_q, codes.PI_CELLS)


def block_lines():
    """The CML blocks and the bias block, connected as in rx_lane. Their other loads are gates, which
    draw no DC current, and the slicers and digital blocks are left out because each of their latches
    cost the operating point some ten seconds of gmin stepping.
    """
    return [
        *lane.front_end_instances(),
        "xpid ip in qp qn sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7 pidp pidn vbn vdd 0 pi",
        "xpie ip in qp qn sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7 piep pien vbn vdd 0 pi",
        "xbufd pidp pidn clkd clkdb vbn vdd 0 clkbuf",
        "xbufe piep pien clke clkeb vbn vdd 0 clkbuf",
        "xbufg pidp pidn dclk dclkb vbn vdd 0 clkbuf",
    ]


def control_names():
    return {
        "os": [f"os{k}" for k in range(codes.OS_BITS)],
        "fb": ["fb0", "fb1"],
        "data": ["sgnid", "sgnqd"] + [f"td{k}" for k in range(codes.PI_CELLS)],
        "edge": ["sgnie", "sgnqe"] + [f"te{k}" for k in range(codes.PI_CELLS)],
    }


def point_levels(os, fb, pi):
    """{pin: 0 or 1} of every control pin at one operating point."""
    levels = {}
    values = {
        "os": codes.binary(os, codes.OS_BITS),
        "fb": codes.binary(fb, 2),
        "data": pi_levels(pi),
        "edge": pi_levels((pi + EDGE_OFFSET) % codes.PI_CODES),
    }
    for group, names in control_names().items():
        levels.update(zip(names, values[group]))
    return levels


def probe_lines(label, found):
    """Echo lines of one operating point: each tail's vds and vdss, and each of its devices' current."""
    lines = ["let reference_current = i(vrefsense)", f"echo reference {label} $&reference_current"]
    for name, instances in found.items():
        path = name.split(".")[0]
        lines.append(f"echo tail {label} {name} $&{tails.tail_vector(path, instances[0], 'vds')} "
                     f"$&{tails.tail_vector(path, instances[0], 'vdss')}")
        for finger in instances:
            lines.append(f"echo current {label} {name} $&{tails.tail_vector(path, finger, 'ids')}")
    return lines


def source_lines(vdd, ctle_code=CTLE_CODE, factor=None):
    """Supply, reference, clocks at their common mode and every control pin low but the CTLE's."""
    return [
        f"vdd vdd 0 {vdd}",
        *reference.lines(factor=factor),
        "",
        "* clocks at their common mode through their source resistance",
        *(f"v{pin} s{pin} 0 {CLOCK_CM}" for pin in ("ip", "in", "qp", "qn")),
        *(f"r{pin} s{pin} {pin} {CLOCK_OHMS}" for pin in ("ip", "in", "qp", "qn")),
        "",
        "* controls",
        *(f"vctle{k} ctle{k} 0 {vdd if bit else 0}" for k, bit in enumerate(codes.ctle_bits(ctle_code))),
        "vcal cal 0 0",
        *(f"v{pin} {pin} 0 0" for names in control_names().values() for pin in names),
    ]


def deck(env, found):
    """The lane's CML blocks with the reference, at every operating point in turn."""
    vdd = env["vdd"]
    lines = [
        "* bias bench: CML tail currents and headroom",
        include(env["header"]),
        include(env["netlist"]),
        "",
        *source_lines(vdd),
        "",
        *block_lines(),
        "",
        ".control",
    ]
    previous = None
    for os, fb, pi in points():
        levels = point_levels(os, fb, pi)
        for pin, level in levels.items():
            if previous is None or previous[pin] != level:
                lines.append(f"alter v{pin} = {vdd if level else 0}")
        previous = levels
        lines += ["op", *probe_lines(f"{os}/{fb}/{pi}", found)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_points(log, names):
    """{label: (reference, vds, vdss, current)} from the echo lines; each dict is keyed by tail.

    Every point needs one reference and every tail of NAMES; a garbled or repeated line raises.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] not in ("reference", "tail", "current"):
            continue
        try:
            if words[0] == "reference" and len(words) == 3:
                point = found.setdefault(words[1], [None, {}, {}, {}])
                if point[0] is not None:
                    raise SimulationError(f"reference of point {words[1]} printed twice")
                point[0] = float(words[2])
            elif words[0] == "tail" and len(words) == 5:
                point = found.setdefault(words[1], [None, {}, {}, {}])
                if words[2] in point[1]:
                    raise SimulationError(f"tail {words[2]} printed twice at point {words[1]}")
                point[1][words[2]] = float(words[3])
                point[2][words[2]] = float(words[4])
            elif words[0] == "current" and len(words) == 4:
                point = found.setdefault(words[1], [None, {}, {}, {}])
                point[3][words[2]] = point[3].get(words[2], 0.0) + float(words[3])
            else:
                raise ValueError("wrong word count")
        except ValueError as err:
            raise SimulationError(f"garbled line: {line.strip()}") from err
    if not found:
        raise SimulationError("the run printed no operating point")
    for label, (ref, vds, _, current) in found.items():
        if ref is None:
            raise SimulationError(f"point {label} has no reference current")
        missing = [name for name in names if name not in vds or name not in current]
        if missing:
            raise SimulationError(f"point {label} lacks " + ", ".join(missing))
    return {label: tuple(point) for label, point in found.items()}


def units_by_tail(names):
    """Reference units of every tail at CTLE_CODE; a tail whose rule is no current is left out."""
    units = {}
    for name in names:
        instance, device = name.split(".")
        count = tails.rule_units(tails.LANE_BLOCKS[instance], device, CTLE_CODE)
        if count > 0:
            units[name] = count
    return units


def figures(results, names):
    """Worst current error and least margin over every point: (error, margin), each (name, value)."""
    units = units_by_tail(names)
    errors, margins = {}, {}
    for label, (ref, vds, vdss, current) in results.items():
        for name, value in tails.tail_errors(current, units, ref).items():
            errors[f"{name} at {label}"] = value
        for name, value in tails.tail_margins(vds, vdss, names).items():
            margins[f"{name} at {label}"] = value
    return tails.worst_magnitude(errors), tails.lowest(margins)


def per_tail(results, names):
    """{tail: (worst error, least margin)} over every point, for the table in the log."""
    units = units_by_tail(names)
    table = {}
    for ref, vds, vdss, current in results.values():
        errors = tails.tail_errors(current, units, ref)
        margins = tails.tail_margins(vds, vdss, names)
        for name in names:
            error, margin = table.get(name, (0.0, None))
            if abs(errors.get(name, 0.0)) > abs(error):
                error = errors[name]
            table[name] = (error, margins[name] if margin is None else min(margin, margins[name]))
    return table


def lane_tails(text):
    """{INSTANCE.DEVICE: (devices)} of every tail of the lane's CML blocks in the cell netlist TEXT."""
    by_block = tails.tails_in_netlist(text, blocks=sorted(set(tails.LANE_BLOCKS.values())))
    found = {}
    for instance, block in tails.LANE_BLOCKS.items():
        for device in tails.TAIL_UNITS[block]:
            found[f"{instance}.{device}"] = by_block[f"{block}.{device}"]
    return found


def tail_lines(error_tail, error, margin_tail, margin):
    """Printed figures of the worst tail current and the least margin, as figures() gives them."""
    return [
        f"# worst current: {error_tail}",
        f"# least margin: {margin_tail}",
        f"tail_error_pct = {abs(error) * 100:.2f}",
        f"tail_error_tail = {error_tail.split(' at ')[0]}",
        f"tail_margin_mv = {margin * 1e3:.1f}",
        f"tail_margin_tail = {margin_tail.split(' at ')[0]}",
    ]


def main():
    clock = CpuClock()
    env = bench_env()
    text = netlist_text(env["netlist"])
    found = lane_tails(text)
    names = list(found)

    log = run(deck(env, found), env["dir"] / "bias", "bias")
    results = read_points(log, names)
    if len(results) != len(points()):
        raise SimulationError(f"the run printed {len(results)} operating points of {len(points())}")
    (error_tail, error), (margin_tail, margin) = figures(results, names)

    reference_a = [ref for ref, *_ in results.values()][0]
    print(f"# {env['corner']}, {view(text)}, DC operating points")
    print(f"# reference {reference_a * 1e6:.2f} uA, CTLE code {CTLE_CODE}, {len(results)} points "
          f"(os {' '.join(map(str, OS_CODES))}, fb {' '.join(map(str, FB_CODES))}, "
          f"data PI {' '.join(map(str, PI_CODES))}, edge PI {EDGE_OFFSET} later)")
    units = units_by_tail(names)
    for name, (worst, least) in per_tail(results, names).items():
        print(f"# {name}: {units.get(name, 0):.4g} units, worst {worst * 100:+.2f} %, least margin {least * 1e3:+.1f} mV")
    print("\n".join(tail_lines(error_tail, error, margin_tail, margin)))
    print(f"cpu_s = {clock.total() - clock.start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"bias bench failed: {err}", file=sys.stderr)
        sys.exit(1)
