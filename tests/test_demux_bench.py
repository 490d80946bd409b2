import numpy as np
import pytest

from wolim.benches import demux
from wolim.ngspice import SimulationError
from wolim.prbs import prbs7

VDD = 1.2
STEP = 5e-12


def square(t, period, delay, vdd=VDD, edge=20e-12):
    """A clock rising through half swing at delay + k * period."""
    phase = np.mod(t - delay + edge / 2, period)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return vdd * high


def steps(t, times, first, vdd=VDD, edge=20e-12):
    """A logic level that starts at FIRST and toggles through half swing at each of TIMES."""
    level = np.full(t.size, float(first))
    for k, when in enumerate(times):
        ramp = np.clip((t - when) / edge + 0.5, 0, 1)
        target = (first + k + 1) % 2
        level = np.where(ramp > 0, (1 - ramp) * level + ramp * target, level)
    return vdd * level


# Word pairing

def one_hot_word(pin):
    word = np.zeros((1, len(demux.WORD_PINS)), dtype=np.int8)
    word[0, demux.WORD_PINS.index(pin)] = 1
    return word


@pytest.mark.parametrize("pin, stream, index", [
    ("dat0q0", "dout", 0), ("dat1q0", "dout", 1), ("dat0q1", "dout", 2),
    ("dat1q3", "dout", 7), ("edg0q0", "eout", 0), ("edg1q0", "eout", 1),
    ("edg0q2", "eout", 4), ("edg1q3", "eout", 7),
])
def test_streams_follow_the_lane_pairing(pin, stream, index):
    dout, eout = demux.streams(one_hot_word(pin))
    ones = np.flatnonzero(dout if stream == "dout" else eout)
    other = eout if stream == "dout" else dout
    assert list(ones) == [index]
    assert not other.any()


def test_streams_keep_word_order():
    words = np.vstack([one_hot_word("dat0q0"), one_hot_word("dat0q0")])
    dout, _ = demux.streams(words)
    assert list(np.flatnonzero(dout)) == [0, 8]


# Comparison with the sent bits

SENT = prbs7(88, 0x5B)


def test_compare_clean_stream():
    dout = SENT[10:42].copy()
    assert demux.compare(dout, dout.copy(), SENT) == (0, 64, 10)


def test_compare_counts_data_and_edge_errors():
    dout = SENT[10:42].copy()
    eout = dout.copy()
    dout[5] ^= 1
    eout[20] ^= 1
    eout[21] ^= 1
    assert demux.compare(dout, eout, SENT)[:2] == (3, 64)


def test_compare_catches_edges_paired_with_the_next_bit():
    dout = SENT[10:42].copy()
    eout = SENT[11:43].copy()
    errors, bits, _ = demux.compare(dout, eout, SENT)
    assert bits == 64
    assert errors == np.count_nonzero(SENT[10:42] != SENT[11:43])
    assert errors > 8


def test_compare_inverted_stream_is_all_errors():
    dout = 1 - SENT[10:42]
    assert demux.compare(dout, dout.copy(), SENT)[:2] == (64, 64)


def test_compare_unaligned_stream_is_all_errors():
    dout = np.zeros(32, dtype=np.int8)
    dout[::2] = 1
    assert demux.compare(dout, dout.copy(), SENT)[:2] == (64, 64)


def test_compare_rejects_unequal_streams():
    with pytest.raises(ValueError):
        demux.compare(SENT[10:42], SENT[10:40], SENT)


def test_compare_rejects_garbled_bits():
    dout = SENT[10:42].astype(float)
    dout[3] = 0.5
    with pytest.raises(ValueError):
        demux.compare(dout, dout.copy(), SENT)


# Reading words at clk4

def test_read_words_samples_at_clk4_rising():
    t = np.arange(0, 45e-9, STEP)
    data = {"x": t, "clk4": square(t, 4e-9, 1.5e-9)}
    for pin in demux.WORD_PINS:
        data[pin] = np.zeros(t.size)
    # dat1q2 is high for the word read at 17.5 ns only, and changes 0.2 ns around it
    data["dat1q2"] = steps(t, [17.3e-9, 17.7e-9], 0)
    times, words = demux.read_words(data, VDD)
    assert np.allclose(times, 13.5e-9 + 4e-9 * np.arange(8), atol=2e-12)
    column = demux.WORD_PINS.index("dat1q2")
    assert list(words[:, column]) == [0, 1, 0, 0, 0, 0, 0, 0]
    assert words.sum() == 1


def test_read_words_needs_enough_edges():
    t = np.arange(0, 12e-9, STEP)
    data = {"x": t, "clk4": square(t, 4e-9, 1.5e-9)}
    for pin in demux.WORD_PINS:
        data[pin] = np.zeros(t.size)
    with pytest.raises(SimulationError):
        demux.read_words(data, VDD)


# edg1 arrival

def slack_data(changes):
    t = np.arange(0, 16e-9, STEP)
    return {"x": t, "clk": square(t, 1e-9, 1e-9), "edg1": steps(t, changes, 0)}


@pytest.mark.parametrize("changes", [
    [11.9e-9, 12.96e-9],
    [11.96e-9, 12.9e-9],
])
def test_arrival_slack_takes_the_least(changes):
    assert demux.arrival_slack_ps(slack_data(changes), VDD) == pytest.approx(40.0, abs=2.0)


def test_arrival_slack_ignores_changes_before_settling():
    assert demux.arrival_slack_ps(slack_data([5.99e-9, 12.9e-9]), VDD) == pytest.approx(100.0, abs=2.0)


def test_arrival_slack_needs_a_change():
    with pytest.raises(SimulationError):
        demux.arrival_slack_ps(slack_data([3.5e-9]), VDD)


# Setup search

def setup_data(last_taken_ps):
    """t1 of a flop that takes every data change made at least LAST_TAKEN_PS before its clock."""
    offsets = demux.setup_offsets_ps()
    clock_ps = demux.FIRST_CLOCK_PS + demux.PERIOD_PS * np.arange(offsets.size + 2)
    t = np.arange(0, (clock_ps[-1] + demux.PERIOD_PS) * 1e-12, STEP)
    held = [0] + [(c + 1) % 2 if offset >= last_taken_ps else c % 2 for c, offset in enumerate(offsets)]
    changes = [(clock_ps[c] + 100) * 1e-12 for c in range(1, len(held)) if held[c] != held[c - 1]]
    return {"x": t, "clk": square(t, 1e-9, demux.FIRST_CLOCK_PS * 1e-12), "t1": steps(t, changes, 0)}


@pytest.mark.parametrize("last", [-60.0, 20.0, -200.0])
def test_setup_time_known(last):
    assert demux.setup_time_ps(setup_data(last), VDD) == last


def test_setup_time_rejects_a_flop_that_never_fails():
    with pytest.raises(SimulationError):
        demux.setup_time_ps(setup_data(-1e4), VDD)


def test_setup_time_rejects_a_flop_that_never_takes():
    with pytest.raises(SimulationError):
        demux.setup_time_ps(setup_data(1e4), VDD)


# Sources

def test_divider_clock_switches_from_late_to_early():
    line = demux.skewed_clock_source("clkdiv", VDD)[0]
    values = line[line.index("PWL(") + 4:-1].split()
    times = np.array([float(v[:-1]) for v in values[0::2]])
    levels = np.array([float(v) for v in values[1::2]])
    rising = (times[1:][np.diff(levels) > 0] + times[:-1][np.diff(levels) > 0]) / 2
    late = rising[rising < demux.SWITCH_NS * 1e3]
    early = rising[rising > demux.SWITCH_NS * 1e3 + demux.PERIOD_PS]
    assert np.allclose(np.mod(late - demux.FIRST_CLOCK_PS, demux.PERIOD_PS), 100.0)
    assert np.allclose(np.mod(early - demux.FIRST_CLOCK_PS, demux.PERIOD_PS), 900.0)


def test_data_bits_sit_a_quarter_ui_after_their_clock():
    bits = np.array([0, 1, 1, 0, 1])
    points = demux.data_points(bits)
    times = np.array([p[0] for p in points])
    values = np.array([p[1] for p in points])
    for n, bit in enumerate(bits):
        centre = demux.FIRST_CLOCK_PS + demux.APERTURE_PS + demux.CENTRE_PS + n * demux.UI_PS
        level = np.interp(centre, times, values)
        assert level == pytest.approx((bit - 0.5) * demux.DATA_SWING_VPPD)


def test_search_run_that_ends_before_the_last_capture_fails():
    data = setup_data(-60.0)
    end = data["x"] < (demux.FIRST_CLOCK_PS + demux.PERIOD_PS * (demux.setup_offsets_ps().size + 0.5)) * 1e-12
    short = {name: wave[end] for name, wave in data.items()}
    with pytest.raises(SimulationError, match="ends before the last capture"):
        demux.setup_time_ps(short, VDD)


# Word delay from clk4 falling

def word_data(changes, pin="edg0q2"):
    """clk4 at 250 MHz rising at 1 ns + k * 4 ns, so falling at 3 ns + k * 4 ns; PIN toggles at CHANGES."""
    t = np.arange(0, 30e-9, STEP)
    data = {"x": t, "clk4": square(t, 4e-9, 1e-9)}
    for name in demux.WORD_PINS:
        data[name] = np.zeros(t.size)
    data[pin] = steps(t, changes, 0)
    return data


def test_word_delay_known():
    data = word_data([15.6e-9, 19.9e-9])
    data["dat1q0"] = steps(data["x"], [23.75e-9], 1)
    assert demux.word_delays_ns(data, VDD) == pytest.approx((0.6, 0.9), abs=0.01)


def test_word_delay_counts_from_the_falling_edge():
    # changes 0.6 ns after clk4 rises lie 2.6 ns after the fall before them
    assert demux.word_delays_ns(word_data([13.6e-9, 17.6e-9]), VDD) == pytest.approx((2.6, 2.6), abs=0.01)


def test_word_delay_ignores_changes_before_settling():
    data = word_data([7.1e-9, 15.6e-9])
    assert demux.word_delays_ns(data, VDD) == pytest.approx((0.6, 0.6), abs=0.01)


def test_word_delay_needs_a_change():
    with pytest.raises(SimulationError):
        demux.word_delays_ns(word_data([5.5e-9]), VDD)


def test_word_delay_needs_every_pin():
    data = word_data([15.6e-9])
    del data["dat0q3"]
    with pytest.raises(SimulationError):
        demux.word_delays_ns(data, VDD)


def test_word_delay_needs_clk4():
    data = word_data([15.6e-9])
    del data["clk4"]
    with pytest.raises(SimulationError):
        demux.word_delays_ns(data, VDD)


# clk4 high time

def word_clock(highs, first_rise=1.5e-9, period=4e-9, stop=45e-9):
    """clk4 rising at FIRST_RISE + k * PERIOD, high for HIGHS[k] (the last one repeated)."""
    t = np.arange(0, stop, STEP)
    rises = first_rise + period * np.arange(int((stop - first_rise) / period) + 1)
    widths = np.array([highs[min(k, len(highs) - 1)] for k in range(rises.size)])
    falls = rises + widths
    times = np.sort(np.concatenate([rises, falls]))
    return {"x": t, "clk4": steps(t, times[times < stop], 0)}


def test_word_high_known():
    assert demux.word_high_ns(word_clock([1.8e-9]), VDD) == pytest.approx((1.8, 1.8), abs=0.002)


def test_word_high_is_not_the_low_time():
    assert demux.word_high_ns(word_clock([2.3e-9]), VDD) == pytest.approx((2.3, 2.3), abs=0.002)


@pytest.mark.parametrize("highs", [
    [2.0e-9, 2.0e-9, 2.0e-9, 1.9e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.1e-9, 2.0e-9],
    [2.0e-9, 2.0e-9, 2.0e-9, 2.1e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 2.0e-9, 1.9e-9, 2.0e-9],
])
def test_word_high_takes_least_and_largest(highs):
    assert demux.word_high_ns(word_clock(highs), VDD) == pytest.approx((1.9, 2.1), abs=0.002)


def test_word_high_ignores_phases_before_settling():
    highs = [1.5e-9, 2.5e-9, 2.0e-9]
    assert demux.word_high_ns(word_clock(highs), VDD) == pytest.approx((2.0, 2.0), abs=0.002)


def test_word_high_leaves_out_the_phase_across_the_skew_switch():
    # the source rises at 26.1 and 26.9 ns, and the phase from 25.5 ns holds both
    highs = [2.0e-9] * 6 + [1.6e-9] + [2.0e-9]
    assert demux.word_high_ns(word_clock(highs), VDD) == pytest.approx((2.0, 2.0), abs=0.002)


def test_word_high_keeps_the_phase_before_the_skew_switch():
    # the phase from 21.5 ns ends before the short source period
    highs = [2.0e-9] * 5 + [1.6e-9] + [2.0e-9]
    assert demux.word_high_ns(word_clock(highs), VDD) == pytest.approx((1.6, 2.0), abs=0.002)


def test_word_high_needs_clk4():
    data = word_clock([2.0e-9])
    del data["clk4"]
    with pytest.raises(SimulationError):
        demux.word_high_ns(data, VDD)


def test_word_high_rejects_a_stuck_clock():
    data = word_clock([2.0e-9])
    data["clk4"] = np.full(data["x"].size, VDD)
    with pytest.raises(SimulationError):
        demux.word_high_ns(data, VDD)


def test_word_high_needs_enough_phases():
    data = word_clock([2.0e-9], stop=22e-9)
    with pytest.raises(SimulationError):
        demux.word_high_ns(data, VDD)


# clk_word in the flow's constraints

DELAYS = """set_input_delay -clock clk_word -clock_fall -max 0.8 $words
set_input_delay -clock clk_word -clock_fall -min 0.4 $words
"""


def constraints(clock):
    return f"{clock}\ncreate_clock -name clk_ref -period 25.0 [get_ports clk_ref]\n{DELAYS}"


def test_assumed_word_clock_known():
    sdc = constraints("create_clock -name clk_word -period 4.0 -waveform {0 1.85} [get_ports clk_word]")
    assert demux.assumed_word_clock(sdc) == pytest.approx((1.85, 0.8, 0.4))


def test_assumed_word_clock_counts_from_the_rise():
    sdc = constraints("create_clock -name clk_word -period 4.0 \\\n    -waveform {0.5 2.3} [get_ports clk_word]")
    assert demux.assumed_word_clock(sdc)[0] == pytest.approx(1.8)


@pytest.mark.parametrize("clock", [
    "create_clock -name clk_word -period 4.0 [get_ports clk_word]",
    "create_clock -name clk_word -period 4.0 -waveform {0 1.8x} [get_ports clk_word]",
    "create_clock -name clk_word -period 4.0 -waveform {0} [get_ports clk_word]",
    "create_clock -name clk_word -period 4.0 -waveform {0 4.5} [get_ports clk_word]",
    "create_clock -name clk_word -period 4.0 -waveform {2.0 1.0} [get_ports clk_word]",
    "create_clock -name clk_word_fast -period 4.0 -waveform {0 2.0} [get_ports clk_word]",
    "create_clock -name clk_word -period 4.0 -waveform {0 2.0} [get_ports clk_word]\n"
    "create_clock -name clk_word -period 4.0 -waveform {0 1.9} [get_ports clk_word]",
])
def test_assumed_word_clock_rejects_a_missing_or_garbled_clock(clock):
    with pytest.raises(ValueError):
        demux.assumed_word_clock(constraints(clock))


@pytest.mark.parametrize("delays", [
    "set_input_delay -clock clk_word -clock_fall -max 0.8 $words\n",
    "set_input_delay -clock clk_word -max 0.8 $words\nset_input_delay -clock clk_word -clock_fall -min 0.4 $words\n",
    "set_input_delay -clock clk_word -clock_fall -max 0.8x $words\n"
    "set_input_delay -clock clk_word -clock_fall -min 0.4 $words\n",
    DELAYS + "set_input_delay -clock clk_word -clock_fall -min 0.3 $words\n",
])
def test_assumed_word_clock_rejects_missing_or_garbled_delays(delays):
    sdc = "create_clock -name clk_word -period 4.0 -waveform {0 2.0} [get_ports clk_word]\n" + delays
    with pytest.raises(ValueError):
        demux.assumed_word_clock(sdc)


def test_read_assumed_word_clock_needs_the_file(tmp_path):
    with pytest.raises(SimulationError):
        demux.read_assumed_word_clock(tmp_path / "constraint.sdc")


def test_flow_constraints_give_clk_word_a_waveform():
    high, latest, earliest = demux.read_assumed_word_clock()
    assert 1.5 < high < 2.5
    assert 0 < earliest < latest < 4.0
