"""Inductance and resistance of the core's drawn feeds and emitter returns."""
import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arl.coupler import bar_self, filament_mutual

PROJECT = Path(__file__).resolve().parents[2]
NETLIST = PROJECT / "spice/arl_parasitics.spice"

# METAL STACK
# Thickness (um), sheet resistance (ohm/sq) and height of the middle above
# the substrate (um), from the kit's typical ITF,
# libs.tech/parasitics/itf/sg13g2_typ.itf, with its layers stacked in order
# (the sheet figures are those of libs.tech/magic/ihp-sg13g2-extract.tech).
METALS = {
    "metal1": (0.42, 0.110, 1.29),
    "metal2": (0.49, 0.088, 2.67),
    "metal3": (0.49, 0.088, 4.19),
    "metal4": (0.49, 0.088, 5.71),
    "metal5": (0.49, 0.088, 7.23),
    "metal6": (2.0, 0.018, 9.81),
    "metal7": (3.0, 0.011, 17.11),
}

# Grover's geometric mean distance of a rectangle from itself, as a fraction
# of width plus thickness, for bars that lie on one another.
GMD_RATIO = 0.2235

# BUDGETS
PORT_R_MAX = 1.0
SPREAD_MAX = 0.10
# Each feed's L is held under the matching inductor that absorbs it, read
# from the matching's own netlist: xl1 of arl_match_in (base) and of
# arl_match_out (collector).
MATCHING = PROJECT / "spice/arl_match.spice"
MATCH_SUBCKT = {"base": "arl_match_in", "collector": "arl_match_out"}
SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
RETURN_L_MAX = 8e-12                                  # about 0.25 dB of gain at 34 GHz a pH
MUTUAL_NETLISTED = 0.05e-12
DENSITY_MAX = 1.0                                     # mA per um of width
# Cell current at fast: the power bench on the extracted core, cell_a_ma
# (signoff sim signoff/arlbalanced.toml power --corner fast).
CELL_CURRENT_FAST = 10.53e-3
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
    def height(self):
        return sum(METALS[m][2] for m in self.metals) / len(self.metals)

    @property
    def resistance(self):
        sheet = 1 / sum(1 / METALS[m][1] for m in self.metals)
        return sheet * self.length / self.width


def bar(points, width, metals):
    """Bars along a polyline of (x, y) corners."""
    return [Bar(x1, y1, x2, y2, width, tuple(metals.split()))
            for (x1, y1), (x2, y2) in zip(points, points[1:])]


def matching_inductors(text):
    """The series or feed inductor xl1 of each matching subcircuit, in H, by feed kind."""
    found = {}
    for kind, name in MATCH_SUBCKT.items():
        body = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.M | re.S | re.I)
        if body is None:
            raise ValueError(f"the matching netlist has no subcircuit {name}")
        values = re.findall(r"^xl1\s.*\bind_q15\s+l=([0-9.]+(?:e[+-]?[0-9]+)?)([fpnu]?)\s*(?:;.*)?$",
                            body.group(1), re.M | re.I)
        if len(values) != 1:
            raise ValueError(f"{name} holds {len(values)} ind_q15 inductors named xl1, expected one")
        number, unit = values[0]
        found[kind] = float(number) * SPICE_SCALE[unit.lower()]
    return found


# INDUCTANCE
def coupling(first, second):
    """Partial mutual inductance of two straight bars, signed by their current
    directions; the self inductance where they are the same bar."""
    if first.axis != second.axis or first.length == 0 or second.length == 0:
        return 0.0
    if first == second:
        return bar_self(first.length * 1e-6, first.width * 1e-6, first.thickness * 1e-6)
    distance = math.hypot(first.across - second.across, first.height - second.height)
    distance = max(distance, GMD_RATIO * (max(first.width, second.width)
                                          + max(first.thickness, second.thickness)))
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


def shared_resistance(path, paths):
    """A finger's share of the port's R: the drop along its path with every
    finger carrying its part of the current, over the port current."""
    return sum(piece.resistance * sum(piece in other for other in paths)
               for piece in set(path)) / len(paths)


def spread(values):
    return (max(values) - min(values)) / (sum(values) / len(values))


def peak_density(paths, finger_current):
    """Greatest current per um of width on any bar, in mA/um."""
    count = {}
    for path in paths:
        for piece in set(path):
            count[piece] = count.get(piece, 0) + 1
    return max(n * finger_current * 1e3 / piece.width for piece, n in count.items())


# FLOORPLAN
# Array frame of layout/arl_array.tcl in um: x along the device row, y from
# the row's centre line, cell A's side above it (side 1) and cell B's below
# (side -1). The drawing takes every figure here through the generated
# layout/arl_floorplan.tcl, so the model and the layout can't drift apart.
PITCH = 10.5
FIRST = 10.0                          # x of the row's first device
ROW = "abbaabbaabbaabba"              # both cells centred on the row's middle
GAP = 60.0                            # parts' gap in the middle of the row
ROOT = FIRST + 7.5 * PITCH + GAP / 2  # x of every tree's root
EDGE = 72.0                           # each side's outer edge, the return's landing
SHEET_BOTTOM = 12.0                   # Metal5 return sheet under the bypass MIMs
STRIP = (40.0, 61.0)                  # its strip across the gap, between the L1 arms
C1_TAB = 29.5                         # base trunk's end under the DC block's plate tab

# Odd devices are flipped, so that a cell's neighbours face base to base and
# the two cells meet collector to collector.
BASE_X = -2.7                         # R1 and the base drop, unflipped
BASE_END = 5.69                       # R1's far terminal
COLLECTOR_X = 3.0                     # collector riser
COLLECTOR_STACKS = ((1, 4, 1.4, -1.1, 2.8, 1.1), (4, 7, 1.8, -0.6, 4.2, 2.4))
EMITTER = ((0.0, 7.5, 1.4, "metal2"), (7.5, 13.0, 3.0, "metal6"))

# Bypass MIMs: 18.75 um by 48 um has the 30 um square's 1.355 pF (1.5 fF/um2
# and 0.04 fF/um of edge), and one sits over each device of its cell.
MIM_WIDTH = 18.75
MIM_LENGTH = 48.0
MIM_BOTTOM = 12.6

# Tree levels: (y, width) of each level's arms and the stub that rises to it.
BASE_METALS = "metal2 metal3"
BASE_LEVELS = ((14.0, 1.2, 1.0), (18.0, 2.0, 1.5), (44.5, 4.0, 3.5))
HOP = 1.0                             # a drop's Metal4 reach past the arm it passes
BASE_TRUNK = 6.0
COLLECTOR_LEVELS = ((16.0, 2.4, 2.4), (24.0, 3.0, 3.0), (58.0, 6.0, 6.0))
COLLECTOR_TRUNK = 12.0

# Via cuts as Magic writes them (cut, spacing, border), from
# libs.tech/magic/ihp-sg13g2-cifout.tech, and each cut's resistance from the ITF.
VIAS = {1: (0.19, 0.22, 0.005, 9.0), 2: (0.19, 0.22, 0.005, 9.0), 3: (0.19, 0.22, 0.005, 9.0),
        4: (0.19, 0.22, 0.005, 9.0), 5: (0.42, 0.42, 0.55, 2.2), 6: (0.9, 1.06, 0.5, 1.1)}


def side_of(cell):
    return 1 if cell == "a" else -1


def fingers():
    """Each cell's devices along the row, numbered from the left."""
    table, count = [], {"a": 0, "b": 0}
    for k, cell in enumerate(ROW):
        count[cell] += 1
        shift = GAP if k >= 8 else 0.0
        table.append({"cell": cell, "n": count[cell], "k": k, "x": FIRST + PITCH * k + shift,
                      "flip": 1 if k % 2 == 0 else -1, "side": side_of(cell),
                      "mim": FIRST + PITCH / 2 + 2 * PITCH * (k // 2) + shift})
    return table


def cell_fingers(cell):
    return [f for f in fingers() if f["cell"] == cell]


def via_stack_resistance(stack):
    low, high, x1, y1, x2, y2 = stack
    total = 0.0
    for level in range(low, high):
        cut, space, border, ohm = VIAS[level]
        inset = 0.45 if level == 5 else 0.0
        cuts = 1
        for span in (x2 - x1, y2 - y1):
            cuts *= max(1, math.floor((span - 2 * inset - 2 * border + space) / (cut + space)))
        total += ohm / cuts
    return total


def tree(cell, leaves, levels, metals, finish):
    """Bars from the root to each leaf of a binary tree over the sorted leaf x
    positions, with finish(x) the bars from a leaf arm down to its device."""
    s = side_of(cell)
    order = sorted(leaves)
    pairs = [(order[i] + order[i + 1]) / 2 for i in range(0, 8, 2)]
    quads = [(pairs[i] + pairs[i + 1]) / 2 for i in range(0, 4, 2)]
    root = (quads[0] + quads[1]) / 2
    assert abs(root - ROOT) < 1e-9, "tree not centred on the root"
    (y1, w1, _), (y2, w2, s2), (y3, w3, s3) = levels
    paths = {}
    for index, x in enumerate(order):
        pair, quad = pairs[index // 2], quads[index // 4]
        path = (bar([(ROOT, s * y3), (quad, s * y3)], w3, metals)
                + bar([(quad, s * y3), (quad, s * y2)], s3, metals)
                + bar([(quad, s * y2), (pair, s * y2)], w2, metals)
                + bar([(pair, s * y2), (pair, s * y1)], s2, metals)
                + bar([(pair, s * y1), (x, s * y1)], w1, metals)
                + finish(x))
        paths[x] = path
    return paths


def base_paths(cell):
    s = side_of(cell)
    y_leaf, _, drop = BASE_LEVELS[0]
    leaves = {f["x"] + f["flip"] * BASE_X: f for f in cell_fingers(cell)}

    def finish(x):
        # The drop passes the lower levels' arms on Metal4.
        path, y = [], y_leaf
        for level_y, width, _ in BASE_LEVELS[1:]:
            if level_y > y_leaf:
                continue
            low, high = level_y - width / 2 - HOP, level_y + width / 2 + HOP
            path += bar([(x, s * y), (x, s * high)], drop, BASE_METALS)
            path += bar([(x, s * high), (x, s * low)], drop, "metal4")
            y = low
        return (path + bar([(x, s * y), (x, s * 7.0)], drop, BASE_METALS)
                + bar([(x, s * 7.0), (x, s * BASE_END)], drop, "metal2"))

    trunk = bar([(ROOT, s * C1_TAB), (ROOT, s * BASE_LEVELS[2][0])], BASE_TRUNK, BASE_METALS)
    paths = tree(cell, leaves, BASE_LEVELS, BASE_METALS, finish)
    return [trunk + paths[x] for x in sorted(paths)]


def collector_paths(cell):
    s = side_of(cell)
    y_leaf, _, riser = COLLECTOR_LEVELS[0]
    leaves = [f["x"] + f["flip"] * COLLECTOR_X for f in cell_fingers(cell)]

    def finish(x):
        return bar([(x, s * y_leaf), (x, 0.0)], riser, "metal7")

    trunk = bar([(ROOT, s * EDGE), (ROOT, s * COLLECTOR_LEVELS[2][0])], COLLECTOR_TRUNK, "metal7")
    paths = tree(cell, leaves, COLLECTOR_LEVELS, "metal7", finish)
    return [trunk + paths[x] for x in sorted(paths)]


def return_paths(cell):
    """Each finger's emitter line up to its MIM, then the MIM pair and the
    Metal5 sheet straight on to the landing at the side's edge."""
    s = side_of(cell)
    paths = []
    for f in cell_fingers(cell):
        x, xm = f["x"], f["mim"]
        path = []
        for low, high, width, metal in EMITTER:
            path += bar([(x, s * low), (x, s * high)], width, metal)
        path += bar([(xm, s * MIM_BOTTOM), (xm, s * EDGE)], 2 * PITCH, "metal5")
        paths.append(path)
    return paths


# SHIELD AND MATCHING GROUND
# Each cell's shield is its half of the vss spine at the row's left end, from
# the row to its edge, taken as a loop closed on vss at the row and on the
# plane under the edge. Each cell's matching shunts sit beyond its edge,
# past its ports, and drop on a TopMetal2 strap to the plane under the edge.
SHIELD_X = -3.0
SHIELD_WIDTH = 2.0
MATCH_GROUND = ((ROOT + 23.0, 82.0), (ROOT + 23.0, 72.0))
MATCH_GROUND_WIDTH = 10.0


def shield_paths(cell):
    s = side_of(cell)
    return [bar([(SHIELD_X, s * EDGE), (SHIELD_X, 0.0)], SHIELD_WIDTH, "metal3")]


def shunt_paths(cell):
    s = side_of(cell)
    return [bar([(x, s * y) for x, y in MATCH_GROUND], MATCH_GROUND_WIDTH, "metal7")]


# SUPPLY DECOUPLING GROUND
# Each cell's two 30 um decoupling MIMs sit side by side beyond its edge, on
# a Metal5 and Metal6 plate whose current runs from their centres to the
# plane under the edge, apart from the matching's ground.
DECAP_GROUND = ((ROOT - 70.0, 102.0), (ROOT - 70.0, 72.0))
DECAP_GROUND_WIDTH = 60.0


def decap_paths(cell):
    s = side_of(cell)
    return [bar([(x, s * y) for x, y in DECAP_GROUND], DECAP_GROUND_WIDTH, "metal5 metal6")]


def finger_extra_resistance(kind):
    """Via resistance that each finger's path adds in series."""
    if kind == "collector":
        return sum(via_stack_resistance(stack) for stack in COLLECTOR_STACKS)
    return 0.0


def nets():
    """Every modelled net: name, kind, cell and its fingers' paths."""
    table = []
    for cell in "ab":
        table.append((f"in_{cell}", "base", cell, base_paths(cell)))
        table.append((f"out_{cell}", "collector", cell, collector_paths(cell)))
        table.append((f"gnd_{cell}", "return", cell, return_paths(cell)))
        table.append((f"shield_{cell}", "shield", cell, shield_paths(cell)))
        table.append((f"shunt_{cell}", "shunt", cell, shunt_paths(cell)))
        table.append((f"decap_{cell}", "decap", cell, decap_paths(cell)))
    return table


# GENERATED DRAWING
TCL = PROJECT / "layout/arl_floorplan.tcl"


def tcl_number(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def draw_bar(piece, start_cap=True, end_cap=True, end_width=None):
    """The drawn rectangle of a bar, square-capped by half its width, or
    half the next bar's where that is narrower, except at a port or a device,
    where it stops on the terminal."""
    half = piece.width / 2
    start, end = piece.span
    start_half = half if start_cap else 0.0
    end_half = min(half, end_width / 2) if end_cap and end_width else (half if end_cap else 0.0)
    if end >= start:
        low, high = start - start_half, end + end_half
    else:
        low, high = end - end_half, start + start_half
    if piece.axis == "x":
        box = (low, piece.y1 - half, high, piece.y1 + half)
    else:
        box = (piece.x1 - half, low, piece.x1 + half, high)
    coords = " ".join(tcl_number(v) for v in box)
    if len(piece.metals) == 1:
        return f"rect {piece.metals[0]} {coords}"
    return f"stack {piece.metals[0][-1]} {piece.metals[-1][-1]} {coords}"


def sheet_span():
    """Outer edge of the left half of a return sheet and its edge at the gap."""
    plate = MIM_WIDTH / 2 + 0.6
    return FIRST + PITCH / 2 - plate, FIRST + PITCH / 2 + 6 * PITCH + plate


def floorplan_tcl():
    lines = ["# Generated by make returns (python/arl/returns.py); do not edit.", ""]
    lines.append("# FIGURES")
    for name, value in (("pitch", PITCH), ("root", ROOT), ("edge", EDGE), ("gap", GAP),
                        ("tab", C1_TAB), ("base_trunk", BASE_TRUNK),
                        ("strip_bottom", STRIP[0]), ("strip_top", STRIP[1]),
                        ("mim_width", MIM_WIDTH), ("mim_length", MIM_LENGTH),
                        ("mim_bottom", MIM_BOTTOM), ("collector_trunk", COLLECTOR_TRUNK),
                        ("base_x", BASE_X), ("collector_x", COLLECTOR_X)):
        lines.append(f"set ::arl_{name} {tcl_number(value)}")
    stacks = " ".join("{" + " ".join(tcl_number(v) for v in stack) + "}" for stack in COLLECTOR_STACKS)
    lines.append(f"set ::arl_collector_stacks {{{stacks}}}")
    lines.append("")
    lines.append("# FINGERS: cell, number, x, flip, side, MIM centre")
    lines.append("set ::arl_fingers {")
    for f in fingers():
        lines.append(f"    {{{f['cell']} {f['n']} {tcl_number(f['x'])} {f['flip']} {f['side']} "
                     f"{tcl_number(f['mim'])}}}")
    lines.append("}")
    lines.append("")
    lines.append("# FEED TREES")
    lines.append("# A bar on Metal2 and Metal3 takes Via2 only at its ends, so that the")
    lines.append("# cut arrays of bars meeting at a node never overlap.")
    lines.append("proc arl_floorplan_feeds {} {")
    for cell in "ab":
        for paths in (base_paths(cell), collector_paths(cell)):
            seen, nodes = [], {}
            for path in paths:
                for index, piece in enumerate(path):
                    if piece in seen:
                        continue
                    seen.append(piece)
                    last = index == len(path) - 1
                    following = None if last else path[index + 1].width
                    drawn = draw_bar(piece, start_cap=index > 0, end_cap=not last, end_width=following)
                    if piece.metals == ("metal2", "metal3"):
                        lines.append("    " + drawn.replace("stack 2 3", "rect metal2"))
                        lines.append("    " + drawn.replace("stack 2 3", "rect metal3"))
                        ends = []
                        if index > 0:
                            ends.append((piece.x1, piece.y1))
                        if not last:
                            ends.append((piece.x2, piece.y2))
                        for point in ends:
                            nodes[point] = min(nodes.get(point, piece.width), piece.width)
                    else:
                        lines.append("    " + drawn)
                    if piece.metals == ("metal4",):
                        half = piece.width / 2
                        for y in (piece.y1, piece.y2):
                            box = (piece.x1 - half, y - half, piece.x1 + half, y + half)
                            lines.append("    stack 3 4 " + " ".join(tcl_number(v) for v in box))
            for (x, y), width in nodes.items():
                half = width / 2
                box = (x - half, y - half, x + half, y + half)
                lines.append("    stack 2 3 " + " ".join(tcl_number(v) for v in box))
    lines.append("}")
    lines.append("")
    lines.append("# RETURN SHEETS")
    lines.append("proc arl_floorplan_returns {} {")
    left, inner = sheet_span()
    right = 2 * ROOT - left
    for cell in "ab":
        s = side_of(cell)
        boxes = [(left, SHEET_BOTTOM, inner, EDGE), (2 * ROOT - inner, SHEET_BOTTOM, right, EDGE),
                 (inner, STRIP[0], 2 * ROOT - inner, STRIP[1])]
        for x1, y1, x2, y2 in boxes:
            lines.append(f"    rect metal5 {tcl_number(x1)} {tcl_number(s * y1)} "
                         f"{tcl_number(x2)} {tcl_number(s * y2)}")
    lines.append("}")
    return "\n".join(lines) + "\n"


# MODEL
def model():
    table = nets()
    figures = {}
    for name, kind, cell, paths in table:
        figures[name] = {
            "kind": kind, "cell": cell,
            "l": net_inductance(paths, paths),
            "r": port_resistance(paths) + finger_extra_resistance(kind) / len(paths),
            "finger_r": [shared_resistance(p, paths) + finger_extra_resistance(kind) / len(paths)
                         for p in paths],
            "finger_l": [sum(path_coupling(p, q) for q in paths) / len(paths) for p in paths],
            "path_r": [path_resistance(p) + finger_extra_resistance(kind) for p in paths],
            "density": peak_density(paths, CELL_CURRENT_FAST / FINGERS) if kind == "collector" else None,
        }
    mutual = {}
    for i, (name_1, _, _, paths_1) in enumerate(table):
        for name_2, _, _, paths_2 in table[i + 1:]:
            mutual[(name_1, name_2)] = net_inductance(paths_1, paths_2)
    return figures, mutual


def verdict(ok):
    return "met" if ok else "NOT MET"


def report(figures, mutual, match_l, out=sys.stdout):
    print("FEEDS AND RETURNS (drawn geometry, Grover's bar formulas)", file=out)
    for name, f in figures.items():
        r_spread = max(spread(f["finger_r"]), spread(f["path_r"]))
        l_spread = spread(f["finger_l"])
        print(f"{name:6s} L {f['l'] * 1e12:7.2f} pH  R {f['r']:6.3f} ohm  "
              f"path R {min(f['path_r']):.2f} to {max(f['path_r']):.2f} ohm", file=out)
        print(f"       each finger's share: R {min(f['finger_r']):.3f} to {max(f['finger_r']):.3f} ohm, "
              f"L {min(f['finger_l']) * 1e12:.1f} to {max(f['finger_l']) * 1e12:.1f} pH", file=out)
        if f["kind"] == "return":
            print(f"  return L at most {RETURN_L_MAX * 1e12:.0f} pH: {verdict(f['l'] <= RETURN_L_MAX)}", file=out)
            continue
        if f["kind"] not in match_l:
            continue
        limit = match_l[f["kind"]]
        print(f"  port R at most {PORT_R_MAX:.0f} ohm: {verdict(f['r'] <= PORT_R_MAX)}", file=out)
        print(f"  L under the matching's {limit * 1e12:.0f} pH: {verdict(f['l'] < limit)}", file=out)
        print(f"  finger spread R {r_spread:.1%}, L {l_spread:.1%}, at most {SPREAD_MAX:.0%}: "
              f"{verdict(max(r_spread, l_spread) <= SPREAD_MAX)}", file=out)
        if f["density"] is not None:
            print(f"  current density {f['density']:.2f} mA/um at {CELL_CURRENT_FAST * 1e3:.2f} mA (fast), "
                  f"at most {DENSITY_MAX:.0f}: {verdict(f['density'] <= DENSITY_MAX)}", file=out)
    # Partial pairs are diagnosis only: the coupling bench weighs them by the
    # simulated branch currents.
    print("PARTIAL MUTUAL INDUCTANCE (pH)", file=out)
    for (name_1, name_2), m in mutual.items():
        across = figures[name_1]["cell"] != figures[name_2]["cell"]
        line = f"{name_1:9s} {name_2:9s} {m * 1e12:7.3f}"
        if across:
            line += "  between the cells"
        print(line, file=out)


# NETLIST
def netlist(figures, mutual):
    lines = [
        ".subckt arl_parasitics in_a in_b out_a out_b pin_in_a pin_in_b pin_out_a pin_out_b gnd_a gnd_b vss",
        "+ shunt_a shunt_b decap_a decap_b",
        "* Generated by make returns (python/arl/returns.py) from the drawn feeds and",
        "* returns of layout/arl_floorplan.tcl; do not edit. Series R and L of each",
        "* cell's base and collector feed, port-referred with the current split",
        "* equally over the eight fingers, of each emitter return, of each cell's",
        "* vss shield (a loop closed on vss at both ends), of the ground run of its",
        "* matching shunts (shunt_a, shunt_b) and of its supply decoupling's plate",
        "* (decap_a, decap_b) to the plane under its edge, with a K element for every",
        f"* pair whose mutual exceeds {MUTUAL_NETLISTED * 1e12:.2f} pH.",
    ]
    ends = {"in_a": ("in_a", "pin_in_a"), "in_b": ("in_b", "pin_in_b"),
            "out_a": ("out_a", "pin_out_a"), "out_b": ("out_b", "pin_out_b"),
            "gnd_a": ("gnd_a", "vss"), "gnd_b": ("gnd_b", "vss"),
            "shield_a": ("vss", "vss"), "shield_b": ("vss", "vss"),
            "shunt_a": ("shunt_a", "vss"), "shunt_b": ("shunt_b", "vss"),
            "decap_a": ("decap_a", "vss"), "decap_b": ("decap_b", "vss")}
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
    report(figures, mutual, matching_inductors(MATCHING.read_text()))
    args.out.write_text(netlist(figures, mutual))
    TCL.write_text(floorplan_tcl())
    print(f"wrote {TCL.relative_to(PROJECT)}")
    print(f"wrote {args.out.relative_to(PROJECT) if args.out.is_relative_to(PROJECT) else args.out}")


if __name__ == "__main__":
    main()
