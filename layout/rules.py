"""Latch-up (LU.b) and wide-metal spacing on a GDS, measured apart from the kit deck."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# KIT LAYERS
# GDS numbers from the kit's rule_decks/layers_def.drc (drawing purpose).
ACTIV = ("Activ", 1, 0)
NSD_BLOCK = ("nSD:block", 7, 21)
PSD = ("pSD", 14, 0)
IND = ("IND", 27, 0)
NWELL = ("NWell", 31, 0)
PWELL_BLOCK = ("PWell:block", 46, 21)

# LATCH-UP (LU.b)
# The kit's ihp-sg13g2.drc derivations, which its rule_decks/feol/7_2_latchup.drc
# checks LU.b on:
#   nactiv = Activ not (pSD or nSD:block)       pactiv = Activ and pSD
#   pwell  = chip not PWell:block not NWell      (less a 1 nm DigiSub outline)
#   nact_fet = nactiv and pwell (the N+ area)    ptap = pactiv and pwell (the tie)
# No HBT (TRANS) or nBuLay region is excluded there, so none is here. The kit
# flags only N+ shapes that touch no sized tie at all; this script flags every
# part of an N+ area farther than the bound from every tie, which is the rule's
# own wording ("any portion of N+Activ"). The 1 nm DigiSub outline is left out.
LU_B = 20.0  # um, sg13g2_tech_default.json LU_b
# Ties are grown by a disc drawn as a regular polygon with its vertices on the
# circle and rounded towards the centre, so the grown area never reaches past
# the true disc; it falls short of it by under 2 nm.
DISC_VERTICES = 512

# WIDE-METAL SPACING
# (rule, width above which a line is wide, parallel run above which the rule
# applies, minimum space), all um, from sg13g2_tech_default.json. TM2.bR is a
# recommended rule in the kit (run only with its RECOMMENDED switch).
M1_RULES = [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]
MN_RULES = [("Mn.e", 0.39, 1.0, 0.24), ("Mn.f", 10.0, 10.0, 0.6)]
TM2_RULES = [("TM2.bR", 5.0, 50.0, 5.0)]
METALS = [
    ("Metal1", 8, 0, M1_RULES),
    ("Metal2", 10, 0, MN_RULES),
    ("Metal3", 30, 0, MN_RULES),
    ("Metal4", 50, 0, MN_RULES),
    ("Metal5", 67, 0, MN_RULES),
    ("TopMetal2", 134, 0, TM2_RULES),
]
# The kit leaves inductor (IND) TopMetal2 out of the wide lines of TM2.bR.
WIDE_EXCLUDE = {"TopMetal2": IND}


class InputError(Exception):
    """A problem with the input that stops the check: exit status 2."""


def load(path, top_name):
    """The layout and its top cell, or InputError."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {error}") from None
    if top_name:
        if not layout.has_cell(top_name):
            raise InputError(f"no cell {top_name} in {path}")
        return layout, layout.cell(top_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise InputError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
    return layout, tops[0]


def shapes(layout, top, layer):
    """Merged region of one GDS layer under the top cell, in top coordinates."""
    _, number, datatype = layer
    index = layout.find_layer(number, datatype)
    region = db.Region()
    if index is not None:
        region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


class Report:
    def __init__(self, dbu):
        self.dbu = dbu
        self.digits = max(3, math.ceil(-math.log10(dbu) - 1e-9))
        self.violations = 0

    def um(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def box(self, box):
        return ",".join(self.um(v) for v in (box.left, box.bottom, box.right, box.top))

    def violation(self, **fields):
        self.violations += 1
        print("violation " + " ".join(f"{key}={value}" for key, value in fields.items()))


def plural(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def dbu_length(value, dbu):
    return round(value / dbu)


def disc(radius):
    """Regular polygon inscribed in a circle of radius dbu about the origin."""
    points = []
    for k in range(DISC_VERTICES):
        angle = 2 * math.pi * k / DISC_VERTICES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.b
def check_latchup(layout, top, report):
    activ = shapes(layout, top, ACTIV)
    if activ.is_empty():
        raise InputError(f"layer {ACTIV[0]} ({ACTIV[1]}/{ACTIV[2]}) is missing: LU.b cannot be measured")
    psd = shapes(layout, top, PSD)
    outside_wells = shapes(layout, top, NWELL) + shapes(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - shapes(layout, top, NSD_BLOCK)) - outside_wells
    ties = (activ & psd) - outside_wells
    limit = dbu_length(LU_B, report.dbu)
    reach = ties.minkowski_sum(disc(limit)) if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    for piece in far.each():
        area = piece.area() * report.dbu * report.dbu
        report.violation(rule="LU.b", layer=ACTIV[0], limit=report.um(limit),
                         area=f"{area:.3f}", box=report.box(piece.bbox()))
    print(f"checked LU.b: {plural(nplus.count(), 'N+ Activ area')} outside NWell, "
          f"{plural(ties.count(), 'substrate tie')}, limit {LU_B:g} um: "
          f"{plural(far.count(), 'violation')}")
    return far.count()


# WIDE-METAL SPACING
def check_metal(layout, top, name, number, datatype, rules, report):
    """Check one metal layer; None when the layer has no shapes."""
    metal = shapes(layout, top, (name, number, datatype))
    if metal.is_empty():
        return None
    edges = metal.edges()
    wide_source = metal
    if name in WIDE_EXCLUDE:
        wide_source = metal - shapes(layout, top, WIDE_EXCLUDE[name])
    found = 0
    counts = []
    for rule, width, run, space in rules:
        width_dbu = dbu_length(width, report.dbu)
        if width_dbu % 2:
            raise InputError(f"{rule} width {width} um is not an even number of database units")
        half = width_dbu // 2
        # Opening by half the width keeps the parts of lines wider than it.
        wide = wide_source.sized(-half).sized(half)
        counts.append(f"{wide.count()} wide for {rule}")
        if wide.is_empty():
            continue
        # Only the outline of the wide parts that is metal outline faces a
        # space; the cut where a wide part meets a narrow one does not. Edge
        # orientation tells the outside, so a wide edge is measured against
        # facing metal edges of any shape (or the same shape, a notch). No
        # shielding is applied: a pair may also be reported through a shape
        # lying between, which can only add reports, never drop one.
        wide_edges = wide.edges() & edges
        pairs = wide_edges.separation_check(
            edges, dbu_length(space, report.dbu), False, db.Metrics.Projection, None,
            dbu_length(run, report.dbu) + 1, None, db.ZeroDistanceMode.NeverIncludeZeroDistance)
        # Two wide lines give each pair twice, once from each side.
        seen = {}
        for pair in pairs.each():
            key = pair.bbox()
            key = (key.left, key.bottom, key.right, key.top)
            if key not in seen or pair.distance() < seen[key].distance():
                seen[key] = pair
        for key in sorted(seen):
            pair = seen[key]
            report.violation(rule=rule, layer=name, space=report.um(pair.distance()),
                             limit=f"{space:.3f}",
                             run=report.um(min(pair.first.length(), pair.second.length())),
                             box=report.box(pair.bbox()))
        found += len(seen)
    print(f"checked {name} ({number}/{datatype}): {plural(metal.count(), 'merged shape')}, "
          f"{', '.join(counts)}: {plural(found, 'violation')}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--top", help="top cell (default: the single top cell)")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds, args.top)
        report = Report(layout.dbu)
        print(f"top cell {top.name}, database unit {layout.dbu:g} um")
        check_latchup(layout, top, report)
        checked, absent = [], []
        for name, number, datatype, rules in METALS:
            result = check_metal(layout, top, name, number, datatype, rules, report)
            (absent if result is None else checked).append(name)
        for name in absent:
            print(f"absent {name}: no shapes, not checked")
        if not checked:
            raise InputError("no metal layer at all (Metal1 8/0, Metal2 10/0, Metal3 30/0, "
                             "Metal4 50/0, Metal5 67/0, TopMetal2 134/0): spacing cannot be measured")
    except InputError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2
    measured = "LU.b, wide-metal spacing on " + ", ".join(checked)
    if report.violations:
        print(f"rules.py: FAIL, {plural(report.violations, 'violation')} ({measured})")
        return 1
    print(f"rules.py: clean, 0 violations ({measured})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
