# Writes doc/lna_core.png, a picture of the drawn core: klayout -zz -r layout/plot_lna_core.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds", os.path.join(ROOT, "build/layout/lna_core.gds"))
PNG = globals().get("png", os.path.join(ROOT, "doc/lna_core.png"))

# layers shown, bottom up: Activ, GatPoly, Metal1 to Metal5, MIM, TopMetal1, TopMetal2
SHOWN = [((1, 0), "#00c000"), ((5, 0), "#c00000"), ((8, 0), "#3050ff"), ((10, 0), "#c0a000"),
         ((30, 0), "#a040c0"), ((50, 0), "#00a0a0"), ((67, 0), "#ff8000"), ((36, 0), "#606060"),
         ((126, 0), "#ff40a0"), ((134, 0), "#404040")]

view = pya.LayoutView()
index = view.load_layout(GDS, False)
view.clear_layers()
for (number, datatype), color in SHOWN:
    props = pya.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = props.frame_color = int(color[1:], 16)
    props.dither_pattern = 5
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier_levels = 20
view.zoom_fit()
view.save_image(PNG, 900, 600)
print(f"wrote {PNG}")
