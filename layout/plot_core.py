# =============================================================================
# plot_core.py  PNG picture of the drawn WOLRA core
# =============================================================================

import os
from pathlib import Path

import klayout.lay

ROOT   = Path(__file__).resolve().parent.parent
GDS    = ROOT / "build/layout/wolra_core.gds"
PNG    = ROOT / "doc/wolra_core_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH  = 900

# drawing layers shown: wells, diffusion, poly, li1 and metal1 to metal4
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20),
         (68, 20), (69, 20), (70, 20), (71, 20)}

view = klayout.lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
view.load_layout(str(GDS), True)
view.load_layer_props(str(LAYERS))

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layer.next()

view.max_hier()
view.zoom_fit()
box = view.cellview(0).cell.dbbox().enlarged(1, 1)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(str(PNG), WIDTH, height, 0, 1, 0, box, False)
print(f"{PNG.relative_to(ROOT)}: {WIDTH} x {height} px, {PNG.stat().st_size // 1024} kB")
