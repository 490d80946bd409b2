"""Measurements on simulated waveforms and bit streams.

The benches hand these functions plain numpy arrays read from ngspice output: bit
streams to align and compare with a PRBS, differential waveforms to fold into an eye,
interpolator delay tables, CTLE gain tables and supply currents. Every function checks
its input and raises ValueError on anything it cannot measure, so that a broken run
never yields a figure.
"""

import numpy as np
from scipy import signal

EYE_MIN_UI = 8
EYE_POINTS_PER_UI = 64
PI_CODES = 32
ALIGN_MIN_BITS = 8
ALIGN_MAX_ERROR_RATE = 0.25


# Input checks

def _bits(values, name):
    array = np.asarray(values)
    if array.ndim != 1 or array.size == 0:
        raise ValueError(f"{name} must be a non-empty 1-D bit array")
    if array.dtype == bool:
        return array.astype(np.int8)
    if not np.issubdtype(array.dtype, np.number):
        raise ValueError(f"{name} holds non-numeric values")
    if not np.all((array == 0) | (array == 1)):
        raise ValueError(f"{name} holds values other than 0 and 1")
    return array.astype(np.int8)


def _floats(values, name, ndim=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric") from err
    if array.ndim != ndim:
        raise ValueError(f"{name} must have {ndim} dimension(s), not {array.ndim}")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds NaN or infinite values")
    return array


def _scalar(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} must be a number, not {value!r}") from err
    if not np.isfinite(number):
        raise ValueError(f"{name} must be finite")
    return number


def _waveform(t, v):
    t = _floats(t, "time")
    v = _floats(v, "waveform")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points and waveform {v.size}")
    if t.size < 2:
        raise ValueError("waveform needs at least two points")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not strictly increasing")
    return t, v


# Bit alignment

def _is_full_period(sent):
    length = sent.size
    ones = int(sent.sum())
    whole = length >= 3 and (length + 1) & length == 0
    return whole and ones in ((length + 1) // 2, (length - 1) // 2)


def _alignment(received, sent, periodic):
    received = _bits(received, "received")
    sent = _bits(sent, "sent")
    if periodic is None:
        periodic = _is_full_period(sent)
    r = 2.0 * received - 1.0
    s = 2.0 * sent - 1.0

    # Agreement minus disagreement at every offset
    if periodic:
        period = sent.size
        folded = np.bincount(np.arange(r.size) % period, weights=r, minlength=period)
        score = np.fft.ifft(np.conj(np.fft.fft(folded)) * np.fft.fft(s)).real
        offsets = np.arange(period)
        bits = received.size
    elif received.size <= sent.size:
        score = signal.correlate(s, r, mode="valid")
        offsets = np.arange(score.size)
        bits = received.size
    else:
        score = signal.correlate(r, s, mode="valid")
        offsets = -np.arange(score.size)
        bits = sent.size
    score = np.rint(score).astype(np.int64)

    if bits < ALIGN_MIN_BITS:
        raise ValueError(f"only {bits} bits overlap, too few to align")
    best = int(np.argmax(np.abs(score)))
    inverted = bool(score[best] < 0)
    errors = (bits - abs(int(score[best]))) // 2
    if errors > ALIGN_MAX_ERROR_RATE * bits:
        raise ValueError(
            f"no alignment: {errors} errors in {bits} bits at the best offset, "
            f"more than {ALIGN_MAX_ERROR_RATE:.0%}")
    return int(offsets[best]), inverted, errors, bits


def align_bits(received, sent, periodic=None):
    """Return (shift, inverted) such that received[i] matches sent[i + shift].

    SENT is taken as periodic (shift modulo its length) when it is one whole period
    of a maximal-length sequence, or when PERIODIC is true. Otherwise the shorter
    stream must lie wholly inside the longer one, and a negative shift means that
    sent starts -shift bits into received.
    """
    shift, inverted, _, _ = _alignment(received, sent, periodic)
    return shift, inverted


def count_errors(received, sent, periodic=None):
    """Return (errors, bits) at the align_bits match, counting an inverted stream after inverting it back."""
    _, _, errors, bits = _alignment(received, sent, periodic)
    return errors, bits


# Eye

def _window(t, ui, t_start, t_stop):
    ui = _scalar(ui, "ui")
    if ui <= 0:
        raise ValueError("ui must be positive")
    t_start = _scalar(t_start, "t_start")
    t_stop = t[-1] if t_stop is None else _scalar(t_stop, "t_stop")
    if t_start < t[0] or t_stop > t[-1]:
        raise ValueError(f"eye window {t_start:g} to {t_stop:g} lies outside the waveform")
    count = int(np.floor((t_stop - t_start) / ui * (1 + 1e-12)))
    if count < EYE_MIN_UI:
        raise ValueError(f"eye window holds {max(count, 0)} UI, fewer than {EYE_MIN_UI}")
    return ui, t_start, t_stop, count


def crossings(t, v, level=0.0):
    """Times at which V crosses LEVEL in either direction, by linear interpolation."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    high = v > level
    index = np.flatnonzero(high[1:] != high[:-1])
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) * (t[index + 1] - t[index]) / (v1 - v0)


def fold_eye(t, v, ui, t_start, t_stop=None, points=EYE_POINTS_PER_UI):
    """Return (phase, traces): V on a uniform grid of POINTS a UI, one row per whole UI."""
    t, v = _waveform(t, v)
    ui, t_start, t_stop, count = _window(t, ui, t_start, t_stop)
    phase = np.arange(points) / points
    grid = t_start + (np.arange(count)[:, None] + phase[None, :]) * ui
    return phase, np.interp(grid, t, v)


def _aligned_sent(decided, sent):
    """The run of SENT, no inversion, that agrees with the DECIDED bits at most places."""
    if sent.size < decided.size:
        raise ValueError(f"{sent.size} bits sent, fewer than the {decided.size} UI of the eye window")
    score = signal.correlate(2.0 * sent - 1.0, 2.0 * decided - 1.0, mode="valid")
    shift = int(np.argmax(np.rint(score)))
    return sent[shift:shift + decided.size]


def _inner_height(samples, bits):
    ones = samples[bits == 1]
    zeros = samples[bits == 0]
    if ones.size == 0 or zeros.size == 0:
        raise ValueError("eye centre sees one level only")
    return float(ones.min() - zeros.max())


def _centre_samples(t, v, ui, t_start, count, centre):
    """V at the phase CENTRE of each of COUNT whole UI from T_START."""
    return np.interp(t_start + (np.arange(count) + centre) * ui, t, v)


def eye_opening(t, v, ui, t_start, t_stop=None, *, sent):
    """Return (height_v, width_ui, centre_phase_ui) of the eye folded from t_start.

    Each UI is sorted by its bit in SENT, the bits in the order sent, matched to the window at
    the whole-bit shift where most agree (never inverted). The eye is the widest crossing-free
    arc on which every UI lies on the side of its sent bit. Where no arc does, a bit was received
    wrong: the width is 0 and the height, taken at the widest arc, is zero or negative.
    """
    t, v = _waveform(t, v)
    ui, t_start, t_stop, count = _window(t, ui, t_start, t_stop)
    sent = _bits(sent, "sent")

    # Crossing-free arcs of the phase circle, widest first
    times = crossings(t, v)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size == 0:
        raise ValueError("waveform never crosses zero inside the eye window")
    phases = np.sort(np.mod((times - t_start) / ui, 1.0))
    gaps = np.diff(np.append(phases, phases[0] + 1.0))
    order = np.argsort(-gaps, kind="stable")

    # First arc whose every UI agrees with its sent bit
    widest = None
    for index in order:
        centre = float(np.mod(phases[index] + gaps[index] / 2, 1.0))
        samples = _centre_samples(t, v, ui, t_start, count, centre)
        decided = (samples > 0).astype(np.int8)
        bits = _aligned_sent(decided, sent)
        if widest is None:
            widest = (samples, bits, centre)
        if np.array_equal(decided, bits):
            return _inner_height(samples, bits), float(gaps[index]), centre
    samples, bits, centre = widest
    return min(_inner_height(samples, bits), 0.0), 0.0, centre


def rms_difference(t, v, t_other, v_other, ui, t_start, t_stop, centre):
    """Rms of V less V_OTHER at the phase CENTRE of every whole UI of the window."""
    t, v = _waveform(t, v)
    t_other, v_other = _waveform(t_other, v_other)
    ui, t_start, t_stop, count = _window(t, ui, t_start, t_stop)
    centre = _scalar(centre, "centre")
    if not 0 <= centre < 1:
        raise ValueError(f"centre phase {centre:g} lies outside 0 to 1 UI")
    instants = t_start + (np.arange(count) + centre) * ui
    if instants[0] < t_other[0] or instants[-1] > t_other[-1]:
        raise ValueError("the second waveform does not cover the eye window")
    difference = np.interp(instants, t, v) - np.interp(instants, t_other, v_other)
    return float(np.sqrt(np.mean(difference ** 2)))


# Phase interpolator

def pi_steps(delays_ps, period_ps=1000.0):
    """Return the 32 code steps in ps, the last one from code 31 round to code 0."""
    delays = _floats(delays_ps, "delays")
    if delays.size != PI_CODES:
        raise ValueError(f"expected {PI_CODES} delays, got {delays.size}")
    period = _scalar(period_ps, "period")
    if period <= 0:
        raise ValueError("period must be positive")

    # Unwrap each code to within half a period of its nominal delay
    nominal = delays[0] + np.arange(PI_CODES) * period / PI_CODES
    unwrapped = delays - period * np.round((delays - nominal) / period)
    return np.diff(np.append(unwrapped, unwrapped[0] + period))


def pi_step_figures(delays_ps, period_ps=1000.0):
    """Return (max_step, min_step) in ps over the 32 steps including the wrap."""
    steps = pi_steps(delays_ps, period_ps)
    return float(steps.max()), float(steps.min())


# CTLE

def ctle_boost(freq_hz, gains_db, f_boost_hz=1e9):
    """Return (boost_db per code, span_db, min_step_db) from gains shaped (codes, freqs)."""
    freq = _floats(freq_hz, "frequency")
    gains = _floats(gains_db, "gains", ndim=2)
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if gains.shape[1] != freq.size:
        raise ValueError(f"gains have {gains.shape[1]} frequencies, the axis has {freq.size}")
    if gains.shape[0] < 2:
        raise ValueError("need at least two codes")
    f_boost = _scalar(f_boost_hz, "f_boost")
    if not freq[0] < f_boost <= freq[-1]:
        raise ValueError(f"{f_boost:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")

    at_boost = np.array([np.interp(np.log(f_boost), np.log(freq), row) for row in gains])
    boost = at_boost - gains[:, 0]
    span = float(boost[-1] - boost[0])
    direction = -1.0 if span < 0 else 1.0
    return boost, span, float(np.min(np.diff(boost) * direction))


def circular_mean(values, period):
    """Mean of VALUES on a circle of PERIOD, in [0, period)."""
    values = _floats(values, "values")
    period = _scalar(period, "period")
    if period <= 0:
        raise ValueError("period must be positive")
    if values.size == 0:
        raise ValueError("no values to average")
    angle = 2 * np.pi * values / period
    return float(np.angle(np.mean(np.exp(1j * angle))) * period / (2 * np.pi) % period)


def upper_bandwidth_hz(freq_hz, gain_db, drop_db=3.0):
    """Highest frequency at which GAIN_DB still lies within DROP_DB of its peak, by log interpolation."""
    freq = _floats(freq_hz, "frequency")
    gain = _floats(gain_db, "gain")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and strictly increasing")
    if gain.size != freq.size:
        raise ValueError(f"the gain has {gain.size} points, the axis has {freq.size}")
    level = gain.max() - drop_db
    above = np.nonzero(gain >= level)[0]
    last = above[-1]
    if last == freq.size - 1:
        raise ValueError(f"the gain stays within {drop_db:g} dB of its peak up to {freq[-1]:g} Hz")
    fraction = (gain[last] - level) / (gain[last] - gain[last + 1])
    return float(np.exp(np.log(freq[last]) + fraction * (np.log(freq[last + 1]) - np.log(freq[last]))))


# Supply energy

def window_mean(t, values, t0, t1):
    """Time average of VALUES from T0 to T1 by the trapezoid rule, the ends interpolated."""
    t, values = _waveform(t, values)
    t0 = _scalar(t0, "t0")
    t1 = _scalar(t1, "t1")
    if not t[0] <= t0 < t1 <= t[-1]:
        raise ValueError(f"window {t0:g} to {t1:g} does not lie inside {t[0]:g} to {t[-1]:g}")
    inside = (t > t0) & (t < t1)
    grid = np.concatenate(([t0], t[inside], [t1]))
    samples = np.interp(grid, t, values)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (t1 - t0))


def energy_pj_per_bit(t, supply_current_a, vdd, t0, t1, bit_rate=2e9):
    """Return the mean supply energy a bit in pJ; the current is positive when drawn."""
    t, current = _waveform(t, supply_current_a)
    vdd = _scalar(vdd, "vdd")
    bit_rate = _scalar(bit_rate, "bit_rate")
    if vdd <= 0 or bit_rate <= 0:
        raise ValueError("vdd and bit_rate must be positive")

    mean = window_mean(t, current, t0, t1)
    if mean < 0:
        raise ValueError(f"mean supply current {mean:.3g} A is negative, its sign looks swapped")
    return vdd * mean / bit_rate * 1e12


# Digital outputs

def sample_bits(t, v, t_samples, threshold=0.0):
    """Return 0/1 for V above THRESHOLD at each sample time, by linear interpolation."""
    t, v = _waveform(t, v)
    times = _floats(t_samples, "sample times")
    threshold = _scalar(threshold, "threshold")
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("sample times lie outside the waveform")
    return (np.interp(times, t, v) > threshold).astype(np.uint8)


def rising_edges(t, v, level, hysteresis=0.0):
    """Return the times at which V rises through LEVEL, after first falling below LEVEL - HYSTERESIS."""
    t, v = _waveform(t, v)
    level = _scalar(level, "level")
    hysteresis = _scalar(hysteresis, "hysteresis")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")

    # Last decided state at every sample, +1 high and -1 low
    state = np.where(v >= level, 1, np.where(v < level - hysteresis, -1, 0))
    decided = np.flatnonzero(state)
    if decided.size < 2:
        raise ValueError(f"waveform never rises through {level:g}")
    held = state[decided]
    index = decided[1:][(held[:-1] < 0) & (held[1:] > 0)]
    if index.size == 0:
        raise ValueError(f"waveform never rises through {level:g}")
    v0, v1 = v[index - 1], v[index]
    return t[index - 1] + (level - v0) * (t[index] - t[index - 1]) / (v1 - v0)


def mean_current_ma(t, current, start_ns):
    """Time average of CURRENT from START_NS to the end, in mA."""
    keep = t >= start_ns * 1e-9
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"fewer than two samples after {start_ns} ns")
    return float(np.trapezoid(current[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * 1e3)
