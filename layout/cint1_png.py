# ==================================================================================================
# cint1_png.py: picture of the drawn section 1
# ==================================================================================================
# doc/cint1-layout.png: a picture of the drawn section 1, from the GDS that layout/cint1.py writes.
#
#   klayout -zz -rd gds=build/layout/cint1.gds -rd png=doc/cint1-layout.png -r layout/cint1_png.py
#
# Shown: wells, active, poly, the resistors' bodies, Metal1 to TopMetal1 and the MIM; contacts, vias,
# texts and the kit's marker layers are hidden, so that the floor plan reads at this size.
import os

import pya

gds = globals().get("gds", "build/layout/cint1.gds")
png = globals().get("png", "doc/cint1-layout.png")
SHOWN = {(31, 0), (1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0)}

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 720)
print(f"wrote {png}")
