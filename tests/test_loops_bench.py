import math

import numpy as np
import pytest

from wolim.benches import loops
from wolim.ngspice import SimulationError

FREQUENCY = np.logspace(3, 10, 71)


def two_pole(gain, first, second, frequency=FREQUENCY):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def two_pole_answer(gain, first, second):
    """Crossover (Hz) and phase margin (deg) of two_pole, from |T| = 1 solved as a quadratic in f^2."""
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - gain ** 2
    crossover = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(crossover / first) + math.atan(crossover / second))
    return crossover, margin


# Margins

def test_two_pole_loop_known_answer():
    gain, first, second = 1000.0, 20e3, 30e6
    crossover, margin = two_pole_answer(gain, first, second)
    result = loops.margins(FREQUENCY, two_pole(gain, first, second))
    assert result["margin_deg"] == pytest.approx(margin, abs=1.0)
    assert result["crossover_hz"] == pytest.approx(crossover, rel=0.05)
    assert result["dc_db"] == pytest.approx(60.0, abs=0.1)
    assert result["dc_phase_deg"] == pytest.approx(0.0, abs=5.0)
    assert result["gain_margin_db"] is None


def test_three_equal_poles_gain_margin_known_answer():
    # three poles at p reach -180 degrees at p tan(60) = p sqrt(3), where |T| = A / 8
    frequency = np.logspace(3, 10, 701)
    s = 2j * np.pi * frequency
    pole = 2 * np.pi * 1e6
    result = loops.margins(frequency, 4.0 / (1 + s / pole) ** 3)
    assert result["phase_cross_hz"] == pytest.approx(math.sqrt(3) * 1e6, rel=0.01)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(4.0 / 8), abs=0.1)
    result = loops.margins(frequency, 16.0 / (1 + s / pole) ** 3)
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(16.0 / 8), abs=0.1)
    assert result["margin_deg"] < 0


def test_positive_feedback_at_dc_reads_minus_180():
    result = loops.margins(FREQUENCY, -two_pole(30.0, 1e6, 1e9))
    assert result["dc_phase_deg"] == pytest.approx(-180.0, abs=1.0)
    assert result["margin_deg"] < 5
    assert result["gain_margin_db"] == pytest.approx(-20 * math.log10(30.0), abs=0.1)
    assert result["phase_cross_hz"] == FREQUENCY[0]


def test_the_sign_of_the_return_counts():
    returned = two_pole(1000.0, 20e3, 30e6)
    gain = loops.loop_gain(-returned, np.ones_like(returned))
    assert loops.margins(FREQUENCY, gain)["dc_phase_deg"] == pytest.approx(0.0, abs=5.0)
    flipped = loops.loop_gain(returned, np.ones_like(returned))
    assert loops.margins(FREQUENCY, -flipped)["margin_deg"] == pytest.approx(
        loops.margins(FREQUENCY, gain)["margin_deg"])


@pytest.mark.parametrize("gain", [
    two_pole(0.5, 1e6, 1e9),
    two_pole(1e6, 1e12, 1e13),
    np.full(len(FREQUENCY), np.nan),
])
def test_a_loop_with_no_crossover_raises(gain):
    with pytest.raises(SimulationError):
        loops.margins(FREQUENCY, gain)


# Worst pick

def test_worst_pick_in_either_order():
    low = {"margin_deg": 8.0}
    high = {"margin_deg": 60.0}
    assert loops.worst({"a": low, "b": high})[0] == "a"
    assert loops.worst({"b": high, "a": low})[0] == "a"
    assert loops.worst({"a": high, "b": low})[0] == "b"
    assert loops.worst({"b": low, "a": high})[0] == "b"


def test_worst_skips_no_loop_and_fails_on_none_at_all():
    assert loops.worst({"dumps 0": None, "dumps 1": {"margin_deg": 7.0}})[0] == "dumps 1"
    with pytest.raises(ValueError):
        loops.worst({"dumps 0": None})


# Code 0

def test_dump_loop_has_no_loop_at_code_0():
    assert not loops.has_loop("xosdac.dumps", 0)
    assert all(loops.has_loop("xosdac.dumps", code) for code in range(1, 7))
    assert all(loops.has_loop("xosdac.cells", code) for code in range(7))
    assert loops.has_loop("xla.stage", 0)
    runs = loops.ac_runs()
    assert not any(code == 0 and "xosdac.dumps" in names for _, code, _, names in runs)
    assert loops.absent() == [("xosdac.dumps", 0, 1.0)]


def test_no_loop_is_printed_as_such(capsys):
    loops.print_loops({("xosdac.dumps", 0, 1.0): None})
    assert "xosdac.dumps code 0: no loop" in capsys.readouterr().out


def test_every_loop_and_point_is_run():
    runs = loops.ac_runs()
    measured = {(name, code, factor) for _, code, factor, names in runs for name in names}
    assert {name for name, _, _ in measured} == set(loops.LOOPS)
    assert {code for name, code, _ in measured if name == "xosdac.dumps"} == set(range(1, 7))
    assert {factor for name, _, factor in measured if name == "xbias.amplifier"} == {0.9, 1.0, 1.1}
    assert len(measured) == sum(len(names) for _, _, _, names in runs)


# Settling

def ringing(t, start, before, after, tau, period):
    out = np.full_like(t, before)
    late = t >= start
    x = t[late] - start
    out[late] = after + (before - after) * np.exp(-x / tau) * np.cos(2 * np.pi * x / period)
    return out


def test_settle_time_known_answer():
    t = np.linspace(0, 1.3e-6, 130001)
    start, end = 0.1e-6, 1.3e-6
    current = ringing(t, start, 10e-6, 20e-6, 50e-9, 1.0)
    # a plain exponential 10 uA off against a 0.2 uA band: tau ln(50)
    assert loops.settle_time(t, current, start, end) == pytest.approx(50e-9 * math.log(50), rel=0.01)


@pytest.mark.parametrize("before, after", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_settle_time_either_sign_of_step(before, after):
    t = np.linspace(0, 1.3e-6, 130001)
    start, end = 0.1e-6, 1.3e-6
    current = ringing(t, start, before, after, 60e-9, 1.0)
    expected = 60e-9 * math.log(abs(before - after) / (0.01 * after))
    assert loops.settle_time(t, current, start, end) == pytest.approx(expected, rel=0.01)


def test_settle_time_of_a_ring_is_its_last_exit():
    t = np.linspace(0, 1.3e-6, 260001)
    start, end = 0.1e-6, 1.3e-6
    current = ringing(t, start, 10e-6, 20e-6, 80e-9, 60e-9)
    settle = loops.settle_time(t, current, start, end)
    envelope = 80e-9 * math.log(50)
    assert envelope - 60e-9 < settle <= envelope


def test_settle_time_of_a_current_still_moving_ends_with_the_hold():
    # a ramp of 10 uA/us enters the 1 % band of its final 21 uA 21 ns before the end
    t = np.linspace(0, 1.1e-6, 1101)
    current = 10e-6 * (1 + t / 1e-6)
    assert loops.settle_time(t, current, 0.1e-6, 1.1e-6) == pytest.approx(1.0e-6 - 21e-9, rel=1e-3)


def test_settle_time_without_a_final_value_raises():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(SimulationError):
        loops.settle_time(t, np.zeros_like(t), 0.1e-6, 1e-6)
    with pytest.raises(SimulationError):
        loops.settle_time(t, np.ones_like(t), 2e-6, 3e-6)


def test_slowest_in_either_order():
    fast, slow = (("1>2", "xla.xmt1"), 100e-9), (("0>1", "xosdac.xmdp"), 700e-9)
    assert loops.slowest(dict([fast, slow])) == slow
    assert loops.slowest(dict([slow, fast])) == slow
    with pytest.raises(SimulationError):
        loops.slowest({})


def test_steps_and_controls():
    assert loops.steps() == [0, 1, 2, 3, 4, 5, 6, 5, 4, 3, 2, 1, 0]
    labels = [label for label, _, _ in loops.step_times()]
    assert labels[0] == "0>1" and labels[5] == "5>6" and labels[6] == "6>5" and labels[-1] == "1>0"
    # code 0 sets all six legs, code 1 releases leg 5 first
    assert loops.control_pwl(5, 1.2).split()[:2] == ["0", "1.2"]
    assert loops.control_pwl(5, 1.2).split()[2:6] == ["1e-07", "1.2", "1.001e-07", "0"]


def test_settle_skips_a_tail_with_no_current(monkeypatch):
    found = {"xosdac.xmdp": ("xmdp",), "xla.xmt1": ("xmt1",)}
    t = np.linspace(0, loops.STEP_START + 12 * loops.HOLD, 20001)
    data = {"x": t}
    for name, vectors in loops.current_vectors(found).items():
        data[vectors[0]] = np.full_like(t, 1e-6)
    times = loops.settle_figures(data, found)
    assert ("1>0", "xla.xmt1") in times
    assert ("1>0", "xosdac.xmdp") not in times
    assert ("0>1", "xosdac.xmdp") in times
    assert loops.skipped(found) == [("1>0", "xosdac.xmdp")]


# Simulator output

def write_ac(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_read_ac_known_answer(tmp_path):
    path = tmp_path / "ac.dat"
    write_ac(path, [[1e3, 2.0, 1.0, 1e3, 1.0, 0.0], [1e4, 1.0, -1.0, 1e4, 1.0, 0.0]])
    frequency, (returned, injected) = loops.read_ac(path, 2)
    assert frequency.tolist() == [1e3, 1e4]
    assert returned[0] == pytest.approx(2 + 1j)
    assert loops.loop_gain(returned, injected)[1] == pytest.approx(-1 + 1j)


@pytest.mark.parametrize("text", [
    None,
    "",
    "1e3 2.0 1.0 1e3 1.0\n1e4 1.0 -1.0 1e4 1.0 0.0\n",
    "1e3 2.0 1.0 1e3 1.0 0.0\n1e4 1.0 x 1e4 1.0 0.0\n",
    "1e3 2.0 1.0 1e3 1.0 0.0\n",
    "1e3 2.0 1.0 1e3 1.0 0.0\n1e4 1.0 nan 1e4 1.0 0.0\n",
    "1e3 2.0 1.0 1e3 1.0 0.0\n1e4 1.0 1.0 2e4 1.0 0.0\n",
])
def test_read_ac_missing_or_garbled_raises(tmp_path, text):
    path = tmp_path / "ac.dat"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SimulationError):
        loops.read_ac(path, 2)


def test_injected_gate_that_does_not_move_raises():
    with pytest.raises(SimulationError):
        loops.loop_gain(np.ones(3), np.array([1.0, 0.0, 1.0]))


# Breaks

NETLIST = """* cells
.subckt clkbuf inp inn clk clkb vbn vdd vss
XMB4 rep vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4
XMK vtail vbn vss vss sg13_lv_nmos w=1u l=1.2u ng=1
.ends clkbuf
.subckt bias iref vbn vdd vss
XMP3 mid iref tail vdd sg13_lv_pmos w=8u l=0.5u ng=2
.ends bias
"""


def test_break_moves_the_gate_and_keeps_its_load():
    text = loops.broken_subckt(NETLIST, "clkbuf", [("xmb4", "vtail")])
    lines = text.splitlines()
    assert lines[0] == ".subckt clkbuf_loops inp inn clk clkb vbn vdd vss inj_xmb4"
    assert "XMB4 rep gate_xmb4 vss vss sg13_lv_nmos w=24u l=0.5u ng=4" in lines
    assert "XMB4_load load_xmb4_1 vtail vss vss sg13_lv_nmos w=24u l=0.5u ng=4" in lines
    assert "e_xmb4_1 load_xmb4_1 vss rep vss 1" in lines
    assert f"l_xmb4 vtail gate_xmb4 {loops.BREAK_HENRY:g}" in lines
    assert lines[-1] == ".ends clkbuf_loops"


def test_break_of_a_pmos_follows_drain_and_source():
    lines = loops.broken_subckt(NETLIST, "bias", [("xmp3", "iref")]).splitlines()
    assert "XMP3_load load_xmp3_1 iref load_xmp3_3 vdd sg13_lv_pmos w=8u l=0.5u ng=2" in lines
    assert "e_xmp3_3 load_xmp3_3 vss tail vss 1" in lines


def test_break_on_the_wrong_net_or_block_raises():
    with pytest.raises(ValueError):
        loops.broken_subckt(NETLIST, "clkbuf", [("xmb4", "vtailc")])
    with pytest.raises(ValueError):
        loops.broken_subckt(NETLIST, "pi", [("xmb4", "vtail")])


def test_extracted_device_found_by_its_nets():
    extracted = NETLIST.replace("XMB4 rep vtail", "X32 rep vtail")
    lines = loops.broken_subckt(extracted, "clkbuf", [("xmb4", "vtail")]).splitlines()
    assert "X32 rep gate_xmb4 vss vss sg13_lv_nmos w=24u l=0.5u ng=4" in lines


def test_probes_of_a_port_and_of_an_inner_net():
    assert loops.probes("xbias.amplifier") == ("v(iref)", "v(xbias.gate_xmp3)")
    assert loops.probes("xpie.cells") == ("v(xpie.vtailc)", "v(xpie.gate_xmb6)")


def test_break_lines_open_the_run_and_close_the_rest_once():
    opened = {}
    first = loops.break_lines(["xosdac.dumps"], opened)
    assert f"alter l.xosdac.l_xmfb = {loops.BREAK_HENRY:g}" in first
    assert f"alter c.xosdac.c_xmfb = {loops.INJECT_FARAD:g}" in first
    assert f"alter l.xbias.l_xmp3 = {loops.CLOSED_HENRY:g}" in first
    assert len(first) == 2 * len(loops.LOOPS)
    second = loops.break_lines(["xbias.amplifier"], opened)
    assert sorted(second) == sorted([
        f"alter l.xosdac.l_xmfb = {loops.CLOSED_HENRY:g}", f"alter c.xosdac.c_xmfb = {loops.CLOSED_FARAD:g}",
        f"alter l.xbias.l_xmp3 = {loops.BREAK_HENRY:g}", f"alter c.xbias.c_xmp3 = {loops.INJECT_FARAD:g}",
    ])
