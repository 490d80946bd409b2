import shutil

import numpy as np
import pytest

from wolim.benches import offset
from wolim.ngspice import SimulationError


# Slicer threshold from a ramp

def ramp(threshold, step=1e-3, span=0.04):
    levels = np.arange(-span, span + step / 2, step)
    return levels, (levels > threshold).astype(int)


def test_threshold_of_a_ramp():
    levels, decisions = ramp(0.0063)
    threshold, overlap = offset.slicer_threshold(levels, decisions)
    assert threshold == pytest.approx(0.0065, abs=1e-9)
    assert overlap == 0.0


def test_threshold_keeps_its_sign():
    levels, decisions = ramp(-0.0063)
    assert offset.slicer_threshold(levels, decisions)[0] == pytest.approx(-0.0065, abs=1e-9)


def test_threshold_order_of_samples_does_not_matter():
    levels, decisions = ramp(0.0121)
    order = np.random.default_rng(3).permutation(levels.size)
    assert offset.slicer_threshold(levels[order], decisions[order])[0] == pytest.approx(0.0125, abs=1e-9)


def test_threshold_with_overlapping_decisions():
    levels = np.array([-0.02, -0.01, 0.0, 0.001, 0.002, 0.003, 0.01, 0.02])
    decisions = np.array([0, 0, 0, 1, 0, 1, 1, 1])
    threshold, overlap = offset.slicer_threshold(levels, decisions)
    assert 0.0 < threshold < 0.003
    assert overlap == pytest.approx(0.001)


@pytest.mark.parametrize("levels, decisions", [
    (np.linspace(-0.01, 0.01, 9), np.ones(9)),
    (np.linspace(-0.01, 0.01, 9), np.zeros(9)),
    (np.linspace(-0.01, 0.01, 9), np.array([0, 0, 0, 0, 2, 1, 1, 1, 1])),
    (np.array([-0.01, np.nan, 0.0, 0.01, 0.02]), np.array([0, 0, 1, 1, 1])),
    (np.linspace(-0.01, 0.01, 9), np.array([0, 0, 1, 1])),
    ([], []),
])
def test_threshold_refuses_bad_ramps(levels, decisions):
    with pytest.raises(ValueError):
        offset.slicer_threshold(levels, decisions)


# Pin sweep crossing

def test_level_crossing_known_answer():
    pins = np.linspace(-0.02, 0.02, 41)
    la = 16.0 * (pins + 0.0084)
    assert offset.level_crossing(pins, la, 0.0) == pytest.approx(-0.0084, abs=1e-12)
    assert offset.level_crossing(pins, la, 0.016) == pytest.approx(-0.0074, abs=1e-12)


def test_level_crossing_on_a_limiting_curve():
    pins = np.linspace(-0.05, 0.05, 101)
    la = 0.3 * np.tanh((pins - 0.003) / 0.02)
    assert offset.level_crossing(pins, la, 0.0) == pytest.approx(0.003, abs=2e-5)


@pytest.mark.parametrize("x, y, level", [
    (np.linspace(-1, 1, 5), np.linspace(-1, 1, 5), 2.0),
    (np.linspace(-1, 1, 5), np.linspace(-1, 1, 5), -1.5),
    (np.linspace(1, -1, 5), np.linspace(-1, 1, 5), 0.0),
    (np.linspace(-1, 1, 5), np.array([-1, 0, np.nan, 0.5, 1]), 0.0),
    (np.array([0.0]), np.array([0.0]), 0.0),
])
def test_level_crossing_refuses(x, y, level):
    with pytest.raises(ValueError):
        offset.level_crossing(x, y, level)


# Ones fraction and words

def test_ones_fraction():
    levels = np.array([-0.002, -0.001, 0.001, 0.002, 0.003])
    assert offset.ones_fraction(levels, 0.0) == pytest.approx(0.6)
    assert offset.ones_fraction(levels, 0.0015) == pytest.approx(0.4)
    assert offset.ones_fraction(levels, -0.0015) == pytest.approx(0.8)


@pytest.mark.parametrize("levels", [[], [0.0, np.nan], [[0.0, 1.0]]])
def test_ones_fraction_refuses(levels):
    with pytest.raises(ValueError):
        offset.ones_fraction(levels, 0.0)


def staircase():
    return 0.03 * (np.arange(64) - 30.5)


def test_words_follow_the_code():
    quiet = [np.zeros(8), np.zeros(8)]
    table = offset.decision_words(staircase(), quiet, [0.0, 0.0])
    assert len(table) == 64 and all(len(row) == 8 for row in table)
    assert set(table[30]) == {0}
    assert set(table[31]) == {0xFFFF}


def test_words_put_dat0_first():
    quiet = [np.zeros(8), np.zeros(8)]
    # dat0 trips at 0 V, dat1 at 60 mV: at code 31 (+15 mV) only dat0 reads ones
    assert set(offset.decision_words(staircase(), quiet, [0.0, 0.06])[31]) == {0x5555}
    assert set(offset.decision_words(staircase(), quiet, [0.06, 0.0])[31]) == {0xAAAA}
    assert set(offset.decision_words(staircase(), quiet, [0.0, 0.06])[33]) == {0xFFFF}


def test_words_carry_the_leakage():
    leakage = [np.array([0.02, -0.02] * 4), np.zeros(8)]
    table = offset.decision_words(staircase(), leakage, [0.0, 0.0])
    # at code 30 (-15 mV) only dat0's instants with +20 mV of leakage read one, four in each word
    assert [bin(word).count("1") for word in table[30]] == [4] * 8
    assert offset.ones_fraction(staircase()[30] + leakage[0], 0.0) == pytest.approx(0.5)


@pytest.mark.parametrize("levels, leakage", [
    (np.zeros(63), [np.zeros(8), np.zeros(8)]),
    (np.zeros(64), [np.zeros(8), np.zeros(7)]),
    (np.zeros(64), [np.zeros(0), np.zeros(0)]),
    (np.full(64, np.nan), [np.zeros(8), np.zeros(8)]),
])
def test_words_refuse(levels, leakage):
    with pytest.raises(ValueError):
        offset.decision_words(levels, leakage, [0.0, 0.0])


# Worst slicer and tail margins

def test_worst_magnitude_in_both_orders():
    assert offset.worst_magnitude({"dat0": 0.001, "edg1": -0.003}) == ("edg1", -0.003)
    assert offset.worst_magnitude({"edg1": -0.003, "dat0": 0.001}) == ("edg1", -0.003)
    assert offset.worst_magnitude({"dat0": 0.004, "dat1": -0.002}) == ("dat0", 0.004)
    assert offset.worst_magnitude({"dat1": -0.002, "dat0": 0.004}) == ("dat0", 0.004)


@pytest.mark.parametrize("values", [{}, {"dat0": float("nan")}, {"dat0": 0.001, "dat1": None}])
def test_worst_magnitude_refuses(values):
    with pytest.raises(ValueError):
        offset.worst_magnitude(values)


# Graded code sweep

def pwl_value(line, x):
    """Value of the first pwl(...) of a B-source line at X, with the line's leading factor."""
    factor_text, _, rest = line.partition("v = ")[2].partition("pwl(")
    factor = float(factor_text.strip(" *")) if factor_text.strip(" *") else 1.0
    numbers = [float(word) for word in rest.rstrip(")").split(",")[1:]]
    xs, ys = numbers[0::2], numbers[1::2]
    return factor * np.interp(x, xs, ys)


def test_code_pins_follow_the_code_bit_by_bit():
    lines = [line for line in offset.code_bits_lines(1.2) if line.startswith("bos")]
    assert len(lines) == 6
    assert [pwl_value(line, 5) for line in lines] == pytest.approx([1.2, 0, 1.2, 0, 0, 0])
    assert [pwl_value(line, 48) for line in lines] == pytest.approx([0, 0, 0, 0, 1.2, 1.2])
    assert pwl_value(lines[5], 31.5) == pytest.approx(0.6)


def test_graded_positions_spend_more_steps_on_higher_bits():
    positions = offset.graded_positions()
    assert positions[:5] == [0, 4, 12, 16, 32]
    assert positions[32] - positions[31] == offset.GRADED_STEPS[5]
    assert positions[8] - positions[7] == offset.GRADED_STEPS[3]
    assert len(positions) == 64 and np.all(np.diff(positions) > 0)


def test_graded_sweep_drives_the_code_node():
    deck = offset.sweep_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2})
    positions = offset.graded_positions()
    (mapping,) = [line for line in deck.splitlines() if line.startswith("bswept")]
    assert pwl_value(mapping, positions[33]) == pytest.approx(33)
    assert pwl_value(mapping, (positions[31] + positions[32]) / 2) == pytest.approx(31.5)
    assert f"dc vsweep 0 {positions[-1]} 1" in deck
    assert "vcode code swept 0" in deck
    leak = offset.leak_deck({"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}, 30)
    assert "vcode code 0 0" in leak and "vsweep" not in leak


def graded_columns():
    positions = offset.graded_positions()
    sweep = np.arange(positions[-1] + 1)
    code = np.interp(sweep, positions, np.arange(64))
    return code, 0.01 * code - 0.3


def test_whole_codes_picked_from_the_graded_sweep():
    code, la = graded_columns()
    picked = offset.codes_at_whole_codes(code, la)
    assert picked == pytest.approx(0.01 * np.arange(64) - 0.3)


@pytest.mark.parametrize("damage", ["short", "lengths", "order"])
def test_whole_codes_refuse_a_broken_sweep(damage):
    code, la = graded_columns()
    if damage == "short":
        code, la = code[:-1], la[:-1]
    elif damage == "lengths":
        la = la[:-3]
    else:
        code = code[::-1].copy()
    with pytest.raises(SimulationError):
        offset.codes_at_whole_codes(code, la)


# Logs

REFERENCE_LOG = """
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(inp) = 8.5076100016e-01
v(inn) = 9.0327800010e-01
""" + "".join(f"@n.{path}.nsg13_lv_nmos[delvto] = {k * 1e-3:.6e}\n" for k, path in enumerate(offset.FINGERPRINT))


def test_reference_state_reads_every_vector():
    state = offset.reference_state(REFERENCE_LOG)
    assert state["v(inp)"] == pytest.approx(0.850761)
    assert len(state) == 2 + len(offset.FINGERPRINT)


def test_reference_state_refuses_missing_or_repeated_lines():
    with pytest.raises(SimulationError):
        offset.reference_state(REFERENCE_LOG.replace("v(inn)", "v(xyz)"))
    with pytest.raises(SimulationError):
        offset.reference_state(REFERENCE_LOG + "v(inp) = 0.5\n")
    with pytest.raises(SimulationError):
        offset.reference_state(REFERENCE_LOG.replace("8.5076100016e-01", "8.50x"))


def test_same_sample_catches_another_draw():
    state = offset.reference_state(REFERENCE_LOG)
    offset.same_sample(state, dict(state), "a rerun")
    other = dict(state)
    other[f"@n.{offset.FINGERPRINT[0]}.nsg13_lv_nmos[delvto]"] += 1e-6
    with pytest.raises(SimulationError):
        offset.same_sample(state, other, "a rerun")


HARNESS_OUTPUT = """offset_cal os = 29
offset_cal fail_saturated = 0
offset_cal fail_signal = 0
offset_cal reached_low = 1
offset_cal reached_high = 1
offset_cal cycles = 2304
"""


def test_harness_figures():
    figures = offset.harness_figures(HARNESS_OUTPUT)
    assert figures["os"] == 29 and figures["cycles"] == 2304


@pytest.mark.parametrize("text", [
    HARNESS_OUTPUT.replace("offset_cal fail_signal = 0\n", ""),
    HARNESS_OUTPUT + "offset_cal os = 30\n",
    "offset_cal timeout after 40000 cycles\n",
    "offset_cal error: word 20 of words.hex is missing\n" + HARNESS_OUTPUT,
    "",
])
def test_harness_figures_refuse(text):
    with pytest.raises(SimulationError):
        offset.harness_figures(text)


# The search in Icarus

icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")


def fraction_table(fractions, words=8):
    """Words whose ones fraction at each code is FRACTIONS[code], spread evenly over the bits."""
    table = []
    for fraction in fractions:
        ones = int(round(fraction * 16 * words))
        bits = np.zeros(16 * words, dtype=int)
        bits[np.round(np.linspace(0, 16 * words, ones, endpoint=False)).astype(int)] = 1
        table.append([int(np.dot(bits[16 * w:16 * w + 16], 1 << np.arange(16))) for w in range(words)])
    return table


@icarus
def test_search_finds_a_crossing(tmp_path):
    fractions = np.clip((np.arange(64) - 35) / 10, 0, 1)
    figures = offset.run_icarus(tmp_path, fraction_table(fractions))
    assert figures["os"] == 40
    assert figures["fail_saturated"] == 0 and figures["fail_signal"] == 0


@icarus
def test_search_reports_a_signal_at_the_input(tmp_path):
    figures = offset.run_icarus(tmp_path, fraction_table(0.4 + 0.2 * np.arange(64) / 63))
    assert figures["fail_signal"] == 1


@icarus
def test_search_reports_saturation(tmp_path):
    figures = offset.run_icarus(tmp_path, fraction_table(np.zeros(64)))
    assert figures["fail_saturated"] == 1


@pytest.mark.parametrize("flags", [(1, 0), (0, 1), (1, 1)])
def test_a_failed_search_fails_the_bench(flags):
    figures = offset.harness_figures(HARNESS_OUTPUT)
    figures["fail_saturated"], figures["fail_signal"] = flags
    with pytest.raises(SimulationError):
        offset.check_search(figures)
    offset.check_search(offset.harness_figures(HARNESS_OUTPUT))
