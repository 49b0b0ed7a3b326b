#!/usr/bin/env python3
"""PNG of the drawn pf_mem, run with the klayout module's Python ($PYTHON_EXE)."""
import argparse

import klayout.db as db
import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow, 5 hatched)
LAYERS = [
    ((64, 20), 0xccccee, 1, "nwell"),
    ((65, 20), 0x33aa33, 0, "diff"),
    ((65, 44), 0x88cc44, 0, "tap"),
    ((125, 44), 0xffaaff, 1, "lvtn"),
    ((86, 20), 0xff8800, 1, "rpm"),
    ((66, 20), 0xdd2222, 0, "poly"),
    ((66, 13), 0x882222, 0, "poly resistor"),
    ((67, 20), 0x8866dd, 5, "li"),
    ((68, 20), 0x3377ff, 5, "met1"),
    ((69, 20), 0xee66aa, 5, "met2"),
    ((70, 20), 0x22bbbb, 5, "met3"),
    ((89, 44), 0x555555, 1, "capm"),
    ((71, 20), 0xbb9922, 5, "met4"),
    ((72, 20), 0x777700, 1, "met5"),
]

parser = argparse.ArgumentParser()
parser.add_argument("gds", nargs="?", default="build/gds/pf_mem.gds")
parser.add_argument("png", nargs="?", default="doc/pf_mem_layout.png")
parser.add_argument("--size", type=int, default=1000)
parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
options = parser.parse_args()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
index = view.load_layout(options.gds, True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, pattern, name in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.name = name
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = pattern
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
for number in (68, 69, 70, 71):
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/5@{index + 1}"
    properties.frame_color = properties.fill_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
if options.window:
    view.zoom_box(db.DBox(*options.window))
else:
    view.zoom_fit()
box = view.box()
height = round(options.size * box.height() / box.width())
view.save_image_with_options(options.png, options.size, height, 0, 0, 0, db.DBox(), False)
