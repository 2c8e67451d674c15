#------------------------------------------------------------------------------
# core_layout.py  plot of the four drawn core blocks
#------------------------------------------------------------------------------
# Usage: $PYTHON_EXE doc/plots/core_layout.py   (after make layout)
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["tail", "trim_pair", "latch", "preamp"]
GAP_UM = 8.0
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# side by side, bottoms aligned
sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("core_blocks")
x = 0.0
for name in CELLS:
    path = f"build/layout/{name}.gds"
    if not os.path.exists(path):
        sys.exit(f"core_layout.py: {path} is missing (run make layout)")
    part = db.Layout()
    part.read(path)
    cell = sheet.create_cell(name)
    cell.copy_tree(part.cell(name))
    box = cell.dbbox()
    top.insert(db.DCellInstArray(cell.cell_index(),
                                 db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP_UM
merged = "build/layout/core_blocks.gds"
sheet.write(merged)

view = lay.LayoutView()
view.load_layout(merged, True)
if os.path.exists(LYP):
    view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/plots/core_layout.png", 1400, 900)
print("core_layout.py: doc/plots/core_layout.png")
