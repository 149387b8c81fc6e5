import re
from pathlib import Path

import pytest

from arl import coupler, returns

ROOT = Path(__file__).resolve().parents[1]


def test_one_bar_is_its_own_self_inductance():
    strap = returns.bar("x", 0.0, 0.0, 100.0, 6.0, 3.0)
    assert returns.return_inductance([[strap]], [[strap]]) == pytest.approx(
        coupler.bar_self(100e-6, 6e-6, 3e-6), rel=1e-12)


def test_opposite_currents_couple_negatively():
    out = returns.bar("x", 0.0, 0.0, 100.0, 6.0, 3.0)
    back = returns.bar("x", 8.0, 100.0, 0.0, 6.0, 3.0)
    same = returns.bar("x", 8.0, 0.0, 100.0, 6.0, 3.0)
    assert returns.coupling(out, back) == pytest.approx(-coupler.bar_mutual(100e-6, 8e-6), rel=1e-9)
    assert returns.coupling(out, same) == pytest.approx(coupler.bar_mutual(100e-6, 8e-6), rel=1e-9)
    assert returns.coupling(out, returns.bar("y", 0.0, 0.0, 100.0, 6.0, 3.0)) == 0.0


def test_mutual_is_symmetric_and_paths_are_complete():
    paths_a, paths_b = returns.cell_paths("a"), returns.cell_paths("b")
    assert len(paths_a) == len(paths_b) == 8
    for path in paths_a + paths_b:
        last = path[-1]
        assert last[0] == "x" and last[3] == returns.PIN_X
    assert returns.return_inductance(paths_a, paths_b) == pytest.approx(
        returns.return_inductance(paths_b, paths_a), rel=1e-12)


def test_return_model_holds_the_drawn_figures():
    text = (ROOT / "spice/arl_return.spice").read_text()
    held = {name: float(value) * 1e-12 for name, value in re.findall(r"\.param (l_\w+) = ([0-9.]+)p", text)}
    paths_a, paths_b = returns.cell_paths("a"), returns.cell_paths("b")
    assert held["l_a"] == pytest.approx(returns.return_inductance(paths_a, paths_a), abs=0.01e-12)
    assert held["l_b"] == pytest.approx(returns.return_inductance(paths_b, paths_b), abs=0.01e-12)
    assert held["l_mutual"] == pytest.approx(returns.return_inductance(paths_a, paths_b), abs=0.01e-12)
