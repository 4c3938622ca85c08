"""Picture of the drawn core: $PYTHON_EXE layout/png.py [GDS] [PNG] (defaults: build/layout/cmp_core.gds, docs/cmp_core_layout.png)."""
import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/cmp_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "docs/cmp_core_layout.png"
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(lyp)
# TopMetal1 would hide the caps' plates; keep metal5 and below, and the cap
for layer in view.each_layer():
    if layer.source_layer in (126, 134):
        layer.visible = False
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = 900
view.save_image_with_options(png, round(height * box.width() / box.height()), height, 1, 2, 0, box, False)
