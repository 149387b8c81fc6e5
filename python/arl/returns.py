"""Inductance and resistance of the core's drawn feeds and emitter returns."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from arl.coupler import bar_self, filament_mutual

ROOT = Path(__file__).resolve().parents[2]
NETLIST = ROOT / "spice/arl_parasitics.spice"

# METAL STACK
# Thickness (um) and sheet resistance (ohm/sq) from the kit's typical ITF,
# libs.tech/parasitics/itf/sg13g2_typ.itf (the same sheet figures as the
# resist lines of libs.tech/magic/ihp-sg13g2-extract.tech).
METALS = {
    "metal1": (0.42, 0.110),
    "metal2": (0.49, 0.088),
    "metal3": (0.49, 0.088),
    "metal4": (0.49, 0.088),
    "metal5": (0.49, 0.088),
    "metal6": (2.0, 0.018),
    "metal7": (3.0, 0.011),
}

# Grover's geometric mean distance of a rectangle from itself, as a fraction
# of width plus thickness, for bars that lie on one another.
GMD_RATIO = 0.2235

# BUDGETS
PORT_R_MAX = 1.0
SPREAD_MAX = 0.10
MATCH_L = {"base": 220e-12, "collector": 165e-12}   # arl_match_in l1, arl_match_out l1
RETURN_L_MAX = 15e-12
MUTUAL_MAX = 0.5e-12
MUTUAL_NETLISTED = 0.05e-12
DENSITY_MAX = 1.0                                     # mA per um of width
# Cell current at fast: cell_alone on the extracted core, ic_ma
# (signoff sim signoff/arl_core.toml cell_alone --corner fast).
CELL_CURRENT_FAST = 10.31e-3
FINGERS = 8


@dataclass(frozen=True)
class Bar:
    """A straight piece of wire from (x1, y1) to (x2, y2) in the direction of
    its current, on one or more stacked metals."""
    x1: float
    y1: float
    x2: float
    y2: float
    width: float
    metals: tuple

    @property
    def axis(self):
        return "x" if abs(self.x2 - self.x1) >= abs(self.y2 - self.y1) else "y"

    @property
    def span(self):
        return (self.x1, self.x2) if self.axis == "x" else (self.y1, self.y2)

    @property
    def across(self):
        return self.y1 if self.axis == "x" else self.x1

    @property
    def length(self):
        return abs(self.span[1] - self.span[0])

    @property
    def thickness(self):
        return sum(METALS[m][0] for m in self.metals)

    @property
    def resistance(self):
        sheet = 1 / sum(1 / METALS[m][1] for m in self.metals)
        return sheet * self.length / self.width


def bar(points, width, metals):
    """Bars along a polyline of (x, y) corners."""
    return [Bar(x1, y1, x2, y2, width, tuple(metals.split()))
            for (x1, y1), (x2, y2) in zip(points, points[1:])]


# INDUCTANCE
def coupling(first, second):
    """Partial mutual inductance of two straight bars, signed by their current
    directions; the self inductance where they are the same bar."""
    if first.axis != second.axis or first.length == 0 or second.length == 0:
        return 0.0
    if first == second:
        return bar_self(first.length * 1e-6, first.width * 1e-6, first.thickness * 1e-6)
    distance = abs(first.across - second.across)
    if distance < 1e-9:
        distance = GMD_RATIO * (max(first.width, second.width) + max(first.thickness, second.thickness))
    low_1, high_1 = sorted(first.span)
    low_2, high_2 = sorted(second.span)
    sign = 1 if (first.span[1] - first.span[0]) * (second.span[1] - second.span[0]) > 0 else -1
    return sign * filament_mutual((high_1 - low_1) * 1e-6, (high_2 - low_2) * 1e-6,
                                  (low_2 - low_1) * 1e-6, distance * 1e-6)


def path_coupling(first, second):
    return sum(coupling(a, b) for a in first for b in second)


def net_inductance(paths_1, paths_2):
    """Inductance shared by two nets whose currents split equally over their
    fingers' paths (a bar common to n paths carries n/N of the current); a
    net's own port-referred inductance when both are one."""
    total = sum(path_coupling(a, b) for a in paths_1 for b in paths_2)
    return total / (len(paths_1) * len(paths_2))


def port_resistance(paths):
    count = {}
    for path in paths:
        for piece in set(path):
            count[piece] = count.get(piece, 0) + 1
    return sum(piece.resistance * (n / len(paths)) ** 2 for piece, n in count.items())


def path_resistance(path):
    return sum(piece.resistance for piece in path)


def spread(values):
    return (max(values) - min(values)) / (sum(values) / len(values))


def peak_density(paths, finger_current):
    """Greatest current per um of width on any bar, in mA/um."""
    count = {}
    for path in paths:
        for piece in set(path):
            count[piece] = count.get(piece, 0) + 1
    return max(n * finger_current * 1e3 / piece.width for piece, n in count.items())


# DRAWN GEOMETRY
# Top-cell frame of layout/arl_array.tcl in um (x along the rows, y up, the
# centre line at y = 64), with its constants repeated here; a test holds them
# to the drawing. Paths run from each cell's port to a finger (feeds) and from
# a finger's bypass MIM to the landing (returns).
CENTRE = 64.0
FIRST_COLUMN = 18.0
PITCH = 32.0
TOP_ROW = "aabbbbaa"                  # the bottom row is the other cell
BASE_BUS = {"inner": 52.4, "outer": 57.4}
BASE_WIDTH = 0.5
COLLECTOR_BUS = {"inner": (47.3, 49.7), "outer": (61.5, 64.0)}
DEVICE_ROW = 48.5
RISERS = {"a": 66.0, "b": 194.0}
BASE_ROOT = 278.0                     # C1 bottom plate on the outer base bus
COLLECTOR_ROOT = 255.0                # out pin on the outer collector bus
RISER_WIDTH = 1.0                     # Metal4 collector riser
INNER_BUS_ENDS = {1: (74.75, 192.2), -1: (71.0, 171.25)}


def y_of(side, dy):
    return CENTRE + side * dy


def column_x(column):
    return FIRST_COLUMN + PITCH * column


def outer_side(cell):
    return 1 if cell == "a" else -1


def columns(cell, side):
    row = TOP_ROW if side == 1 else TOP_ROW.translate(str.maketrans("ab", "ba"))
    return [i for i, owner in enumerate(row) if owner == cell]


def along(y, x_from, stops, width, metals):
    """Bus pieces from x_from through each stop in turn: one list of bars up
    to every stop, sharing the pieces."""
    pieces, reach, x = [], {}, x_from
    for stop in stops:
        pieces = pieces + bar([(x, y), (stop, y)], width, metals)
        reach[stop] = list(pieces)
        x = stop
    return reach


def base_paths(cell):
    side = outer_side(cell)
    outer_y = y_of(side, BASE_BUS["outer"] + BASE_WIDTH / 2)
    inner_y = y_of(-side, BASE_BUS["inner"] + BASE_WIDTH / 2)
    x0 = RISERS[cell]
    riser_up = x0 - 2.05 if cell == "a" else x0 + 5.25
    riser_down = x0 + 5.25 if cell == "a" else x0 - 2.05
    outer_drops = [column_x(i) - 7 for i in columns(cell, side)]
    stops = sorted(outer_drops + [riser_up], reverse=True)
    reach = along(outer_y, BASE_ROOT, stops, BASE_WIDTH, "metal2")
    paths = []
    for x in outer_drops:
        drop = bar([(x, outer_y), (x, y_of(side, DEVICE_ROW + 0.3))], BASE_WIDTH, "metal2")
        paths.append(reach[x] + drop)

    # riser across the centre line, then the inner bus
    cross = y_of(1, 2.0)
    riser = bar([(riser_up, outer_y), (riser_up, cross), (riser_down, cross),
                 (riser_down, inner_y)], BASE_WIDTH, "metal2")
    inner_drops = [column_x(i) - 7 for i in columns(cell, -side)]
    start = riser_down
    stops = sorted(inner_drops, reverse=(start > inner_drops[0]))
    inner = along(inner_y, start, stops, BASE_WIDTH, "metal2")
    for x in inner_drops:
        drop = bar([(x, inner_y), (x, y_of(-side, DEVICE_ROW + 0.3))], BASE_WIDTH, "metal2")
        paths.append(reach[riser_up] + riser + inner[x] + drop)
    return paths


def collector_paths(cell):
    side = outer_side(cell)
    low, high = COLLECTOR_BUS["outer"]
    outer_y = y_of(side, (low + high) / 2)
    outer_width = high - low
    low, high = COLLECTOR_BUS["inner"]
    inner_y = y_of(-side, (low + high) / 2)
    inner_width = high - low
    x0 = RISERS[cell]
    riser_up = x0 - 8.0 if cell == "a" else x0 + 0.9
    riser_down = x0 + 0.9 if cell == "a" else x0 - 8.0
    outer_taps = [column_x(i) + 2.8 for i in columns(cell, side)]
    stops = sorted(outer_taps + [riser_up], reverse=True)
    reach = along(outer_y, COLLECTOR_ROOT, stops, outer_width, "metal7")
    paths = []
    for x in outer_taps:
        drop = bar([(x, outer_y), (x, y_of(side, DEVICE_ROW))], 2.4, "metal7")
        paths.append(reach[x] + drop)

    # Metal4 riser across the centre line, then the inner bus on the stacks
    cross = y_of(-1, 2.0)
    riser = bar([(riser_up, outer_y), (riser_up, cross), (riser_down, cross),
                 (riser_down, inner_y)], RISER_WIDTH, "metal4")
    inner_taps = [column_x(i) + 2.8 for i in columns(cell, -side)]
    stops = sorted(inner_taps, reverse=(riser_down > inner_taps[0]))
    inner = along(inner_y, riser_down, stops, inner_width, "metal7")
    for x in inner_taps:
        paths.append(reach[riser_up] + riser + inner[x])
    return paths


# Each bypass MIM returns through its Metal5 bottom plate to a TopVia strip,
# up to a TopMetal2 plane, and along the planes to its cell's pin. A cell's
# devices on the far row reach the pin's side through a neck across the
# centre line: cell A on TopMetal2, cell B under it on Metal5. The landing is
# taken at the pins at the array centre.
PLATE_CENTRE = 22.0
VIA_STRIP = 4.0
PLATE_WIDTH = 30.0
PLANE_CENTRE = 17.4                   # planes from 2.5 to 32.3 um off the centre line
PLANE_WIDTH = 29.8
NECKS = (66.0, 194.0)
NECK_WIDTH = 12.0
PIN_X = 130.0


def return_path(cell, column, side):
    x = column_x(column)
    path = bar([(x, y_of(side, PLATE_CENTRE)), (x, y_of(side, VIA_STRIP))], PLATE_WIDTH, "metal5")
    pin_side = -1 if cell == "a" else 1
    plane = y_of(side, PLANE_CENTRE)
    if side == pin_side:
        return path + bar([(x, plane), (PIN_X, plane)], PLANE_WIDTH, "metal7")
    neck = NECKS[0] if x < PIN_X else NECKS[1]
    metals = "metal7" if cell == "a" else "metal5"
    far = y_of(pin_side, PLANE_CENTRE)
    return (path + bar([(x, plane), (neck, plane)], PLANE_WIDTH, "metal7")
            + bar([(neck, plane), (neck, far)], NECK_WIDTH, metals)
            + bar([(neck, far), (PIN_X, far)], PLANE_WIDTH, "metal7"))


def return_paths(cell):
    paths = []
    for side in (1, -1):
        paths += [return_path(cell, i, side) for i in columns(cell, side)]
    return paths


def nets():
    """Every modelled net: name, kind, cell and its fingers' paths."""
    table = []
    for cell in "ab":
        table.append((f"in_{cell}", "base", cell, base_paths(cell)))
        table.append((f"out_{cell}", "collector", cell, collector_paths(cell)))
        table.append((f"gnd_{cell}", "return", cell, return_paths(cell)))
    return table


# MODEL
def model():
    table = nets()
    figures = {}
    for name, kind, cell, paths in table:
        figures[name] = {
            "kind": kind, "cell": cell,
            "l": net_inductance(paths, paths),
            "r": port_resistance(paths),
            "finger_r": [path_resistance(p) for p in paths],
            "finger_l": [path_coupling(p, p) for p in paths],
            "density": peak_density(paths, CELL_CURRENT_FAST / FINGERS) if kind == "collector" else None,
        }
    mutual = {}
    for i, (name_1, _, _, paths_1) in enumerate(table):
        for name_2, _, _, paths_2 in table[i + 1:]:
            mutual[(name_1, name_2)] = net_inductance(paths_1, paths_2)
    return figures, mutual


def verdict(ok):
    return "met" if ok else "NOT MET"


def report(figures, mutual, out=sys.stdout):
    print("FEEDS AND RETURNS (drawn geometry, Grover's bar formulas)", file=out)
    for name, f in figures.items():
        r_spread, l_spread = spread(f["finger_r"]), spread(f["finger_l"])
        print(f"{name:6s} L {f['l'] * 1e12:7.2f} pH  R {f['r']:6.3f} ohm  "
              f"finger R {min(f['finger_r']):.2f} to {max(f['finger_r']):.2f} ohm  "
              f"finger L {min(f['finger_l']) * 1e12:.0f} to {max(f['finger_l']) * 1e12:.0f} pH", file=out)
        if f["kind"] == "return":
            print(f"  return L at most {RETURN_L_MAX * 1e12:.0f} pH: {verdict(f['l'] <= RETURN_L_MAX)}", file=out)
            continue
        limit = MATCH_L[f["kind"]]
        print(f"  port R at most {PORT_R_MAX:.0f} ohm: {verdict(f['r'] <= PORT_R_MAX)}", file=out)
        print(f"  L under the matching's {limit * 1e12:.0f} pH: {verdict(f['l'] < limit)}", file=out)
        print(f"  finger spread R {r_spread:.1%}, L {l_spread:.1%}, at most {SPREAD_MAX:.0%}: "
              f"{verdict(max(r_spread, l_spread) <= SPREAD_MAX)}", file=out)
        if f["density"] is not None:
            print(f"  current density {f['density']:.2f} mA/um at {CELL_CURRENT_FAST * 1e3:.2f} mA (fast), "
                  f"at most {DENSITY_MAX:.0f}: {verdict(f['density'] <= DENSITY_MAX)}", file=out)
    print("MUTUAL INDUCTANCE (pH)", file=out)
    for (name_1, name_2), m in mutual.items():
        across = figures[name_1]["cell"] != figures[name_2]["cell"]
        line = f"{name_1:6s} {name_2:6s} {m * 1e12:7.3f}"
        if across:
            line += f"  between the cells, at most {MUTUAL_MAX * 1e12:.1f}: {verdict(abs(m) <= MUTUAL_MAX)}"
        print(line, file=out)
    print("Not in the model: the exit from the return pins to a ground plane. The pins sit at the "
          "array centre, where no plane can be reached: NOT MET", file=out)


# NETLIST
def netlist(figures, mutual):
    lines = [
        ".subckt arl_parasitics in_a in_b out_a out_b pin_in_a pin_in_b pin_out_a pin_out_b gnd_a gnd_b vss",
        "* Generated by make returns (python/arl/returns.py) from the drawn feeds and",
        "* returns of layout/arl_array.tcl; do not edit. Series R and L of each",
        "* cell's base and collector feed, port-referred with the current split",
        "* equally over the eight fingers, and of each emitter return, with a K",
        f"* element for every pair whose mutual exceeds {MUTUAL_NETLISTED * 1e12:.2f} pH.",
    ]
    ends = {"in_a": ("in_a", "pin_in_a"), "in_b": ("in_b", "pin_in_b"),
            "out_a": ("out_a", "pin_out_a"), "out_b": ("out_b", "pin_out_b"),
            "gnd_a": ("gnd_a", "vss"), "gnd_b": ("gnd_b", "vss")}
    for name, f in figures.items():
        first, last = ends[name]
        lines.append(f"l_{name} {first} m_{name} {f['l'] * 1e12:.3f}p")
        lines.append(f"r_{name} m_{name} {last} {f['r']:.4f}")
    for (name_1, name_2), m in mutual.items():
        if abs(m) > MUTUAL_NETLISTED:
            k = m / math.sqrt(figures[name_1]["l"] * figures[name_2]["l"])
            lines.append(f"k_{name_1}_{name_2} l_{name_1} l_{name_2} {k:.5f}")
    lines.append(".ends arl_parasitics")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    figures, mutual = model()
    report(figures, mutual)
    args.out.write_text(netlist(figures, mutual))
    print(f"wrote {args.out.relative_to(ROOT) if args.out.is_relative_to(ROOT) else args.out}")


if __name__ == "__main__":
    main()
