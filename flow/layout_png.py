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
# the picture takes the layout's own aspect (a tall core in a wide frame shrinks to a strip):
# 1200 px on the long side, at least 400 on the short one
box = view.active_cellview().layout().top_cell().dbbox()
w, h = (1200, max(400, round(1200 * box.height() / box.width()))) if box.width() >= box.height() else \
       (max(400, round(1200 * box.width() / box.height())), 1200)
view.save_image(png, w, h)            # noqa: F821
