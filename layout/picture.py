# Layout picture
#
# Writes the PNG of a drawn cell that the documents show, by default the core:
#   klayout -zz -rd gds=build/gds/lna_core.gds -rd png=doc/lna_core_layout.png -r layout/picture.py
#   klayout -zz -rd gds=build/gds/coil_lg.gds -rd png=doc/coil_lg_layout.png -rd size=900x900 -r layout/picture.py

import os

import pya

GDS = globals().get("gds", "build/gds/lna_core.gds")
PNG = globals().get("png", "doc/lna_core_layout.png")
WIDTH, HEIGHT = (int(value) for value in globals().get("size", "1400x560").split("x"))
PROPERTIES = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")

# Hide the layers that only clutter a picture at this scale
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0), (129, 0), (63, 0), (51, 0), (52, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
if os.path.exists(PROPERTIES):
    view.load_layer_props(PROPERTIES)
for properties in view.each_layer():
    if (properties.source_layer, properties.source_datatype) in HIDDEN:
        properties.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"picture: wrote {PNG}")
