# ============================================================================
# plot_layout.py   doc/dt_array.png from the drawn array's GDS
# ============================================================================
# klayout -zz -r scripts/plot_layout.py   (from the project's root, after
# make layout)

import os

import pya

GDS = "build/layout/dt_array.gds"
PNG = "doc/dt_array.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1200, 440

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {PNG}")
