import numpy as np
import pytest

from wolim import measure
from wolim.plots import plot_eye
from wolim.prbs import prbs7

UI = 500e-12


def flip(bits, positions):
    out = bits.copy()
    out[list(positions)] ^= 1
    return out


# Bit alignment

def test_align_cyclic_shift():
    sent = prbs7(127)
    received = np.roll(sent, -37)
    assert measure.align_bits(received, sent) == (37, False)
    assert measure.count_errors(received, sent) == (0, 127)


def test_align_received_longer_than_period():
    sent = prbs7(127)
    received = prbs7(337)[37:]
    assert measure.align_bits(received, sent) == (37, False)
    assert measure.count_errors(received, sent) == (0, 300)


def test_align_wraps_round_the_period():
    sent = prbs7(127)
    received = np.roll(sent, -120)[:50]
    assert measure.align_bits(received, sent) == (120, False)
    assert measure.count_errors(received, sent) == (0, 50)


def test_flipped_bits_counted():
    sent = prbs7(127)
    received = flip(np.roll(sent, -90), [0, 3, 64, 100, 126])
    assert measure.align_bits(received, sent) == (90, False)
    assert measure.count_errors(received, sent) == (5, 127)


def test_inverted_stream():
    sent = prbs7(127)
    received = 1 - flip(np.roll(sent, -11), [7, 8])
    assert measure.align_bits(received, sent) == (11, True)
    assert measure.count_errors(received, sent) == (2, 127)


def test_boolean_and_float_bits():
    sent = prbs7(127).astype(bool)
    received = np.roll(prbs7(127), -5).astype(float)
    assert measure.align_bits(received, sent) == (5, False)


def test_linear_offset_inside_sent():
    sent = prbs7(200)
    received = flip(sent[50:150], [10, 20, 99])
    assert measure.align_bits(received, sent) == (50, False)
    assert measure.count_errors(received, sent) == (3, 100)


def test_linear_sent_inside_received():
    rng = np.random.default_rng(7)
    sent = prbs7(60, seed=0x35)
    received = np.concatenate((rng.integers(0, 2, 20), flip(sent, [4]), rng.integers(0, 2, 15)))
    assert measure.align_bits(received, sent) == (-20, False)
    assert measure.count_errors(received, sent) == (1, 60)


def test_periodic_forced_off():
    sent = prbs7(127)
    received = sent[30:100]
    assert measure.align_bits(received, sent, periodic=False) == (30, False)
    with pytest.raises(ValueError):
        measure.align_bits(np.roll(sent, -120)[:50], sent, periodic=False)


def test_error_rate_at_the_limit():
    sent = prbs7(127)
    received = np.roll(sent, -3)
    assert measure.count_errors(flip(received, range(0, 124, 4)), sent) == (31, 127)
    with pytest.raises(ValueError):
        measure.count_errors(flip(received, range(0, 99, 3)), sent)


@pytest.mark.parametrize("received", [
    [],
    np.zeros(127, dtype=int),
    np.r_[prbs7(126), 2],
    np.r_[prbs7(126).astype(float), np.nan],
    np.array(list("01" * 64)),
    prbs7(254).reshape(2, 127),
    prbs7(5),
])
def test_align_garbled(received):
    with pytest.raises(ValueError):
        measure.align_bits(received, prbs7(127))


def test_align_random_data():
    received = np.random.default_rng(3).integers(0, 2, 127)
    with pytest.raises(ValueError):
        measure.align_bits(received, prbs7(127))


def test_align_empty_sent():
    with pytest.raises(ValueError):
        measure.count_errors(prbs7(127), [])


# Eye

def nrz(levels, ui, jitter, half_edge=40e-12, step=2e-12, rng=None):
    """Piecewise-linear NRZ whose k-th transition crosses zero exactly at (k + 1) * ui + jitter[k]."""
    times, values = [0.0], [levels[0]]
    for k in range(len(levels) - 1):
        centre = (k + 1) * ui + jitter[k]
        times += [centre - half_edge, centre + half_edge]
        values += [levels[k], levels[k + 1]]
        if (levels[k] > 0) != (levels[k + 1] > 0):
            times.insert(-1, centre)
            values.insert(-1, 0.0)
    end = len(levels) * ui
    times.append(end)
    values.append(levels[-1])
    if rng is None:
        grid = np.arange(0.0, end + step / 2, step)
    else:
        grid = np.sort(np.r_[0.0, rng.uniform(0.0, end, int(end / step)), end])
    return grid, np.interp(grid, times, values)


EYE_BITS = prbs7(40)


def eye_case(weak="first", late="first", rng=None, wrong=()):
    """40 bits of PRBS7 with one weak one (0.22 V), one weak zero (-0.26 V) and edges spread -20 to +35 ps.

    The bits at WRONG are received at the full swing of the other level.
    """
    bits = EYE_BITS
    levels = np.where(bits == 1, 0.30, -0.30)
    inside = np.arange(39)
    ones, zeros = inside[bits[:39] == 1], inside[bits[:39] == 0]
    pick = 0 if weak == "first" else -1
    levels[ones[pick]] = 0.22
    levels[zeros[pick]] = -0.26
    jitter = np.tile([3e-12, -5e-12, 0.0, 5e-12], 10)[:39]
    edges = np.flatnonzero(bits[1:] != bits[:-1])
    early, last = (edges[0], edges[-1]) if late == "first" else (edges[-1], edges[0])
    jitter[early], jitter[last] = 35e-12, -20e-12
    levels[list(wrong)] = np.where(bits[list(wrong)] == 1, -0.30, 0.30)
    return nrz(levels, UI, jitter, rng=rng)


@pytest.mark.parametrize("weak", ["first", "last"])
@pytest.mark.parametrize("late", ["first", "last"])
def test_eye_known_opening(weak, late):
    t, v = eye_case(weak, late)
    height, width, centre = measure.eye_opening(t, v, UI, 0.3 * UI, sent=EYE_BITS)
    assert height == pytest.approx(0.48, abs=1e-3)
    assert width == pytest.approx(1 - 55 / 500, abs=2e-3)
    assert centre == pytest.approx(0.2 + 0.015, abs=2e-3)


def test_eye_crossings_wrap_round_the_fold():
    t, v = eye_case()
    height, width, centre = measure.eye_opening(t, v, UI, 0.0, sent=EYE_BITS)
    assert height == pytest.approx(0.48, abs=1e-3)
    assert width == pytest.approx(0.89, abs=2e-3)
    assert centre == pytest.approx(0.515, abs=2e-3)


def test_eye_on_uneven_grid():
    t, v = eye_case(rng=np.random.default_rng(11))
    height, width, centre = measure.eye_opening(t, v, UI, 0.3 * UI, sent=EYE_BITS)
    assert height == pytest.approx(0.48, abs=2e-3)
    assert width == pytest.approx(0.89, abs=2e-3)
    assert centre == pytest.approx(0.215, abs=2e-3)


def test_eye_stop_excludes_late_edges():
    bits = prbs7(40)
    levels = np.where(bits == 1, 0.3, -0.3)
    jitter = np.zeros(39)
    jitter[np.flatnonzero(bits[1:] != bits[:-1])[-1]] = 100e-12
    t, v = nrz(levels, UI, jitter)
    _, width, _ = measure.eye_opening(t, v, UI, 0.3 * UI, t_stop=30 * UI, sent=bits)
    assert width == pytest.approx(1.0)
    _, width, _ = measure.eye_opening(t, v, UI, 0.3 * UI, sent=bits)
    assert width == pytest.approx(0.8, abs=2e-3)


def test_worst_of_two_eyes():
    first = measure.eye_opening(*eye_case("first", "first"), UI, 0.3 * UI, sent=EYE_BITS)
    t, v = eye_case("last", "last")
    second = measure.eye_opening(t, 0.5 * v, UI, 0.3 * UI, sent=EYE_BITS)
    for eyes in ((first, second), (second, first)):
        assert min(e[0] for e in eyes) == pytest.approx(0.24, abs=1e-3)


def test_one_bit_wrong_at_full_swing_closes_the_eye():
    ones = np.flatnonzero(EYE_BITS[:39] == 1)
    zeros = np.flatnonzero(EYE_BITS[:39] == 0)
    # a one received at -0.30 V lies below the weak zero (-0.26 V), a zero at +0.30 V above the weak one (0.22 V)
    for wrong, expected in ((ones[5], -0.04), (zeros[5], -0.08)):
        t, v = eye_case(wrong=[wrong])
        height, width, _ = measure.eye_opening(t, v, UI, 0.3 * UI, sent=EYE_BITS)
        assert height == pytest.approx(expected, abs=1e-3)
        assert width == 0.0


def test_eye_sorted_by_sent_bits_at_their_shift():
    sent = prbs7(60, seed=0x35)
    received = sent[7:47]
    t, v = nrz(np.where(received == 1, 0.3, -0.3), UI, np.zeros(39))
    height, width, centre = measure.eye_opening(t, v, UI, 0.3 * UI, sent=sent)
    assert (height, width) == (pytest.approx(0.6), pytest.approx(1.0))
    assert centre == pytest.approx(0.2, abs=2e-3)

    # the window's bits are not inside what was sent, so the eye is closed
    other = np.random.default_rng(5).integers(0, 2, 60)
    height, width, _ = measure.eye_opening(t, v, UI, 0.3 * UI, sent=other)
    assert height <= 0 and width == 0.0


def test_inverted_eye_is_closed():
    t, v = eye_case()
    height, width, _ = measure.eye_opening(t, -v, UI, 0.3 * UI, sent=EYE_BITS)
    assert height == pytest.approx(-0.60, abs=1e-3)
    assert width == 0.0


def test_rms_difference_at_the_centres():
    bits = prbs7(40)
    t, v = nrz(np.where(bits == 1, 0.3, -0.3), UI, np.zeros(39))
    assert measure.rms_difference(t, v, t, 0.5 * v, UI, 0.0, None, 0.5) == pytest.approx(0.15)
    assert measure.rms_difference(t, 0.5 * v, t, v, UI, 0.0, None, 0.5) == pytest.approx(0.15)
    assert measure.rms_difference(t, v, t, v + 0.01, UI, 0.0, None, 0.5) == pytest.approx(0.01)

    # the other waveform a whole UI late differs by 0.6 V where the bits change
    changes = np.count_nonzero(bits[1:] != bits[:-1])
    late = np.interp(t - UI, t, v)
    expected = 0.6 * np.sqrt(changes / 39)
    assert measure.rms_difference(t, late, t, v, UI, UI, None, 0.5) == pytest.approx(expected, rel=1e-6)


def test_rms_difference_garbled():
    t, v = eye_case()
    with pytest.raises(ValueError, match="does not cover"):
        measure.rms_difference(t, v, t[: t.size // 2], v[: t.size // 2], UI, 0.0, None, 0.5)
    with pytest.raises(ValueError, match="outside 0 to 1"):
        measure.rms_difference(t, v, t, v, UI, 0.0, None, 1.2)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        measure.rms_difference(t, v, t, bad, UI, 0.0, None, 0.5)
    with pytest.raises(ValueError):
        measure.rms_difference(t, v, t, v, UI, 0.0, 5 * UI, 0.5)


def test_fold_eye_grid():
    t, v = eye_case()
    phase, traces = measure.fold_eye(t, v, UI, 0.0)
    assert phase.size == 64 and traces.shape == (40, 64)
    assert traces[0, 32] == pytest.approx(v[np.searchsorted(t, 0.5 * UI)])


def test_eye_garbled():
    t, v = eye_case()
    with pytest.raises(ValueError, match="fewer than 8"):
        measure.eye_opening(t, v, UI, 0.0, t_stop=7.5 * UI, sent=EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t[:-1], v, UI, 0.0, sent=EYE_BITS)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        measure.eye_opening(t, bad, UI, 0.0, sent=EYE_BITS)
    with pytest.raises(ValueError, match="never crosses"):
        measure.eye_opening(t, np.abs(v) + 0.01, UI, 0.0, sent=EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t[::-1], v, UI, 0.0, sent=EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t, v, 0.0, 0.0, sent=EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t, v, UI, -1e-9, sent=EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t, v, UI, 0.0, t_stop=t[-1] + 1e-9, sent=EYE_BITS)
    with pytest.raises(ValueError, match="fewer than the"):
        measure.eye_opening(t, v, UI, 0.0, sent=EYE_BITS[:30])
    with pytest.raises(ValueError, match="other than 0 and 1"):
        measure.eye_opening(t, v, UI, 0.0, sent=2 * EYE_BITS)
    with pytest.raises(ValueError):
        measure.eye_opening(t, v, UI, 0.0, sent=[])
    with pytest.raises(TypeError):
        measure.eye_opening(t, v, UI, 0.0)


def test_eye_with_one_level():
    t = np.linspace(0, 20 * UI, 2001)
    v = np.clip((t - 0.2 * UI) / (0.1 * UI), -1, 1) * 0.3
    with pytest.raises(ValueError, match="one level"):
        measure.eye_opening(t, v, UI, 0.0, sent=np.ones(20, dtype=int))


def test_plot_eye(tmp_path):
    t, v = eye_case()
    path = tmp_path / "eye.png"
    height, width, _ = plot_eye(t, v, UI, 0.3 * UI, path, "LA output", EYE_BITS)
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert int.from_bytes(data[16:20], "big") == 600
    assert int.from_bytes(data[20:24], "big") == 400
    assert len(data) < 100_000
    assert height == pytest.approx(0.48, abs=1e-3) and width == pytest.approx(0.89, abs=2e-3)


def test_plot_of_a_long_noisy_eye_stays_small(tmp_path):
    rng = np.random.default_rng(2)
    bits = prbs7(400)
    levels = np.where(bits == 1, 0.3, -0.3)
    t, v = nrz(levels, UI, rng.normal(0.0, 8e-12, 399))
    path = tmp_path / "noisy.png"
    plot_eye(t, v + rng.normal(0.0, 0.05, v.size), UI, 0.0, path, "noisy", bits)
    assert path.stat().st_size < 100_000


def test_crossings_both_directions():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([-1.0, 1.0, 0.5, -1.5])
    assert np.allclose(measure.crossings(t, v), [0.5, 2.25])
    assert np.allclose(measure.crossings(t, v, level=0.75), [0.875, 1.0 + 0.25 / 0.5])


# Phase interpolator

def delays_from(steps, first=120.0, period=1000.0):
    steps = np.asarray(steps, dtype=float)
    assert steps.sum() == pytest.approx(period)
    return first + np.r_[0.0, np.cumsum(steps[:-1])]


@pytest.mark.parametrize("big", [0, 13, 31])
def test_pi_one_large_step(big):
    steps = np.full(32, 31.25)
    steps[big] = 55.0
    steps[(big + 16) % 32] = 7.5
    delays = delays_from(steps)
    assert np.allclose(measure.pi_steps(delays), steps)
    assert measure.pi_step_figures(delays) == pytest.approx((55.0, 7.5))


@pytest.mark.parametrize("order", [1, -1])
def test_pi_largest_and_smallest_both_orders(order):
    steps = np.full(32, 31.25)
    steps[[2, 29][::order]] = [48.0, 14.5]
    max_step, min_step = measure.pi_step_figures(delays_from(steps), 1000.0)
    assert (max_step, min_step) == pytest.approx((48.0, 14.5))


def test_pi_non_monotonic_step():
    steps = np.full(32, 31.25)
    steps[10], steps[11] = -6.0, 68.5
    assert measure.pi_step_figures(delays_from(steps)) == pytest.approx((68.5, -6.0))


def test_pi_delays_taken_modulo_period():
    steps = np.full(32, 31.25)
    steps[20] = 45.0
    steps[4] = 17.5
    delays = delays_from(steps, first=900.0)
    assert np.allclose(measure.pi_steps(np.mod(delays, 1000.0)), steps)
    assert np.allclose(measure.pi_steps(delays - 3000.0), steps)


def test_pi_other_period():
    steps = np.full(32, 62.5)
    steps[7] = 90.0
    steps[8] = 35.0
    delays = delays_from(steps, period=2000.0)
    assert measure.pi_step_figures(delays, period_ps=2000.0) == pytest.approx((90.0, 35.0))


def test_pi_stuck_interpolator():
    max_step, min_step = measure.pi_step_figures(np.full(32, 250.0))
    assert max_step > 400 and min_step == pytest.approx(0.0)


@pytest.mark.parametrize("delays", [
    np.arange(31) * 31.25,
    np.arange(33) * 31.25,
    np.r_[np.arange(31) * 31.25, np.nan],
    np.r_[np.arange(31) * 31.25, np.inf],
    [],
    ["a"] * 32,
    np.zeros((2, 16)),
])
def test_pi_garbled(delays):
    with pytest.raises(ValueError):
        measure.pi_steps(delays)


# CTLE

def ctle_table(boosts, dc_drop=1.0):
    """Gains linear in log frequency: code k has DC gain -k * dc_drop and rises by boost[k] at 1 GHz."""
    freq = np.array([1e6, 1e7, 1e8, 3e9, 1e10])
    octave = np.log10(freq / 1e6)
    gains = np.array([-k * dc_drop + b * octave / 3.0 for k, b in enumerate(boosts)])
    return freq, gains


def test_ctle_known_boost():
    boosts = [1.0, 2.0, 3.5, 4.0, 5.2, 6.1, 7.0]
    freq, gains = ctle_table(boosts)
    boost, span, min_step = measure.ctle_boost(freq, gains)
    assert np.allclose(boost, boosts)
    assert span == pytest.approx(6.0)
    assert min_step == pytest.approx(0.5)


def test_ctle_boost_between_points_in_log_frequency():
    freq = np.array([1e6, 1e8, 1e10])
    gains = np.array([[0.0, 2.0, 4.0], [-2.0, 2.0, 6.0]])
    boost, span, min_step = measure.ctle_boost(freq, gains, f_boost_hz=1e9)
    assert np.allclose(boost, [3.0, 6.0])
    assert span == pytest.approx(3.0) and min_step == pytest.approx(3.0)


@pytest.mark.parametrize("order", [1, -1])
def test_ctle_smallest_step_both_orders(order):
    steps = [0.4, 1.0, 1.0, 1.0, 1.0, 1.5][::order]
    boosts = np.r_[0.0, np.cumsum(steps)]
    _, span, min_step = measure.ctle_boost(*ctle_table(boosts))
    assert span == pytest.approx(5.9)
    assert min_step == pytest.approx(0.4)


def test_ctle_non_monotonic():
    boosts = [1.0, 2.0, 1.8, 3.0, 4.0, 5.0, 6.5]
    _, span, min_step = measure.ctle_boost(*ctle_table(boosts))
    assert span == pytest.approx(5.5)
    assert min_step == pytest.approx(-0.2)


def test_ctle_falling_with_code():
    boosts = [6.0, 5.0, 4.5, 3.0, 2.0, 1.0, 0.5]
    _, span, min_step = measure.ctle_boost(*ctle_table(boosts, dc_drop=-1.0))
    assert span == pytest.approx(-5.5)
    assert min_step == pytest.approx(0.5)


def test_ctle_garbled():
    freq, gains = ctle_table([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        measure.ctle_boost(freq, gains, f_boost_hz=2e10)
    with pytest.raises(ValueError):
        measure.ctle_boost(freq, gains, f_boost_hz=5e5)
    with pytest.raises(ValueError):
        measure.ctle_boost(freq, gains[:1])
    with pytest.raises(ValueError):
        measure.ctle_boost(freq, gains[0])
    with pytest.raises(ValueError):
        measure.ctle_boost(freq[:-1], gains)
    with pytest.raises(ValueError):
        measure.ctle_boost(freq[::-1], gains)
    bad = gains.copy()
    bad[1, 2] = np.nan
    with pytest.raises(ValueError):
        measure.ctle_boost(freq, bad)


# Supply energy

def test_energy_constant_current():
    t = np.sort(np.r_[0.0, np.random.default_rng(5).uniform(0, 100e-9, 500), 100e-9])
    current = np.full(t.size, 20e-3)
    energy = measure.energy_pj_per_bit(t, current, 1.2, 10e-9, 90e-9)
    assert energy == pytest.approx(12.0, rel=1e-9)
    assert measure.energy_pj_per_bit(t, current, 1.2, 10e-9, 90e-9, bit_rate=1e9) == pytest.approx(24.0)


def test_energy_window_on_ramp():
    t = np.r_[0.0, 3e-9, 4e-9, 9e-9, 10e-9]
    current = 10e-3 + 20e-3 * t / 10e-9
    assert measure.energy_pj_per_bit(t, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(12.0)
    assert measure.energy_pj_per_bit(t, current, 1.2, 0.0, 5e-9) == pytest.approx(9.0)
    assert measure.energy_pj_per_bit(t, current, 1.2, 5e-9, 10e-9) == pytest.approx(15.0)


def test_energy_unequal_intervals():
    t = np.array([0.0, 1e-9, 1.1e-9, 10e-9])
    current = np.array([0.0, 0.0, 50e-3, 50e-3])
    expected = 1.2 * (0.05 * 0.1e-9 / 2 + 0.05 * 8.9e-9) / 10e-9 / 2e9 * 1e12
    assert measure.energy_pj_per_bit(t, current, 1.2, 0.0, 10e-9) == pytest.approx(expected)


def test_energy_garbled():
    t = np.linspace(0, 10e-9, 101)
    current = np.full(t.size, 20e-3)
    with pytest.raises(ValueError, match="sign"):
        measure.energy_pj_per_bit(t, -current, 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, 1e-9, 11e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, 1.2, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current[:-1], 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, np.r_[current[:-1], np.nan], 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError):
        measure.energy_pj_per_bit(t, current, -1.2, 0.0, 10e-9)


# Digital outputs

def cmos(bits, period, edge=20e-12, vdd=1.2, step=1e-12):
    times, values = [0.0], [bits[0] * vdd]
    for k in range(1, len(bits)):
        times += [k * period - edge / 2, k * period + edge / 2]
        values += [bits[k - 1] * vdd, bits[k] * vdd]
    times.append(len(bits) * period)
    values.append(bits[-1] * vdd)
    t = np.arange(0.0, len(bits) * period + step / 2, step)
    return t, np.interp(t, times, values)


def test_sample_bits_at_centres():
    bits = prbs7(30)
    t, v = cmos(bits, 1e-9)
    read = measure.sample_bits(t, v, (np.arange(30) + 0.5) * 1e-9, threshold=0.6)
    assert read.dtype == np.uint8 and np.array_equal(read, bits)


def test_sample_bits_either_side_of_an_edge():
    t, v = cmos([0, 1, 0], 1e-9)
    assert list(measure.sample_bits(t, v, [0.985e-9, 1.004e-9, 1.015e-9], 0.6)) == [0, 1, 1]
    assert list(measure.sample_bits(t, v, [1.985e-9, 1.996e-9, 2.004e-9], 0.6)) == [1, 1, 0]


def test_sample_bits_garbled():
    t, v = cmos([0, 1, 0], 1e-9)
    with pytest.raises(ValueError):
        measure.sample_bits(t, v, [4e-9])
    with pytest.raises(ValueError):
        measure.sample_bits(t, v, [])
    with pytest.raises(ValueError):
        measure.sample_bits(t[::-1], v, [1e-9])
    with pytest.raises(ValueError):
        measure.sample_bits(t, v[:-1], [1e-9])


def test_rising_edges_of_a_clock():
    bits = [0, 1] * 5
    t, v = cmos(bits, 0.5e-9, edge=50e-12)
    edges = measure.rising_edges(t, v, 0.6)
    assert np.allclose(edges, 0.5e-9 + np.arange(5) * 1e-9, atol=0.5e-12)
    low = measure.rising_edges(t, v, 0.3)
    assert np.allclose(low - edges, -12.5e-12, atol=0.5e-12)


def test_rising_edges_hysteresis():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    v = np.array([0.0, 1.0, 0.45, 1.0, 0.0, 1.0, 1.0])
    assert np.allclose(measure.rising_edges(t, v, 0.5), [0.5, 2 + 0.05 / 0.55, 4.5])
    assert np.allclose(measure.rising_edges(t, v, 0.5, hysteresis=0.1), [0.5, 4.5])


def test_rising_edges_garbled():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError):
        measure.rising_edges(t, np.ones(11), 0.5)
    with pytest.raises(ValueError):
        measure.rising_edges(t, np.linspace(1, 0, 11), 0.5)
    with pytest.raises(ValueError):
        measure.rising_edges(t[::-1], np.linspace(0, 1, 11), 0.5)
    with pytest.raises(ValueError):
        measure.rising_edges(t, np.linspace(0, 1, 10), 0.5)


def test_mean_current_known_answer():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, 4e-3, 1e-3)
    assert measure.mean_current_ma(t, current, 5.0) == pytest.approx(1.0, rel=1e-3)
    assert measure.mean_current_ma(t, current, 0.0) == pytest.approx(2.5, rel=1e-2)


def test_mean_current_without_samples_fails():
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(ValueError):
        measure.mean_current_ma(t, np.ones_like(t), 20.0)


def test_upper_bandwidth_of_a_single_pole():
    freq = np.logspace(6, 10, 401)
    gain = 20 * np.log10(np.abs(1 / (1 + 1j * freq / 2e9)))
    assert measure.upper_bandwidth_hz(freq, gain) == pytest.approx(2e9, rel=0.01)


def test_upper_bandwidth_measured_from_the_peak():
    freq = np.logspace(6, 10, 401)
    response = (1 + 1j * freq / 3e8) / ((1 + 1j * freq / 1.2e9) * (1 + 1j * freq / 4e9))
    gain = 20 * np.log10(np.abs(response))
    found = measure.upper_bandwidth_hz(freq, gain)
    assert np.interp(np.log(found), np.log(freq), gain) == pytest.approx(gain.max() - 3.0, abs=0.05)
    assert 4e9 < found < 1e10


def test_upper_bandwidth_beyond_the_sweep_fails():
    freq = np.logspace(6, 9, 31)
    with pytest.raises(ValueError, match="stays within"):
        measure.upper_bandwidth_hz(freq, np.zeros(31))
    with pytest.raises(ValueError):
        measure.upper_bandwidth_hz(freq, np.zeros(30))


def test_circular_mean_across_the_wrap():
    assert measure.circular_mean([990.0, 20.0], 1000.0) == pytest.approx(5.0)
    assert measure.circular_mean([20.0, 990.0], 1000.0) == pytest.approx(5.0)
    assert measure.circular_mean([0.2, 0.4], 1.0) == pytest.approx(0.3)
    assert measure.circular_mean([-0.1], 1.0) == pytest.approx(0.9)


def test_circular_mean_refuses_bad_input():
    with pytest.raises(ValueError):
        measure.circular_mean([], 1.0)
    with pytest.raises(ValueError):
        measure.circular_mean([0.1], 0.0)
    with pytest.raises(ValueError):
        measure.circular_mean([np.nan], 1.0)
