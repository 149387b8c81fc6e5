"""Draws a GDS as a PNG, one colour a layer."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# LAYERS DRAWN
# Lower layers first, so the planes and MIMs of the upper metals stay readable.
LAYERS = [
    ("Activ", "1/0", 0x00cc66),
    ("GatPoly", "5/0", 0xcc0000),
    ("PolyRes", "128/0", 0xff6600),
    ("Metal1", "8/0", 0x3366ff),
    ("Metal2", "10/0", 0x9933cc),
    ("Metal3", "30/0", 0x00cccc),
    ("Metal4", "50/0", 0x999900),
    ("Metal5", "67/0", 0xcc6699),
    ("MIM", "36/0", 0x663300),
    ("TopMetal1", "126/0", 0xff9900),
    ("TopMetal2", "134/0", 0x808080),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"snapshot: no GDS at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, source, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(args.width * box.height() / box.width())))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), False)
    print(f"snapshot: {args.png}, {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
