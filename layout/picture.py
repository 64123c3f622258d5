# ----------------------------------------------------------------------------
# picture.py    PNG of a drawn cell, with no display
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width, height = (int(n) for n in sys.argv[3:5]) if len(sys.argv) > 4 else (800, 640)

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
