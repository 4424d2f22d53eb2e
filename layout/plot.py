# ---------------------------------------------------------------------------
# plot.py   Picture of the drawn kakdif core
# ---------------------------------------------------------------------------

import os

import pya

SOURCE = os.environ.get("KAKDIF_GDS", "build/layout/kakdif_core.gds")
IMAGE = os.environ.get("KAKDIF_PNG", "layout/kakdif_core.png")
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
SIZE = 800

# The capacitor plates and the shield would hide the devices, so the MIM
# is drawn as an outline only.
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (36, 0), (14, 0)}
OUTLINE = {(36, 0)}

view = pya.LayoutView()
view.load_layout(SOURCE, True)
view.load_layer_props(PROPERTIES)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    key = (node.source_layer, node.source_datatype)
    node.visible = key in SHOWN
    if key in OUTLINE:
        node.dither_pattern = 1
        node.width = 2
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(IMAGE, SIZE, SIZE)
print(f"plot.py: {IMAGE}")
