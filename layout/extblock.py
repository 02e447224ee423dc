"""Add EXTBlock (111/0) over the rppd resistors of a GDS, which Magic leaves out.

A block with no rppd resistor is written unchanged.

The block is the pSD that Magic draws around the resistors, which already encloses their poly,
heads included, by 0.18 um (Rppd.d) and is merged across the gaps of an array.
"""

import sys

import klayout.db as db

POLY, PSD, RESISTOR, EXTBLOCK = (5, 0), (14, 0), (128, 0), (111, 0)


def add_extblock(layout, cell):
    flat = lambda layer: db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    resistors = flat(POLY).interacting(flat(RESISTOR))
    if resistors.is_empty():
        return
    cell.shapes(layout.layer(*EXTBLOCK)).insert(flat(PSD).merged().interacting(resistors))


def main(source, target, top):
    layout = db.Layout()
    layout.read(source)
    if not layout.has_cell(top):
        raise SystemExit(f"{source} has no cell {top}")
    add_extblock(layout, layout.cell(top))
    layout.write(target)


if __name__ == "__main__":
    main(*sys.argv[1:])
