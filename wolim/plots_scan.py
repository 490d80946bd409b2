"""Plots an RTL margin scan at tt over the model's contour into doc/margin_scan_tt.png."""

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from wolim import margin  # noqa: E402
from wolim.logic import margin_scan  # noqa: E402
from wolim.logic_harness import ROOT, corner_params  # noqa: E402
from wolim.plots import save_png  # noqa: E402

OUTPUT = ROOT / "doc" / "margin_scan_tt.png"
GENERATOR = "make scan-plot"
SEED = 1


def main():
    params, name = corner_params("tt")
    scan = margin_scan(params, ROOT / "build" / "scan_plot", seed=SEED)
    result = margin.compare(params, scan, seed=SEED)
    geometry = scan["geometry"]
    rows, step = geometry["rows"], geometry["os_step"]
    reach = step * (rows // 2)

    # the model on every DAC code of the scan's span
    steps = np.arange(-reach, reach + 1)
    codes = [int(code) if 0 <= code < margin.OS_CODES else None for code in scan["trim"] + steps]
    chance = margin.pass_probability(params, scan["ctle"], scan["fb"], codes, result["histogram"],
                                     geometry["burst"])

    figure, axis = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axis.contourf(margin.OFFSETS, steps, chance, levels=[0.5, 1.01], colors=["#d8e8f4"])
    axis.contour(margin.OFFSETS, steps, chance, levels=[0.5], colors=["tab:blue"], linewidths=1.2)
    row_steps = step * (np.arange(rows) - rows // 2)
    column, row = np.meshgrid(margin.OFFSETS, row_steps)
    passes = result["passes"]
    axis.scatter(column[passes], row[passes], marker="s", s=30, color="tab:green", label="scan: clean burst")
    axis.scatter(column[~passes], row[~passes], marker="x", s=20, color="tab:red", label="scan: errors")
    axis.plot([], [], color="tab:blue", label="model: clean burst half the time")
    axis.set_xticks(margin.OFFSETS[::2])
    axis.set_xlim(margin.OFFSETS[0] - 0.6, margin.OFFSETS[-1] + 0.6)
    axis.set_ylim(-reach - 2, reach + 2)
    axis.set_xlabel("data phase offset (PI codes)", fontsize=8)
    axis.set_ylabel(f"offset code against the trimmed {scan['trim']}", fontsize=8)
    axis.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.13), ncol=3, frameon=False)
    bits = geometry["burst"] * margin.UPDATE_BITS
    axis.set_title(f"{GENERATOR}: scan bench's RTL margin scan on the tt model ({name}), CTLE {scan['ctle']}, "
                   f"fb {scan['fb']}\nwidth {result['width_codes']:.0f} codes, model {result['model_width_codes']:.1f} "
                   f"expected; {bits}-bit bursts, PRBS7, 0 ppm, seed {SEED}", fontsize=8)
    figure.tight_layout()
    save_png(figure, OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}: width {result['width_codes']:.0f} codes, "
          f"model {result['model_width_codes']:.2f}")


if __name__ == "__main__":
    main()
