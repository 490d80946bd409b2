"""Model figures of one corner, as the model bench prints them."""

import json
import pathlib
import sys

import numpy as np

from wolim import channel, handoff
from wolim.model import budget, cdr, frontend, jtol, load_params, pulse


def eye_width_ui(phase_ui, log10_ber, target=cdr.TARGET_LOG10_BER):
    """Share of the UI on which the statistical eye stays at or below TARGET."""
    return float(np.mean(np.asarray(log10_ber) <= target))


def checked_codes(codes):
    """CTLE, feedback, offset and data PI codes from CODES, each a whole number in its range."""
    ranges = {**handoff.CODE_COUNTS, "pi": handoff.PI_CODES}
    chosen = {}
    for name, count in ranges.items():
        value = codes.get(name) if isinstance(codes, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < count:
            raise ValueError(f"{name} code {value!r} is not a whole number from 0 to {count - 1}")
        chosen[name] = int(value)
    return chosen


def figures(params, codes, seed=1, loss_db=None, row_conditions=None):
    """Every model figure of the corner at CODES (ctle, fb, os and pi, as the logic's bring-up found them).

    A closed LA-output eye has no width or centre; it comes back as None with the reason, so that
    the other figures still print. ROW_CONDITIONS go to the jitter tolerance row (jtol.row).
    """
    params = load_params(params)
    codes = checked_codes(codes)
    ctle, fb, os = codes["ctle"], codes["fb"], codes["os"]
    sections = channel.SECTIONS if loss_db is None else channel.scaled_to_loss(loss_db)
    voltage = budget.voltage_budget(params, ctle, fb, sections=sections)
    curve = cdr.eye_curve(params, ctle, fb, loss_db=loss_db)
    estimate = cdr.estimate(params, ctle, fb, os=os, curve=curve, seed=seed, loss_db=loss_db)
    tolerance = cdr.jtol_1mhz_uipp(params, ctle, fb, os=os, curve=curve, seed=seed, loss_db=loss_db)
    row = jtol.row(params, codes, loss_db=loss_db, **(row_conditions or {}))
    notes = []

    try:
        height, width, centre = pulse.lane_eye(params, ctle, fb, sections=sections)
    except ValueError as error:
        notes.append(f"LA output eye not measured: {error}")
        height, width, centre = None, 0.0, None

    return {
        "codes": codes,
        "voltage": voltage,
        "timing": budget.timing_budget(params, width, estimate["peak_phase_error_ps"]),
        "cdr": estimate,
        "jtol_1mhz_uipp": tolerance,
        "jtol_row": row,
        "statistical_eye_width_ui": eye_width_ui(*curve),
        "la_eye": {"height_mv": None if height is None else height * 1e3, "width_ui": width, "centre_ui": centre},
        "sample_offset_ui": None if centre is None else pulse.sampling_offset_ui(params, codes["pi"], centre),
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
        f"the BER is the statistical eye averaged over the loop's sampling phases, each tail of the phase error "
        f"beyond its {cdr.TAIL_QUANTILE:g} quantile a Gaussian fitted on the Q scale",
        f"cdr_log10_ber = {estimate['cdr_log10_ber']:.2f}",
        f"cdr_histogram_log10_ber = {estimate['histogram_log10_ber']:.2f}",
        f"peak_phase_error_ps = {estimate['peak_phase_error_ps']:.1f}",
        f"total_loop_delay_ns = {estimate['total_delay_ns']:.2f}",
        f"jtol_1mhz_uipp = {result['jtol_1mhz_uipp']:.3f}",
        *jtol.row_lines(result["jtol_row"]),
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
        text.append(f"# LA delay in limiting: {params['la_limit_delay_ps'][result['codes']['fb']]:.1f} ps added at fb {result['codes']['fb']}")
    text += [f"# {note}" for note in result["notes"]]
    eye = result["la_eye"]
    if eye["height_mv"] is not None:
        text.append(f"la_eye_height_mv = {eye['height_mv']:.1f}")
        text.append(f"la_eye_centre_ui = {eye['centre_ui']:.3f}")
    text.append(f"la_eye_width_ui = {eye['width_ui']:.3f}")
    if result["sample_offset_ui"] is not None:
        text.append(f"sample_offset_ui = {result['sample_offset_ui']:.3f}")
    for code in range(7):
        text.append(f"noise_pins_mv_c{code} = {result['noise_pins_mv'][code]:.3f}")
    for code in range(7):
        text.append(f"osdac_range_mv_c{code} = {params['osdac_range_mv'][code]:.2f}")
        text.append(f"osdac_step_mv_c{code} = {params['osdac_step_mv'][code]:.3f}")
    return text


def no_codes_lines(reason):
    """Figures of a lane that the logic's bring-up could not hand over.

    Such a lane carries no data, so its CDR figures print a log10 BER of 0 and fail, rather than go
    unmeasured.
    """
    return [
        f"# no codes from the logic's bring-up: {reason}",
        "# the lane carries no data, so the CDR figures print a log10 BER of 0",
        "cdr_log10_ber = 0.00",
        "jtol_log10_ber = 0.00",
    ]


def main(argv):
    from wolim.cpu import CpuClock
    from wolim.bring_up import codes_on

    clock = CpuClock()
    for path in argv:
        try:
            measured = json.loads(pathlib.Path(path).read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from error
        params = load_params(measured)
        _, codes = codes_on(measured, pathlib.Path("build/report") / params["corner"], clock)
        print("\n".join(lines(params, figures(params, codes))))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, RuntimeError) as error:
        print(f"model report failed: {error}", file=sys.stderr)
        sys.exit(1)
