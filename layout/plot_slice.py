#!/usr/bin/env python3
# ============================================================================
# plot_slice.py  picture of the drawn column slice
# ============================================================================
"""Render the column slice GDS to a PNG.

    $PYTHON_EXE layout/plot_slice.py build/layout/column_slice.gds doc/column_slice.png
"""
import sys

import klayout.lay as lay

# Implants hide the devices at this scale, so only these are drawn.
# (layer, datatype, colour, stipple index of KLayout's standard set)
SHOWN = [
    (31, 0, 0x9090ff, 1),     # NWell, outline
    (1, 0, 0x00b000, 0),      # Activ
    (5, 0, 0xe00000, 0),      # GatPoly
    (8, 0, 0x2060ff, 5),      # Metal1
    (10, 0, 0xd0a000, 9),     # Metal2
    (30, 0, 0xa000c0, 10),    # Metal3
    (50, 0, 0x008080, 11),    # Metal4
    (6, 0, 0x000000, 0),      # Cont
    (19, 0, 0x404040, 0),     # Via1
]
HEIGHT_PIXELS = 1100


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for number, datatype, colour, stipple in SHOWN:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    width = max(1, int(HEIGHT_PIXELS * box.width() / box.height()))
    view.save_image_with_options(png, width, HEIGHT_PIXELS, 1, 2, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
