"""The RTL's bang-bang CDR in integer arithmetic, run on the word source, and its BER estimate."""

from dataclasses import dataclass

import numpy as np
from scipy import special

from wolim import channel, measure, stimulus
from wolim.model import budget, frontend, load_params, pulse, words

KP_DEFAULT = 32
KI_DEFAULT = 2
RTL_CYCLES = 2
# The routed logic drives its latest interpolator pin (te[2]) 2.76 ns after clk_word at its port, at the
# slow Liberty corner with 5 % derate (flow bench). The pi deck's loop step starts at the pins, so we add
# this to every corner, which overstates it at tt and ff_cold.
LOGIC_PIN_NS = 2.76

UPDATE_NS = 8.0
UPDATE_BITS = 16
CODES = 32
FRACTION_BITS = 10
PHASE_MASK = (1 << 15) - 1
FREQ_LIMIT = (1 << 19) - 1
HALF_CODE = 1 << (FRACTION_BITS - 1)

# conditions of the cdr_ber row
SJ_UIPP = 0.4
SJ_HZ = 1e6
PPM = 200.0
SETTLE_UPDATES = 1000
UPDATES = 4000
JTOL_STEPS = 7
JTOL_HIGH_UIPP = 2.0
JTOL_UPDATES = 2000
TARGET_LOG10_BER = -12.0

# Fitted tails of the phase error. Beyond the 0.05 quantile the fit still sees the bounded swing of
# the SJ's residual, so it overstates the far tail. Fits beyond the 0.001 quantile of runs of 8.2
# million bits lay 5 to 17 decades lower, but a fit that deep needs such runs at every point, and
# beyond 0.01 a run of 16000 updates still moved by 1.4 decades when doubled (ff_cold, 3 MHz). So we
# keep the 0.05 quantile, which errs on the safe side (note on the convergence of the CDR's BER
# estimate).
TAIL_QUANTILE = 0.05
TAIL_LEAST_SAMPLES = 64
TAIL_REACH_SIGMAS = 40.0
TAIL_POINTS = 2001


# Loop filter, bit for bit

class Loop:
    """Phase accumulator (5 code bits, 10 fraction bits) and frequency register (2^-16 code/update)."""

    def __init__(self, kp=KP_DEFAULT, ki=KI_DEFAULT, code=0, freq=0):
        self.kp = int(kp)
        self.ki = int(ki)
        self.phase = (int(code) << FRACTION_BITS) & PHASE_MASK
        self.freq = int(freq)

    def update(self, vote, offset=0):
        # the phase step takes the frequency register before this update's vote reaches it
        step = vote * (self.kp << 2) + (self.freq >> 6)
        if offset == 0:
            self.freq = min(max(self.freq + vote * self.ki, -FREQ_LIMIT), FREQ_LIMIT)
        self.phase = (self.phase + step) & PHASE_MASK

    @property
    def code(self):
        return ((self.phase + HALF_CODE) >> FRACTION_BITS) % CODES


def vote(data, edge, previous_data, previous_edge):
    """sign(early - late) over the 16 transitions that end in this update's bits.

    The first pair is the previous update's last bit and edge sample against this update's bit 0.
    An edge sample equal to the bit before the transition means an early clock (raise the code).
    """
    before = np.concatenate(([previous_data], data[:-1]))
    after = data
    sample = np.concatenate(([previous_edge], edge[:-1]))
    moved = before != after
    early = int(np.count_nonzero(moved & (sample == before)))
    late = int(np.count_nonzero(moved & (sample == after)))
    return (early > late) - (early < late)


def total_delay_ns(params, cycles=RTL_CYCLES):
    """From a PI code step to the code step its votes cause: the RTL's CYCLES, the logic's clock to
    interpolator pin delay and the measured path."""
    return cycles * UPDATE_NS + LOGIC_PIN_NS + params["loop_delay_ns"]


def steady_freq(ppm):
    """Frequency register value that cancels PPM of sampling-clock offset."""
    codes_per_update = ppm * 1e-6 * UPDATE_BITS * stimulus.UI / stimulus.CLOCK_PERIOD * CODES
    return -int(round(codes_per_update * (1 << 16)))


# Loop simulation

@dataclass
class Trace:
    codes: np.ndarray          # code after each update
    phase_codes: np.ndarray    # accumulator in codes after each update
    sample_ui: np.ndarray      # data sampling instant modulo the UI, each bit after SETTLE, no RJ
    votes: np.ndarray
    delay_ns: float


def simulate(params, ctle, fb, *, os=32, kp=KP_DEFAULT, ki=KI_DEFAULT, cycles=RTL_CYCLES, ppm=PPM, sj_uipp=SJ_UIPP,
             sj_hz=SJ_HZ, rj_ps=budget.RJ_PS, noise_mv=frontend.NOISE_PINS_MV, updates=UPDATES,
             settle=SETTLE_UPDATES, seed=1, loss_db=None, start_code=0, start_freq=None, vote_sign=1):
    """Run the loop for SETTLE + UPDATES updates on a PRBS7 word source.

    Votes come from sampled decisions (noise, RJ, SJ and ppm drawn with SEED). The votes of an
    update act on the PI a total loop delay after the update's last data sample, so the bits
    sampled later use the new code and earlier ones the old. The frequency register starts at
    START_FREQ, or by default at the value that cancels PPM, as it stands after acquisition.
    VOTE_SIGN = -1 inverts every vote.
    """
    params = load_params(params)
    source = words.WordSource(params, loss_db=loss_db, ppm=ppm, sj_uipp=sj_uipp, sj_hz=sj_hz,
                              rj_ps=rj_ps, noise_mv=noise_mv, seed=seed)
    freq = steady_freq(ppm) if start_freq is None else start_freq
    loop = Loop(kp, ki, start_code, freq)
    delay_ns = total_delay_ns(params, cycles)
    delay_bits = delay_ns * 1e-9 / stimulus.UI

    total = settle + updates
    codes = np.empty(total, dtype=np.int64)
    phase = np.empty(total)
    votes = np.empty(total, dtype=np.int64)
    samples = []
    previous_data = previous_edge = 0
    offset_in_window = np.arange(UPDATE_BITS)
    for n in range(total):
        # codes in effect at each bit of this window
        bit = n * UPDATE_BITS + offset_in_window
        acting = np.floor((bit - (UPDATE_BITS - 1) - delay_bits) / UPDATE_BITS).astype(np.int64)
        data_codes = np.where(acting >= 0, codes[np.maximum(acting, 0)], start_code)
        edge_codes = (data_codes + 8) % CODES

        data, edge, times = source.next_bits(ctle, fb, os, 0, data_codes, edge_codes)
        votes[n] = vote_sign * vote(data, edge, previous_data, previous_edge)
        previous_data, previous_edge = data[-1], edge[-1]
        loop.update(int(votes[n]))
        codes[n] = loop.code
        phase[n] = loop.phase / (1 << FRACTION_BITS)
        if n >= settle:
            samples.append(times)

    sample_ui = np.mod(np.concatenate(samples) / stimulus.UI, 1.0)
    return Trace(codes, phase, sample_ui, votes, delay_ns)


def tracking_error_ui(sample_ui):
    """Sampling phase against its circular mean, UI, in -0.5 .. 0.5."""
    return (sample_ui - measure.circular_mean(sample_ui, 1.0) + 0.5) % 1.0 - 0.5


# BER estimate

def eye_curve(params, ctle, fb, *, noise_mv=frontend.NOISE_PINS_MV, rj_ps=budget.RJ_PS,
              residual_offset_mv=budget.RESIDUAL_OFFSET_MV, loss_db=None):
    """(phase_ui, log10_ber) of the statistical eye at the slicers, pin referred, with RJ.

    Assumes random data, white pin noise of NOISE_MV through CTLE and the LA's linear part, a
    residual offset of RESIDUAL_OFFSET_MV, the PRBS7 baseline wander, half the slicer sensitivity
    off the eye and Gaussian clock jitter of RJ_PS rms.
    """
    sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
    time, volts = pulse.pulse_response(params, ctle, fb, sections, pins=True)
    noise = frontend.noise_pins_mv(params, ctle, fb, noise_mv=noise_mv) * 1e-3
    wander = pulse.wander_v(params, ctle, "prbs7", sections, pins=True)
    loss = wander + budget.sensitivity_pins_mv(params, ctle, fb) / 2 * 1e-3
    phase, log10_ber = pulse.statistical_eye(time, volts, noise, residual_offset_mv * 1e-3, loss)
    return phase, pulse.with_jitter(phase, log10_ber, rj_ps * 1e-12 / stimulus.UI)


def combined_log10_ber(sample_ui, phase_ui, log10_ber):
    """log10 of the statistical eye's BER averaged over the loop's sampling phases."""
    order = np.argsort(phase_ui)
    at_samples = np.interp(sample_ui, phase_ui[order], log10_ber[order], period=1.0)
    return float(special.logsumexp(at_samples * np.log(10)) / np.log(10) - np.log10(at_samples.size))


@dataclass
class Tail:
    side: int        # -1 early, +1 late
    start: float     # phase error where the tail begins, UI
    share: float     # share of the instants beyond start
    mean: float      # fitted Gaussian, UI
    sigma: float


def tail_fits(error_ui, quantile=TAIL_QUANTILE, least=TAIL_LEAST_SAMPLES):
    """Early and late tails of the phase error ERROR_UI beyond QUANTILE, each fitted on the Q scale.

    The instants beyond the quantile, sorted, are plotted against the normal quantile of their
    rank, (i + 1/2) / N, and a straight line fitted there gives each tail a Gaussian of its own
    mean and sigma. A tail whose instants all sit at one phase, as a locked loop with no jitter
    on one code has it, fits a sigma of 0 and is kept as it stands.
    """
    error = np.asarray(error_ui, dtype=float)
    if error.ndim != 1 or not np.all(np.isfinite(error)):
        raise ValueError("phase errors must be a finite list of numbers")
    if not 0 < quantile < 0.5:
        raise ValueError(f"tail quantile {quantile!r} must lie between 0 and 0.5")
    count = error.size
    beyond = int(np.floor(quantile * count))
    if beyond < least:
        raise ValueError(f"{count} sampling instants leave {beyond} in each tail, fewer than {least} to fit")

    ordered = np.sort(error)
    rank = np.arange(count)
    tails = []
    for side, chosen, start in ((-1, slice(0, beyond), (ordered[beyond - 1] + ordered[beyond]) / 2),
                                (+1, slice(count - beyond, count),
                                 (ordered[count - beyond - 1] + ordered[count - beyond]) / 2)):
        q = special.ndtri((rank[chosen] + 0.5) / count)
        sigma, mean = np.polyfit(q, ordered[chosen], 1)
        tails.append(Tail(side, float(start), beyond / count, float(mean), float(sigma) if sigma > 1e-9 else 0.0))
    return tails


def fitted_log10_ber(sample_ui, phase_ui, log10_ber, quantile=TAIL_QUANTILE, least=TAIL_LEAST_SAMPLES):
    """log10 of the statistical eye's BER over the loop's sampling phases, with fitted tails.

    The phase error's body, from QUANTILE to 1 - QUANTILE, is the histogram of the instants. Beyond
    it each tail is the Gaussian of tail_fits, scaled to carry the share of instants it stands
    for, and the eye is integrated over it out to half a UI from the mean. The Gaussian's share
    beyond half a UI is taken at the eye's edge.
    """
    sample = np.asarray(sample_ui, dtype=float)
    centre = measure.circular_mean(sample, 1.0)
    error = (sample - centre + 0.5) % 1.0 - 0.5
    tails = tail_fits(error, quantile, least)
    order = np.argsort(phase_ui)
    phase, curve = np.asarray(phase_ui)[order], np.asarray(log10_ber)[order]

    def eye(offset):
        return np.interp(centre + np.clip(offset, -0.5, 0.5), phase, curve, period=1.0)

    # body
    ordered = np.sort(error)
    beyond = int(round(tails[0].share * ordered.size))
    terms = [eye(ordered[beyond:ordered.size - beyond]) - np.log10(ordered.size)]

    # tails
    for tail in tails:
        if tail.sigma == 0.0:
            kept = ordered[:beyond] if tail.side < 0 else ordered[ordered.size - beyond:]
            terms.append(eye(kept) - np.log10(ordered.size))
            continue
        mass = special.log_ndtr(tail.side * (tail.mean - tail.start) / tail.sigma)
        span = (0.5 - tail.side * tail.start) / tail.sigma
        reach = np.linspace(0.0, min(span, TAIL_REACH_SIGMAS), TAIL_POINTS)
        offset = tail.start + tail.side * reach * tail.sigma
        z = tail.side * (offset - tail.mean) / tail.sigma
        weight = np.full(reach.size, reach[1] - reach[0])
        weight[[0, -1]] /= 2
        density = -0.5 * z ** 2 - 0.5 * np.log(2 * np.pi) + np.log(weight)
        terms.append(eye(offset) + (density - mass) / np.log(10) + np.log10(tail.share))
        if span > TAIL_REACH_SIGMAS:
            continue
        outside = special.log_ndtr(-z[-1])
        terms.append(eye(np.array([tail.side * 0.5])) + (outside - mass) / np.log(10) + np.log10(tail.share))
    every = np.concatenate(terms)
    return float(special.logsumexp(every * np.log(10)) / np.log(10))


def estimate(params, ctle, fb, *, curve=None, doubled=False, **conditions):
    """CDR estimate at codes (CTLE, FB) under CONDITIONS (those of simulate).

    Returns cdr_log10_ber (the loop's sampling phases over the statistical eye of eye_curve, with
    the tails fitted by fitted_log10_ber), histogram_log10_ber (the same without the fit),
    peak_phase_error_ps (largest distance of a sampling instant from their mean, RJ excluded),
    mean_sample_ui and total_delay_ns. With DOUBLED the loop runs twice the updates, and
    cdr_log10_ber_2x and bits_2x come from the whole run while the other figures come from its
    first half, which is the run without DOUBLED.
    """
    params = load_params(params)
    if curve is None:
        curve = eye_curve(params, ctle, fb, noise_mv=conditions.get("noise_mv", frontend.NOISE_PINS_MV),
                          rj_ps=conditions.get("rj_ps", budget.RJ_PS), loss_db=conditions.get("loss_db"))
    updates = conditions.pop("updates", UPDATES)
    trace = simulate(params, ctle, fb, updates=2 * updates if doubled else updates, **conditions)
    whole = trace.sample_ui
    sample_ui = whole[:updates * UPDATE_BITS]
    error = tracking_error_ui(sample_ui)
    result = {
        "cdr_log10_ber": fitted_log10_ber(sample_ui, *curve),
        "histogram_log10_ber": combined_log10_ber(sample_ui, *curve),
        "peak_phase_error_ps": float(np.max(np.abs(error)) * stimulus.UI * 1e12),
        "mean_sample_ui": measure.circular_mean(sample_ui, 1.0),
        "total_delay_ns": trace.delay_ns,
        "bits": int(sample_ui.size),
        "tail_samples": tail_samples(sample_ui, *curve),
    }
    if doubled:
        result["cdr_log10_ber_2x"] = fitted_log10_ber(whole, *curve)
        result["bits_2x"] = int(whole.size)
    return result


def tail_samples(sample_ui, phase_ui, log10_ber, share=0.9):
    """Fewest sampling instants whose BER on the statistical eye carries SHARE of their sum.

    The histogram's own average rests on these few instants, so a small count means that the
    histogram alone is too short to say how often the loop strays that far.
    """
    order = np.argsort(phase_ui)
    at_samples = np.interp(sample_ui, phase_ui[order], log10_ber[order], period=1.0)
    weights = np.sort(10.0 ** (at_samples - at_samples.max()))[::-1]
    return int(np.searchsorted(np.cumsum(weights), share * weights.sum()) + 1)


def tolerance_uipp(params, ctle, fb, *, sj_hz=SJ_HZ, steps=JTOL_STEPS, high=JTOL_HIGH_UIPP, ceiling=None,
                   updates=JTOL_UPDATES, target=TARGET_LOG10_BER, curve=None, **conditions):
    """Largest SJ at SJ_HZ, UIpp, whose CDR estimate stays at or below TARGET.

    While HIGH passes and stays below CEILING (HIGH when not given) the bracket doubles, then STEPS
    of bisection narrow it. The other conditions are those of estimate (200 ppm, 3 ps RJ, 2 mV noise).
    """
    params = load_params(params)
    if curve is None:
        curve = eye_curve(params, ctle, fb, noise_mv=conditions.get("noise_mv", frontend.NOISE_PINS_MV),
                          rj_ps=conditions.get("rj_ps", budget.RJ_PS), loss_db=conditions.get("loss_db"))
    conditions = {**conditions, "sj_hz": sj_hz, "updates": updates}
    ceiling = high if ceiling is None else ceiling

    def passes(amplitude):
        result = estimate(params, ctle, fb, curve=curve, sj_uipp=amplitude, **conditions)
        return result["cdr_log10_ber"] <= target

    low = 0.0
    if not passes(low):
        return 0.0

    # bracket
    while passes(high):
        if high >= ceiling:
            return high
        low, high = high, min(2 * high, ceiling)

    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            low = middle
        else:
            high = middle
    return low


def jtol_1mhz_uipp(params, ctle, fb, **conditions):
    """Largest 1 MHz SJ, UIpp, whose CDR estimate stays at or below 1e-12, by seven steps of bisection
    between 0 and 2 UIpp (tolerance_uipp)."""
    return tolerance_uipp(params, ctle, fb, **{**conditions, "sj_hz": SJ_HZ})
