# bounding box of a GDS's top cell, in um2, by KLayout
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: area.py GDS")
layout = db.Layout()
try:
    layout.read(sys.argv[1])
except RuntimeError as error:
    sys.exit(f"{sys.argv[1]}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    sys.exit(f"{sys.argv[1]}: {len(tops)} top cells, expected one")
box = tops[0].dbbox()
if box.empty():
    sys.exit(f"{sys.argv[1]}: the top cell is empty")
print(f"width_um = {box.width():.3f}")
print(f"height_um = {box.height():.3f}")
print(f"area_um2 = {box.width() * box.height():.4f}")
