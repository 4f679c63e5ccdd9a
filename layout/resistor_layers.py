"""EXTBlock (111/0) on every rppd and rhigh and nSD (7/0) on every rhigh, which Magic's GDS lacks.

Both are drawn over the resistor's pSD (14/0), as in the kit's own cells.
"""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    nsd = layout.layer(*NSD)
    changed = 0
    for cell in layout.each_cell():
        name = cell.name
        if not (name.startswith("rppd_") or name.startswith("rhigh_")):
            continue
        region = db.Region(cell.shapes(psd))
        if region.is_empty():
            raise SystemExit("%s: resistor cell %s has no pSD" % (path, name))
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(region)
        if name.startswith("rhigh_"):
            cell.shapes(nsd).clear()
            cell.shapes(nsd).insert(region)
        changed += 1
    layout.write(path)
    return changed


def main(paths):
    for path in paths:
        print("%s: %d resistor cells" % (path, add_layers(path)))


if __name__ == "__main__":
    main(sys.argv[1:])
