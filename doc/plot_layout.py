#!/usr/bin/env python3
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 900  # pixels


def plot(cell, gds, png):
    if not gds.is_file():
        raise SystemExit(f"plot_layout.py: {gds} is missing, run make layout")
    if not LAYERS.is_file():
        raise SystemExit(f"plot_layout.py: layer properties {LAYERS} are missing (check PDK_ROOT)")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image(str(png), WIDTH, height)
    print(f"{png}: {cell}, {box.width():.1f} x {box.height():.1f} um")


def main(cells):
    for cell in cells:
        plot(cell, ROOT / f"build/layout/{cell}.gds", ROOT / f"doc/plots/{cell}.png")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or ["amux_ota", "amux_switch"]))
