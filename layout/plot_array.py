#!/usr/bin/env python3
# Writes doc/lusmac_array.png, the committed picture of the drawn array, from the built GDS:
#   python3 layout/plot_array.py build/layout/lusmac_array.gds doc/lusmac_array.png
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, fill colour, name: wells and diffusion under poly under the metals
LAYERS = [
    (31, 0, 0x9ac8e0, "NWell"),
    (1, 0, 0x2e9e44, "Activ"),
    (14, 0, 0xc8a040, "pSD"),
    (5, 0, 0xd02020, "GatPoly"),
    (8, 0, 0x3050d0, "Metal1"),
    (10, 0, 0xb040c0, "Metal2"),
    (30, 0, 0xe08020, "Metal3"),
    (50, 0, 0x20a0a0, "Metal4"),
]
# the M3 shield covers the core, so it is drawn as a sparse pattern over what lies beneath
PATTERN = {31: 0, 1: 0, 30: 3}


def main(argv=None):
    parser = argparse.ArgumentParser(description="plot the built array's GDS")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    options = parser.parse_args(argv)

    layout = db.Layout()
    try:
        layout.read(options.gds)
    except Exception as error:
        print(f"plot_array: cannot read {options.gds}: {error}", file=sys.stderr)
        return 2
    top = layout.top_cell()
    box = top.dbbox()
    height = max(1, round(options.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(options.gds, True)
    view.clear_layers()
    for number, datatype, colour, name in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = PATTERN.get(number, 5)
        node.transparent = False
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(options.png, options.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
