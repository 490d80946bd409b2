"""Front-end bench: the model against the transistors on the linear signal at the LA input, and the
model's inner eye at the pins at the same codes."""

import sys

from wolim import blocks, lane, linear, ngspice
from wolim.benches.lane import LANE_WORDS
from wolim.cpu import CpuClock
from wolim.model import budget, frontend

# The bring-up's codes of the v1.0 CI run. The bench runs no bring-up, so the codes stay fixed
# and the transient is the same from run to run.
CODES = {
    "tt": {"ctle": 6, "fb": 1, "os": 31},
    "ss_hot": {"ctle": 5, "fb": 0, "os": 31},
    "ff_cold": {"ctle": 6, "fb": 1, "os": 31},
}


def corner_codes(corner):
    if corner not in CODES:
        raise ValueError(f"no front-end codes for corner {corner!r}")
    return dict(CODES[corner])


def transient(env, chosen, nbits):
    """The front-end deck probed at the LA input; returns the waveform and the bits sent."""
    deck, sent, _ = lane.frontend_deck(env, chosen, nbits, probes=("la_in",))
    folder = env["dir"] / "frontend"
    ngspice.run(deck, folder, "frontend")
    return ngspice.read_wrdata(folder / "frontend.dat", ["la_in"]), sent


def main():
    clock = CpuClock()
    env = ngspice.bench_env()
    chosen = corner_codes(env["corner"])
    for name in ("ctle", "fb", "os"):
        print(f"{name}_code = {chosen[name]}")

    # model transfers at this corner
    ac = blocks.ac_transfers(env, env["dir"] / "ac")
    params = frontend.linear_params(blocks.FREQ_HZ, ac["pads"], ac["ctle"], ac["la"])
    print(f"cpu_blocks_s = {clock.lap():.0f}")

    # model's inner eye at the pins at these codes
    # The voltage budget's eye is the linear one at the LA input, so the fb code does not enter it.
    eye = budget.inner_eye_pins(params, chosen["ctle"])
    print(f"model_inner_eye_pins_mv = {eye['inner_eye_mv']:.2f}")
    print(f"model_baseline_wander_pins_mv = {eye['wander_mv']:.4f}")
    print(f"model_peak_distortion_convergence_pct = {eye['convergence'] * 100:.3f}")

    # transistors
    nbits = lane.bits_for_words(LANE_WORDS)
    wave, sent = transient(env, chosen, nbits)
    print(f"bits = {sent.size}")
    print(f"cpu_frontend_s = {clock.lap():.0f}")

    # model against transistors, up to the end of the last bit at the far end
    stop = lane.LEAD_IN + nbits * lane.UI
    linear.print_figures(linear.compare(params, chosen["ctle"], wave["x"], wave["la_in"], sent, lane.SETTLE, stop))
    print(f"cpu_s = {clock.total() - clock.start:.0f}")
    return 0


def run():
    try:
        return main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run())
