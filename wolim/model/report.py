"""Model figures of one corner, as the model bench prints them."""

import sys

import numpy as np

from wolim import channel, handoff
from wolim.model import budget, cdr, frontend, load_params, pulse

CHOICE_FB = 1


def eye_width_ui(phase_ui, log10_ber, target=cdr.TARGET_LOG10_BER):
    """Share of the UI on which the statistical eye stays at or below TARGET."""
    return float(np.mean(np.asarray(log10_ber) <= target))


def choose_codes(params, loss_db=None):
    """(ctle, fb): the CTLE code with the largest voltage margin at fb 1, then the feedback code
    whose statistical eye is widest at 1e-12 with that CTLE code."""
    params = load_params(params)
    sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
    margins = [budget.voltage_budget(params, code, CHOICE_FB, sections=sections)["margin_mv"] for code in range(7)]
    ctle = int(np.argmax(margins))
    widths = [eye_width_ui(*cdr.eye_curve(params, ctle, fb, loss_db=loss_db)) for fb in range(4)]
    return ctle, int(np.argmax(widths))


def figures(params, ctle=None, fb=None, seed=1, loss_db=None):
    """Every model figure of the corner at (CTLE, FB), chosen by choose_codes when not given.

    A closed LA-output eye has no width or centre, and a loop that drifts has no hand-off code;
    both come back as None with the reason, so that the other figures still print.
    """
    params = load_params(params)
    sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
    if ctle is None or fb is None:
        ctle, fb = choose_codes(params, loss_db)
    voltage = budget.voltage_budget(params, ctle, fb, sections=sections)
    curve = cdr.eye_curve(params, ctle, fb, loss_db=loss_db)
    estimate = cdr.estimate(params, ctle, fb, curve=curve, seed=seed, loss_db=loss_db)
    jtol = cdr.jtol_1mhz_uipp(params, ctle, fb, seed=seed, loss_db=loss_db)
    notes = []

    try:
        height, width, centre = pulse.lane_eye(params, ctle, fb, sections=sections)
    except ValueError as error:
        notes.append(f"LA output eye not measured: {error}")
        height, width, centre = None, 0.0, None

    handed = None
    lock = cdr.simulate(params, ctle, fb, ppm=0.0, sj_uipp=0.0, updates=handoff.WINDOW, seed=seed,
                        loss_db=loss_db)
    try:
        handed = handoff.hand_off(lock.phase_codes, params["pi_delay_ps"]).code
    except (handoff.HandOffError, ValueError) as error:
        notes.append(f"no hand-off code: {error}")

    return {
        "ctle": ctle,
        "fb": fb,
        "voltage": voltage,
        "timing": budget.timing_budget(params, width, estimate["peak_phase_error_ps"]),
        "cdr": estimate,
        "jtol_1mhz_uipp": jtol,
        "statistical_eye_width_ui": eye_width_ui(*curve),
        "la_eye": {"height_mv": None if height is None else height * 1e3, "width_ui": width, "centre_ui": centre},
        "handoff_code": handed,
        "sample_offset_ui": None if handed is None or centre is None else
        pulse.sampling_offset_ui(params, handed, centre),
        "noise_pins_mv": [frontend.noise_pins_mv(params, code) for code in range(7)],
        "noise_slicer_pins_mv": [frontend.noise_pins_mv(params, code, fb) for code in range(7)],
        "notes": notes,
        "seed": seed,
        "loss_db": loss_db,
    }


def lines(params, result):
    """Printable lines: comments naming the assumptions, then "name = value" figures."""
    params = load_params(params)
    voltage, timing, estimate = result["voltage"], result["timing"], result["cdr"]
    text = [
        f"# model estimate, {params['corner']}, params from: {params['generator']}, channel "
        + ("nominal" if result["loss_db"] is None else f"scaled to {result['loss_db']:g} dB at 1 GHz"),
        f"# assumed: {frontend.NOISE_PINS_MV} mV rms white pin noise over 0 to {frontend.NOISE_BAND_HZ / 1e9:g} GHz "
        f"through each code's transfer, {budget.RJ_PS} ps rms RJ, {cdr.SJ_UIPP} UIpp SJ at {cdr.SJ_HZ / 1e6:g} MHz, "
        f"{cdr.PPM:g} ppm, residual offset {budget.RESIDUAL_OFFSET_MV} mV, random data, PRBS7 baseline wander",
        f"# CDR: kp {cdr.KP_DEFAULT}, ki {cdr.KI_DEFAULT}, loop delay {cdr.RTL_CYCLES} x {cdr.UPDATE_NS:g} ns "
        f"+ {cdr.LOGIC_PIN_NS:g} ns logic to pins + {params['loop_delay_ns']:.2f} ns measured, {estimate['bits']} bits simulated (seed {result['seed']}), "
        f"the BER is the statistical eye averaged over the loop's sampling phases",
        f"ctle = {result['ctle']}",
        f"fb = {result['fb']}",
        f"cdr_log10_ber = {estimate['cdr_log10_ber']:.2f}",
        f"peak_phase_error_ps = {estimate['peak_phase_error_ps']:.1f}",
        f"total_loop_delay_ns = {estimate['total_delay_ns']:.2f}",
        f"jtol_1mhz_uipp = {result['jtol_1mhz_uipp']:.3f}",
        f"inner_eye_pins_mv = {voltage['inner_eye_mv']:.2f}",
        f"q_pins = {voltage['q']:.2f}",
        f"noise_pins_mv = {voltage['noise_mv']:.3f}",
        f"voltage_needed_mv = {voltage['needed_mv']:.2f}",
        f"voltage_margin_mv = {voltage['margin_mv']:.2f}",
        f"baseline_wander_pins_mv = {voltage['wander_mv']:.4f}",
        f"peak_distortion_convergence_pct = {voltage['convergence'] * 100:.3f}",
        f"statistical_eye_width_ui = {result['statistical_eye_width_ui']:.3f}",
        f"timing_margin_ps = {timing['margin_ps']:.1f}",
    ]
    if params["la_limit_delay_ps"] is None:
        text.append("# LA delay in limiting: not in the params, so the LA output keeps its small-signal timing")
    else:
        text.append(f"# LA delay in limiting: {params['la_limit_delay_ps'][result['fb']]:.1f} ps added at fb {result['fb']}")
    text += [f"# {note}" for note in result["notes"]]
    eye = result["la_eye"]
    if eye["height_mv"] is not None:
        text.append(f"la_eye_height_mv = {eye['height_mv']:.1f}")
        text.append(f"la_eye_centre_ui = {eye['centre_ui']:.3f}")
    text.append(f"la_eye_width_ui = {eye['width_ui']:.3f}")
    if result["handoff_code"] is not None:
        text.append(f"handoff_code = {result['handoff_code']}")
    if result["sample_offset_ui"] is not None:
        text.append(f"sample_offset_ui = {result['sample_offset_ui']:.3f}")
    for code in range(7):
        text.append(f"noise_pins_mv_c{code} = {result['noise_pins_mv'][code]:.3f}")
    for code in range(7):
        text.append(f"osdac_range_mv_c{code} = {params['osdac_range_mv'][code]:.2f}")
        text.append(f"osdac_step_mv_c{code} = {params['osdac_step_mv'][code]:.3f}")
    return text



def main(argv):
    for path in argv:
        params = load_params(path)
        print("\n".join(lines(params, figures(params))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except ValueError as error:
        print(f"model report failed: {error}", file=sys.stderr)
        sys.exit(1)
