"""Jitter tolerance of the model's CDR against the frequency of sinusoidal jitter."""

import argparse
import json
import math
import multiprocessing
import pathlib
import subprocess
import sys

import numpy as np

from wolim.model import budget, cdr, frontend, load_params

SWEEP_HZ = (1e5, 2e5, 3e5, 5e5, 1e6, 2e6, 3e6, 5e6, 1e7, 2e7, 3e7, 5e7)
ROW_HZ = (1e6, 2e6, 3e6, 5e6, 1e7, 2e7, 5e7)
SEEDS = (1, 2, 3, 4)
CORNERS = ("tt", "ss_hot", "ff_cold")
ROW_UIPP = cdr.SJ_UIPP
# A run's fitted estimate moved by up to 1.1 decades from 2000 to 4000 recorded updates (ff_cold,
# 2 MHz, seed 3) and by 2.8 from 4000 to 8000 (ss_hot, 3 MHz, seed 2), where it then stayed within
# 0.4 decade up to 512000. So the row records 8000, and so does every run of make jtol.
ROW_UPDATES = 8000
TARGET_UIPP = 0.5
SWEEP_HIGH_UIPP = 1.0
SWEEP_CEILING_UIPP = 64.0
SWEEP_STEPS = 7
# Below 1 MHz the phase error's tails come from the loop slewing twice a period. With 2000 updates
# (eight periods) at 0.5 MHz, twice the bits moved the estimate by 2.9 decades at tt, so every run
# sees at least 16 periods.
SWEEP_PERIODS = 16
PROCESSES = 2
COLUMNS = ("corner", "sj_mhz", "tolerance_uipp", "worst_seed", "bits", "tail_samples", "log10_ber", "log10_ber_2x")
# Doubling the bits may move an estimate by at most CONVERGED_DECADES. An estimate far under the
# target is the fitted tail taken many sigmas out, and it wanders by several decades on any run
# length (1 MHz at tt and ff_cold), so both estimates count at the floor where they lie beneath it.
CONVERGED_DECADES = 1.0
CONVERGENCE_FLOOR = cdr.TARGET_LOG10_BER - 4.0


def worst_ber(points):
    """The point with the highest log10 BER; the first of equals."""
    if not points:
        raise ValueError("no jitter tolerance points to pick from")
    return max(points, key=lambda point: point["log10_ber"])


def least_tolerance(points):
    """The point with the smallest tolerance; the first of equals."""
    if not points:
        raise ValueError("no jitter tolerance points to pick from")
    return min(points, key=lambda point: point["tolerance_uipp"])


def convergence_decades(points, floor=CONVERGENCE_FLOOR):
    """Largest move in decades from log10_ber to log10_ber_2x over POINTS, each held at FLOOR or above."""
    if not points:
        raise ValueError("no estimates to compare")
    moves = []
    for point in points:
        once, twice = point["log10_ber"], point["log10_ber_2x"]
        if not (np.isfinite(once) and np.isfinite(twice)):
            raise ValueError(f"an estimate is not finite: {once!r} at the run's bits, {twice!r} at twice")
        moves.append(abs(max(once, floor) - max(twice, floor)))
    return float(max(moves))


def sweep_updates(sj_hz, least=ROW_UPDATES):
    """Recorded updates at SJ_HZ: LEAST, or SWEEP_PERIODS of the SJ where that is longer."""
    return max(least, math.ceil(SWEEP_PERIODS / sj_hz / (cdr.UPDATE_NS * 1e-9)))


# CI row

def row(params, codes, *, amplitude=ROW_UIPP, frequencies=ROW_HZ, seeds=SEEDS, updates=ROW_UPDATES,
        settle=cdr.SETTLE_UPDATES, loss_db=None):
    """CDR estimates with AMPLITUDE UIpp of SJ at each of FREQUENCIES on each of SEEDS, at the codes given.

    Each run goes on for twice the updates, and its first half gives log10_ber. Returns the points
    (sj_hz, seed, log10_ber, log10_ber_2x, bits, tail_samples), the worst of them at the run's bits and
    at twice, and the largest move between the two.
    """
    params = load_params(params)
    ctle, fb = codes["ctle"], codes["fb"]
    curve = cdr.eye_curve(params, ctle, fb, loss_db=loss_db)
    points = []
    for sj_hz in frequencies:
        for seed in seeds:
            result = cdr.estimate(params, ctle, fb, os=codes["os"], curve=curve, sj_uipp=amplitude, sj_hz=sj_hz,
                                  seed=seed, updates=updates, settle=settle, loss_db=loss_db, doubled=True)
            points.append({"sj_hz": sj_hz, "seed": seed, "log10_ber": result["cdr_log10_ber"],
                           "log10_ber_2x": result["cdr_log10_ber_2x"], "bits": result["bits"],
                           "tail_samples": result["tail_samples"]})
    doubled = [{**point, "log10_ber": point["log10_ber_2x"]} for point in points]
    return {"points": points, "worst": worst_ber(points), "worst_2x": worst_ber(doubled),
            "convergence_decades": convergence_decades(points), "amplitude_uipp": amplitude}


def row_lines(figures):
    """Printable lines of the row: its worst, the worst of the seeds at each frequency, and the bits."""
    points = figures["points"]
    worst = figures["worst"]
    text = [
        f"# jitter tolerance row: {figures['amplitude_uipp']:g} UIpp SJ at "
        + ", ".join(f"{sj_hz / 1e6:g}" for sj_hz in dict.fromkeys(p["sj_hz"] for p in points))
        + f" MHz, seeds {' '.join(str(s) for s in dict.fromkeys(p['seed'] for p in points))}, "
        f"{points[0]['bits']} bits simulated each, worst at {worst['sj_hz'] / 1e6:g} MHz seed {worst['seed']}",
        f"jtol_log10_ber = {worst['log10_ber']:.2f}",
        f"jtol_worst_mhz = {worst['sj_hz'] / 1e6:g}",
        f"jtol_log10_ber_2x = {figures['worst_2x']['log10_ber']:.2f}",
        f"jtol_convergence_decades = {figures['convergence_decades']:.2f}",
    ]
    for sj_hz in dict.fromkeys(p["sj_hz"] for p in points):
        at = worst_ber([p for p in points if p["sj_hz"] == sj_hz])
        text.append(f"jtol_log10_ber_{sj_hz / 1e6:g}mhz = {at['log10_ber']:.2f}")
    text.append(f"jtol_bits = {sum(p['bits'] for p in points)}")
    return text


# Sweep

_loaded = {}


def _tolerance(task):
    """Largest SJ at one frequency and seed, with the estimate there at the search's bits and at twice."""
    path, codes, sj_hz, seed, loop, updates = task
    if path not in _loaded:
        params = load_params(path)
        _loaded[path] = (params, cdr.eye_curve(params, codes["ctle"], codes["fb"]))
    params, curve = _loaded[path]
    conditions = {"os": codes["os"], "seed": seed, "updates": updates, **loop}
    amplitude = cdr.tolerance_uipp(params, codes["ctle"], codes["fb"], sj_hz=sj_hz, high=SWEEP_HIGH_UIPP,
                                   ceiling=SWEEP_CEILING_UIPP, steps=SWEEP_STEPS, curve=curve, **conditions)
    result = cdr.estimate(params, codes["ctle"], codes["fb"], curve=curve, sj_hz=sj_hz, sj_uipp=amplitude,
                          doubled=True, **conditions)
    return {"sj_hz": sj_hz, "seed": seed, "tolerance_uipp": amplitude, "bits": result["bits"],
            "tail_samples": result["tail_samples"], "log10_ber": result["cdr_log10_ber"],
            "log10_ber_2x": result["cdr_log10_ber_2x"]}


def sweep(cases, frequencies=SWEEP_HZ, seeds=SEEDS, processes=PROCESSES, kp=cdr.KP_DEFAULT, cycles=cdr.RTL_CYCLES,
          updates=ROW_UPDATES):
    """Tolerance, worst of SEEDS, at each of FREQUENCIES for each (corner, params path, codes) of CASES,
    with the loop's proportional gain KP and RTL CYCLES.

    Returns rows of COLUMNS in the order of CASES and FREQUENCIES.
    """
    loop = {"kp": kp, "cycles": cycles}
    tasks = [(str(path), codes, sj_hz, seed, loop, sweep_updates(sj_hz, updates)) for _, path, codes in cases
             for sj_hz in frequencies for seed in seeds]
    with multiprocessing.Pool(processes) as pool:
        results = pool.map(_tolerance, tasks, chunksize=1)

    rows = []
    for index, (corner, _, _) in enumerate(cases):
        for position, sj_hz in enumerate(frequencies):
            first = (index * len(frequencies) + position) * len(seeds)
            worst = least_tolerance(results[first:first + len(seeds)])
            rows.append({"corner": corner, "sj_mhz": sj_hz / 1e6, "tolerance_uipp": worst["tolerance_uipp"],
                         "worst_seed": worst["seed"], "bits": worst["bits"], "tail_samples": worst["tail_samples"],
                         "log10_ber": worst["log10_ber"], "log10_ber_2x": worst["log10_ber_2x"]})
    return rows


# Table

def write_table(path, rows, header):
    lines = [f"# {line}" for line in header] + [" ".join(COLUMNS)]
    for row_ in rows:
        lines.append(f"{row_['corner']} {row_['sj_mhz']:g} {row_['tolerance_uipp']:.4f} {row_['worst_seed']} "
                     f"{row_['bits']} {row_['tail_samples']} {row_['log10_ber']:.2f} {row_['log10_ber_2x']:.2f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Rows of a table written by write_table; ValueError on anything else."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise ValueError(f"jitter tolerance table: cannot read {path}: {error}") from error
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != list(COLUMNS):
        raise ValueError(f"jitter tolerance table {path}: the first line is not the column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(COLUMNS):
            raise ValueError(f"jitter tolerance table {path}: line {number} has {len(fields)} fields")
        try:
            row_ = {"corner": fields[0], "sj_mhz": float(fields[1]), "tolerance_uipp": float(fields[2]),
                    "worst_seed": int(fields[3]), "bits": int(fields[4]), "tail_samples": int(fields[5]),
                    "log10_ber": float(fields[6]), "log10_ber_2x": float(fields[7])}
        except ValueError as error:
            raise ValueError(f"jitter tolerance table {path}: line {number}: {error}") from error
        if not (row_["sj_mhz"] > 0 and np.isfinite(row_["sj_mhz"]) and 0 <= row_["tolerance_uipp"] < np.inf
                and row_["bits"] > 0 and row_["tail_samples"] > 0
                and all(-np.inf < row_[key] <= 0 for key in ("log10_ber", "log10_ber_2x"))):
            raise ValueError(f"jitter tolerance table {path}: line {number} holds a value out of range")
        rows.append(row_)
    if not rows:
        raise ValueError(f"jitter tolerance table {path}: no rows")
    return rows


def summary(rows, low_hz=ROW_HZ[0], high_hz=ROW_HZ[-1]):
    """Least tolerance of each corner from LOW_HZ to HIGH_HZ: {corner: row}."""
    least = {}
    for row_ in rows:
        if low_hz <= row_["sj_mhz"] * 1e6 <= high_hz:
            if row_["corner"] not in least or row_["tolerance_uipp"] < least[row_["corner"]]["tolerance_uipp"]:
                least[row_["corner"]] = row_
    return least


# Plot

def plot(rows, path, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    from wolim.plots import save_png

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, color in zip(CORNERS, ("tab:blue", "tab:red", "tab:green")):
        mine = sorted((r for r in rows if r["corner"] == corner), key=lambda r: r["sj_mhz"])
        if not mine:
            continue
        frequency = [r["sj_mhz"] for r in mine]
        axes.plot(frequency, [r["tolerance_uipp"] for r in mine], color=color, linewidth=1.2, label=corner)
    axes.plot([1.0], [ROW_UIPP], "k*", markersize=9, label=f"specification, {ROW_UIPP:g} UIpp at 1 MHz")
    axes.axhline(TARGET_UIPP, color="tab:grey", linewidth=0.8, linestyle="--", label=f"target {TARGET_UIPP:g} UIpp")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xticks([0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50], labels=["0.1", "0.2", "0.5", "1", "2", "5", "10", "20", "50"])
    axes.set_yticks([0.3, 0.4, 0.5, 0.7, 1, 2, 3, 5], labels=["0.3", "0.4", "0.5", "0.7", "1", "2", "3", "5"])
    axes.minorticks_off()
    axes.set_ylim(0.3, 6)
    axes.set_xlabel("sinusoidal jitter frequency (MHz)")
    axes.set_ylabel("largest SJ at an estimated 1e-12 (UIpp)")
    axes.grid(True, linewidth=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    save_png(figure, path)


# Run

def commit_of(path):
    """Short hash of the last commit that changed PATH."""
    result = subprocess.run(["git", "log", "-1", "--format=%h", "--", str(path)], capture_output=True, text=True)
    if result.returncode != 0 or not result.stdout.strip():
        raise ValueError(f"no commit holds {path}")
    return result.stdout.strip()


def model_commit():
    """Short hash of HEAD, marked when the model's files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    status = subprocess.run(["git", "status", "--porcelain", "--", "wolim"], capture_output=True, text=True)
    if head.returncode != 0 or status.returncode != 0:
        raise ValueError("the model's commit cannot be read")
    return head.stdout.strip() + (" with uncommitted changes" if status.stdout.strip() else "")


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m wolim.model.jtol")
    parser.add_argument("cases", type=pathlib.Path, help="folder of params_CORNER.json")
    parser.add_argument("table", type=pathlib.Path)
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--kp", type=int, default=cdr.KP_DEFAULT)
    parser.add_argument("--cycles", type=int, default=cdr.RTL_CYCLES)
    parser.add_argument("--updates", type=int, default=ROW_UPDATES, help="fewest recorded updates a run")
    parser.add_argument("--processes", type=int, default=PROCESSES)
    parser.add_argument("--frequencies", default=",".join(f"{f / 1e6:g}" for f in SWEEP_HZ), help="MHz, comma separated")
    parser.add_argument("--corners", default=",".join(CORNERS))
    options = parser.parse_args(argv)
    try:
        options.frequencies = tuple(float(value) * 1e6 for value in options.frequencies.split(","))
    except ValueError as error:
        raise ValueError(f"--frequencies: {error}") from error
    options.corners = tuple(options.corners.split(","))
    if not set(options.corners) <= set(CORNERS) or min(options.frequencies) <= 0 or options.updates <= 0 \
            or options.processes <= 0:
        raise ValueError("corners must be among tt, ss_hot and ff_cold, and frequencies, updates and processes positive")
    return options


def main(argv):
    from wolim.cpu import CpuClock
    from wolim.bring_up import codes_on

    options = arguments(argv)
    model = model_commit()
    clock = CpuClock()
    cases = []
    for corner in options.corners:
        path = options.cases / f"params_{corner}.json"
        try:
            measured = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"cannot read {path}: {error}") from error
        print(f"# {corner}", flush=True)
        _, codes = codes_on(measured, pathlib.Path("build/jtol") / corner, clock)
        cases.append((corner, path, codes))
    rows = sweep(cases, options.frequencies, processes=options.processes, kp=options.kp, cycles=options.cycles,
                 updates=options.updates)

    commits = ", ".join(f"{corner} {commit_of(path)}" for corner, path, _ in cases)
    sets = sorted({commit_of(path) for _, path, _ in cases})
    loop = f"kp {options.kp}, ki {cdr.KI_DEFAULT}, {options.cycles} RTL cycles"
    header = [
        f"generated by python3 -m wolim.model.jtol {' '.join(argv)}; model estimate, model at {model}, "
        f"parameter sets in {options.cases} of the commits {commits}",
        "codes from the logic's bring-up on each set: "
        + ", ".join(f"{corner} CTLE {c['ctle']} fb {c['fb']} os {c['os']}" for corner, _, c in cases),
        f"CDR {loop}; {cdr.PPM:g} ppm, {budget.RJ_PS:g} ps rms RJ, {frontend.NOISE_PINS_MV:g} mV rms pin noise; "
        f"largest SJ with an estimated log10 BER of {cdr.TARGET_LOG10_BER:g} or less, worst of seeds "
        f"{' '.join(str(s) for s in SEEDS)}",
        f"the estimate fits a Gaussian on the Q scale to each tail of the phase error beyond its "
        f"{cdr.TAIL_QUANTILE:g} quantile; bits are those of the worst seed's run at its tolerance, log10_ber its "
        f"estimate there and log10_ber_2x the estimate of the same run at twice the bits",
        f"tail_samples counts the sampled instants that carry 90 % of the histogram's own average, without the fit",
    ]
    write_table(options.table, rows, header)
    plot(read_table(options.table), options.png,
         f"Model estimate, {loop}, {cdr.PPM:g} ppm, {budget.RJ_PS:g} ps RJ, {frontend.NOISE_PINS_MV:g} mV noise, "
         f"worst of {len(SEEDS)} seeds\nmodel {model.split()[0]}, parameter sets of {', '.join(sets)}; phase error "
         f"tails fitted beyond the {cdr.TAIL_QUANTILE:g} quantile")
    for corner, least in summary(rows).items():
        print(f"{corner}: least tolerance {least['tolerance_uipp']:.3f} UIpp at {least['sj_mhz']:g} MHz (1 to 50 MHz)")
    moved = convergence_decades(rows)
    print(f"convergence_decades = {moved:.2f}")
    print(f"cpu_s = {clock.total() - clock.start:.0f}")
    if moved > CONVERGED_DECADES:
        unsettled = [f"{r['corner']} {r['sj_mhz']:g} MHz" for r in rows
                     if convergence_decades([r]) > CONVERGED_DECADES]
        raise ValueError(f"twice the bits moves the estimate by more than {CONVERGED_DECADES:g} decade at "
                         + ", ".join(unsettled))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (ValueError, RuntimeError) as error:
        print(f"jitter tolerance sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
