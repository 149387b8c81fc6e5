import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from arl.model import fit
from arl.model.fit import FitError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Synthetic cell of tests/cases/model_cell_sp.txt
GM, RIN, ROUT = 0.2, 35.0, 45.0
G3 = 1.2


def close(value, expected, share=0.02):
    return abs(value - expected) <= share * abs(expected)


def synthetic_sweep(gm=GM, g3=G3, rin=RIN, rout=ROUT, frequency=32.5e9):
    """Source and load waveforms of an ideal cubic cell, on a slightly uneven time grid."""
    staircase = fit.Staircase(frequency, [-30, -20, -16, -13, -10, -8, -6, -4, -2])
    count = int(round(staircase.stop / staircase.step)) + 1
    time = np.linspace(0.0, staircase.stop, count)
    jitter = 0.2 * staircase.step * np.sin(np.arange(count) * 0.7)
    jitter[0] = jitter[-1] = 0.0
    time = time + jitter
    source = np.interp(time, *staircase.envelope()) * np.sin(2 * np.pi * frequency * time)
    port = source * rin / (rin + fit.Z0)
    output = -(gm * port - g3 * port**3) * rout * fit.Z0 / (rout + fit.Z0)
    return staircase, time, source, output


# CELL FIT
def test_synthetic_cell_is_recovered():
    _, s = fit.read_complex(CASES / "model_cell_sp.txt", 4, rows=3)
    staircase, time, source, output = synthetic_sweep()
    emf, out = staircase.amplitudes(time, source, output)
    rin, rout, gm = fit.fit_ports(*s[2])
    ratio = fit.fit_cubic(emf, out, rin)
    cell = fit.fit_cell(32.5e9, *s[2], ratio=ratio)
    assert close(cell.gm, GM) and close(cell.rin, RIN) and close(cell.rout, ROUT)
    assert close(cell.g3, G3)


def test_cubic_scales_with_the_drive():
    staircase, time, source, output = synthetic_sweep(g3=2 * G3)
    emf, out = staircase.amplitudes(time, source, output)
    assert close(fit.fit_cubic(emf, out, RIN) * GM, 2 * G3)


def test_swapped_ports_fail():
    _, s = fit.read_complex(CASES / "model_cell_sp.txt", 4, rows=3)
    s11, s21, s12, s22 = s[0]
    with pytest.raises(FitError, match="swapped"):
        fit.fit_ports(s22, s12, s21, s11)


def test_swapped_sweep_fails():
    staircase, time, source, output = synthetic_sweep()
    emf, out = staircase.amplitudes(time, source, output)
    with pytest.raises(FitError):
        fit.fit_cubic(np.abs(out), np.abs(emf), RIN)


def test_sweep_without_compression_fails():
    staircase, time, source, output = synthetic_sweep(g3=0.0)
    emf, out = staircase.amplitudes(time, source, output)
    with pytest.raises(FitError, match="not determined"):
        fit.fit_cubic(emf, out, RIN)


# SIMULATION OUTPUT
def test_missing_output_fails(tmp_path):
    with pytest.raises(FitError, match="wrote no"):
        fit.read_complex(tmp_path / "cell_sp.txt", 4)


@pytest.mark.parametrize("name", ["model_cell_sp_garbled.txt", "model_cell_sp_short.txt"])
def test_garbled_output_fails(name):
    with pytest.raises(FitError):
        fit.read_complex(CASES / name, 4, rows=3)


def test_empty_and_nan_output_fail(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text(" frequency S_1_1 S_1_1\n")
    with pytest.raises(FitError, match="no data"):
        fit.read_complex(empty, 1)
    nan = tmp_path / "nan.txt"
    nan.write_text(" frequency S_1_1 S_1_1\n 1e9 nan 0\n")
    with pytest.raises(FitError, match="not finite"):
        fit.read_complex(nan, 1)


# SWITCHES
def test_synthetic_switch_is_recovered():
    omega = 2 * np.pi * 30e9
    ron, coff, roff, node_on, node_off = 26.0, 24e-15, 50e3, 38e-15, 57e-15
    odd_on = complex(ron)
    even_on = odd_on + 2 / (1j * omega * node_on)
    odd_off = 1 / (1j * omega * coff + 1 / roff)
    even_off = odd_off + 2 / (1j * omega * node_off)
    switch = fit.fit_switch("in", 2, 30e9, odd_on, even_on, odd_off, even_off)
    assert close(switch.ron, ron) and close(switch.coff, coff) and close(switch.roff, roff)
    assert close(switch.cnode_on, node_on) and close(switch.cnode_off, node_off)
    with pytest.raises(FitError, match="gates swapped"):
        fit.fit_switch("in", 2, 30e9, odd_off, even_off, odd_on, even_on)


# FIGURES
def test_worst_error_in_both_orders():
    assert fit.worst_error([(9.0, 9.5), (9.2, 9.3)]) == pytest.approx(0.5)
    assert fit.worst_error([(9.2, 9.3), (9.0, 9.5)]) == pytest.approx(0.5)
    assert fit.worst_error([(9.8, 9.3), (9.2, 9.3)]) == pytest.approx(0.5)


def test_compression_point_known_answer():
    pin = np.arange(-20.0, 11.0)
    gain = 10.0 - 10.0 ** ((pin - 0.0) / 10.0)   # 1 dB down at 0 dBm in
    assert fit.compression_point(pin, gain) == pytest.approx(9.0, abs=0.05)
    with pytest.raises(FitError, match="less than 1 dB"):
        fit.compression_point(pin[:15], gain[:15])


# VERILOG-A MODEL
def test_compiled_model_follows_its_equations(tmp_path):
    osdi = tmp_path / "arl_cell.osdi"
    subprocess.run(["openvaf", str(ROOT / "model/arl_cell.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    gm, g3 = 0.2, 1.2
    deck = tmp_path / "dc.sp"
    deck.write_text("\n".join([
        "arl_cell transfer",
        f".model cell arl_cell gm={gm} g3={g3} rin=50 rout=50",
        "vin in 0 dc 0",
        "vout out 0 dc 0",
        "ncell in out 0 cell",
        ".control",
        f"pre_osdi {osdi}",
        "dc vin -0.5 0.5 0.05",
        "set wr_singlescale",
        f"wrdata {tmp_path / 'dc.txt'} i(vout) i(vin)",
        ".endc",
        ".end",
    ]))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, cwd=tmp_path)
    table = np.loadtxt(tmp_path / "dc.txt")
    # Each source's current runs into its positive node, so both read negative.
    voltage, output, source = table[:, 0], -table[:, 1], table[:, 2]
    assert np.allclose(output, fit.model_current(voltage, gm, g3), atol=1e-6)
    assert np.allclose(-source, voltage / 50.0, atol=1e-6)
    peak = np.sqrt(gm / (3 * g3))
    assert np.all(np.abs(output[np.abs(voltage) > peak]) == pytest.approx(2 / 3 * gm * peak))
