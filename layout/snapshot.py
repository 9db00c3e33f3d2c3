# ==========================================================================
# snapshot.py  PNG of a drawn block for the documents
# ==========================================================================

# Made by `make layout`, which runs
#   klayout -zz -r layout/snapshot.py -rd gds=build/layout/CELL.gds -rd png=doc/figures/layout_CELL.png

import os
import pya

TECH = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(TECH)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 640, 480)
