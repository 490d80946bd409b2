"""Compares the channel netlist's received pulse with the model's."""

import os
import pathlib
import sys

import numpy as np

from wolim import channel
from wolim.ngspice import SimulationError, read_wrdata

PULSE_FILE = "channel_pulse.txt"
MODEL_STEP_S = 1e-12


def read_pulse(path):
    """Time and differential voltage of the received pulse that the channel bench wrote."""
    try:
        data = read_wrdata(path, ["rx"])
    except ValueError as error:
        raise SimulationError(f"{path}: unreadable pulse ({error})") from error
    time, pulse = data["x"], data["rx"]
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(pulse))):
        raise SimulationError(f"{path}: non-finite samples")
    if np.any(np.diff(time) <= 0):
        raise SimulationError(f"{path}: time does not increase")
    return time, pulse


def pulse_error_pct(time, received, model_time, model_pulse):
    """Largest |received - model| over the received samples, in % of the model's peak."""
    if time[0] < model_time[0] or time[-1] > model_time[-1]:
        raise ValueError("received pulse runs outside the model's time span")
    peak = np.max(np.abs(model_pulse))
    if peak <= 0:
        raise ValueError("model pulse is empty")
    model = np.interp(time, model_time, model_pulse)
    return 100 * np.max(np.abs(received - model)) / peak


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("channel_post: SIGNOFF_DIR is not set")
    try:
        time, received = read_pulse(pathlib.Path(folder) / PULSE_FILE)
        model_time, model_pulse = channel.pulse_response(channel.PULSE_UI_S, MODEL_STEP_S)
        error = pulse_error_pct(time, received, model_time, model_pulse)
    except (SimulationError, ValueError) as failure:
        sys.exit(f"channel_post: {failure}")
    print(f"pulse_error_pct = {error:.3f}")


if __name__ == "__main__":
    main()
