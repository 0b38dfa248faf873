#!/usr/bin/env python3
import sys
from pathlib import Path

import klayout.db as db

GATPOLY = (5, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Rppd.d and Rhi.e ask 0.18 um of EXTBlock around the resistor's poly, and EXTB.b 0.31 um
# between blocks, so gaps under 0.31 um between neighbours are closed.
POLY_ENCLOSURE_UM = 0.18
EXTBLOCK_SPACE_UM = 0.31


def fail(message):
    print(f"finish_gds: {message}", file=sys.stderr)
    sys.exit(1)


def resistor_poly(layout, top):
    """Every resistor's poly in top's coordinates, and the part of it in rhigh cells."""
    gatpoly = layout.find_layer(*GATPOLY)
    polyres = layout.find_layer(*POLYRES)
    if gatpoly is None or polyres is None:
        return db.Region(), db.Region()

    # Magic draws the body on PolyRes and only the heads on GatPoly.
    marker = db.Region(top.begin_shapes_rec(polyres))
    poly = (db.Region(top.begin_shapes_rec(gatpoly)) + marker).merged()
    resistors = poly.interacting(marker)

    rhigh = db.Region()
    shapes = top.begin_shapes_rec(gatpoly)
    while not shapes.at_end():
        if layout.cell(shapes.cell_index()).name.startswith("rhigh"):
            rhigh.insert(shapes.shape().polygon.transformed(shapes.trans()))
        shapes.next()
    return resistors, resistors.interacting(rhigh)


def finish(source, target):
    if not Path(source).is_file():
        fail(f"no such GDS: {source}")
    layout = db.Layout()
    try:
        layout.read(str(source))
    except RuntimeError as error:
        fail(f"cannot read {source}: {error}")
    tops = list(layout.top_cells())
    if len(tops) != 1:
        fail(f"{source} has {len(tops)} top cells, expected one")
    top = tops[0]

    grow = round(POLY_ENCLOSURE_UM / layout.dbu)
    close = round(EXTBLOCK_SPACE_UM / layout.dbu / 2)
    resistors, rhigh = resistor_poly(layout, top)

    block = resistors.sized(grow).sized(close).sized(-close).merged()
    existing = db.Region(top.begin_shapes_rec(layout.layer(*EXTBLOCK)))
    top.shapes(layout.layer(*EXTBLOCK)).insert(block - existing)

    # Magic's rhigh is written with pSD alone; the kit's own cell has nSD over it as well.
    implant = rhigh.sized(grow).merged()
    top.shapes(layout.layer(*NSD)).insert(implant)

    layout.write(str(target))
    print(f"finish_gds: {top.name}: EXTBlock over {resistors.count()} resistors, "
          f"nSD over {rhigh.count()} rhigh, written to {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        fail("usage: finish_gds.py IN.gds OUT.gds")
    finish(sys.argv[1], sys.argv[2])
