"""Measured transfers of pads, CTLE and limiting amplifier, and the input noise they pass."""

import numpy as np

from wolim.model import CTLE_CODES, FB_CODES

NOISE_PINS_MV = 2.0
NOISE_BAND_HZ = 10e9
NOISE_POINTS = 4001


def interpolate(freq_hz, re, im, grid_hz):
    """Complex transfer measured at FREQ_HZ, evaluated on GRID_HZ.

    Magnitude is interpolated in log-log and the unwrapped phase linearly in frequency, so a
    pure delay stays exact. Below the lowest measured point the lowest magnitude is held with
    zero phase. Above the highest point the magnitude falls as 1/f with the last phase held,
    which stands for the pole every block has up there.
    """
    freq = np.asarray(freq_hz, dtype=float)
    value = np.asarray(re, dtype=float) + 1j * np.asarray(im, dtype=float)
    grid = np.asarray(grid_hz, dtype=float)
    magnitude = np.log(np.abs(value))
    phase = np.unwrap(np.angle(value))

    inside = np.clip(grid, freq[0], freq[-1])
    log_grid = np.log(np.maximum(inside, freq[0]))
    result_magnitude = np.interp(log_grid, np.log(freq), magnitude)
    result_phase = np.interp(inside, freq, phase)

    below = grid < freq[0]
    result_phase = np.where(below, 0.0, result_phase)
    above = grid > freq[-1]
    result_magnitude = np.where(above, magnitude[-1] - np.log(np.maximum(grid, freq[-1]) / freq[-1]),
                                result_magnitude)
    return np.exp(result_magnitude + 1j * result_phase)


def linear_params(freq_hz, pads, ctle, la):
    """Parameters holding only the measured transfers, enough for the linear chain and its pulse.

    PADS is one complex transfer on FREQ_HZ, CTLE one a CTLE code and LA one a feedback code.
    """
    freq = np.asarray(freq_hz, dtype=float)
    if freq.ndim != 1 or freq.size < 2 or not np.all(np.isfinite(freq)) or freq[0] <= 0 \
            or np.any(np.diff(freq) <= 0):
        raise ValueError("transfers: frequencies must be positive and strictly increasing")
    params = {"freq_hz": freq}
    for key, value, rows in (("pads", pads, None), ("ctle", ctle, CTLE_CODES), ("la", la, FB_CODES)):
        array = np.asarray(value, dtype=complex)
        shape = (freq.size,) if rows is None else (rows, freq.size)
        if array.shape != shape:
            raise ValueError(f"transfers: {key} has shape {array.shape}, expected {shape}")
        if not np.all(np.isfinite(array)) or np.any(array == 0):
            raise ValueError(f"transfers: {key} holds a zero or non-finite value")
        params[f"{key}_re"] = array.real
        params[f"{key}_im"] = array.imag
    return params


def pads(params, freq_hz):
    return interpolate(params["freq_hz"], params["pads_re"], params["pads_im"], freq_hz)


def ctle(params, code, freq_hz):
    """Pins to LA input at CTLE code CODE."""
    return interpolate(params["freq_hz"], params["ctle_re"][code], params["ctle_im"][code], freq_hz)


def la(params, fb, freq_hz):
    """LA input to LA output, small signal, at feedback code FB."""
    return interpolate(params["freq_hz"], params["la_re"][fb], params["la_im"][fb], freq_hz)


def ctle_dc_gain(params, code):
    return float(np.hypot(params["ctle_re"][code][0], params["ctle_im"][code][0]))


def la_dc_gain(params, fb):
    return float(np.hypot(params["la_re"][fb][0], params["la_im"][fb][0]))


def la_shape(params, fb, freq_hz):
    """LA transfer normalised to unit gain at the lowest measured frequency, for the Wiener model.

    A limiting LA is slower than its small-signal phase says, so the extra delay that the block
    simulations measured in limiting (la_limit_delay_ps, when present) is added as a pure delay.
    """
    shape = la(params, fb, freq_hz) / la_dc_gain(params, fb)
    if params.get("la_limit_delay_ps") is not None:
        shape = shape * np.exp(-2j * np.pi * np.asarray(freq_hz) * params["la_limit_delay_ps"][fb] * 1e-12)
    return shape


def limiter(params, fb, vin_v):
    """Static limiting curve of the LA at feedback code FB, held at its ends past the measured span."""
    return np.interp(vin_v, params["la_dc_vin_v"], params["la_dc_vout_v"][fb])


# Input noise

def noise_density(noise_mv=NOISE_PINS_MV, band_hz=NOISE_BAND_HZ):
    """White differential density at the pins, V^2/Hz, that gives NOISE_MV rms from 0 to BAND_HZ."""
    return (noise_mv * 1e-3) ** 2 / band_hz


def white_noise_rms(transfer, noise_mv=NOISE_PINS_MV, band_hz=NOISE_BAND_HZ):
    """Rms in V of band-limited white pin noise after TRANSFER, a function of frequency in Hz."""
    freq = np.linspace(0.0, band_hz, NOISE_POINTS)
    power = np.abs(transfer(freq)) ** 2
    return float(np.sqrt(noise_density(noise_mv, band_hz) * np.trapezoid(power, freq)))


def noise_pins_mv(params, code, fb=None, noise_mv=NOISE_PINS_MV, band_hz=NOISE_BAND_HZ):
    """Input noise at the LA input (or, given FB, at the limiter after the LA's linear part), in mV,
    referred back to the pins by the CTLE's DC gain.

    The noise is NOISE_MV rms of white differential noise at the pins, flat from 0 to BAND_HZ.
    """
    if fb is None:
        def transfer(freq):
            return ctle(params, code, freq)
    else:
        def transfer(freq):
            return ctle(params, code, freq) * la_shape(params, fb, freq)
    return white_noise_rms(transfer, noise_mv, band_hz) / ctle_dc_gain(params, code) * 1e3


# Offset

OFFSET_CTLE_CODE = 3


def chain_offset_pins_mv(params, code):
    """Systematic chain offset at os code 32, referred to the pins at CTLE code CODE.

    It was measured at code 3. We take it to arise after the CTLE, so it is scaled by the DC gains.
    """
    return params["offset_pins_mv"] * ctle_dc_gain(params, OFFSET_CTLE_CODE) / ctle_dc_gain(params, code)
