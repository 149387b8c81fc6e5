"""S21 and cell-input balance of the driver against an inductance shared by both emitter returns."""
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from arl import sparams, touchstone

ROOT = sparams.ROOT
DRIVER = ROOT / "spice" / "arl_driver.spice"
OUT = ROOT / "build" / "common_return"
COMMON_PH = (0.0, 1.0, 2.0, 5.0)
CODES = {"001": "low", "101": "high"}
CORNER = "typical"
WIRING_PORTS = ["in_a", "in_b", "out_a", "out_b", "pin_in_a", "pin_in_b", "pin_out_a", "pin_out_b",
                "gnd_a", "gnd_b", "vss", "shunt_a", "shunt_b", "decap_a", "decap_b"]
HEADER = ["lc_ph", "code", "s21_centre_db", "imbalance_db", "phase_error_deg"]
GENERATOR = "# python/arl/common_return.py, extracted core with the wiring model, typical"


class SweepError(Exception):
    pass


# DECK TEXT
def logical_lines(text):
    """Netlist lines with their continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def shared_return(driver_text, common_ph):
    """arl_driver with its emitter returns landing on a node that reaches vss
    through common_ph of inductance."""
    lines = logical_lines(driver_text)
    hits = [index for index, line in enumerate(lines)
            if line.split() and line.split()[0].lower().startswith("x") and line.split()[-1] == "arl_parasitics"]
    if len(hits) != 1:
        raise SweepError(f"arl_driver holds {len(hits)} arl_parasitics instances, expected one")
    index = hits[0]
    fields = lines[index].split()
    if len(fields) != len(WIRING_PORTS) + 2:
        raise SweepError(f"the wiring model takes {len(fields) - 2} nodes, expected {len(WIRING_PORTS)}")
    ground = 1 + WIRING_PORTS.index("vss")
    if fields[ground] != "vss":
        raise SweepError(f"the wiring model's ground is {fields[ground]!r}, not vss")
    fields[ground] = "return_plane"
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"lcommon return_plane vss {common_ph:g}p")
    return "\n".join(lines) + "\n"


def fixture_with(driver_path, fixture_text):
    pattern = re.compile(r"^\.include\s+spice/arl_driver\.spice\s*$", re.MULTILINE)
    if len(pattern.findall(fixture_text)) != 1:
        raise SweepError("the driver fixture does not include spice/arl_driver.spice once")
    return pattern.sub(f".include {driver_path}", fixture_text)


# ONE POINT
def point(common_ph, code, corner, out):
    out.mkdir(parents=True, exist_ok=True)
    fixture = sparams.DRIVER_FIXTURE
    if common_ph > 0:
        driver = out / "arl_driver.spice"
        driver.write_text(shared_return(DRIVER.read_text(), common_ph))
        fixture = out / "driver_fixture.spice"
        fixture.write_text(fixture_with(driver, sparams.DRIVER_FIXTURE.read_text()))
    (out / "driver.sp").write_text(sparams.driver_deck(corner, code, out / "driver.txt", fixture))
    (out / "cells.sp").write_text(sparams.cell_deck(corner, code, out / "cells.txt", fixture))
    sparams.run(out / "driver.sp", out / "driver.log")
    sparams.run(out / "cells.sp", out / "cells.log")

    frequencies, s = sparams.read_data(out / "driver.txt", 2)
    centre = np.argmin(np.abs(frequencies - sparams.CENTRES[CODES[code]]))
    s21 = float(touchstone.db(s[centre, 1, 0]))
    frequencies, values = sparams.read_columns(out / "cells.txt", len(sparams.CELL_NODES), sparams.CELL_SWEEP[2])
    nodes = {node: values[:, index] for index, node in enumerate(sparams.CELL_NODES)}
    inside = sparams.in_range(frequencies, CODES[code])
    phase_error, imbalance = sparams.cell_balance(nodes)
    return [common_ph, code, s21, float(np.max(imbalance[inside])), float(np.max(phase_error[inside]))]


# FIGURES FILE
def write_figures(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write(GENERATOR + "\n")
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        for lc, code, s21, imbalance, phase in rows:
            writer.writerow([f"{lc:g}", code, f"{s21:.4f}", f"{imbalance:.4f}", f"{phase:.3f}"])


def read_figures(path):
    """Rows of the figures file, by (inductance in pH, code)."""
    path = Path(path)
    if not path.exists():
        raise SweepError(f"{path}: missing, `make common-return` writes it")
    lines = path.read_text().splitlines()
    if len(lines) < 2 or not lines[0].startswith("#") or lines[1].split(",") != HEADER:
        raise SweepError(f"{path}: expected a '#' generator line and the header {','.join(HEADER)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(HEADER) or fields[1] not in CODES:
            raise SweepError(f"{path}:{number}: unreadable line")
        try:
            values = [float(field) for field in fields[2:]]
            table[float(fields[0]), fields[1]] = dict(zip(HEADER[2:], values))
        except ValueError:
            raise SweepError(f"{path}:{number}: unreadable line") from None
    wanted = {(lc, code) for lc in COMMON_PH for code in CODES}
    if set(table) != wanted:
        raise SweepError(f"{path}: holds {len(table)} points, expected {len(wanted)}")
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(prog="common_return", description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        corner = sparams.load_corner(CORNER)
        work = [(lc, code) for lc in COMMON_PH for code in CODES]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(point, lc, code, corner, args.out / f"{code}_{lc:g}ph") for lc, code in work]
            rows = [future.result() for future in futures]
        args.out.mkdir(parents=True, exist_ok=True)
        write_figures(args.out / "figures.csv", rows)
    except (SweepError, sparams.InputError, RuntimeError, ValueError, OSError) as error:
        print(f"common_return: {error}", file=sys.stderr)
        return 1
    for lc, code, s21, imbalance, phase in rows:
        print(f"Lc {lc:g} pH, code {code}: S21 {s21:.2f} dB, imbalance {imbalance:.3f} dB, phase error {phase:.2f} deg")
    print(f"wrote {args.out / 'figures.csv'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
