"""Hold bench: the edge samples' first retime flop at +7 codes of data phase offset."""

import sys

import numpy as np

from wolim import measure, reference
from wolim.benches import demux, pi
from wolim.codes import PI_CODES
from wolim.ngspice import SimulationError, bench_env, include, read_wrdata, run

PERIOD_PS = pi.PERIOD_PS
TIME_STEP_PS = 10.0

# Codes
# The data interpolator sits OFFSET_CODES above the centre code and the edge interpolator 8 above it.
# Centre code 8 puts the pair on either side of a quadrant boundary, where the interpolator's step is
# smallest, so the data clock comes closest to the edge clock there.
CENTRE_CODE = 8
OFFSET_CODES = 7
EDGE_CODES = 8

# Run
SETTLE_NS = 8.0
PERIODS = 6
STOP_NS = SETTLE_NS + (PERIODS + 0.5) * PERIOD_PS * 1e-3

# Data
# A bridge senses clkeb and toggles a digital flop, so the data is a 1100 pattern whose crossings sit
# on every other clkeb sampling instant, PATTERN_PERIODS later. The edge clock therefore sits on the
# crossings, as the CDR puts it, and every clke sample falls on a settled bit that alternates from
# period to period. That is the fastest decision edg0 can make and so the hold case.
PATTERN_PERIODS = 2
BRIDGE_DELAY_PS = 2.0

# Hold search on one demux4: data edges step towards the r1 edge from after it
HOLD_START_PS = 300.0
HOLD_STEP_PS = 5.0
HOLD_STEPS = 56

PROBES = ("clke", "dclk", "edg0", "t1")


# Deck

def codes(centre=CENTRE_CODE, offset=OFFSET_CODES):
    """Data and edge interpolator codes."""
    return (centre + offset) % PI_CODES, (centre + EDGE_CODES) % PI_CODES


def control_lines(suffix, code):
    return [f"V{name} {name} vss {{vdd*{level}}}"
            for name, level in zip(pi.control_names(suffix), pi.control_levels(code))]


def data_lines():
    """The 1100 pattern from clkeb, with the demux bench's levels, edges and source resistance."""
    delay_ns = (PATTERN_PERIODS * PERIOD_PS + demux.APERTURE_PS - demux.DATA_EDGE_PS / 2
                - BRIDGE_DELAY_PS) * 1e-3
    swing = demux.DATA_SWING_VPPD / 2
    return [
        "Asense [clkeb] [clkeb_d] sense",
        "Atoggle pair_b clkeb_d null null pair pair_b toggle",
        "Adelay pair pair_d delay",
        "Aout [pair_d] [pattern] pattern",
        ".model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)",
        ".model toggle d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        f".model delay d_buffer(rise_delay={delay_ns:.5f}n fall_delay={delay_ns:.5f}n)",
        f".model pattern dac_bridge(out_low=0 out_high=1 t_rise={demux.DATA_EDGE_PS:.0f}p "
        f"t_fall={demux.DATA_EDGE_PS:.0f}p)",
        f"Bdatap srcp vss V={demux.DATA_VCM}+{swing / 2}*(2*v(pattern)-1)",
        f"Bdatan srcn vss V={demux.DATA_VCM}-{swing / 2}*(2*v(pattern)-1)",
        f"Rdatap srcp inp {demux.DATA_OHMS}",
        f"Rdatan srcn inn {demux.DATA_OHMS}",
    ]


def deck(header, netlist, data_code, edge_code):
    data_names, edge_names = pi.control_names("d"), pi.control_names("e")
    lines = [
        "* hold bench",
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
        f"* codes, data {data_code} and edge {edge_code}",
        *control_lines("d", data_code),
        *control_lines("e", edge_code),
        "",
        "* interpolators and buffers",
        f"xpid ip in qp qn {' '.join(data_names)} pidp pidn vbn vdd vss pi",
        f"xpie ip in qp qn {' '.join(edge_names)} piep pien vbn vdd vss pi",
        "xbufd pidp pidn clkd clkdb vbn vdd vss clkbuf",
        "xbufe piep pien clke clkeb vbn vdd vss clkbuf",
        "xbufg pidp pidn dclk dclkb vbn vdd vss clkbuf",
        "",
        "* data",
        *data_lines(),
        "",
        "* slicers",
        "xsd0 inp inn clkd dat0 dat0b vdd vss slicer",
        "xsd1 inp inn clkdb dat1 dat1b vdd vss slicer",
        "xse0 inp inn clke edg0 edg0b vdd vss slicer",
        "xse1 inp inn clkeb edg1 edg1b vdd vss slicer",
        "",
        "* retime, demultiplexers and divider as in the lane",
        "xdiv dclk clk2 clk4 vdd vss div4",
        "xdmd0 dat0 dclkb dclk dclkb clk2 clk4 d00 d01 d02 d03 vdd vss demux4",
        "xdmd1 dat1 dclk dclk dclkb clk2 clk4 d10 d11 d12 d13 vdd vss demux4",
        "xdme0 edg0 dclk dclk dclkb clk2 clk4 e00 e01 e02 e03 vdd vss demux4",
        "xdme1 edg1 dclk dclk dclkb clk2 clk4 e10 e11 e12 e13 vdd vss demux4",
        "",
        ".control",
        f"tran {TIME_STEP_PS:.0f}p {STOP_NS:.3f}n",
        "wrdata hold.txt v(clke) v(dclk) v(edg0) v(xdme0.t1)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def hold_offsets_ps():
    return HOLD_START_PS - HOLD_STEP_PS * np.arange(HOLD_STEPS)


def hold_deck(header, netlist, vdd):
    """The demux bench's search with d changing HOLD_START_PS after r1 rises and then earlier each time."""
    return demux.search_deck(header, netlist, vdd, hold_offsets_ps(), "hold")


def hold_time_ps(data, vdd):
    """Earliest data change after the r1 rising edge (at the pin) that the first flop does not take."""
    offsets = hold_offsets_ps()
    taken = demux.search_taken(data, vdd, offsets.size, "hold")
    if taken[0]:
        raise SimulationError(f"hold run: the flop takes data changed {offsets[0]:.0f} ps after its clock")
    if not taken.any():
        raise SimulationError(f"hold run: the flop still holds against data changed {offsets[-1]:.0f} ps "
                              f"after its clock")
    return float(offsets[np.argmax(taken) - 1])


# Measurements

def capture_pairs(launch, capture, changes, period_ps=PERIOD_PS):
    """For each output change, its launching clock edge and the capture edge that must still see the old bit.

    The launch is the last launch-clock edge before the change, at most half a period earlier. The capture
    edge is the capture-clock edge nearest the launch, which must lie within a quarter period of it: the
    data clock at +7 codes runs one code ahead of the edge clock, so that edge takes the previous sample.
    Returns (launch, capture, change) arrays in seconds.
    """
    launch = np.sort(measure._floats(launch, "launch edges"))
    capture = np.sort(measure._floats(capture, "capture edges"))
    changes = np.sort(measure._floats(changes, "output changes"))
    half = period_ps / 2 * 1e-12

    index = np.searchsorted(launch, changes, side="right") - 1
    if np.any(index < 0):
        raise ValueError("an output changes before the first launch edge")
    launched = launch[index]
    late = changes - launched
    if np.any(late > half):
        raise ValueError(f"an output changes {late.max() * 1e12:.0f} ps after its launch edge, "
                         f"more than half a period")

    nearest = capture[np.argmin(np.abs(capture[None, :] - launched[:, None]), axis=1)]
    apart = np.abs(nearest - launched)
    if np.any(apart > half / 2):
        raise ValueError(f"no capture edge within a quarter period of a launch edge "
                         f"({apart.max() * 1e12:.0f} ps apart)")
    return launched, nearest, changes


def hold_slack_ps(launch, capture, changes, period_ps=PERIOD_PS):
    """Least time from a capture edge to the output change launched beside it; negative when the change is first."""
    _, captured, changes = capture_pairs(launch, capture, changes, period_ps)
    return float(np.min(changes - captured) * 1e12)


def capture_errors(t, retimed, output, launch, capture, vdd, period_ps=PERIOD_PS):
    """Capture edges after which the retime flop does not hold the bit that the output held at the launch."""
    errors = 0
    for when, edge in zip(launch, capture):
        before = measure.sample_bits(t, output, [when], vdd / 2)[0]
        after = measure.sample_bits(t, retimed, [edge + period_ps / 2 * 1e-12], vdd / 2)[0]
        errors += int(before != after)
    return errors


def measure_hold(data, vdd):
    """Figures of the main run: the edg0 changes after settling against clke and dclk."""
    t = data["x"]
    start = SETTLE_NS * 1e-9
    launch = measure.rising_edges(t, data["clke"], vdd / 2)
    capture = measure.rising_edges(t, data["dclk"], vdd / 2)
    changes = measure.crossings(t, data["edg0"], vdd / 2)
    changes = changes[(changes > start) & (changes < t[-1] - PERIOD_PS * 1e-12)]
    if changes.size < PERIODS - 1:
        raise SimulationError(f"edg0 changes {changes.size} times after {SETTLE_NS} ns, not once a period")
    launched, captured, changes = capture_pairs(launch, capture, changes)
    return {
        "hold_slack_ps": hold_slack_ps(launch, capture, changes),
        "edge_clock_lag_ps": float(np.min(launched - captured) * 1e12),
        "edge_clk_to_q_ps": float(np.min(changes - launched) * 1e12),
        "capture_errors": capture_errors(t, data["t1"], data["edg0"], launched, captured, vdd),
        "changes": int(changes.size),
    }


def main():
    env = bench_env()
    vdd = env["vdd"]
    header, netlist = include(env["header"]), include(env["netlist"])
    data_code, edge_code = codes()

    folder = env["dir"] / "hold"
    run(deck(header, netlist, data_code, edge_code), folder, "hold")
    figures = measure_hold(read_wrdata(folder / "hold.txt", PROBES), vdd)

    folder = env["dir"] / "hold_search"
    run(hold_deck(header, netlist, vdd), folder, "hold")
    hold = hold_time_ps(read_wrdata(folder / "hold.txt", ["t1", "clk"]), vdd)

    print(f"# data code {data_code}, edge code {edge_code}, {figures['changes']} edg0 changes")
    print(f"edge_clock_lag_ps = {figures['edge_clock_lag_ps']:.1f}")
    print(f"edge_clk_to_q_ps = {figures['edge_clk_to_q_ps']:.1f}")
    print(f"hold_slack_ps = {figures['hold_slack_ps']:.1f}")
    print(f"hold_time_ps = {hold:.1f}")
    print(f"hold_margin_ps = {figures['hold_slack_ps'] - hold:.1f}")
    print(f"capture_errors = {figures['capture_errors']}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"hold bench failed: {err}", file=sys.stderr)
        sys.exit(1)
