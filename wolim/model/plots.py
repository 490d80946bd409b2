"""Bathtub of the model's statistical eye at one corner."""

import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wolim.model import budget, cdr, frontend, load_params, pulse, report  # noqa: E402
from wolim.plots import save_png  # noqa: E402

FLOOR = -40.0


def plot_bathtub(params_path, path, ctle, fb):
    """Write the bathtub at codes CTLE and FB to PATH and return the width at 1e-12 in UI."""
    params = load_params(params_path)
    time, volts = pulse.pulse_response(params, ctle, fb, pins=True)
    noise = frontend.noise_pins_mv(params, ctle, fb) * 1e-3
    loss = pulse.wander_v(params, ctle, pins=True) + budget.sensitivity_pins_mv(params, ctle, fb) / 2 * 1e-3
    phase, quiet = pulse.statistical_eye(time, volts, noise, budget.RESIDUAL_OFFSET_MV * 1e-3, loss)
    jittered = pulse.with_jitter(phase, quiet, budget.RJ_PS * 1e-12 / pulse.UI)

    # one UI from the worst phase, so the bathtub sits whole in the middle
    start = phase[np.argmax(jittered)]
    x = (phase - start) % 1.0
    order = np.argsort(x)
    width = report.eye_width_ui(phase, jittered)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(x[order], np.maximum(quiet[order], FLOOR), color="tab:grey", linewidth=1, label="no clock jitter")
    axes.plot(x[order], np.maximum(jittered[order], FLOOR), color="tab:blue", linewidth=1.5,
              label=f"{budget.RJ_PS:g} ps rms RJ")
    axes.axhline(cdr.TARGET_LOG10_BER, color="tab:red", linewidth=0.8)
    axes.set_xlim(0, 1)
    axes.set_ylim(FLOOR, 0.5)
    axes.set_xlabel(f"sampling phase (UI, from {start:.2f} UI of the lane deck's time)")
    axes.set_ylabel("log10 BER")
    axes.legend(loc="lower left", fontsize=8)
    name = pathlib.Path(params_path).name
    axes.set_title(f"Model estimate, {name}, CTLE {ctle}, fb {fb}: {width:.2f} UI at 1e-12\n"
                   f"{frontend.NOISE_PINS_MV:g} mV rms pin noise (white to {frontend.NOISE_BAND_HZ / 1e9:g} GHz), "
                   f"{budget.RJ_PS:g} ps rms RJ, {budget.RESIDUAL_OFFSET_MV:g} mV offset, random data", fontsize=9)
    figure.tight_layout()
    save_png(figure, path)
    return width


def main(argv):
    from wolim.cpu import CpuClock
    from wolim.bring_up import codes_on

    params_path, path = argv
    try:
        measured = json.loads(pathlib.Path(params_path).read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{params_path} is not JSON: {error}") from error
    _, codes = codes_on(measured, pathlib.Path("build/bathtub") / pathlib.Path(params_path).stem, CpuClock())
    ctle, fb = codes["ctle"], codes["fb"]
    width = plot_bathtub(params_path, path, ctle, fb)
    print(f"{path}: CTLE {ctle}, fb {fb}, width {width:.3f} UI at 1e-12 (model estimate)")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"model plots failed: {error}", file=sys.stderr)
        sys.exit(1)
