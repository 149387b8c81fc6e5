from pathlib import Path

import pytest

from arl import bias_loop
from arl.sparams import InputError

CASES = Path(__file__).parent / "cases"
NETLIST = """.subckt arl_bias iref bias_a bias_b vdd vss
XQ1 iref base emit vss npn13G2 Nx=1
XM1 gate iref vdd vdd sg13_lv_pmos w=2u l=2u ng=1 m=1
XM3 gate gate vss vss sg13_lv_nmos w=0.15u l=8u ng=1 m=1
.ends
"""


# LOOP BREAK
def test_only_the_sense_gate_moves():
    lines = bias_loop.open_bias(NETLIST).splitlines()
    assert lines[0] == ".subckt arl_bias_open sense iref bias_a bias_b vdd vss"
    assert lines[1] == "XQ1 iref base emit vss npn13G2 Nx=1"
    assert lines[2].split()[:5] == ["XM1", "gate", "sense", "vdd", "vdd"]
    assert lines[3].startswith("XM3 gate gate")


def test_a_sense_gate_off_iref_is_refused():
    with pytest.raises(InputError, match="not on iref"):
        bias_loop.open_bias((CASES / "bias_sense_moved.spice").read_text())


def test_a_missing_sense_device_is_refused():
    with pytest.raises(InputError, match="no XM1"):
        bias_loop.open_bias(NETLIST.replace("XM1", "XM9"))


# REPORT
def test_report_gives_margin_and_marks_no_crossover():
    rows = [
        ("typical", {"dc_db": 33.4, "v_iref": 0.716, "crossover": 8.08e6, "phase": -113.0}),
        ("slow_cold", {"dc_db": -2.0, "v_iref": 0.715}),
    ]
    text = bias_loop.report(rows)
    assert "| typical | 33.4 | 8.08 | 67 | 0.716 |" in text
    assert "| slow_cold | -2.0 | none | no crossover | 0.715 |" in text
