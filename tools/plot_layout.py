#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  -  generates doc/img/vco_layout.png from the VCO's GDS
# ==============================================================================
"""Usage: plot_layout.py LAYOUT.gds OUTPUT.png

Runs under a Python that has the klayout module ($PYTHON_EXE on this machine).
"""

import sys

import klayout.lay as lay

WIDTH = 1400
HEIGHT = 900

# drawn layers and their fill, bottom to top
STYLE = [
    ((64, 20), 0x8c8cff, "nwell"),
    ((65, 20), 0x2fa82f, "diff"),
    ((65, 44), 0x7fd17f, "tap"),
    ((66, 20), 0xd43030, "poly"),
    ((66, 13), 0xffb000, "polyres"),
    ((67, 20), 0xa04fd0, "li"),
    ((68, 20), 0x3a7ad9, "met1"),
    ((69, 20), 0xd98c3a, "met2"),
    ((70, 20), 0x3ac2c2, "met3"),
    ((89, 44), 0x8a6d3b, "capm"),
    ((71, 20), 0xcf3aa6, "met4"),
]


def main(layout, output):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(layout, True)
    for (layer, datatype), color, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = color
        props.frame_color = color
        props.dither_pattern = 5
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
