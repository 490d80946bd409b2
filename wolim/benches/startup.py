"""Start-up bench: every CML tail of the lane against the bias rule after a supply ramp from 0 V."""

import re
import sys

from wolim import codes, reference, tails
from wolim.benches import bias
from wolim.cpu import CpuClock
from wolim.ngspice import SimulationError, bench_env, include, netlist_text, run, view

# ramp
# The transient starts from its own operating point with every source at its value at 0 s, so the
# supply is at 0 V there. No node is set or held.
RAMP_S = 10e-6
STOP_S = 20e-6
STEP_S = 50e-9
FACTORS = (1.0, 1 - reference.TOLERANCE, 1 + reference.TOLERANCE)
REST_V = 1e-3

# held codes
# The bias bench's CTLE code, where the offset DAC draws its largest current, and the logic's reset
# codes for the rest, which it holds while the supply comes up.
OS_CODE = 32
FB_CODE = 1
DATA_PI = 0


def label(factor):
    return f"{factor:.2f}"


def control_lines():
    """A control pin at 1 is the logic's supply, so it ramps with vdd."""
    levels = bias.point_levels(OS_CODE, FB_CODE, DATA_PI)
    lines = [f"vctle{k} ctle{k} {'vdd' if bit else '0'} 0"
             for k, bit in enumerate(codes.ctle_bits(bias.CTLE_CODE))]
    lines.append("vcal cal 0 0")
    lines += [f"v{pin} {pin} {'vdd' if level else '0'} 0" for pin, level in levels.items()]
    return lines


def saved_vectors(found):
    vectors = ["v(vdd)", "v(vbn)", f"i({reference.MIRROR_SENSE})"]
    for name, instances in found.items():
        path = name.split(".")[0]
        vectors += [tails.tail_vector(path, instances[0], "vds"), tails.tail_vector(path, instances[0], "vdss")]
        vectors += [tails.tail_vector(path, finger, "ids") for finger in instances]
    return vectors


def final_lines(name, vector):
    """Control lines that leave the last sample of VECTOR in NAME."""
    return [f"let wave = {vector}", f"let {name} = wave[last]"]


def probe_lines(point, found):
    """Echo lines of the run's last sample, in the bias bench's words, and the run's end."""
    lines = ["let last = length(time) - 1"]
    lines += final_lines("final_time", "time") + final_lines("final_vdd", "v(vdd)") + final_lines("final_vbn", "v(vbn)")
    lines += final_lines("reference_current", f"i({reference.MIRROR_SENSE})")
    lines += [f"echo final {point} $&final_time $&final_vdd $&final_vbn",
              f"echo reference {point} $&reference_current"]
    for name, instances in found.items():
        path = name.split(".")[0]
        lines += final_lines("tail_vds", tails.tail_vector(path, instances[0], "vds"))
        lines += final_lines("tail_vdss", tails.tail_vector(path, instances[0], "vdss"))
        lines.append(f"echo tail {point} {name} $&tail_vds $&tail_vdss")
        for finger in instances:
            lines += final_lines("tail_current", tails.tail_vector(path, finger, "ids"))
            lines.append(f"echo current {point} {name} $&tail_current")
    return lines


def deck(env, found):
    """The lane's CML blocks on the mirrored reference, one supply ramp for each reference factor.

    The pads sit on the CTLE's termination alone, as in the bias bench. The far end reaches them only
    through the channel's 100 nF coupling capacitors, which are open at DC, and which would charge
    with the ramp through the CTLE's common-mode divider over much longer than this run.
    """
    vdd = env["vdd"]
    lines = [
        "* start-up bench: CML tail currents after a supply ramp",
        include(env["header"]),
        include(env["netlist"]),
        "",
        "* At ss_cold the trapezoidal rule stopped the ramp with a time step too small as the tails turned",
        "* on, at steps of 49 and 50 ns, and Gear integration did not.",
        ".options method=gear",
        "",
        f"vdd vdd 0 pwl(0 0 {RAMP_S:.4e} {vdd})",
        *reference.mirror_lines(factor=FACTORS[0]),
        "",
        "* clocks at their common mode through their source resistance",
        *(f"v{pin} s{pin} 0 {bias.CLOCK_CM}" for pin in ("ip", "in", "qp", "qn")),
        *(f"r{pin} s{pin} {pin} {bias.CLOCK_OHMS}" for pin in ("ip", "in", "qp", "qn")),
        "",
        "* controls",
        *control_lines(),
        "",
        *bias.block_lines(),
        "",
        ".control",
    ]
    vectors = saved_vectors(found)
    lines += [f"save {' '.join(vectors[k:k + 8])}" for k in range(0, len(vectors), 8)]
    for index, factor in enumerate(FACTORS):
        if index:
            lines.append(f"alter vbandgap = {reference.BANDGAP_V * factor:.6g}")
        lines += [f"tran {STEP_S:.1e} {STOP_S:.1e}", *probe_lines(label(factor), found)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def set_nodes(text):
    """Lines of TEXT that would set or hold a node at the transient's start."""
    return [line.strip() for line in text.splitlines()
            if re.match(r"\s*\.(nodeset|ic)\b", line, re.IGNORECASE) or re.search(r"\buic\b", line, re.IGNORECASE)]


def initial_solutions(log):
    """{node: volts} of each 'Initial Transient Solution' table in the log, in order."""
    tables = []
    lines = log.splitlines()
    for index, line in enumerate(lines):
        if line.strip() != "Initial Transient Solution":
            continue
        table = {}
        for row in lines[index + 2:]:
            words = row.split()
            if not words:
                if table:
                    break
                continue
            if words[0] in ("Node", "----"):
                continue
            try:
                if len(words) != 2:
                    raise ValueError("wrong word count")
                table[words[0]] = float(words[1])
            except ValueError as err:
                raise SimulationError(f"garbled initial solution line: {row.strip()}") from err
        if not table:
            raise SimulationError("an initial transient solution has no node")
        tables.append(table)
    return tables


def check_start(log, count, rest=REST_V):
    """Every one of COUNT transients starts with vdd and vbn at 0 V (within REST)."""
    tables = initial_solutions(log)
    if len(tables) != count:
        raise SimulationError(f"the log holds {len(tables)} initial transient solutions of {count}")
    for table in tables:
        for node in ("vdd", "vbn"):
            if node not in table:
                raise SimulationError(f"an initial transient solution lacks {node}")
            if abs(table[node]) > rest:
                raise SimulationError(f"a transient starts with {node} at {table[node]:.4g} V")


def read_finals(log, points, stop=STOP_S, vdd=None):
    """{point: (time, vdd, vbn)} of the run's last sample; each of POINTS once, at STOP."""
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != "final":
            continue
        try:
            if len(words) != 5:
                raise ValueError("wrong word count")
            values = tuple(float(word) for word in words[2:])
        except ValueError as err:
            raise SimulationError(f"garbled line: {line.strip()}") from err
        if words[1] in found:
            raise SimulationError(f"point {words[1]} printed twice")
        found[words[1]] = values
    missing = [point for point in points if point not in found]
    if missing:
        raise SimulationError("the run printed no end of " + ", ".join(missing))
    for point, (end, supply, _) in found.items():
        if abs(end - stop) > 1e-3 * stop:
            raise SimulationError(f"point {point} ends at {end:.4g} s, not {stop:.4g} s")
        if vdd is not None and abs(supply - vdd) > 1e-6:
            raise SimulationError(f"point {point} ends with vdd at {supply:.6g} V, not {vdd} V")
    return found


def read_run(log, names, vdd):
    """(ends, points) of a run with one ramp for each of FACTORS, by the bias bench's reading.

    Every ramp must start from 0 V, end at STOP_S with vdd at VDD and print every tail of NAMES.
    """
    check_start(log, len(FACTORS))
    points = [label(factor) for factor in FACTORS]
    finals = read_finals(log, points, vdd=vdd)
    results = bias.read_points(log, names)
    if sorted(results) != sorted(points):
        raise SimulationError(f"the run printed points {', '.join(sorted(results))}, not {', '.join(points)}")
    return finals, results


def main():
    clock = CpuClock()
    env = bench_env()
    text = netlist_text(env["netlist"])
    found = bias.lane_tails(text)
    names = list(found)

    text_deck = deck(env, found)
    held = set_nodes(text_deck + "\n" + netlist_text(env["header"]) + "\n" + text)
    if held:
        raise SimulationError("the start-up deck sets nodes: " + "; ".join(held))
    log = run(text_deck, env["dir"] / "startup", "startup")
    finals, results = read_run(log, names, env["vdd"])
    (error_tail, error), (margin_tail, margin) = bias.figures(results, names)
    points = [label(factor) for factor in FACTORS]

    nominal = label(FACTORS[0])
    print(f"# {env['corner']}, {view(text)}, supply ramp 0 to {env['vdd']} V in {RAMP_S * 1e6:.0f} us, "
          f"run to {STOP_S * 1e6:.0f} us")
    print(f"# CTLE code {bias.CTLE_CODE}, os {OS_CODE}, fb {FB_CODE}, data PI {DATA_PI}, "
          f"edge PI {(DATA_PI + bias.EDGE_OFFSET) % codes.PI_CODES}")
    for point in points:
        worst, value = bias.figures({point: results[point]}, names)[0]
        print(f"# reference x{point}: {results[point][0] * 1e6:.2f} uA, vbn {finals[point][2]:.4f} V, "
              f"worst {worst.split(' at ')[0]} {value * 100:+.2f} %")
    print("\n".join(bias.tail_lines(error_tail, error, margin_tail, margin)))
    print(f"tail_error_factor = {error_tail.split(' at ')[1]}")
    print(f"vbn_v = {finals[nominal][2]:.4f}")
    print(f"reference_ua = {results[nominal][0] * 1e6:.2f}")
    print(f"cpu_s = {clock.total() - clock.start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"start-up bench failed: {err}", file=sys.stderr)
        sys.exit(1)
