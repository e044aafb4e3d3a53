# generates doc/rcs_bitcell_layout.png from build/gds/rcs_bitcell.gds (run make layout first)
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/rcs_bitcell.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/rcs_bitcell_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# implants, markers and cut outlines hide the wiring, so only drawn layers are shown
shown = {(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44), (68, 5), (69, 5)}
# the metal 3 plate and the mim caps cover the whole device area, so they are outlined
outlined = {(70, 20), (89, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    source = (props.source_layer, props.source_datatype)
    props.visible = source in shown
    if source in outlined:
        props.dither_pattern = 1
        props.width = 2
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 900, 700)
