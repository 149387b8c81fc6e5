import argparse
import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from arl import touchstone

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "arlbalanced.limits.toml"
CENTRES = {"low": 28.5e9, "high": 32.5e9}
SWEEP = (1e9, 60e9, 237)  # 0.25 GHz steps, so both centres fall on a point
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
# The driver takes the extracted core; the hybrid alone takes the bank's schematic.
DRIVER_FILES = [
    "build/extracted/arl_core.spice",
    "build/xschem/arl_term.spice",
    "spice/ind_q15.spice",
    "spice/arl_driver.spice",
]
HYBRID_FILES = ["build/xschem/arl_swbank.spice", "spice/ind_q15.spice", "spice/arl_hybrid.spice"]
STRIPS = [f"s{bit}_{line}" for bit in (2, 1, 0) for line in (1, 2, 3, 4)]


class InputError(Exception):
    pass


# ARGUMENTS
def parse_args(argv):
    parser = argparse.ArgumentParser(
        prog="sparams", description="S-parameters of arl_driver and its hybrids"
    )
    parser.add_argument("--range", default="low")
    parser.add_argument("--code", default="001")
    parser.add_argument("--corner", default="typical")
    parser.add_argument("--out", type=Path)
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


def control(data, vectors):
    osdi = pdk() / "libs.tech" / "ngspice" / "osdi"
    start, stop, points = SWEEP
    return [
        "",
        ".control",
        *(f"pre_osdi {osdi / name}" for name in OSDI),
        "set num_threads=1",
        f"sp lin {points} {start / 1e9:g}g {stop / 1e9:g}g",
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


def driver_deck(corner, code, data):
    title = f"arl_driver S-parameters, code {code}, corner {corner['name']}"
    lines = preamble(title, corner, DRIVER_FILES)
    lines += [
        "* SUPPLY AND BIAS",
        "vsupply vdd 0 dc {vdd}",
        "vground vss 0 dc 0",
        "iiref vdd iref dc 0.3m",
        "",
        "* CODE",
    ]
    for bit, value in zip((2, 1, 0), code):
        level = "{vdd}" if value == "1" else "0"
        lines += [f"vcode{bit} code{bit}_drive 0 dc {level}", f"rcode{bit} code{bit}_drive code{bit} 1k"]
    lines += [
        "",
        "* PORTS",
        "vin rf_in 0 dc 0 ac 1 portnum=1 z0=50",
        "vout rf_out 0 dc 0 ac 1 portnum=2 z0=50",
        "",
        "xdut rf_in rf_out iref code2 code1 code0 vdd vss arl_driver",
    ]
    return "\n".join(lines + control(data, vectors(2)))


def hybrid_deck(corner, code, name, data):
    title = f"arl_hybrid S-parameters ({name}), code {code}, corner {corner['name']}"
    lines = preamble(title, corner, HYBRID_FILES)
    lines += ["vground vss 0 dc 0", "", "* STRIP GATES"]
    # A code bit of 1 leaves its strips floating, so the gate takes the inverted bit.
    for bit, value in zip((2, 1, 0), code):
        level = "0" if value == "1" else "{vdd}"
        lines += [f"vgate{bit} gate{bit}_drive 0 dc {level}", f"rgate{bit} gate{bit}_drive gate{bit} 1k"]
    lines += ["", "* PORTS"]
    lines += [f"vp{port} p{port} 0 dc 0 ac 1 portnum={port} z0=50" for port in (1, 2, 3, 4)]
    lines += [
        "",
        f"xhybrid p1 p2 p3 p4 {' '.join(STRIPS)} vss arl_hybrid",
        f"xbank {' '.join(STRIPS)} gate2 gate1 gate0 vss arl_swbank",
    ]
    return "\n".join(lines + control(data, vectors(4)))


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


def read_data(path, ports):
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    expected = 1 + 2 * ports * ports
    if table.shape[1] != expected or len(table) != SWEEP[2]:
        raise RuntimeError(f"{path}: {table.shape} table, expected ({SWEEP[2]}, {expected})")
    frequencies = table[:, 0]
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return frequencies, values.reshape(len(frequencies), ports, ports)


def at(network, frequency):
    flat = network.s.reshape(len(network.f), -1).T
    real = [np.interp(frequency, network.f, column.real) for column in flat]
    imag = [np.interp(frequency, network.f, column.imag) for column in flat]
    return (np.array(real) + 1j * np.array(imag)).reshape(network.s.shape[1:])


# FIGURES
def figures(out, centre):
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
    return lines


def main(argv=None):
    args = parse_args(argv)
    try:
        check_code(args.range, args.code)
        corner = load_corner(args.corner)
        out = (args.out or ROOT / "build" / "sparams" / f"{args.range}_{args.code}_{args.corner}").resolve()
        out.mkdir(parents=True, exist_ok=True)

        decks = {
            "driver": (driver_deck(corner, args.code, out / "driver.txt"), 2),
            "hybrid_in": (hybrid_deck(corner, args.code, "hybrid_in", out / "hybrid_in.txt"), 4),
            "hybrid_out": (hybrid_deck(corner, args.code, "hybrid_out", out / "hybrid_out.txt"), 4),
        }
        for name, (text, _) in decks.items():
            (out / f"{name}.sp").write_text(text)
        if args.dry_run:
            print(f"decks written to {out}")
            return 0

        files = [ROOT / name for name in sorted(set(DRIVER_FILES + HYBRID_FILES))]
        missing = [str(path.relative_to(ROOT)) for path in files if not path.exists()]
        if missing:
            raise InputError(f"missing netlists: {', '.join(missing)}")

        comment = f"arl_driver {args.range} range, code {args.code}, corner {args.corner}"
        for name, (_, ports) in decks.items():
            run(out / f"{name}.sp", out / f"{name}.log")
            frequencies, s = read_data(out / f"{name}.txt", ports)
            header = [f"{name}, {comment}", "ngspice sp analysis"]
            touchstone.write(out / f"{name}.s{ports}p", frequencies, s, header)

        for line in figures(out, CENTRES[args.range]):
            print(line)
    except (InputError, RuntimeError, ValueError, OSError) as error:
        print(f"sparams: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
