"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Place the top cells of several layouts side by side, 20 um apart
*sources, target = sys.argv[1:]
layout = db.Layout()
picture = layout.create_cell("picture")
x = 0.0
for source in sources:
    part = db.Layout()
    part.read(source)
    if part.dbu != layout.dbu:
        layout.dbu = part.dbu
    cell = layout.create_cell(part.top_cell().name)
    cell.copy_tree(part.top_cell())
    box = cell.dbbox()
    picture.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    x += box.width() + 20.0

# Render with the PDK's own layer colours
view = lay.LayoutView()
view.show_layout(layout, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
# A single cell much wider than tall, such as a row of gates, gets a strip of its own shape
bounds = picture.dbbox()
if len(sources) > 1:
    width, height = 1200, 700
elif bounds.width() > 2 * bounds.height():
    width, height = 1200, round(1200 * bounds.height() / bounds.width()) + 40
else:
    width, height = 560, 900
view.save_image(target, width, height)
print(f"wrote {target}")
