#!/usr/bin/env python3
# ============================================================================
# render.py     Renders each drawn block to a datasheet PNG
# ============================================================================
# Run with $PYTHON_EXE, whose klayout module has the layout view.

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1200
HEIGHT = 900

# Fill, implant and marker layers hide the devices at this scale
HIDDEN = {(94, 20), (95, 20), (86, 20), (93, 44), (66, 13), (235, 4)}


def render(gds, png):
    if not gds.is_file():
        raise FileNotFoundError(f"{gds} is not built; run make layout")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    if LAYER_PROPERTIES.is_file():
        view.load_layer_props(str(LAYER_PROPERTIES))
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        if (node.source_layer, node.source_datatype) in HIDDEN:
            node.visible = False
        properties.next()
    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), WIDTH, HEIGHT)


def main():
    cells = sys.argv[1:] or ["balun"]
    for cell in cells:
        render(ROOT / f"build/gds/{cell}.gds", ROOT / f"doc/figures/layout_{cell}.png")


if __name__ == "__main__":
    main()
