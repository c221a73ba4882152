# klayout -zz -r doc/layout_png.py -rd gds=build/gds/source_pair.gds -rd png=doc/source_pair.png
import os

import pya

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, int(globals().get("width", 400)), int(globals().get("height", 700)))
