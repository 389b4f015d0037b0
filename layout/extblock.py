"""Adds the EXTBlock that Magic leaves out over every rppd bar of a GDS, in the bar's own cell."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)
# Magic reads a body as rppd only under EXTBlock, and Rppd.d wants 0.18 um of it around the whole poly
ENCLOSURE_UM = 0.18


def shapes(layout, cell, spec):
    index = layout.find_layer(*spec)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def add_extblock(layout):
    """EXTBlock rectangles added, by cell name; a bar that has its EXTBlock already is left alone."""
    target = layout.layer(*EXTBLOCK)
    grow = round(ENCLOSURE_UM / layout.dbu)
    added = {}
    for cell in layout.each_cell():
        body = (shapes(layout, cell, POLYRES) & shapes(layout, cell, PSD) & shapes(layout, cell, SALBLOCK)) \
            - shapes(layout, cell, NSD)
        if body.is_empty():
            continue
        bars = (shapes(layout, cell, GATPOLY) + shapes(layout, cell, POLYRES)).merged().interacting(body)
        present = db.Region(cell.shapes(target))
        count = 0
        for bar in bars.each():
            box = bar.bbox().enlarged(grow, grow)
            if (db.Region(box) - present).is_empty():
                continue
            cell.shapes(target).insert(box)
            count += 1
        if count:
            added[cell.name] = count
    return added


def main(argv):
    if len(argv) != 1:
        print("usage: extblock.py GDS", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.read(argv[0])
    added = add_extblock(layout)
    layout.write(argv[0])
    cells = ", ".join(f"{name} ({count})" for name, count in sorted(added.items())) or "no cell"
    print(f"extblock: {argv[0]}: EXTBlock added over the rppd bars of {cells}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
