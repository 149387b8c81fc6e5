from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arl import sparams
from arl.model import decks
from arl.model.fit import (
    FitError, Staircase, fit_cell, fit_cubic, fit_ports, fit_switch, compression_point, power_dbm, read_complex,
    read_table,
)

ROOT = decks.ROOT
CODES = [f"{value:03b}" for value in range(8)]
NOMINAL = {"001": 28.5e9, "101": 32.5e9}
STEP = 0.5e9                                               # one fine step of the code
CUBIC_POWERS = [-30, -20, -16, -13, -10, -8, -6, -4, -2]   # dBm available at the cell
DRIVER_POWERS = list(range(-24, 9))                        # dBm available at rf_in


class SimulationError(Exception):
    pass


def centre(code):
    """Centre of a code: 28.0 or 32.0 GHz for fine step 0, then one step per LSB."""
    base = 32.0e9 if code[0] == "1" else 28.0e9
    return base + STEP * int(code[1:], 2)


def grid(frequencies):
    """A linear sweep on the fine-step grid that holds every frequency as a point."""
    low, high = min(frequencies), max(frequencies)
    points = int(round((high - low) / STEP)) + 1
    return (low, high if points > 1 else low, points)


def pick(sweep, values, frequency):
    start, stop, points = sweep
    axis = np.linspace(start, stop, points)
    index = int(np.argmin(np.abs(axis - frequency)))
    if abs(axis[index] - frequency) > 1e3:
        raise FitError(f"{frequency / 1e9:g} GHz is not a point of the sweep")
    return values[index]


# NGSPICE
def run_deck(text, folder, name):
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(text)
    try:
        sparams.run(deck, log)
    except RuntimeError as error:
        raise SimulationError(str(error)) from error
    return log.read_text()


@dataclass
class Setup:
    header: Path
    netlist: Path
    folder: Path


# CELL FITS
def cell_fits(setup, codes):
    """gm, Rin and Rout from S-parameters, and g3 from a power sweep, each at the code's centre."""
    sweep = grid([centre(code) for code in codes])
    data = setup.folder / "cell_sp.txt"
    run_deck(decks.cell_sparams(setup.header, setup.netlist, sweep, data), setup.folder, "cell_sp")
    _, s = read_complex(data, 4, rows=sweep[2])

    fits, sweeps = {}, {}
    for code in codes:
        frequency = centre(code)
        staircase = Staircase(frequency, CUBIC_POWERS)
        wave = setup.folder / f"cell_tran_{code}.txt"
        run_deck(decks.cell_transient(setup.header, setup.netlist, staircase, wave), setup.folder,
                 f"cell_tran_{code}")
        table = read_table(wave, 3)
        source, output = staircase.amplitudes(table[:, 0], table[:, 1], table[:, 2])
        row = pick(sweep, s, frequency)
        rin, _, _ = fit_ports(*row)
        fits[code] = fit_cell(frequency, *row, ratio=fit_cubic(source, output, rin))
        sweeps[code] = (power_dbm(source / 2.0), power_dbm(output))
    return fits, sweeps


# SWITCH FITS
def switch_fits(setup, codes):
    sweep = grid([centre(code) for code in codes])
    data = setup.folder / "bank_ac.txt"
    run_deck(decks.bank_ac(setup.header, setup.netlist, sweep, data), setup.folder, "bank_ac")
    sources = decks.bank_sources()
    _, currents = read_complex(data, len(sources), rows=sweep[2])
    # A source's current flows into its positive node, so the strip takes -i.
    column = {name: index for index, name in enumerate(sources)}
    fits = {}
    for code in codes:
        frequency = centre(code)
        row = pick(sweep, currents, frequency)
        fits[code] = []
        for bank in ("in", "out"):
            for bit in (2, 1, 0):
                impedance = {}
                for run, (_, phase) in decks.BANK_RUNS.items():
                    for line in (1, 2, 3, 4):
                        voltage = -1.0 if phase and line in (3, 4) else 1.0
                        current = -row[column[f"v{run}_{bank}{bit}_{line}"]]
                        impedance.setdefault(run, []).append(voltage / current)
                impedance = {run: np.mean(values) for run, values in impedance.items()}
                fits[code].append(
                    fit_switch(bank, bit, frequency, impedance["on_odd"], impedance["on_even"],
                               impedance["off_odd"], impedance["off_even"])
                )
    return fits


# DRIVERS
def transistor_gain(setup, code, sweep):
    data = setup.folder / f"transistor_{code}.txt"
    log = run_deck(decks.transistor_driver(setup.header, setup.netlist, code, sweep, data), setup.folder,
                   f"transistor_{code}")
    if f"gate_{code} levels" not in log:
        raise SimulationError(f"transistor_{code}.log holds no gate levels")
    frequencies, s = read_complex(data, 4, rows=sweep[2])
    return frequencies, s


def model_gain(setup, code, cell, switches, sweep):
    data = setup.folder / f"model_{code}.txt"
    run_deck(decks.model_sparams(setup.header, setup.netlist, cell, switches, code, sweep, data), setup.folder,
             f"model_{code}")
    return read_complex(data, 4, rows=sweep[2])


def model_compression(setup, code, cell, switches, frequency, powers=DRIVER_POWERS):
    staircase = Staircase(frequency, powers, points=128)
    data = setup.folder / f"model_tran_{code}.txt"
    run_deck(decks.model_transient(setup.header, setup.netlist, cell, switches, code, staircase, data),
             setup.folder, f"model_tran_{code}")
    table = read_table(data, 3)
    source, output = staircase.amplitudes(table[:, 0], table[:, 1], table[:, 2])
    pin = power_dbm(source / 2.0)
    pout = power_dbm(output)
    return pin, pout, pout - pin, compression_point(pin, pout - pin)


def db(value):
    return 20.0 * np.log10(np.abs(value))


# RUNS OUTSIDE SIGNOFF
LIMITS = ROOT / "signoff" / "arlbalanced.limits.toml"
EXTRACTED = ROOT / "build" / "extracted" / "arl_core.spice"
TERMINATION = ROOT / "build" / "xschem" / "arl_term.spice"


def corners(limits=LIMITS):
    import tomllib

    with open(limits, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle).get("corner", [])}


def header_lines(corner):
    models = decks.kit() / "libs.tech" / "ngspice" / "models"
    process = corner["process"]
    sections = [
        ("cornerMOSlv.lib", f"mos_{process}"),
        ("cornerMOShv.lib", f"mos_{process}"),
        ("cornerRES.lib", f"res_{corner.get('res', 'typ')}"),
        ("cornerCAP.lib", f"cap_{corner.get('cap', 'typ')}"),
        ("cornerHBT.lib", f"hbt_{corner.get('hbt', 'typ')}"),
        ("cornerDIO.lib", f"dio_{process}"),
    ]
    return [
        f"* {corner['name']}",
        *(f".lib {models / name} {section}" for name, section in sections),
        f".include {models / 'sg13g2_bondpad.lib'}",
        ".option seed=1 reltol=1e-4",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
        f".include {ROOT / 'spice/ind_q15.spice'}",
    ]


def direct_setup(name, folder):
    """The header and netlist that signoff would give the model bench, from the extracted core."""
    table = corners()
    if name not in table:
        raise decks.SetupError(f"unknown corner {name!r}, the corners are: {', '.join(table)}")
    for path in (EXTRACTED, TERMINATION, decks.MODEL_OSDI, ROOT / "build/coupler/arl_coupler.spice"):
        if not path.is_file():
            raise decks.SetupError(f"missing {path.relative_to(ROOT)}; run make extract netlists model coupler")
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines(table[name])) + "\n")
    netlist = folder / "cells.spice"
    netlist.write_text(EXTRACTED.read_text() + "\n" + TERMINATION.read_text())
    return Setup(header, netlist, folder)
