"""Render a GDS to a small PNG (the layout view the report shows), with the kit's layer colours.
   klayout -zz -r flow/layout_png.py -rd gds=X.gds -rd png=X.png"""
import os

import klayout.lay as lay

lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view = lay.LayoutView()
view.load_layout(gds, False)          # noqa: F821 (gds, png come from -rd)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 400)       # noqa: F821
