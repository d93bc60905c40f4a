# Layout pictures

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/gds/bqm_core.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/bqm_core_layout.png"
SIZE = int(sys.argv[3]) if len(sys.argv) > 3 else 1600
LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# load the cell with the kit's layer colours
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()

# write a picture sized to the cell's aspect, SIZE pixels along its longer side
box = view.active_cellview().cell.bbox()
if box.height() >= box.width():
    height = SIZE
    width = max(200, round(height * box.width() / box.height()))
else:
    width = SIZE
    height = max(200, round(width * box.height() / box.width()))
view.save_image(PNG, width, height)
print(f"wrote {PNG} ({width} x {height}, {os.path.getsize(PNG) // 1024} kB)")
