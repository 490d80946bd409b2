"""Block simulations that give the model its parameters at one corner."""

import pathlib
import re

import numpy as np

from wolim import codes, reference
from wolim.measure import rising_edges
from wolim.model import frontend
from wolim.ngspice import SimulationError, include, read_wrdata, run

FORMAT = 1
FREQ_HZ = np.geomspace(1e6, 20e9, 121)
AC_SWEEP = "ac dec 40 1e6 2e10"
LA_DC_VIN_V = np.linspace(-0.3, 0.3, 121)
LA_SWEEP_V = 0.34
LA_SWEEP_STEP_V = 0.005

MID_CTLE = 3
LOAD_FB = 1
MID_OS = 32
OS_CODES = 1 << codes.OS_BITS
SOURCE_OHMS = 50
COUPLING = "100n"
SLICER_LOADS = 4

# The servo holds the LA output at 0 V by moving the pin voltage, with a gain of 100 and at most
# 0.2 V either way. A residual above 2 mV at the LA output means it ran out of range.
SERVO_V = 0.2
SERVO_GAIN = 100.0
SERVO_RESIDUAL_V = 2e-3


# Deck parts

def pins(bits):
    return " ".join("hi" if bit else "0" for bit in bits)


def header_lines(title, env, held_vbn=None):
    """With HELD_VBN the blocks' vbn is a source at that voltage and the bias block drives its own node."""
    if held_vbn is None:
        bias = ["xbias iref vbn vdd 0 bias"]
    else:
        bias = [f"xbias iref {OWN_VBN} vdd 0 bias", f"vheld vbn 0 {held_vbn:.6f}"]
    return [
        title,
        include(env["header"]),
        include(env["netlist"]),
        "",
        "* supply, reference and logic high",
        "vsupply vdd 0 {vdd}",
        *reference.lines(),
        *bias,
        "vhi hi 0 {vdd}",
        "",
    ]


def chain_lines(name, ctle_code, fb_code, os_pins):
    """CTLE, limiting amplifier and offset DAC from pad{name}p/n to lao{name}p/n."""
    ctle = pins(codes.ctle_bits(ctle_code))
    fb = pins(codes.binary(fb_code, 2))
    return [
        f"xctle{name} pad{name}p pad{name}n ctl{name}p ctl{name}n {ctle} 0 vbn vdd 0 ctle",
        f"xla{name} ctl{name}p ctl{name}n lao{name}p lao{name}n {fb} dac{name}p dac{name}n vbn vdd 0 la",
        f"xosdac{name} dac{name}p dac{name}n {os_pins} {ctle} vbn vdd 0 osdac",
    ]


def source_lines(name):
    """Pads driven from 50 ohm a side through the coupling capacitors, 1 V differential open circuit."""
    return [
        f"vsrc{name}p src{name}p 0 dc 0 ac 0.5",
        f"vsrc{name}n src{name}n 0 dc 0 ac 0.5 180",
        f"rsrc{name}p src{name}p cpl{name}p {SOURCE_OHMS}",
        f"rsrc{name}n src{name}n cpl{name}n {SOURCE_OHMS}",
        f"ccpl{name}p cpl{name}p pad{name}p {COUPLING}",
        f"ccpl{name}n cpl{name}n pad{name}n {COUPLING}",
        f"xpad{name}p pad{name}p vdd 0 rx_pad",
        f"xpad{name}n pad{name}n vdd 0 rx_pad",
    ]


def slicer_load_lines(name, vdd):
    """Four slicers held in precharge; their output latches start from a set state."""
    lines = []
    for k in range(SLICER_LOADS):
        lines.append(f"xsl{name}_{k} lao{name}p lao{name}n 0 q{name}_{k} qb{name}_{k} vdd 0 slicer")
        lines.append(f".nodeset v(q{name}_{k})={vdd} v(qb{name}_{k})=0")
    return lines


def diff(node, name):
    return f"(v({node}{name}p) - v({node}{name}n))"


# AC transfers

def ac_deck(env):
    os_mid = pins(codes.binary(MID_OS, codes.OS_BITS))
    lines = header_lines("* blocks ac: pads, CTLE and limiting amplifier transfers", env)
    lines += ["* CTLE codes, limiting amplifier at fb 1 as load"]
    for code in range(codes.CTLE_CODES):
        name = f"c{code}"
        lines += source_lines(name) + chain_lines(name, code, LOAD_FB, os_mid) + [""]
    lines += ["* fb codes at CTLE code 3, four slicers as load"]
    for fb in range(codes.FB_CODES):
        name = f"f{fb}"
        lines += source_lines(name) + chain_lines(name, MID_CTLE, fb, os_mid)
        lines += slicer_load_lines(name, env["vdd"]) + [""]

    vectors = []
    control = [".control", AC_SWEEP]

    def ratio(label, numerator):
        control.append(f"let {label}_re = real({numerator})")
        control.append(f"let {label}_im = imag({numerator})")
        vectors.extend([f"{label}_re", f"{label}_im"])

    ratio("pads", f"{diff('pad', f'c{MID_CTLE}')} / 0.5")
    for code in range(codes.CTLE_CODES):
        ratio(f"ctle{code}", f"{diff('ctl', f'c{code}')} / {diff('pad', f'c{code}')}")
    for fb in range(codes.FB_CODES):
        ratio(f"la{fb}", f"{diff('lao', f'f{fb}')} / {diff('ctl', f'f{fb}')}")
    control += [f"wrdata ac.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines + control) + "\n", vectors


def ac_vectors():
    """The columns of ac.txt in the order that ac_deck writes them."""
    labels = ["pads"] + [f"ctle{code}" for code in range(codes.CTLE_CODES)] + [f"la{fb}" for fb in range(codes.FB_CODES)]
    return [f"{label}_{part}" for label in labels for part in ("re", "im")]


def on_grid(freq, values):
    """Complex VALUES on FREQ, interpolated in log frequency onto FREQ_HZ."""
    if freq[0] > FREQ_HZ[0] * (1 + 1e-9) or freq[-1] < FREQ_HZ[-1] * (1 - 1e-9):
        raise SimulationError(f"AC sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the grid")
    log_f = np.log(freq)
    grid = np.log(FREQ_HZ)
    return np.interp(grid, log_f, values.real) + 1j * np.interp(grid, log_f, values.imag)


def read_ac(path, vectors):
    data = read_wrdata(path, vectors)
    if not all(np.all(np.isfinite(data[name])) for name in ["x", *vectors]):
        raise SimulationError(f"{path}: values that are not finite")
    freq = data["x"]

    def transfer(label):
        return on_grid(freq, data[f"{label}_re"] + 1j * data[f"{label}_im"])

    return {
        "pads": transfer("pads"),
        "ctle": np.array([transfer(f"ctle{code}") for code in range(codes.CTLE_CODES)]),
        "la": np.array([transfer(f"la{fb}") for fb in range(codes.FB_CODES)]),
    }


def ac_transfers(env, folder):
    deck, vectors = ac_deck(env)
    run(deck, folder, "ac")
    return read_ac(pathlib.Path(folder) / "ac.txt", vectors)


# DC transfers

# Servo chains: the whole chain at the mid codes for the offset, the limiting amplifier with its DAC
# at CTLE code 0, whose DAC current is the largest, at five os codes for the DAC's conversion, and
# the whole chain at both ends of the DAC at CTLE code 6 to check the table
CONVERSION_CTLE = 0
CONVERSION_OS = (0, 16, 32, 48, 63)
CHECK_CTLE = 6
CHECK_OS = (0, 63)


def servo_lines(name, centre, plus, minus):
    """u{name} drives the LA output to 0 V; the input is CENTRE plus and minus half of it."""
    return [
        f"bu{name} u{name} 0 v = {SERVO_V} * tanh({-SERVO_GAIN / SERVO_V} * {diff('lao', name)})",
        f"bp{name} {plus} 0 v = {centre} + v(u{name}) / 2",
        f"bn{name} {minus} 0 v = {centre} - v(u{name}) / 2",
    ]


def servo_chains():
    """The servo deck's chains and the values that it prints."""
    mid = pins(codes.binary(MID_OS, codes.OS_BITS))
    fb = pins(codes.binary(LOAD_FB, 2))
    lines = ["* whole chain at the mid codes"]
    lines += servo_lines("t", "v(xctlet.vcm)", "padtp", "padtn")
    lines += chain_lines("t", MID_CTLE, LOAD_FB, mid) + [""]
    la_input = "((v(ctltp) + v(ctltn)) / 2)"

    ctle = pins(codes.ctle_bits(CONVERSION_CTLE))
    for code in CONVERSION_OS:
        name = f"k{code}"
        lines += [f"* limiting amplifier and DAC at os {code}"]
        lines += servo_lines(name, la_input, f"ctl{name}p", f"ctl{name}n")
        lines += [
            f"xla{name} ctl{name}p ctl{name}n lao{name}p lao{name}n {fb} dac{name}p dac{name}n vbn vdd 0 la",
            f"xosdac{name} dac{name}p dac{name}n {pins(codes.binary(code, codes.OS_BITS))} {ctle} vbn vdd 0 osdac",
            "",
        ]

    for code in CHECK_OS:
        name = f"e{code}"
        lines += [f"* whole chain at CTLE code {CHECK_CTLE} and os {code}"]
        lines += servo_lines(name, f"v(xctle{name}.vcm)", f"pad{name}p", f"pad{name}n")
        lines += chain_lines(name, CHECK_CTLE, LOAD_FB, pins(codes.binary(code, codes.OS_BITS))) + [""]

    values = {
        "trip": "v(ut)",
        "residual": diff("lao", "t"),
        "la_input_cm": la_input,
        "la_output_cm": "(v(laotp) + v(laotn)) / 2",
        "dac_v": "(v(dactp) + v(dactn)) / 2",
    }
    for code in CONVERSION_OS:
        values[f"trip{code}"] = f"v(uk{code})"
        values[f"residual{code}"] = diff("lao", f"k{code}")
    for code in CHECK_OS:
        values[f"check{code}"] = f"v(ue{code})"
    return lines, values


def servo_deck(env, guesses=None):
    """GUESSES, node voltages by name, start the operating point."""
    lines = header_lines("* blocks servo: chain offset and the DAC's conversion to the LA input", env)
    if guesses is not None:
        lines += nodeset_lines(guesses) + [""]
    chains, values = servo_chains()
    lines += chains
    lines += [".control", "op"]
    lines += [f"let {key} = {expression}" for key, expression in values.items()]
    lines += [f"print {' '.join(values)} > servo.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(values)


# Initial guesses of the servo deck

# At ss_cold ngspice's gmin and source stepping failed on the servo deck and on the lane deck, though
# the bias block alone solves there and starts from a supply ramp, and both decks solve with vbn held
# at the block's own vbn. Each stepping moves the bias block's loop far from its operating point, and
# the blocks on vbn could not follow it. So a deck is first solved with vbn held there, and its node
# voltages start the deck proper.
#
# The start-up bench brings the CML blocks and the bias block from a supply ramp with no node set to
# one operating state, the same as their DC point, at tt, ss_hot, ff_cold and ss_cold. The held-vbn
# guesses therefore only help the solver find that state and choose none of their own.
OWN_VBN = "vbnown"
BIAS_NODES = {"iref": "v(iref)", "vbn": "v(vbn)"}


def bias_deck(env):
    lines = header_lines("* blocks bias: the bias block alone under the reference", env)
    lines += [".control", "op"]
    lines += [f"let {name} = {node}" for name, node in BIAS_NODES.items()]
    lines += [f"print {' '.join(BIAS_NODES)} > bias.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n", list(BIAS_NODES)


def bias_point(env, folder):
    """The bias block's own node voltages; each must lie between the rails."""
    deck, names = bias_deck(env)
    run(deck, folder, "bias")
    point = read_values(pathlib.Path(folder) / "bias.txt", names)
    outside = [name for name, value in point.items() if not 0.0 < value < env["vdd"]]
    if outside:
        raise SimulationError(f"bias block outside the rails at {', '.join(outside)}")
    return point


def servo_guess_deck(env, vbn_v):
    lines = header_lines("* blocks servo guess: the servo deck with vbn held at the bias block's own", env, vbn_v)
    chains, _ = servo_chains()
    lines += chains
    lines += [".control", "op", "wrnodev nodes.txt", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_nodes(path):
    """Node voltages from an ngspice wrnodev file, by node name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    nodes = {}
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.fullmatch(r"\.ic v\(([^()\s]+)\) = (\S+)", line.strip())
        if match is None:
            raise SimulationError(f"{path}: {line.strip()!r} is not a node voltage")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as err:
            raise SimulationError(f"{path}: {line.strip()!r} is not a number") from err
        if not np.isfinite(value) or name in nodes:
            raise SimulationError(f"{path}: {line.strip()!r} is not finite or repeats a node")
        nodes[name] = value
    if not nodes:
        raise SimulationError(f"{path}: no node voltages")
    return nodes


def nodeset_lines(guesses):
    return [f".nodeset v({name})={value:.6g}" for name, value in guesses.items()]


def servo_guesses(env, folder):
    """Node voltages of the servo deck with vbn held at the bias block's own, to start the deck proper."""
    folder = pathlib.Path(folder)
    point = bias_point(env, folder / "bias")
    run(servo_guess_deck(env, point["vbn"]), folder / "guess", "servo")
    nodes = read_nodes(folder / "guess" / "nodes.txt")
    if OWN_VBN not in nodes or "vbn" not in nodes:
        raise SimulationError("the servo guess holds no vbn of the bias block")
    if abs(nodes.pop(OWN_VBN) - point["vbn"]) > 1e-4:
        raise SimulationError("the bias block's vbn differs between its own run and the servo guess")
    return nodes


def dac_deck(env, held_v):
    """DACs alone at every CTLE code, outputs held at HELD_V, the os code swept 0 to 63."""
    lines = header_lines("* blocks dac: offset DAC output currents at every CTLE code", env)
    lines += ["* os code, decoded from net code", "vcode code 0 dc 32"]
    for bit in range(codes.OS_BITS):
        low, high = 1 << bit, 1 << (bit + 1)
        lines.append(f"bos{bit} os{bit} 0 v = {{vdd}} * (floor((v(code) + 0.5) / {low})"
                     f" - 2 * floor((v(code) + 0.5) / {high}))")
    os_swept = " ".join(f"os{bit}" for bit in range(codes.OS_BITS))
    lines += ["", f"* outputs held at {held_v:.4f} V, the first stage's balanced level"]
    for code in range(codes.CTLE_CODES):
        lines += [
            f"vhd{code}p dacd{code}p 0 {held_v:.6f}",
            f"vhd{code}n dacd{code}n 0 {held_v:.6f}",
            f"xosdacd{code} dacd{code}p dacd{code}n {os_swept} {pins(codes.ctle_bits(code))} vbn vdd 0 osdac",
        ]
    lines += ["", ".control", f"dc vcode 0 {OS_CODES - 1} 1"]
    vectors = []
    for code in range(codes.CTLE_CODES):
        # a source's current flows into its positive node, so this is the current sunk from osn less osp
        lines.append(f"let i{code} = i(vhd{code}n) - i(vhd{code}p)")
        vectors.append(f"i{code}")
    lines += [f"wrdata dac.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


def curve_deck(env, centre_v):
    """Limiting amplifiers at every fb code, driven differentially about CENTRE_V."""
    mid = pins(codes.binary(MID_OS, codes.OS_BITS))
    lines = header_lines("* blocks curves: limiting amplifier DC transfer at every fb code", env)
    lines += [f"* inputs about {centre_v:.4f} V, the CTLE's output common mode", "vlin lin 0 0"]
    for fb_code in range(codes.FB_CODES):
        name = f"m{fb_code}"
        lines += [
            f"bi{name}p ctl{name}p 0 v = {centre_v:.6f} + v(lin) / 2",
            f"bi{name}n ctl{name}n 0 v = {centre_v:.6f} - v(lin) / 2",
        ]
        lines += chain_lines(name, MID_CTLE, fb_code, mid)[1:]
    lines += ["", ".control", f"dc vlin {-LA_SWEEP_V} {LA_SWEEP_V + LA_SWEEP_STEP_V / 2} {LA_SWEEP_STEP_V}"]
    vectors = []
    for fb_code in range(codes.FB_CODES):
        lines.append(f"let o{fb_code} = {diff('lao', f'm{fb_code}')}")
        vectors.append(f"o{fb_code}")
    lines += [f"wrdata curves.txt {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n", vectors


# Slicer

CLOCK_PERIOD_PS = 1000.0
CLOCK_EDGE_PS = 30.0
CLOCK_OHMS = 100
SLICER_SOURCE_OHMS = 390      # the LA output stage's load
INPUT_EDGE_PS = 2.0
FIRST_CLOCK_PS = 1000.0
DECISION_PS = 450.0

# offset: a staircase of one level a cycle, up in one copy and down in the other
OFFSET_SPAN_MV = 3.0
OFFSET_CYCLES = 13

# sampling: in cycle n the input steps from -b to +a at STEP_START_PS + n * STEP_PS after the clock
# source's edge starts; the decision flips where the share a / (a + b) of the sampling weight lies
# before the step
STEP_START_PS = -12.0
STEP_PS = 8.0
STEP_CYCLES = 13
STEP_AMPLITUDES_MV = {"early": (8.0, 72.0), "centre": (40.0, 40.0), "late": (72.0, 8.0)}

# sensitivity: inputs of + + - - + + about the offset, resolved within the half period of the clock
SENSITIVITY_MV = (0.5, 1.0, 1.5, 2.0, 3.0, 5.0)
SENSITIVITY_SIGNS = (1, 1, -1, -1, 1, 1)
WINDOW_PS = CLOCK_PERIOD_PS / 2


def cycle_start(n):
    return FIRST_CLOCK_PS + n * CLOCK_PERIOD_PS


def held_levels(levels_mv):
    """Each cycle's level, changed in the middle of the precharge before it."""
    times = [0.0] + [cycle_start(n) - CLOCK_PERIOD_PS / 4 for n in range(1, len(levels_mv))]
    return list(levels_mv), times


def step_levels(plus_mv, minus_mv, cycles):
    """-b through the precharge, +a from the cycle's step time until the next precharge."""
    levels, times = [-minus_mv], [0.0]
    for n in range(cycles):
        levels += [plus_mv, -minus_mv]
        times += [cycle_start(n) + STEP_START_PS + n * STEP_PS, cycle_start(n) + 0.75 * CLOCK_PERIOD_PS]
    return levels, times


def staircase(rising):
    ramp = np.linspace(-OFFSET_SPAN_MV, OFFSET_SPAN_MV, OFFSET_CYCLES)
    return held_levels(ramp if rising else ramp[::-1])


def slicer_copy_lines(name, levels_mv, times_ps, common_v):
    points = [(0.0, levels_mv[0])]
    for level, time in zip(levels_mv[1:], times_ps[1:]):
        points += [(time, points[-1][1]), (time + INPUT_EDGE_PS, level)]
    plus = " ".join(f"{t:.2f}p {common_v + v / 2000:.7f}" for t, v in points)
    minus = " ".join(f"{t:.2f}p {common_v - v / 2000:.7f}" for t, v in points)
    return [
        f"vi{name}p si{name}p 0 pwl({plus})",
        f"vi{name}n si{name}n 0 pwl({minus})",
        f"ri{name}p si{name}p in{name}p {SLICER_SOURCE_OHMS}",
        f"ri{name}n si{name}n in{name}n {SLICER_SOURCE_OHMS}",
        f"xs{name} in{name}p in{name}n clk{name} q{name} qb{name} vdd 0 slicer",
        f"rc{name} clks clk{name} {CLOCK_OHMS}",
        f"cq{name} q{name} 0 5f",
        f"cqb{name} qb{name} 0 5f",
    ]


def slicer_deck(env, common_v, copies, cycles, title):
    """COPIES maps a name to its (levels, times); one clock source drives every copy through 100 ohm."""
    lines = [
        f"* blocks slicer: {title}",
        include(env["header"]),
        include(env["netlist"]),
        "",
        "vsupply vdd 0 {vdd}",
        f"vclk clks 0 pulse(0 {{vdd}} {FIRST_CLOCK_PS:.1f}p {CLOCK_EDGE_PS:.1f}p {CLOCK_EDGE_PS:.1f}p "
        f"{CLOCK_PERIOD_PS / 2 - CLOCK_EDGE_PS:.1f}p {CLOCK_PERIOD_PS:.1f}p)",
        "",
    ]
    vectors = []
    for name, (levels, times) in copies.items():
        lines += slicer_copy_lines(name, levels, times, common_v) + [""]
        vectors += [f"v(clk{name})", f"v(xs{name}.sn)-v(xs{name}.sp)"]
    stop = cycle_start(cycles - 1) + CLOCK_PERIOD_PS / 2
    lines += [".control", f"tran 5p {stop:.1f}p 0 20p", f"wrdata slicer.txt {' '.join(vectors)}", ".endc", ".end"]
    names = [f"{kind}_{name}" for name in copies for kind in ("clk", "split")]
    return "\n".join(lines) + "\n", names


def clock_crossings(t, clock, vdd, cycles):
    """Rising half-supply crossings of a slicer's clock pin, one a cycle."""
    edges = rising_edges(t, clock, vdd / 2)
    if edges.size != cycles:
        raise SimulationError(f"slicer clock rises {edges.size} times in {cycles} cycles")
    return edges


def decisions(t, split, edges):
    """1 where sn ends above sp (q high) DECISION_PS after each clock edge."""
    return (np.interp(edges + DECISION_PS * 1e-12, t, split) > 0).astype(int)


def threshold(levels, ones):
    """Level at which a staircase's decisions turn over, from its count of ones.

    The slicer can alternate near its threshold, because each decision leaves a little charge that
    favours the other one next time, so we count ones rather than look for the first change.
    """
    levels = np.asarray(levels, dtype=float)
    ones = np.asarray(ones)
    step = np.diff(levels)
    if levels.size < 3 or not (np.all(step > 0) or np.all(step < 0)) or np.ptp(step) > 1e-9 * np.abs(step).max():
        raise ValueError("staircase levels must be evenly spaced and monotonic")
    count = int(ones.sum())
    if count in (0, ones.size):
        raise SimulationError("the staircase never crosses the slicer's threshold")
    low = min(levels[0], levels[-1])
    return low + (ones.size - count - 0.5) * abs(step[0])


def flip_time(step_times, ones):
    """Step time at which the decision turns from 1 (step early) to 0 (step late), by counting ones."""
    step_times = np.asarray(step_times, dtype=float)
    ones = np.asarray(ones)
    spacing = np.diff(step_times)
    if step_times.size < 3 or np.any(spacing <= 0) or np.ptp(spacing) > 1e-9 * spacing.max():
        raise ValueError("step times must be evenly spaced and rising")
    count = int(ones.sum())
    if count in (0, ones.size):
        raise SimulationError("the decision never changes over the swept step times")
    return step_times[0] + (count - 0.5) * spacing[0]


def resolve_times(t, split, edges, signs, vdd):
    """Time from each clock edge until sn - sp reaches half the supply in the input's direction (inf if never)."""
    out = []
    for edge, sign in zip(edges, signs):
        window = np.flatnonzero((t > edge) & (t < edge + CLOCK_PERIOD_PS / 2 * 1e-12))
        reached = window[sign * split[window] > vdd / 2]
        if reached.size == 0 or reached[0] == 0:
            out.append(np.inf)
            continue
        k = reached[0]
        before, after = sign * split[k - 1], sign * split[k]
        out.append(t[k - 1] + (vdd / 2 - before) / (after - before) * (t[k] - t[k - 1]) - edge)
    return np.array(out)


def sensitivity(amplitudes_mv, worst_ps, window_ps):
    """Smallest input that resolves within WINDOW_PS, interpolated in log amplitude.

    When every amplitude resolves, the smallest one is returned, so the figure is an upper bound.
    """
    amplitudes = np.asarray(amplitudes_mv, dtype=float)
    worst = np.asarray(worst_ps, dtype=float)
    if amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0):
        raise ValueError("amplitudes must rise")
    passing = worst <= window_ps
    if not passing[-1]:
        raise SimulationError(f"even {amplitudes[-1]:g} mV does not resolve within {window_ps:g} ps")
    # a small input that passes below a larger one that fails is not counted
    first = int(np.flatnonzero(~passing)[-1]) + 1 if np.any(~passing) else 0
    if first == 0:
        return float(amplitudes[0])
    low, high = first - 1, first
    if not np.isfinite(worst[low]):
        return float(amplitudes[high])
    share = (worst[low] - window_ps) / (worst[low] - worst[high])
    return float(np.exp(np.log(amplitudes[low]) + share * np.log(amplitudes[high] / amplitudes[low])))


def read_slicer(folder, names):
    data = read_wrdata(pathlib.Path(folder) / "slicer.txt", names)
    if not all(np.all(np.isfinite(values)) for values in data.values()):
        raise SimulationError(f"{folder}: slicer values that are not finite")
    return data


def slicer_figures(env, folder, common_v):
    folder = pathlib.Path(folder)
    vdd = env["vdd"]

    # offset and sampling instant
    copies = {"up": staircase(True), "down": staircase(False)}
    for label, (plus, minus) in STEP_AMPLITUDES_MV.items():
        copies[label] = step_levels(plus, minus, STEP_CYCLES)
    cycles = max(OFFSET_CYCLES, STEP_CYCLES)
    deck, names = slicer_deck(env, common_v, copies, cycles, "offset and sampling instant")
    run(deck, folder / "timing", "slicer")
    data = read_slicer(folder / "timing", names)
    t = data["x"]

    thresholds = []
    for label in ("up", "down"):
        edges = clock_crossings(t, data[f"clk_{label}"], vdd, cycles)
        levels = copies[label][0][:OFFSET_CYCLES]
        thresholds.append(threshold(levels, decisions(t, data[f"split_{label}"], edges[:OFFSET_CYCLES])))
    offset_mv = -float(np.mean(thresholds))

    flips = {}
    clock_ps = []
    for label in STEP_AMPLITUDES_MV:
        edges = clock_crossings(t, data[f"clk_{label}"], vdd, cycles)
        starts = np.array([cycle_start(n) for n in range(STEP_CYCLES)]) * 1e-12
        clock_ps.append(np.mean(edges[:STEP_CYCLES] - starts) * 1e12)
        steps = STEP_START_PS + STEP_PS * np.arange(STEP_CYCLES)
        flips[label] = flip_time(steps, decisions(t, data[f"split_{label}"], edges[:STEP_CYCLES]))
    clock_edge_ps = float(np.mean(clock_ps))

    # sensitivity about the measured threshold
    copies = {}
    for index, amplitude in enumerate(SENSITIVITY_MV):
        levels = [-offset_mv + sign * amplitude for sign in SENSITIVITY_SIGNS]
        copies[f"a{index}"] = held_levels(levels)
    cycles = len(SENSITIVITY_SIGNS)
    deck, names = slicer_deck(env, common_v, copies, cycles, "resolve time against input")
    run(deck, folder / "sensitivity", "slicer")
    data = read_slicer(folder / "sensitivity", names)
    t = data["x"]
    worst = []
    for index in range(len(SENSITIVITY_MV)):
        edges = clock_crossings(t, data[f"clk_a{index}"], vdd, cycles)
        times = resolve_times(t, data[f"split_a{index}"], edges, SENSITIVITY_SIGNS, vdd)
        worst.append(times[1:].max() * 1e12)

    return {
        "slicer_offset_mv": offset_mv,
        "slicer_sensitivity_mv": sensitivity(SENSITIVITY_MV, worst, WINDOW_PS),
        "slicer_aperture_ps": flips["late"] - flips["early"],
        "slicer_sample_delay_ps": flips["centre"] - clock_edge_ps,
        "slicer_resolve_ps": dict(zip(SENSITIVITY_MV, worst)),
    }


# LA delay in limiting

LIMIT_STEP_MV = 150.0
LIMIT_EDGE_PS = 100.0
LIMIT_EDGES = 4
LIMIT_START_PS = 500.0
LIMIT_TAIL_PS = 500.0
LIMIT_GRID_PS = 16384

# The input edges come 1031.25 ps apart, so that they fall 31.25 ps later each time against the
# slicer clocks, whose edges are 250 ps apart. The slicers' kickback then averages over the edges.
LIMIT_HOLD_PS = 1031.25


def limit_step_points():
    """(seconds, volts) corners of the differential input, low at the start and at the end."""
    level = LIMIT_STEP_MV * 1e-3
    points = [(0.0, -level)]
    for k in range(LIMIT_EDGES):
        start = (LIMIT_START_PS + k * LIMIT_HOLD_PS) * 1e-12
        sign = 1 if k % 2 == 0 else -1
        points += [(start, -sign * level), (start + LIMIT_EDGE_PS * 1e-12, sign * level)]
    return points


def limit_deck(env, centre_v):
    """Limiting amplifiers at every fb code on one step input, each loaded by four clocked slicers."""
    mid = pins(codes.binary(MID_OS, codes.OS_BITS))
    lines = header_lines("* blocks limit: LA crossing delay for a large step at every fb code", env)
    points = limit_step_points()
    stop = points[-1][0] + LIMIT_TAIL_PS * 1e-12
    lines += [
        f"* +-{LIMIT_STEP_MV:g} mV differential about {centre_v:.4f} V, the CTLE's output common mode",
        "vstep step 0 pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")",
        "",
        "* slicer clocks a quarter period apart, as the data and edge clocks of the lane",
    ]
    edge = CLOCK_EDGE_PS
    width = CLOCK_PERIOD_PS / 2 - edge
    for k in range(SLICER_LOADS):
        delay = k * CLOCK_PERIOD_PS / SLICER_LOADS
        lines.append(f"vclk{k} clks{k} 0 pulse(0 {{vdd}} {delay:.1f}p {edge:.1f}p {edge:.1f}p "
                     f"{width:.1f}p {CLOCK_PERIOD_PS:.1f}p)")
    lines.append("")

    vectors = ["v(step)"]
    for fb in range(codes.FB_CODES):
        name = f"d{fb}"
        lines += [
            f"* fb code {fb}",
            f"bi{name}p ctl{name}p 0 v = {centre_v:.6f} + v(step) / 2",
            f"bi{name}n ctl{name}n 0 v = {centre_v:.6f} - v(step) / 2",
        ]
        lines += chain_lines(name, MID_CTLE, fb, mid)[1:]
        for k in range(SLICER_LOADS):
            lines += [
                f"rclk{name}_{k} clks{k} clk{name}_{k} {CLOCK_OHMS}",
                f"xsl{name}_{k} lao{name}p lao{name}n clk{name}_{k} q{name}_{k} qb{name}_{k} vdd 0 slicer",
            ]
        lines.append("")
        vectors.append(diff("lao", name))

    # The 20 ps step limit takes less than half the time of 5 ps and moves the delays by less than 0.5 ps.
    lines += [".control", f"tran 2p {stop:.6e} 0 20p", f"wrdata limit.txt {' '.join(vectors)}", ".endc", ".end"]
    names = ["step"] + [f"out{fb}" for fb in range(codes.FB_CODES)]
    return "\n".join(lines) + "\n", names, points


def zero_crossings(t, v):
    """(times, directions) at which V crosses 0 V, +1 for a rising crossing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("a waveform needs one value a time point and two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds values that are not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("waveform times must rise")
    high = v > 0
    index = np.flatnonzero(high[1:] != high[:-1])
    times = t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])
    return times, np.where(high[index + 1], 1, -1)


def crossing_delays(t, vin, vout):
    """Output crossing less input crossing, seconds, for every edge of VIN.

    The input must start low and alternate. Each input edge must be followed by exactly one output
    crossing in the same direction before the next input edge, so that an inverted or missing output
    edge fails rather than pairing with the wrong input edge.
    """
    edges, rising = zero_crossings(t, vin)
    if edges.size == 0:
        raise SimulationError("the step input never crosses 0 V")
    if rising[0] != 1 or np.any(rising[1:] == rising[:-1]):
        raise SimulationError("the step input must rise first and then alternate")
    crossings, directions = zero_crossings(t, vout)
    if np.any(crossings < edges[0]):
        raise SimulationError("the LA output crosses 0 V before its input moves")

    bounds = np.append(edges[1:], np.inf)
    delays = []
    for k, (edge, bound) in enumerate(zip(edges, bounds)):
        inside = (crossings > edge) & (crossings < bound)
        if np.count_nonzero(inside) != 1 or directions[inside][0] != rising[k]:
            raise SimulationError(f"input edge {k} is not followed by exactly one output crossing in its direction")
        delays.append(crossings[inside][0] - edge)
    return np.array(delays)


def through_transfer(t, vin, freq_hz, transfer):
    """VIN on the uniform time grid T through TRANSFER, normalised to unit gain at its first point.

    The transfer is taken as the model takes it, so the result is the model's small-signal LA output.
    VIN must end at the level it starts from, because the convolution wraps round the grid.
    """
    t = np.asarray(t, dtype=float)
    vin = np.asarray(vin, dtype=float)
    step = np.diff(t)
    if t.shape != vin.shape or t.size < 4 or np.any(step <= 0) or np.ptp(step) > 1e-6 * step.mean():
        raise ValueError("the input must sit on a uniform rising time grid")
    if abs(vin[-1] - vin[0]) > 1e-9:
        raise ValueError("the input must end at the level it starts from")
    transfer = np.asarray(transfer)
    freq = np.fft.rfftfreq(t.size, step.mean())
    shape = frontend.interpolate(freq_hz, transfer.real, transfer.imag, freq) / abs(transfer[0])
    return vin[0] + np.fft.irfft(np.fft.rfft(vin - vin[0]) * shape, t.size)


def limit_delays(env, folder, la, centre_v):
    """Extra crossing delay of the transistor LA over its small-signal transfer, ps, per fb code.

    Rising and falling edges are averaged, so the LA's own offset drops out.
    """
    folder = pathlib.Path(folder)
    deck, names, points = limit_deck(env, centre_v)
    run(deck, folder, "limit")
    data = read_wrdata(folder / "limit.txt", names)
    t = data["x"]

    grid = np.arange(LIMIT_GRID_PS) * 1e-12
    if grid[-1] < t[-1]:
        raise SimulationError("the small-signal grid is shorter than the transient")
    corner_times, corner_levels = zip(*points)
    step = np.interp(grid, corner_times, corner_levels)

    transistor, small_signal = [], []
    for fb in range(codes.FB_CODES):
        slow = crossing_delays(t, data["step"], data[f"out{fb}"])
        fast = crossing_delays(grid, step, through_transfer(grid, step, FREQ_HZ, la[fb]))
        if slow.size != LIMIT_EDGES or fast.size != LIMIT_EDGES:
            raise SimulationError(f"fb {fb}: {slow.size} and {fast.size} edges found, not {LIMIT_EDGES}")
        transistor.append(slow.mean() * 1e12)
        small_signal.append(fast.mean() * 1e12)
    transistor = np.array(transistor)
    small_signal = np.array(small_signal)
    return transistor - small_signal, transistor, small_signal


# Readers and reductions

def read_values(path, names):
    """NAME = VALUE lines that ngspice printed; every name must be there once, finite."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    found = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        key, _, text = line.partition("=")
        key = key.strip()
        if key in found:
            raise SimulationError(f"{path}: {key} printed twice")
        try:
            found[key] = float(text.split(",")[0])
        except ValueError as err:
            raise SimulationError(f"{path}: {line.strip()!r} is not a number") from err
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"{path}: no value for {', '.join(missing)}")
    if not all(np.isfinite(found[name]) for name in names):
        raise SimulationError(f"{path}: values that are not finite")
    return {name: found[name] for name in names}


def centred_curve(vin, vout, grid):
    """VOUT against VIN moved along VIN so that it crosses 0 V at 0, sampled on GRID."""
    vin = np.asarray(vin, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if vin.size != vout.size or vin.size < 3 or np.any(np.diff(vin) <= 0):
        raise ValueError("limiting curve needs rising inputs and one output a point")
    if not np.all(np.isfinite(vout)):
        raise ValueError("limiting curve holds values that are not finite")
    sign = np.sign(vout)
    change = np.flatnonzero(sign[:-1] != sign[1:])
    if change.size != 1 or vout[0] >= 0:
        raise ValueError("limiting curve must rise through 0 V exactly once")
    k = change[0]
    crossing = vin[k] - vout[k] * (vin[k + 1] - vin[k]) / (vout[k + 1] - vout[k])
    if crossing + grid.min() < vin[0] or crossing + grid.max() > vin[-1]:
        raise ValueError(f"limiting curve offset {crossing * 1e3:.1f} mV leaves the sweep too short")
    return np.interp(grid + crossing, vin, vout), crossing


def dac_conversion(currents_a, shifts_v):
    """Fit of the LA input shift against the DAC's differential current, a x + c x^2 + b x^3.

    Returns the coefficients and the largest residual at the fitted points.
    """
    x = np.asarray(currents_a, dtype=float)
    y = np.asarray(shifts_v, dtype=float)
    if x.size != y.size or x.size < 4:
        raise ValueError("the DAC conversion needs four points or more")
    scale = np.abs(x).max()
    if scale == 0:
        raise ValueError("the DAC currents do not move")
    basis = np.column_stack([x / scale, (x / scale) ** 2, (x / scale) ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = float(np.abs(basis @ coefficients - y).max())
    return (coefficients, scale), residual


def convert(fit, currents_a):
    (coefficients, scale) = fit
    x = np.asarray(currents_a, dtype=float) / scale
    return coefficients[0] * x + coefficients[1] * x ** 2 + coefficients[2] * x ** 3


def os_table(currents_a, la_trips_v, ctle_dc):
    """Pin-referred shift of every os code at every CTLE code, relative to code 32, positive for more ones.

    CURRENTS_A holds the DAC's differential current (osn less osp) for each CTLE code and os code,
    LA_TRIPS_V the LA input that balances the amplifier at CONVERSION_OS with the DAC at
    CONVERSION_CTLE, and CTLE_DC each code's DC gain. Returns the table and the fit's largest
    residual in volts at the LA input.
    """
    current = np.asarray(currents_a, dtype=float)
    if current.shape != (codes.CTLE_CODES, OS_CODES) or not np.all(np.isfinite(current)):
        raise ValueError(f"DAC currents must be {codes.CTLE_CODES} x {OS_CODES} finite values")
    shift = current - current[:, [MID_OS]]
    trips = np.asarray(la_trips_v, dtype=float)
    mid = CONVERSION_OS.index(MID_OS)
    fit, residual = dac_conversion(shift[CONVERSION_CTLE][list(CONVERSION_OS)], trips - trips[mid])
    table = -convert(fit, shift) / np.asarray(ctle_dc, dtype=float)[:, None] * 1e3
    if not np.all(np.diff(table, axis=1) > 0):
        raise SimulationError("the offset DAC's shift at the pins does not rise with the code")
    return table, residual


def dac_figures(table_mv):
    """Range (half of max less min) and largest adjacent step of each row of an os table."""
    table = np.asarray(table_mv, dtype=float)
    if table.ndim != 2 or table.shape[1] != OS_CODES:
        raise ValueError(f"os table must have {OS_CODES} codes a row")
    if not np.all(np.isfinite(table)):
        raise ValueError("os table holds values that are not finite")
    span = (table.max(axis=1) - table.min(axis=1)) / 2
    step = np.abs(np.diff(table, axis=1)).max(axis=1)
    return span, step


PI_KEYS = ("pi_delay_ps", "pi_edge_delay_ps", "pi_duty_error_ps", "pi_skew_ps", "loop_delay_ns")


def pi_timing(env, folder):
    """PI table, duty error, skew and loop delay from the pi bench's own deck, swept over the first quadrant.

    The other quadrants follow from it by whole quarter periods. The pi bench sweeps all 32 codes and
    prints how far they stray from that rule (quadrant_error_ps). The loop step reads the data words,
    so only the edge demultiplexers are cut to their clock inputs in this run.
    """
    from wolim.benches import pi

    if not hasattr(pi, "measure_pi"):
        raise SimulationError("the pi bench provides no measure_pi for the model's PI table")
    figures = pi.measure_pi(env, pathlib.Path(folder), codes=pi.PI_CELLS)
    missing = [key for key in PI_KEYS if key not in figures]
    if missing:
        raise SimulationError(f"the pi bench gave no {', '.join(missing)}")
    return {key: figures[key] for key in PI_KEYS}


# Measurement

def measure(env, folder):
    """Every model parameter at the corner of ENV, from block simulations run in FOLDER."""
    params, _ = measure_with_checks(env, folder)
    return params


def measure_with_checks(env, folder):
    """The parameters and the figures that check them (DAC fit and table, common modes)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    vdd = env["vdd"]

    # small-signal transfers
    ac = ac_transfers(env, folder / "ac")
    ctle_dc = ac["ctle"][:, 0].real
    if np.any(ctle_dc <= 0):
        raise SimulationError("CTLE DC gain is not positive at every code")

    # offset and the DAC's conversion
    deck, names = servo_deck(env, servo_guesses(env, folder / "servo_guess"))
    run(deck, folder / "servo", "servo")
    servo = read_values(folder / "servo" / "servo.txt", names)
    residuals = [servo["residual"]] + [servo[f"residual{code}"] for code in CONVERSION_OS]
    if max(abs(value) for value in residuals) > SERVO_RESIDUAL_V:
        raise SimulationError("a servo ran out of range; the LA output was not held at 0 V")
    chain_gain = abs(ac["ctle"][MID_CTLE][0]) * abs(ac["la"][LOAD_FB][0])
    la_gain = abs(ac["la"][LOAD_FB][0])
    trip_v = servo["trip"] - servo["residual"] / chain_gain

    # DAC currents
    deck, names = dac_deck(env, servo["dac_v"])
    run(deck, folder / "dac", "dac")
    currents = read_wrdata(folder / "dac" / "dac.txt", names)
    if currents["x"].size != OS_CODES:
        raise SimulationError(f"DAC sweep holds {currents['x'].size} codes, not {OS_CODES}")
    current = np.array([currents[name] for name in names])
    la_trip = [servo[f"trip{code}"] - servo[f"residual{code}"] / la_gain for code in CONVERSION_OS]
    os_pins_mv, fit_residual = os_table(current, la_trip, ctle_dc)
    span, step = dac_figures(os_pins_mv)
    table_scale = os_pins_mv[CHECK_CTLE][CHECK_OS[-1]] - os_pins_mv[CHECK_CTLE][CHECK_OS[0]]
    chain_scale = (servo[f"check{CHECK_OS[0]}"] - servo[f"check{CHECK_OS[-1]}"]) * 1e3

    # limiting curves
    deck, names = curve_deck(env, servo["la_input_cm"])
    run(deck, folder / "curves", "curves")
    curves = read_wrdata(folder / "curves" / "curves.txt", names)
    la_dc = []
    for name in names:
        try:
            centred, _ = centred_curve(curves["x"], curves[name], LA_DC_VIN_V)
        except ValueError as err:
            raise SimulationError(f"limiting curve {name}: {err}") from err
        la_dc.append(centred)

    # slicer
    slicer = slicer_figures(env, folder / "slicer", servo["la_output_cm"])

    # LA delay in limiting
    limit_ps, transistor_ps, small_signal_ps = limit_delays(env, folder / "limit", ac["la"], servo["la_input_cm"])
    offset_mv = -trip_v * 1e3 + slicer["slicer_offset_mv"] / chain_gain

    params = {
        "format": FORMAT,
        "corner": env["corner"],
        "vdd": float(vdd),
        "temp": float(env["temp"]),
        "generator": env.get("generator", "wolim.blocks.measure"),
        "freq_hz": FREQ_HZ.tolist(),
        "pads_re": ac["pads"].real.tolist(),
        "pads_im": ac["pads"].imag.tolist(),
        "ctle_re": ac["ctle"].real.tolist(),
        "ctle_im": ac["ctle"].imag.tolist(),
        "la_re": ac["la"].real.tolist(),
        "la_im": ac["la"].imag.tolist(),
        "la_dc_vin_v": LA_DC_VIN_V.tolist(),
        "la_dc_vout_v": np.array(la_dc).tolist(),
        "offset_pins_mv": float(offset_mv),
        "os_pins_mv": os_pins_mv.tolist(),
        "osdac_range_mv": span.tolist(),
        "osdac_step_mv": step.tolist(),
        "slicer_offset_mv": float(slicer["slicer_offset_mv"]),
        "slicer_sensitivity_mv": float(slicer["slicer_sensitivity_mv"]),
        "slicer_aperture_ps": float(slicer["slicer_aperture_ps"]),
        "slicer_sample_delay_ps": float(slicer["slicer_sample_delay_ps"]),
        "la_limit_delay_ps": limit_ps.tolist(),
    }
    params.update(pi_timing(env, folder / "pi"))
    checks = {
        "osdac_fit_error_mv": fit_residual * 1e3 / ctle_dc[CONVERSION_CTLE],
        "osdac_check_error_mv": table_scale - chain_scale,
        "la_input_cm_v": servo["la_input_cm"],
        "la_output_cm_v": servo["la_output_cm"],
        "la_limit_transistor_ps": transistor_ps.tolist(),
        "la_limit_small_signal_ps": small_signal_ps.tolist(),
    }
    return params, checks
