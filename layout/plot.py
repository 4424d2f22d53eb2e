# ---------------------------------------------------------------------------
# plot.py   Picture of the drawn kakdif core
# ---------------------------------------------------------------------------

import os

import pya

SOURCE = os.environ.get("KAKDIF_GDS", "build/layout/kakdif_core.gds")
IMAGE = os.environ.get("KAKDIF_PNG", "layout/kakdif_core.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SIZE = 800

# The shield on TopMetal2 and its slits would hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (36, 0), (126, 0),
         (14, 0)}

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(IMAGE, SIZE, SIZE)
print(f"plot.py: {IMAGE}")
