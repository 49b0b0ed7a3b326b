# Image of the routed pf_seq, for klayout -zz -rd gds=GDS -rd png=PNG -r flow/layout_png.py
import os

import pya

# diffusion, poly, li1, met1 to met5 and their cuts, and the cell boundary
SHOWN = {(65, 20), (66, 20), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44),
         (70, 20), (70, 44), (71, 20), (71, 44), (72, 20), (235, 4)}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms/sky130hd/sky130hd.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image_with_options(png, 640, 640, 0, 0, 0, pya.DBox(), False)
