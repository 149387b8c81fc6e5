"""Draws a GDS as a PNG with the kit's layer colours."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"snapshot: no GDS at {args.gds}")
    if not os.path.isfile(LAYER_PROPERTIES):
        sys.exit(f"snapshot: no layer properties at {LAYER_PROPERTIES}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(args.width * box.height() / box.width())))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, db.DBox(), True)
    print(f"snapshot: {args.png}, {box.width():.1f} um x {box.height():.1f} um")


if __name__ == "__main__":
    main()
