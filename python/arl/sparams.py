import argparse
import os
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from arl import touchstone

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "arlbalanced.limits.toml"
CENTRES = {"low": 28.5e9, "high": 32.5e9}
RANGES = {"low": (27e9, 30e9), "high": (31e9, 34e9)}
SWEEP = (1e9, 60e9, 237)  # 0.25 GHz steps, so both centres fall on a point
CELL_SWEEP = (27e9, 34e9, 29)  # both ranges, 0.25 GHz steps
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# Every deck takes the extracted core and builds its circuit from the benches'
# own fixtures, so the reference and the wiring model are the benches'.
NETLISTS = [
    "build/extracted/arl_core.spice",
    "build/xschem/arl_term.spice",
    "spice/ind_q15.spice",
]
DRIVER_FIXTURE = ROOT / "benches" / "driver_fixture.spice"
HYBRID_FIXTURE = ROOT / "benches" / "hybrid_fixture.spice"
SET_CODE = ROOT / "benches" / "set_code.ctl"
# Port order of each hybrid's Touchstone file, as in arl_hybrid
HYBRID_PORTS = "p1 input, p2 through, p3 coupled, p4 isolated"
STRIPS = [f"s{bit}_{line}" for bit in (2, 1, 0) for line in (1, 2, 3, 4)]
# Labelled in the extracted core, in the order of benches/check_gates.ctl
GATE_NODES = [f"xdut.xcore.xbank_{side}_g{bit}_13" for side in ("in", "out") for bit in (2, 1, 0)]
HYBRID_GATE_NODES = [node.removeprefix("xdut.") for node in GATE_NODES]
CHECK_GATES = ROOT / "benches" / "check_gates.ctl"
# Node voltages of the cell-input run, in the order of its data columns
CELL_NODES = ["xdut.base_a", "xdut.base_b", "xdut.iso_in", "xdut.iso_out", "rf_in", "rf_out"]
SOURCE_Z = 50.0


class InputError(Exception):
    pass


# ARGUMENTS
def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="sparams", description="S-parameters of arl_driver and its hybrids"
    )
    parser.add_argument("--range")
    parser.add_argument("--code")
    parser.add_argument("--corner")
    parser.add_argument("--out", type=Path, help="folder of a single set")
    parser.add_argument(
        "--set", action="append", default=[], metavar="RANGE:CODE:CORNER",
        help="one set of several, each written to its own folder under --under",
    )
    parser.add_argument("--under", type=Path, default=ROOT / "build" / "sparams")
    parser.add_argument("--jobs", type=int, default=1, help="sets simulated at once")
    parser.add_argument("--dry-run", action="store_true", help="write the decks, run nothing")
    return parser.parse_args(argv)


def check_code(band, code):
    if band not in CENTRES:
        raise InputError(f"RANGE must be low or high, not {band!r}")
    if len(code) != 3 or set(code) - {"0", "1"}:
        raise InputError(f"CODE must be exactly three binary digits, not {code!r}")
    coded = "high" if code[0] == "1" else "low"
    if coded != band:
        raise InputError(f"CODE {code} has bit 2 = {code[0]}, a {coded} code, but RANGE is {band}")


def load_corner(name, limits=LIMITS):
    with open(limits, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    names = [corner["name"] for corner in corners]
    for corner in corners:
        if corner["name"] == name:
            return {
                "name": name,
                "process": corner["process"],
                "res": corner.get("res", "typ"),
                "cap": corner.get("cap", "typ"),
                "hbt": corner.get("hbt", "typ"),
                "vdd": float(corner["vdd"]),
                "temp": float(corner["temp"]),
            }
    raise InputError(f"unknown CORNER {name!r}, the corners are: {', '.join(names)}")


def set_name(band, code, corner):
    return f"{band}_{code}_{corner}"


def parse_set(text):
    parts = text.split(":")
    if len(parts) != 3:
        raise InputError(f"a set is RANGE:CODE:CORNER, not {text!r}")
    return tuple(parts)


def requested_sets(args):
    single = (args.range, args.code, args.corner)
    if args.set:
        if any(value is not None for value in single) or args.out:
            raise InputError("--set takes no --range, --code, --corner or --out")
        sets = [parse_set(text) for text in args.set]
    else:
        sets = [(args.range or "low", args.code or "001", args.corner or "typical")]
    if len(set(sets)) != len(sets):
        raise InputError("a set is given twice")
    if args.jobs < 1:
        raise InputError(f"--jobs must be at least 1, not {args.jobs}")
    for band, code, corner in sets:
        check_code(band, code)
        load_corner(corner)
    return sets


def pdk():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise InputError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2"


# DECKS
def preamble(title, corner, files):
    kit = pdk()
    models = kit / "libs.tech" / "ngspice" / "models"
    lines = [
        title,
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerHBT.lib hbt_{corner['hbt']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".include {kit}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        *(f".include {name}" for name in files),
        "",
        f".param vdd={corner['vdd']:g}",
        f".temp {corner['temp']:g}",
        ".options reltol=1e-4",
        "",
    ]
    return lines


def control_start():
    osdi = pdk() / "libs.tech" / "ngspice" / "osdi"
    return ["", ".control", *(f"pre_osdi {osdi / name}" for name in OSDI), "set num_threads=1"]


def control_end(data, vectors):
    return [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {data} {' '.join(vectors)}",
        ".endc",
        ".end",
        "",
    ]


def vectors(ports):
    return [f"S_{row}_{column}" for row in range(1, ports + 1) for column in range(1, ports + 1)]


def gate_check(code, nodes=GATE_NODES):
    """The benches' own code setting and comparison of the six gates with the code's rails."""
    lines = ["op", "let supply = v(vdd)", 'set supply = "$&supply"', f'set code = "{code}"']
    lines += [f".include {SET_CODE}", f"let gates = vector({len(nodes)})"]
    lines += [f"let gates[{index}] = v({node})" for index, node in enumerate(nodes)]
    return lines + [f".include {CHECK_GATES}"]


def driver_deck(corner, code, data, fixture=DRIVER_FIXTURE):
    title = f"arl_driver S-parameters, code {code}, corner {corner['name']}"
    lines = preamble(title, corner, NETLISTS)
    lines += [
        f".include {fixture}",
        "",
        "* PORTS",
        "vin rf_in 0 dc 0 ac 1 portnum=1 z0=50",
        "vout rf_out 0 dc 0 ac 1 portnum=2 z0=50",
    ]
    start, stop, points = SWEEP
    lines += [
        *control_start(),
        *gate_check(code),
        f"sp lin {points} {start / 1e9:g}g {stop / 1e9:g}g",
        *control_end(data, vectors(2)),
    ]
    return "\n".join(lines)


def cell_deck(corner, code, data, fixture=DRIVER_FIXTURE):
    title = f"arl_driver cell inputs and isolated ports, code {code}, corner {corner['name']}"
    lines = preamble(title, corner, NETLISTS)
    lines += [
        f".include {fixture}",
        "",
        "* SOURCE AND LOAD",
        "vsource source 0 dc 0 ac 1",
        f"rsource source rf_in {SOURCE_Z:g}",
        f"rload rf_out 0 {SOURCE_Z:g}",
    ]
    start, stop, points = CELL_SWEEP
    lines += [
        *control_start(),
        *gate_check(code),
        f"ac lin {points} {start / 1e9:g}g {stop / 1e9:g}g",
        *control_end(data, [f"v({node})" for node in CELL_NODES]),
    ]
    return "\n".join(lines)


def hybrid_deck(corner, code, data):
    """Both hybrids on their own banks of the extracted core, ports 1 to 4 the
    input hybrid's and 5 to 8 the output hybrid's."""
    title = f"arl_hybrid S-parameters on the core's banks, code {code}, corner {corner['name']}"
    lines = preamble(title, corner, NETLISTS)
    lines += [f".include {HYBRID_FIXTURE}", "", "* CELL TERMINATIONS"]
    lines += [f"rt{index} t{index} 0 50" for index in (1, 2, 3, 4)]
    lines += ["", "* PORTS"]
    nodes = [f"i{port}" for port in (1, 2, 3, 4)] + [f"o{port}" for port in (1, 2, 3, 4)]
    lines += [f"vp{index} {node} 0 dc 0 ac 1 portnum={index} z0=50" for index, node in enumerate(nodes, 1)]
    start, stop, points = SWEEP
    lines += [
        *control_start(),
        *gate_check(code, HYBRID_GATE_NODES),
        f"sp lin {points} {start / 1e9:g}g {stop / 1e9:g}g",
        *control_end(data, vectors(8)),
    ]
    return "\n".join(lines)


# SIMULATION
def run(deck, log):
    with open(log, "w") as handle:
        result = subprocess.run(
            ["ngspice", "-b", str(deck)], cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT
        )
    errors = [line for line in log.read_text().splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise RuntimeError(f"ngspice failed on {deck.name} ({detail}), see {log}")


def read_columns(path, columns, points):
    """Frequency and complex columns of a wrdata file with one scale column."""
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    expected = 1 + 2 * columns
    if table.shape[1] != expected or len(table) != points:
        raise RuntimeError(f"{path}: {table.shape} table, expected ({points}, {expected})")
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def read_data(path, ports):
    frequencies, values = read_columns(path, ports * ports, SWEEP[2])
    return frequencies, values.reshape(len(frequencies), ports, ports)


def write_cell_inputs(path, frequencies, values):
    header = "freq_ghz," + ",".join(
        f"{node}_{part}" for node in CELL_NODES for part in ("re", "im")
    )
    rows = [header]
    for frequency, row in zip(frequencies, values):
        parts = [f"{frequency / 1e9:.6g}"]
        parts += [f"{part:.12g}" for value in row for part in (value.real, value.imag)]
        rows.append(",".join(parts))
    path.write_text("\n".join(rows) + "\n")


def read_cell_inputs(path):
    """Frequencies in Hz and the complex node voltages of a cell-input file, by node."""
    path = Path(path)
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty")
    wanted = ["freq_ghz"] + [f"{node}_{part}" for node in CELL_NODES for part in ("re", "im")]
    if lines[0].split(",") != wanted:
        raise ValueError(f"{path}: header is not {','.join(wanted)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(wanted):
            raise ValueError(f"{path}:{number}: expected rows of {len(wanted)} numbers")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: unreadable line ({error})") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two frequencies")
    table = np.array(rows)
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return table[:, 0] * 1e9, {node: values[:, index] for index, node in enumerate(CELL_NODES)}


def at(network, frequency):
    flat = network.s.reshape(len(network.f), -1).T
    real = [np.interp(frequency, network.f, column.real) for column in flat]
    imag = [np.interp(frequency, network.f, column.imag) for column in flat]
    return (np.array(real) + 1j * np.array(imag)).reshape(network.s.shape[1:])


# FIGURES
def stability(network):
    """Rollett K from scikit-rf, and the Edwards-Sinsky mu, which scikit-rf 2.3 does not provide.

    mu is the distance from the centre of the Smith chart to the nearest
    unstable load, and mu > 1 alone means unconditional stability.
    """
    s = network.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    mu = (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))
    return network.stability, mu


def cell_balance(nodes):
    """Phase error from 90 degrees and amplitude imbalance of the two cell bases, as the quad bench."""
    ratio = nodes["xdut.base_b"] / nodes["xdut.base_a"]
    phase = np.degrees(np.angle(ratio))
    return np.abs(np.abs(phase) - 90.0), np.abs(touchstone.db(ratio))


def termination_shares(nodes):
    """Power in the input termination over the available input power, and in the output
    termination over the output power, in dB, both terminations taken at 50 ohm."""
    available = 1.0 / (8 * SOURCE_Z)
    input_share = np.abs(nodes["xdut.iso_in"]) ** 2 / (2 * SOURCE_Z) / available
    output_share = np.abs(nodes["xdut.iso_out"]) ** 2 / np.abs(nodes["rf_out"]) ** 2
    return 10 * np.log10(input_share), 10 * np.log10(output_share)


def in_range(frequencies, band):
    low, high = RANGES[band]
    return (frequencies >= low - 1.0) & (frequencies <= high + 1.0)


def figures(out, band):
    centre = CENTRES[band]
    lines = [f"centre_ghz = {centre / 1e9:g}"]
    driver = at(touchstone.read(out / "driver.s2p"), centre)
    lines += [
        f"driver.s21_db = {touchstone.db(driver[1, 0]):.3f}",
        f"driver.s11_db = {touchstone.db(driver[0, 0]):.3f}",
    ]
    for name in ("hybrid_in", "hybrid_out"):
        hybrid = at(touchstone.read(out / f"{name}.s4p"), centre)
        phase = float(touchstone.phase_difference(hybrid[2, 0], hybrid[1, 0]))
        lines += [
            f"{name}.s21_db = {touchstone.db(hybrid[1, 0]):.3f}",
            f"{name}.s31_db = {touchstone.db(hybrid[2, 0]):.3f}",
            f"{name}.phase_s31_s21_deg = {phase:.2f}",
            f"{name}.s11_db = {touchstone.db(hybrid[0, 0]):.3f}",
        ]
    frequencies, nodes = read_cell_inputs(out / "cell_inputs.csv")
    inside = in_range(frequencies, band)
    phase_error, imbalance = cell_balance(nodes)
    lines += [
        f"cells.phase_error_{band}_deg = {np.max(phase_error[inside]):.2f}",
        f"cells.imbalance_{band}_db = {np.max(imbalance[inside]):.3f}",
    ]
    return lines


# ONE SET
def write_decks(corner, code, out):
    out.mkdir(parents=True, exist_ok=True)
    decks = {
        "driver": (driver_deck(corner, code, out / "driver.txt"), 2),
        "hybrids": (hybrid_deck(corner, code, out / "hybrids.txt"), 8),
        "cell_inputs": (cell_deck(corner, code, out / "cell_inputs.txt"), None),
    }
    for name, (text, _) in decks.items():
        (out / f"{name}.sp").write_text(text)
    return decks


def simulate(band, code, corner, out, decks):
    comment = f"{band} range, code {code}, corner {corner['name']}"
    for name, (_, ports) in decks.items():
        run(out / f"{name}.sp", out / f"{name}.log")
        if ports is None:
            frequencies, values = read_columns(out / f"{name}.txt", len(CELL_NODES), CELL_SWEEP[2])
            write_cell_inputs(out / "cell_inputs.csv", frequencies, values)
            continue
        frequencies, s = read_data(out / f"{name}.txt", ports)
        if ports == 2:
            header = [f"arl_driver, {comment}", "ngspice sp analysis, python/arl/sparams.py"]
            touchstone.write(out / "driver.s2p", frequencies, s, header)
            continue
        for hybrid, bank, first in (("hybrid_in", "input", 0), ("hybrid_out", "output", 4)):
            header = [
                f"{hybrid}, arl_hybrid on the {bank} bank of the extracted core, {comment}",
                f"ports: {HYBRID_PORTS}",
                "ngspice sp analysis, python/arl/sparams.py",
            ]
            block = s[:, first:first + 4, first:first + 4]
            touchstone.write(out / f"{hybrid}.s4p", frequencies, block, header)
    return figures(out, band)


def check_netlists():
    files = [ROOT / name for name in NETLISTS]
    files += [ROOT / "spice" / name for name in ("arl_driver.spice", "arl_hybrid.spice", "arl_match.spice")]
    missing = [str(path.relative_to(ROOT)) for path in files if not path.exists()]
    if missing:
        raise InputError(f"missing netlists: {', '.join(missing)}")


def main(argv=None):
    args = parse_args(argv)
    try:
        sets = requested_sets(args)
        work = []
        for band, code, name in sets:
            corner = load_corner(name)
            if args.set:
                out = (args.under / set_name(band, code, name)).resolve()
            else:
                out = (args.out or args.under / set_name(band, code, name)).resolve()
            work.append((band, code, corner, out, write_decks(corner, code, out)))
        if args.dry_run:
            for *_, out, _ in work:
                print(f"decks written to {out}")
            return 0
        check_netlists()

        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = [pool.submit(simulate, *item) for item in work]
        failures = []
        for (band, code, corner, out, _), future in zip(work, futures):
            prefix = f"{set_name(band, code, corner['name'])}: " if len(work) > 1 else ""
            try:
                lines = future.result()
            except (RuntimeError, ValueError, OSError) as error:
                failures.append(f"{prefix}{error}")
                continue
            for line in lines:
                print(prefix + line)
            print(f"{prefix}wrote {out}")
        if failures:
            raise RuntimeError("; ".join(failures))
    except (InputError, RuntimeError, ValueError, OSError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
