# ==============================================================================
# path_outline.py: XOR of GDS path outlines against altis's reading
# ==============================================================================

import sys

import klayout.db as db

paths_file, outlines_file = sys.argv[1], sys.argv[2]
paths = db.Layout()
paths.read(paths_file)
outlines = db.Layout()
outlines.read(outlines_file)

for cell in paths.each_cell():
    drawn = db.Region(cell.begin_shapes_rec(paths.layer(10, 0)))
    drawn.merge()
    other = outlines.cell(cell.name)
    if other is None:
        print(f"{cell.name} missing")
        continue
    read = db.Region(other.begin_shapes_rec(outlines.layer(11, 0)))
    read.merge()
    print(f"{cell.name} {(drawn ^ read).area()} {drawn.area()}")
