"""Pi deck check: the pi bench's sweep and the model's run, each on the whole deck and on the cut deck."""

import argparse
import resource
import sys

import numpy as np

from wolim.benches import pi
from wolim.ngspice import SimulationError, bench_env

LIMIT_PS = 0.5
BUFFER_FIGURES = ("pi_skew_ps", "pi_duty_error_ps", "clk_skew_ps", "digital_duty_error_ps", "digital_clk_skew_ps")
SCALARS = ("pi_max_step_ps", "pi_min_step_ps", *BUFFER_FIGURES, "quadrant_error_ps")
MODEL_SCALARS = (*BUFFER_FIGURES, "loop_delay_ns")

# The pi bench's sweep and the model's first-quadrant run with the loop step
RUNS = {"sweep": ({"loop": False}, SCALARS), "model": ({"loop": True, "codes": pi.PI_CELLS}, MODEL_SCALARS)}


def children_cpu_s():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def delay_difference_ps(full, cut):
    """Largest difference between two delay tables, taken across the period wrap."""
    full, cut = np.asarray(full, dtype=float), np.asarray(cut, dtype=float)
    if full.shape != cut.shape or full.size == 0 or not np.all(np.isfinite(full) & np.isfinite(cut)):
        raise ValueError("the two decks' delay tables differ in size or hold no finite delay")
    return float(np.abs(pi.wrap(cut - full)).max())


def differences(full, cut, scalars=SCALARS):
    """Differences between the two decks' figures in ps, cut less full, with the largest delay difference."""
    missing = [key for key in ("pi_delay_ps", "pi_edge_delay_ps", *scalars) if key not in full or key not in cut]
    if missing:
        raise ValueError("a deck gave no " + ", ".join(sorted(set(missing))))
    result = {
        "data_delay_difference_ps": delay_difference_ps(full["pi_delay_ps"], cut["pi_delay_ps"]),
        "edge_delay_difference_ps": delay_difference_ps(full["pi_edge_delay_ps"], cut["pi_edge_delay_ps"]),
    }
    result["delay_difference_ps"] = max(result["data_delay_difference_ps"], result["edge_delay_difference_ps"])
    for key in scalars:
        scale = 1e3 if key.endswith("_ns") else 1.0
        name = key.removesuffix("_ps").removesuffix("_ns")
        result[name + "_difference_ps"] = float(cut[key] - full[key]) * scale
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="pi deck check")
    parser.add_argument("run", choices=sorted(RUNS), help="the pi bench's sweep or the model's run")
    args = parser.parse_args(argv)
    options, scalars = RUNS[args.run]

    env = bench_env()
    figures, cpu = {}, {}
    for deck, full in (("cut", False), ("full", True)):
        start = children_cpu_s()
        figures[deck] = pi.measure_pi(env, env["dir"] / deck, full=full, **options)
        cpu[deck] = children_cpu_s() - start

    result = differences(figures["full"], figures["cut"], scalars)
    for key, value in result.items():
        print(f"{key} = {value:.3f}")
    for deck in ("full", "cut"):
        print(f"{deck}_cpu_s = {cpu[deck]:.0f}")
    if result["delay_difference_ps"] > LIMIT_PS:
        print(f"pi deck check failed: the decks' delays differ by {result['delay_difference_ps']:.3f} ps, "
              f"more than {LIMIT_PS} ps", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, ValueError) as err:
        print(f"pi deck check failed: {err}", file=sys.stderr)
        sys.exit(1)
