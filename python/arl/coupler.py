import argparse
import cmath
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

MU0 = 4e-7 * math.pi
EPS0 = 8.8541878128e-12

DEFAULT_F0 = 28.5e9  # the netlist that the benches include

# LINE GEOMETRY
# TopMetal2 lines over TopMetal1 strips, side by side at the kit's minimum
# gap (TM2.b). The length and width are sized from the netlisted L and
# line-to-line C.
LINE_THICKNESS = 3e-6
LINE_GAP = 2e-6
LINE_GAP_MAX = 30e-6
LINE_WIDTH_MIN = 6e-6
LINE_WIDTH_MAX = 60e-6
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
# Capacitor from each pair's shared node to vss, as drawn in arl_swbank: none.
# An on pair then grounds its strips for the odd mode only, and the even mode
# sees each strip through the shared node's own capacitance. A capacitor here
# would add even-mode capacitance to each bit's change (see in_step_shared and
# the report), but every strip, floating or not, already loads the even mode
# beyond what equal modal phase allows, so the four-port isolates worse with
# one (doc/failures.md, "Hybrids that isolate").
SHARED_MIM = {2: 0.0, 1: 0.0, 0: 0.0}
GROUND_PATH = 20e-12  # strip to switch
# Switch widths as drawn in arl_swbank. They were sized for a strip branch Q
# of about 4 (range) and 3 (fine) at 30 GHz, where the four-port's loss is
# least: a wider switch loads its strip to ground through its junctions, which
# costs more in the even mode than its lower resistance saves.
SWITCH_WIDTH = {2: 23.2e-6, 1: 5.8e-6, 0: 3.5e-6}
BITS = (2, 1, 0)
NODES = (1, 2, 3, 4)
STRIP_NAMES = {(bit, node): (f"cs{bit}_{node}", f"csub{bit}_{node}", f"xpath{bit}_{node}")
               for bit in BITS for node in NODES}
Q_FREQUENCY = 30e9
LINE_Q = 15
LINE_GROUND_MIN = 5e-15  # line to substrate beside the strips, each node
# The strips and switches load the even mode well beyond a homogeneous
# coupler's, and a line L above that of equation (1) restores the isolation
# between the through and coupled ports (about -24 dB instead of -18 dB at
# 28.5 GHz in the four-port below). The cells' reflections reach each other
# through that isolation.
LINE_SCALE = 1.2

# CODE PLAN
# A code bit of 1 leaves its strips floating. Each code's equal split is
# planned as a ratio of F0, 0.5 GHz steps and a 32 GHz high range at 28.5 GHz.
NOMINAL_CODE = 0b001
CODE_PLAN = {
    0b000: 28.0 / 28.5, 0b001: 1.0, 0b010: 29.0 / 28.5, 0b011: 29.5 / 28.5,
    0b100: 32.0 / 28.5, 0b101: 32.5 / 28.5, 0b110: 33.0 / 28.5, 0b111: 33.5 / 28.5,
}
SPLIT_TOLERANCE = 0.01  # nominal equal split from F0, relative
# The ranges that the specification holds at each nominal code, relative to F0
RANGES = {0b001: (27.0 / 28.5, 30.0 / 28.5), 0b101: (31.0 / 28.5, 34.0 / 28.5)}


def planned(f0, code):
    return f0 * CODE_PLAN[code]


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


# DRAWN LINES
@dataclass
class Lines:
    length: float
    width: float
    gap: float
    l_self: float
    l_mutual: float
    c_plate: float
    c_fringe: float

    @property
    def inductance(self):
        """Equation (7)."""
        return 2 * self.l_self - self.l_mutual

    @property
    def capacitance(self):
        """Equation (8), line to line over the whole length."""
        return self.c_plate + self.c_fringe


def drawn_lines(length, width, gap=LINE_GAP):
    return Lines(length, width, gap,
                 bar_self(length, width, LINE_THICKNESS), bar_mutual(length, width + gap),
                 plate_capacitance(length, LINE_THICKNESS, gap),
                 fringe_capacitance(length, LINE_THICKNESS, gap))


def size_lines(inductance, capacitance):
    """Length, width and gap of the line pair whose equations (7) and (8) give
    the netlisted L and line-to-line C.

    Equations (5) and (6) do not depend on the width, so at a given gap the
    capacitance sets the length, and the width then sets 2 Lp - M, which falls
    as the lines widen. A capacitance too small for the L at the narrowest
    width widens the gap instead, which lengthens the lines.
    """
    def at_gap(gap, width):
        length = capacitance / drawn_lines(1.0, width, gap).capacitance
        return drawn_lines(length, width, gap)

    def wide_excess(width):
        return at_gap(LINE_GAP, width).inductance - inductance

    def gap_excess(gap):
        return at_gap(gap, LINE_WIDTH_MIN).inductance - inductance

    if wide_excess(LINE_WIDTH_MAX) > 0:
        raise ValueError(f"lines of {capacitance * 1e15:.1f} fF give more than "
                         f"{inductance * 1e12:.1f} pH at {LINE_WIDTH_MAX * 1e6:g} um wide")
    if wide_excess(LINE_WIDTH_MIN) >= 0:
        return at_gap(LINE_GAP, bisect(wide_excess, LINE_WIDTH_MIN, LINE_WIDTH_MAX))
    if gap_excess(LINE_GAP_MAX) < 0:
        raise ValueError(f"lines of {capacitance * 1e15:.1f} fF give less than "
                         f"{inductance * 1e12:.1f} pH at {LINE_GAP_MAX * 1e6:g} um apart")
    return at_gap(bisect(gap_excess, LINE_GAP, LINE_GAP_MAX), LINE_WIDTH_MIN)


# STRIP SETS
@dataclass
class StripSet:
    bit: int
    strip: float  # strip to line, each line node

    @property
    def sub(self):
        return SUB_RATIO * self.strip + BUS_CAP


def series(a, b):
    return a * b / (a + b)


def branch_q(strip, width):
    """Strip branch Q at Q_FREQUENCY, strip capacitance against on-resistance."""
    return width / (RON_WIDTH * 2 * math.pi * Q_FREQUENCY * strip)


def grounded(code, bit):
    return not (code >> bit) & 1


# NETLISTED CIRCUIT
@dataclass
class Circuit:
    f0: float
    z0: float
    values: dict  # element name: value, as in the netlist
    shared: dict = field(default_factory=lambda: dict(SHARED_MIM))  # shared-node capacitor of each bit

    def strip(self, bit, node):
        strip, sub, _ = STRIP_NAMES[bit, node]
        return self.values[strip], self.values[sub]

    def modal_capacitance(self, code, f=None):
        """Even and odd capacitance at one line node, lines and strips.

        Each is the susceptance over omega that the shunt network (line to
        ground and line to line capacitance, strips, switches and shared
        nodes) presents at line node 1 when both lines are driven alike (even)
        or opposite (odd), at F0 unless f is given. The switches' on
        resistance and off capacitance enter as they are.
        """
        f = f or self.f0
        y = node_admittance(self, code, f)
        w = 2 * math.pi * f
        return (y[0, 0] + y[0, 2]).imag / w, (y[0, 0] - y[0, 2]).imag / w

    def strips(self, code):
        """Even and odd capacitance that the strip sets add at one line node."""
        even, odd = self.modal_capacitance(code)
        return even - self.values["cg1"], odd - self.values["cg1"] - 2 * self.values["cm13"]

    def bit_change(self, bit):
        """Even and odd capacitance that grounding one bit's strips adds."""
        floating = (1 << len(BITS)) - 1
        on = self.modal_capacitance(floating & ~(1 << bit))
        off = self.modal_capacitance(floating)
        return on[0] - off[0], on[1] - off[1]

    def modal_centres(self, code):
        """Equation (9) for each mode, each node capacitance taken to Ctot."""
        k = self.values["kab"]
        ratio = math.sqrt((1 + k) / (1 - k))
        even, odd = self.modal_capacitance(code)
        return (centre_frequency(self.values["la"], even * ratio, k),
                centre_frequency(self.values["la"], odd / ratio, k))


def in_step_shared(circuit, bit):
    """Capacitor from the shared nodes of one bit to vss that makes the bit's
    change equal in modal phase, (1 + k) dCe = (1 - k) dCo; None where even
    no capacitor reaches it."""
    k = circuit.values["kab"]
    saved = dict(circuit.shared)

    def excess(shared):
        circuit.shared[bit] = shared
        even, odd = circuit.bit_change(bit)
        return (1 + k) * even - (1 - k) * odd

    try:
        if excess(0.0) >= 0:
            return 0.0
        if excess(1e-12) < 0:
            return None
        return bisect(excess, 0.0, 1e-12)
    finally:
        circuit.shared.clear()
        circuit.shared.update(saved)


def line_resistance(inductance):
    return 2 * math.pi * Q_FREQUENCY * inductance / LINE_Q


# FOUR-PORT
def network(circuit, code, f, lines=True):
    """Nodal admittance matrix of the coupler with its strip sets and switches.

    Nodes 0 to 3 are the ports p1 to p4; without lines, only the shunt network
    hangs on them.
    """
    v = circuit.values
    w = 2 * math.pi * f
    nodes = 4 + 12 + 12 + 6  # line nodes, strips, switch pins, shared nodes
    y = np.zeros((nodes, nodes), complex)

    def branch(a, b, admittance):
        y[a, a] += admittance
        if b is not None:
            y[b, b] += admittance
            y[a, b] -= admittance
            y[b, a] -= admittance

    if lines:
        mutual = v["kab"] * math.sqrt(v["la"] * v["lb"])
        z_lines = 1j * w * np.array([[v["la"], mutual], [mutual, v["lb"]]]) + np.diag([v["ra"], v["rb"]])
        y_lines = np.linalg.inv(z_lines)
        incidence = np.zeros((nodes, 2))
        incidence[0, 0], incidence[1, 0] = 1, -1
        incidence[2, 1], incidence[3, 1] = 1, -1
        y += incidence @ y_lines @ incidence.T
    for node in range(4):
        branch(node, None, 1j * w * v[f"cg{node + 1}"])
    branch(0, 2, 1j * w * v["cm13"])
    branch(1, 3, 1j * w * v["cm24"])

    for index, bit in enumerate(BITS):
        width = SWITCH_WIDTH[bit]
        if grounded(code, bit):
            ground = ON_GROUND_PER_WIDTH * width
            across = 1 / (RON_WIDTH / width)
        else:
            ground = OFF_GROUND_PER_WIDTH * width
            across = 1j * w * OFF_ACROSS_PER_WIDTH * width
        for end, pair in enumerate(((0, 2), (1, 3))):
            mid = 28 + 2 * index + end
            branch(mid, None, 1j * w * (SHARED_CAP + circuit.shared[bit]))
            for node in pair:
                strip_node = 4 + 4 * index + node
                pin = 16 + 4 * index + node
                strip_name, sub_name, path_name = STRIP_NAMES[bit, node + 1]
                strip, sub, path = v[strip_name], v[sub_name], v[path_name]
                branch(node, strip_node, 1j * w * strip)
                branch(strip_node, None, 1j * w * sub)
                branch(strip_node, pin, 1 / (1j * w * path + line_resistance(path)))
                branch(pin, None, 1j * w * ground)
                branch(pin, mid, across)
    return y


def reduce_to_ports(y):
    a, b = slice(0, 4), slice(4, len(y))
    return y[a, a] - y[a, b] @ np.linalg.solve(y[b, b], y[b, a])


def node_admittance(circuit, code, f):
    """Admittance matrix of the shunt network alone at the four line nodes."""
    return reduce_to_ports(network(circuit, code, f, lines=False))


def four_port(circuit, code, f):
    """S-matrix of the lumped coupler with its strip sets and switches, ports p1..p4."""
    y_ports = reduce_to_ports(network(circuit, code, f))
    unit = np.eye(4)
    return (unit - circuit.z0 * y_ports) @ np.linalg.inv(unit + circuit.z0 * y_ports)


def range_figures(circuit, code, low, high, points=31):
    """Worst isolation (through to coupled and input to isolated port), split
    amplitude and distance of the split phase from 90 deg across a range."""
    isolation = amplitude = phase = -math.inf
    for f in np.linspace(low, high, points):
        s = four_port(circuit, code, f)
        isolation = max(isolation, 20 * math.log10(max(abs(s[2, 1]), abs(s[3, 0]))))
        amplitude = max(amplitude, abs(20 * math.log10(abs(s[1, 0]) / abs(s[2, 0]))))
        phase = max(phase, abs(abs(math.degrees(cmath.phase(s[1, 0] / s[2, 0]))) - 90))
    return isolation, amplitude, phase


def split(circuit, code, f):
    s = four_port(circuit, code, f)
    return abs(s[1, 0]) - abs(s[2, 0])


def crossover(circuit, code):
    """Frequency of equal split between the through and coupled ports."""
    def imbalance(f):
        return split(circuit, code, f)

    low, high = 0.5 * circuit.f0, 1.75 * circuit.f0
    grid = np.linspace(low, high, 141)
    values = [imbalance(f) for f in grid]
    centre = planned(circuit.f0, code)
    roots = [bisect(imbalance, grid[i], grid[i + 1])
             for i in range(len(grid) - 1) if values[i] * values[i + 1] <= 0]
    if not roots:
        raise ValueError(f"code {code:03b}: no crossover between {low / 1e9:.2f} and {high / 1e9:.2f} GHz")
    return min(roots, key=lambda f: abs(f - centre))


def check_split(circuit):
    """Equal split of the nominal code, which must lie within SPLIT_TOLERANCE of F0."""
    try:
        frequency = crossover(circuit, NOMINAL_CODE)
    except ValueError as error:
        raise ValueError(f"the netlisted coupler has no equal split: {error}") from None
    if abs(frequency / circuit.f0 - 1) > SPLIT_TOLERANCE:
        raise ValueError(
            f"the netlisted coupler splits equally at {frequency / 1e9:.3f} GHz at code "
            f"{NOMINAL_CODE:03b}, {100 * (frequency / circuit.f0 - 1):+.2f} % from F0 = "
            f"{circuit.f0 / 1e9:.3f} GHz (limit {100 * SPLIT_TOLERANCE:g} %)")
    return frequency


# COUPLER DESIGN
@dataclass
class Design:
    f0: float
    z0: float
    k: float
    l: float
    c: float
    line_l: float
    line_ground: float = 0.0
    line_mutual: float = 0.0
    sets: list = None

    def circuit(self):
        v = {"la": self.line_l, "lb": self.line_l, "kab": self.k}
        v["ra"] = v["rb"] = line_resistance(self.line_l)
        for node in NODES:
            v[f"cg{node}"] = self.line_ground
        v["cm13"] = v["cm24"] = self.line_mutual
        for s in self.sets:
            for node in NODES:
                strip_name, sub_name, path_name = STRIP_NAMES[s.bit, node]
                v[strip_name] = s.strip
                v[sub_name] = s.sub
                v[path_name] = GROUND_PATH
        return Circuit(self.f0, self.z0, v)


def design(f0, z0, k):
    l, c = coupler_lc(f0, z0, k)
    d = Design(f0, z0, k, l, c, LINE_SCALE * l)

    # Start from equal phase velocity in both modes, Co / Ce = (1 + k) / (1 - k),
    # with C their geometric mean, and strips from the plan's steps.
    mode_ratio = (1 - k) / (1 + k)
    c_even = c * math.sqrt(mode_ratio)
    c_odd = c / math.sqrt(mode_ratio)
    high = CODE_PLAN[0b101] / CODE_PLAN[NOMINAL_CODE]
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


def split_at(d, code, f, line_mutual=None):
    if line_mutual is not None:
        d.line_mutual = line_mutual
    return split(d.circuit(), code, f)


def fit_lines(d, c_even, c_odd):
    """Line capacitance that holds the nominal code's equal split at F0.

    The over-coupled section splits equally at a second, higher frequency
    too, so the smallest line to line capacitance that gives a root is kept.
    """
    d.line_ground = 0.0
    even = d.circuit().strips(NOMINAL_CODE)[0]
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
    target = planned(d.f0, code)

    def error(strip):
        s.strip = strip
        fit_lines(d, c_even, c_odd)
        return split_at(d, code, target)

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
    raise ValueError(f"no strip size of bit {bit} puts code {code:03b} at {target / 1e9:.2f} GHz")


# NETLIST
def netlist(circuit):
    v = circuit.values
    lines = [
        "* Generated by python/arl/coupler.py (make coupler); do not edit.",
        f"* F0 = {circuit.f0:.6g} Hz, Z0 = {circuit.z0:g} ohm, K = {v['kab']:g}",
        ".subckt arl_coupler p1 p2 p3 p4",
        "+ s2_1 s2_2 s2_3 s2_4 s1_1 s1_2 s1_3 s1_4 s0_1 s0_2 s0_3 s0_4 vss",
        "",
        "* COUPLED LINES",
        f"la p1 na {v['la']:.6g}",
        f"ra na p2 {v['ra']:.6g}",
        f"lb p3 nb {v['lb']:.6g}",
        f"rb nb p4 {v['rb']:.6g}",
        f"kab la lb {v['kab']:g}",
        "",
        "* LINE CAPACITANCE",
    ]
    for node in NODES:
        lines.append(f"cg{node} p{node} vss {v[f'cg{node}']:.6g}")
    lines.append(f"cm13 p1 p3 {v['cm13']:.6g}")
    lines.append(f"cm24 p2 p4 {v['cm24']:.6g}")
    for bit in BITS:
        lines += ["", f"* STRIP SETS, BIT {bit}"]
        for node in NODES:
            tag = f"{bit}_{node}"
            lines.append(f"cs{tag} p{node} t{tag} {v[f'cs{tag}']:.6g}")
            lines.append(f"csub{tag} t{tag} vss {v[f'csub{tag}']:.6g}")
            lines.append(f"xpath{tag} t{tag} s{tag} ind_q15 l={v[f'xpath{tag}']:.6g}")
    lines += [".ends arl_coupler", ""]
    return "\n".join(lines)


def read_netlist(text):
    """Circuit of a netlist that netlist() wrote, with its values as written."""
    header = re.search(r"^\* F0 = (\S+) Hz, Z0 = (\S+) ohm", text, re.MULTILINE)
    if not header:
        raise ValueError("the coupler netlist has no F0 and Z0 line")
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        name = words[0]
        if name.startswith("xpath"):
            values[name] = float(words[-1].split("=", 1)[1])
        elif name[0] in "lrck":
            values[name] = float(words[-1])
    return Circuit(float(header.group(1)), float(header.group(2)), values)


# REPORT
def report(circuit, lines):
    v = circuit.values
    k = v["kab"]
    l, c = coupler_lc(circuit.f0, circuit.z0, k)
    even_lines, odd_lines = circuit.modal_capacitance(NOMINAL_CODE)
    even_strips, odd_strips = circuit.strips(NOMINAL_CODE)
    even_lines -= even_strips
    odd_lines -= odd_strips
    line_to_line = v["cm13"] + v["cm24"]

    out = [
        f"F0 = {circuit.f0 / 1e9:.3f} GHz, Z0 = {circuit.z0:g} ohm, K = {k:g}",
        f"equations (1) and (2): L = {l * 1e12:.1f} pH, C = {c * 1e15:.1f} fF",
        f"netlisted line L = {v['la'] * 1e12:.1f} pH ({v['la'] / l:.2f} times equation 1)",
        "",
        f"drawn lines: {lines.length * 1e6:.1f} um long, {lines.width * 1e6:.2f} um wide, "
        f"{lines.gap * 1e6:.2f} um apart, {LINE_THICKNESS * 1e6:g} um thick",
        f"equation (7): Lp = {lines.l_self * 1e12:.1f} pH, M = {lines.l_mutual * 1e12:.1f} pH, "
        f"2 Lp - M = {lines.inductance * 1e12:.1f} pH (la, lb)",
        f"equation (8): Cpar = {lines.c_plate * 1e15:.2f} fF, Cfring = {lines.c_fringe * 1e15:.2f} fF, "
        f"line to line = {line_to_line * 1e15:.2f} fF (cm13 + cm24)",
        f"line to ground: {v['cg1'] * 1e15:.2f} fF a node (cg1 to cg4)",
        "",
        f"equation (9) per mode at code {NOMINAL_CODE:03b}, L = {v['la'] * 1e12:.1f} pH",
        "mode  lines_fF  strips_fF  node_fF  Ctot_fF  f0_GHz",
    ]
    ratio = math.sqrt((1 + k) / (1 - k))
    for mode, line_c, strip_c, to_total in (("even", even_lines, even_strips, ratio),
                                           ("odd", odd_lines, odd_strips, 1 / ratio)):
        node = line_c + strip_c
        total = node * to_total
        out.append(f"{mode:4s}  {line_c * 1e15:8.2f}  {strip_c * 1e15:9.2f}  {node * 1e15:7.2f}  "
                   f"{total * 1e15:7.2f}  {centre_frequency(v['la'], total, k) / 1e9:6.2f}")
    out.append("Ctot is the node capacitance times sqrt((1 + k) / (1 - k)) in the even mode and "
               "divided by it in the odd mode, which gives F0 in both modes of a homogeneous coupler.")
    nominal = crossover(circuit, NOMINAL_CODE)
    out.append(f"equal split at code {NOMINAL_CODE:03b} in the netlisted four-port: {nominal / 1e9:.3f} GHz, "
               f"{100 * abs(nominal / circuit.f0 - 1):.2f} % from F0 (limit {100 * SPLIT_TOLERANCE:g} %)")

    # Equal phase in both modes needs (1 + k) Ce = (1 - k) Co at every code,
    # so that each bit's change must hold the same ratio.
    in_step = (1 + k) / (1 - k)
    out += ["", "each bit's change when its strips are grounded, at F0 "
            "(shared_fF: drawn capacitor from each pair's shared node to vss; "
            "in_step_fF: the one that would make the change itself hold (1 + k) dCe = (1 - k) dCo)",
            "bit  strip_fF  switch_um  branch_Q  odd_change_fF  even_change_fF  shared_fF  in_step_fF"]
    for bit in BITS:
        strip, _ = circuit.strip(bit, 1)
        width = SWITCH_WIDTH[bit]
        even_change, odd_change = circuit.bit_change(bit)
        needed = in_step_shared(circuit, bit)
        needed = "none" if needed is None else f"{needed * 1e15:.2f}"
        out.append(f"{bit:3d}  {strip * 1e15:8.2f}  {width * 1e6:9.1f}  {branch_q(strip, width):8.2f}  "
                   f"{odd_change * 1e15:13.2f}  {even_change * 1e15:14.2f}  "
                   f"{circuit.shared[bit] * 1e15:9.2f}  {needed:>10s}")

    out += ["", "modal centres, equation (9) of each mode at each code "
            f"(they coincide where odd_over_even is (1 + k) / (1 - k) = {in_step:.2f})",
            "code  plan_GHz  even_GHz  odd_GHz  odd_over_even  crossover_GHz"]
    for code in range(8):
        even, odd = circuit.modal_capacitance(code)
        f_even, f_odd = circuit.modal_centres(code)
        out.append(f" {code:03b}  {planned(circuit.f0, code) / 1e9:8.2f}  {f_even / 1e9:8.2f}  "
                   f"{f_odd / 1e9:7.2f}  {odd / even:13.2f}  {crossover(circuit, code) / 1e9:13.2f}")
    floating = (1 << len(BITS)) - 1
    even, odd = circuit.modal_capacitance(floating)
    out.append(f"with every strip floating (code {floating:03b}) the even node holds {even * 1e15:.2f} fF, "
               f"{circuit.strips(floating)[0] * 1e15:.2f} fF of it through the strips; equal modal phase "
               f"with that code's odd node ({odd * 1e15:.2f} fF) allows {odd / in_step * 1e15:.2f} fF")

    out += ["", "four-port across each range at its nominal code (isolation: worse of through to coupled "
            "and input to isolated port)",
            "code  range_GHz  isolation_dB  split_dB  phase_from_90_deg"]
    for code, (low, high) in RANGES.items():
        low, high = low * circuit.f0, high * circuit.f0
        isolation, amplitude, phase = range_figures(circuit, code, low, high)
        out.append(f" {code:03b}  {low / 1e9:4.0f} to {high / 1e9:2.0f}  {isolation:12.2f}  "
                   f"{amplitude:8.2f}  {phase:17.2f}")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="size the tunable twisted hybrid")
    parser.add_argument("--f0", type=float, required=True)
    parser.add_argument("--z0", type=float, required=True)
    parser.add_argument("--k", type=float, required=True)
    parser.add_argument("--out", type=Path, help="netlist to write")
    parser.add_argument("--report", type=Path, help="file for the report in place of the standard output")
    args = parser.parse_args(argv)

    # The report and the check read the netlist back, so they hold its values as written.
    try:
        text = netlist(design(args.f0, args.z0, args.k).circuit())
        circuit = read_netlist(text)
        lines = size_lines(circuit.values["la"], circuit.values["cm13"] + circuit.values["cm24"])
        summary = report(circuit, lines)
    except ValueError as error:
        print(f"make coupler: error: {error}", file=sys.stderr)
        return 2
    try:
        check_split(circuit)
    except ValueError as error:
        print(summary, end="")
        print(f"make coupler: error: {error}", file=sys.stderr)
        return 1

    if args.out:
        args.out.parent.mkdir(parents=True, exist_ok=True)
        args.out.write_text(text)
        summary += f"\nwrote {args.out}\n"
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(summary)
    else:
        print(summary, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
