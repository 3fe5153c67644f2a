# Pump core layout picture
import os

import pya

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
LYP = os.path.join(PDK_ROOT, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {(64, 18), (64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (75, 20)}

# load the layout with the kit's colours
print(f"plotting {gds} to {png}")
view = pya.LayoutView()
view.load_layout(gds, 0)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()

# hide the implants, cuts and markers
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 900, 1040)
print(f"wrote {png}")
