#!/usr/bin/env python3
"""docs/core.png: the drawn blocks of the core side by side (build/gds/*.gds of those named), one
small picture in the kit's KLayout colours. Usage: picture.py OUT.png BLOCK..."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

root = Path(__file__).resolve().parent.parent
out, names = sys.argv[1], sys.argv[2:]
ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("core")
x = 0
for name in names:
    part = db.Layout()
    part.read(str(root / "build" / "gds" / f"{name}.gds"))
    cell = ly.create_cell(name)
    cell.copy_tree(part.top_cell())
    box = cell.bbox()
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
    x += box.width() + 5000
tmp = root / "build" / "gds" / "core_picture.gds"
ly.write(str(tmp))
view = lay.LayoutView()
view.load_layout(str(tmp), True)
view.load_layer_props(str(Path("/opt/pdk/sky130A/libs.tech/klayout/tech/sky130A.lyp")))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
bb = top.dbbox()
w = 1000
view.save_image(out, w, int(w * bb.height() / bb.width()) + 20)
