"""Loops bench: every bias loop of the lane broken at a gate, its margins over the codes, and its settling."""

import functools
import pathlib
import resource
import sys
import time

import numpy as np

from wolim import codes, reference, tails
from wolim.benches import bias
from wolim.ngspice import SimulationError, bench_env, include, netlist_text, read_wrdata, run, view

# loops, each broken at one gate: (instance, block, device, gate net)
LOOPS = {
    "xbias.amplifier": ("xbias", "bias", "xmp3", "iref"),
    "xosdac.cells": ("xosdac", "osdac", "xmfa", "ta"),
    "xosdac.dumps": ("xosdac", "osdac", "xmfb", "tb"),
    "xla.stage": ("xla", "la", "xmb4", "vtail"),
    "xla.fb": ("xla", "la", "xmb6", "vtailfb"),
    "xctle.tail": ("xctle", "ctle", "xmb4", "vtail"),
    "xpid.shaper": ("xpid", "pi", "xmb4", "vtail"),
    "xpid.cells": ("xpid", "pi", "xmb6", "vtailc"),
    "xpie.shaper": ("xpie", "pi", "xmb4", "vtail"),
    "xpie.cells": ("xpie", "pi", "xmb6", "vtailc"),
    "xbufd.tail": ("xbufd", "clkbuf", "xmb4", "vtail"),
    "xbufe.tail": ("xbufe", "clkbuf", "xmb4", "vtail"),
    "xbufg.tail": ("xbufg", "clkbuf", "xmb4", "vtail"),
}

# The DAC's cells carry 9 legs and those asserted, its dumps those released, so both loops run at
# CTLE codes 1 to 6. Code 0 releases no leg, so the dumps have no loop there. Every other loop sees
# the code only through the gate capacitance of the DAC's legs on vbn, which the code does not move,
# so they run at code 1, the dump loop's least current.
CODE_LOOPS = {"xosdac.cells": "xmc0", "xosdac.dumps": "xmdp"}
CODES = tuple(range(1, codes.CTLE_CODES))
MAIN_CODE = 1
REFERENCE_ENDS = (0.9, 1.1)

# Loops broken and excited together in one AC run, every other loop closed. An injection reaches
# another open loop's return only along a forward path from its gate. vbn feeds every block, a PI's
# shaper feeds its cells and a PI's output feeds its buffers, so those never share a run. The LA's
# loops move osp and osn, which reach the dumps' gate line through the dump cells' drain capacitance:
# with the fb loop in its run, the dump loop read 6.6 degrees at tt and code 3 against 9.2 alone. So
# the LA never shares a run with the DAC. Measured one at a time at ss_hot, every local loop came
# within 0.1 degree and 0.1 dB of its group's run.
GROUPS = (
    ("xctle.tail", "xosdac.cells", "xosdac.dumps", "xpid.shaper", "xbufe.tail"),
    ("xla.stage", "xpid.cells", "xpie.shaper"),
    ("xla.fb", "xpie.cells", "xbufd.tail", "xbufg.tail"),
    ("xbias.amplifier",),
)

# the break
# At DC the inductor closes the loop and the capacitor is open, so every operating point is the
# lane's. From 1 kHz up the gate follows the injection alone. A loop that is not measured is closed
# by shrinking both, since with the bias loop open vbn floats below a few MHz and carries one block's
# injection into every other block.
BREAK_HENRY = 1e9
INJECT_FARAD = 1.0
CLOSED_HENRY = 1e-12
CLOSED_FARAD = 1e-21
AC_SWEEP = "dec 10 1k 10g"

# front-end and PI codes of every point
# os code 32 splits the DAC's cells 32 to 31, so the LA sits near its common mode instead of at a rail.
OS_CODE = 32
FB_CODE = 0
PI_CODE = 0

# settling
# Each code is held 1.0 us, after which every tail's current lay within 0.02 % of its value at
# 1.2 us (ss_hot). The dump loop rings under 1 mV on its gate line, below the truncation error
# control, so the step is held to 5 ns: within 32 ns of a 2.5 ns run, where 10 ns was up to 98 ns off.
STEP_START = 100e-9
HOLD = 1.0e-6
EDGE = 100e-12
MAX_STEP = 5e-9
SETTLE_BAND = 0.01
SETTLE_CORNER = "ss_hot"


def steps():
    """CTLE codes in the transient's order: up one code at a time from 0 to 6 and back down."""
    up = list(range(codes.CTLE_CODES))
    return up + up[-2::-1]


# Breaking the loops

def subckt_lines(text, name):
    """Lines of subckt NAME in TEXT, continuations joined, from its .subckt line to its .ends."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = None
    for k, line in enumerate(joined):
        words = line.lower().split()
        if words[:2] == [".subckt", name]:
            start = k
        elif start is not None and words and words[0] == ".ends":
            return joined[start:k + 1]
    raise ValueError(f"subckt {name} is not in the netlist")


def broken_device(lines, block, device):
    """Index in LINES of DEVICE of BLOCK, or of the extracted device on the schematic device's nets."""
    for k, line in enumerate(lines):
        words = line.lower().split()
        if words and words[0] == device:
            return k
    wanted = tails.subckt_devices(tails.schematic_text([block])).get(block, {}).get(device)
    if wanted is None:
        raise ValueError(f"{block}.{device} is in neither the netlist nor the schematic")
    found = [k for k, line in enumerate(lines)
             if len(line.split()) >= 6 and line.lower().split()[0].startswith("x")
             and (tuple(line.lower().split()[1:5]), line.lower().split()[5]) == wanted]
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices of {block} sit on the nets of {device}")
    return found[0]


def broken_subckt(text, block, breaks):
    """Subckt BLOCK_loops: BLOCK with each (device, net) of BREAKS broken at the device's gate.

    An injection port inj_DEVICE is added for every break. The driven side keeps the broken gate's
    load through a copy of the device whose other terminals follow the real one's through unity
    sources, so that the copy draws its current from them and none from the block.
    """
    lines = subckt_lines(text, block)
    header = lines[0].split()
    ports = [word.lower() for word in header[2:]]
    body = lines[1:-1]
    added = []
    for device, net in breaks:
        k = broken_device(body, block, device)
        words = body[k].split()
        if words[2].lower() != net:
            raise ValueError(f"the gate of {block}.{device} is on {words[2]}, not on {net}")
        gate = f"gate_{device}"
        words[2] = gate
        body[k] = " ".join(words)
        copy = [f"{words[0]}_load"]
        for position in (1, 3, 4):
            node = words[position].lower()
            if node in ("vdd", "vss"):
                copy.append(node)
            else:
                copy.append(f"load_{device}_{position}")
                added.append(f"e_{device}_{position} load_{device}_{position} vss {node} vss 1")
        copy.insert(2, net)
        added += [
            f"l_{device} {net} {gate} {BREAK_HENRY:g}",
            f"c_{device} {gate} inj_{device} {INJECT_FARAD:g}",
            " ".join(copy + words[5:]),
        ]
        ports.append(f"inj_{device}")
    return "\n".join([f".subckt {block}_loops {' '.join(ports)}", *body, "* loop breaks", *added,
                      f".ends {block}_loops"])


def breaks_by_block():
    """{block: [(device, net)]} of every loop, each break once, in the order of LOOPS."""
    found = {}
    for instance, block, device, net in LOOPS.values():
        entry = (device, net)
        if entry not in found.setdefault(block, []):
            found[block].append(entry)
    return found


def broken_block_lines():
    """bias.block_lines() with every block on its broken copy and its injection pins.

    The slicers and the digital blocks draw nothing from vbn or from any reference line, so they
    load no loop and are left out.
    """
    broken = breaks_by_block()
    lines = []
    for line in bias.block_lines():
        words = line.split()
        instance, block = words[0], words[-1]
        if block in broken:
            words[-1:] = [f"inj_{instance}_{device}" for device, _ in broken[block]] + [f"{block}_loops"]
        lines.append(" ".join(words))
    return lines


def injection(name):
    instance, _, device, _ = LOOPS[name]
    return f"vinj_{instance}_{device}"


def break_lines(names, opened):
    """alter lines that open the breaks of NAMES and close every other one, each only if it changes."""
    lines = []
    for name, (instance, _, device, _) in LOOPS.items():
        state = name in names
        if opened.get(name) != state:
            henry, farad = (BREAK_HENRY, INJECT_FARAD) if state else (CLOSED_HENRY, CLOSED_FARAD)
            lines += [f"alter l.{instance}.l_{device} = {henry:g}", f"alter c.{instance}.c_{device} = {farad:g}"]
            opened[name] = state
    return lines


@functools.cache
def top_net(instance, block, net):
    """The deck's name of NET inside INSTANCE: the node on its pin where NET is a port of BLOCK."""
    ports = subckt_lines(tails.schematic_text([block]), block)[0].lower().split()[2:]
    if net not in ports:
        return f"{instance}.{net}"
    for line in bias.block_lines():
        words = line.split()
        if words[0] == instance:
            return words[1 + ports.index(net)]
    raise ValueError(f"instance {instance} is not in the deck")


def probes(name):
    """ngspice vectors of the return (the driven gate line) and the injected gate of loop NAME."""
    instance, block, device, net = LOOPS[name]
    return f"v({top_net(instance, block, net)})", f"v({instance}.gate_{device})"


# Points and runs

def has_loop(name, code):
    """False for a loop whose rule is no current at CODE: the dumps at code 0."""
    if name not in CODE_LOOPS:
        return True
    return tails.rule_units("osdac", CODE_LOOPS[name], code) > 0


def ac_runs():
    """(label, CTLE code, reference factor, loops) of every AC run, label CODE/FACTOR/GROUP.

    The reference sits at its rule, or where WOLIM_REFERENCE_SCALE puts it, and at both ends of its
    tolerance for the bias block's loop.
    """
    runs = []
    main = reference.scale()
    for code in CODES:
        for number, group in enumerate(GROUPS):
            if code == MAIN_CODE:
                chosen = [name for name in group if has_loop(name, code)]
            else:
                chosen = [name for name in group if name in CODE_LOOPS and has_loop(name, code)]
            if chosen:
                runs.append((f"{code}/{main:g}/{number}", code, main, chosen))
    for factor in REFERENCE_ENDS:
        runs.append((f"{MAIN_CODE}/{factor}/{len(GROUPS) - 1}", MAIN_CODE, factor, ["xbias.amplifier"]))
    return runs


def level_lines(vdd, code, factor):
    return [*(f"alter vctle{k} = {vdd if bit else 0}" for k, bit in enumerate(codes.ctle_bits(code))),
            f"alter vbandgap = {reference.BANDGAP_V * factor:.6g}"]


def file_name(label):
    return "ac_" + label.replace("/", "_") + ".dat"


def front_end_levels(vdd):
    levels = bias.point_levels(OS_CODE, FB_CODE, PI_CODE)
    return [f"alter v{pin} = {vdd if level else 0}" for pin, level in levels.items() if level]


def ac_deck(env, text):
    vdd = env["vdd"]
    lines = [
        "* loops bench: loop gain of every bias loop, broken at a gate",
        include(env["header"]),
        include(env["netlist"]),
        "",
        *(broken_subckt(text, block, entries) for block, entries in breaks_by_block().items()),
        "",
        *bias.source_lines(vdd, MAIN_CODE),
        "",
        "* injections",
        *(f"{injection(name)} inj_{LOOPS[name][0]}_{LOOPS[name][2]} 0 dc 0 ac 0" for name in LOOPS),
        "",
        *broken_block_lines(),
        "",
        # Every analysis starts from no guess, and the first Newton attempt never converges on this
        # deck, so ngspice goes straight to gmin stepping.
        ".option noopiter",
        ".control",
        "save " + " ".join(vector for name in LOOPS for vector in probes(name)),
        *front_end_levels(vdd),
    ]
    opened = {}
    for label, code, factor, names in ac_runs():
        lines += level_lines(vdd, code, factor)
        lines += break_lines(names, opened)
        lines += [f"alter {injection(name)} acmag=1" for name in names]
        lines += [f"ac {AC_SWEEP}", f"wrdata {file_name(label)} "
                  + " ".join(vector for name in names for vector in probes(name)), "destroy"]
        lines += [f"alter {injection(name)} acmag=0" for name in names]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_ac(path, count):
    """(frequency, [complex vector]) from a wrdata file of COUNT complex vectors; a short file raises."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    if not path.read_text().strip():
        raise SimulationError(f"{path} is empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimulationError(f"{path}: garbled line ({err})") from err
    if data.shape[1] != 3 * count or data.shape[0] < 2:
        raise SimulationError(f"{path}: expected {3 * count} columns, found {data.shape[1]}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not finite")
    frequency = data[:, 0]
    for k in range(1, count):
        if not np.allclose(data[:, 3 * k], frequency):
            raise SimulationError(f"{path}: the vectors' frequencies differ")
    if np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path}: the frequency does not rise")
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def loop_gain(returned, injected):
    """T = -v(return) / v(injected)."""
    if np.any(np.abs(injected) == 0):
        raise SimulationError("the injected gate does not move")
    return -np.asarray(returned) / np.asarray(injected)


# Margins

def phase_deg(gain):
    """Unwrapped phase of GAIN in degrees, its first point within (-270, 90]."""
    phase = np.degrees(np.unwrap(np.angle(gain)))
    return phase - 360 * np.ceil((phase[0] - 90) / 360)


def crossings(x, y, level):
    """(k, x) wherever the piecewise-linear y(x) passes LEVEL between samples k and k + 1."""
    found = []
    for k in range(len(y) - 1):
        a, b = y[k] - level, y[k + 1] - level
        if a == 0 or a * b < 0:
            found.append((k, x[k] + (x[k + 1] - x[k]) * a / (a - b)))
    return found


# a loop gain within this of -180 degrees at the first frequency is negative at DC
DC_TURN_DEG = 5.0


def margins(frequency, gain):
    """Margins of loop gain GAIN over FREQUENCY, a dict.

    Keys margin_deg, crossover_hz, dc_db, dc_phase_deg, gain_margin_db, phase_cross_hz and turns. The
    margin is the least over every 0 dB crossing, phase interpolated in log frequency. The gain
    margin is the least -|T| in dB where the phase crosses -180 degrees, or at the first frequency
    where it starts there (a loop with positive feedback at DC), None if neither. turns lists every
    such (gain margin, frequency). A loop with no crossing, or still above 0 dB at the last
    frequency, raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise SimulationError("the loop gain is not a finite sweep")
    decades = np.log10(frequency)
    db = 20 * np.log10(np.abs(gain))
    phase = phase_deg(gain)
    if db[-1] >= 0:
        raise SimulationError(f"the loop gain is still {db[-1]:.1f} dB at {frequency[-1]:.3g} Hz")
    zero = crossings(decades, db, 0.0)
    if not zero:
        raise SimulationError("the loop gain never reaches 0 dB")
    margin = [(180 + np.interp(x, decades, phase), 10 ** x) for _, x in zero]
    least, crossover = min(margin)
    result = {"margin_deg": least, "crossover_hz": crossover, "dc_db": db[0], "dc_phase_deg": phase[0],
              "gain_margin_db": None, "phase_cross_hz": None}
    passes = crossings(decades, phase, -180.0)
    turns = [(-np.interp(x, decades, db), 10 ** x) for _, x in passes]
    if abs(phase[0] + 180) < DC_TURN_DEG and not any(k == 0 for k, _ in passes):
        turns.insert(0, (-db[0], frequency[0]))
    result["turns"] = turns
    if turns:
        result["gain_margin_db"], result["phase_cross_hz"] = min(turns)
    return result


def worst(results):
    """(label, entry) of RESULTS, {label: margins or None}, with the least margin; None is no loop."""
    present = {label: entry for label, entry in results.items() if entry is not None}
    label, _ = tails.lowest({label: entry["margin_deg"] for label, entry in present.items()})
    return label, present[label]


# Settling

def settle_time(t, current, start, end, band=SETTLE_BAND):
    """Time after START from which CURRENT stays within BAND of its value at END, the step's final value."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise SimulationError(f"fewer than two samples between {start:.4g} and {end:.4g} s")
    final = np.interp(end, t, current)
    if not np.isfinite(final) or final == 0:
        raise SimulationError(f"the final current reads {final}")
    window_t, window = t[inside], current[inside]
    error = np.abs(window - final) - band * abs(final)
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    k = outside[-1]
    if k == len(window) - 1:
        return end - start
    enter = window_t[k] + (window_t[k + 1] - window_t[k]) * error[k] / (error[k] - error[k + 1])
    return enter - start


def step_times():
    """(label, start, end) of every code step, label FROM>TO."""
    order = steps()
    return [(f"{a}>{b}", STEP_START + k * HOLD, STEP_START + (k + 1) * HOLD)
            for k, (a, b) in enumerate(zip(order, order[1:]))]


def control_pwl(bit, vdd):
    """PWL of one CTLE control pin through the code steps, edges EDGE long."""
    order = steps()
    points = [(0.0, vdd * codes.ctle_bits(order[0])[bit])]
    for k, code in enumerate(order[1:]):
        level = vdd * codes.ctle_bits(code)[bit]
        if level != points[-1][1]:
            start = STEP_START + k * HOLD
            points += [(start, points[-1][1]), (start + EDGE, level)]
    return " ".join(f"{t:.6g} {v:g}" for t, v in points)


def current_vectors(found):
    """{tail: [ngspice vectors of its fingers' currents]}."""
    return {name: [tails.tail_vector(name.split(".")[0], finger, "ids") for finger in fingers]
            for name, fingers in found.items()}


def settle_deck(env, found):
    vdd = env["vdd"]
    order = steps()
    vectors = [vector for entries in current_vectors(found).values() for vector in entries]
    stop = STEP_START + (len(order) - 1) * HOLD
    sources = [line for line in bias.source_lines(vdd, order[0]) if not line.startswith("vctle")]
    return "\n".join([
        "* loops bench: CTLE code steps, every tail's current",
        include(env["header"]),
        include(env["netlist"]),
        "",
        *sources,
        *(f"vctle{k} ctle{k} 0 pwl({control_pwl(k, vdd)})" for k in range(codes.CTLE_LEGS)),
        "",
        *bias.block_lines(),
        "",
        ".option noopiter",
        ".control",
        "save " + " ".join(vectors),
        *front_end_levels(vdd),
        f"tran 1n {stop:.6g} 0 {MAX_STEP:g}",
        "wrdata settle.dat " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ])


def settle_figures(data, found):
    """{(step, tail): settle time}, skipping tails whose rule is no current after the step."""
    vectors = current_vectors(found)
    times = {}
    passed = set(skipped(found))
    for label, start, end in step_times():
        for name, entries in vectors.items():
            if (label, name) in passed:
                continue
            current = sum(data[vector] for vector in entries)
            times[(label, name)] = settle_time(data["x"], current, start, end)
    return times


def skipped(found):
    """(step, tail) of every tail whose rule is no current at the code after the step."""
    return [(label, name) for (label, _, _), after in zip(step_times(), steps()[1:]) for name in found
            if tails.rule_units(tails.LANE_BLOCKS[name.split(".")[0]], name.split(".")[1], after) == 0]


def slowest(times):
    """((step, tail), time) of the longest settling time in TIMES."""
    if not times:
        raise SimulationError("no tail was timed")
    key = max(times, key=times.get)
    return key, times[key]


# Bench

def run_loops(env, text):
    folder = env["dir"] / "loops"
    run(ac_deck(env, text), folder, "loops")
    results = {}
    for label, code, factor, names in ac_runs():
        frequency, vectors = read_ac(folder / file_name(label), 2 * len(names))
        for k, name in enumerate(names):
            gain = loop_gain(vectors[2 * k], vectors[2 * k + 1])
            try:
                results[(name, code, factor)] = margins(frequency, gain)
            except SimulationError as err:
                raise SimulationError(f"{name} at code {code}, reference {factor}: {err}") from err
    results.update({key: None for key in absent()})
    return results


def absent():
    """(loop, code, factor) of every code at which a code loop carries no current."""
    return [(name, code, reference.scale()) for name in CODE_LOOPS for code in range(codes.CTLE_CODES)
            if not has_loop(name, code)]


def point_text(name, code, factor):
    text = f"{name} code {code}"
    return text + (f" reference {factor:g}" if factor != 1.0 else "")


def print_loops(results):
    print("# loop, CTLE code, reference: margin, crossover, DC gain, gain margin")
    for (name, code, factor), entry in sorted(results.items()):
        if entry is None:
            print(f"# {point_text(name, code, factor)}: no loop (no current at this code)")
            continue
        gain_margin = ", ".join(f"{value:.1f} dB at {hertz / 1e6:.3g} MHz" for value, hertz in entry["turns"])
        print(f"# {point_text(name, code, factor)}: {entry['margin_deg']:.1f} deg at "
              f"{entry['crossover_hz'] / 1e6:.3g} MHz, DC {entry['dc_db']:.1f} dB at "
              f"{entry['dc_phase_deg']:.0f} deg, gain margin {gain_margin or 'none'}")


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main():
    started = time.process_time()
    env = bench_env()
    text = netlist_text(env["netlist"])
    print(f"# {env['corner']}, {view(text)}, every loop broken at a gate, {AC_SWEEP}")
    results = run_loops(env, text)
    print(f"# AC runs: {len(ac_runs())} in one ngspice run of {child_cpu():.1f} CPU-s")
    print_loops(results)
    (name, code, factor), entry = worst(results)
    for loop in LOOPS:
        least = worst({key: value for key, value in results.items() if key[0] == loop})[1]
        print(f"{loop.replace('.', '_')}_margin_deg = {least['margin_deg']:.1f}")
    print(f"phase_margin_deg = {entry['margin_deg']:.1f}")
    print(f"worst_loop = {name}")
    print(f"worst_code = {code}")
    print(f"worst_reference = {factor:g}")

    if env["corner"] == SETTLE_CORNER:
        found = bias.lane_tails(text)
        before = child_cpu()
        run(settle_deck(env, found), env["dir"] / "settle", "settle")
        print(f"# code steps: one transient of {child_cpu() - before:.1f} CPU-s")
        vectors = [vector for entries in current_vectors(found).values() for vector in entries]
        data = read_wrdata(env["dir"] / "settle" / "settle.dat", vectors)
        times = settle_figures(data, found)
        (step, tail), slowest_ns = slowest(times)
        for label, _, _ in step_times():
            (_, name_at), value = slowest({key: v for key, v in times.items() if key[0] == label})
            print(f"# step {label}: slowest {name_at}, {value * 1e9:.0f} ns")
        for label, name in skipped(found):
            print(f"# {name} skipped after step {label}: its rule is no current at the code after it")
        if slowest_ns >= 0.999 * HOLD:
            print(f"# {tail} is not settled by the end of step {step}, so the hold bounds its time")
        print(f"settle_ns = {slowest_ns * 1e9:.0f}")
        print(f"settle_step = {step}")
        print(f"settle_tail = {tail}")
    print(f"cpu_s = {time.process_time() - started + child_cpu():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"loops bench failed: {err}", file=sys.stderr)
        sys.exit(1)
