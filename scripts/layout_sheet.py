#!/usr/bin/env python3
# the drawn leaves side by side on one picture, each named with its area
# below it, bottoms aligned and in the order given
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 4:
    sys.exit("usage: layout_sheet.py LYP PNG GDS...")
properties, png = sys.argv[1:3]
paths = sys.argv[3:]

sheet = db.Layout()
sheet.dbu = 0.001
top = sheet.create_cell("leaves")
# names on the text purpose of Metal2, which the kit's properties show
label = sheet.layer(10, 25)
gap = 10.0
x = 0.0
for path in paths:
    if not os.path.isfile(path):
        sys.exit(f"layout_sheet: {path}: no such file")
    name = os.path.splitext(os.path.basename(path))[0]
    source = db.Layout()
    source.read(path)
    cell = source.cell(name)
    if cell is None:
        sys.exit(f"layout_sheet: {path}: no cell {name}")
    target = sheet.create_cell(name)
    target.copy_tree(cell)
    box = target.dbbox()
    top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
    area = box.width() * box.height()
    for line, words in enumerate((name, f"{area:.0f} um2")):
        text = db.DText(words, x, -5.0 - 5.0 * line)
        text.size = 3.0
        top.shapes(label).insert(text)
    x += max(box.width(), 40.0) + gap

path = os.path.splitext(png)[0] + ".gds"
sheet.write(path)
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "3")
view.load_layout(path, properties, True)
view.max_hier()
# the labels lie outside the cells' boxes, so the view takes room for them
bounds = top.dbbox()
view.zoom_box(db.DBox(bounds.left - 2.0, bounds.bottom - 16.0, x, bounds.top + 2.0))
view.save_image(png, 1400, 420)
os.remove(path)
