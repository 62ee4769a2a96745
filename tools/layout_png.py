"""Renders a GDS to a small PNG with the kit's layer colours.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/layout/core.gds \
        -rd png=doc/core_layout.png -r tools/layout_png.py
"""

import os

import pya

WIDTH, HEIGHT = 1200, 600

view = pya.LayoutView()
view.load_layout(gds, False)
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if not os.path.isfile(properties):
    raise SystemExit(f"no layer properties at {properties}")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
