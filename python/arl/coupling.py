"""Inductive coupling between the two cells, weighted by simulated branch currents."""
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from arl import sparams
from arl.model import decks

ROOT = sparams.ROOT
PARASITICS = ROOT / "spice" / "arl_parasitics.spice"
POINTS = {"001": (27e9, 28.5e9, 30e9), "101": (31e9, 32.5e9, 34e9)}
RANGES = {"001": "low", "101": "high"}
VICTIMS = ("in", "out", "gnd")                       # base feed, collector feed, return
CELLS = ("a", "b")
WIRING = "xdut.xwiring"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


class CouplingError(Exception):
    pass


# WIRING MODEL
def number(text):
    found = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)", text.strip(), re.I)
    if found is None:
        raise CouplingError(f"not a SPICE number: {text!r}")
    unit = found.group(2).lower()
    return float(found.group(1)) * (1e6 if unit == "meg" else SCALE[unit])


def subcircuit_lines(text, name="arl_parasitics"):
    """Body lines of one subcircuit, continuations joined, comments dropped."""
    body, inside = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if body and inside:
                body[-1] += " " + line[1:].strip()
            continue
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            inside = True
            continue
        if words[0] == ".ends" and inside:
            return body
        if inside:
            body.append(line)
    raise CouplingError(f"no complete subcircuit {name}")


def parse_model(text):
    """Self inductance of every branch and the mutual of every netlisted pair, in H."""
    inductance, coupling = {}, {}
    for line in subcircuit_lines(text):
        words = line.split()
        kind = words[0][0].lower()
        if kind == "l" and len(words) == 4 and words[0].lower().startswith("l_"):
            inductance[words[0][2:].lower()] = number(words[3])
        elif kind == "r" and len(words) == 4:
            number(words[3])
        elif kind == "k" and len(words) == 4:
            first, second = (word.lower() for word in words[1:3])
            if not (first.startswith("l_") and second.startswith("l_")):
                raise CouplingError(f"K element on no branch inductor: {line}")
            coupling[(first[2:], second[2:])] = number(words[3])
        else:
            raise CouplingError(f"unparsed line in arl_parasitics: {line}")
    for name, value in inductance.items():
        if value <= 0:
            raise CouplingError(f"l_{name} is {value} H")
        if cell_of(name) is None:
            raise CouplingError(f"l_{name} belongs to neither cell")
    mutual = {}
    for (first, second), k in coupling.items():
        if first not in inductance or second not in inductance:
            raise CouplingError(f"K element between l_{first} and l_{second}, which are not both branches")
        if abs(k) >= 1:
            raise CouplingError(f"K between l_{first} and l_{second} is {k}")
        m = k * math.sqrt(inductance[first] * inductance[second])
        mutual[(first, second)] = m
        mutual[(second, first)] = m
    return inductance, mutual


def cell_of(branch):
    found = re.fullmatch(r"[a-z]+_([ab])", branch)
    return found.group(1) if found else None


def other(cell):
    return "b" if cell == "a" else "a"


# FIGURE
def induced_ph(branch, inductance, mutual, currents, frequency=None):
    """abs(sum_j M_ij I_j / I_i) over the other cell's branches j, in pH: the
    voltage induced on branch i divided by its own current and by j omega."""
    where = f" at {frequency / 1e9:g} GHz" if frequency else ""
    for name in inductance:
        if name not in currents:
            raise CouplingError(f"no current for l_{name}{where}")
        if not np.isfinite(currents[name]):
            raise CouplingError(f"current of l_{name} is not finite{where}")
    own = currents[branch]
    if abs(own) == 0:
        raise CouplingError(f"l_{branch} carries no current{where}")
    source = other(cell_of(branch))
    emf = sum(mutual.get((branch, name), 0.0) * currents[name]
              for name in inductance if cell_of(name) == source)
    return abs(emf / own) * 1e12


def victims(inductance):
    names = [f"{kind}_{cell}" for cell in CELLS for kind in VICTIMS]
    missing = [name for name in names if name not in inductance]
    if missing:
        raise CouplingError(f"arl_parasitics has no branch {', '.join('l_' + name for name in missing)}")
    return names


def worst(values):
    """Largest figure and its key; a dictionary of figures in, never empty."""
    if not values:
        raise CouplingError("no figure to take the worst of")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def figures(inductance, mutual, runs):
    """Figure of every branch at every frequency, from {frequency: currents}."""
    table = {}
    for frequency, currents in runs.items():
        for branch in inductance:
            table[(branch, frequency)] = induced_ph(branch, inductance, mutual, currents, frequency)
    return table


# SIMULATION
def vector(branch):
    return f"i(l.{WIRING}.l_{branch})"


def deck(header, netlist, branches, data):
    cells = decks.kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    includes = [header, cells, netlist, sparams.DRIVER_FIXTURE]
    body = [
        "* SOURCE AND LOAD",
        "vsource source 0 dc 0 ac 1",
        "rsource source rf_in 50",
        "rload rf_out 0 50",
    ]
    commands = []
    for code, points in POINTS.items():
        commands += [
            *sparams.gate_check(code),
            f"ac lin {len(points)} {points[0]:.6g} {points[-1]:.6g}",
            f"wrdata {data[code]} {' '.join(vector(name) for name in branches)}",
        ]
    return decks.frame("arl_driver branch currents of the wiring model, codes 001 and 101", includes, body, commands)


def read_currents(path, branches, points):
    """{frequency: {branch: complex current}} from a wrdata file with one scale column."""
    if not path.is_file():
        raise CouplingError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise CouplingError(f"{path} is empty")
    names = lines[0].split()
    wanted = ["frequency"] + [name for branch in branches for name in (vector(branch), vector(branch))]
    if [name.lower() for name in names] != [name.lower() for name in wanted]:
        raise CouplingError(f"{path} holds columns {names}, expected {wanted}")
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:]], ndmin=2)
    except ValueError as error:
        raise CouplingError(f"{path}: {error}") from error
    if table.shape != (len(points), 1 + 2 * len(branches)):
        raise CouplingError(f"{path}: {table.shape} table, expected ({len(points)}, {1 + 2 * len(branches)})")
    runs = {}
    for row, frequency in zip(table, points):
        if abs(row[0] - frequency) > 1e3:
            raise CouplingError(f"{path}: {row[0]:g} Hz where {frequency:g} Hz was asked")
        values = row[1::2] + 1j * row[2::2]
        runs[frequency] = dict(zip(branches, values))
    return runs


def simulate(header, netlist, folder, branches):
    data = {code: folder / f"currents_{code}.txt" for code in POINTS}
    for path in data.values():
        path.unlink(missing_ok=True)
    text = deck(header, netlist, branches, data)
    deck_path, log = folder / "coupling.sp", folder / "coupling.log"
    deck_path.write_text(text)
    try:
        sparams.run(deck_path, log)
    except RuntimeError as error:
        raise CouplingError(str(error)) from error
    for code in POINTS:
        if f"gate_{code} levels" not in log.read_text():
            raise CouplingError(f"{log} holds no gate levels for code {code}")
    return {code: read_currents(data[code], branches, points) for code, points in POINTS.items()}


# REPORT
def report(inductance, mutual, runs_by_code, out=sys.stdout):
    """Prints the table and the figures; returns the figures by name."""
    results = {}
    branches = list(inductance)
    print("INDUCED BY THE OTHER CELL, pH (abs(sum M I_other) / abs(I_own))", file=out)
    print("branch    " + "".join(f"{f / 1e9:9.1f}" for code in POINTS for f in POINTS[code]) + "  GHz", file=out)
    table = {}
    for code, runs in runs_by_code.items():
        table.update(figures(inductance, mutual, runs))
    for branch in branches:
        print(f"{branch:9s} " + "".join(f"{table[(branch, f)]:9.3f}" for code in POINTS for f in POINTS[code]),
              file=out)
    print("CURRENT AGAINST THE OWN RETURN (magnitude, deg)", file=out)
    for code, runs in runs_by_code.items():
        for frequency, currents in runs.items():
            for cell in CELLS:
                reference = currents[f"gnd_{cell}"]
                parts = []
                for branch in branches:
                    if cell_of(branch) == cell:
                        ratio = currents[branch] / reference
                        parts.append(f"{branch} {abs(ratio):.2f} {math.degrees(np.angle(ratio)):+.0f}")
                print(f"{frequency / 1e9:5.1f} GHz  " + ", ".join(parts), file=out)
    for code, name in RANGES.items():
        scores = {}
        for branch in victims(inductance):
            value = max(table[(branch, f)] for f in POINTS[code])
            results[f"coupling_{branch}_{name}_ph"] = value
            scores[branch] = value
        branch, value = worst(scores)
        results[f"coupling_{name}_ph"] = value
        print(f"worst branch, {name} range: {branch}", file=out)
    for name, value in results.items():
        print(f"{name} = {value:.4f}", file=out)
    return results


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CouplingError(f"{', '.join(missing)} not set; the coupling bench runs under signoff")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file() or path.stat().st_size == 0:
            raise CouplingError(f"missing {path}")
    if "subckt arl_core" not in netlist.read_text().lower():
        raise CouplingError(f"{netlist} holds no arl_core")
    return header, netlist, Path(os.environ["SIGNOFF_DIR"])


def main():
    try:
        header, netlist, folder = environment()
        inductance, mutual = parse_model(PARASITICS.read_text())
        victims(inductance)
        runs = simulate(header, netlist, folder, list(inductance))
        report(inductance, mutual, runs)
    except (CouplingError, decks.SetupError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
