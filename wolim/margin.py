"""Margin-scan maps: the register bytes decoded, eye width and height, and the model's map at the scan's criterion."""

import numpy as np
from scipy import special

from wolim import lane, prbs
from wolim.model import budget, cdr, frontend, load_params, pulse
from wolim.model.words import WordSource

COLUMNS = 16
FIRST_OFFSET = -8
OFFSETS = np.arange(COLUMNS) + FIRST_OFFSET
UPDATE_BITS = 16
CODES = 32
OS_CODES = 64
HISTOGRAM_UPDATES = 4000


def map_bytes(rows, columns=COLUMNS):
    """Bytes that hold a map of ROWS x COLUMNS points, one bit a point."""
    return (rows * columns + 7) // 8


def decode(data, rows, columns=COLUMNS):
    """Pass map indexed [row, column] from the map bytes.

    The scan visits column by column and row by row within each, and point i of that order is
    bit i % 8 of byte i // 8.
    """
    if rows < 1 or columns < 1:
        raise ValueError("a map needs at least one row and one column")
    if data is None:
        raise ValueError("no map bytes")
    points = rows * columns
    values = list(data)
    if len(values) != map_bytes(rows, columns):
        raise ValueError(f"a map of {rows} x {columns} points takes {map_bytes(rows, columns)} bytes, not {len(values)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value <= 255:
            raise ValueError(f"map byte {value!r} is not a byte")
    bits = np.array([(values[i // 8] >> (i % 8)) & 1 for i in range(points)], dtype=bool)
    return bits.reshape(columns, rows).T


def width_codes(passes):
    """Eye width in PI codes: the passing phase offsets on the trimmed row.

    PASSES may hold pass chances instead of passes, which gives the expected width.
    """
    passes = np.asarray(passes, dtype=float)
    return float(np.sum(passes[passes.shape[0] // 2]))


def height_codes(passes, step):
    """Eye height in offset DAC codes: the passing rows at phase offset 0, STEP codes a row.

    PASSES may hold pass chances instead of passes, which gives the expected height.
    """
    if step <= 0:
        raise ValueError("the row step must be positive")
    passes = np.asarray(passes, dtype=float)
    return float(np.sum(passes[:, -FIRST_OFFSET])) * step


def row_codes(trim, rows, step):
    """Offset code of each row, centred on TRIM; codes outside the DAC come back as None."""
    codes = [trim + step * (row - rows // 2) for row in range(rows)]
    return [code if 0 <= code < OS_CODES else None for code in codes]


# Model

def code_histogram(params, ctle, fb, os, seed=1, updates=HISTOGRAM_UPDATES):
    """Share of updates at each data code of the model loop, locked at 0 ppm without SJ, as in the scan."""
    trace = cdr.simulate(params, ctle, fb, os=os, ppm=0.0, sj_uipp=0.0, updates=updates, seed=seed)
    counts = np.bincount(trace.codes[-updates:], minlength=CODES)
    return counts / counts.sum()


def sample_phases(params):
    """Data sampling phase in UI of every data code, [code, bit parity], in the word source's timing."""
    source = WordSource(params)
    delay = source.data_clock + params["slicer_sample_delay_ps"] * 1e-12
    return np.mod((delay[:, None] + np.array([0.0, source.duty_s])[None, :]) / lane.UI, 1.0)


def pattern_eye(params, ctle, fb, offset_mv, bits=None):
    """(phase_ui, log10_ber) of one data slicer over one UI, the statistical eye taken over the
    periodic pattern BITS (the lane's PRBS7 by default) in place of random data.

    Each bit of the period is taken with its own ISI from every cursor, so the eye holds exactly the
    patterns that the checker sees. The threshold is moved by OFFSET_MV at the pins, and the noise
    and RJ are those of the statistical eye and the word source (2 mV rms at the pins through the
    CTLE and the LA's linear part, 3 ps rms).
    """
    bits = prbs.prbs7(127, seed=lane.PRBS_SEED) if bits is None else np.asarray(bits)
    levels = 2.0 * bits - 1.0
    period = levels.size
    time, volts = pulse.pulse_response(params, ctle, fb, pins=True)
    noise_v = frontend.noise_pins_mv(params, ctle, fb) * 1e-3
    samples = pulse.eye_phases(time, volts)

    # row n holds the bits that cursors h[-PRE_UI] to h[SPAN_UI] weigh for bit n
    taps = np.arange(-pulse.PRE_UI, pulse.SPAN_UI + 1)
    windows = levels[(np.arange(period)[:, None] - taps[None, :]) % period]
    log10_ber = []
    for sample in samples:
        signal = windows @ pulse.cursors(time, volts, sample)
        logs = special.log_ndtr(-levels * (signal + offset_mv * 1e-3) / noise_v)
        log10_ber.append((special.logsumexp(logs) - np.log(period)) / np.log(10))
    phase = pulse.lane_phase(samples)
    return phase, pulse.with_jitter(phase, np.array(log10_ber), budget.RJ_PS * 1e-12 / lane.UI)


def pass_probability(params, ctle, fb, os_codes, histogram, burst_updates, offsets=OFFSETS, random_data=False):
    """Chance of a clean burst of BURST_UPDATES updates, [os code, phase offset], at each offset code
    and phase offset of the scan.

    The CDR votes are off during a burst, so the data code stays where the loop left it, and we
    average exp(-bits BER) over the loop's code HISTOGRAM, the BER being the mean of both bit
    parities. The BER comes from the statistical eye over the lane's PRBS7 (pattern_eye), or with
    RANDOM_DATA from the model's statistical eye (wolim.model.cdr.eye_curve), with the chain offset
    plus the DAC's shift at that code as the threshold offset. Codes given as None come back as 0.
    """
    if burst_updates <= 0:
        raise ValueError("the burst must hold at least one update")
    bits = burst_updates * UPDATE_BITS
    params = load_params(params)
    phases = sample_phases(params)
    weights = np.asarray(histogram, dtype=float)
    if weights.shape != (CODES,) or np.any(weights < 0) or not weights.sum() > 0:
        raise ValueError("the code histogram needs 32 non-negative shares")
    weights = weights / weights.sum()
    used = np.flatnonzero(weights)
    result = np.zeros((len(os_codes), len(offsets)))
    for row, code in enumerate(os_codes):
        if code is None:
            continue
        offset_mv = frontend.chain_offset_pins_mv(params, ctle) + params["os_pins_mv"][ctle][code]
        if random_data:
            phase, log10_ber = cdr.eye_curve(params, ctle, fb, residual_offset_mv=offset_mv)
        else:
            phase, log10_ber = pattern_eye(params, ctle, fb, offset_mv)
        order = np.argsort(phase)
        for column, shift in enumerate(offsets):
            at = np.interp(phases[(used + shift) % CODES], phase[order], log10_ber[order], period=1.0)
            ber = np.mean(10.0 ** at, axis=1)
            result[row, column] = float(np.sum(weights[used] * np.exp(-bits * ber)))
    return result


def model_passes(probability):
    """Points that the model expects to pass more often than not."""
    return np.asarray(probability, dtype=float) >= 0.5


def compare(params, scan, seed=1):
    """Scan and model figures of one scan result (wolim.logic.margin_scan).

    The model's width and height are the numbers of passing points that the scan can expect.
    Returns width_codes, height_codes, model_width_codes, model_height_codes, width_error_codes,
    random_data_width_codes (the model's expected width on random data), the pass map, the row
    codes, the loop's code histogram and the model's pass probability on the scan's rows.
    """
    geometry = scan["geometry"]
    rows, step, burst = geometry["rows"], geometry["os_step"], geometry["burst"]
    passes = decode(scan["map"], rows)
    codes = row_codes(scan["trim"], rows, step)
    histogram = code_histogram(params, scan["ctle"], scan["fb"], scan["trim"], seed=seed)
    model = pass_probability(params, scan["ctle"], scan["fb"], codes, histogram, burst)
    model_width = width_codes(model)
    random = pass_probability(params, scan["ctle"], scan["fb"], [codes[rows // 2]], histogram, burst,
                              random_data=True)
    width = width_codes(passes)
    return {
        "width_codes": width,
        "height_codes": height_codes(passes, step),
        "model_width_codes": model_width,
        "model_height_codes": height_codes(model, step),
        "random_data_width_codes": width_codes(random),
        "width_error_codes": abs(width - model_width),
        "passes": passes,
        "row_codes": codes,
        "model_pass_probability": model,
        "histogram": histogram,
    }
