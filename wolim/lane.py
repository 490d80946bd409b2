"""Whole-lane transient: the deck around rx_lane and the reading of its words."""

import os
import pathlib

import numpy as np

from wolim import blocks, codes, measure, ngspice, power, prbs, reference
# the benches read these as lane.NAME too, BIT_RATE and WORD_TIME among them
from wolim.stimulus import (BIT_RATE, CLOCK_CM, CLOCK_EDGE_20_80, CLOCK_OHMS, CLOCK_PERIOD, CLOCK_SWING,
                            LEAD_IN, PIPELINE, PRBS_SEED, SETTLE, SOURCE_EDGE, SOURCE_OHMS, SOURCE_SWING,
                            UI, WORD_BITS, WORD_TIME, bits_for_words)

ROOT = pathlib.Path(__file__).resolve().parent.parent

MAX_STEP = 20e-12


def source_pwl(bits, swing, edge, ui, lead_in):
    """PWL pairs (time, volts) of NRZ BITS as the differential voltage at a matched load, from the mean level."""
    level = np.where(np.asarray(bits) > 0, swing / 2, -swing / 2)
    points = [(0.0, 0.0), (lead_in, 0.0)]
    previous = 0.0
    for index, value in enumerate(level):
        start = lead_in + index * ui
        if value != previous:
            if start > points[-1][0]:
                points.append((start, previous))
            points.append((start + edge, value))
        previous = value
    points.append((lead_in + len(level) * ui, previous))
    return points


def pwl_text(points, scale=1.0):
    """Each side's open-circuit voltage equals the differential voltage at a matched load."""
    return " ".join(f"{t:.4e} {scale * v:.6f}" for t, v in points)


def clock_pulse(delay, polarity):
    """PULSE arguments of one line of a differential trapezoid clock."""
    edge = CLOCK_EDGE_20_80 / 0.6
    low = CLOCK_CM - CLOCK_SWING / 4
    high = CLOCK_CM + CLOCK_SWING / 4
    first, second = (low, high) if polarity > 0 else (high, low)
    width = CLOCK_PERIOD / 2 - edge
    return f"pulse({first} {second} {delay:.4e} {edge:.4e} {edge:.4e} {width:.4e} {CLOCK_PERIOD:.4e})"


def far_end_lines(data, vdd, with_reference=True):
    """Supply, reference, far-end source and channel into padp/padn."""
    return [
        f"vdd vdd 0 {vdd}",
        *(reference.lines() if with_reference else []),
        "",
        "* far end, 50 ohm a side",
        f"vfarp farp 0 pwl({pwl_text(data, 1.0)})",
        f"vfarn farn 0 pwl({pwl_text(data, -1.0)})",
        f"rfarp farp chp {SOURCE_OHMS}",
        f"rfarn farn chn {SOURCE_OHMS}",
        "xchannel chp chn padp padn channel",
        "",
    ]


def front_end_codes(chosen, vdd):
    lines = control_lines("ctle", codes.ctle_bits(chosen["ctle"]), vdd)
    lines += control_lines("fb", codes.binary(chosen["fb"], 2), vdd)
    lines += control_lines("os", codes.binary(chosen["os"], codes.OS_BITS), vdd)
    return lines


def control_lines(prefix, bits, vdd):
    return [f"v{prefix}{k} {prefix}{k} 0 {vdd if bit else 0}" for k, bit in enumerate(bits)]


def stepped_lines(names, schedule, vdd, ramp=100e-12):
    """PWL control lines whose bits (NAMES) follow SCHEDULE, a list of (time, bits) from time 0."""
    lines = []
    for index, name in enumerate(names):
        points = []
        for time, bits in schedule:
            level = vdd if bits[index] else 0.0
            if points:
                points.append((time, points[-1][1]))
                points.append((time + ramp, level))
            else:
                points.append((0.0, level))
        lines.append(f"v{name} {name} 0 pwl(" + " ".join(f"{t:.4e} {v}" for t, v in points) + ")")
    return lines


def pi_bits(code):
    sgn_i, sgn_q, on_q = codes.pi_controls(code)
    return [sgn_i, sgn_q] + codes.thermometer(on_q, codes.PI_CELLS)


def lane_deck(env, chosen, nbits, edge_schedule=None, title="lane"):
    """The deck text, the bits sent and the stop time: PRBS7 through the channel into rx_lane.

    EDGE_SCHEDULE, a list of (time, edge PI code), replaces the edge PI's code c + 8.
    """
    vdd = env["vdd"]
    bits = prbs.prbs7(nbits, seed=PRBS_SEED)
    stop = LEAD_IN + nbits * UI + 1e-9
    data = source_pwl(bits, SOURCE_SWING, SOURCE_EDGE, UI, LEAD_IN)

    data_code = chosen["pi"]
    if edge_schedule is None:
        edge_schedule = [(0.0, (data_code + 8) % codes.PI_CODES)]
    edge_names = ["sgnie", "sgnqe"] + [f"te{k}" for k in range(codes.PI_CELLS)]
    data_names = ["sgnid", "sgnqd"] + [f"td{k}" for k in range(codes.PI_CELLS)]

    lines = [
        f"* {title}: PRBS7 through the channel into the lane",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'circuits' / 'rx_lane.spice'}",
        f".include {ROOT / 'benches' / 'channel.spice'}",
        "",
    ]
    lines += far_end_lines(data, vdd)
    lines += [
        "* quadrature clocks, 100 ohm a line",
        f"vip sip 0 {clock_pulse(0.0, 1)}",
        f"vin sin 0 {clock_pulse(0.0, -1)}",
        f"vqp sqp 0 {clock_pulse(CLOCK_PERIOD / 4, 1)}",
        f"vqn sqn 0 {clock_pulse(CLOCK_PERIOD / 4, -1)}",
        f"rip sip ip {CLOCK_OHMS}",
        f"rin sin in {CLOCK_OHMS}",
        f"rqp sqp qp {CLOCK_OHMS}",
        f"rqn sqn qn {CLOCK_OHMS}",
        "",
        "* codes",
    ]
    lines += front_end_codes(chosen, vdd)
    lines += stepped_lines(data_names, [(0.0, pi_bits(data_code))], vdd)
    lines += stepped_lines(edge_names, [(time, pi_bits(code)) for time, code in edge_schedule], vdd)
    lines += [
        "vcal cal 0 0",
        "",
        "xlane padp padn ip in qp qn iref",
        "+ ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal fb0 fb1",
        "+ os0 os1 os2 os3 os4 os5",
        "+ sgnid sgnqd td0 td1 td2 td3 td4 td5 td6 td7",
        "+ sgnie sgnqe te0 te1 te2 te3 te4 te5 te6 te7",
        "+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7",
        "+ eout0 eout1 eout2 eout3 eout4 eout5 eout6 eout7",
        "+ clk_word vdd 0 rx_lane",
        "",
        ".control",
        f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}",
        "wrdata lane.dat " + " ".join(lane_vectors()),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), bits, stop


def lane_vectors():
    names = ["v(xlane.laoutp)-v(xlane.laoutn)", "v(xlane.ctlep)-v(xlane.ctlen)", "v(clk_word)",
             "v(xlane.clkd)", "v(xlane.clkdb)", "i(vdd)"]
    names += [f"v(dout{k})" for k in range(WORD_BITS)]
    names += [f"v(eout{k})" for k in range(WORD_BITS)]
    return names + power.vectors()


def held_deck(deck, vbn_v):
    """DECK with the lane's vbn held at VBN_V, cut to an operating point that writes its node voltages."""
    head, control, _ = deck.partition(".control")
    if not control:
        raise ValueError("the lane deck has no control section")
    # ngspice flattens the lane's own vbn to the name xlane.vbn, so a source on that name drives it;
    # were it a second node, wrnodev would list the name twice and read_nodes would fail
    return head + (f"* vbn held at the bias block's own\nvheld xlane.vbn 0 {vbn_v:.6f}\n\n"
                   ".control\nop\nwrnodev nodes.txt\n.endc\n.end\n")


def started_deck(deck, guesses):
    """DECK with GUESSES, node voltages by name, as the initial guess of its operating point."""
    head, control, rest = deck.partition(".control")
    if not control or not guesses:
        raise ValueError("a lane deck and its guesses are needed")
    return head + "\n".join(blocks.nodeset_lines(guesses)) + "\n\n" + control + rest


# The held vbn is a solver aid only. The start-up bench shows the CML blocks and the bias block
# reaching a single operating state from a supply ramp with no node set.
def lane_guesses(env, deck, folder):
    """Node voltages of DECK with vbn held at the bias block's own (see blocks, initial guesses)."""
    folder = pathlib.Path(folder)
    point = blocks.bias_point(env, folder / "bias")
    ngspice.run(held_deck(deck, point["vbn"]), folder, "held")
    nodes = blocks.read_nodes(folder / "nodes.txt")
    if abs(nodes.get("xlane.vbn", np.inf) - point["vbn"]) > 1e-5:
        raise ngspice.SimulationError("the held source did not set the lane's vbn")
    return nodes


def run_lane(env, chosen, nbits, name, edge_schedule=None):
    """Run one lane deck in its own folder; returns the waveforms and the stop time."""
    deck, _, stop = lane_deck(env, chosen, nbits, edge_schedule=edge_schedule, title=name)
    folder = env["dir"] / name
    guesses = lane_guesses(env, deck, folder / "guess")
    ngspice.run(started_deck(deck, guesses), folder, name)
    return read_lane(folder / "lane.dat"), stop


def sampling_phase(wave, vdd, sample_delay=0.0):
    """Mean data sampling instant of the lane as a phase in UI, folded from SETTLE like the eye.

    dat0 samples on clkd and dat1 on clkdb, so the rising edges of both count. SAMPLE_DELAY
    is the slicer's effective sampling instant less its clock pin's crossing.
    """
    edges = [measure.rising_edges(wave["x"], wave[name], vdd / 2) for name in ("clkd", "clkdb")]
    edges = np.concatenate(edges) + sample_delay
    edges = edges[edges > SETTLE]
    if edges.size == 0:
        raise ValueError("no data clock edge after settling")
    return measure.circular_mean((edges - SETTLE) / UI, 1.0)


def table_sampling_phase(pi_delay, sample_delay=0.0):
    """Sampling phase, as sampling_phase gives it, of a data PI delay measured from the I source's crossing."""
    crossing = CLOCK_EDGE_20_80 / 0.6 / 2
    return float((crossing + pi_delay + sample_delay - SETTLE) / UI % 1.0)


def phase_difference(later, earlier):
    """LATER less EARLIER in UI, folded into [-0.5, 0.5)."""
    return float((later - earlier + 0.5) % 1.0 - 0.5)


def sampling_offset(wave, vdd, centre, sample_delay=0.0):
    """Data sampling instant against the eye centre at the LA output, in UI, positive when late."""
    return phase_difference(sampling_phase(wave, vdd, sample_delay), centre)


def eye_agreement_pct(model_height, transistor_height):
    """Model against transistor eye height, as a share of the transistor's."""
    model_height = float(model_height)
    transistor_height = float(transistor_height)
    if not (np.isfinite(model_height) and np.isfinite(transistor_height)):
        raise ValueError("eye heights must be finite")
    if transistor_height <= 0:
        raise ValueError(f"the transistor eye is closed ({transistor_height * 1e3:.1f} mV), so no agreement can be taken")
    return 100.0 * abs(model_height - transistor_height) / transistor_height


def read_lane(path):
    names = ["la", "la_in", "clk_word", "clkd", "clkdb", "ivdd"]
    names += [f"dout{k}" for k in range(WORD_BITS)] + [f"eout{k}" for k in range(WORD_BITS)]
    wave = ngspice.read_wrdata(path, names + power.wave_names())
    # ngspice counts a source's current into its positive node
    wave["idd"] = -wave.pop("ivdd")
    return wave


def words(wave, vdd, start=SETTLE + PIPELINE, stop=None):
    """dout and eout words read at each clk_word rising edge in [START, STOP]; returns (times, dout, eout)."""
    edges = measure.rising_edges(wave["x"], wave["clk_word"], vdd / 2)
    edges = edges[edges > start]
    if stop is not None:
        edges = edges[edges < stop]
    dout = np.array([measure.sample_bits(wave["x"], wave[f"dout{k}"], edges, vdd / 2) for k in range(WORD_BITS)]).T
    eout = np.array([measure.sample_bits(wave["x"], wave[f"eout{k}"], edges, vdd / 2) for k in range(WORD_BITS)]).T
    return edges, dout, eout


def pairing_errors(dout, eout, follows_next):
    """Edge samples at transitions that disagree with the bit after them (FOLLOWS_NEXT) or before them.

    Returns (errors, transitions checked); eout[7] is checked against the next word's dout[0].
    """
    data = dout.reshape(-1)
    edge = eout.reshape(-1)
    errors = 0
    checked = 0
    for j in range(len(data) - 1):
        if data[j] == data[j + 1]:
            continue
        expected = data[j + 1] if follows_next else data[j]
        checked += 1
        errors += int(edge[j] != expected)
    return errors, checked


FRONTEND_PROBES = {"la": "v(laoutp)-v(laoutn)", "la_in": "v(ctlep)-v(ctlen)"}


def front_end_instances():
    """Pads, CTLE, LA, offset DAC and bias block, connected as in rx_lane."""
    return [
        "xpadp padp vdd 0 rx_pad",
        "xpadn padn vdd 0 rx_pad",
        "xctle padp padn ctlep ctlen ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd 0 ctle",
        "xla ctlep ctlen laoutp laoutn fb0 fb1 osp osn vbn vdd 0 la",
        "xosdac osp osn os0 os1 os2 os3 os4 os5 ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 vbn vdd 0 osdac",
        "xbias iref vbn vdd 0 bias",
    ]


def frontend_deck(env, chosen, nbits, title="frontend", probes=("la",)):
    """Channel, pads, CTLE, limiting amplifier and offset DAC, loaded by four clocked slicers.

    frontend.dat holds the PROBES (names of FRONTEND_PROBES) in their order.
    """
    unknown = [name for name in probes if name not in FRONTEND_PROBES]
    if unknown or not probes:
        raise ValueError(f"no front-end probe {', '.join(unknown) or 'given'}")
    vdd = env["vdd"]
    bits = prbs.prbs7(nbits, seed=PRBS_SEED)
    stop = LEAD_IN + nbits * UI + 1e-9
    data = source_pwl(bits, SOURCE_SWING, SOURCE_EDGE, UI, LEAD_IN)
    lines = [
        f"* {title}: PRBS7 through the channel into the front end",
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'benches' / 'channel.spice'}",
        "",
    ]
    lines += far_end_lines(data, vdd)
    lines += front_end_codes(chosen, vdd)
    # the slicer loads are clocked, because idle latches start at their metastable point
    edge = 30e-12
    width = CLOCK_PERIOD / 2 - edge
    lines += [
        "vcal cal 0 0",
        f"vclk clks 0 pulse(0 {vdd} 0 {edge:.1e} {edge:.1e} {width:.3e} {CLOCK_PERIOD:.1e})",
        f"vclkb clkbs 0 pulse({vdd} 0 0 {edge:.1e} {edge:.1e} {width:.3e} {CLOCK_PERIOD:.1e})",
        f"rclk clks clk {CLOCK_OHMS}",
        f"rclkb clkbs clkb {CLOCK_OHMS}",
        *front_end_instances(),
    ]
    lines += [f"xload{k} laoutp laoutn {('clk', 'clkb')[k % 2]} q{k} qb{k} vdd 0 slicer" for k in range(4)]
    lines += [
        "",
        ".control",
        f"tran 2p {stop:.4e} 0 {MAX_STEP:.0e}",
        "wrdata frontend.dat " + " ".join(FRONTEND_PROBES[name] for name in probes),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), bits, stop


BLOCKS = ("rx_pad", "ctle", "la", "osdac", "slicer", "pi", "clkbuf", "demux4", "div4", "bias")
TYPICAL_HEADER = """* tt, for runs outside signoff
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerDIO.lib dio_tt
.temp 27
.param vdd=1.2
"""


def standin_env(folder, standins):
    """Header and cell netlist for a typical run with some blocks on behavioural stand-ins.

    Such runs close the lane before every block is in transistors; signoff never runs them.
    """
    unknown = set(standins) - set(BLOCKS)
    if unknown:
        raise ValueError(f"no such block: {', '.join(sorted(unknown))}")
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = folder / "header.spice"
    header.write_text(TYPICAL_HEADER.format(models=models))
    parts = [(ROOT / "benches" / "behavioural" / "digital.spice").read_text()]
    for block in BLOCKS:
        source = ROOT / ("benches/behavioural" if block in standins else "circuits") / f"{block}.spice"
        parts.append(source.read_text())
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join(parts))
    return {"header": str(header), "netlist": str(netlist), "dir": folder, "corner": "tt",
            "vdd": 1.2, "temp": 27.0, "seed": ""}
