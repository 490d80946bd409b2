"""Offset bench: trim search on transistor-derived ones, residual offset at the pins."""

import pathlib
import re
import subprocess
import sys
import time

import numpy as np

from wolim import channel, codes, lane, measure, prbs
from wolim.reference import lines as reference_source
from wolim.tails import NMOS, worst_magnitude
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run

ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
HARNESS = ROOT / "benches" / "offset_cal_tb.sv"
RTL = ROOT / "rtl" / "offset_cal.sv"

# codes the trim is measured at
# Code 6 has the CTLE's lowest DC gain, so at a given fb code the DAC step and the slicers' own
# offsets are largest at the pins there. Each fb bit lowers the LA gain, so the slicers' offsets at
# the pins are larger still at higher fb codes: training picks fb code 3 at ss_hot, and this bench
# does not run there.
CTLE_CODE = 6
FB_CODE = 1
MID_CODE = 32

SLICERS = ("dat0", "dat1", "edg0", "edg1")
DATA_SLICERS = ("dat0", "dat1")
# first rising edge of each slicer clock at its pin, as in the lane (edge clocks 250 ps after data)
CLOCK_PHASE = {"dat0": 1.0e-9, "dat1": 1.5e-9, "edg0": 1.25e-9, "edg1": 1.75e-9}
CLOCK_PIN = {"dat0": "clkd", "dat1": "clkdb", "edg0": "clke", "edg1": "clkeb"}
CLOCK_EDGE_20_80 = 40e-12
CLOCK_OHMS = 100.0
CLOCK_PERIOD = 1e-9
APERTURE = 20e-12

# pin sweep, a current injected at the pads
SWEEP_STEP = 20e-6
SWEEP_LIMIT = 0.8e-3

# slicer ramp, at the amplifier's output through its load resistance and wire
LA_OUTPUT_OHMS = 389.0
LA_OUTPUT_CAP = 17e-15
RAMP_SPAN = 0.045
RAMP_START = 1.1e-9
# apex an eighth of a period after a data slicer's sampling instant, so the rising and falling
# halves sample a quarter of the way between each other's levels at all four slicer phases
RAMP_APEX = 9.125e-9 + APERTURE
RAMP_STOP = 17.1e-9
MAX_STEP = 20e-12

# leakage window, after the far end's first bits have crossed the channel
FAR_END_LEAD_IN = 0.5e-9
LEAK_DELAY = 0.5e-9
LEAK_BITS = 10
LEAK_MAX_STEP = 25e-12


# Measurement

def slicer_threshold(levels, decisions):
    """Level that best separates a slicer's zeros from its ones; returns (threshold, overlap).

    OVERLAP is how far the levels of ones reach below the levels of zeros (0 when they are apart).
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise ValueError("levels and decisions must be equal, non-empty 1-D arrays")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold NaN or infinite values")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("decisions hold values other than 0 and 1")
    ones = levels[decisions == 1]
    zeros = levels[decisions == 0]
    if ones.size < 2 or zeros.size < 2:
        raise ValueError(f"the ramp gave {ones.size} ones and {zeros.size} zeros; it must cross the threshold")
    if zeros.max() < ones.min():
        return 0.5 * (zeros.max() + ones.min()), 0.0

    # overlapping decisions: cut where the fewest fall on the wrong side
    order = np.sort(levels)
    cuts = np.concatenate(([order[0] - 1e-6], 0.5 * (order[1:] + order[:-1]), [order[-1] + 1e-6]))
    wrong = [np.count_nonzero(zeros > cut) + np.count_nonzero(ones < cut) for cut in cuts]
    best = cuts[np.flatnonzero(wrong == np.min(wrong))]
    return 0.5 * (best[0] + best[-1]), float(zeros.max() - ones.min())


def level_crossing(x, y, level):
    """X at which Y, rising with X, first reaches LEVEL, by linear interpolation."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 2:
        raise ValueError("x and y must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("x or y holds NaN or infinite values")
    if not np.all(np.diff(x) > 0):
        raise ValueError("x must rise")
    if not y[0] < level <= y[-1]:
        raise ValueError(f"level {level:.4g} lies outside the swept range {y[0]:.4g} .. {y[-1]:.4g}")
    k = int(np.flatnonzero(y >= level)[0])
    return float(x[k - 1] + (level - y[k - 1]) * (x[k] - x[k - 1]) / (y[k] - y[k - 1]))


def sample(t, v, instants):
    t = np.asarray(t, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0 or instants.min() < t[0] or instants.max() > t[-1]:
        raise ValueError("sampling instants outside the waveform")
    return np.interp(instants, t, v)


def ones_fraction(levels, threshold):
    """Share of LEVELS above THRESHOLD."""
    levels = np.asarray(levels, dtype=float)
    if levels.ndim != 1 or levels.size == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty finite 1-D array")
    return float(np.count_nonzero(levels > threshold)) / levels.size


def decision_words(la_by_code, leakage, thresholds):
    """16-bit words of the two data slicers at each offset code, bit 0 earliest.

    LA_BY_CODE holds the amplifier's DC output at codes 0..63, LEAKAGE the leakage at the sampling
    instants of dat0 and dat1 (two equal arrays, dat1 half a period after dat0) and THRESHOLDS the
    two slicers' thresholds. Each code gets as many words as there are instants, which uses every
    instant eight times.
    """
    la_by_code = np.asarray(la_by_code, dtype=float)
    if la_by_code.shape != (2 ** codes.OS_BITS,) or not np.all(np.isfinite(la_by_code)):
        raise ValueError(f"need {2 ** codes.OS_BITS} finite amplifier levels, one a code")
    first, second = (np.asarray(part, dtype=float) for part in leakage)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise ValueError("leakage needs two equal, non-empty arrays")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ValueError("leakage holds NaN or infinite values")
    count = first.size
    table = []
    for level in la_by_code:
        bits = np.empty(2 * count, dtype=int)
        bits[0::2] = level + first > thresholds[0]
        bits[1::2] = level + second > thresholds[1]
        words = []
        for w in range(count):
            chunk = np.take(bits, np.arange(16 * w, 16 * w + 16), mode="wrap")
            words.append(int(np.dot(chunk, 1 << np.arange(16))))
        table.append(words)
    return table


# Decks

def clock_lines(vdd):
    edge = CLOCK_EDGE_20_80 / 0.6
    width = CLOCK_PERIOD / 2 - edge
    lines = []
    for slicer in SLICERS:
        pin = CLOCK_PIN[slicer]
        start = CLOCK_PHASE[slicer] - edge / 2
        lines += [
            f"vs{pin} s{pin} 0 pulse(0 {vdd} {start:.4e} {edge:.4e} {edge:.4e} {width:.4e} {CLOCK_PERIOD:.1e})",
            f"r{pin} s{pin} {pin} {CLOCK_OHMS}",
        ]
    return lines


def slicer_lines(vdd):
    return [f"x{s} inp inn {CLOCK_PIN[s]} {s} {s}b vdd 0 slicer" for s in SLICERS] + [
        *(f"cw_{s} {s} 0 3f" for s in SLICERS),
        *(f".nodeset v({s})=0 v({s}b)={vdd}" for s in SLICERS),
    ]


def front_end_lines():
    return [
        "xpadp padp vdd 0 rx_pad",
        "xpadn padn vdd 0 rx_pad",
        "xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd 0 ctle",
        "xla ctlep ctlen inp inn fb0 fb1 osp osn vbn vdd 0 la",
        "xosdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd 0 osdac",
        "xbias iref vbn vdd 0 bias",
    ]


def code_bits_lines(vdd, graded=False):
    """Offset code pins decoded from the voltage on node code, one volt a code.

    Between two codes each pin moves in a straight line, so that the graded code sweep can take a
    large step of the DAC's current in small parts. At whole codes the pins sit at 0 V or vdd. With
    GRADED, vcode sits on top of the graded sweep's code node, which is 0 V until the sweep runs.
    """
    if graded:
        positions = graded_positions()
        points = ", ".join(f"{position}, {code}" for code, position in enumerate(positions))
        lines = ["vcode code swept 0", "vsweep sweep 0 0", f"bswept swept 0 v = pwl(v(sweep), {points})"]
    else:
        lines = ["vcode code 0 0"]
    for bit in range(codes.OS_BITS):
        points = ", ".join(f"{code}, {code >> bit & 1}" for code in range(2 ** codes.OS_BITS))
        lines.append(f"bos{bit} os{bit} 0 v = {vdd} * pwl(v(code), {points})")
    return lines


# Sweep steps that the graded code sweep spends on the change to each code, by the highest bit that
# changes there. In single DC steps, every change of bit 2 or above lost Newton's convergence and
# restarted the operating point with gmin stepping, which took most of the sample's sweep time.
GRADED_STEPS = {0: 4, 1: 8, 2: 16, 3: 48, 4: 96, 5: 128}


def graded_positions():
    """Position of every code on the graded sweep, in sweep steps; code 0 sits at 0."""
    positions = [0]
    for code in range(1, 2 ** codes.OS_BITS):
        highest = (code ^ (code - 1)).bit_length() - 1
        positions.append(positions[-1] + GRADED_STEPS[highest])
    return positions


def codes_at_whole_codes(code, la):
    """The amplifier output at each whole code of the graded sweep, from its code and output columns."""
    code = np.asarray(code, dtype=float)
    la = np.asarray(la, dtype=float)
    if code.shape != la.shape or code.ndim != 1:
        raise SimulationError("the code sweep's columns differ in length")
    whole = np.flatnonzero(np.abs(code - np.round(code)) < 1e-6)
    found = np.round(code[whole]).astype(int)
    if not np.array_equal(found, np.arange(2 ** codes.OS_BITS)):
        raise SimulationError(f"the code sweep passed {found.size} whole codes, not 0 to {2 ** codes.OS_BITS - 1} in order")
    return la[whole]


def leak_timing():
    """Start and stop of the leakage window: the far end's first bits have crossed the channel."""
    start = FAR_END_LEAD_IN + channel.delay() + LEAK_DELAY
    return start, start + LEAK_BITS * lane.UI


def front_end_deck(env, control, title, loads=False, graded=False):
    """The front end with the far end sending PRBS7, cal asserted and code 32, then CONTROL.

    DC analyses see the far end at its mean level. ngspice draws each device's mismatch in netlist
    order, so the front end and the reference's rppd come first and draw the same in every run of a
    sample; the reference state checks it. The slicers of the leakage run (LOADS) follow them as a
    load only, and the slicer run draws its own.
    """
    vdd = env["vdd"]
    _, stop = leak_timing()
    bits = prbs.prbs7(int(np.ceil(stop / lane.UI)), seed=lane.PRBS_SEED)
    data = lane.source_pwl(bits, lane.SOURCE_SWING, lane.SOURCE_EDGE, lane.UI, FAR_END_LEAD_IN)
    lines = [
        f"* offset bench: {title}",
        include(env["header"]),
        include(env["netlist"]),
        f".include {ROOT / 'benches' / 'channel.spice'}",
        "",
        *front_end_lines(),
        *reference_source(),
        "",
    ]
    if loads:
        # A precharged StrongARM leaves its tail node on leakage currents alone, and at the default
        # abstol of 1 pA some samples took twenty times longer; 100 pA moves the amplifier output
        # by well under a microvolt.
        lines += slicer_lines(vdd) + [f"v{CLOCK_PIN[s]} {CLOCK_PIN[s]} 0 0" for s in SLICERS]
        lines += [".options abstol=1e-10", ""]
    lines += [
        *lane.far_end_lines(data, vdd, with_reference=False),
        *lane.control_lines("ctle", codes.ctle_bits(CTLE_CODE), vdd),
        *lane.control_lines("fb", codes.binary(FB_CODE, 2), vdd),
        *code_bits_lines(vdd, graded),
        f"vcal cal 0 {vdd}",
        "iinj padn padp 0",
        "",
        ".control",
        *reference_lines(),
        *control,
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# Devices whose drawn threshold shift identifies the sample. They sit in schematic blocks, because
# the drawn CTLE's extracted netlist renumbers its devices.
FINGERPRINT = ("xla.xm1a", "xla.xm1b", "xla.xmt1", "xla.xmt2", "xosdac.xmc5", "xosdac.xmdp")


def reference_lines():
    """Operating point of the reference state (cal asserted, code 32), the sample's fingerprint."""
    devices = " ".join(f"@n.{path}.{NMOS}[delvto]" for path in FINGERPRINT)
    return [
        "* reference state",
        f"alter vcode = {MID_CODE}",
        "op",
        f"print v(inp) v(inn) {devices}",
    ]


def pin_sweep_lines(name):
    return [
        "alter vcal = 0",
        f"dc iinj {-SWEEP_LIMIT:.4e} {SWEEP_LIMIT:.4e} {SWEEP_STEP:.4e}",
        f"wrdata {name} v(padp)-v(padn) v(inp)-v(inn)",
    ]


def sweep_deck(env):
    control = [
        "* code sweep, cal asserted",
        "alter vcode = 0",
        f"dc vsweep 0 {graded_positions()[-1]} 1",
        "wrdata codes.dat v(code) v(inp)-v(inn)",
        "* pin sweep at code 32, cal released",
        f"alter vcode = {MID_CODE}",
        *pin_sweep_lines("pins_mid.dat"),
    ]
    return front_end_deck(env, control, "DC sweeps", graded=True)


def leak_deck(env, code):
    """Far end live, cal asserted at CODE. A run of its own, because a transient that follows the
    DC sweeps in one ngspice session took many times longer.
    """
    _, stop = leak_timing()
    control = [
        "* leakage with the far end live, cal asserted",
        f"alter vcode = {code}",
        f"tran 5p {stop:.4e} 0 {LEAK_MAX_STEP:.1e}",
        "wrdata leak.dat v(inp)-v(inn) v(padp)-v(padn)",
    ]
    return front_end_deck(env, control, "leakage through the open cal switches", loads=True)


def trimmed_deck(env, code):
    control = [
        "* pin sweep at the trimmed code, cal released",
        f"alter vcode = {code}",
        *pin_sweep_lines("pins_trim.dat"),
    ]
    return front_end_deck(env, control, "pin sweep at the trimmed code")


def ramp_points(reference, span):
    """PWL points (time, differential volts) of the slicer ramp: REFERENCE, then a triangle."""
    half = RAMP_APEX - RAMP_START
    return [
        (0.0, reference), (RAMP_START - 0.3e-9, reference), (RAMP_START, -span),
        (RAMP_APEX, span), (RAMP_APEX + half, -span),
    ]


def slicer_deck(env, reference):
    """The slicers alone, clocked as in the lane, on a ramp through the amplifier's output resistance.

    The ramp sits at the common mode of the amplifier's output in the reference state.
    """
    vdd = env["vdd"]
    inp, inn = reference["v(inp)"], reference["v(inn)"]
    common = 0.5 * (inp + inn)
    points = ramp_points(inp - inn, RAMP_SPAN)
    positive = " ".join(f"{t:.4e} {common + v / 2:.7f}" for t, v in points)
    negative = " ".join(f"{t:.4e} {common - v / 2:.7f}" for t, v in points)
    lines = [
        "* offset bench: slicer thresholds",
        include(env["header"]),
        include(env["netlist"]),
        "",
        *slicer_lines(vdd),
        *clock_lines(vdd),
        "",
        f"vdd vdd 0 {vdd}",
        f"vrp srp 0 pwl({positive})",
        f"vrn srn 0 pwl({negative})",
        f"rrp srp inp {LA_OUTPUT_OHMS}",
        f"rrn srn inn {LA_OUTPUT_OHMS}",
        f"cwp inp 0 {LA_OUTPUT_CAP:.1e}",
        f"cwn inn 0 {LA_OUTPUT_CAP:.1e}",
        "",
        ".control",
        f"tran 2p {RAMP_STOP + CLOCK_PERIOD:.4e} 0 {MAX_STEP:.0e}",
        "wrdata slicers.dat v(srp)-v(srn) " + " ".join(f"v({s})" for s in SLICERS)
        + " " + " ".join(f"v({CLOCK_PIN[s]})" for s in SLICERS),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


SLICER_NAMES = ["ramp"] + list(SLICERS) + [f"clock_{s}" for s in SLICERS]


# Log reading

def reference_state(log):
    """{vector: value} printed at the reference state; each must be printed exactly once."""
    wanted = ["v(inp)", "v(inn)"] + [f"@n.{path}.{NMOS}[delvto]" for path in FINGERPRINT]
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[1] == "=" and words[0] in wanted:
            if words[0] in found:
                raise SimulationError(f"{words[0]} was printed twice")
            try:
                found[words[0]] = float(words[2])
            except ValueError as err:
                raise SimulationError(f"garbled reference line: {line.strip()}") from err
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError("the reference state lacks " + ", ".join(missing))
    return found


def pin_sweep(path):
    """(injected current, pin voltage, amplifier output) of a DC pin sweep."""
    data = read_wrdata(path, ["pins", "la"])
    return data["x"], data["pins"], data["la"]


# Runs

def slicer_samples(wave, vdd, slicer, start, stop):
    """(ramp levels, decisions) of SLICER's evaluations that start in [START, STOP).

    Each decision is read late in its period, while the output latch holds it.
    """
    edges = measure.rising_edges(wave["x"], wave[f"clock_{slicer}"], vdd / 2)
    edges = edges[(edges >= start) & (edges < stop)]
    if edges.size == 0:
        raise SimulationError(f"{slicer}: no clock edge between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    levels = sample(wave["x"], wave["ramp"], edges + APERTURE)
    decisions = measure.sample_bits(wave["x"], wave[slicer], edges + 0.9 * CLOCK_PERIOD, vdd / 2)
    return levels, decisions


def data_instants():
    """Sampling instants of dat0 in the leakage window; dat1 samples half a period later."""
    start, stop = leak_timing()
    first = CLOCK_PHASE["dat0"] + APERTURE
    count = int((stop - start) / CLOCK_PERIOD)
    n0 = int(np.ceil((start - first) / CLOCK_PERIOD))
    return first + CLOCK_PERIOD * (n0 + np.arange(count))


def run_icarus(folder, table):
    """Run offset_cal on the word table in Icarus; returns the harness's figures."""
    folder.mkdir(parents=True, exist_ok=True)
    words = folder / "words.hex"
    with words.open("w") as handle:
        for row in table:
            handle.write(" ".join(f"{w:04x}" for w in row) + "\n")
    binary = folder / "offset_cal.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), f"-Ptb.WORDS={len(table[0])}",
               "-y", str(RTL.parent), "-Y", ".sv", str(HARNESS), str(RTL)]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise SimulationError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    result = subprocess.run(["vvp", "-n", str(binary), f"+words={words}"], cwd=folder,
                            capture_output=True, text=True)
    (folder / "vvp.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"vvp exited {result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return harness_figures(result.stdout)


HARNESS_KEYS = ("os", "fail_saturated", "fail_signal", "reached_low", "reached_high", "cycles")


def harness_figures(text):
    """The figures offset_cal's harness printed; a timeout, an error or a missing figure raises."""
    found = {}
    for line in text.splitlines():
        if line.startswith("offset_cal error") or line.startswith("offset_cal timeout"):
            raise SimulationError(line.strip())
        match = re.fullmatch(r"offset_cal (\w+) = (\d+)", line.strip())
        if match and match.group(1) in HARNESS_KEYS:
            if match.group(1) in found:
                raise SimulationError(f"the harness printed {match.group(1)} twice")
            found[match.group(1)] = int(match.group(2))
    missing = [key for key in HARNESS_KEYS if key not in found]
    if missing:
        raise SimulationError("the harness did not print " + ", ".join(missing))
    return found


def check_search(figures):
    """Raise when offset_cal reports a saturated code or a signal at the input."""
    if figures["fail_saturated"] or figures["fail_signal"]:
        raise SimulationError(f"offset_cal reports a saturated code ({figures['fail_saturated']}) or a "
                              f"signal at the input ({figures['fail_signal']}) and returns code {figures['os']}")


def same_sample(reference, other, what):
    """Every fingerprint device must have drawn the same threshold shift, and the state must repeat."""
    for name, value in reference.items():
        if name.startswith("@n.") and other[name] != value:
            raise SimulationError(f"{what} does not hold the sample's mismatch ({name} {other[name]} against {value})")
        if name.startswith("v(") and abs(other[name] - value) > 1e-6:
            raise SimulationError(f"{what} starts from another operating point ({name} {other[name]} against {value})")


def pin_thresholds(pins, la, thresholds):
    """Pin voltage at which each slicer's threshold is reached on a DC pin sweep."""
    return {name: level_crossing(pins, la, level) for name, level in thresholds.items()}


def main():
    started = time.process_time()
    env = bench_env()
    vdd = env["vdd"]
    netlist = env["netlist"]
    folder = env["dir"]

    # DC sweeps
    log = run(sweep_deck(env), folder / "sweeps", "sweeps")
    reference = reference_state(log)
    sweep = read_wrdata(folder / "sweeps" / "codes.dat", ["code", "la"])
    la_by_code = codes_at_whole_codes(sweep["code"], sweep["la"])
    _, pins_mid, la_mid = pin_sweep(folder / "sweeps" / "pins_mid.dat")

    # leakage at the code nearest the crossing
    near_code = int(np.argmin(np.abs(la_by_code)))
    log = run(leak_deck(env, near_code), folder / "leak", "leak")
    same_sample(reference, reference_state(log), "the leakage run")
    leak = read_wrdata(folder / "leak" / "leak.dat", ["la", "pins"])

    # slicer thresholds
    run(slicer_deck(env, reference), folder / "slicers", "slicers")
    wave = read_wrdata(folder / "slicers" / "slicers.dat", SLICER_NAMES)
    thresholds, overlaps = {}, {}
    for slicer in SLICERS:
        levels, decisions = slicer_samples(wave, vdd, slicer, RAMP_START, RAMP_STOP)
        thresholds[slicer], overlaps[slicer] = slicer_threshold(levels, decisions)

    # ones at every code, and the search
    # A transient at each of the 64 codes would cost minutes, so the ones are derived instead. With
    # cal asserted, data slicer i reads one at code k and instant n when the amplifier's DC output at
    # code k plus the leakage of the live far end at n lies above its threshold. The leakage is taken
    # at the code nearest the crossing, where the amplifier is linear, and the far codes read all
    # zeros or all ones whatever it adds.
    instants = data_instants()
    leakage = [sample(leak["x"], leak["la"], instants) - la_by_code[near_code],
               sample(leak["x"], leak["la"], instants + CLOCK_PERIOD / 2) - la_by_code[near_code]]
    table = decision_words(la_by_code, leakage, [thresholds[s] for s in DATA_SLICERS])
    search = run_icarus(folder / "icarus", table)
    trimmed = search["os"]
    print(f"# search: code {trimmed} after {search['cycles']} cycles, reached below 10 % "
          f"{search['reached_low']}, above 90 % {search['reached_high']}")
    check_search(search)

    # pin thresholds at code 32 and at the trimmed code
    log = run(trimmed_deck(env, trimmed), folder / "trimmed", "trimmed")
    same_sample(reference, reference_state(log), "the trimmed-code run")
    _, pins_trim, la_trim = pin_sweep(folder / "trimmed" / "pins_trim.dat")
    untrimmed = pin_thresholds(pins_mid, la_mid, thresholds)
    after = pin_thresholds(pins_trim, la_trim, thresholds)

    # leakage referred to the pins by the amplifier's gain at the crossing
    window = (leak["x"] >= leak_timing()[0]) & (leak["x"] <= leak_timing()[1])
    swing = leak["la"][window] - la_by_code[near_code]
    k = int(np.argmin(np.abs(la_mid)))
    gain = (la_mid[k + 1] - la_mid[k - 1]) / (pins_mid[k + 1] - pins_mid[k - 1])
    if gain <= 0:
        raise SimulationError("the pin sweep at code 32 does not rise through zero")

    # figures: an offset is minus the pin voltage that balances the slicer, positive reading high
    worst_after, residual = worst_magnitude({s: -v for s, v in after.items()})
    worst_before, before = worst_magnitude({s: -v for s, v in untrimmed.items()})
    print(f"# CTLE code {CTLE_CODE}, fb code {FB_CODE}, seed {env['seed'] or 'none'}")
    for slicer in SLICERS:
        print(f"# {slicer}: threshold {thresholds[slicer] * 1e3:+.2f} mV at the amplifier output "
              f"(ramp overlap {overlaps[slicer] * 1e3:.2f} mV), offset at the pins "
              f"{-untrimmed[slicer] * 1e3:+.3f} mV at code {MID_CODE}, {-after[slicer] * 1e3:+.3f} mV at code {trimmed}")
    fractions = [0.5 * sum(ones_fraction(la_by_code[k] + part, thresholds[s])
                           for part, s in zip(leakage, DATA_SLICERS)) for k in range(la_by_code.size)]
    print("# ones fraction by code: " + " ".join(f"{f:.2f}" for f in fractions))
    print(f"# leakage: peak {np.max(np.abs(swing)) * 1e3:.2f} mV at the amplifier output over "
          f"{LEAK_BITS} bits, gain {gain:.1f} from the pins")
    print(f"residual_mv = {abs(residual) * 1e3:.3f}")
    print(f"untrimmed_mv = {abs(before) * 1e3:.3f}")
    print(f"trimmed_code = {trimmed}")
    print(f"leakage_uv = {np.max(np.abs(swing)) / gain * 1e6:.3f}")
    for slicer in SLICERS:
        print(f"{slicer}_mv = {-after[slicer] * 1e3:.3f}")
        print(f"{slicer}_untrimmed_mv = {-untrimmed[slicer] * 1e3:.3f}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.1f}")

    return 0


def children_cpu():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"offset bench failed: {err}", file=sys.stderr)
        sys.exit(1)
