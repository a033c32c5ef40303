import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0)}

source = globals().get("gds", "build/ota.gds")
target = globals().get("out", "doc/ota_layout.png")
if not os.path.isfile(source):
    raise SystemExit(f"plot: no such layout: {source}")
if not os.path.isfile(LAYER_PROPERTIES):
    raise SystemExit(f"plot: no layer properties at {LAYER_PROPERTIES}: is PDK_ROOT set?")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Drawing layers only, so the markers and text layers stay out of the picture
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(target, 1000, 520)
print(f"plot: {target} from {source}")
