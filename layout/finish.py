"""Finish the GDS that layout/kitemirror.tcl writes: mark the rppd bodies and split out the blocks.

Magic's GDS output leaves EXTBlock (111/0) out, and without it the kit's extraction sees no
resistor, so every PolyRes body gets the marker, grown by 0.18 um (rule Rppd.d). Magic writes
the macro once: a cell written a second time in one session lost the pSD over its rppd body,
so each block's GDS is cut from the macro's here.
"""
import os
import sys

import klayout.db as db

POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROWTH_UM = 0.18
BLOCKS = ("gm_in", "gm_fb", "gm_out", "cmfb", "bias")


def mark(layout):
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROWTH_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(body.sized(grow))
        count += body.count()
    return count


def finish(macro_path):
    layout = db.Layout()
    layout.read(macro_path)
    count = mark(layout)
    if count == 0:
        sys.exit(f"{macro_path}: no rppd body found")
    layout.write(macro_path)
    print(f"{macro_path}: EXTBlock over {count} rppd bodies")
    folder = os.path.dirname(macro_path)
    for block in BLOCKS:
        cell = layout.cell(block)
        if cell is None:
            sys.exit(f"{macro_path}: block {block} is missing")
        options = db.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        path = os.path.join(folder, f"{block}.gds")
        layout.write(path, options)
        print(f"{path}: cut from the macro")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: finish.py MACRO.gds")
    finish(sys.argv[1])
