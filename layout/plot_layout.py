import os
import sys

import pya

GDS = os.environ.get("GDS", "build/layout/alap_core.gds")
PNG = os.environ.get("PNG", "build/pictures/layout_core.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers only, so the plot shows devices, resistor bodies, wiring and plates
SHOWN = {(1, 0), (5, 0), (128, 0), (14, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (134, 0)}

if not os.path.isfile(GDS):
    sys.exit(f"{GDS}: no such file")
view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(LYP)
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG) or ".", exist_ok=True)
box = view.active_cellview().cell.dbbox()
height = 900
view.save_image(PNG, round(height * box.width() / box.height()), height)
print(f"{PNG}: {os.path.getsize(PNG)} bytes")
