"""Add the EXTBlock (111/0) marker over poly-resistor bodies in a Magic GDS.

Magic's GDS output carries no EXTBlock over rppd, and without it the kit's
KLayout LVS (polyres_mk = PolyRes AND EXTBlock) and Magic's own GDS reader
do not see the resistor. The marker is drawn exactly on the PolyRes (128/0)
body in the cell that holds it, so the hierarchy stays intact and EXTB.a/b/c
(width, space 0.31 um; body strips are 0.5 um at >= 0.48 um space) hold.

Usage: gds_mark_rppd.py <in.gds> <out.gds>
Prints one JSON line {"marked": n, "cells": {cell: n}, "bbox_um": [w, h]} (bbox of the top
cell, for the report); exit 1 on error.
"""
import json
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 1
    layout = db.Layout()
    layout.read(argv[1])
    l_res = layout.find_layer(*POLYRES)
    l_ext = layout.layer(*EXTBLOCK)
    cells = {}
    total = 0
    if l_res is not None:
        for cell in layout.each_cell():
            body = db.Region(cell.shapes(l_res)).merged()
            if body.is_empty():
                continue
            # only what is not yet covered, so re-running is harmless
            todo = body - db.Region(cell.shapes(l_ext))
            if todo.is_empty():
                continue
            cell.shapes(l_ext).insert(todo)
            cells[cell.name] = todo.count()
            total += todo.count()
    layout.write(argv[2])
    box = layout.top_cell().dbbox()
    print(json.dumps({"marked": total, "cells": cells, "bbox_um": [round(box.width(), 3), round(box.height(), 3)]},
                     sort_keys=True))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except Exception as exc:  # any failure must stop the flow
        print(f"gds_mark_rppd: {exc}", file=sys.stderr)
        sys.exit(1)
