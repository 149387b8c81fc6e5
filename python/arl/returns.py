"""Self and mutual inductance of the two emitter returns as drawn in the core."""
import argparse
import math

from arl.coupler import bar_self, filament_mutual

# DRAWN GEOMETRY
# Array frame of layout/arl_array.tcl in um, x along the rows and y from the
# centre line between them. Each bypass MIM returns through its Metal5 bottom
# plate to a TopVia strip, up to a TopMetal2 plane, and along the planes to its
# cell's pin. A cell's devices on the far row reach the pin's side through a
# neck across the centre line: cell A on TopMetal2, cell B under it on Metal5.
FIRST_COLUMN = 18.0
PITCH = 32.0
TOP_ROW = "aabbbbaa"          # the bottom row is the other cell
PLATE_CENTRE = 22.0
VIA_STRIP = 4.0
PLATE_WIDTH = 30.0
PLANE_CENTRE = 17.4           # planes from 2.5 to 32.3 um off the centre line
PLANE_WIDTH = 29.8
NECKS = (66.0, 194.0)
NECK_WIDTH = 12.0
PIN_X = 130.0
METAL5 = 0.49                 # thicknesses
TOPMETAL2 = 3.0

# Grover's geometric mean distance of a rectangle from itself, as a fraction
# of width plus thickness, for bars that lie on one another.
GMD_RATIO = 0.2235


def bar(axis, across, start, end, width, thickness):
    return (axis, across, start, end, width, thickness)


def device_path(cell, column, top):
    """Bars from one bypass MIM's plate centre to its cell's pin."""
    side = 1 if top else -1
    x = FIRST_COLUMN + PITCH * column
    path = [bar("y", x, side * PLATE_CENTRE, side * VIA_STRIP, PLATE_WIDTH, METAL5)]
    pin_side = -1 if cell == "a" else 1
    if side == pin_side:
        return path + [bar("x", side * PLANE_CENTRE, x, PIN_X, PLANE_WIDTH, TOPMETAL2)]
    neck = NECKS[0] if x < PIN_X else NECKS[1]
    neck_thickness = TOPMETAL2 if cell == "a" else METAL5
    return path + [
        bar("x", side * PLANE_CENTRE, x, neck, PLANE_WIDTH, TOPMETAL2),
        bar("y", neck, side * PLANE_CENTRE, pin_side * PLANE_CENTRE, NECK_WIDTH, neck_thickness),
        bar("x", pin_side * PLANE_CENTRE, neck, PIN_X, PLANE_WIDTH, TOPMETAL2),
    ]


def cell_paths(cell):
    paths = []
    for column, owner in enumerate(TOP_ROW):
        paths.append(device_path(cell, column, top=(owner == cell)))
    return paths


def coupling(first, second):
    """Partial mutual inductance of two straight bars, with the sign of their
    current directions; the self inductance where they are the same bar."""
    axis, across, start, end, width, thickness = first
    if axis != second[0]:
        return 0.0
    if first == second:
        return bar_self(abs(end - start) * 1e-6, width * 1e-6, thickness * 1e-6)
    distance = abs(across - second[1])
    if distance < 1e-9:
        distance = GMD_RATIO * (width + thickness)
    low_1, high_1 = sorted((start, end))
    low_2, high_2 = sorted(second[2:4])
    sign = 1 if (end - start) * (second[3] - second[2]) > 0 else -1
    return sign * filament_mutual((high_1 - low_1) * 1e-6, (high_2 - low_2) * 1e-6,
                                  (low_2 - low_1) * 1e-6, distance * 1e-6)


def path_coupling(first, second):
    return sum(coupling(a, b) for a in first for b in second)


def return_inductance(paths_1, paths_2):
    """Inductance shared by two returns whose currents split equally over
    their devices' paths; a return's self inductance when both are one."""
    total = sum(path_coupling(a, b) for a in paths_1 for b in paths_2)
    return total / (len(paths_1) * len(paths_2))


def main(argv=None):
    argparse.ArgumentParser().parse_args(argv)
    paths_a, paths_b = cell_paths("a"), cell_paths("b")
    self_a = return_inductance(paths_a, paths_a)
    self_b = return_inductance(paths_b, paths_b)
    mutual = return_inductance(paths_a, paths_b)
    print(f"self A {self_a * 1e12:.2f} pH, self B {self_b * 1e12:.2f} pH, "
          f"mutual {mutual * 1e12:.2f} pH, k {mutual / math.sqrt(self_a * self_b):.3f}")
    for cell, paths in (("A", paths_a), ("B", paths_b)):
        for column, path in enumerate(paths):
            length = sum(abs(b[3] - b[2]) for b in path)
            print(f"  {cell} column {column}: {length:6.1f} um, "
                  f"{path_coupling(path, path) * 1e12:5.1f} pH alone")


if __name__ == "__main__":
    main()
