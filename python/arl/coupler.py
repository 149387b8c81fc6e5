import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

# LINE GEOMETRY
# TopMetal2 lines over TopMetal1 strips, side by side at the kit's minimum gap.
LINE_WIDTH = 6e-6
LINE_THICKNESS = 3e-6
LINE_GAP = 2e-6
EPS_OXIDE = 4.1

# STRIP SETS AND SWITCHES
# The two strips of one bit at one coupler end, one under each line, are
# joined through their switches at a shared node. Grounding the strips alone
# would add the same capacitance to both modes, and the even mode has a
# seventh of the odd mode's, so it would hardly tune the equal split. Joined
# strips switch line-to-line capacitance, which is where the odd mode is.
# Switch figures per width are from an AC run of one range pair of
# arl_swbank (typical, 30 GHz), driven odd and even, on and off. The
# switches' junctions and channel load each strip to ground as well.
# The drawn bank adds its finger wiring across each open switch (0.17 fF/um
# in the extraction) and more that the four-port does not hold, so the
# across figure is fitted to the hybrid bench on the extracted core (code 101
# crossing at 32.5 GHz, typical) in place of the schematic's 0.25 fF/um.
RON_WIDTH = 614e-6  # ohm m
ON_GROUND_PER_WIDTH = 0.54e-9  # F/m
OFF_GROUND_PER_WIDTH = 0.38e-9
OFF_ACROSS_PER_WIDTH = 1.0e-9
SUB_RATIO = 0.3  # strip to substrate over strip to line, TopMetal1 under TopMetal2
BUS_CAP = 2e-15  # strip to the switch
SHARED_CAP = 4e-15  # shared node of two switches, to ground
GROUND_PATH = 20e-12  # strip to switch
# Switch widths as drawn in arl_swbank. They were sized for a strip branch Q
# of about 4 (range) and 3 (fine) at 30 GHz, where the four-port's loss is
# least: a wider switch loads its strip to ground through its junctions, which
# costs more in the even mode than its lower resistance saves.
SWITCH_WIDTH = {2: 23.2e-6, 1: 5.8e-6, 0: 3.5e-6}
Q_FREQUENCY = 30e9
LINE_Q = 15
LINE_GROUND_MIN = 5e-15  # line to substrate beside the strips, each node
# The strips and switches load the even mode well beyond a homogeneous
# coupler's, and longer lines than equation (1) gives restore the isolation
# between the through and coupled ports (about -24 dB instead of -18 dB at
# 28.5 GHz in the four-port below). The cells' reflections reach each other
# through that isolation.
LINE_SCALE = 1.2

# CODE PLAN
# A code bit of 1 leaves its strips floating.
NOMINAL_CODE = 0b001
CODE_TABLE = {
    0b000: 28.0e9, 0b001: 28.5e9, 0b010: 29.0e9, 0b011: 29.5e9,
    0b100: 32.0e9, 0b101: 32.5e9, 0b110: 33.0e9, 0b111: 33.5e9,
}


def coupler_lc(f0, z0, k):
    """Equations (1) and (2): series L and total C of the twisted coupler."""
    check_inputs(f0, z0, k)
    w0 = 2 * math.pi * f0
    return (2 - k) * z0 / w0, (2 - k) / (2 * z0 * w0)


def check_inputs(f0, z0, k):
    if not f0 > 0:
        raise ValueError(f"F0 must be positive, got {f0}")
    if not z0 > 0:
        raise ValueError(f"Z0 must be positive, got {z0}")
    if not 0.7 <= k < 1:
        raise ValueError(f"K must satisfy 0.7 <= K < 1, got {k}")


def centre_frequency(l, c_total, k):
    """Equation (9)."""
    return (2 - k) / (2 * math.pi * math.sqrt(2 * l * c_total))


def bar_self(length, width, thickness):
    """Equation (3), Grover's self inductance of a rectangular bar."""
    wt = width + thickness
    return MU0 * length / (2 * math.pi) * (
        math.log(2 * length / wt) + 0.5 + 2 / 9 * wt / length)


def bar_mutual(length, distance):
    """Equation (4), Grover's mutual inductance of two parallel bars."""
    r = length / distance
    return MU0 * length / (2 * math.pi) * (
        math.log(r + math.sqrt(1 + r * r)) - math.sqrt(1 + 1 / (r * r)) + 1 / r)


def filament_mutual(length_1, length_2, offset, distance):
    """Mutual inductance of two parallel filaments, the second starting
    offset along the first (Grover's case of unequal, staggered filaments)."""
    def term(x):
        return x * math.asinh(x / distance) - math.hypot(x, distance)

    return MU0 / (4 * math.pi) * (
        term(offset + length_2) - term(offset + length_2 - length_1)
        - term(offset) + term(offset - length_1))


def plate_capacitance(length, thickness, gap):
    """Equation (5), facing side walls of two bars."""
    return EPS0 * EPS_OXIDE * length * thickness / gap


def fringe_capacitance(length, thickness, gap):
    """Equation (6)."""
    a = 2 * gap / thickness
    return 2 * math.pi * EPS0 * EPS_OXIDE * length / math.log(1 + a + math.sqrt(a * (a + 2)))


def line_length(l_target):
    """Bar length for which equation (7), 2 Lp - M, gives the coupler's L."""
    pitch = LINE_WIDTH + LINE_GAP
    low, high = 1e-6, 5e-3
    for _ in range(100):
        middle = 0.5 * (low + high)
        value = 2 * bar_self(middle, LINE_WIDTH, LINE_THICKNESS) - bar_mutual(middle, pitch)
        if value < l_target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


# STRIP SETS
@dataclass
class StripSet:
    bit: int
    strip: float  # strip to line, each line node

    @property
    def width(self):
        return SWITCH_WIDTH[self.bit]

    @property
    def q(self):
        """Strip branch Q at Q_FREQUENCY, strip capacitance against on-resistance."""
        return self.width / (RON_WIDTH * 2 * math.pi * Q_FREQUENCY * self.strip)


def series(a, b):
    return a * b / (a + b)


def set_capacitance(s, grounded):
    """Capacitance that one strip set adds at its line node, (even, odd)."""
    sub = SUB_RATIO * s.strip + BUS_CAP
    shared = SHARED_CAP / 2
    if grounded:
        ground = sub + ON_GROUND_PER_WIDTH * s.width
        return series(s.strip, ground + shared), s.strip
    ground = sub + OFF_GROUND_PER_WIDTH * s.width
    across = OFF_ACROSS_PER_WIDTH * s.width
    return series(s.strip, ground + series(across, shared)), series(s.strip, ground + across)


def bisect(function, low, high):
    f_low = function(low)
    if f_low * function(high) > 0:
        raise ValueError("no root in the search interval")
    for _ in range(60):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


# COUPLER DESIGN
@dataclass
class Design:
    f0: float
    z0: float
    k: float
    l: float
    c: float
    length: float
    l_self: float
    l_mutual: float
    c_plate: float
    c_fringe: float
    line_l: float = 0.0
    line_ground: float = 0.0
    line_mutual: float = 0.0
    sets: list = None


def design(f0, z0, k):
    l, c = coupler_lc(f0, z0, k)
    length = line_length(LINE_SCALE * l)
    pitch = LINE_WIDTH + LINE_GAP
    d = Design(f0, z0, k, l, c, length,
               bar_self(length, LINE_WIDTH, LINE_THICKNESS), bar_mutual(length, pitch),
               plate_capacitance(length, LINE_THICKNESS, LINE_GAP),
               fringe_capacitance(length, LINE_THICKNESS, LINE_GAP), LINE_SCALE * l)

    # Start from equal phase velocity in both modes, Co / Ce = (1 + k) / (1 - k),
    # with C their geometric mean, and strips from the plan's steps.
    mode_ratio = (1 - k) / (1 + k)
    c_even = c * math.sqrt(mode_ratio)
    c_odd = c / math.sqrt(mode_ratio)
    high = CODE_TABLE[0b101] / CODE_TABLE[NOMINAL_CODE]
    step = c_odd * (1 - 1 / high ** 2)
    d.sets = [StripSet(2, 2.5 * step), StripSet(1, 0.3 * step), StripSet(0, 0.15 * step)]

    # The strips' share of the even mode can exceed the homogeneous value, so
    # the line to ground capacitance has a floor, and the line to line
    # capacitance then sets the nominal equal split.
    for _ in range(3):
        fit_strip(d, 2, 0b101, c_even, c_odd)
        fit_strip(d, 0, 0b000, c_even, c_odd)
        fit_strip(d, 1, 0b011, c_even, c_odd)
    return d


def strip_capacitance(d, code):
    even = odd = 0.0
    for s in d.sets:
        e, o = set_capacitance(s, not (code >> s.bit) & 1)
        even += e
        odd += o
    return even, odd


def fit_lines(d, c_even, c_odd):
    """Line capacitance that holds the nominal code's equal split at F0.

    The over-coupled section splits equally at a second, higher frequency
    too, so the smallest line to line capacitance that gives a root is kept.
    """
    even, _ = strip_capacitance(d, NOMINAL_CODE)
    d.line_ground = max(c_even - even, LINE_GROUND_MIN)
    root = first_root(lambda m: split_at(d, NOMINAL_CODE, d.f0, line_mutual=m), 0.0, c_odd)
    if root is None or split_at(d, NOMINAL_CODE, d.f0, line_mutual=0.0) < 0:
        raise ValueError("strip sets need more capacitance than the coupler has")
    d.line_mutual = root


def first_root(function, low, high, points=41):
    grid = np.linspace(low, high, points)
    values = [function(x) for x in grid]
    for i in range(points - 1):
        if values[i] * values[i + 1] <= 0:
            return bisect(function, grid[i], grid[i + 1])
    return None


def fit_strip(d, bit, code, c_even, c_odd):
    """Size one bit's strips so that code splits equally at its planned frequency,
    with the lines refitted to hold the nominal code."""
    s = next(s for s in d.sets if s.bit == bit)
    start = s.strip

    def error(strip):
        s.strip = strip
        fit_lines(d, c_even, c_odd)
        return split_at(d, code, CODE_TABLE[code])

    grid = np.geomspace(0.2e-15, 400e-15, 41)
    values = []
    for strip in grid:
        try:
            values.append(error(strip))
        except ValueError:
            break
    for i in range(len(values) - 1):
        if values[i] * values[i + 1] <= 0:
            s.strip = bisect(error, grid[i], grid[i + 1])
            fit_lines(d, c_even, c_odd)
            return
    s.strip = start
    raise ValueError(f"no strip size of bit {bit} puts code {code:03b} at {CODE_TABLE[code] / 1e9} GHz")


def split_at(d, code, f, line_mutual=None):
    if line_mutual is not None:
        d.line_mutual = line_mutual
    s = four_port(d, code, f)
    return abs(s[1, 0]) - abs(s[2, 0])


def modal_capacitance(d, code):
    even, odd = strip_capacitance(d, code)
    return d.line_ground + even, d.line_ground + 2 * d.line_mutual + odd


def modal_centres(d, code):
    """Equation (9) applied to each mode, scaled from the nominal code."""
    even0, odd0 = modal_capacitance(d, NOMINAL_CODE)
    even, odd = modal_capacitance(d, code)
    return d.f0 * math.sqrt(even0 / even), d.f0 * math.sqrt(odd0 / odd)


# FOUR-PORT
def four_port(d, code, f):
    """S-matrix of the lumped coupler with its strip sets and switches, ports p1..p4."""
    w = 2 * math.pi * f
    nodes = 4 + 12 + 12 + 6  # line nodes, strips, switch pins, shared nodes
    y = np.zeros((nodes, nodes), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    r_line = 2 * math.pi * Q_FREQUENCY * d.line_l / LINE_Q
    z_lines = 1j * w * d.line_l * np.array([[1, d.k], [d.k, 1]]) + r_line * np.eye(2)
    y_lines = np.linalg.inv(z_lines)
    incidence = np.zeros((nodes, 2))
    incidence[0, 0], incidence[1, 0] = 1, -1
    incidence[2, 1], incidence[3, 1] = 1, -1
    y += incidence @ y_lines @ incidence.T
    for node in range(4):
        branch(node, None, 1j * w * d.line_ground)
    branch(0, 2, 1j * w * d.line_mutual)
    branch(1, 3, 1j * w * d.line_mutual)

    for index, s in enumerate(d.sets):
        grounded = not (code >> s.bit) & 1
        path = 1j * w * GROUND_PATH + 2 * math.pi * Q_FREQUENCY * GROUND_PATH / LINE_Q
        sub = SUB_RATIO * s.strip + BUS_CAP
        if grounded:
            ground = ON_GROUND_PER_WIDTH * s.width
            across = 1 / (RON_WIDTH / s.width)
        else:
            ground = OFF_GROUND_PER_WIDTH * s.width
            across = 1j * w * OFF_ACROSS_PER_WIDTH * s.width
        for end, pair in enumerate(((0, 2), (1, 3))):
            mid = 28 + 2 * index + end
            branch(mid, None, 1j * w * SHARED_CAP)
            for node in pair:
                strip = 4 + 4 * index + node
                pin = 16 + 4 * index + node
                branch(node, strip, 1j * w * s.strip)
                branch(strip, None, 1j * w * sub)
                branch(strip, pin, 1 / path)
                branch(pin, None, 1j * w * ground)
                branch(pin, mid, across)

    # Reduce to the four ports.
    a, b = slice(0, 4), slice(4, nodes)
    y_ports = y[a, a] - y[a, b] @ np.linalg.solve(y[b, b], y[b, a])
    unit = np.eye(4)
    return (unit - d.z0 * y_ports) @ np.linalg.inv(unit + d.z0 * y_ports)


def crossover(d, code, low=15e9, high=50e9):
    """Frequency of equal split between the through and coupled ports."""
    def imbalance(f):
        return split_at(d, code, f)

    grid = np.linspace(low, high, 141)
    values = [imbalance(f) for f in grid]
    centre = CODE_TABLE[code]
    roots = [bisect(imbalance, grid[i], grid[i + 1])
             for i in range(len(grid) - 1) if values[i] * values[i + 1] <= 0]
    if not roots:
        raise ValueError(f"code {code:03b}: no crossover between {low/1e9} and {high/1e9} GHz")
    return min(roots, key=lambda f: abs(f - centre))


# NETLIST
def netlist(d):
    r_line = 2 * math.pi * Q_FREQUENCY * d.line_l / LINE_Q
    lines = [
        "* Generated by python/arl/coupler.py (make coupler); do not edit.",
        f"* F0 = {d.f0:.6g} Hz, Z0 = {d.z0:g} ohm, K = {d.k:g}",
        ".subckt arl_coupler p1 p2 p3 p4",
        "+ s2_1 s2_2 s2_3 s2_4 s1_1 s1_2 s1_3 s1_4 s0_1 s0_2 s0_3 s0_4 vss",
        "",
        "* COUPLED LINES",
        f"la p1 na {d.line_l:.6g}",
        f"ra na p2 {r_line:.6g}",
        f"lb p3 nb {d.line_l:.6g}",
        f"rb nb p4 {r_line:.6g}",
        f"kab la lb {d.k:g}",
        "",
        "* LINE CAPACITANCE",
    ]
    for node in (1, 2, 3, 4):
        lines.append(f"cg{node} p{node} vss {d.line_ground:.6g}")
    lines.append(f"cm13 p1 p3 {d.line_mutual:.6g}")
    lines.append(f"cm24 p2 p4 {d.line_mutual:.6g}")
    for s in d.sets:
        lines += ["", f"* STRIP SETS, BIT {s.bit}"]
        for node in (1, 2, 3, 4):
            tag = f"{s.bit}_{node}"
            lines.append(f"cs{tag} p{node} t{tag} {s.strip:.6g}")
            lines.append(f"csub{tag} t{tag} vss {SUB_RATIO * s.strip + BUS_CAP:.6g}")
            lines.append(f"xpath{tag} t{tag} s{tag} ind_q15 l={GROUND_PATH:.6g}")
    lines += [".ends arl_coupler", ""]
    return "\n".join(lines)


# REPORT
def report(d):
    out = []
    out.append(f"L = {d.l * 1e12:.1f} pH  (equation 1)")
    out.append(f"C = {d.c * 1e15:.1f} fF  (equation 2)")
    out.append(f"f0 check = {centre_frequency(d.l, d.c, d.k) / 1e9:.3f} GHz  (equation 9)")
    out.append(f"line L = {d.line_l * 1e12:.1f} pH ({LINE_SCALE:g} L)")
    out.append(f"line length = {d.length * 1e6:.1f} um, Lp = {d.l_self * 1e12:.1f} pH, "
               f"M = {d.l_mutual * 1e12:.1f} pH, 2Lp - M = {(2 * d.l_self - d.l_mutual) * 1e12:.1f} pH")
    out.append(f"line to line: Cpar = {d.c_plate * 1e15:.1f} fF, Cfring = {d.c_fringe * 1e15:.1f} fF, "
               f"sum = {(d.c_plate + d.c_fringe) * 1e15:.1f} fF")
    even, odd = modal_capacitance(d, NOMINAL_CODE)
    out.append(f"modal C per node at code {NOMINAL_CODE:03b}: even {even * 1e15:.1f} fF, odd {odd * 1e15:.1f} fF")
    out.append(f"line C per node: ground {d.line_ground * 1e15:.2f} fF, line to line {d.line_mutual * 1e15:.2f} fF")
    out.append("")
    out.append("bit  strip_fF  switch_um  branch_Q  odd_change_fF  even_change_fF")
    for s in d.sets:
        on, off = set_capacitance(s, True), set_capacitance(s, False)
        out.append(f"{s.bit:3d}  {s.strip * 1e15:8.2f}  {s.width * 1e6:9.1f}  {s.q:8.2f}  "
                   f"{(on[1] - off[1]) * 1e15:13.2f}  {(on[0] - off[0]) * 1e15:14.2f}")
    out.append("")
    out.append("code  plan_GHz  even_GHz  odd_GHz  crossover_GHz")
    for code in range(8):
        even, odd = modal_centres(d, code)
        out.append(f" {code:03b}  {CODE_TABLE[code] / 1e9:8.2f}  {even / 1e9:8.2f}  {odd / 1e9:7.2f}  "
                   f"{crossover(d, code) / 1e9:13.2f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the tunable twisted hybrid")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--z0", type=float, required=True)
    parser.add_argument("--k", type=float, required=True)
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        d = design(args.f0, args.z0, args.k)
    except ValueError as error:
        print(f"make coupler: error: {error}", file=sys.stderr)
        return 2
    print(report(d))
    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(netlist(d))
        print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
