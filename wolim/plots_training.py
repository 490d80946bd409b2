"""Plots the training errors of a tt bring-up on model words into doc/training_tt.png."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wolim.logic import bring_up  # noqa: E402
from wolim.logic_harness import ROOT, corner_params  # noqa: E402

OUTPUT = ROOT / "doc" / "training_tt.png"
GENERATOR = "make training-plot"
BITS = 2048


def main():
    params, name = corner_params("tt")
    outcome = bring_up(params, ROOT / "build" / "training_plot")
    pairs = [(ctle, fb) for ctle in range(7) for fb in range(4)]
    plus = np.array([outcome["training"].get(pair, {}).get("plus", np.nan) for pair in pairs], float)
    minus = np.array([outcome["training"].get(pair, {}).get("minus", np.nan) for pair in pairs], float)
    x = np.arange(len(pairs))

    figure, axis = plt.subplots(figsize=(6.4, 3.0), dpi=100)
    axis.bar(x - 0.2, plus + 0.5, width=0.4, label="+4 codes")
    axis.bar(x + 0.2, minus + 0.5, width=0.4, label="-4 codes")
    axis.set_yscale("log")
    axis.set_ylim(0.4, 2 * BITS)
    axis.set_xticks(x[::4], [f"CTLE {ctle}" for ctle in range(7)], fontsize=8)
    axis.set_xlabel("pair (feedback code 0 to 3 within each CTLE code)", fontsize=8)
    axis.set_ylabel(f"checker errors in {BITS} bits (+0.5)", fontsize=8)
    chosen = f"chosen CTLE {outcome['ctle']}, FB {outcome['fb']}, widest offset {outcome['train_width']}"
    axis.set_title(f"{GENERATOR}: RTL training on model words, {name}\n{chosen}", fontsize=8)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {chosen}")


if __name__ == "__main__":
    main()
