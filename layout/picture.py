import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
layers = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = lay.LayoutView()
view.load_layout(gds)
pdk = __import__("os").environ.get("PDK_ROOT", "")
if pdk:
    view.load_layer_props(pdk + layers)
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 900)
