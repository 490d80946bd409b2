"""Eye plots drawn from the run folders of the lane and front-end benches."""

import argparse
import pathlib
import sys

from wolim import blocks, lane, linear, measure, ngspice, plots, prbs
from wolim.benches.lane import LANE_WORDS
from wolim.model import frontend, pulse


def read_figures(path, names):
    """The NAMES that a bench printed as "name = value" into PATH, as floats."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ValueError(f"missing bench log {path}")
    figures = {}
    for line in path.read_text().splitlines():
        name, sign, value = line.partition(" = ")
        if not sign:
            continue
        try:
            figures[name.strip()] = float(value)
        except ValueError as err:
            raise ValueError(f"{path}: unreadable figure line {line!r}") from err
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def sent_bits(printed_bits, name):
    """The PRBS7 that the bench sent, checked against the count it printed."""
    nbits = lane.bits_for_words(LANE_WORDS)
    if printed_bits > nbits:
        raise ValueError(f"{name} reports {printed_bits:.0f} bits, more than the {nbits} that the bench sends")
    return prbs.prbs7(nbits, seed=lane.PRBS_SEED)


def corner_folders(run):
    """Corner folders of a bench's run folder, each holding the bench's log."""
    run = pathlib.Path(run)
    folders = sorted(folder for folder in run.iterdir() if (folder / "command.log").exists()) if run.is_dir() else []
    if not folders:
        raise ValueError(f"{run} holds no corner folder with a bench log")
    return folders


# Lane

LANE_CODES = ("ctle_code", "fb_code", "os_code", "pi_code")


def lane_title(run_name, corner, figures):
    codes = ", ".join(f"{figures[name]:.0f}" for name in LANE_CODES)
    return f"LA output, {corner}, {run_name}\ncodes {codes} (CTLE, fb, offset, data PI), {figures['bits']:.0f} bits"


def lane_eye(folder, path, run_name):
    """Draw the LA-output eye of one corner folder of a lane run into PATH; returns (height, width, centre)."""
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "command.log", LANE_CODES + ("bits",))
    sent = sent_bits(figures["bits"], folder)
    wave = lane.read_lane(folder / "lane" / "lane.dat")
    return plots.plot_eye(wave["x"], wave["la"], lane.UI, lane.SETTLE, path,
                          lane_title(run_name, folder.name, figures), sent)


# Front end

def linear_eyes(folder):
    """Transistor and model (time, volts) at the pins, the stop, the eye centre and the figures of a front-end run."""
    folder = pathlib.Path(folder)
    figures = read_figures(folder / "command.log", ("ctle_code", "bits"))
    sent = sent_bits(figures["bits"], folder)
    code = int(figures["ctle_code"])
    ac = blocks.read_ac(folder / "ac" / "ac.txt", blocks.ac_vectors())
    params = frontend.linear_params(blocks.FREQ_HZ, ac["pads"], ac["ctle"], ac["la"])
    wave = ngspice.read_wrdata(folder / "frontend" / "frontend.dat", ["la_in"])
    model_time, model_volts = pulse.sent_waveform(params, code, sent)
    gain = frontend.ctle_dc_gain(params, code)
    stop = lane.LEAD_IN + sent.size * lane.UI
    compared = linear.figures(wave["x"], wave["la_in"], model_time, model_volts, sent, gain, lane.SETTLE, stop)
    compared["ctle_code"] = code
    _, _, centre = measure.eye_opening(wave["x"], wave["la_in"], lane.UI, lane.SETTLE, stop, sent=sent)
    transistors = (wave["x"], wave["la_in"] / gain)
    model = (model_time, model_volts / gain)
    return transistors, model, stop, centre, compared


def linear_eye(folder, path, run_name):
    """Draw the transistors' linear eye at the LA input over the model's, both referred to the pins."""
    transistors, model, stop, centre, compared = linear_eyes(folder)
    title = (f"LA input referred to the pins, {pathlib.Path(folder).name}, {run_name}\n"
             f"CTLE code {compared['ctle_code']}, {compared['linear_bits']} bits: transistors "
             f"{compared['linear_eye_mv']:.0f} mV, model {compared['model_linear_eye_mv']:.0f} mV")
    plots.plot_eye_pair(model, transistors, lane.UI, lane.SETTLE, stop, centre, path, title,
                        ("model", "transistors"))
    return compared


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wolim.plots_eyes")
    parser.add_argument("kind", choices=("lane", "linear"))
    parser.add_argument("run", help="the bench's folder in a run, holding a folder for each corner")
    parser.add_argument("output", help="lane: folder for eye_lane_CORNER.png; linear: the PNG")
    parser.add_argument("--corner", help="linear: the corner folder to draw", default="ss_hot")
    parser.add_argument("--name", help="the run as the titles name it (default: the run folder)")
    options = parser.parse_args(argv)
    run_name = options.name or str(options.run)
    try:
        if options.kind == "lane":
            for folder in corner_folders(options.run):
                path = pathlib.Path(options.output) / f"eye_lane_{folder.name}.png"
                height, width, _ = lane_eye(folder, path, run_name)
                print(f"{path}: {height * 1e3:.1f} mV, {width:.3f} UI")
        else:
            folder = pathlib.Path(options.run) / options.corner
            compared = linear_eye(folder, options.output, run_name)
            print(f"{options.output}: transistors {compared['linear_eye_mv']:.2f} mV, "
                  f"model {compared['model_linear_eye_mv']:.2f} mV")
    except (ValueError, ngspice.SimulationError, OSError) as error:
        print(f"plots_eyes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
