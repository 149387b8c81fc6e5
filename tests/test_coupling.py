import io
import os
import subprocess
import sys
from pathlib import Path

import pytest

from arl import coupling, returns

ROOT = Path(__file__).resolve().parents[1]
PH = 1e-12

# l_in_a 10 pH and l_gnd_b 40 pH with k = 0.05: M = 0.05 * sqrt(10 * 40) pH = 1 pH.
# l_out_b 10 pH with k = -0.05 to l_in_a: M = -0.5 pH.
MODEL = """* small wiring model
.subckt arl_parasitics in_a in_b out_a out_b pin_in_a pin_in_b pin_out_a pin_out_b gnd_a gnd_b vss
+ shunt_a shunt_b
l_in_a in_a m_in_a 10p
r_in_a m_in_a pin_in_a 0.5
l_gnd_b gnd_b m_gnd_b 40p
r_gnd_b m_gnd_b vss 0.1
l_out_b out_b m_out_b 10.000p
r_out_b m_out_b pin_out_b 0.5
k_in_a_gnd_b l_in_a l_gnd_b 0.05
k_in_a_out_b l_in_a l_out_b -0.05
.ends arl_parasitics
"""


def model():
    return coupling.parse_model(MODEL)


# KNOWN ANSWER
# I_in_a = 0.5, I_gnd_b = 1.5j, I_out_b = 0:
#   in_a sees abs(1 pH * 1.5j) / 0.5 = 3 pH
#   gnd_b sees abs(1 pH * 0.5) / 1.5 = 1/3 pH
def test_known_answer():
    inductance, mutual = model()
    assert mutual[("in_a", "gnd_b")] == pytest.approx(1 * PH, rel=1e-9)
    assert mutual[("gnd_b", "in_a")] == pytest.approx(1 * PH, rel=1e-9)
    currents = {"in_a": 0.5, "gnd_b": 1.5j, "out_b": 0.0}
    assert coupling.induced_ph("in_a", inductance, mutual, currents) == pytest.approx(3.0, rel=1e-9)
    assert coupling.induced_ph("gnd_b", inductance, mutual, currents) == pytest.approx(1 / 3, rel=1e-9)


# Each pair is counted once, and M takes the square root of the product of
# the two self inductances, not their sum or mean: a factor of 2 either way fails.
def test_no_factor_of_two():
    inductance, mutual = model()
    currents = {"in_a": 1.0, "gnd_b": 1.0, "out_b": 0.0}
    assert coupling.induced_ph("in_a", inductance, mutual, currents) == pytest.approx(1.0, rel=1e-9)
    assert coupling.induced_ph("gnd_b", inductance, mutual, currents) == pytest.approx(1.0, rel=1e-9)
    doubled = {"in_a": 1.0, "gnd_b": 2.0, "out_b": 0.0}
    assert coupling.induced_ph("in_a", inductance, mutual, doubled) == pytest.approx(2.0, rel=1e-9)


# M to gnd_b is +1 pH and to out_b -0.5 pH. With both aggressors at 1 A
# the right sum is 0.5 pH; a sign lost on either the K or a current gives 1.5.
def test_sign_of_mutual_and_current():
    inductance, mutual = model()
    currents = {"in_a": 1.0, "gnd_b": 1.0, "out_b": 1.0}
    assert coupling.induced_ph("in_a", inductance, mutual, currents) == pytest.approx(0.5, rel=1e-9)
    reversed_current = {"in_a": 1.0, "gnd_b": 1.0, "out_b": -1.0}
    assert coupling.induced_ph("in_a", inductance, mutual, reversed_current) == pytest.approx(1.5, rel=1e-9)


def test_netlisted_signs_follow_the_model():
    inductance, mutual = coupling.parse_model((ROOT / "spice/arl_parasitics.spice").read_text())
    figures, partial = returns.model()
    for (first, second), m in partial.items():
        if abs(m) > returns.MUTUAL_NETLISTED:
            assert mutual[(first, second)] == pytest.approx(m, abs=0.002 * PH)
    for name, figure in figures.items():
        assert inductance[name] == pytest.approx(figure["l"], abs=0.001 * PH)


def test_read_currents_keeps_sign_and_phase(tmp_path):
    path = tmp_path / "currents.txt"
    names = " ".join(f"{coupling.vector(b)} {coupling.vector(b)}" for b in ("in_a", "gnd_b"))
    path.write_text(f"frequency {names}\n27e9 -1.0 0.5 0.25 -2.0\n30e9 3.0 0.0 0.0 1.0\n")
    runs = coupling.read_currents(path, ["in_a", "gnd_b"], (27e9, 30e9))
    assert runs[27e9] == {"in_a": complex(-1.0, 0.5), "gnd_b": complex(0.25, -2.0)}
    assert runs[30e9]["gnd_b"] == 1j


# WORST BRANCH
@pytest.mark.parametrize("values", [{"in_a": 0.4, "gnd_a": 0.9}, {"gnd_a": 0.9, "in_a": 0.4}])
def test_worst_in_either_order(values):
    assert coupling.worst(values) == ("gnd_a", 0.9)


def full_model():
    lines = [".subckt arl_parasitics in_a in_b out_a out_b pin_in_a pin_in_b pin_out_a pin_out_b gnd_a gnd_b vss"]
    for cell in "ab":
        for kind in ("in", "out", "gnd"):
            lines.append(f"l_{kind}_{cell} {kind}_{cell} m_{kind}_{cell} 10p")
    lines.append("k_gnd_a_gnd_b l_gnd_a l_gnd_b 0.1")
    lines.append(".ends arl_parasitics")
    return coupling.parse_model("\n".join(lines))


@pytest.mark.parametrize("order", [(1.0, 2.0, 4.0), (4.0, 2.0, 1.0)])
def test_report_takes_the_worst_frequency_of_each_range(order):
    inductance, mutual = full_model()
    runs = {}
    for code, points in coupling.POINTS.items():
        runs[code] = {}
        for frequency, ratio in zip(points, order):
            currents = {name: 1.0 for name in inductance}
            currents["gnd_b"] = ratio
            runs[code][frequency] = currents
    results = coupling.report(inductance, mutual, runs, out=io.StringIO())
    # gnd_a sees 1 pH * I_gnd_b / 1 and gnd_b sees 1 pH / I_gnd_b: the worst is 4 pH.
    assert results["coupling_low_ph"] == pytest.approx(4.0, rel=1e-9)
    assert results["coupling_high_ph"] == pytest.approx(4.0, rel=1e-9)
    assert results["coupling_gnd_b_low_ph"] == pytest.approx(1.0, rel=1e-9)


# MISSING OR GARBLED INPUT
def test_missing_current_fails():
    inductance, mutual = model()
    with pytest.raises(coupling.CouplingError, match="no current for l_out_b"):
        coupling.induced_ph("in_a", inductance, mutual, {"in_a": 1.0, "gnd_b": 1.0})


def test_own_current_of_zero_fails():
    inductance, mutual = model()
    with pytest.raises(coupling.CouplingError, match="carries no current"):
        coupling.induced_ph("out_b", inductance, mutual, {"in_a": 1.0, "gnd_b": 1.0, "out_b": 0.0})


@pytest.mark.parametrize("line", ["c_stray in_a 0 1f", "l_in_b in_b m 5q", "k_x l_in_a l_nowhere 0.1"])
def test_unparsed_model_line_fails(line):
    text = MODEL.replace(".ends", line + "\n.ends")
    with pytest.raises(coupling.CouplingError):
        coupling.parse_model(text)


def test_model_without_a_victim_branch_fails():
    inductance, _ = model()
    with pytest.raises(coupling.CouplingError, match="no branch"):
        coupling.victims(inductance)


@pytest.mark.parametrize("text", [
    "",
    "frequency i(l.xdut.xwiring.l_in_a) i(l.xdut.xwiring.l_in_a)\n27e9 1.0 0.0\n",
    "frequency i(l.xdut.xwiring.l_in_a) i(l.xdut.xwiring.l_in_a) i(l.xdut.xwiring.l_gnd_b) "
    "i(l.xdut.xwiring.l_gnd_b)\n27e9 1.0 nope 1.0 0.0\n",
])
def test_garbled_currents_fail(tmp_path, text):
    path = tmp_path / "currents.txt"
    path.write_text(text)
    with pytest.raises(coupling.CouplingError):
        coupling.read_currents(path, ["in_a", "gnd_b"], (27e9,))


def test_bench_outside_signoff_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["PYTHONPATH"] = str(ROOT / "python")
    result = subprocess.run([sys.executable, "-m", "arl.coupling"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "coupling_low_ph" not in result.stdout
