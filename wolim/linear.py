"""Model against transistors on the linear signal at the LA input, referred to the pins."""

from wolim import lane, measure
from wolim.model import frontend, pulse


def figures(time, volts, model_time, model_volts, sent, pins_gain, start, stop):
    """Transistor and model eyes at the LA input, referred to the pins by PINS_GAIN, on the same sent bits.

    The rms difference is taken at the transistor eye's centre of every compared UI.
    """
    if not pins_gain > 0:
        raise ValueError(f"the CTLE's DC gain {pins_gain!r} is not positive")
    volts = volts / pins_gain
    model_volts = model_volts / pins_gain
    height, width, centre = measure.eye_opening(time, volts, lane.UI, start, stop, sent=sent)
    model_height, model_width, model_centre = measure.eye_opening(model_time, model_volts, lane.UI, start, stop,
                                                                  sent=sent)
    return {
        "linear_eye_mv": height * 1e3,
        "linear_eye_width_ui": width,
        "model_linear_eye_mv": model_height * 1e3,
        "model_linear_eye_width_ui": model_width,
        "linear_agreement_pct": lane.eye_agreement_pct(model_height, height),
        "linear_rms_diff_mv": measure.rms_difference(time, volts, model_time, model_volts, lane.UI, start, stop,
                                                     centre) * 1e3,
        "linear_centre_error_ui": lane.phase_difference(model_centre, centre),
        "linear_bits": int((stop - start) / lane.UI * (1 + 1e-12)),
    }


def print_figures(figures):
    print(f"linear_bits = {figures['linear_bits']}")
    print(f"linear_eye_mv = {figures['linear_eye_mv']:.2f}")
    print(f"model_linear_eye_mv = {figures['model_linear_eye_mv']:.2f}")
    print(f"linear_agreement_pct = {figures['linear_agreement_pct']:.1f}")
    print(f"linear_rms_diff_mv = {figures['linear_rms_diff_mv']:.2f}")
    print(f"linear_eye_width_ui = {figures['linear_eye_width_ui']:.3f}")
    print(f"model_linear_eye_width_ui = {figures['model_linear_eye_width_ui']:.3f}")
    print(f"linear_centre_error_ui = {figures['linear_centre_error_ui']:+.3f}")


def compare(params, code, time, volts, sent, start, stop):
    """figures for the transistors' LA input against the model's pulse response convolved with SENT.

    Both are referred to the pins by the CTLE's measured DC gain at CODE.
    """
    model_time, model_volts = pulse.sent_waveform(params, code, sent)
    gain = frontend.ctle_dc_gain(params, code)
    return figures(time, volts, model_time, model_volts, sent, gain, start, stop)
