"""Ramp bench: the data clock and the divider while the phase offset ramps one code an update."""

import sys

import numpy as np

from wolim import measure, reference
from wolim.benches import demux, pi
from wolim.codes import PI_CODES
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run

PERIOD_PS = pi.PERIOD_PS
STEP_PS = pi.STEP_PS
TIME_STEP_PS = 50.0

# Ramp
# The applied offset spans eight codes (-8 to +7 saturates it), so the data code climbs eight codes
# from CENTRE_CODE and comes back, one code an update. Centre code 4 puts the sign flip at code 8 in
# the middle of the climb and of the descent.
CENTRE_CODE = 4
RAMP_CODES = 8
UPDATE_NS = 8.0
FIRST_STEP_NS = 9.0
TAIL_NS = 3.0

# Each update lands at its own place in the clock period, so that the eight steps of each direction
# cover the period every 125 ps, the descent halfway between the climb's places. The logic's own
# place depends on its clock tree and corner, which this bench does not have.
PLACE_PS = PERIOD_PS / RAMP_CODES

PROBES = ("clkd", "clkdb", "dclk", "dclkb", "clk2", "clk4")

# Pulse search on one demux4 and one div4
# The clock keeps the demux bench's edges and its rising edges stay on a 1 ns grid. For each width two
# high phases are narrowed, then two low phases, and a whole period follows before the next width.
# Two of each, because the divider's state and d alternate from edge to edge and a flop may need
# longer for one direction than for the other. d changes DATA_DELAY_PS after every rising edge.
PULSE_WIDTHS_PS = np.arange(260.0, 39.0, -20.0)
PULSE_FIRST_PS = 3000.0
PULSE_PERIODS = 5
PULSE_TIME_STEP_PS = 20.0
HIGH_TESTS = (0, 1)
LOW_TESTS = (3, 4)
DATA_DELAY_PS = 600.0


# Code schedule

def ramp_codes(centre=CENTRE_CODE):
    """Data codes before the first step and after each of the 2 * RAMP_CODES steps."""
    up = [centre + k for k in range(RAMP_CODES + 1)]
    return [code % PI_CODES for code in up + up[-2::-1]]


def step_times_ns(centre=CENTRE_CODE):
    """When each step reaches the control pins.

    A step n comes n updates after the first plus its place in the period, and that place follows the
    clock, which the codes already taken have moved by a step each.
    """
    codes = ramp_codes(centre)
    times = []
    for n in range(2 * RAMP_CODES):
        place = (n % RAMP_CODES) * PLACE_PS + (PLACE_PS / 2 if n >= RAMP_CODES else 0.0)
        moved = (codes[n] - centre) % PI_CODES * STEP_PS
        times.append(FIRST_STEP_NS + n * UPDATE_NS + (place + moved) * 1e-3)
    return times


def stop_ns():
    return step_times_ns()[-1] + TAIL_NS


def control_lines(centre=CENTRE_CODE):
    """One PWL source a data control pin, following the ramp's codes."""
    codes = ramp_codes(centre)
    times = step_times_ns(centre)
    edge = pi.CONTROL_EDGE_PS * 1e-3
    levels = [pi.control_levels(code) for code in codes]
    lines = []
    for bit, name in enumerate(pi.control_names("d")):
        points = [f"0 {{vdd*{levels[0][bit]}}}"]
        for n, start in enumerate(times):
            old, new = levels[n][bit], levels[n + 1][bit]
            if old != new:
                points.append(f"{start:.5f}n {{vdd*{old}}}")
                points.append(f"{start + edge:.5f}n {{vdd*{new}}}")
        lines.append(f"V{name} {name} vss PWL({' '.join(points)})")
    return lines


# Decks

def deck(header, netlist, centre=CENTRE_CODE):
    positive, negative = pi.SLICER_INPUT_V
    lines = [
        "* ramp bench",
        header,
        netlist,
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *reference.lines(),
        "xbias iref vbn vdd vss bias",
        "",
        "* quadrature source lines",
        *pi.quadrature_sources(),
        "",
        "* data codes",
        *control_lines(centre),
        "",
        "* data interpolator and its buffers",
        f"xpid ip in qp qn {' '.join(pi.control_names('d'))} pidp pidn vbn vdd vss pi",
        "xbufd pidp pidn clkd clkdb vbn vdd vss clkbuf",
        "xbufg pidp pidn dclk dclkb vbn vdd vss clkbuf",
        "",
        "* data slicers on a steady input",
        f"Vslp slp vss {positive}",
        f"Vsln sln vss {negative}",
        "xsd0 slp sln clkd dat0 dat0b vdd vss slicer",
        "xsd1 slp sln clkdb dat1 dat1b vdd vss slicer",
        "",
        "* divider and demultiplexers as in the lane, edge inputs held",
        "xdiv dclk clk2 clk4 vdd vss div4",
        "xdmd0 dat0 dclkb dclk dclkb clk2 clk4 d00 d01 d02 d03 vdd vss demux4",
        "xdmd1 dat1 dclk dclk dclkb clk2 clk4 d10 d11 d12 d13 vdd vss demux4",
        "xdme0 vss dclk dclk dclkb clk2 clk4 e00 e01 e02 e03 vdd vss demux4",
        "xdme1 vss dclk dclk dclkb clk2 clk4 e10 e11 e12 e13 vdd vss demux4",
        "",
        ".control",
        f"tran 10p {stop_ns():.3f}n 0 {TIME_STEP_PS:.0f}p",
        "wrdata ramp.txt " + " ".join(f"v({name})" for name in PROBES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pulse_falls_ps():
    """Falling edges of the search clock: each width narrows two high phases, then two low phases."""
    falls = [PERIOD_PS * k + PERIOD_PS / 2 for k in range(1, int(PULSE_FIRST_PS / PERIOD_PS))]
    for k, width in enumerate(PULSE_WIDTHS_PS):
        start = PULSE_FIRST_PS + k * PULSE_PERIODS * PERIOD_PS
        falls += [start + width, start + PERIOD_PS + width, start + 3 * PERIOD_PS - width,
                  start + 4 * PERIOD_PS - width, start + 4.5 * PERIOD_PS]
    return np.array(falls)


def pulse_rises_ps():
    periods = int(PULSE_FIRST_PS / PERIOD_PS) + PULSE_WIDTHS_PS.size * PULSE_PERIODS
    return PERIOD_PS * np.arange(1, periods)


def clock_points(rises, falls, vdd):
    """PWL points of a clock with linear edges of the demux bench's slope centred on RISES and FALLS.

    Edges closer than one edge time overlap and add, so a phase too narrow for a full swing becomes a
    runt instead of a time axis that runs backwards.
    """
    full = demux.CLOCK_EDGE_PS / 0.6
    events = np.concatenate((rises, falls))
    signs = np.concatenate((np.ones(rises.size), -np.ones(falls.size)))
    times = np.unique(np.concatenate(([0.0], events - full / 2, events + full / 2)))

    def level(when):
        return vdd * np.sum(signs * np.clip((when - events) / full + 0.5, 0.0, 1.0))

    return [(when, level(when)) for when in times]


def pulse_stop_ns():
    return (pulse_rises_ps()[-1] + PERIOD_PS) * 1e-3


def pulse_deck(header, netlist, vdd):
    """One demux4 and one div4 on a clock whose phases narrow, its complement on clkb.

    d changes while the clock is low after a narrowed high phase and while it is high before a narrowed
    low phase, so the first flop must take a new bit at every rising edge.
    """
    rises, falls = pulse_rises_ps(), pulse_falls_ps()
    clock = clock_points(rises, falls, vdd)
    inverse = [(when, vdd - level) for when, level in clock]
    data = [(0.0, 0.0)]
    for k, when in enumerate(rises):
        change = when + DATA_DELAY_PS
        old, new = (k % 2) * vdd, ((k + 1) % 2) * vdd
        data += [(change - demux.DATA_OUT_EDGE_PS / 2, old), (change + demux.DATA_OUT_EDGE_PS / 2, new)]

    def pwl(points):
        return " ".join(f"{t:.2f}p {v:.4f}" for t, v in points)

    lines = [
        "* pulse search",
        header,
        netlist,
        "",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        f"Vclk srcclk vss PWL({pwl(clock)})",
        f"Rclk srcclk clk {demux.CLOCK_OHMS}",
        f"Vclkb srcclkb vss PWL({pwl(inverse)})",
        f"Rclkb srcclkb clkb {demux.CLOCK_OHMS}",
        f"Vd srcd vss PWL({pwl(data)})",
        f"Rd srcd d {demux.CLOCK_OHMS}",
        "cw_d d vss 5f",
        "xdiv clk clk2 clk4 vdd vss div4",
        "xdut d clk clk clkb clk2 clk4 q0 q1 q2 q3 vdd vss demux4",
        "cw_clk2 clk2 vss 20f",
        "cw_clk4 clk4 vss 25f",
        "",
        ".control",
        f"tran 5p {pulse_stop_ns():.2f}n 0 {PULSE_TIME_STEP_PS:.0f}p",
        "wrdata pulse.txt v(clk) v(d) v(xdut.t1) v(clk2)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurements

def pulse_widths(t, v, level, start, stop):
    """Narrowest whole high and low pulses of V about LEVEL between START and STOP, in seconds.

    A pulse is whole when both of its crossings lie inside the window.
    """
    times = measure.crossings(t, v, level)
    times = times[(times >= start) & (times <= stop)]
    if times.size < 5:
        raise ValueError(f"the waveform crosses {level:g} only {times.size} times in its window")
    rising = np.interp(times + 1e-15, t, v) > level
    if np.any(rising[1:] == rising[:-1]):
        raise ValueError("the crossings do not alternate")
    widths = np.diff(times)
    high = widths[rising[:-1]]
    low = widths[~rising[:-1]]
    return float(high.min()), float(low.min())


def divider_slips(clock, half, quarter):
    """clk4 periods that do not hold exactly four clock and two clk2 rising edges.

    CLOCK, HALF and QUARTER are rising-edge times of the divider's input, clk2 and clk4. Only whole clk4
    periods count; a missing or extra edge anywhere changes the count of the period around it.
    """
    clock = measure._floats(clock, "clock edges")
    half = measure._floats(half, "clk2 edges")
    quarter = measure._floats(quarter, "clk4 edges")
    if quarter.size < 2:
        raise ValueError("fewer than two clk4 rising edges")
    if np.any(np.diff(clock) <= 0) or np.any(np.diff(half) <= 0) or np.any(np.diff(quarter) <= 0):
        raise ValueError("edge times are not increasing")
    clocks = np.diff(np.searchsorted(clock, quarter))
    halves = np.diff(np.searchsorted(half, quarter))
    return int(np.count_nonzero((clocks != 4) | (halves != 2)))


def ramp_figures(data, vdd):
    """Narrowest pulses of each clock and the divider's slips, from a period before the first step."""
    t = data["x"]
    start = (FIRST_STEP_NS - PERIOD_PS * 1e-3) * 1e-9
    stop = t[-1]
    if stop < step_times_ns()[-1] * 1e-9 + 2 * PERIOD_PS * 1e-12:
        raise SimulationError("the ramp run ends before its last step has settled")
    widths = {name: pulse_widths(t, data[name], vdd / 2, start, stop) for name in PROBES}

    def rising(name):
        edges = measure.rising_edges(t, data[name], vdd / 2)
        return edges[(edges >= start) & (edges <= stop)]

    quarter = rising("clk4")
    expected = int((stop - start) / (4 * PERIOD_PS * 1e-12)) - 1
    if quarter.size < expected:
        raise SimulationError(f"clk4 rises {quarter.size} times during the ramp, fewer than {expected}")
    slips = divider_slips(rising("dclk"), rising("clk2"), quarter)
    return widths, slips


def taken_edges(data, vdd):
    """Whether both cells took each rising edge of the search clock.

    An edge is taken when clk2 changes exactly once in the period after it and the first retime flop
    holds, 0.9 periods after it, the bit that d held at it.
    """
    t = data["x"]
    rises = pulse_rises_ps() * 1e-12
    period = PERIOD_PS * 1e-12
    if t[-1] < rises[-1] + period:
        raise SimulationError("pulse run: the run ends before the last rising edge is read")
    toggles = measure.crossings(t, data["clk2"], vdd / 2)
    counts = np.diff(np.searchsorted(toggles, np.append(rises, rises[-1] + period)))
    bits = measure.sample_bits(t, data["d"], rises, vdd / 2)
    held = measure.sample_bits(t, data["t1"], rises + 0.9 * period, vdd / 2)
    return (counts == 1) & (bits == held)


def phase_width(pins, start, stop):
    """Width of the one phase whose two crossings lie between START and STOP."""
    inside = pins[(pins > start) & (pins < stop)]
    if inside.size != 2:
        raise SimulationError(f"pulse run: the clock pin crosses {inside.size} times between "
                              f"{start * 1e9:.3f} and {stop * 1e9:.3f} ns, not twice")
    return inside[1] - inside[0]


def narrowest_taken_ps(widths, taken):
    """Narrowest width down to which every tested phase was taken, in ps.

    WIDTHS holds the measured widths in seconds, one row a tested width and one column a phase tried
    at it, and TAKEN whether each was taken. A width counts only when all of its phases were taken, and
    it stands for the widest of them. The widest width must pass; when every width passes the answer
    is the narrowest tested, an upper bound of what the cells need.
    """
    widths = measure._floats(widths, "widths", ndim=2)
    taken = np.asarray(taken)
    if taken.shape != widths.shape or taken.dtype != bool:
        raise ValueError("taken must hold one bool a measured width")
    group = widths.max(axis=1)
    passed = taken.all(axis=1)
    order = np.argsort(-group, kind="stable")
    group, passed = group[order], passed[order]
    if not passed[0]:
        raise ValueError(f"the widest phase, {group[0] * 1e12:.0f} ps, was not taken")
    kept = group if passed.all() else group[:np.argmin(passed)]
    return float(kept[-1] * 1e12)


def pulse_need_ps(data, vdd):
    """Narrowest high or low phase at the clock pin down to which both cells took every edge."""
    taken = taken_edges(data, vdd)
    pins = measure.crossings(data["x"], data["clk"], vdd / 2)
    period = PERIOD_PS * 1e-12
    rises = pulse_rises_ps() * 1e-12
    first = int(PULSE_FIRST_PS / PERIOD_PS) - 1
    widths, results = [], []
    for k in range(PULSE_WIDTHS_PS.size):
        start = first + k * PULSE_PERIODS
        row, row_taken = [], []
        for test in HIGH_TESTS:
            edge = rises[start + test]
            row.append(phase_width(pins, edge - 0.1 * period, edge + 0.9 * period))
            row_taken.append(taken[start + test])
        for test in LOW_TESTS:
            edge = rises[start + test]
            row.append(phase_width(pins, edge - 0.9 * period, edge + 0.1 * period))
            row_taken.append(taken[start + test])
        widths.append(row)
        results.append(row_taken)
    return narrowest_taken_ps(widths, np.array(results, dtype=bool))


def main():
    env = bench_env()
    vdd = env["vdd"]
    header, netlist = include(env["header"]), include(env["netlist"])

    folder = env["dir"] / "ramp"
    run(deck(header, netlist), folder, "ramp")
    widths, slips = ramp_figures(read_wrdata(folder / "ramp.txt", PROBES), vdd)

    folder = env["dir"] / "pulse"
    run(pulse_deck(header, netlist, vdd), folder, "pulse")
    need = pulse_need_ps(read_wrdata(folder / "pulse.txt", ["clk", "d", "t1", "clk2"]), vdd)

    codes = ramp_codes()
    print(f"# data codes {codes[0]} to {codes[RAMP_CODES]} and back, one step every {UPDATE_NS:.0f} ns")
    for name, (high, low) in widths.items():
        print(f"{name}_min_high_ps = {high * 1e12:.1f}")
        print(f"{name}_min_low_ps = {low * 1e12:.1f}")
    print(f"min_pulse_ps = {min(min(pair) for pair in widths.values()) * 1e12:.1f}")
    print(f"pulse_need_ps = {need:.1f}")
    print(f"divider_slips = {slips}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"ramp bench failed: {err}", file=sys.stderr)
        sys.exit(1)
