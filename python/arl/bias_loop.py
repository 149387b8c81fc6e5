"""Loop gain of the bias reference at every corner, by Tian's method."""
import argparse
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from arl.sparams import LIMITS, ROOT, InputError, control_start, load_corner, preamble

BIAS = ROOT / "build" / "xschem" / "arl_bias.spice"
LOADS = ["build/xschem/arl_cell.spice", "spice/arl_parasitics.spice", "benches/iref_source.spice"]
SENSE = "XM1"  # the device whose gate senses iref
MARGIN_MIN = 45.0
GAIN_MIN = 20.0                                       # dB at 1 kHz, M2 saturated


# OPEN LOOP
# The copy of arl_bias takes M1's gate out to a port of its own, so the probe
# can sit between the iref net and that gate.
def open_bias(text):
    lines = text.splitlines()
    out = []
    found = False
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and words[1] == "arl_bias":
            line = " ".join([words[0], "arl_bias_open", "sense", *words[2:]])
        elif words and words[0] == SENSE:
            if words[2] != "iref":
                raise InputError(f"{SENSE}'s gate is on {words[2]}, not on iref")
            words[2] = "sense"
            line = " ".join(words)
            found = True
        out.append(line)
    if not found:
        raise InputError(f"no {SENSE} in {BIAS}")
    return "\n".join(out) + "\n"


def deck(corner, folder):
    bias = folder / "arl_bias_open.spice"
    bias.write_text(open_bias(BIAS.read_text()))
    files = [str(ROOT / name) for name in LOADS] + [str(bias)]
    lines = preamble(f"bias loop gain at {corner['name']}", corner, files)
    lines += [
        "vsup vdd 0 {vdd}",
        "xiref iref vdd 0 arl_iref_source",
        "xbias sense iref bias_a bias_b vdd 0 arl_bias_open",
        "* Tian's probe: a series source between iref and M1's gate, and a",
        "* shunt current into iref",
        "vprobe sense iref dc 0 ac 0",
        "iprobe 0 iref dc 0 ac 0",
        "xcell_a in_a col_a bias_a gnd_a 0 arl_cell",
        "xcell_b in_b col_b bias_b gnd_b 0 arl_cell",
        "xwiring source_a source_b vdd vdd in_a in_b col_a col_b gnd_a gnd_b 0 0 0 0 0 arl_parasitics",
        "rin_a source_a 0 50",
        "rin_b source_b 0 50",
    ]
    lines += control_start()
    lines += [
        "op",
        "let bias_v = v(iref)",
        "alter vprobe acmag=1",
        "ac dec 50 1e3 10e9",
        "let voltage_gain = -v(iref)/v(sense)",
        "alter vprobe acmag=0",
        "alter iprobe acmag=1",
        "ac dec 50 1e3 10e9",
        "let current_gain = (1 + i(vprobe))/(-i(vprobe))",
        "let loop = (ac1.voltage_gain*current_gain - 1)/(ac1.voltage_gain + current_gain + 2)",
        "let loop_db = db(loop)",
        "let loop_deg = 180/pi*cph(loop)",
        "let dc_db = loop_db[0]",
        "echo result dc_db $&dc_db",
        "echo result v_iref $&op1.bias_v",
        "meas ac crossover when loop_db=0",
        "meas ac phase find loop_deg at=crossover",
        "echo result crossover $&crossover",
        "echo result phase $&phase",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "loop.sp"
    path.write_text(deck(corner, folder))
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=ROOT, capture_output=True, text=True)
    (folder / "loop.log").write_text(result.stdout + result.stderr)
    values = {}
    for name, value in re.findall(r"^result (\w+) (\S+)", result.stdout, re.M):
        try:
            values[name] = float(value)
        except ValueError:
            pass
    if "dc_db" not in values or "v_iref" not in values:
        raise InputError(f"ngspice gave no loop gain at {corner['name']}, see {folder / 'loop.log'}")
    if values["dc_db"] > 0 and "phase" not in values:
        raise InputError(f"no crossover found at {corner['name']}, see {folder / 'loop.log'}")
    return values


# REPORT
def report(rows):
    text = [
        "# Bias loop gain",
        "",
        "M1 senses the iref node (Q1's collector), M3 turns its current into M2's gate voltage, and M2",
        "feeds the base line from vdd. The loop is broken at M1's gate in a copy of the schematic",
        "netlist of arl_bias (build/xschem/arl_bias.spice) and measured by Tian's method, a series",
        "voltage probe and a shunt current probe at the break. Both cells of arl_cell hang on the base",
        "line with their emitter returns, and iref is fed by the benches' PMOS mirror",
        "(benches/iref_source.spice). The 3 pF MIM on M2's gate sets the dominant pole.",
        "",
        "The figures are from the schematic, written by `make bias-loop`.",
        "",
        "| corner | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) | iref (V) |",
        "|---|---|---|---|---|",
    ]
    for name, values in rows:
        if "phase" in values:
            crossover = f"{values['crossover'] / 1e6:.2f}"
            margin = f"{180 + values['phase']:.0f}"
        else:
            crossover, margin = "none", "no crossover"
        text.append(f"| {name} | {values['dc_db']:.1f} | {crossover} | {margin} | {values['v_iref']:.3f} |")
    text += [
        "",
        "M2 stays saturated at every corner, because the cells' 56 mV emitter drop leaves the base line",
        "at least 0.11 V under vdd (the power bench's base_headroom row). A loop gain under 20 dB would",
        "show M2 in triode, and the command then fails. Start-up from a 100 ns supply ramp is shown by the power",
        "bench at every corner (`signoff sim signoff/arlbalanced.toml power --corner CORNER`), whose",
        "headroom and current-error rows fail if the loop does not settle.",
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bias_loop", description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "bias_loop")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "bias_loop.md")
    args = parser.parse_args(argv)
    try:
        with open(LIMITS, "rb") as handle:
            names = [corner["name"] for corner in tomllib.load(handle)["corner"]]
        rows = [(name, run(load_corner(name), args.out / name)) for name in names]
    except InputError as error:
        print(f"bias_loop: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(report(rows))
    failed = [name for name, values in rows if "phase" in values and 180 + values["phase"] < MARGIN_MIN]
    weak = [name for name, values in rows if values["dc_db"] < GAIN_MIN]
    for name, values in rows:
        margin = 180 + values["phase"] if "phase" in values else float("nan")
        print(f"{name}: loop gain {values['dc_db']:.1f} dB, phase margin {margin:.0f} deg")
    if failed:
        print(f"bias_loop: phase margin under {MARGIN_MIN:g} deg at {', '.join(failed)}", file=sys.stderr)
    if weak:
        print(f"bias_loop: loop gain under {GAIN_MIN:g} dB at {', '.join(weak)}", file=sys.stderr)
    if failed or weak:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
