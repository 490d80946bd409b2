"""Codes that the logic's bring-up finds on the model, as every bench that uses them finds them."""

from wolim import blocks, handoff, logic
from wolim.model import load_params

BRING_UP_SEED = 1


def codes_on(measured, folder, clock):
    """The logic's bring-up on the parameter set MEASURED, run in FOLDER; returns (params, codes).

    MEASURED is the plain parameter set (lists, as blocks.measure gives it or as read from JSON),
    because the runner writes it as JSON.
    """
    params = load_params(measured)
    result = logic.bring_up(measured, folder, seed=BRING_UP_SEED)
    print(f"ready = {int(bool(result.get('ready')))}")
    chosen = handoff.front_end_codes(result)
    handed = handoff.hand_off(result.get("phase_trace"), params["pi_delay_ps"])
    chosen["pi"] = handed.code
    print(f"cpu_bring_up_s = {clock.lap():.0f}")

    for name in ("ctle", "fb", "os", "pi"):
        print(f"{name}_code = {chosen[name]}")
    print(f"phase_mean_code = {handed.mean:.2f}")
    print(f"phase_min_code = {handed.minimum:.2f}")
    print(f"phase_max_code = {handed.maximum:.2f}")
    print(f"phase_drift_code = {handed.drift:+.2f}")
    return params, chosen


def find_codes(env, clock):
    """Block simulations, the model, and the logic's bring-up on it; returns (params, codes)."""
    measured = blocks.measure(env, env["dir"] / "blocks")
    print(f"cpu_blocks_s = {clock.lap():.0f}")
    return codes_on(measured, env["dir"] / "bring_up", clock)
