"""Generates doc/core_layout.png, the picture of the core layout, from the GDS that make layout writes.

Usage: picture.py build/layout/core.gds doc/core_layout.png
"""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour, dithered
LAYERS = {
    (31, 0): ("#b0b0ff", True),   # NWell
    (1, 0): ("#30c030", False),   # Activ
    (5, 0): ("#d02020", False),   # GatPoly
    (128, 0): ("#602060", False),  # PolyRes
    (8, 0): ("#2040ff", False),   # Metal1
    (10, 0): ("#c0c000", False),  # Metal2
    (30, 0): ("#00b0b0", False),  # Metal3
    (50, 0): ("#c000c0", False),  # Metal4
    (67, 0): ("#909090", True),   # Metal5
    (36, 0): ("#804000", True),   # MIM
    (126, 0): ("#ff9000", True),  # TopMetal1
}

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
layout = view.cellview(index).layout()
view.clear_layers()
for (number, datatype), (colour, dithered) in LAYERS.items():
    properties = lay.LayerProperties()
    properties.source = f"{number}/{datatype}@{index + 1}"
    properties.fill_color = int(colour[1:], 16)
    properties.frame_color = int(colour[1:], 16)
    properties.dither_pattern = 5 if dithered else 0
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1200)
print(f"picture.py: generated {png} from {gds}")
