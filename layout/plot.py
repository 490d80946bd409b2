#!/usr/bin/env python3
"""Draws doc/ctle_layout.png, the plot of the drawn CTLE, from build/gds/ctle.gds."""
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(gds=ROOT / "build/gds/ctle.gds", png=ROOT / "doc/ctle_layout.png", width=1000):
    if not gds.exists():
        sys.exit(f"no layout at {gds}: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.8")
    view.set_config("text-font", "2")
    view.load_layout(str(gds))
    view.load_layer_props(str(PROPERTIES))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = round(width * (box.height() + 2) / (box.width() + 2))
    view.save_image(str(png), width, height)


if __name__ == "__main__":
    main(*(Path(arg) for arg in sys.argv[1:3]))
