"""Phase interpolator bench: both interpolators on shared quadrature lines, with their clock buffers and loads.

One transient steps the data interpolator through codes 0 to 31, the edge one at code + 8, and times the
slicer clock pins against the I source. Each code is held two periods plus one code step, so that the clock
edge timed for every code sits at the same place after its code change.
"""

import argparse
import sys

import numpy as np

from wolim import measure
from wolim.codes import PI_CELLS, PI_CODES, pi_controls, thermometer
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run

PERIOD_PS = 1000.0
STEP_PS = PERIOD_PS / PI_CODES
FIRST_HOLD_NS = 10.17
HOLD_NS = (2 * PERIOD_PS + STEP_PS) * 1e-3
SETTLED_NS = 0.75
WINDOW_NS = (-0.78, 0.22)
TIME_STEP_PS = 10.0

SOURCE_EDGE_PS = 100.0
SOURCE_LOW_V = 0.8
SOURCE_HIGH_V = 1.0
QUADRATURE_PS = 250.0
CONTROL_EDGE_PS = 50.0
SLICER_INPUT_V = (0.82, 0.78)

PROBES = ("srci", "clkd", "clkdb", "clke", "clkeb", "dclk", "dclkb")
SUPPLIES = ("vpid", "vpie", "vbufd", "vbufe", "vbufg")
BUFFERS = (("clkd", "clkdb"), ("clke", "clkeb"), ("dclk", "dclkb"))


# Code schedule

def hold_ns(code):
    """How long CODE is held.

    A sign flips at codes 8, 16 and 24 while its input carries no weight, and its shaping stage still
    kicks the outputs through the idle pairs' gate-drain capacitance, so those codes get a period more.
    """
    if code == 0:
        return FIRST_HOLD_NS
    return HOLD_NS + (PERIOD_PS * 1e-3 if code % PI_CELLS == 0 else 0.0)


def code_start_ns(code):
    return sum(hold_ns(c) for c in range(code))


def stop_ns():
    return code_start_ns(PI_CODES) + WINDOW_NS[1] + 0.05


def control_levels(code):
    """Levels of sgn_i, sgn_q, t0..t7 for CODE, as 0/1."""
    sgn_i, sgn_q, on_q = pi_controls(code % PI_CODES)
    return [sgn_i, sgn_q] + thermometer(on_q, PI_CELLS)


def control_sources(suffix, offset):
    """PWL sources for one interpolator's control pins, stepping through the codes plus OFFSET."""
    names = [f"sgni{suffix}", f"sgnq{suffix}"] + [f"t{suffix}{k}" for k in range(PI_CELLS)]
    levels = [control_levels(code + offset) for code in range(PI_CODES)]
    edge = CONTROL_EDGE_PS * 1e-3
    lines = []
    for bit, name in enumerate(names):
        points = [f"0 {{vdd*{levels[0][bit]}}}"]
        for code in range(1, PI_CODES):
            if levels[code][bit] == levels[code - 1][bit]:
                continue
            start = code_start_ns(code)
            points.append(f"{start:.5f}n {{vdd*{levels[code - 1][bit]}}}")
            points.append(f"{start + edge:.5f}n {{vdd*{levels[code][bit]}}}")
        lines.append(f"V{name} {name} vss PWL({' '.join(points)})")
    return names, lines


# Deck

def source_line(name, delay_ps, rising, edge_ps):
    """A 1 GHz trapezoid through 100 ohm, its edge EDGE_PS from 20 to 80 %.

    The wave starts halfway up an edge, so that the operating point sees the line at its
    common mode and the clock buffers' coupling capacitors start near their running charge.
    """
    half = edge_ps / 0.6 / 2
    mid = (SOURCE_LOW_V + SOURCE_HIGH_V) / 2
    high, low = (SOURCE_HIGH_V, SOURCE_LOW_V) if rising else (SOURCE_LOW_V, SOURCE_HIGH_V)
    corners = [(0, mid), (half, high), (PERIOD_PS / 2 - half, high), (PERIOD_PS / 2 + half, low),
               (PERIOD_PS - half, low), (PERIOD_PS, mid)]
    points = " ".join(f"{t:.3f}p {v:.3f}" for t, v in corners)
    return [
        f"Vsrc{name} src{name} vss PWL({points}) r=0 td={delay_ps:.3f}p",
        f"Rsrc{name} src{name} {name} 100",
    ]


def deck(header, netlist, edge_ps=SOURCE_EDGE_PS):
    data_names, data_lines = control_sources("d", 0)
    edge_names, edge_lines = control_sources("e", PI_CELLS)
    lines = [
        "* pi bench",
        header,
        netlist,
        "",
        "* supplies, one ammeter a block",
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        *(f"Vm{name} vdd {name} 0" for name in SUPPLIES),
        "",
        "* bias",
        "Iref vdd iref 50u",
        "xbias iref vbn vdd vss bias",
        "",
        "* quadrature source lines",
        *source_line("ip", 0.0, True, edge_ps),
        *source_line("in", 0.0, False, edge_ps),
        *source_line("qp", QUADRATURE_PS, True, edge_ps),
        *source_line("qn", QUADRATURE_PS, False, edge_ps),
        "",
        "* codes, data at c and edge at c + 8",
        *data_lines,
        *edge_lines,
        "",
        "* interpolators and buffers",
        f"xpid ip in qp qn {' '.join(data_names)} pidp pidn vbn vpid vss pi",
        f"xpie ip in qp qn {' '.join(edge_names)} piep pien vbn vpie vss pi",
        "xbufd pidp pidn clkd clkdb vbn vbufd vss clkbuf",
        "xbufe piep pien clke clkeb vbn vbufe vss clkbuf",
        "xbufg pidp pidn dclk dclkb vbn vbufg vss clkbuf",
        "",
        "* slicers on a steady input",
        f"Vslp slp vss {SLICER_INPUT_V[0]}",
        f"Vsln sln vss {SLICER_INPUT_V[1]}",
        "xsd0 slp sln clkd dat0 dat0b vdd vss slicer",
        "xsd1 slp sln clkdb dat1 dat1b vdd vss slicer",
        "xse0 slp sln clke edg0 edg0b vdd vss slicer",
        "xse1 slp sln clkeb edg1 edg1b vdd vss slicer",
        "",
        "* retime, demultiplexers and divider on the digital buffer",
        "xdiv dclk clk2 clk4 vdd vss div4",
        "xdmd0 dat0 dclkb dclk dclkb clk2 clk4 d00 d01 d02 d03 vdd vss demux4",
        "xdmd1 dat1 dclk dclk dclkb clk2 clk4 d10 d11 d12 d13 vdd vss demux4",
        "xdme0 edg0 dclk dclk dclkb clk2 clk4 e00 e01 e02 e03 vdd vss demux4",
        "xdme1 edg1 dclk dclk dclkb clk2 clk4 e10 e11 e12 e13 vdd vss demux4",
        "",
        ".control",
        f"tran {TIME_STEP_PS:.0f}p {stop_ns():.5f}n",
        "let srci = v(srcip) - v(srcin)",
        "wrdata pi.txt srci " + " ".join(f"v({name})" for name in PROBES[1:])
        + " " + " ".join(f"i(vm{name})" for name in SUPPLIES),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Measurements

def clock_edges(t, wave, vdd):
    """Rising and falling mid-supply crossings of every clock probe."""
    return {name: (measure.rising_edges(t, wave[name], vdd / 2),
                   measure.rising_edges(t, -wave[name], -vdd / 2))
            for name in PROBES[1:]}


def nearest(times, target):
    """The edge of TIMES closest to TARGET, which must lie within a quarter period of it."""
    if times.size == 0:
        raise SimulationError(f"no clock edge near {target * 1e9:.3f} ns")
    best = times[np.argmin(np.abs(times - target))]
    if abs(best - target) > PERIOD_PS * 0.25e-12:
        raise SimulationError(f"no clock edge within a quarter period of {target * 1e9:.3f} ns")
    return best


def code_timing(edges, code):
    """Clock figures of one code: for each buffer the rising edge of clk, the low-phase error and the clk to clkb skew.

    The rising edge is taken from one period that ends 0.22 ns after the hold, which the next code cannot
    reach yet because it needs more than that to pass the interpolator and the buffer. The low phase that
    ends at this edge gives duty and skew, and it must start SETTLED_NS after the code change.
    """
    start = code_start_ns(code) * 1e-9
    end = start + hold_ns(code) * 1e-9
    first, last = (end + WINDOW_NS[0] * 1e-9, end + WINDOW_NS[1] * 1e-9)
    figures = {}
    for clk, clkb in BUFFERS:
        (rises, falls), (rises_b, falls_b) = edges[clk], edges[clkb]
        inside = rises[(rises > first) & (rises <= last)]
        if inside.size != 1:
            raise SimulationError(f"code {code}: {clk} rises {inside.size} times between {first * 1e9:.3f} "
                                  f"and {last * 1e9:.3f} ns, not once")
        rise = inside[0]
        earlier = falls[falls < rise]
        if earlier.size == 0 or rise - earlier[-1] > PERIOD_PS * 1e-12:
            raise SimulationError(f"code {code}: {clk} does not fall in the period before {rise * 1e9:.3f} ns")
        fall = earlier[-1]
        if fall - start < SETTLED_NS * 1e-9:
            raise SimulationError(f"code {code}: {clk} falls {(fall - start) * 1e12:.0f} ps after its code "
                                  f"change, before it settles")
        duty = abs((rise - fall) * 1e12 - PERIOD_PS / 2)
        skew = max(abs(nearest(falls_b, rise) - rise), abs(nearest(rises_b, fall) - fall)) * 1e12
        figures[clk] = (rise, duty, skew)
    return figures


def wrap(delta_ps):
    return (delta_ps + PERIOD_PS / 2) % PERIOD_PS - PERIOD_PS / 2


def measure_run(data, vdd):
    """Delays against the I source (data and digital by data code, edge by its own code), worst duty and skew."""
    t = data["x"]
    reference = measure.rising_edges(t, data["srci"], 0.0)[0]
    edges = clock_edges(t, data, vdd)
    delays = {clk: np.zeros(PI_CODES) for clk, _ in BUFFERS}
    duty = {clk: 0.0 for clk, _ in BUFFERS}
    skew = {clk: 0.0 for clk, _ in BUFFERS}
    for code in range(PI_CODES):
        for clk, (rise, duty_ps, skew_ps) in code_timing(edges, code).items():
            index = (code + PI_CELLS) % PI_CODES if clk == "clke" else code
            delays[clk][index] = ((rise - reference) * 1e12) % PERIOD_PS
            duty[clk] = max(duty[clk], duty_ps)
            skew[clk] = max(skew[clk], skew_ps)
    return delays, duty, skew


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase interpolator bench")
    parser.add_argument("--edge-ps", type=float, default=SOURCE_EDGE_PS,
                        help="20-80 %% edge of the quadrature sources in ps")
    args = parser.parse_args(argv)

    env = bench_env()
    folder = env["dir"] / "pi"
    run(deck(include(env["header"]), include(env["netlist"]), args.edge_ps), folder, "pi")
    names = list(PROBES) + [f"i{name}" for name in SUPPLIES]
    data = read_wrdata(folder / "pi.txt", names)

    delays, duty, skew = measure_run(data, env["vdd"])
    steps = measure.pi_steps(delays["clkd"], PERIOD_PS)
    slicer_skew = np.abs(wrap(delays["clke"] - delays["clkd"]))

    with (folder / "pi_codes.csv").open("w") as table:
        table.write("code,data_delay_ps,edge_delay_ps,step_ps\n")
        for code in range(PI_CODES):
            table.write(f"{code},{delays['clkd'][code]:.2f},{delays['clke'][code]:.2f},{steps[code]:.2f}\n")

    print(f"max_step_ps = {steps.max():.2f}")
    print(f"min_step_ps = {steps.min():.2f}")
    print(f"skew_ps = {slicer_skew.max():.2f}")
    print(f"duty_error_ps = {max(duty['clkd'], duty['clke']):.2f}")
    print(f"clk_skew_ps = {max(skew['clkd'], skew['clke']):.2f}")
    print(f"digital_duty_error_ps = {duty['dclk']:.2f}")
    print(f"digital_clk_skew_ps = {skew['dclk']:.2f}")
    settled = FIRST_HOLD_NS
    for label, name in (("pi_data", "vpid"), ("pi_edge", "vpie"), ("clkbuf_data", "vbufd"),
                        ("clkbuf_edge", "vbufe"), ("clkbuf_digital", "vbufg")):
        print(f"{label}_current_ma = {measure.mean_current_ma(data['x'], data['i' + name], settled):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
