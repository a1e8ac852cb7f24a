#!/usr/bin/env python3
# ============================================================================
# extblock.py   adds EXTBlock to the rppd cells of a Magic GDS
# ============================================================================
# Magic's rppd generator writes no EXTBlock (111/0). The layer is added over
# the resistor poly with the 0.18 um enclosure of the SG13G2 Layout Rules
# (section Rppd), in the rppd cells themselves.

import sys

import klayout.db as db

ENCLOSURE_UM = 0.18
GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = [layout.find_layer(*pair) for pair in (GATPOLY, POLYRES)]
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        area = db.Box()
        for layer in poly:
            if layer is not None:
                area += cell.bbox_per_layer(layer)
        if area.empty():
            raise ValueError(f"{path}: cell {cell.name} holds no resistor poly")
        cell.shapes(extblock).clear()
        cell.shapes(extblock).insert(area.enlarged(grow, grow))
        count += 1
    if count == 0:
        raise ValueError(f"{path}: no rppd cell")
    layout.write(path)
    return count


def main(argv):
    if len(argv) != 2:
        print("usage: extblock.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        count = add_extblock(argv[1])
    except (OSError, RuntimeError, ValueError) as error:
        print(f"extblock.py: {error}", file=sys.stderr)
        return 1
    print(f"extblock.py: EXTBlock added to {count} rppd cells in {argv[1]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
