"""Synthetic model parameters for the logic bench, shaped like one corner of block results."""

import json
import sys

import numpy as np

GENERATOR = "python3 tests/logic/synthetic_params.py tests/cases/params_synthetic.json"


def poles(freq, *corners):
    s = 1j * freq
    response = np.ones_like(s)
    for corner in corners:
        response = response / (1 + s / corner)
    return response


def ctle(freq, code):
    # boost at 1 GHz rises about 1.2 dB a code from 2 dB
    boost_db = 2.0 + 1.2 * code
    pole = 4e9
    target = 10 ** (boost_db / 20) * abs(1 + 1j * 1e9 / pole) ** 2
    zero = 1e9 / np.sqrt(target**2 - 1)
    gain = 1.4 * 10 ** (-boost_db / 20)
    return gain * (1 + 1j * freq / zero) * poles(freq, pole, pole)


def la(freq, fb):
    gain = 10 ** ((40 - 3 * fb) / 20)
    corner = 3.0e9 + 0.8e9 * fb
    return gain * poles(freq, corner, corner, corner)


def build():
    freq = np.logspace(6, np.log10(20e9), 121)
    pads = poles(freq, 8e9)
    ctle_rows = [ctle(freq, c) for c in range(7)]
    la_rows = [la(freq, fb) for fb in range(4)]
    vin = np.linspace(-0.3, 0.3, 121)
    vout = [(0.3 * np.tanh(abs(la_rows[fb][0]) * vin / 0.3)).tolist() for fb in range(4)]
    steps = [1.6 + 0.1 * c for c in range(7)]
    os_rows = [[step * (k - 32) for k in range(64)] for step in steps]
    pi = [120.0 + 31.25 * c for c in range(32)]
    return {
        "format": 1,
        "corner": "synthetic",
        "vdd": 1.2,
        "temp": 27.0,
        "generator": GENERATOR,
        "freq_hz": freq.tolist(),
        "pads_re": pads.real.tolist(),
        "pads_im": pads.imag.tolist(),
        "ctle_re": [row.real.tolist() for row in ctle_rows],
        "ctle_im": [row.imag.tolist() for row in ctle_rows],
        "la_re": [row.real.tolist() for row in la_rows],
        "la_im": [row.imag.tolist() for row in la_rows],
        "la_dc_vin_v": vin.tolist(),
        "la_dc_vout_v": vout,
        "offset_pins_mv": 1.5,
        "os_pins_mv": os_rows,
        "osdac_range_mv": [31.5 * step for step in steps],
        "osdac_step_mv": steps,
        "slicer_offset_mv": 0.0,
        "slicer_sensitivity_mv": 5.0,
        "slicer_aperture_ps": 10.0,
        "slicer_sample_delay_ps": 20.0,
        "pi_delay_ps": pi,
        "pi_edge_delay_ps": pi,
        "pi_duty_error_ps": 5.0,
        "pi_skew_ps": 3.0,
        "loop_delay_ns": 3.0,
    }


if __name__ == "__main__":
    with open(sys.argv[1], "w") as handle:
        json.dump(build(), handle, indent=1)
        handle.write("\n")
