"""Lane bench: PRBS7 through the channel and every transistor block, compared bit by bit."""

import sys

from wolim import lane, measure, ngspice, plots, prbs

LANE_WORDS = 17
PAIRING_WORDS = 5
PAIRING_GAP = 2 * lane.WORD_TIME
# edge PI code against the data code c: late (c + 12) samples the bit after the edge and
# early (c + 4) the bit before it
PAIRING = (("late", 12, True), ("early", 4, False))


def edge_schedule(chosen):
    """Edge PI codes over the run: c + 12, then c + 4, then c + 8 until the end.

    The edge code reaches only the edge slicers, so one run serves the data comparison and
    the pairing check; each pairing window leaves two words after a code change unread.
    """
    first = lane.SETTLE + lane.PIPELINE
    windows = []
    schedule = []
    start = 0.0
    for label, offset, follows_next in PAIRING:
        stop = first + PAIRING_WORDS * lane.WORD_TIME
        schedule.append((start, (chosen["pi"] + offset) % 32))
        windows.append((label, follows_next, first, stop))
        start = stop
        first = stop + PAIRING_GAP
    schedule.append((start, (chosen["pi"] + 8) % 32))
    return schedule, windows


def pairing(wave, vdd, windows):
    total = 0
    for label, follows_next, start, stop in windows:
        _, dout, eout = lane.words(wave, vdd, start, stop)
        wrong, checked = lane.pairing_errors(dout, eout, follows_next)
        if checked < 12:
            raise ngspice.SimulationError(f"edge {label}: only {checked} transitions to check")
        print(f"pairing_{label}_transitions = {checked}")
        print(f"pairing_{label}_errors = {wrong}")
        total += wrong
    print(f"pairing_errors = {total}")


def main(argv):
    if argv[:1] == ["--stand-in"]:
        named = {"all": lane.BLOCKS, "none": ()}
        standins = named[argv[1]] if argv[1] in named else argv[1].split(",")
        env = lane.standin_env(argv[2], standins)
    else:
        env = ngspice.bench_env()
    chosen = lane.load_codes(env["corner"])
    schedule, windows = edge_schedule(chosen)
    wave, _ = lane.run_lane(env, chosen, lane.bits_for_words(LANE_WORDS), "lane", edge_schedule=schedule)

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
    print(f"sample_offset_ui = {lane.sampling_offset(wave, env['vdd'], centre):.3f}")

    # energy over the compared window
    start = times[0] - lane.WORD_TIME
    energy = measure.energy_pj_per_bit(wave["x"], wave["idd"], env["vdd"], start, times[-1], lane.BIT_RATE)
    print(f"energy_pj_per_bit = {energy:.2f}")

    # word pairing on transistors
    pairing(wave, env["vdd"], windows)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ngspice.SimulationError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)
