import os
import sys

import pya

GDS = os.environ.get("GDS", "build/layout/dac_core.gds")
PNG = os.environ.get("PNG", "doc/dac_core_layout.png")
SIZE = int(os.environ.get("SIZE", "900"))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# devices filled, wiring in outline
FILLED = {(1, 0), (5, 0), (128, 0)}
OUTLINED = {(31, 0), (30, 0), (50, 0)}

view = pya.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LAYERS)
view.max_hier()
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in FILLED | OUTLINED
    if key in OUTLINED:
        layer.dither_pattern = 1
box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box)
view.save_image(PNG, SIZE, int(SIZE * box.height() / box.width()))
print(f"{PNG}: {box.width():.1f} x {box.height():.1f} um", file=sys.stderr)
