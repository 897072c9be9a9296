#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extblock.py  EXTBlock over every rppd of a Magic GDS
# ---------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), which the kit's decks need to
# see the resistor. It is drawn here as the PCell draws it: the resistor's
# poly grown by the pSD enclosure (Rppd.b, Rppd.d: 0.18 um).
import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE = 0.18


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    unit = layout.dbu
    poly = db.Region(top.begin_shapes_rec(layout.layer(*GAT_POLY))).merged()
    marker = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RES))).merged()
    resistors = (poly.interacting(marker) | marker).merged()
    if marker.is_empty():
        print("extblock: no rppd found", file=sys.stderr)
        return 1
    block = resistors.sized(round(ENCLOSURE / unit)).merged()
    top.shapes(layout.layer(*EXT_BLOCK)).insert(block)
    layout.write(target)
    print(f"extblock: {marker.count()} resistors")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
