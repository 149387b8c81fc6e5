import os
import subprocess
import sys
from pathlib import Path

import pytest

from arl import wiring

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """* extracted
.subckt arl_core in_a in_b out_a out_b vss
X0 xcell_a_base xcell_a_b1 vss rppd l=0.5u w=2.65u
Cw0 xcell_a_base vss 60f
Cw1 xcell_a_base gnd_a 2.5e-14
Cw2 out_a xcell_a_b1 0.4f
Cw3 in_a out_a 0.2f
Cw4 xcell_b_base vss 8.4e-14
Cw5 out_a xcell_b_b3 0.1f
Cw6 in_a in_b 0.05f
Cw7 out_b vss 40f
Cw8 xcell_a_base vss 0.5f
.ends arl_core
"""


def with_all_nets(text):
    lines = "".join(f"Cz{c}{n} xcell_{c}_b{n} dummy 0\n" for c in "ab" for n in range(1, 9))
    return text.replace(".ends", lines + ".ends")


def test_known_answer():
    result = wiring.figures(with_all_nets(NETLIST))
    assert result["base_wiring_a_ff"] == pytest.approx(85.5)
    assert result["base_wiring_b_ff"] == pytest.approx(84.0)
    assert result["base_wiring_difference_ff"] == pytest.approx(1.5)
    assert result["base_collector_a_ff"] == pytest.approx(0.6)
    assert result["collector_a_base_b_ff"] == pytest.approx(0.1)
    assert result["base_base_ff"] == pytest.approx(0.05)
    assert result["collector_wiring_b_ff"] == pytest.approx(40.0)


def test_missing_net_fails():
    with pytest.raises(wiring.WiringError, match="no net"):
        wiring.figures(NETLIST.replace("xcell_b_base", "xcell_b_other"))


def test_garbled_capacitor_fails():
    with pytest.raises(wiring.WiringError):
        wiring.figures(with_all_nets(NETLIST).replace("0.4f", "four"))


def test_missing_netlist_exits_non_zero(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "python")
    result = subprocess.run([sys.executable, "-m", "arl.wiring", str(tmp_path / "none.spice")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "base_wiring" not in result.stdout
