"""Voltage and timing budgets of the lane at one set of codes."""

import numpy as np

from wolim import channel, measure, stimulus
from wolim.model import CTLE_CODES, frontend, pulse

Q_1E12 = 7.03
RJ_PS = 3.0
# the specification's limit on the trimmed offset, since the model holds no mismatch
RESIDUAL_OFFSET_MV = 5.0
UI_PS = stimulus.UI * 1e12


def q_factor(eye_mv, noise_mv):
    """Q of an eye of EYE_MV peak to peak with NOISE_MV rms on each level."""
    return eye_mv / (2.0 * noise_mv)


def sensitivity_pins_mv(params, code, fb):
    """Slicer sensitivity referred to the pins by the small-signal gain of CTLE and LA."""
    gain = frontend.ctle_dc_gain(params, code) * frontend.la_dc_gain(params, fb)
    return params["slicer_sensitivity_mv"] / gain


def inner_eye_pins(params, code, pattern="prbs7", sections=channel.SECTIONS):
    """Inner eye of the linear signal at the LA input referred to the pins, at CTLE code CODE.

    The peak-distortion height less twice the pattern's baseline wander, in mV, with the phase and
    convergence of the peak distortion. It needs only the transfers of pads and CTLE.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code < CTLE_CODES:
        raise ValueError(f"CTLE code {code!r} is not a whole number from 0 to {CTLE_CODES - 1}")
    time, volts = pulse.pulse_response(params, code, sections=sections, pins=True)
    height, phase, convergence = pulse.inner_eye(time, volts)
    wander = pulse.wander_v(params, code, pattern, sections, pins=True)
    return {
        "inner_eye_mv": (height - 2 * wander) * 1e3,
        "phase_ui": phase,
        "convergence": convergence,
        "wander_mv": wander * 1e3,
    }


def voltage_budget(params, code, fb=1, pattern="prbs7", noise_mv=frontend.NOISE_PINS_MV,
                   residual_offset_mv=RESIDUAL_OFFSET_MV, sections=channel.SECTIONS):
    """Linear eye at the LA input referred to the pins against what 1e-12 needs, all in mV.

    The inner eye is that of inner_eye_pins. The noise is white pin noise through the CTLE
    (frontend.noise_pins_mv).
    """
    eye = inner_eye_pins(params, code, pattern, sections)
    noise = frontend.noise_pins_mv(params, code, noise_mv=noise_mv)
    sensitivity = sensitivity_pins_mv(params, code, fb)
    needed = 2 * Q_1E12 * noise + 2 * residual_offset_mv + sensitivity
    return {
        **eye,
        "noise_mv": noise,
        "q": q_factor(eye["inner_eye_mv"], noise),
        "residual_offset_mv": residual_offset_mv,
        "sensitivity_mv": sensitivity,
        "needed_mv": needed,
        "margin_mv": eye["inner_eye_mv"] - needed,
    }


def timing_budget(params, width_ui, peak_phase_error_ps, rj_ps=RJ_PS):
    """Eye width at the LA output against the timing losses at the slicers, all in ps."""
    largest_step, _ = measure.pi_step_figures(params["pi_delay_ps"])
    terms = {
        "random_jitter_ps": 2 * Q_1E12 * rj_ps,
        "cdr_peak_phase_error_ps": peak_phase_error_ps,
        "pi_largest_step_ps": largest_step,
        "duty_error_ps": params["pi_duty_error_ps"],
        "skew_ps": params["pi_skew_ps"],
        "aperture_ps": params["slicer_aperture_ps"],
    }
    width = width_ui * UI_PS
    return {"eye_width_ps": width, **terms, "margin_ps": width - sum(terms.values())}
