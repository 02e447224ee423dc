"""A small PNG of the drawn core from its GDS, in the kit's layer colours."""

import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers shown: diffusion, poly, wells, metals, MIM; implants, blocks and markers are left out
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (128, 0)}


def main(gds, properties, png, width="1000"):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    view.zoom_box(box)
    pixels = int(width)
    view.save_image(png, pixels, round(pixels * box.height() / box.width()))


if __name__ == "__main__":
    main(*sys.argv[1:])
