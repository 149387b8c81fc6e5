import os
from pathlib import Path

from arl.sparams import OSDI as KIT_OSDI
from arl.sparams import DRIVER_FIXTURE, gate_check

ROOT = Path(__file__).resolve().parents[3]
MODEL_OSDI = ROOT / "build" / "model" / "arl_cell.osdi"
IREF_SOURCE = ROOT / "benches" / "iref_source.spice"
STRIPS = [f"s{bit}_{line}" for bit in (2, 1, 0) for line in (1, 2, 3, 4)]


class SetupError(Exception):
    pass


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SetupError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise SetupError(f"no ihp-sg13g2 kit under {root}")
    return path


def gate_levels(code):
    """Gate of each bit: a code bit of 1 leaves its strips floating, so the gate is low."""
    return ["0" if digit == "1" else "{vdd}" for digit in code]


# DECK FRAME
def frame(title, includes, body, commands, model=False):
    osdi = kit() / "libs.tech" / "ngspice" / "osdi"
    loads = [f"pre_osdi {osdi / name}" for name in KIT_OSDI]
    if model:
        loads.append(f"pre_osdi {MODEL_OSDI}")
    lines = [title, *(f".include {Path(name)}" for name in includes), "", *body, "", ".control", *loads]
    lines += ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    lines += [*commands, ".endc", ".end", ""]
    return "\n".join(lines)


def sweep(frequencies):
    start, stop, points = frequencies
    return f"{points} {start:.6g} {stop:.6g}"


# CELL A WITH ITS MATCHING
def cell_circuit(header, netlist, source, load):
    includes = [header, netlist, ROOT / "spice/arl_parasitics.spice", ROOT / "spice/arl_match.spice", IREF_SOURCE]
    levels = gate_levels("001")
    body = [
        "* SUPPLY, REFERENCE AND CODE",
        "vsup vdd 0 {vdd}",
        "xiref iref vdd 0 arl_iref_source",
        *(f"vg{bit} gate{bit} 0 dc {level}" for bit, level in zip((2, 1, 0), levels)),
        "",
        "* CELL A UNDER TEST",
        *source,
        "xmatch_in_a p1 match_in_a shunt_a arl_match_in",
        "xmatch_out_a match_out_a p2 vdd shunt_a decap_a arl_match_out",
        *load,
        "",
        "* CELL B, TERMINATED",
        "xmatch_in_b t1 match_in_b shunt_b arl_match_in",
        "xmatch_out_b match_out_b t2 vdd shunt_b decap_b arl_match_out",
        "rt1 t1 0 50",
        "rt2 t2 0 50",
        "",
        "* CORE",
        "xcore base_a base_b col_a col_b iref",
        "+ " + " ".join(f"sa{name[1:]}" for name in STRIPS),
        "+ " + " ".join(f"sb{name[1:]}" for name in STRIPS),
        "+ gate2 gate1 gate0 vdd gnd_a gnd_b 0 arl_core",
        "xwiring match_in_a match_in_b match_out_a match_out_b base_a base_b col_a col_b",
        "+ gnd_a gnd_b 0 shunt_a shunt_b decap_a decap_b arl_parasitics",
        f".include {ROOT / 'benches/strip_ties.spice'}",
    ]
    return includes, body


def cell_sparams(header, netlist, frequencies, data):
    source = ["v1 p1 0 dc 0 ac 1 portnum 1 z0 50"]
    load = ["v2 p2 0 dc 0 ac 1 portnum 2 z0 50"]
    includes, body = cell_circuit(header, netlist, source, load)
    commands = [f"sp lin {sweep(frequencies)}", f"wrdata {data} S_1_1 S_2_1 S_1_2 S_2_2"]
    return frame("arl_cell fit, cell A of arl_core with its matching, S-parameters", includes, body, commands)


def staircase_source(staircase, node):
    return [
        f"bsource {node}_emf 0 v = pwl(time, {staircase.pwl()}) * sin(2*pi*{staircase.frequency:.6g}*time)",
        f"rsource {node}_emf {node} 50",
    ]


def transient(staircase, data, vectors):
    return [
        f"save {' '.join(vectors)}",
        f"tran {staircase.step:.6g} {staircase.stop + staircase.step:.6g} 0 {staircase.step:.6g}",
        f"wrdata {data} {' '.join(f'v({name})' for name in vectors)}",
    ]


def cell_transient(header, netlist, staircase, data):
    source = staircase_source(staircase, "p1")
    includes, body = cell_circuit(header, netlist, source, ["rload p2 0 50"])
    commands = transient(staircase, data, ["p1_emf", "p2"])
    return frame("arl_cell fit, cell A of arl_core with its matching, power sweep", includes, body, commands)


# SWITCH BANKS OF THE CORE
BANK_RUNS = {"on_odd": ("on", 180), "on_even": ("on", 0), "off_odd": ("off", 180), "off_even": ("off", 0)}


def bank_sources():
    """Source names of every strip pin, in the order of the data columns."""
    return [f"v{run}_{bank}{name[1:]}" for run in BANK_RUNS for bank in ("in", "out") for name in STRIPS]


def bank_ac(header, netlist, frequencies, data):
    includes = [header, netlist, ROOT / "spice/arl_parasitics.spice", ROOT / "spice/arl_match.spice", IREF_SOURCE]
    body = ["* SUPPLY AND REFERENCE", "vsup vdd 0 {vdd}"]
    for run, (state, phase) in BANK_RUNS.items():
        gate = "{vdd}" if state == "on" else "0"
        body += [
            "",
            f"* {run.upper().replace('_', ', ')} MODE",
            f"xiref_{run} iref_{run} vdd 0 arl_iref_source",
            f"vgate_{run} gate_{run} 0 dc {gate}",
            f"xmatch_in_a_{run} ta_{run} match_in_a_{run} shunt_a_{run} arl_match_in",
            f"xmatch_in_b_{run} tb_{run} match_in_b_{run} shunt_b_{run} arl_match_in",
            f"xmatch_out_a_{run} match_out_a_{run} la_{run} vdd shunt_a_{run} decap_a_{run} arl_match_out",
            f"xmatch_out_b_{run} match_out_b_{run} lb_{run} vdd shunt_b_{run} decap_b_{run} arl_match_out",
            *(f"r{node}_{run} {node}_{run} 0 50" for node in ("ta", "tb", "la", "lb")),
            f"xcore_{run} base_a_{run} base_b_{run} col_a_{run} col_b_{run} iref_{run}",
            "+ " + " ".join(f"{run}_in{name[1:]}" for name in STRIPS),
            "+ " + " ".join(f"{run}_out{name[1:]}" for name in STRIPS),
            f"+ gate_{run} gate_{run} gate_{run} vdd gnd_a_{run} gnd_b_{run} 0 arl_core",
            f"xwiring_{run} match_in_a_{run} match_in_b_{run} match_out_a_{run} match_out_b_{run}",
            f"+ base_a_{run} base_b_{run} col_a_{run} col_b_{run} gnd_a_{run} gnd_b_{run} 0",
            f"+ shunt_a_{run} shunt_b_{run} decap_a_{run} decap_b_{run} arl_parasitics",
        ]
        # Lines 3 and 4 take the antiphase in the odd mode, so each joined
        # pair (1 with 3, 2 with 4) sees its shared node as a virtual ground.
        for bank in ("in", "out"):
            for name in STRIPS:
                line = int(name[-1])
                shift = phase if line in (3, 4) else 0
                body.append(f"v{run}_{bank}{name[1:]} {run}_{bank}{name[1:]} 0 dc 0 ac 1 {shift}")
    currents = " ".join(f"i({source})" for source in bank_sources())
    commands = [f"ac lin {sweep(frequencies)}", f"wrdata {data} {currents}"]
    return frame("switch banks of arl_core, strip impedances with the gates high and low", includes, body, commands)


# TRANSISTOR DRIVER
def transistor_driver(header, netlist, code, frequencies, data):
    cells = kit() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    includes = [header, cells, netlist, DRIVER_FIXTURE]
    body = [
        "* PORTS",
        "vin rf_in 0 dc 0 ac 1 portnum 1 z0 50",
        "vout rf_out 0 dc 0 ac 1 portnum 2 z0 50",
    ]
    commands = [
        *gate_check(code),
        f"sp lin {sweep(frequencies)}",
        f"wrdata {data} S_1_1 S_2_1 S_1_2 S_2_2",
    ]
    return frame(f"arl_driver on transistors, code {code}", includes, body, commands)


# MODEL DRIVER
def model_bank(name, switches, code):
    lines = [f".subckt {name} {' '.join(STRIPS)} vss"]
    for switch in sorted(switches, key=lambda fit: -fit.bit):
        on = code[2 - switch.bit] == "0"
        lines += [f"* BIT {switch.bit}, {'ON' if on else 'OFF'}", *switch.lines(on)]
    return lines + [f".ends {name}"]


def model_circuit(header, netlist, cell, switches, code):
    includes = [header, netlist, ROOT / "spice/arl_hybrid.spice"]
    bank_in = [fit for fit in switches if fit.bank == "in"]
    bank_out = [fit for fit in switches if fit.bank == "out"]
    body = [
        "* FITTED CELL AND SWITCHES",
        cell.card("cell_fit"),
        *model_bank("bank_in_fit", bank_in, code),
        *model_bank("bank_out_fit", bank_out, code),
        "",
        "* INPUT HYBRID",
        "xhybrid_in rf_in thru_in cpl_in iso_in",
        "+ " + " ".join(f"sin{name[1:]}" for name in STRIPS) + " 0 arl_hybrid",
        "xterm_in iso_in 0 arl_term",
        "xbank_in " + " ".join(f"sin{name[1:]}" for name in STRIPS) + " 0 bank_in_fit",
        "",
        "* CELLS",
        "ncell_a thru_in load_a 0 cell_fit",
        "ncell_b cpl_in load_b 0 cell_fit",
        "",
        "* OUTPUT HYBRID",
        "xhybrid_out rf_out load_b load_a iso_out",
        "+ " + " ".join(f"sout{name[1:]}" for name in STRIPS) + " 0 arl_hybrid",
        "xterm_out iso_out 0 arl_term",
        "xbank_out " + " ".join(f"sout{name[1:]}" for name in STRIPS) + " 0 bank_out_fit",
    ]
    return includes, body


def model_sparams(header, netlist, cell, switches, code, frequencies, data):
    includes, body = model_circuit(header, netlist, cell, switches, code)
    body += ["", "* PORTS", "vin rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vout rf_out 0 dc 0 ac 1 portnum 2 z0 50"]
    commands = [f"sp lin {sweep(frequencies)}", f"wrdata {data} S_1_1 S_2_1 S_1_2 S_2_2"]
    return frame(f"arl_driver model, code {code}, S-parameters", includes, body, commands, model=True)


def model_transient(header, netlist, cell, switches, code, staircase, data):
    includes, body = model_circuit(header, netlist, cell, switches, code)
    body += ["", "* SOURCE AND LOAD", *staircase_source(staircase, "rf_in"), "rload rf_out 0 50"]
    commands = transient(staircase, data, ["rf_in_emf", "rf_out"])
    return frame(f"arl_driver model, code {code}, power sweep", includes, body, commands, model=True)
