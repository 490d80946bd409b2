"""Phase interpolator bench: both interpolators on shared quadrature lines, with their clock buffers and loads."""

import argparse
import pathlib
import sys

import numpy as np

from wolim import measure, reference
from wolim.codes import PI_CELLS, PI_CODES, pi_controls, thermometer
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run

PERIOD_PS = 1000.0
STEP_PS = PERIOD_PS / PI_CODES
FIRST_HOLD_NS = 21.17
SWEEP_FIRST_HOLD_NS = 10.17
HOLD_NS = (2 * PERIOD_PS + STEP_PS) * 1e-3
SIGN_HOLD_NS = PERIOD_PS * 1e-3
SETTLED_NS = 0.75
WINDOW_NS = (-0.78, 0.22)
TIME_STEP_PS = 10.0

SOURCE_EDGE_PS = 100.0
SOURCE_LOW_V = 0.8
SOURCE_HIGH_V = 1.0
QUADRATURE_PS = 250.0
CONTROL_EDGE_PS = 50.0
SLICER_INPUT_V = (0.82, 0.78)

# Loop step
# The codes move from LOOP_FROM to 0 on the fourth rising edge of clk4, because the first words out of the
# demultiplexers still carry power-up bits. Code 0 then settles for LOOP_SETTLE_NS at least.
LOOP_FROM = 24
LOOP_EDGES = 4
REGISTER_DELAY_PS = 100.0
LOOP_SETTLE_NS = 4.0
LOOP_MARGIN_PS = 60.0
LOOP_END_NS = 28.0
SAMPLE_DELAY_PS = 20.0

# Slicer pattern
# The slicers see clkd itself, delayed by two periods and PATTERN_OFFSET_PS, so the pattern's crossings
# follow the clock at every corner and keep the old phase for two periods after the step.
PATTERN_PERIODS = 2
PATTERN_OFFSET_PS = 135.0
PATTERN_SWING_V = 0.25
PATTERN_EDGE_PS = 120.0

PROBES = ("srci", "clkd", "clkdb", "clke", "clkeb", "dclk", "dclkb")
SUPPLIES = ("vpid", "vpie", "vbufd", "vbufe", "vbufg")
BUFFERS = (("clkd", "clkdb"), ("clke", "clkeb"), ("dclk", "dclkb"))
DOUT = ("d00", "d01", "d02", "d03", "d10", "d11", "d12", "d13")


# Code schedule

def hold_ns(code, loop=True):
    """How long CODE is held.

    A sign flips at codes 8, 16 and 24 while its input carries no weight, and its shaping stage still
    kicks the outputs through the idle pairs' gate-drain capacitance, so those codes get a period more.
    Code 0 settles the buffers, and with LOOP it also waits for the loop step.
    """
    if code == 0:
        return FIRST_HOLD_NS if loop else SWEEP_FIRST_HOLD_NS
    return HOLD_NS + (SIGN_HOLD_NS if code % PI_CELLS == 0 else 0.0)


def code_start_ns(code, loop=True):
    return sum(hold_ns(c, loop) for c in range(code))


def stop_ns(codes=PI_CODES, loop=True):
    return code_start_ns(codes, loop) + WINDOW_NS[1] + 0.05


def control_levels(code):
    """Levels of sgn_i, sgn_q, t0..t7 for CODE, as 0/1."""
    sgn_i, sgn_q, on_q = pi_controls(code % PI_CODES)
    return [sgn_i, sgn_q] + thermometer(on_q, PI_CELLS)


def control_names(suffix):
    return [f"sgni{suffix}", f"sgnq{suffix}"] + [f"t{suffix}{k}" for k in range(PI_CELLS)]


def loop_pin():
    """The first data control pin that the loop step moves, with its level before and after."""
    before, after = control_levels(LOOP_FROM), control_levels(0)
    for name, old, new in zip(control_names("d"), before, after):
        if old != new:
            return name, old, new
    raise ValueError(f"codes {LOOP_FROM} and 0 drive the same control levels")


def control_sources(suffix, offset, codes=PI_CODES, loop=True):
    """Sources for one interpolator's control pins: the sweep through CODES codes plus OFFSET, and the loop step.

    With LOOP, until the registered step (node loopstep) a pin that differs sits at its level for
    LOOP_FROM + OFFSET.
    """
    names = control_names(suffix)
    levels = [control_levels(code + offset) for code in range(codes)]
    before = control_levels(LOOP_FROM + offset)
    edge = CONTROL_EDGE_PS * 1e-3
    lines = []
    for bit, name in enumerate(names):
        points = [f"0 {{vdd*{levels[0][bit]}}}"]
        for code in range(1, codes):
            if levels[code][bit] == levels[code - 1][bit]:
                continue
            start = code_start_ns(code, loop)
            points.append(f"{start:.5f}n {{vdd*{levels[code - 1][bit]}}}")
            points.append(f"{start + edge:.5f}n {{vdd*{levels[code][bit]}}}")
        if not loop or before[bit] == levels[0][bit]:
            lines.append(f"V{name} {name} vss PWL({' '.join(points)})")
        else:
            lines.append(f"V{name} {name}_sweep vss PWL({' '.join(points)})")
            offset_level = before[bit] - levels[0][bit]
            lines.append(f"B{name} {name} {name}_sweep V={{vdd}}*({offset_level})*(1-v(loopstep))")
    return names, lines


def loop_register():
    """The loop step as the logic's registered outputs drive it: a shift register on clk4, LOOP_EDGES long.

    The divider has no reset, so clk4's phase is known only inside the run; digital flops clocked by clk4
    put the step at the same place in the word as the logic would.
    """
    stages = [f"loop{k}" for k in range(LOOP_EDGES)]
    inputs = ["arm_d"] + stages[:-1]
    return [
        "Varm arm vss {vdd}",
        "Aloopin [clk4 arm] [clk4_d arm_d] loopin",
        *(f"Aloop{k} {d} clk4_d null null {q} {q}b loopreg" for k, (d, q) in enumerate(zip(inputs, stages))),
        f"Aloopout [{stages[-1]}] [loopstep] loopout",
        ".model loopin adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        f".model loopreg d_dff(clk_delay={REGISTER_DELAY_PS:.0f}p rise_delay=1p fall_delay=1p)",
        f".model loopout dac_bridge(out_low=0 out_high=1 t_rise={CONTROL_EDGE_PS:.0f}p "
        f"t_fall={CONTROL_EDGE_PS:.0f}p)",
    ]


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


def quadrature_sources(edge_ps=SOURCE_EDGE_PS):
    """The four quadrature source lines, I at 0 and Q a quarter period later."""
    return [*source_line("ip", 0.0, True, edge_ps), *source_line("in", 0.0, False, edge_ps),
            *source_line("qp", QUADRATURE_PS, True, edge_ps), *source_line("qn", QUADRATURE_PS, False, edge_ps)]


def slicer_inputs():
    """Slicer inputs: clkd delayed as a bit pattern until LOOP_END_NS, then the steady input of the sweep.

    A high clkd after the delay is a one. The delay is a digital buffer behind a bridge that only senses
    clkd, and the pattern stops at LOOP_END_NS, because an analog delay line made the whole run
    take half as many time points again.
    """
    mid = sum(SLICER_INPUT_V) / 2
    steady = SLICER_INPUT_V[0] - SLICER_INPUT_V[1]
    delay_ns = (PATTERN_PERIODS * PERIOD_PS + PATTERN_OFFSET_PS - PATTERN_EDGE_PS / 2) * 1e-3
    end = LOOP_END_NS
    pattern = f"{PATTERN_SWING_V}*(2*v(pattern)-1)"
    lines = [
        f"Vwindow window vss PWL(0 1 {end:.3f}n 1 {end + PATTERN_EDGE_PS * 1e-3:.3f}n 0)",
        "Apatternin [clkd window] [clkd_d window_d] loopin",
        "Apatterngate [clkd_d window_d] pattern_g patterngate",
        "Apatterndelay pattern_g pattern_d patterndelay",
        "Apatternout [pattern_d] [pattern] patternout",
        ".model patterngate d_and(rise_delay=1p fall_delay=1p)",
        f".model patterndelay d_buffer(rise_delay={delay_ns:.5f}n fall_delay={delay_ns:.5f}n)",
        f".model patternout dac_bridge(out_low=0 out_high=1 t_rise={PATTERN_EDGE_PS:.0f}p "
        f"t_fall={PATTERN_EDGE_PS:.0f}p)",
    ]
    for name, sign in (("slp", 1), ("sln", -1)):
        lines.append(f"B{name} {name} vss V={mid:.3f}{'+' if sign > 0 else '-'}"
                     f"0.5*(v(window)*{pattern}+(1-v(window))*{steady:.3f})")
    return lines


def steady_slicer_inputs():
    """The sweep's steady slicer input alone, for a run without the loop step."""
    mid = sum(SLICER_INPUT_V) / 2
    steady = SLICER_INPUT_V[0] - SLICER_INPUT_V[1]
    return [f"V{name} {name} vss {mid + sign * steady / 2:.3f}" for name, sign in (("slp", 1), ("sln", -1))]


def probe_names(loop=True):
    loop_probes = [loop_pin()[0]] + list(DOUT) if loop else []
    return list(PROBES) + loop_probes + [f"i{name}" for name in SUPPLIES]


def deck(header, netlist, edge_ps=SOURCE_EDGE_PS, codes=PI_CODES, loop=True):
    data_names, data_lines = control_sources("d", 0, codes, loop)
    edge_names, edge_lines = control_sources("e", PI_CELLS, codes, loop)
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
        *reference.lines(),
        "xbias iref vbn vdd vss bias",
        "",
        "* quadrature source lines",
        *quadrature_sources(edge_ps),
        "",
        "* codes, data at c and edge at c + 8",
        *data_lines,
        *edge_lines,
        "",
        *(["* loop step register on clk4", *loop_register(), ""] if loop else []),
        "* interpolators and buffers",
        f"xpid ip in qp qn {' '.join(data_names)} pidp pidn vbn vpid vss pi",
        f"xpie ip in qp qn {' '.join(edge_names)} piep pien vbn vpie vss pi",
        "xbufd pidp pidn clkd clkdb vbn vbufd vss clkbuf",
        "xbufe piep pien clke clkeb vbn vbufe vss clkbuf",
        "xbufg pidp pidn dclk dclkb vbn vbufg vss clkbuf",
        "",
        "* slicers",
        *(slicer_inputs() if loop else steady_slicer_inputs()),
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
        f"tran {TIME_STEP_PS:.0f}p {stop_ns(codes, loop):.5f}n",
        "let srci = v(srcip) - v(srcin)",
        "wrdata pi.txt srci " + " ".join(f"v({name})" for name in probe_names(loop)[1:-len(SUPPLIES)])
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


def code_timing(edges, code, loop=True):
    """Clock figures of one code: for each buffer the rising edge of clk, the low-phase error and the clk to clkb skew.

    The rising edge is taken from one period that ends 0.22 ns after the hold, which the next code cannot
    reach yet because it needs more than that to pass the interpolator and the buffer. The low phase that
    ends at this edge gives duty and skew, and it must start SETTLED_NS after the code change.
    """
    start = code_start_ns(code, loop) * 1e-9
    end = start + hold_ns(code, loop) * 1e-9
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


def unwrap(delays_ps):
    """Delays by code, code 0 within one period and each later code within half a period of its nominal step."""
    first = delays_ps[0] % PERIOD_PS
    nominal = first + np.arange(PI_CODES) * STEP_PS
    return nominal + wrap(np.asarray(delays_ps) - nominal)


def quadrant_table(delays_ps):
    """All 32 delays from the codes measured (finite entries), by a quarter period for every quadrant.

    A quadrant further on gives the interpolator the same weights on quadrature inputs a quarter
    period later, so its delay is a quarter period longer. The pi bench's full sweep holds this to
    within its quadrant error (quadrant_error_ps).
    """
    delays = np.asarray(delays_ps, dtype=float)
    if delays.shape != (PI_CODES,):
        raise ValueError(f"expected {PI_CODES} delays, got shape {delays.shape}")
    table = np.full(PI_CODES, np.nan)
    for code in range(PI_CODES):
        bases = [code - quadrant * PI_CELLS for quadrant in range(PI_CODES // PI_CELLS)]
        known = [(base, (code - base) // PI_CELLS) for base in bases if np.isfinite(delays[base % PI_CODES])]
        if not known:
            raise ValueError(f"no measured code in the quadrant class of code {code}")
        base, quadrants = known[0]
        table[code] = (delays[base % PI_CODES] + quadrants * PERIOD_PS / 4) % PERIOD_PS
    return table


def quadrant_error_ps(delays_ps):
    """Largest distance of a code's delay from that of the same code in the first quadrant plus whole quarter periods."""
    delays = np.asarray(delays_ps, dtype=float)
    if delays.shape != (PI_CODES,) or not np.all(np.isfinite(delays)):
        raise ValueError(f"expected {PI_CODES} finite delays")
    codes = np.arange(PI_CODES)
    first = delays[codes % PI_CELLS]
    return float(np.abs(wrap(delays - first - (codes // PI_CELLS) * PERIOD_PS / 4)).max())


def measure_run(data, vdd, codes=PI_CODES, loop=True):
    """Delays against the I source (data and digital by data code, edge by its own code), worst duty and skew.

    Codes that the run did not reach are NaN.
    """
    t = data["x"]
    reference = measure.rising_edges(t, data["srci"], 0.0)[0]
    edges = clock_edges(t, data, vdd)
    delays = {clk: np.full(PI_CODES, np.nan) for clk, _ in BUFFERS}
    duty = {clk: 0.0 for clk, _ in BUFFERS}
    skew = {clk: 0.0 for clk, _ in BUFFERS}
    for code in range(codes):
        for clk, (rise, duty_ps, skew_ps) in code_timing(edges, code, loop).items():
            index = (code + PI_CELLS) % PI_CODES if clk == "clke" else code
            delays[clk][index] = ((rise - reference) * 1e12) % PERIOD_PS
            duty[clk] = max(duty[clk], duty_ps)
            skew[clk] = max(skew[clk], skew_ps)
    return delays, duty, skew


def loop_bits():
    """Bits that dat0 and dat1 read before and after the loop step: ((dat0, dat1) before, (dat0, dat1) after).

    dat0 samples just ahead of the pattern's rising crossing at the old phase and just after it at the new
    one; dat1 does the same at the falling crossing.
    """
    return (0, 1), (1, 0)


def loop_margin_ps(data_delays):
    """Least distance of the pattern's crossing from the dat0 sampling instants before and after the loop step.

    A negative margin means the crossing does not lie between the two instants.
    """
    step = wrap(data_delays[0] - data_delays[LOOP_FROM])
    return float(min(PATTERN_OFFSET_PS - SAMPLE_DELAY_PS, step + SAMPLE_DELAY_PS - PATTERN_OFFSET_PS))


def loop_delay(data, vdd):
    """Time in ns from the loop step at the control pins to the first dout change that it causes.

    For two periods after the step the pattern still follows the old phase, so the first samples of the
    new phase read the other bit. Every dout pin must hold the old phase's bit when the step reaches the
    pins, and the first pin to change after it must change to the new phase's bit.
    """
    name, old, new = loop_pin()
    missing = [probe for probe in ("x", name) + DOUT if probe not in data]
    if missing:
        raise SimulationError("loop run lacks " + ", ".join(missing))
    t = data["x"]
    pin = data[name] if new > old else -data[name]
    steps = measure.rising_edges(t, pin, vdd / 2 if new > old else -vdd / 2)
    step = steps[0]
    if step > (FIRST_HOLD_NS - LOOP_SETTLE_NS) * 1e-9:
        raise SimulationError(f"the loop step reaches {name} at {step * 1e9:.3f} ns, too late for code 0 "
                              f"to settle")

    (old0, old1), (new0, new1) = loop_bits()
    first, first_pin = np.inf, None
    for pin_name in DOUT:
        before = old0 if pin_name.startswith("d0") else old1
        level = np.interp(step, t, data[pin_name]) > vdd / 2
        if level != before:
            raise SimulationError(f"{pin_name} reads {int(level)} when the loop step reaches the pins, "
                                  f"not the old phase's {before}")
        changes = measure.crossings(t, data[pin_name], vdd / 2)
        changes = changes[changes > step]
        if changes.size and changes[0] < first:
            first, first_pin = changes[0], pin_name
    if first_pin is None or first > LOOP_END_NS * 1e-9:
        raise SimulationError(f"no dout pin changes between the loop step and {LOOP_END_NS} ns")

    after = new0 if first_pin.startswith("d0") else new1
    settled = np.interp(min(first + 0.2e-9, t[-1]), t, data[first_pin]) > vdd / 2
    if settled != after:
        raise SimulationError(f"{first_pin} changes to {int(settled)} after the loop step, not to the new "
                              f"phase's {after}")
    return (first - step) * 1e9


def measure_pi(env, folder, edge_ps=SOURCE_EDGE_PS, codes=PI_CODES, loop=True):
    """Run the pi bench in FOLDER at the corner of ENV and return its figures.

    The keys follow the model's parameter set (pi_delay_ps, pi_edge_delay_ps, pi_duty_error_ps,
    pi_skew_ps and, with LOOP, loop_delay_ns), plus the steps and the buffers' own figures. With
    CODES = PI_CELLS the run sweeps the first quadrant only and the tables come from quadrant_table.
    """
    if codes not in (PI_CELLS, PI_CODES):
        raise ValueError(f"the sweep covers {PI_CELLS} or {PI_CODES} codes, not {codes}")
    folder = pathlib.Path(folder)
    run(deck(include(env["header"]), include(env["netlist"]), edge_ps, codes, loop), folder, "pi")
    data = read_wrdata(folder / "pi.txt", probe_names(loop))

    delays, duty, skew = measure_run(data, env["vdd"], codes, loop)
    data_delays, edge_delays = (unwrap(quadrant_table(delays[clk])) for clk in ("clkd", "clke"))
    steps = measure.pi_steps(data_delays, PERIOD_PS)
    settled = hold_ns(0, loop)
    currents = {label: measure.mean_current_ma(data["x"], data["i" + name], settled)
                for label, name in (("pi_data", "vpid"), ("pi_edge", "vpie"), ("clkbuf_data", "vbufd"),
                                    ("clkbuf_edge", "vbufe"), ("clkbuf_digital", "vbufg"))}

    with (folder / "pi_codes.csv").open("w") as table:
        table.write("code,data_delay_ps,edge_delay_ps,step_ps\n")
        for code in range(PI_CODES):
            table.write(f"{code},{data_delays[code]:.2f},{edge_delays[code]:.2f},{steps[code]:.2f}\n")

    figures = {
        "pi_delay_ps": [float(x) for x in data_delays],
        "pi_edge_delay_ps": [float(x) for x in edge_delays],
        "pi_duty_error_ps": float(max(duty["clkd"], duty["clke"])),
        "pi_skew_ps": float(np.abs(wrap(edge_delays - data_delays)).max()),
        "pi_step_ps": [float(x) for x in steps],
        "pi_max_step_ps": float(steps.max()),
        "pi_min_step_ps": float(steps.min()),
        "clk_skew_ps": float(max(skew["clkd"], skew["clke"])),
        "digital_duty_error_ps": float(duty["dclk"]),
        "digital_clk_skew_ps": float(skew["dclk"]),
        "current_ma": {label: float(value) for label, value in currents.items()},
    }
    if loop:
        margin = loop_margin_ps(data_delays)
        if margin < LOOP_MARGIN_PS:
            raise SimulationError(f"the loop pattern crosses {margin:.0f} ps from a sampling instant, "
                                  f"closer than {LOOP_MARGIN_PS:.0f} ps")
        figures["loop_margin_ps"] = float(margin)
        figures["loop_delay_ns"] = float(loop_delay(data, env["vdd"]))
    if codes == PI_CODES:
        figures["quadrant_error_ps"] = max(quadrant_error_ps(data_delays), quadrant_error_ps(edge_delays))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase interpolator bench")
    parser.add_argument("--edge-ps", type=float, default=SOURCE_EDGE_PS,
                        help="20-80 %% edge of the quadrature sources in ps")
    args = parser.parse_args(argv)

    env = bench_env()
    # The model's run times the loop delay, so this sweep leaves the loop step out and settles
    # code 0 for 10 ns instead of 21.
    figures = measure_pi(env, env["dir"] / "pi", args.edge_ps, loop=False)

    print(f"max_step_ps = {figures['pi_max_step_ps']:.2f}")
    print(f"min_step_ps = {figures['pi_min_step_ps']:.2f}")
    print(f"skew_ps = {figures['pi_skew_ps']:.2f}")
    print(f"duty_error_ps = {figures['pi_duty_error_ps']:.2f}")
    print(f"clk_skew_ps = {figures['clk_skew_ps']:.2f}")
    print(f"digital_duty_error_ps = {figures['digital_duty_error_ps']:.2f}")
    print(f"digital_clk_skew_ps = {figures['digital_clk_skew_ps']:.2f}")
    print(f"quadrant_error_ps = {figures['quadrant_error_ps']:.2f}")
    for label, value in figures["current_ma"].items():
        print(f"{label}_current_ma = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"pi bench failed: {err}", file=sys.stderr)
        sys.exit(1)
