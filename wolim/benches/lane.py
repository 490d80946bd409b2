"""Lane bench: the logic's codes from the model, then PRBS7 through every transistor block."""

import sys

from wolim import handoff, lane, linear, logic, measure, ngspice, plots, power, prbs
from wolim.bring_up import find_codes
from wolim.cpu import CpuClock
from wolim.reference import scale as reference_scale
from wolim.model import pulse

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


def model_eye(params, chosen, nbits, start, stop):
    """The model's LA-output eye for the lane's PRBS7 in the deck's timing, measured as the transistors' is."""
    time, volts, bits = pulse.lane_waveform(params, chosen["ctle"], chosen["fb"], chosen["os"], nbits)
    return measure.eye_opening(time, volts, lane.UI, start, stop, sent=bits)


def main(argv):
    clock = CpuClock()
    if argv[:1] == ["--stand-in"]:
        named = {"all": lane.BLOCKS, "none": ()}
        standins = named[argv[1]] if argv[1] in named else argv[1].split(",")
        env = lane.standin_env(argv[2], standins)
    else:
        env = ngspice.bench_env()
    print(f"reference_factor = {reference_scale():.3f}")
    params, chosen = find_codes(env, clock)

    schedule, windows = edge_schedule(chosen)
    nbits = lane.bits_for_words(LANE_WORDS)
    wave, _ = lane.run_lane(env, chosen, nbits, "lane", edge_schedule=schedule)
    print(f"cpu_lane_s = {clock.lap():.0f}")

    # bits
    times, dout, eout = lane.words(wave, env["vdd"])
    received = dout.reshape(-1)
    reference = prbs.prbs7(127, seed=lane.PRBS_SEED)
    _, inverted = measure.align_bits(received, reference, periodic=True)
    errors, compared = measure.count_errors(received, reference, periodic=True)
    if inverted:
        errors = compared
    print(f"errors = {errors}")
    print(f"bits = {compared}")
    print(f"inverted = {int(inverted)}")

    # eye at the limiting-amplifier output
    sent = prbs.prbs7(nbits, seed=lane.PRBS_SEED)
    height, width, centre = measure.eye_opening(wave["x"], wave["la"], lane.UI, lane.SETTLE, times[-1], sent=sent)
    print(f"eye_height_mv = {height * 1e3:.1f}")
    print(f"eye_width_ui = {width:.3f}")
    plots.plot_eye(wave["x"], wave["la"], lane.UI, lane.SETTLE, env["dir"] / "eye.png",
                   f"LA output, {env['corner']}, {ngspice.view(ngspice.netlist_text(env['netlist']))}, {compared} bits",
                   sent)

    # sampling instant against the eye centre
    sample_delay = params["slicer_sample_delay_ps"] * 1e-12
    instant = lane.sampling_phase(wave, env["vdd"], sample_delay)
    offset = lane.phase_difference(instant, centre)
    print(f"sample_offset_ui = {abs(offset):.3f}")
    print(f"sample_offset_signed_ui = {offset:+.3f}")

    # model against transistors
    model_height, model_width, model_centre = model_eye(params, chosen, nbits, lane.SETTLE, times[-1])
    model_instant = lane.table_sampling_phase(params["pi_delay_ps"][chosen["pi"]] * 1e-12, sample_delay)
    print(f"model_eye_height_mv = {model_height * 1e3:.1f}")
    print(f"model_eye_width_ui = {model_width:.3f}")
    print(f"eye_agreement_pct = {lane.eye_agreement_pct(model_height, height):.1f}")
    print(f"model_sample_offset_ui = {lane.phase_difference(model_instant, model_centre):+.3f}")
    print(f"eye_centre_error_ui = {lane.phase_difference(model_centre, centre):+.3f}")
    print(f"sample_instant_error_ui = {lane.phase_difference(model_instant, instant):+.3f}")

    # model against transistors on the linear signal at the LA input
    linear.print_figures(linear.compare(params, chosen["ctle"], wave["x"], wave["la_in"], sent, lane.SETTLE, times[-1]))

    # energy over the compared window
    start = times[0] - lane.WORD_TIME
    energy = measure.energy_pj_per_bit(wave["x"], wave["idd"], env["vdd"], start, times[-1], lane.BIT_RATE)
    print(f"energy_pj_per_bit = {energy:.2f}")

    # supply current by block over the same window
    power.print_figures(power.supply_currents(wave, start, times[-1]))

    # word pairing on transistors
    pairing(wave, env["vdd"], windows)
    print(f"cpu_s = {clock.total() - clock.start:.0f}")
    return 0


def run(argv):
    try:
        return main(argv)
    except (ngspice.SimulationError, logic.BringUpError, handoff.HandOffError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(run(sys.argv[1:]))
