"""Small PNG figures for the bench reports."""

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from PIL import Image  # noqa: E402

from wolim import measure  # noqa: E402

MAX_TRACES = 300


def plot_eye(t, v, ui, t_start, path, title, sent):
    """Write a two-UI eye diagram of V to PATH and return (height_v, width_ui, centre_phase_ui).

    SENT holds the bits sent, which measure.eye_opening sorts the UI by.
    """
    height, width, centre = measure.eye_opening(t, v, ui, t_start, sent=sent)

    # Traces run from one eye centre to the centre two UI later, so a whole eye sits in the middle
    phase, traces = measure.fold_eye(t, v, ui, t_start + centre * ui)
    points = phase.size
    spans = np.concatenate((traces[:-1], traces[1:]), axis=1)

    # Draw at most a few hundred traces, which keeps the file small on long runs
    if spans.shape[0] > MAX_TRACES:
        spans = spans[np.linspace(0, spans.shape[0] - 1, MAX_TRACES).astype(int)]
    x = np.arange(2 * points) / points
    segments = np.stack((np.broadcast_to(x, spans.shape), spans), axis=-1)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.add_collection(LineCollection(segments, linewidths=0.6, colors="tab:blue", alpha=0.3))
    axes.set_xlim(0, 2)
    margin = 0.05 * (np.ptp(spans) or 1.0)
    axes.set_ylim(spans.min() - margin, spans.max() + margin)
    axes.axvline(1.0, color="tab:red", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title(f"{title}: height {height * 1e3:.0f} mV, width {width:.2f} UI", fontsize=9)
    figure.tight_layout()

    # A 64-colour palette keeps noisy eyes well under 100 kB
    save_png(figure, path, colors=64)
    return height, width, centre


def save_png(figure, path, colors=32):
    """Write FIGURE to PATH as a PNG with a palette of COLORS, and close it."""
    figure.canvas.draw()
    image = Image.fromarray(np.asarray(figure.canvas.buffer_rgba())).convert("RGB")
    plt.close(figure)
    image.quantize(colors=colors).save(path, format="PNG", optimize=True)


def plot_eye_pair(first, second, ui, t_start, t_stop, centre, path, title, labels):
    """Write the two-UI eyes of FIRST and SECOND, (time, volts) each, to PATH, SECOND drawn over FIRST.

    Both are folded on CENTRE, a phase in UI from T_START, so that the eye sits at 1 UI.
    """
    start = t_start + centre * ui
    stop = start + np.floor((t_stop - start) / ui) * ui

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    low, high = np.inf, -np.inf
    for (time, volts), label, colour in zip((first, second), labels, ("tab:orange", "tab:blue")):
        phase, traces = measure.fold_eye(time, volts, ui, start, stop)
        spans = np.concatenate((traces[:-1], traces[1:]), axis=1)
        if spans.shape[0] > MAX_TRACES:
            spans = spans[np.linspace(0, spans.shape[0] - 1, MAX_TRACES).astype(int)]
        x = np.arange(2 * phase.size) / phase.size
        segments = np.stack((np.broadcast_to(x, spans.shape), spans), axis=-1)
        axes.add_collection(LineCollection(segments, linewidths=0.6, colors=colour, alpha=0.3))
        axes.plot([], [], color=colour, label=label)
        low, high = min(low, spans.min()), max(high, spans.max())
    margin = 0.05 * ((high - low) or 1.0)
    axes.set_xlim(0, 2)
    axes.set_ylim(low - margin, high + margin)
    axes.axvline(1.0, color="tab:red", linewidth=0.8)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    axes.set_xlabel("time (UI)")
    axes.set_ylabel("differential voltage (V)")
    axes.set_title(title, fontsize=9)
    axes.legend(loc="upper right", fontsize=8)
    figure.tight_layout()
    save_png(figure, path, colors=64)
