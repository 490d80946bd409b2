"""Parameter set of a made-up lane with analytic blocks, for the model's tests."""

import numpy as np

FREQ = np.geomspace(1e6, 20e9, 121)
CTLE_ZERO_HZ = 0.3e9
CTLE_OUTPUT_POLE_HZ = 8e9
CTLE_HIGH_GAIN = 1.26
LA_LIMIT_V = 0.35
LA_DELAY_S = 50e-12
PADS_POLE_HZ = 8e9


def ctle_dc(code):
    return 10 ** ((2.0 - 1.5 * code) / 20)


def ctle_transfer(code, freq):
    s = 1j * freq
    pole = CTLE_ZERO_HZ * CTLE_HIGH_GAIN / ctle_dc(code)
    return ctle_dc(code) * (1 + s / CTLE_ZERO_HZ) / (1 + s / pole) / (1 + s / CTLE_OUTPUT_POLE_HZ)


def la_dc(fb):
    return 40.0 / (1 + 0.3 * fb)


def la_transfer(fb, freq):
    pole = 1.5e9 * (1 + 0.3 * fb) / 0.6436
    return la_dc(fb) * np.exp(-2j * np.pi * freq * LA_DELAY_S) / (1 + 1j * freq / pole) ** 2


def params(**changes):
    """A JSON-ready parameter set, with CHANGES replacing keys."""
    vin = np.linspace(-0.3, 0.3, 121)
    steps = [1.5 * ctle_dc(3) / ctle_dc(c) for c in range(7)]
    os_pins = [[(k - 32) * step for k in range(64)] for step in steps]
    pads = 1 / (1 + 1j * FREQ / PADS_POLE_HZ)
    ctle = np.array([ctle_transfer(c, FREQ) for c in range(7)])
    la = np.array([la_transfer(fb, FREQ) for fb in range(4)])
    result = {
        "format": 1, "corner": "tt", "vdd": 1.2, "temp": 27.0, "generator": "tests/model_synthetic.py",
        "freq_hz": FREQ.tolist(),
        "pads_re": pads.real.tolist(), "pads_im": pads.imag.tolist(),
        "ctle_re": ctle.real.tolist(), "ctle_im": ctle.imag.tolist(),
        "la_re": la.real.tolist(), "la_im": la.imag.tolist(),
        "la_dc_vin_v": vin.tolist(),
        "la_dc_vout_v": [(LA_LIMIT_V * np.tanh(la_dc(fb) * vin / LA_LIMIT_V)).tolist() for fb in range(4)],
        "offset_pins_mv": 1.0,
        "os_pins_mv": os_pins,
        "osdac_range_mv": [31.5 * step for step in steps],
        "osdac_step_mv": steps,
        "slicer_offset_mv": 2.0, "slicer_sensitivity_mv": 10.0, "slicer_aperture_ps": 10.0,
        "slicer_sample_delay_ps": 30.0,
        "pi_delay_ps": (400.0 + 31.25 * np.arange(32)).tolist(),
        "pi_edge_delay_ps": (405.0 + 31.25 * np.arange(32)).tolist(),
        "pi_duty_error_ps": 5.0, "pi_skew_ps": 4.0, "loop_delay_ns": 6.0,
    }
    result.update(changes)
    return result
