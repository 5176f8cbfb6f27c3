# ------------------------------------------------------------------------------
# snapshot.py : small PNG of a drawn cell, for klayout -zz
# ------------------------------------------------------------------------------

# Run as: klayout -zz -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd lyp=LAYERS.lyp] [-rd width=800]

import pya

width = int(globals().get("width", "800"))
view = pya.LayoutView()
view.load_layout(gds, 0)
if globals().get("lyp"):
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.bbox()
height = max(1, int(round(width * box.height() / max(1, box.width()))))
view.save_image(png, width, height)
