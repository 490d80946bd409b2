"""Model bench: block simulations at the corner, the logic's codes on the model, then its figures and CDR estimate."""

import json
import sys

from wolim import blocks, handoff, logic, ngspice
from wolim.cpu import CpuClock
from wolim.bring_up import codes_on
from wolim.model import report


def main():
    clock = CpuClock()
    env = ngspice.bench_env()
    env["generator"] = f"signoff sim signoff/wolim.toml model --corner {env['corner']}"
    params, checks = blocks.measure_with_checks(env, env["dir"] / "blocks")
    (env["dir"] / "params.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"cpu_blocks_s = {clock.lap():.0f}")

    # codes as the lane bench finds them
    try:
        _, codes = codes_on(params, env["dir"] / "bring_up", clock)
    except handoff.HandOffError as error:
        codes = None
        reason = str(error)

    # model at those codes
    if codes is None:
        for line in report.no_codes_lines(reason):
            print(line)
    else:
        result = report.figures(params, codes)
        for line in report.lines(params, result):
            print(line)
    print(f"cpu_model_s = {clock.lap():.0f}")

    # offset DAC, worst code
    print(f"osdac_range_min_mv = {min(params['osdac_range_mv']):.2f}")
    print(f"osdac_step_max_mv = {max(params['osdac_step_mv']):.3f}")
    print(f"osdac_check_error_mv = {checks['osdac_check_error_mv']:.3f}")
    print(f"osdac_fit_error_mv = {checks['osdac_fit_error_mv']:.4f}")

    # blocks
    print(f"offset_pins_mv = {params['offset_pins_mv']:.3f}")
    print(f"measured_loop_delay_ns = {params['loop_delay_ns']:.3f}")
    for key in ("slicer_offset_mv", "slicer_sensitivity_mv", "slicer_aperture_ps", "slicer_sample_delay_ps",
                "pi_duty_error_ps", "pi_skew_ps"):
        print(f"{key} = {params[key]:.2f}")
    print(f"la_input_cm_v = {checks['la_input_cm_v']:.4f}")
    print(f"la_output_cm_v = {checks['la_output_cm_v']:.4f}")
    print(f"cpu_s = {clock.total() - clock.start:.0f}")
    return 0


def run():
    try:
        return main()
    except (ngspice.SimulationError, logic.BringUpError, handoff.HandOffError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
