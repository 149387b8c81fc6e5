"""Adds EXTBlock over every rppd body of a GDS written by Magic."""
import argparse
import sys

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Rppd.d asks for 0.18 um of EXTBlock around the whole poly of each rppd,
# heads included. Magic draws the body on PolyRes alone, so the poly is
# GatPoly or PolyRes, and a body is its part under pSD and SalBlock that
# touches no Activ, as the kit deck reads it.
ENCLOSURE_UM = 0.18


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return None
    return db.Region(top.begin_shapes_rec(index)).merged()


def resistors(layout, top):
    found = {}
    for name, pair in (("Activ", ACTIV), ("GatPoly", GATPOLY), ("pSD", PSD),
                       ("SalBlock", SALBLOCK), ("PolyRes", POLYRES)):
        found[name] = region(layout, top, pair)
        if found[name] is None:
            return None, name
    poly = (found["GatPoly"] + found["PolyRes"]).merged()
    body = (poly & found["pSD"] & found["SalBlock"]).not_interacting(found["Activ"])
    return poly.interacting(body), None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--out", help="written in place when left out")
    args = parser.parse_args()

    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"extblock: can't read {args.gds}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"extblock: {args.gds} has {len(tops)} top cells, not one")
    top = tops[0]

    body, missing = resistors(layout, top)
    if body is None:
        sys.exit(f"extblock: {args.gds} has no {missing} layer, so no rppd body can be found")
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    block = body.sized(grow).merged()
    target = layout.layer(*EXTBLOCK)
    top.shapes(target).insert(block)
    layout.write(args.out or args.gds)
    print(f"extblock: {body.count()} rppd bodies marked in {top.name}")


if __name__ == "__main__":
    main()
