#!/usr/bin/env python3
"""Picture of the drawn array: devices, carrier tree, drain straps and trunks, vss straps."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer: colour and KLayout's fill pattern (0 solid, 5 and 9 hatched)
LAYERS = {
    (1, 0): (0x2e9e3a, 0),      # Activ
    (5, 0): (0xc82828, 0),      # GatPoly
    (36, 0): (0x00b8c8, 0),     # MIM
    (50, 0): (0xb8a000, 0),     # Metal4, tree verticals and margin lines
    (67, 0): (0xe07000, 0),     # Metal5, tree horizontals and collectors
    (126, 0): (0x8a4a10, 5),    # TopMetal1, drain straps and vss trunk
    (134, 0): (0x505050, 9),    # TopMetal2, vss straps, drain trunks, leads
}


def main(gds, png, size=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in LAYERS
        if key in LAYERS:
            colour, pattern = LAYERS[key]
            props.fill_color = props.frame_color = colour
            props.dither_pattern = pattern
        view.set_layer_properties(entry, props)
        entry.next()
    view.zoom_fit()
    view.save_image(png, size, size)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(*sys.argv[1:])
