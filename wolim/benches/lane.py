"""Lane bench: PRBS7 through the channel and every transistor block, compared bit by bit."""

import sys

import numpy as np

from wolim import lane, measure, ngspice, plots, prbs

LANE_WORDS = 17
PAIRING_WORDS = 6
PAIRING_OFFSETS = (("late", 12), ("early", 4))
PAIRING_GAP = 2 * lane.WORD_TIME


def run_lane(env, chosen, nbits, name, edge_schedule=None):
    deck, bits, stop = lane.lane_deck(env, chosen, nbits, edge_schedule=edge_schedule, title=name)
    folder = env["dir"] / name
    ngspice.run(deck, folder, name)
    return lane.read_lane(folder / "lane.dat"), stop


def sampling_offset(wave, vdd, centre):
    """Data clock phase against the eye centre at the LA output, in UI, positive when late."""
    edges = measure.rising_edges(wave["x"], wave["clkd"], vdd / 2)
    edges = edges[edges > lane.SETTLE]
    phase = np.angle(np.mean(np.exp(2j * np.pi * (edges - lane.SETTLE) / lane.UI))) / (2 * np.pi)
    return (phase - centre + 0.5) % 1.0 - 0.5


def pairing(env, chosen):
    """One short run: edge PI at c + 12, then at c + 4; edge samples checked at every transition."""
    first = lane.SETTLE + lane.PIPELINE + PAIRING_WORDS * lane.WORD_TIME
    schedule = [(0.0, (chosen["pi"] + PAIRING_OFFSETS[0][1]) % 32),
                (first, (chosen["pi"] + PAIRING_OFFSETS[1][1]) % 32)]
    nbits = lane.bits_for_words(2 * PAIRING_WORDS) + int(PAIRING_GAP / lane.UI)
    wave, stop = run_lane(env, chosen, nbits, "pairing", edge_schedule=schedule)

    total = 0
    windows = ((lane.SETTLE + lane.PIPELINE, first), (first + PAIRING_GAP, stop))
    for (label, _), (start, end) in zip(PAIRING_OFFSETS, windows):
        _, dout, eout = lane.words(wave, env["vdd"], start, end)
        wrong, checked = lane.pairing_errors(dout, eout, follows_next=(label == "late"))
        if checked < 16:
            raise ngspice.SimulationError(f"pairing run, edge {label}: only {checked} transitions")
        print(f"pairing_{label}_transitions = {checked}")
        print(f"pairing_{label}_errors = {wrong}")
        total += wrong
    print(f"pairing_errors = {total}")


def main(argv):
    if argv[:1] == ["--stand-in"]:
        standins = lane.BLOCKS if argv[1] == "all" else argv[1].split(",")
        env = lane.standin_env(argv[2], standins)
    else:
        env = ngspice.bench_env()
    chosen = lane.load_codes(env["corner"])
    wave, _ = run_lane(env, chosen, lane.bits_for_words(LANE_WORDS), "lane")

    # bits
    times, dout, eout = lane.words(wave, env["vdd"])
    received = dout.reshape(-1)
    reference = prbs.prbs7(127, seed=lane.PRBS_SEED)
    shift, inverted = measure.align_bits(received, reference, periodic=True)
    errors, compared = measure.count_errors(received, reference, periodic=True)
    if inverted:
        errors = compared
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"inverted = {int(inverted)}")

    # eye at the limiting-amplifier output
    height, width, centre = measure.eye_opening(wave["x"], wave["la"], lane.UI, lane.SETTLE, times[-1])
    print(f"eye_height_mv = {height * 1e3:.1f}")
    print(f"eye_width_ui = {width:.3f}")
    plots.plot_eye(wave["x"], wave["la"], lane.UI, lane.SETTLE, env["dir"] / "eye.png",
                   f"LA output, {env['corner']}, schematic, {compared} bits")
    print(f"sample_offset_ui = {sampling_offset(wave, env['vdd'], centre):.3f}")

    # energy over the compared window
    start = times[0] - lane.WORD_TIME
    energy = measure.energy_pj_per_bit(wave["x"], wave["idd"], env["vdd"], start, times[-1], lane.BIT_RATE)
    print(f"energy_pj_per_bit = {energy:.2f}")

    # word pairing on transistors, typical corner
    if env["corner"] == "tt":
        pairing(env, chosen)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
