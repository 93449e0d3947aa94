import os
import sys

import pya

# klayout -b -r layout/picture.py -rd gds=GDS -rd png=PNG [-rd width=PIXELS]
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
pixels = int(globals().get("width", "1600"))
bbox = view.active_cellview().cell.dbbox()
view.save_image(png, pixels, max(200, int(pixels * bbox.height() / bbox.width())))
