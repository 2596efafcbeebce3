# ----------------------------------------------------------------------
#  view.py            PNG view of a built layout
# ----------------------------------------------------------------------
# Run as: klayout -zz -r blocks/cdac6/view.py -rd gds=GDS -rd png=PNG
import os

import pya

WIDTH  = 520
HEIGHT = 1280

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821 (set by -rd)
