import re
from pathlib import Path

import pytest

from arl import returns

ROOT = Path(__file__).resolve().parents[1]
PH = 1e-12


# PAIR OF BARS
# Two TopMetal2 bars 100 um long, 10 um apart, on one height. Grover's pair:
#   M = mu0/2pi * l * (ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l)
#     = 2e-7 * 100e-6 * (ln(10 + 10.04988) - 1.004988 + 0.1)
#     = 2e-11 * (2.998217 - 0.904988) = 41.86 pH
def test_pair_of_bars_against_hand_figure():
    out = returns.bar([(0.0, 0.0), (100.0, 0.0)], 6.0, "metal7")[0]
    same = returns.bar([(0.0, 10.0), (100.0, 10.0)], 6.0, "metal7")[0]
    back = returns.bar([(100.0, 10.0), (0.0, 10.0)], 6.0, "metal7")[0]
    assert returns.coupling(out, same) == pytest.approx(41.86 * PH, abs=0.01 * PH)
    assert returns.coupling(out, back) == pytest.approx(-41.86 * PH, abs=0.01 * PH)
    across = returns.bar([(50.0, -50.0), (50.0, 50.0)], 6.0, "metal7")[0]
    assert returns.coupling(out, across) == 0.0


# The same pair with the second bar on Metal5 right under the first: the
# distance is the ITF height step, 17.11 - 7.23 = 9.88 um, so
#   M = 2e-11 * (ln(10.1215 + 10.1708) - 1.004869 + 0.0988) = 42.08 pH
def test_bars_on_two_layers_are_apart_by_their_heights():
    top = returns.bar([(0.0, 0.0), (100.0, 0.0)], 6.0, "metal7")[0]
    under = returns.bar([(0.0, 0.0), (100.0, 0.0)], 6.0, "metal5")[0]
    assert returns.coupling(top, under) == pytest.approx(42.08 * PH, abs=0.01 * PH)


# SMALL TREE
# A TopMetal2 trunk 20 um long and 4 um wide feeds two arms 10 um long and
# 2 um wide, one to each side.
#   trunk  L = 2e-7 * 20e-6 * (ln(40/7) + 0.5 + 2/9 * 7/20) = 9.283 pH
#   arm    L = 2e-7 * 10e-6 * (ln(20/5) + 0.5 + 2/9 * 5/10) = 3.995 pH
#   arms   end to end, currents opposed, at Grover's self distance
#          d = 0.2235 * (2 + 3) = 1.1175 um; with T(x) = x asinh(x/d) - sqrt(x^2 + d^2)
#          M = -1e-7 * (T(20) - 2 T(10) + T(0)) = -1e-7 * (51.540 - 37.630 - 1.118) um = -1.279 pH
#   port   L = L_trunk + (L_arm + M) / 2 = 9.283 + (3.995 - 1.279) / 2 = 10.641 pH
#   port   R = 0.011 * 20/4 + 2 * (0.011 * 10/2) / 4 = 0.055 + 0.0275 = 0.0825 ohm
def small_tree():
    trunk = returns.bar([(0.0, 30.0), (0.0, 10.0)], 4.0, "metal7")
    left = returns.bar([(0.0, 10.0), (-10.0, 10.0)], 2.0, "metal7")
    right = returns.bar([(0.0, 10.0), (10.0, 10.0)], 2.0, "metal7")
    return [trunk + left, trunk + right]


def test_small_tree_against_hand_figures():
    paths = small_tree()
    assert returns.net_inductance(paths, paths) == pytest.approx(10.641 * PH, abs=0.002 * PH)
    assert returns.port_resistance(paths) == pytest.approx(0.0825, rel=1e-6)
    shares = [sum(returns.path_coupling(p, q) for q in paths) / 2 for p in paths]
    assert shares == pytest.approx([10.641 * PH] * 2, abs=0.002 * PH)
    assert returns.path_resistance(paths[0]) == pytest.approx(0.055 + 0.055, rel=1e-6)


def test_mutual_is_symmetric():
    nets = {name: paths for name, _, _, paths in returns.nets()}
    assert returns.net_inductance(nets["in_a"], nets["gnd_b"]) == pytest.approx(
        returns.net_inductance(nets["gnd_b"], nets["in_a"]), rel=1e-12)


def test_every_tree_reaches_all_fingers():
    for name, kind, cell, paths in returns.nets():
        if kind in ("shield", "shunt", "decap"):
            continue
        assert len(paths) == 8
        if kind != "return":
            ends = sorted(round(path[-1].x2, 3) for path in paths)
            assert len(set(ends)) == 8


# WRITTEN FILES
def test_netlist_holds_the_computed_figures():
    text = (ROOT / "spice/arl_parasitics.spice").read_text()
    assert text.splitlines()[0] == (".subckt arl_parasitics in_a in_b out_a out_b "
                                    "pin_in_a pin_in_b pin_out_a pin_out_b gnd_a gnd_b vss")
    assert text.splitlines()[1] == "+ shunt_a shunt_b decap_a decap_b"
    figures, mutual = returns.model()
    held_l = {name: float(value) * PH for name, value in re.findall(r"^l_(\w+) \S+ \S+ ([0-9.]+)p$", text, re.M)}
    held_r = {name: float(value) for name, value in re.findall(r"^r_(\w+) \S+ \S+ ([0-9.]+)$", text, re.M)}
    held_k = {(a, b): float(k) for a, b, k in re.findall(r"^k_\w+ l_(\w+) l_(\w+) (-?[0-9.]+)$", text, re.M)}
    assert set(held_l) == set(figures)
    for name, figure in figures.items():
        assert held_l[name] == pytest.approx(figure["l"], abs=0.001 * PH)
        assert held_r[name] == pytest.approx(figure["r"], abs=1e-4)
    for pair, m in mutual.items():
        if abs(m) > returns.MUTUAL_NETLISTED:
            k = m / (figures[pair[0]]["l"] * figures[pair[1]]["l"]) ** 0.5
            assert held_k[pair] == pytest.approx(k, abs=1e-5)
        else:
            assert pair not in held_k


def test_drawing_is_generated_from_the_model_geometry():
    assert (ROOT / "layout/arl_floorplan.tcl").read_text() == returns.floorplan_tcl()


MATCHING_TEXT = """.subckt arl_match_in a b vss
xc1 a vss cap_cmim w=8u l=8u
xl1 a b ind_q15 l=170p
.ends arl_match_in
.subckt arl_match_out c d vdd vss decap
xl1 c feed ind_q15 l=0.175n
xc1 c d cap_cmim w=14u l=14u
.ends arl_match_out
"""


def test_budget_reads_the_matching_inductors():
    found = returns.matching_inductors(MATCHING_TEXT)
    assert found["base"] == pytest.approx(170e-12)
    assert found["collector"] == pytest.approx(175e-12)


def test_budget_reads_an_inductor_with_a_line_comment():
    text = MATCHING_TEXT.replace("xl1 a b ind_q15 l=170p\n", "xl1 a b ind_q15 l=142p          ; to the cell\n")
    assert returns.matching_inductors(text)["base"] == pytest.approx(142e-12)


@pytest.mark.parametrize("text, message", [
    (MATCHING_TEXT.replace("xl1 a b ind_q15 l=170p\n", ""), "0 ind_q15"),
    (MATCHING_TEXT.replace(".subckt arl_match_out", ".subckt arl_other"), "no subcircuit arl_match_out"),
])
def test_matching_without_its_inductor_fails(text, message):
    with pytest.raises(ValueError, match=message):
        returns.matching_inductors(text)
