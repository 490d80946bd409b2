"""Retime, demultiplexer and divider bench: four slicers on 2 Gb/s PRBS7 feed the four demux4 cells.

The divider's clock, and with it clk2 and clk4, runs 100 ps late for the first half of the run and
100 ps early for the second. Each bit is placed so that its data slicer samples it 125 ps before its
centre and the next edge slicer 125 ps after, so every eout bit has a defined value to check. A short
second run finds the setup time of the first retime flop, which turns the edg1 arrival into a margin.
The main run also gives the delay from clk4 falling to the word pins, which the logic's flow takes
as the input delays of dout and eout, and clk4's high time, which the flow takes as clk_word's
waveform.
"""

import re
import sys
from pathlib import Path

import numpy as np

from wolim import measure
from wolim.cpu import CpuClock
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run
from wolim.prbs import prbs7

UI_PS = 500.0
PERIOD_PS = 1000.0
FIRST_CLOCK_PS = 1000.0
SETTLE_NS = 10.0
WORDS_PER_SKEW = 4
WORD_NS = 4.0
SEED = 0x5B
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)"
SKEWS_PS = (100.0, -100.0)
SWITCH_NS = SETTLE_NS + WORDS_PER_SKEW * WORD_NS + 0.25
STOP_NS = SWITCH_NS + WORDS_PER_SKEW * WORD_NS + 1.0
CONSTRAINTS = Path(__file__).resolve().parents[2] / "flow" / "constraint.sdc"

# Clocks: bench CMOS trapezoids through 100 ohm, 40 ps from 20 to 80 %
CLOCK_EDGE_PS = 40.0
CLOCK_OHMS = 100

# Data: limiting-amplifier-like levels and edges, each side through its load resistance. The slicer
# decides about 20 ps after its clock crosses half swing.
DATA_VCM = 0.85
DATA_SWING_VPPD = 0.5
DATA_EDGE_PS = 120.0
DATA_OHMS = 400
APERTURE_PS = 20.0
CENTRE_PS = UI_PS / 4

# Setup search on one demux4: data edges step across the r1 edge
SETUP_START_PS = 60.0
SETUP_STEP_PS = 10.0
SETUP_STEPS = 34
DATA_OUT_EDGE_PS = 40.0

SLICERS = ("dat0", "dat1", "edg0", "edg1")
SUPPLIES = ("vsl", "vdm", "vdv")
WORD_PINS = [f"{name}q{k}" for name in SLICERS for k in range(4)]
PROBES = ["clk4", "edg1", "clk"] + WORD_PINS


def clock_source(name, delay_ps, vdd):
    """A 1 GHz CMOS clock whose rising edge crosses half swing at DELAY_PS."""
    full = CLOCK_EDGE_PS / 0.6
    start = (delay_ps - full / 2) % PERIOD_PS
    width = PERIOD_PS / 2 - full
    return [
        f"Vsrc{name} src{name} vss PULSE(0 {vdd} {start:.3f}p {full:.3f}p {full:.3f}p "
        f"{width:.3f}p {PERIOD_PS:.0f}p)",
        f"Rsrc{name} src{name} {name} {CLOCK_OHMS}",
    ]


def divider_rises_ps():
    """Rising edges of the divider clock: SKEWS_PS[0] late until SWITCH_NS, then SKEWS_PS[1]."""
    rises = FIRST_CLOCK_PS + PERIOD_PS * np.arange(int(STOP_NS * 1e3 / PERIOD_PS) + 1)
    return rises + np.where(rises < SWITCH_NS * 1e3, SKEWS_PS[0], SKEWS_PS[1])


def skewed_clock_source(name, vdd):
    """The divider clock at divider_rises_ps(), one period of which is cut short."""
    full = CLOCK_EDGE_PS / 0.6
    points = [(0.0, 0.0)]
    for rise in divider_rises_ps():
        fall = rise + PERIOD_PS / 2
        points += [(rise - full / 2, 0.0), (rise + full / 2, vdd), (fall - full / 2, vdd), (fall + full / 2, 0.0)]
    return [
        f"Vsrc{name} src{name} vss PWL({' '.join(f'{t:.1f}p {v:.4g}' for t, v in points)})",
        f"Rsrc{name} src{name} {name} {CLOCK_OHMS}",
    ]


def data_points(bits):
    """PWL points of the differential data, bit n centred a quarter UI after clock edge n and the aperture."""
    half = DATA_SWING_VPPD / 2
    centre0 = FIRST_CLOCK_PS + APERTURE_PS + CENTRE_PS
    points = [(0.0, half * (2 * int(bits[0]) - 1))]
    for n in range(1, len(bits)):
        boundary = centre0 + (n - 0.5) * UI_PS
        points.append((boundary - DATA_EDGE_PS / 2, half * (2 * int(bits[n - 1]) - 1)))
        points.append((boundary + DATA_EDGE_PS / 2, half * (2 * int(bits[n]) - 1)))
    return points


def pwl(points, offset, sign):
    return " ".join(f"{t:.1f}p {offset + sign * v / 2:.5f}" for t, v in points)


def deck(header, netlist, vdd, bits):
    points = data_points(bits)
    lines = [
        "* demux bench",
        header,
        netlist,
        "",
        "* supplies, one ammeter for slicers, demultiplexers and divider",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *(f"Vm{name} vdd {name} 0" for name in SUPPLIES),
        "",
        "* data",
        f"Vdatap srcp vss PWL({pwl(points, DATA_VCM, 1)})",
        f"Vdatan srcn vss PWL({pwl(points, DATA_VCM, -1)})",
        f"Rdatap srcp inp {DATA_OHMS}",
        f"Rdatan srcn inn {DATA_OHMS}",
        "",
        "* slicer and digital clocks",
        *clock_source("clkd", FIRST_CLOCK_PS, vdd),
        *clock_source("clkdb", FIRST_CLOCK_PS + UI_PS, vdd),
        *clock_source("clke", FIRST_CLOCK_PS + UI_PS / 2, vdd),
        *clock_source("clkeb", FIRST_CLOCK_PS + 1.5 * UI_PS, vdd),
        *clock_source("clk", FIRST_CLOCK_PS, vdd),
        *clock_source("clkb", FIRST_CLOCK_PS + UI_PS, vdd),
        "",
        "* divider clock, skewed",
        *skewed_clock_source("clkdiv", vdd),
        "",
        "* slicers",
        "xsd0 inp inn clkd dat0 dat0b vsl vss slicer",
        "xsd1 inp inn clkdb dat1 dat1b vsl vss slicer",
        "xse0 inp inn clke edg0 edg0b vsl vss slicer",
        "xse1 inp inn clkeb edg1 edg1b vsl vss slicer",
        *(f"cw_{name} {name} vss 5f" for name in SLICERS),
        "",
        "* retime and demultiplexers, divider",
        "xdiv clkdiv clk2 clk4 vdv vss div4",
        "xdmd0 dat0 clkb clk clkb clk2 clk4 dat0q0 dat0q1 dat0q2 dat0q3 vdm vss demux4",
        "xdmd1 dat1 clk clk clkb clk2 clk4 dat1q0 dat1q1 dat1q2 dat1q3 vdm vss demux4",
        "xdme0 edg0 clk clk clkb clk2 clk4 edg0q0 edg0q1 edg0q2 edg0q3 vdm vss demux4",
        "xdme1 edg1 clk clk clkb clk2 clk4 edg1q0 edg1q1 edg1q2 edg1q3 vdm vss demux4",
        "",
        "* logic inputs",
        *(f"cw_{name} {name} vss 3f" for name in WORD_PINS),
        "cw_clk2 clk2 vss 20f",
        "cw_clk4 clk4 vss 25f",
        "",
        ".control",
        f"tran 5p {STOP_NS:.2f}n 0 50p",
        "linearize",
        "wrdata demux.txt " + " ".join(f"v({p})" for p in PROBES)
        + " " + " ".join(f"i(vm{name})" for name in SUPPLIES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def bit_count():
    return int((STOP_NS * 1e3 - FIRST_CLOCK_PS) / UI_PS) + 4


def read_words(data, vdd):
    """Words of q0..q3 of the four demux4 at each clk4 rising edge after settling, with their times."""
    t = data["x"]
    edges = measure.rising_edges(t, data["clk4"], vdd / 2, hysteresis=0.1 * vdd)
    edges = edges[edges > SETTLE_NS * 1e-9]
    if edges.size < 2 * WORDS_PER_SKEW:
        raise SimulationError(f"clk4 rises {edges.size} times after {SETTLE_NS} ns")
    q = {pin: measure.sample_bits(t, data[pin], edges, vdd / 2) for pin in WORD_PINS}
    words = np.array([[q[pin][w] for pin in WORD_PINS] for w in range(edges.size)], dtype=np.int8)
    return edges, words


def streams(words):
    """dout and eout in time order: dout[2k] is dat0 q[k], dout[2k+1] dat1 q[k], eout likewise from edg0, edg1."""
    column = {pin: n for n, pin in enumerate(WORD_PINS)}
    dout, eout = [], []
    for word in words:
        for k in range(4):
            dout += [word[column[f"dat0q{k}"]], word[column[f"dat1q{k}"]]]
            eout += [word[column[f"edg0q{k}"]], word[column[f"edg1q{k}"]]]
    return np.array(dout, dtype=np.int8), np.array(eout, dtype=np.int8)


def compare(dout, eout, sent):
    """Errors and bits compared, dout and eout both against the sent bits.

    eout[j] lies between dout[j] and dout[j + 1]; with the data placed a quarter UI late it samples the
    second half of bit j, so it must equal dout[j]. An inverted stream, or one that matches the sent
    bits nowhere, counts every bit as an error.
    """
    for name, stream in (("dout", dout), ("eout", eout)):
        if stream.ndim != 1 or not np.all((stream == 0) | (stream == 1)):
            raise ValueError(f"{name} holds values other than 0 and 1")
    if eout.size != dout.size:
        raise ValueError(f"{dout.size} dout bits against {eout.size} eout bits")
    try:
        shift, inverted = measure.align_bits(dout, sent)
    except ValueError as err:
        print(f"# {err}")
        return 2 * dout.size, 2 * dout.size, None
    errors, bits = measure.count_errors(dout, sent)
    if inverted:
        return 2 * bits, 2 * bits, shift
    if shift < 0 or shift + eout.size > sent.size:
        raise ValueError(f"dout aligns at sent bit {shift}, outside the sent pattern")
    errors += int(np.count_nonzero(eout != sent[shift:shift + eout.size]))
    return errors, bits + eout.size, shift


def arrival_slack_ps(data, vdd):
    """Least time from an edg1 change after settling to the next clk rising edge at the demux4 pin."""
    t = data["x"]
    clock = measure.rising_edges(t, data["clk"], vdd / 2)
    changes = measure.crossings(t, data["edg1"], vdd / 2)
    changes = changes[(changes > SETTLE_NS * 1e-9) & (changes < clock[-1])]
    if changes.size == 0:
        raise SimulationError("edg1 never changes after settling")
    following = clock[np.searchsorted(clock, changes)]
    return float(np.min(following - changes) * 1e12)


def word_delays_ns(data, vdd):
    """Earliest and latest change of any dout or eout pin after the clk4 falling edge before it.

    clk4 is the net that the lane gives the logic as clk_word. Changes before settling, or before the
    first clk4 fall, are left out. Both divider skews of the run are included.
    """
    missing = [name for name in ["x", "clk4"] + WORD_PINS if name not in data]
    if missing:
        raise SimulationError("word delay needs " + ", ".join(missing))
    t = data["x"]
    falls = measure.rising_edges(t, -data["clk4"], -vdd / 2, hysteresis=0.1 * vdd)
    delays = []
    for pin in WORD_PINS:
        changes = measure.crossings(t, data[pin], vdd / 2)
        changes = changes[(changes > SETTLE_NS * 1e-9) & (changes > falls[0])]
        before = falls[np.searchsorted(falls, changes) - 1]
        delays.append(changes - before)
    delays = np.concatenate(delays)
    if delays.size == 0:
        raise SimulationError("no dout or eout pin changes after settling")
    return float(delays.min() * 1e9), float(delays.max() * 1e9)


def word_high_ns(data, vdd):
    """Least and largest high time of clk4 at half supply, over its whole high phases after settling.

    The divider clock loses 200 ps in the one period where its skew switches, so the clk4 phase whose
    edges come from divider edges on either side of that period is left out. The lane's divider never
    sees a step that large.
    """
    missing = [name for name in ("x", "clk4") if name not in data]
    if missing:
        raise SimulationError("word clock high time needs " + ", ".join(missing))
    t = data["x"]
    try:
        rises = measure.rising_edges(t, data["clk4"], vdd / 2, hysteresis=0.1 * vdd)
        falls = measure.rising_edges(t, -data["clk4"], -vdd / 2, hysteresis=0.1 * vdd)
    except ValueError as err:
        raise SimulationError(f"clk4: {err}") from err
    rises = rises[rises > SETTLE_NS * 1e-9]
    following = np.searchsorted(falls, rises)
    whole = following < falls.size
    rises, falls = rises[whole], falls[following[whole]]

    source = divider_rises_ps() * 1e-12
    switch = SWITCH_NS * 1e-9
    launched = source[np.searchsorted(source, np.stack([rises, falls])) - 1]
    keep = ~((launched[0] < switch) & (launched[1] > switch))
    highs = (falls - rises)[keep]
    if highs.size < 2 * WORDS_PER_SKEW - 1:
        raise SimulationError(f"clk4 has {highs.size} whole high phases after settling")
    return float(highs.min() * 1e9), float(highs.max() * 1e9)


# The flow's clk_word

def assumed_word_clock(sdc):
    """clk_word's high time and the dout and eout input delays in ns, from the flow's constraints.

    Returns (high, max_delay, min_delay). The high time is the fall less the rise of the create_clock
    -waveform of clk_word, which must be given, and the delays are those of set_input_delay on
    clk_word's falling edge.
    """
    text = sdc.replace("\\\n", " ")
    clocks = [line for line in text.splitlines()
              if line.split()[:1] == ["create_clock"] and re.search(r"-name\s+clk_word\b", line)]
    if len(clocks) != 1:
        raise ValueError(f"{len(clocks)} create_clock lines for clk_word in the flow's constraints")
    period = re.search(rf"-period\s+({NUMBER})(\s|$)", clocks[0])
    waveform = re.search(rf"-waveform\s+\{{\s*({NUMBER})\s+({NUMBER})\s*\}}", clocks[0])
    if period is None or waveform is None:
        raise ValueError(f"clk_word needs -period and a two-edge -waveform: {clocks[0].strip()!r}")
    high = float(waveform.group(2)) - float(waveform.group(1))
    if not 0 < high < float(period.group(1)):
        raise ValueError(f"clk_word's waveform gives a high time of {high:g} ns")

    delays = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["set_input_delay"] or "clk_word" not in words:
            continue
        if "-clock_fall" not in words:
            raise ValueError(f"input delay on clk_word's rising edge: {line.strip()!r}")
        kinds = [kind for kind in ("-max", "-min") if kind in words]
        values = [word for word in words[1:] if re.fullmatch(NUMBER, word)]
        if len(kinds) != 1 or len(values) != 1:
            raise ValueError(f"unreadable input delay {line.strip()!r}")
        if kinds[0] in delays:
            raise ValueError(f"two {kinds[0]} input delays on clk_word")
        delays[kinds[0]] = float(values[0])
    if set(delays) != {"-max", "-min"}:
        raise ValueError("the flow's constraints need a -max and a -min input delay on clk_word falling")
    return high, delays["-max"], delays["-min"]


def read_assumed_word_clock(path=CONSTRAINTS):
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing {path}")
    return assumed_word_clock(path.read_text())


def setup_offsets_ps():
    return SETUP_START_PS - SETUP_STEP_PS * np.arange(SETUP_STEPS)


def search_deck(header, netlist, vdd, changes_ps, name):
    """One demux4 whose d toggles once a period, CHANGES_PS after each r1 rising edge (negative: before it)."""
    points = [(0.0, 0.0)]
    for c, change_ps in enumerate(changes_ps):
        change = FIRST_CLOCK_PS + (c + 1) * PERIOD_PS + change_ps
        old, new = (c % 2) * vdd, ((c + 1) % 2) * vdd
        points += [(change - DATA_OUT_EDGE_PS / 2, old), (change + DATA_OUT_EDGE_PS / 2, new)]
    stop_ns = (FIRST_CLOCK_PS + (len(changes_ps) + 1.5) * PERIOD_PS) * 1e-3
    lines = [
        f"* demux {name} search",
        header,
        netlist,
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vd srcd vss PWL({' '.join(f'{t:.1f}p {v:.4f}' for t, v in points)})",
        f"Rd srcd d {CLOCK_OHMS}",
        "cw_d d vss 5f",
        *clock_source("clk", FIRST_CLOCK_PS, vdd),
        *clock_source("clkb", FIRST_CLOCK_PS + UI_PS, vdd),
        "Vclk2 clk2 vss 0",
        "Vclk4 clk4 vss 0",
        "xdut d clk clk clkb clk2 clk4 q0 q1 q2 q3 vdd vss demux4",
        "",
        ".control",
        f"tran 5p {stop_ns:.2f}n 0 50p",
        "linearize",
        f"wrdata {name}.txt v(xdut.t1) v(clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def search_taken(data, vdd, count, name):
    """Whether the first flop took each of the COUNT data changes of a search run at the r1 edge after it."""
    t = data["x"]
    clock = measure.rising_edges(t, data["clk"], vdd / 2)
    nominal = (FIRST_CLOCK_PS + PERIOD_PS * (np.arange(count) + 1)) * 1e-12
    nearest = clock[np.argmin(np.abs(clock[None, :] - nominal[:, None]), axis=1)]
    if np.any(np.abs(nearest - nominal) > 0.1 * PERIOD_PS * 1e-12):
        raise SimulationError(f"{name} run: r1 does not rise once a period")
    looks = nearest + 0.8 * PERIOD_PS * 1e-12
    if looks[-1] > t[-1]:
        raise SimulationError(f"{name} run: the run ends before the last capture")
    return measure.sample_bits(t, data["t1"], looks, vdd / 2) == (np.arange(count) + 1) % 2


def setup_deck(header, netlist, vdd):
    """The search with d changing SETUP_START_PS before r1 rises and then later each time."""
    return search_deck(header, netlist, vdd, -setup_offsets_ps(), "setup")


def setup_time_ps(data, vdd):
    """Latest data change before the r1 rising edge (at the pin) that the first flop still takes."""
    offsets = setup_offsets_ps()
    taken = search_taken(data, vdd, offsets.size, "setup")
    if not taken[0]:
        raise SimulationError(f"setup run: the flop misses data {offsets[0]:.0f} ps ahead of its clock")
    if taken.all():
        raise SimulationError(f"setup run: the flop still takes data {-offsets[-1]:.0f} ps after its clock")
    return float(offsets[np.argmin(taken) - 1])


def main():
    clock = CpuClock()
    env = bench_env()
    vdd = env["vdd"]
    header, netlist = include(env["header"]), include(env["netlist"])
    sent = prbs7(bit_count(), SEED)

    folder = env["dir"] / "demux"
    run(deck(header, netlist, vdd, sent), folder, "demux")
    data = read_wrdata(folder / "demux.txt", PROBES + [f"i{s}" for s in SUPPLIES])
    times, words = read_words(data, vdd)

    errors, bits = 0, 0
    for skew, part in zip(SKEWS_PS, (times < SWITCH_NS * 1e-9, times > SWITCH_NS * 1e-9)):
        if not part.any():
            raise SimulationError(f"no word was read with clk4 skewed by {skew:+.0f} ps")
        dout, eout = streams(words[part])
        part_errors, part_bits, shift = compare(dout, eout, sent)
        errors += part_errors
        bits += part_bits
        print(f"# clk4 skew {skew:+.0f} ps: {part_errors} errors in {part_bits} bits "
              f"({dout.size} dout, {eout.size} eout), dout at sent bit {shift}")

    folder = env["dir"] / "setup"
    run(setup_deck(header, netlist, vdd), folder, "setup")
    setup = setup_time_ps(read_wrdata(folder / "setup.txt", ["t1", "clk"]), vdd)
    slack = arrival_slack_ps(data, vdd)
    earliest, latest = word_delays_ns(data, vdd)
    shortest, longest = word_high_ns(data, vdd)
    assumed_high, assumed_latest, _ = read_assumed_word_clock()
    currents = [measure.mean_current_ma(data["x"], data[f"i{s}"], SETTLE_NS) for s in SUPPLIES]

    print(f"errors = {errors}")
    print(f"bits = {bits}")
    print(f"edg1_slack_ps = {slack:.1f}")
    print(f"edg1_setup_ps = {setup:.1f}")
    print(f"edg1_margin_ps = {slack - setup:.1f}")
    print(f"word_delay_min_ns = {earliest:.3f}")
    print(f"word_delay_max_ns = {latest:.3f}")
    print(f"word_high_min_ns = {shortest:.4f}")
    print(f"word_high_max_ns = {longest:.4f}")
    print(f"word_high_margin_ps = {(shortest - assumed_high) * 1e3:.1f}")
    print(f"word_late_margin_ps = {(assumed_high + assumed_latest - longest - latest) * 1e3:.1f}")
    print(f"slicer_current_ma = {currents[0] / len(SLICERS):.4f}")
    print(f"demux4_current_ma = {currents[1] / 4:.4f}")
    print(f"div4_current_ma = {currents[2]:.4f}")
    print(f"digital_current_ma = {currents[1] + currents[2]:.4f}")
    print(f"cpu_s = {clock.total() - clock.start:.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"demux bench failed: {err}", file=sys.stderr)
        sys.exit(1)
