"""Pulse response of the chain, peak-distortion and statistical eyes, and the LA output waveform."""

import numpy as np
from scipy import signal, special

from wolim import channel, measure, prbs, stimulus
from wolim.model import frontend

UI = stimulus.UI
AMPLITUDE_V = stimulus.SOURCE_SWING / 2
POINTS_PER_UI = 64
DT = UI / POINTS_PER_UI
WINDOW_UI = 2048
SPAN_UI = 256
CHECK_SPAN_UI = 512
PRE_UI = 16
EYE_PHASES = 128
EXACT_CURSORS = 20
HISTOGRAM_BINS = 4000
LANE_WORDS = 17
LONG_RUN_BITS = 2 * 32767


def coupling_tau_s(sections=channel.SECTIONS):
    """Time constant of the coupling capacitor against both 50 ohm ports and the lines' DC resistance."""
    resistance = 2 * channel.Z_PORT + sum(s.r0 * s.length for s in sections)
    return channel.COUPLING_F * resistance


# Chain

def chain(params, code, fb=None, sections=channel.SECTIONS):
    """Far end (volts at a matched load) to the LA input, or to the limiter input given FB.

    The channel has no coupling capacitor here. The pads were measured with it, but only from
    1 MHz up, and below that their lowest point is held, so the chain passes DC.
    """
    def transfer(freq):
        value = channel.s21(freq, sections, coupling=0) * frontend.pads(params, freq)
        value = value * frontend.ctle(params, code, freq)
        if fb is not None:
            value = value * frontend.la_shape(params, fb, freq)
        return value
    return transfer


def pulse_of(transfer):
    """(time, volts) of one bit of +AMPLITUDE_V sent at time 0 through TRANSFER."""
    # launch on a whole sample so that rolling it back to time 0 is exact
    shift = int(np.ceil(channel.PULSE_DELAY_S / DT))
    time, response = channel.pulse_response(UI, DT, delay_s=shift * DT, window_s=WINDOW_UI * UI,
                                            transfer=transfer)
    return time, AMPLITUDE_V * np.roll(response, -shift)


def pulse_response(params, code, fb=None, sections=channel.SECTIONS, pins=False):
    """(time, volts) of one bit of +AMPLITUDE_V sent at time 0 through the chain.

    Volts are at the LA input scale (through the LA's normalised linear part when FB is given),
    or referred to the pins by the CTLE's DC gain when PINS is true.
    """
    time, volts = pulse_of(chain(params, code, fb, sections))
    if pins:
        volts = volts / frontend.ctle_dc_gain(params, code)
    return time, volts


def dc_gain(params, code, sections=channel.SECTIONS):
    return abs(chain(params, code, None, sections)(np.array([1e3]))[0])


# Cursors

def peak_time(time, volts):
    return float(time[int(np.argmax(volts))])


def cursors(time, volts, sample_s, span_ui=SPAN_UI, pre_ui=PRE_UI):
    """Cursors h[-pre..span] at SAMPLE_S + m UI, main cursor at index PRE_UI."""
    m = np.arange(-pre_ui, span_ui + 1)
    return np.interp(sample_s + m * UI, time, volts, left=0.0, right=0.0)


def eye_phases(time, volts, count=EYE_PHASES):
    """Sampling instants over one UI centred on the pulse peak."""
    return peak_time(time, volts) + (np.arange(count) / count - 0.5) * UI


def lane_phase(sample_s):
    """Phase in the lane deck's time, 0 to 1 UI, of a pulse-frame instant."""
    return np.mod(stimulus.LEAD_IN + np.asarray(sample_s), UI) / UI


# Peak distortion

def peak_distortion(time, volts, span_ui=SPAN_UI):
    """Worst-case eye height (peak to peak, volts of VOLTS) at each phase of eye_phases."""
    heights = []
    for sample in eye_phases(time, volts):
        h = cursors(time, volts, sample, span_ui)
        main = h[PRE_UI]
        heights.append(2 * (main - (np.sum(np.abs(h)) - abs(main))))
    return np.array(heights)


def inner_eye(time, volts, span_ui=SPAN_UI, check_span_ui=CHECK_SPAN_UI):
    """(height, phase_ui, convergence): the best peak-distortion height over phase, its lane phase, and
    how far the height moves from SPAN_UI to CHECK_SPAN_UI cursors as a share of the main cursor.

    A closed eye gives a negative height.
    """
    heights = peak_distortion(time, volts, span_ui)
    best = int(np.argmax(heights))
    sample = eye_phases(time, volts)[best]
    main = cursors(time, volts, sample, 0)[PRE_UI]
    longer = peak_distortion(time, volts, check_span_ui)[best]
    convergence = abs(heights[best] - longer) / 2 / max(abs(main), 1e-15)
    return float(heights[best]), float(lane_phase(sample)), float(convergence)


# Baseline wander

def pattern_bits(pattern, nbits=None):
    if pattern == "prbs7":
        return prbs.prbs7(nbits or stimulus.bits_for_words(LANE_WORDS), seed=stimulus.PRBS_SEED)
    if pattern == "prbs15":
        return prbs.prbs15(nbits or LONG_RUN_BITS, seed=stimulus.PRBS_SEED)
    raise ValueError(f"no baseline wander for pattern {pattern!r}")


def baseline_wander(bits, low_gain, tau_s, ui=UI):
    """Largest droop, in units of LOW_GAIN, that a first-order high pass of TAU_S gives BITS.

    The source starts at its mean level with the capacitor at its steady charge, so the droop is
    the running low-pass mean of the +-1 bits, scaled by the chain's low-frequency gain.
    """
    levels = 2.0 * np.asarray(bits, dtype=float) - 1.0
    decay = np.exp(-ui / tau_s)
    at_end = signal.lfilter([1 - decay], [1, -decay], levels)

    # sampled in the middle of each bit
    half = np.sqrt(decay)
    mean = half * np.concatenate(([0.0], at_end[:-1])) + (1 - half) * levels
    return float(low_gain * np.max(np.abs(mean)))


def wander_v(params, code, pattern="prbs7", sections=channel.SECTIONS, pins=False, nbits=None):
    """Baseline wander of PATTERN at the LA input (or the pins), volts, one side of the eye."""
    gain = AMPLITUDE_V * dc_gain(params, code, sections)
    if pins:
        gain = gain / frontend.ctle_dc_gain(params, code)
    return baseline_wander(pattern_bits(pattern, nbits), gain, coupling_tau_s(sections))


# Statistical eye

def _isi_histogram(others, bins):
    """Probability over a voltage grid of the sum of +-h for random bits, each h rounded to the grid."""
    total = np.sum(np.abs(others))
    step = max(total / (bins / 2), 1e-12)
    half = int(np.ceil(total / step)) + 1
    p = np.zeros(2 * half + 1)
    p[half] = 1.0
    for h in others:
        shift = int(round(abs(h) / step))
        if shift == 0:
            continue
        moved = np.zeros_like(p)
        moved[shift:] += 0.5 * p[:-shift]
        moved[:-shift] += 0.5 * p[shift:]
        p = moved
    grid = (np.arange(p.size) - half) * step
    return grid, p


def log10_ber_at(h, noise_v, offset_v=0.0, loss_v=0.0, exact=EXACT_CURSORS):
    """log10 BER of one slicer from cursors H (main at PRE_UI), random data, Gaussian noise.

    The EXACT largest other cursors are summed over every bit pattern. The rest and LOSS_V
    (baseline wander, half the slicer sensitivity) come off the main cursor as worst cases.
    The slicer's offset OFFSET_V moves the threshold, so ones and zeros see it with opposite signs.
    """
    if noise_v <= 0:
        raise ValueError("noise must be positive")
    main = h[PRE_UI]
    others = np.delete(h, PRE_UI)
    order = np.argsort(np.abs(others))[::-1]
    kept = others[order[:exact]]
    rest = np.sum(np.abs(others[order[exact:]]))
    grid, p = _isi_histogram(kept, HISTOGRAM_BINS)
    keep = p > 0
    level = main - rest - loss_v + grid[keep]
    ones = special.log_ndtr(-(level + offset_v) / noise_v)
    zeros = special.log_ndtr(-(level - offset_v) / noise_v)
    per_level = np.logaddexp(ones, zeros) - np.log(2)
    return float(special.logsumexp(per_level, b=p[keep]) / np.log(10))


def statistical_eye(time, volts, noise_v, offset_v=0.0, loss_v=0.0, span_ui=SPAN_UI, count=EYE_PHASES):
    """(phase_ui, log10_ber) over one UI centred on the pulse peak, phases in the lane deck's time.

    Assumes random data, Gaussian noise of NOISE_V rms at the decision, a fixed offset and no jitter.
    """
    samples = eye_phases(time, volts, count)
    bers = [log10_ber_at(cursors(time, volts, s, span_ui), noise_v, offset_v, loss_v) for s in samples]
    return lane_phase(samples), np.array(bers)


def with_jitter(phase_ui, log10_ber, rj_ui):
    """The statistical eye averaged over Gaussian clock jitter of RJ_UI rms, on the same phases.

    The phases wrap round the UI, which is right for an eye that is closed at its edges.
    """
    if rj_ui <= 0:
        return np.asarray(log10_ber, dtype=float)
    phase = np.asarray(phase_ui)
    step = np.median(np.diff(np.unwrap(phase * 2 * np.pi))) / (2 * np.pi)
    reach = int(np.ceil(6 * rj_ui / step))
    offsets = np.arange(-reach, reach + 1)
    weights = np.exp(-0.5 * (offsets * step / rj_ui) ** 2)
    weights /= weights.sum()
    logs = np.asarray(log10_ber) * np.log(10)
    index = (np.arange(logs.size)[:, None] + offsets[None, :]) % logs.size
    return special.logsumexp(logs[index], b=weights[None, :], axis=1) / np.log(10)


# LA output waveform in the lane deck's timing

def sent_waveform(params, code, bits, fb=None, sections=channel.SECTIONS):
    """(time, volts) of BITS sent as the lane deck sends them, through the linear chain.

    Volts are at the LA input, or after the LA's normalised linear part given FB: the pulse
    response convolved with the bits, from the deck's time 0 to 1 ns after the last bit.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise ValueError("bits must be a non-empty 1-D array of 0 and 1")
    stop = stimulus.LEAD_IN + bits.size * UI + 1e-9
    count = int(np.ceil(stop / DT)) + 1
    time = np.arange(count) * DT

    _, volts = pulse_response(params, code, fb, sections)
    first = int(round(stimulus.LEAD_IN / DT))
    impulses = np.zeros(count)
    impulses[first + POINTS_PER_UI * np.arange(bits.size)] = 2.0 * bits - 1.0
    return time, signal.fftconvolve(impulses, volts[:count])[:count]


def lane_waveform(params, code, fb, os=32, nbits=None, sections=channel.SECTIONS):
    """(time, LA output volts, bits) for the lane deck's PRBS7, source and timing.

    Wiener model: the LA's normalised linear part, the chain offset at OS, then the limiting curve.
    """
    bits = pattern_bits("prbs7", nbits)
    time, linear = sent_waveform(params, code, bits, fb, sections)
    offset = offset_la_input_v(params, code, fb, os)
    return time, frontend.limiter(params, fb, linear + offset), bits


def offset_la_input_v(params, code, fb, os=32):
    """Chain offset at OS in volts at the LA input, the slicer's own share taken out."""
    pins_mv = frontend.chain_offset_pins_mv(params, code) + params["os_pins_mv"][code][os]
    slicer_mv = params["slicer_offset_mv"] / frontend.la_dc_gain(params, fb)
    return (pins_mv * frontend.ctle_dc_gain(params, code) - slicer_mv) * 1e-3


def lane_eye(params, code, fb, os=32, nbits=None, sections=channel.SECTIONS):
    """(height_v, width_ui, centre_ui) of the model's LA output measured as the lane bench measures
    the transistors' (from SETTLE to the end of the sent bits). The centre is a phase after SETTLE."""
    time, volts, bits = lane_waveform(params, code, fb, os, nbits, sections)
    stop = stimulus.LEAD_IN + bits.size * UI
    return measure.eye_opening(time, volts, UI, stimulus.SETTLE, stop, sent=bits)


def clock_edge_s(params, data_code):
    """Rising crossing of clkd in the lane deck's time, modulo 1 ns."""
    edge = stimulus.CLOCK_EDGE_20_80 / 0.6
    return float(np.mod(edge / 2 + params["pi_delay_ps"][data_code] * 1e-12, stimulus.CLOCK_PERIOD))


def sampling_offset_ui(params, data_code, centre_ui):
    """The model's figure for lane.sampling_offset: clkd phase against the eye centre, UI, late positive."""
    phase = np.mod((clock_edge_s(params, data_code) - stimulus.SETTLE) / UI, 1.0)
    return float((phase - centre_ui + 0.5) % 1.0 - 0.5)


def nearest_data_code(params, centre_ui):
    """Data PI code whose clkd edge lies closest to the eye centre (a phase after SETTLE)."""
    offsets = [abs(sampling_offset_ui(params, c, centre_ui)) for c in range(32)]
    return int(np.argmin(offsets))
