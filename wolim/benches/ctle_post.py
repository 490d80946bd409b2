"""Boost figures of the ctle deck, read from the gains it wrote into the run folder."""

import os
import pathlib
import sys

import numpy as np

from wolim import measure
from wolim.benches.ctle_deck import GAINS_FILE, OPERATING_FILE
from wolim.codes import CTLE_CODES
from wolim.ngspice import SimulationError, read_wrdata

F_BOOST_HZ = 1e9
OPERATING_NAMES = ("out_cm_v", "pad_cm_v", "current_ma")


def read_gains(folder):
    names = [f"g{code}" for code in range(CTLE_CODES)]
    try:
        data = read_wrdata(folder / GAINS_FILE, names)
    except ValueError as err:
        raise SimulationError(f"{folder / GAINS_FILE}: {err}") from err
    gains = np.array([data[name] for name in names])
    if not np.all(np.isfinite(gains)) or not np.all(np.isfinite(data["x"])):
        raise SimulationError(f"{folder / GAINS_FILE}: values that are not finite")
    return data["x"], gains


def read_operating_point(folder):
    path = folder / OPERATING_FILE
    if not path.exists():
        raise SimulationError(f"missing simulation output {path}")
    try:
        row = np.loadtxt(path, ndmin=2)
    except ValueError as err:
        raise SimulationError(f"{path}: {err}") from err
    if row.shape != (1, 2 * len(OPERATING_NAMES)) or not np.all(np.isfinite(row)):
        raise SimulationError(f"{path}: expected one row of {2 * len(OPERATING_NAMES)} numbers")
    return dict(zip(OPERATING_NAMES, row[0, 1::2]))


def figures(folder):
    freq, gains = read_gains(folder)
    boost, span, min_step = measure.ctle_boost(freq, gains, F_BOOST_HZ)
    out = {"boost_span_db": span, "min_step_db": min_step}
    for code in range(CTLE_CODES):
        out[f"boost_db_code{code}"] = boost[code]
    for code in range(CTLE_CODES):
        out[f"dc_gain_db_code{code}"] = gains[code, 0]
    for code in range(CTLE_CODES):
        out[f"bandwidth_ghz_code{code}"] = measure.upper_bandwidth_hz(freq, gains[code]) * 1e-9
    out.update(read_operating_point(folder))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("ctle_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        values = figures(pathlib.Path(folder))
    except (SimulationError, ValueError) as err:
        print(f"ctle_post: {err}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
