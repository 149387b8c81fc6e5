import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

from arl import common_return, coupler, curves, returns, sparams, touchstone

ROOT = Path(__file__).resolve().parents[2]
CONFIGS = ["signoff/arlbalanced.toml", "signoff/arl_core.toml"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
S21_HEADER = ["freq_ghz", "code", "model_s21_db", "transistor_s21_db"]
COMPRESSION_HEADER = ["code", "freq_ghz", "pin_dbm", "pout_dbm", "gain_db"]
# Command benches carry no netlist of ours, so their tag follows the bench.
COMMAND_TAGS = {"model": "model", "logic": "RTL, Icarus", "flow": "routed, OpenROAD"}
NOMINAL = {"low": "001", "high": "101"}
OTHER = {"low": "high", "high": "low"}
CODES = [f"{code:03b}" for code in range(8)]
CORNERS = ["typical", "slow", "slow_cold", "fast"]
TUNING_CORNERS = ["typical", "slow_cold"]
PLOTS = {
    "codes": "driver_codes.png",
    "corners": "driver_corners.png",
    "hybrid": "hybrid_split.png",
    "stability": "stability.png",
    "model": "model_curves.png",
    "tuning": "tuning.png",
}


class DatasheetError(Exception):
    pass


def band_of(code):
    return "high" if code[0] == "1" else "low"


def datasheet_sets():
    sets = [(band_of(code), code, "typical") for code in CODES]
    sets += [(band, NOMINAL[band], corner) for corner in CORNERS[1:] for band in ("low", "high")]
    return sets


# INPUT FILES
def read_text(path):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read it ({error})") from None


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


@dataclass
class Config:
    path: str
    name: str
    corners: list
    specs: list  # (spec, own) in the order of signoff's table

    @property
    def run(self):
        return f"`signoff run {self.path}`"


def load_config(path, root=ROOT):
    """Corners and rows of a configuration with its included files, included rows first."""
    def gather(relative, top):
        data = read_toml(root / relative)
        includes = data.get("include", [])
        corners, specs = [], []
        for include in [includes] if isinstance(includes, str) else includes:
            _, inner_corners, inner_specs = gather(include, False)
            corners += inner_corners
            specs += inner_specs
        corners += [corner["name"] for corner in data.get("corner", [])]
        specs += [(spec, top and bool(includes)) for spec in data.get("spec", [])]
        return data, corners, specs

    data, corners, specs = gather(path, True)
    for spec, _ in specs:
        if "name" not in spec or "figure" not in spec or not ("min" in spec or "max" in spec):
            raise DatasheetError(f"{path}: a [[spec]] lacks a name, a figure or a limit ({spec})")
    return Config(path, data.get("name", Path(path).stem), corners, specs)


def read_values(path, config):
    """Figures by row name, each a list of (where, value) in file order."""
    specs = {spec["name"]: spec for spec, _ in config.specs}
    text = read_text(path)
    records = list(csv.reader(text.splitlines()))
    if not records or records[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")
    values, seen = {}, set()
    for number, record in enumerate(records[1:], start=2):
        if not record:
            continue
        if len(record) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(record)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, _ = record
        if name not in specs:
            raise DatasheetError(f"{path}:{number}: {name!r} is no row of {config.path}")
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"{path}:{number}: value {value!r} is not finite")
        corner = where.split(",")[0]
        allowed = specs[name].get("corners", config.corners)
        if corner not in allowed:
            raise DatasheetError(f"{path}:{number}: {where!r} is no corner of row {name}")
        if unit != specs[name].get("unit", ""):
            wanted = specs[name].get("unit", "")
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, row {name} is in {wanted!r}")
        if (name, where) in seen:
            raise DatasheetError(f"{path}:{number}: row {name} at {where} is given twice")
        seen.add((name, where))
        values.setdefault(name, []).append((where, figure))
    return values


def table_cells(line):
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 3 or cells[0] or cells[-1]:
        return None
    return [cell.strip().replace("\\|", "|") for cell in cells[1:-1]]


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not | {' | '.join(TABLE_HEADER)} |")
    if not re.fullmatch(r"\|(\s*-+\s*\|)+", lines[1].strip()):
        raise DatasheetError(f"{path}:2: no separator line under the header")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_HEADER)} cells: {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    return rows


def read_pending(path):
    entries = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: {parts[0]!r} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(pending, config, spec):
    """The pending entry of a row, or else one of another row on the same bench, since a
    stretch row gates nothing and has no entry of its own."""
    def entry(name):
        for key, reason in pending:
            parts = key.split(":")
            if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config.name, parts[0])
                    and fnmatch.fnmatchcase(name, parts[2])):
                return reason
        return None

    own = entry(spec["name"])
    if own:
        return own
    bench = spec["figure"].split(".")[0]
    for other, _ in config.specs:
        if other["figure"].split(".")[0] == bench and entry(other["name"]):
            return entry(other["name"])
    return None


def printed(log, name):
    """A figure that a deck printed as 'name = value'."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", read_text(log), re.MULTILINE)
    if not found:
        raise DatasheetError(f"{log}: prints no {name}")
    try:
        values = {float(value) for value in found}
    except ValueError:
        raise DatasheetError(f"{log}: {name} = {found[0]!r} is not a number") from None
    if len(values) != 1:
        raise DatasheetError(f"{log}: {name} is printed with {len(values)} different values")
    return values.pop()


def verdict(run_dir):
    path = run_dir / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict")
    return f"SIGNOFF {report['verdict']}"


# ROWS
def margin(spec, value):
    margins = []
    if "min" in spec:
        margins.append(value - spec["min"])
    if "max" in spec:
        margins.append(spec["max"] - value)
    return min(margins)


def worst(spec, entries):
    """The (where, value) with the least margin to the limit, the first of equals."""
    if not entries:
        raise ValueError(f"row {spec['name']} has no figure")
    return min(entries, key=lambda entry: margin(spec, entry[1]))


def bench_tag(run_dir, bench):
    if bench in COMMAND_TAGS:
        return COMMAND_TAGS[bench]
    folder = run_dir / "spec" / bench
    decks = sorted(folder.glob("*/cells.spice"))
    if not decks:
        raise DatasheetError(f"{folder}: no cells.spice, so the netlist of bench {bench} is unknown")
    extracted = ["extracted by" in read_text(deck) for deck in decks]
    if all(extracted):
        return "extracted"
    if not any(extracted):
        return "schematic"
    raise DatasheetError(f"{folder}: some runs of bench {bench} hold an extraction and some do not")


@dataclass
class Row:
    spec: dict
    config: Config
    own: bool
    status: str  # met, missed or pending
    where: str = ""
    value: float = None
    tag: str = ""
    reason: str = ""


def collect(config, run_dir, pending):
    values = read_values(run_dir / "spec" / "values.csv", config)
    table_path = run_dir / "spec" / "table.md"
    table = read_table(table_path)
    if len(table) != len(config.specs):
        raise DatasheetError(f"{table_path}: {len(table)} rows, {config.path} has {len(config.specs)}")

    rows = []
    for (spec, own), line in zip(config.specs, table):
        about = spec.get("about", spec["name"])
        if line["Row"] != about:
            raise DatasheetError(f"{table_path}: row {line['Row']!r} where {config.path} has {about!r}")
        entries = values.get(spec["name"], [])
        bench = spec["figure"].split(".")[0]
        if not entries:
            if not line["Status"].startswith("not measured"):
                raise DatasheetError(
                    f"{table_path}: row {spec['name']} is {line['Status']!r} but has no value"
                )
            reason = pending_reason(pending, config, spec)
            if reason is None:
                raise DatasheetError(
                    f"row {spec['name']} of {config.path} has no value and no entry in signoff/pending"
                )
            rows.append(Row(spec, config, own, "pending", tag=COMMAND_TAGS.get(bench, ""), reason=reason))
            continue

        where, value = worst(spec, entries)
        try:
            listed = float(line["Worst"])
        except ValueError:
            raise DatasheetError(f"{table_path}: worst of row {spec['name']} is {line['Worst']!r}") from None
        if line["Where"] != where or not math.isclose(listed, value, rel_tol=1e-4, abs_tol=1e-9):
            raise DatasheetError(
                f"{table_path}: row {spec['name']} gives {line['Worst']} at {line['Where']}, "
                f"values.csv gives {value:g} at {where}"
            )
        status = "met" if margin(spec, value) >= 0 else "missed"
        reason = pending_reason(pending, config, spec) if status == "missed" else ""
        rows.append(Row(spec, config, own, status, where, value, bench_tag(run_dir, bench), reason or ""))
    return rows


POWER_FIGURES = ("v_iref", "iref_headroom_v", "iref_ma", "cell_a_ma", "cell_b_ma", "bias_error_pct")


def bias(driver_dir, driver, core_dir, core):
    """What the power bench printed of the reference and the cells at each corner,
    with the least VCE of the cell-alone bench."""
    table = {}
    for corner in driver.corners:
        log = driver_dir / "spec" / "power" / corner / "run.log"
        table[corner] = {name: printed(log, name) for name in POWER_FIGURES}
    for corner in core.corners:
        log = core_dir / "spec" / "cell_alone" / corner / "run.log"
        table.setdefault(corner, {})["vce_min_v"] = printed(log, "vce_min_v")
    return table


DRIVE_FIGURES = tuple(f"{name}_{band}_{unit}" for band in ("low", "high") for name, unit in (
    ("p1db_in", "dbm"), ("p1db_out", "dbm"), ("drive_current", "pct"),
    ("drive_iref_headroom", "v"), ("drive_base_headroom", "v")))
COUPLING_BRANCHES = tuple(f"{kind}_{cell}" for cell in "ab" for kind in ("in", "out", "gnd"))


def drive(run_dir, config):
    """What the drive bench printed at each range's 1 dB point, at each corner."""
    table = {}
    for corner in config.corners:
        log = run_dir / "spec" / "drive" / corner / "run.log"
        table[corner] = {name: printed(log, name) for name in DRIVE_FIGURES}
    return table


SUPPLY_NETWORKS = {
    "bond": "1 nH, 0.3 ohm bond wire to a 150 fF pad",
    "bond_decap": "the bond wire with 20 pF (10 pH, 0.2 ohm) at the pin",
    "wiring": "20 pH, 0.1 ohm of wiring from an ideal source",
}
SUPPLY_FIGURES = ("ring_{}_mv", "growth_{}", "k_{}", "delta_{}")


def supply(run_dir, config):
    """What the supply bench printed for each network, and the vdd port's least
    real part, at each corner."""
    table = {}
    for corner in config.corners:
        log = run_dir / "spec" / "supply" / corner / "run.log"
        table[corner] = {name.format(network): printed(log, name.format(network))
                         for network in SUPPLY_NETWORKS for name in SUPPLY_FIGURES}
        port = run_dir / "spec" / "vdd_port" / corner / "run.log"
        table[corner]["vdd_port_real_ohm"] = printed(port, "vdd_port_real_ohm")
    return table


def coupling(run_dir, config):
    """Each branch's coupling from the other cell, over each range, at each corner."""
    table = {}
    for corner in config.corners:
        log = run_dir / "spec" / "coupling" / corner / "command.log"
        table[corner] = {(branch, band): printed(log, f"coupling_{branch}_{band}_ph")
                         for branch in COUPLING_BRANCHES for band in ("low", "high")}
    return table


def crossovers(run_dir, config):
    table = {}
    for corner in config.corners:
        log = run_dir / "spec" / "hybrid" / corner / "run.log"
        table[corner] = {code: printed(log, f"xover_{code}_ghz") for code in CODES}
    return table


# MODEL CURVES
def read_curve(path, header, code_column):
    if not Path(path).exists():
        raise DatasheetError(f"{path}: missing, `make model-curves` writes it")
    lines = read_text(path).splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("#").strip():
        raise DatasheetError(f"{path}: the first line must be a '#' line naming its generator")
    if len(lines) < 2 or lines[1].split(",") != header:
        raise DatasheetError(f"{path}:2: header is not {','.join(header)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = [field.strip() for field in line.split(",")]
        if len(fields) != len(header):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        code = fields[code_column]
        if not re.fullmatch(r"[01]{1,3}", code):
            raise DatasheetError(f"{path}:{number}: code {code!r} is not a 3-bit code")
        try:
            numbers = [float(field) for index, field in enumerate(fields) if index != code_column]
        except ValueError:
            raise DatasheetError(f"{path}:{number}: unreadable number in {line!r}") from None
        if not all(math.isfinite(value) for value in numbers):
            raise DatasheetError(f"{path}:{number}: a value is not finite")
        numbers.insert(code_column, code.zfill(3))
        rows.append(tuple(numbers))
    codes = sorted({row[code_column] for row in rows})
    if codes != ["001", "101"]:
        raise DatasheetError(f"{path}: codes {', '.join(codes) or 'none'}, expected 001 and 101")
    for code in codes:
        if sum(row[code_column] == code for row in rows) < 2:
            raise DatasheetError(f"{path}: code {code} has fewer than two points")
    return lines[0].lstrip("#").strip(), rows


# S-PARAMETER SETS
def set_folder(sparams_dir, code, corner):
    return sparams_dir / sparams.set_name(band_of(code), code, corner)


SETS_HINT = "make datasheet writes it through python/arl/sparams.py"


def read_network(path):
    try:
        return touchstone.read(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}; {SETS_HINT}") from None


def read_cells(path):
    try:
        return sparams.read_cell_inputs(path)
    except (OSError, ValueError) as error:
        raise DatasheetError(f"{path}: {error}; {SETS_HINT}") from None


def band_mask(frequencies, band, path):
    inside = sparams.in_range(frequencies, band)
    low, high = sparams.RANGES[band]
    edges = frequencies[inside][[0, -1]] if inside.any() else []
    if inside.sum() < 2 or not np.allclose(edges, [low, high]):
        raise DatasheetError(f"{path}: does not cover {low / 1e9:g} to {high / 1e9:g} GHz")
    return inside


def tuning(sparams_dir):
    """Cell-input balance, S21 and the terminations' share over each range, for each
    nominal code at the tuning corners."""
    figures = {}
    for band in ("low", "high"):
        for corner in TUNING_CORNERS:
            for code in (NOMINAL[band], NOMINAL[OTHER[band]]):
                folder = set_folder(sparams_dir, code, corner)
                frequencies, nodes = read_cells(folder / "cell_inputs.csv")
                inside = band_mask(frequencies, band, folder / "cell_inputs.csv")
                phase_error, imbalance = sparams.cell_balance(nodes)
                input_share, output_share = sparams.termination_shares(nodes)
                driver = read_network(folder / "driver.s2p")
                gain = touchstone.db(driver.s[band_mask(driver.f, band, folder / "driver.s2p"), 1, 0])
                figures[band, corner, code] = {
                    "frequency": frequencies[inside],
                    "phase_curve": phase_error[inside],
                    "imbalance_curve": imbalance[inside],
                    "phase": float(np.max(phase_error[inside])),
                    "imbalance": float(np.max(imbalance[inside])),
                    "s21_min": float(np.min(gain)),
                    "s21_max": float(np.max(gain)),
                    "input": float(np.mean(10 ** (input_share[inside] / 10))),
                    "output": float(np.mean(10 ** (output_share[inside] / 10))),
                }
    return figures


def broadband(sparams_dir):
    """Least S21 from 20 to 34 GHz at typical, each nominal code."""
    least = {}
    for code in NOMINAL.values():
        driver = read_network(set_folder(sparams_dir, code, "typical") / "driver.s2p")
        inside = (driver.f >= 20e9 - 1.0) & (driver.f <= 34e9 + 1.0)
        least[code] = float(np.min(touchstone.db(driver.s[inside, 1, 0])))
    return least


# PLOTS
def draw(sparams_dir, model_curves, tuning_figures, limits, plots):
    drivers = {
        (code, corner): read_network(set_folder(sparams_dir, code, corner) / "driver.s2p")
        for _, code, corner in datasheet_sets()
    }
    hybrids = {
        code: read_network(set_folder(sparams_dir, code, "typical") / "hybrid_in.s4p")
        for code in NOMINAL.values()
    }

    plots.mkdir(parents=True, exist_ok=True)
    curves.driver_codes({code: drivers[code, "typical"] for code in CODES}, plots / PLOTS["codes"])
    curves.driver_corners(
        {(code, corner): drivers[code, corner] for code in NOMINAL.values() for corner in CORNERS},
        plots / PLOTS["corners"],
    )
    curves.hybrid_split(hybrids, plots / PLOTS["hybrid"])

    lines, least = [], {"k": (math.inf,), "mu": (math.inf,)}
    for (code, corner), network in drivers.items():
        k, mu = sparams.stability(network)
        for name, factor in (("k", k), ("mu", mu)):
            index = int(np.argmin(factor))
            if factor[index] < least[name][0]:
                s = network.s[index]
                least[name] = (float(factor[index]), network.f[index], code, corner,
                               float(abs(s[0, 0])), float(abs(s[1, 1])))
        if corner == "typical":
            lines.append((code, network.f, k, mu, curves.code_colour(code), "-"))
        else:
            lines.append((f"{code} {corner}", network.f, k, mu, "0.55", curves.CORNER_STYLES[corner]))
    curves.stability(lines, plots / PLOTS["stability"])

    (_, s21_rows), (_, compression_rows) = model_curves
    curves.model(s21_rows, compression_rows, plots / PLOTS["model"])

    panels = {}
    for band in ("high", "low"):
        panels[band] = []
        for code in (NOMINAL[band], NOMINAL[OTHER[band]]):
            for corner in TUNING_CORNERS:
                figure = tuning_figures[band, corner, code]
                panels[band].append((f"code {code}, {corner}", figure["frequency"], figure["phase_curve"],
                                     figure["imbalance_curve"], curves.code_colour(code),
                                     "-" if corner == "typical" else "--"))
    curves.tuning(panels, limits, plots / PLOTS["tuning"])
    return {**least, "sets": len(drivers)}


# WIRING OF THE DRAWN CORE
def read_common(path):
    try:
        return common_return.read_figures(path)
    except common_return.SweepError as error:
        raise DatasheetError(str(error)) from None


def wiring():
    """Port-referred R and L of every feed and return, each finger's share, and
    the mutual inductances, from the geometry of python/arl/returns.py."""
    figures, mutual = returns.model()
    return figures, mutual


def wiring_section(figures, mutual, common):
    out = [
        "",
        "## Integration rules",
        "",
        "Node 0 of every bench is the chip's ground plane. Each cell's emitter return leaves the core "
        "through its own exit: cell A's return sheet lands along the core's top edge (gnd_a) and cell B's "
        "along its bottom edge (gnd_b). The plane must be solid under both edges and reach each pin "
        "directly, with no path that the two returns share. The RF ports, the hybrids, the terminations, "
        "the matching's shunt parts and the supply decoupling reach the same plane beside each edge.",
        "",
        "The vdd pin was shown stable, at every corner and code, fed through a 1 nH bond wire to a 150 fF "
        "pad with nothing else at the pin, through the same bond wire with 20 pF (10 pH, 0.2 ohm) at the "
        "pin, and through 20 pH and 0.1 ohm of wiring from an ideal source (Supply at the pin). The first and "
        "third hold nothing at the pin beyond the driver's own decoupling. Other supplies were not simulated.",
        "",
        "The two cells' emitter currents run 90 deg apart, so an inductance common to both returns adds "
        "resistance to one cell's emitter and takes it from the other's. The table shows what a shared "
        "path costs. Each point adds the inductance between both return landings and vss in a copy of "
        "arl_driver (`make common-return`, python/arl/common_return.py, extracted core with the wiring "
        "model, typical). S21 is at each range's centre, and imbalance and phase error are the worst "
        "over the range at the cell inputs.",
        "",
        "| common inductance (pH) | S21 28.5 GHz, 001 (dB) | imbalance 27 to 30 GHz (dB) "
        "| S21 32.5 GHz, 101 (dB) | imbalance 31 to 34 GHz (dB) | phase error, worse range (deg) |",
        "|---|---|---|---|---|---|",
    ]
    for lc in common_return.COMMON_PH:
        low, high = common[lc, "001"], common[lc, "101"]
        phase = max(low["phase_error_deg"], high["phase_error_deg"])
        out.append(f"| {lc:g} | {low['s21_centre_db']:.2f} | {low['imbalance_db']:.2f} "
                   f"| {high['s21_centre_db']:.2f} | {high['imbalance_db']:.2f} | {phase:.2f} |")
    out += [
        "",
        "## Feeds and returns",
        "",
        "Capacitance-only extraction sees no R or L in the core's wiring. `make returns` computes them "
        "from the drawn geometry (Grover's bar formulas and the staggered-filament mutual, sheet "
        "resistances from the kit's ITF) and writes spice/arl_parasitics.spice, which sits between the "
        "matching and the core's ports and between the return pins and vss in arl_driver and every "
        "bench that holds the core. Each cell's base and collector reach its eight fingers through a "
        "binary tree rooted at the cell's port. The finger columns give each finger's share of the "
        "port's R and L with all eight carrying equal current.",
        "",
        "| net | L (pH) | R (ohm) | finger R (ohm) | finger L (pH) |",
        "|---|---|---|---|---|",
    ]
    for name, figure in figures.items():
        out.append(
            f"| {name} | {figure['l'] * 1e12:.1f} | {figure['r']:.3f} "
            f"| {min(figure['finger_r']):.3f} to {max(figure['finger_r']):.3f} "
            f"| {min(figure['finger_l']) * 1e12:.1f} to {max(figure['finger_l']) * 1e12:.1f} |"
        )
    across = {pair: m for pair, m in mutual.items() if figures[pair[0]]["cell"] != figures[pair[1]]["cell"]}
    worst = max(across, key=lambda pair: abs(across[pair]))
    out += [
        "",
        f"The largest partial mutual inductance between the two cells' nets is {across[worst] * 1e12:.2f} pH "
        f"({worst[0]} and {worst[1]}). Partial pairs are for diagnosis only: the coupling rows weigh them "
        "by the branch currents of a driver simulation. The model holds every pair above "
        f"{returns.MUTUAL_NETLISTED * 1e12:.2f} pH as a K element, so the rows above include it.",
    ]
    return out


# MARKDOWN
def number(value):
    if float(value).is_integer() and abs(value) < 1e6:
        return str(int(value))
    if abs(value) >= 0.1:
        return f"{value:.2f}"
    return f"{value:.2g}"


def with_unit(value, unit):
    return f"{number(value)} {unit}".strip()


def limit_text(spec):
    unit = spec.get("unit", "")
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {unit}".strip()
    if "min" in spec:
        return f"at least {spec['min']:g} {unit}".strip()
    return f"at most {spec['max']:g} {unit}".strip()


def cell(text):
    return str(text).replace("|", "\\|")


BAND_CENTRES = {"low": "28.5 GHz", "high": "32.5 GHz"}


def drive_p1db(drive_table):
    """The least output 1 dB point of the drive bench: (dBm, corner, centre)."""
    entries = [(figures[f"p1db_out_{band}_dbm"], corner, BAND_CENTRES[band])
               for corner, figures in drive_table.items() for band in BAND_CENTRES]
    if not entries:
        raise DatasheetError("the drive bench gave no output 1 dB point")
    return min(entries)


def results_table(rows, conditions=None):
    """conditions: extra words on where a row's figure was taken, by row name."""
    conditions = conditions or {}
    lines = ["| row | limit | worst | at | status | from | run |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        name = row.spec.get("about", row.spec["name"])
        if row.spec.get("stretch"):
            name += " (stretch)"
        if row.own:
            name += " (project's own)"
        if row.status == "pending":
            worst_text, where = "not measured", ""
        else:
            worst_text, where = with_unit(row.value, row.spec.get("unit", "")), row.where
            where = ", ".join(part for part in (where, conditions.get(row.spec["name"], "")) if part)
        status = row.status if not (row.spec.get("stretch") and row.status == "missed") else "not met"
        lines.append(
            f"| {cell(name)} | {limit_text(row.spec)} | {worst_text} | {where} | {status} | {row.tag} "
            f"| {row.config.run} |"
        )
    return lines


def sampled_note(rows):
    sampled = [row for row in rows if row.spec.get("samples")]
    note = "A stretch row gates nothing."
    if sampled:
        names = [row.spec["name"] for row in sampled]
        names = " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)
        counts = sorted({row.spec["samples"] for row in sampled})
        where = sorted({row.where.split(",")[0] for row in sampled if row.where})
        note = (f"{'The rows' if len(sampled) > 1 else 'The row'} {names} come from {' or '.join(map(str, counts))} fixed-seed mismatch samples at "
                f"{', '.join(where) or 'one corner'} alone. " + note)
    return [note]


def tuning_summary(figures, limit):
    """Sentences on which figures the nominal code improves in every case, and where it does not."""
    cases = [(band, corner) for band in ("high", "low") for corner in TUNING_CORNERS]
    names = {"imbalance": "imbalance", "phase": "phase error", "output": "output termination share",
             "input": "input termination share"}
    better, mixed = [], []
    for key, name in names.items():
        worse = [
            f"{sparams.RANGES[band][0] / 1e9:g} to {sparams.RANGES[band][1] / 1e9:g} GHz at {corner}"
            for band, corner in cases
            if figures[band, corner, NOMINAL[band]][key] >= figures[band, corner, NOMINAL[OTHER[band]]][key]
        ]
        if not worse:
            better.append(name)
        else:
            mixed.append(f"The {name} is not lower at the nominal code in {len(worse)} of the {len(cases)} "
                         f"cases ({', '.join(worse)}).")
    lines = []
    if better:
        lines.append(f"The nominal code gives the lower {' and the lower '.join(better)} in every case.")
    wrong = sum(figures[band, corner, NOMINAL[OTHER[band]]]["imbalance"] > limit for band, corner in cases)
    lines.append(f"The other range's code would miss the {limit:g} dB imbalance limit in {wrong} of the "
                 f"{len(cases)} cases.")
    return [" ".join(lines + mixed)]


def render(context):
    rows, bias_table, xovers = context["rows"], context["bias"], context["crossovers"]
    drive_level, drive_corner, drive_centre = drive_p1db(context["drive"])
    p1db_conditions = (f"code 101, 32.5 GHz (model); {drive_level:.2f} dBm at {drive_centre}, "
                       f"{drive_corner}, on transistors (drive bench, extracted)")
    core, driver = context["core"], context["driver"]
    tuning_figures, stable = context["tuning"], context["stability"]
    limits = context["limits"]
    power = next(row for row in rows if row.spec["name"] == "supply_power")
    sets_run = "python/arl/sparams.py, as `make sparams`"
    out = [
        f"Generated by `make datasheet` (python/arl/datasheet.py) from {driver.run} ({context['verdicts'][0]}), "
        f"{core.run} ({context['verdicts'][1]}), the S-parameter sets of python/arl/sparams.py and the "
        f"model curves of `make model-curves`. Edit the generator, not this file.",
        "",
        "# ArlBalanced-driver datasheet",
        "",
        "ArlBalanced-driver is a balanced driver amplifier in IHP SG13G2 for the transmit chain of a 5G "
        "millimetre-wave phased-array radio. Two identical common-emitter npn13G2 cells sit between an input "
        "and an output quadrature hybrid. Each hybrid is a lumped twisted coupled-line coupler whose slow-wave "
        "strips are joined or left floating by sg13_lv NMOS switches. A 3-bit code selects the low range "
        "(27 to 30 GHz) or the high range (31 to 34 GHz) with bit 2, and a fine step inside it with bits 1 "
        "and 0. The nominal codes are 001 (28.5 GHz) and 101 (32.5 GHz).",
        "",
        "The core (both cells, the bias and both switch banks) is drawn and extracted with capacitance only. "
        "The series R and L of its feeds and emitter returns and the mutuals between them, which that "
        "extraction can't see, are computed from the drawn geometry (`make returns`) into "
        "spice/arl_parasitics.spice, which sits outside the core in the driver and in every bench. "
        "The hybrids, the matching, arl_term and the gate inverters are netlists around it.",
        "",
        "## Ports",
        "",
        "arl_top is the IP. arl_driver is the same circuit without the code register and takes the code on "
        "code2..0 directly.",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        "| rf_in | input | RF input, 50 ohm |",
        "| rf_out | output | RF output, 50 ohm |",
        "| iref | input | bias reference, 0.3 mA into the pin |",
        "| clk | input | clock of the code register (100 MHz in its constraint) |",
        "| rst_n | input | asynchronous reset, low active, loads code 001 |",
        "| load | input | takes code2..0 at a rising clk edge while high |",
        "| code2, code1, code0 | input | tuning code, code2 selects the range |",
        "| vdd | supply | 1.2 V |",
        "| vss | ground | the ground plane: substrate, resistor bodies, and each cell's emitter return through "
        "its own exit (cell A at the core's top edge, cell B at its bottom edge) |",
        "",
        "## Supply and bias",
        "",
        f"The driver runs from one 1.2 V supply (±5 %) from -40 to 85 C. It draws "
        f"{with_unit(power.value, 'mW')} at {power.where} from the supply and the reference "
        f"({power.tag}, {power.config.run}). The specification's limit is {limit_text(power.spec)}.",
        "",
        "The reference HBT's collector is the iref pin. A loop senses the pin against vdd and drives the "
        "base line from vdd through a PMOS pass device, so the pin sits well under vdd and the cells' base "
        "current comes from the supply, not from iref. The benches feed the pin from a kit PMOS mirror off "
        "vdd, and the power bench starts from a supply ramp. The table gives what the power bench printed "
        f"at every corner ({driver.run}), with the least VCE in cell A from the cell-alone bench ({core.run}), "
        "both on the extracted core. The error is the worst of the two cells' currents and the delivered "
        "reference against the same driver fed by an ideal 0.3 mA.",
        "",
        "| corner | iref pin (V) | headroom to vdd (V) | reference delivered (mA) | cell A (mA) | cell B (mA) "
        "| error (%) | least VCE in cell A (V) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in bias_table.items():
        out.append(
            f"| {corner} | {figures['v_iref']:.3f} | {figures['iref_headroom_v']:.3f} | {figures['iref_ma']:.4f} "
            f"| {figures['cell_a_ma']:.2f} | {figures['cell_b_ma']:.2f} | {figures['bias_error_pct']:.2f} "
            f"| {figures['vce_min_v']:.3f} |"
        )
    out += [
        "",
        "The reference source must deliver 0.3 mA into a pin at the voltages above, that is with at least "
        f"{min(figures['iref_headroom_v'] for figures in bias_table.values()):.2f} V between the pin and vdd "
        "in these runs. The loop's phase margin and crossover at every corner are in doc/bias_loop.md "
        "(`make bias-loop`, schematic).",
    ]

    supply_table = context["supply"]
    out += [
        "",
        "### Supply at the pin",
        "",
        "Apart from the supply and vdd_port benches, every bench holds vdd with an ideal source at the pin. The supply bench (`benches/supply.sp`) "
        "feeds the pin through each network below, with the reference fed from the pin and 50 ohm at both RF "
        "ports. It kicks rf_in with 20 mV for 3 ps and reads the ring at rf_out 3.5 to 4 ns later at codes "
        "001, 101 and 111 (growth is its peak-to-peak over that of the half nanosecond before), then sweeps "
        f"Rollett K and delta from 1 to 60 GHz at all eight codes. Extracted core with the wiring model ({driver.run}):",
        "",
        "| corner | supply at the pin | ring (mV p-p) | growth | least K | largest abs(delta) |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figures in supply_table.items():
        for network, words in SUPPLY_NETWORKS.items():
            out.append(
                f"| {corner} | {words} | {figures[f'ring_{network}_mv']:.2g} | {figures[f'growth_{network}']:.2f} "
                f"| {figures[f'k_{network}']:.2f} | {figures[f'delta_{network}']:.3f} |"
            )
    port = {corner: figures["vdd_port_real_ohm"] for corner, figures in supply_table.items()}
    out += [
        "",
        "The collector feeds take their RF ground from the driver's own decoupling, two 30 um MIMs a cell "
        "on their own plate to the plane, and reach vdd through a 2 ohm rppd that damps that decoupling "
        "against the supply's inductance. The vdd_port bench reads the least real part of the impedance into "
        "the pin from 1 to 60 GHz over all eight codes, with the supply held through a choke: "
        + ", ".join(f"{value:.2f} ohm at {corner}" for corner, value in port.items()) + ".",
    ]

    out += [
        "",
        "### Bias under drive",
        "",
        "The drive bench (`benches/drive.sp`) finds each range's input 1 dB point at its centre "
        "(28.5 GHz at code 001, 32.5 GHz at code 101) from a staircase of tones, then drives the "
        "driver there for 20 ns from 50 ohm. The current change is each cell's average over the "
        "last 4 ns against its idle value (the worse cell), and the headroom figures are the "
        "least over the run. Extracted core with the wiring model, every corner:",
        "",
        "| corner | range | input 1 dB point (dBm) | output 1 dB point (dBm) | cell current change (%) "
        "| iref pin under vdd (V) | base line under vdd (V) |",
        "|---|---|---|---|---|---|---|",
    ]
    for corner, figures in context["drive"].items():
        for band in ("low", "high"):
            out.append(
                f"| {corner} | {band} | {figures[f'p1db_in_{band}_dbm']:.1f} "
                f"| {figures[f'p1db_out_{band}_dbm']:.1f} | {figures[f'drive_current_{band}_pct']:+.1f} "
                f"| {figures[f'drive_iref_headroom_{band}_v']:.3f} | {figures[f'drive_base_headroom_{band}_v']:.3f} |"
            )
    out += [
        "",
        "## Coupling between the cells",
        "",
        "The coupling bench (`python/arl/coupling.py`) simulates the driver at 27, 28.5 and 30 GHz "
        "(code 001) and 31, 32.5 and 34 GHz (code 101), reads the current of every branch of the "
        "wiring model, and gives for each base feed (in), collector feed (out) and return (gnd) the "
        "voltage that the other cell's conductors induce on it over its own current and j w, the "
        "worst over each range in pH. The rows hold every branch at 1 pH.",
        "",
        "| corner | range | " + " | ".join(COUPLING_BRANCHES) + " |",
        "|---|---|" + "---|" * len(COUPLING_BRANCHES),
    ]
    for corner, figures in context["coupling"].items():
        for band in ("low", "high"):
            out.append(f"| {corner} | {band} | "
                       + " | ".join(f"{figures[(branch, band)]:.2f}" for branch in COUPLING_BRANCHES) + " |")

    out += wiring_section(*context["wiring"], context["common"])

    pending = [row for row in rows if row.status == "pending"]
    missed = [row for row in rows if row.status == "missed"]
    out += [
        "",
        "## Results",
        "",
        "Every row of both configurations is listed with its worst figure over the corners that the row "
        "names. These are the specification's rows of both limits files and the project's own rows. The "
        "tags say what each figure was simulated on:",
        "",
        "- extracted: the core as extracted by Magic with the parasitic model of its feeds and returns "
        "(spice/arl_parasitics.spice), with arl_term, the matching, the hybrids and the kit gate inverters "
        "from their netlists",
        "- model: the Verilog-A behavioural model",
        "- RTL, Icarus: the code register's RTL in Icarus",
        "- routed, OpenROAD: the code register through the kit's OpenROAD flow",
        "",
        *results_table(rows, {"p1db": p1db_conditions}),
        "",
        *sampled_note(rows),
    ]
    if pending:
        out += ["", "These rows are not measured yet. Each reason is that of signoff/pending:", ""]
        out += [f"- {row.spec['name']} ({row.config.name}): {row.reason}" for row in pending]
    if missed:
        out += ["", "These rows miss their limits:", ""]
        out += [f"- {row.spec['name']} ({row.config.name}): {with_unit(row.value, row.spec.get('unit', ''))} "
                f"at {row.where}{', ' + row.reason if row.reason else ''}" for row in missed]

    s21_generator, compression_generator = context["model_generators"]
    out += [
        "",
        "## Curves",
        "",
        "The S-parameter curves come from the sets that `make datasheet` simulates in ngspice through "
        f"{sets_run}: every code at typical, and the nominal codes at the other three corners "
        f"({stable['sets']} sets). The driver takes the extracted core. The grey bands are the two ranges.",
        "",
        f"![S21 and S11 at every code](plots/{PLOTS['codes']})",
        "",
        "S21 and S11 of the driver at each of the eight codes, typical (extracted).",
        "",
        f"![S21 at every corner](plots/{PLOTS['corners']})",
        "",
        "S21 at the four corners for the nominal codes 001 and 101 (extracted).",
        "",
        f"![hybrid split and phase](plots/{PLOTS['hybrid']})",
        "",
        "The hybrid alone at the nominal codes, typical: through (S21) and coupled (S31) transmission and "
        "their phase difference, read from the input hybrid's Touchstone file. The hybrid deck takes each "
        "hybrid's own switch bank from the extracted core, so these curves are extracted.",
        "",
        f"![stability](plots/{PLOTS['stability']})",
        "",
        "Rollett K and mu from 1 to 60 GHz, every code at typical in colour and the nominal codes at the "
        f"other corners in grey (extracted). The least K over these sets is {stable['k'][0]:.2f} "
        f"(code {stable['k'][2]}, {stable['k'][3]}, {stable['k'][1] / 1e9:g} GHz). The least mu is "
        f"{stable['mu'][0]:.3f} (code {stable['mu'][2]}, {stable['mu'][3]}, {stable['mu'][1] / 1e9:g} GHz), "
        f"where |S11| is {stable['mu'][4]:.3f} and |S22| is {stable['mu'][5]:.3f}. scikit-rf "
        f"{skrf.__version__} gives K but not mu, so mu is computed in python/arl/sparams.py by the "
        "Edwards-Sinsky formula. The "
        "specification's stability rows, on all eight codes at every corner, are those of the results "
        "table.",
        "",
        f"![model against the transistors](plots/{PLOTS['model']})",
        "",
        "Left, S21 of the model against the transistors at typical. Right, gain against output power "
        "from the model, code 001 at 28.5 GHz and code 101 at 32.5 GHz, with a dotted line 1 dB under "
        "the gain at the lowest drive (model). Both are read from build/model/curves/, whose files name "
        f"their generator as \"{s21_generator}\""
        + ("." if s21_generator == compression_generator else f" and \"{compression_generator}\"."),
        "",
        "![arl_core as drawn](plots/arl_core.png)",
        "",
        "The drawn core (layout, as written by `make snapshot`).",
    ]

    out += [
        "",
        "## Code table",
        "",
        "Frequency rises with the code. The crossover is the equal-split frequency of the hybrid bench, "
        f"on the core's own banks (extracted, {driver.run}). The plan is that of the coupler calculator "
        "(python/arl/coupler.py).",
        "",
        "| code (bits 2 to 0) | range | use | plan (GHz) | crossover, typical (GHz) "
        "| crossover over the corners (GHz) |",
        "|---|---|---|---|---|---|",
    ]
    for code in CODES:
        values = [xovers[corner][code] for corner in xovers]
        use = "nominal" if code in NOMINAL.values() else "fine step"
        out.append(
            f"| {code} | {band_of(code)} | {use} | {coupler.planned(coupler.DEFAULT_F0, int(code, 2)) / 1e9:.1f} "
            f"| {xovers['typical'][code]:.2f} | {min(values):.2f} to {max(values):.2f} |"
        )

    least = context["broadband"]
    out += [
        "",
        "## What the tuning buys",
        "",
        f"The driver's S21 is broadband. At typical it stays above {least['001']:.2f} dB at code 001 and "
        f"{least['101']:.2f} dB at code 101 from 20 to 34 GHz (extracted), so the wrong code still gives "
        "gain in either range. The tuning's worth is in the quadrature at the cell inputs and in the power "
        "that the isolated-port terminations absorb.",
        "",
        "We ran the driver with each nominal code across both ranges, at typical and slow_cold, and read "
        "the two cell bases as the quad bench does (phase error from 90 deg and amplitude imbalance of "
        "their ratio). The termination shares are the power in the input termination over the available "
        "input power, and the power in the output termination over the power delivered to rf_out, both "
        "averaged over the range, with each termination taken at 50 ohm. These runs are part of the "
        f"sets above ({sets_run}, extracted).",
        "",
        "| range | corner | code | phase error (deg) | imbalance (dB) | S21 (dB) | input termination (%) "
        "| output termination (%) |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for band in ("high", "low"):
        low, high = sparams.RANGES[band]
        for corner in TUNING_CORNERS:
            for code in (NOMINAL[band], NOMINAL[OTHER[band]]):
                figure = tuning_figures[band, corner, code]
                out.append(
                    f"| {low / 1e9:g} to {high / 1e9:g} GHz | {corner} | {code} | {figure['phase']:.2f} "
                    f"| {figure['imbalance']:.2f} | {figure['s21_min']:.2f} to {figure['s21_max']:.2f} "
                    f"| {100 * figure['input']:.1f} | {100 * figure['output']:.1f} |"
                )
    out += ["", "Phase error and imbalance are the worst over the range, and S21 is its least and greatest.", ""]
    limit = limits["imbalance"]
    for band in ("high", "low"):
        low, high = sparams.RANGES[band]
        for corner in TUNING_CORNERS:
            ours = tuning_figures[band, corner, NOMINAL[band]]
            other = tuning_figures[band, corner, NOMINAL[OTHER[band]]]
            over = f", over the specification's {limit:g} dB" if other["imbalance"] > limit else ""
            out.append(
                f"- {low / 1e9:g} to {high / 1e9:g} GHz, {corner}: imbalance {ours['imbalance']:.2f} dB at "
                f"{NOMINAL[band]} against {other['imbalance']:.2f} dB at {NOMINAL[OTHER[band]]}{over}. "
                f"Phase error {ours['phase']:.2f} deg against {other['phase']:.2f} deg. Output termination "
                f"{100 * ours['output']:.1f} % against {100 * other['output']:.1f} %."
            )
    out += ["", *tuning_summary(tuning_figures, limit)]
    out += [
        "",
        f"![tuning](plots/{PLOTS['tuning']})",
        "",
        "Phase error and imbalance at the cell inputs across each range, at its own nominal code and at the "
        "other range's, typical (solid) and slow_cold (dashed), extracted. The black lines are the "
        "specification's limits.",
    ]

    out += ["", "## Limits of the model", ""]
    source, items = context["model_limits"]
    out += [source, ""]
    out += [f"- {item}" for item in items]
    return "\n".join(out) + "\n"


# MODEL LIMITS
KNOWN_LIMITS = [
    "It has no phase. Each cell is a real transconductance, so the model says nothing about the "
    "quadrature at the cell inputs or the phase of S21.",
    "It has no reverse transmission. The cells pass nothing back to their inputs, so the imbalance that "
    "the cells' reverse transmission causes through the output hybrid is missing, and stability can't be "
    "judged on it.",
    "It is fitted at the two centres only (28.5 GHz at code 001, 32.5 GHz at code 101), so the gain slope "
    "across a range is not represented.",
    "It has no bias shift with drive. The cubic compression is taken at the idle bias, and the shift of "
    "the cells' current with large drive is not modelled.",
    "It has no noise.",
]


def model_limits(path):
    """The bullet list under a heading of doc/model.md on what the model leaves out."""
    if not path.exists():
        return ("doc/model.md is not written yet. The model is known to leave out the following:", KNOWN_LIMITS)
    items, inside = [], False
    for line in read_text(path).splitlines():
        if line.startswith("#"):
            if inside and items:
                break
            inside = bool(re.search(r"limit|leave|omit|ignore|not model|does not", line, re.IGNORECASE))
            continue
        bullet = re.match(r"\s*(?:[-*]|\d+\.) ", line)
        if inside and bullet:
            items.append(line[bullet.end():].strip())
        elif inside and items and line.startswith("  ") and line.strip():
            items[-1] += " " + line.strip()
    if not items:
        raise DatasheetError(f"{path}: no bullet list under a heading on the model's limits")
    return ("From doc/model.md, the model leaves out the following:", items)


# MAIN
def build(args):
    pending = read_pending(args.pending)
    driver = load_config(CONFIGS[0], args.root)
    core = load_config(CONFIGS[1], args.root)
    driver_dir, core_dir = args.signoff / driver.name, args.signoff / core.name
    rows = collect(driver, driver_dir, pending) + collect(core, core_dir, pending)
    verdicts = [verdict(driver_dir), verdict(core_dir)]

    model_curves = (
        read_curve(args.model_curves / "s21_typical.csv", S21_HEADER, 1),
        read_curve(args.model_curves / "compression_typical.csv", COMPRESSION_HEADER, 0),
    )
    specs = {spec["name"]: spec for spec, _ in driver.specs}
    limits = {"phase": specs["phase_low"]["max"], "imbalance": specs["imbalance_low"]["max"]}
    context = {
        "rows": rows,
        "driver": driver,
        "core": core,
        "verdicts": verdicts,
        "bias": bias(driver_dir, driver, core_dir, core),
        "drive": drive(driver_dir, driver),
        "coupling": coupling(driver_dir, driver),
        "supply": supply(driver_dir, driver),
        "crossovers": crossovers(driver_dir, driver),
        "tuning": tuning(args.sparams),
        "broadband": broadband(args.sparams),
        "limits": limits,
        "model_generators": (model_curves[0][0], model_curves[1][0]),
        "model_limits": model_limits(args.model_doc),
        "wiring": wiring(),
        "common": read_common(args.common_return),
    }

    # Plots last, so that a missing input leaves the committed ones alone
    context["stability"] = draw(args.sparams, model_curves, context["tuning"], limits, args.plots)
    return render(context), rows


def parse_args(argv):
    parser = argparse.ArgumentParser(prog="datasheet", description="write doc/datasheet.md")
    parser.add_argument("--root", type=Path, default=ROOT)
    parser.add_argument("--signoff", type=Path, default=ROOT / "build" / "signoff")
    parser.add_argument("--pending", type=Path, default=ROOT / "signoff" / "pending")
    parser.add_argument("--sparams", type=Path, default=ROOT / "build" / "sparams")
    parser.add_argument("--model-curves", type=Path, default=ROOT / "build" / "model" / "curves")
    parser.add_argument("--model-doc", type=Path, default=ROOT / "doc" / "model.md")
    parser.add_argument("--common-return", type=Path, default=common_return.OUT / "figures.csv")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "datasheet.md")
    parser.add_argument("--plots", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--list-sets", action="store_true", help="print the sets as --set options")
    return parser.parse_args(argv)


def main(argv=None):
    args = parse_args(argv)
    if args.list_sets:
        print(" ".join(f"--set {band}:{code}:{corner}" for band, code, corner in datasheet_sets()))
        return 0
    try:
        text, rows = build(args)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    counts = {status: sum(row.status == status for row in rows) for status in ("met", "missed", "pending")}
    print(f"wrote {args.out}: {counts['met']} rows met, {counts['missed']} missed, {counts['pending']} pending")
    return 0


if __name__ == "__main__":
    sys.exit(main())
