import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from arl import sparams


def run(capsys, *argv):
    status = sparams.main([*argv, "--dry-run"])
    return status, capsys.readouterr()


# BAD INPUTS
@pytest.mark.parametrize(
    "argv, message",
    [
        (["--range", "mid", "--code", "001"], "RANGE must be low or high"),
        (["--range", "low", "--code", "01"], "exactly three binary digits"),
        (["--range", "low", "--code", "0011"], "exactly three binary digits"),
        (["--range", "low", "--code", "021"], "exactly three binary digits"),
        (["--range", "high", "--code", "001"], "a low code, but RANGE is high"),
        (["--range", "low", "--code", "101"], "a high code, but RANGE is low"),
        (["--corner", "nokit"], "unknown CORNER 'nokit', the corners are: typical, slow, slow_cold, fast"),
    ],
)
def test_bad_input_fails(capsys, tmp_path, argv, message):
    status, captured = run(capsys, *argv, "--out", str(tmp_path))
    assert status != 0
    assert message in captured.err
    assert not list(tmp_path.glob("*.sp"))


# GOOD INPUTS
def test_defaults_write_four_decks(capsys, tmp_path):
    status, captured = run(capsys, "--out", str(tmp_path))
    assert status == 0, captured.err
    decks = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert decks == ["cell_inputs.sp", "driver.sp", "hybrids.sp"]
    driver = (tmp_path / "driver.sp").read_text()
    assert "cornerMOSlv.lib mos_tt" in driver
    assert "cornerHBT.lib hbt_typ" in driver
    assert ".temp 27\n" in driver
    assert ".param vdd=1.2\n" in driver
    assert 'set code = "001"' in driver
    assert "benches/driver_fixture.spice" in driver


def test_slow_high_code_101(capsys, tmp_path):
    argv = ["--range", "high", "--code", "101", "--corner", "slow", "--out", str(tmp_path)]
    status, captured = run(capsys, *argv)
    assert status == 0, captured.err
    for name in ("driver", "hybrids", "cell_inputs"):
        deck = (tmp_path / f"{name}.sp").read_text()
        assert deck.splitlines()[0].startswith("arl_")
        for section in ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"):
            assert f" {section}\n" in deck
        assert ".temp 85\n" in deck
        assert ".param vdd=1.14\n" in deck
        assert "set num_threads=1" in deck
        assert "psp103.osdi" in deck

    driver = (tmp_path / "driver.sp").read_text()
    assert 'set code = "101"' in driver
    assert "benches/set_code.ctl" in driver and "benches/check_gates.ctl" in driver
    assert "xdut" not in driver.split(".control")[0], "the driver comes from the benches' fixture"

    hybrids = (tmp_path / "hybrids.sp").read_text()
    assert "benches/hybrid_fixture.spice" in hybrids
    assert 'set code = "101"' in hybrids
    assert "let gates[0] = v(xcore.xbank_in_g2_13)" in hybrids
    assert "vp8 o4 0 dc 0 ac 1 portnum=8 z0=50" in hybrids
    assert "S_8_8" in hybrids


def test_fast_corner_sections(capsys, tmp_path):
    status, _ = run(capsys, "--corner", "fast", "--out", str(tmp_path))
    assert status == 0
    deck = (tmp_path / "driver.sp").read_text()
    assert " mos_ff\n" in deck and " hbt_bcs\n" in deck and ".temp -40\n" in deck


def test_corner_defaults_to_typical_sections(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "hot"\nprocess = "tt"\nvdd = 1.2\ntemp = 125\n')
    corner = sparams.load_corner("hot", limits)
    assert (corner["res"], corner["cap"], corner["hbt"]) == ("typ", "typ", "typ")


def test_command_line_exit_status(tmp_path):
    root = Path(sparams.__file__).resolve().parents[2]
    result = subprocess.run(
        [sys.executable, "-m", "arl.sparams", "--range", "high", "--code", "001", "--dry-run",
         "--out", str(tmp_path)],
        cwd=root, env={"PYTHONPATH": str(root / "python")}, capture_output=True, text=True,
    )
    assert result.returncode == 1
    assert "RANGE is high" in result.stderr


# SETS
def test_sets_write_decks_in_their_own_folders(capsys, tmp_path):
    status, captured = run(capsys, "--set", "low:001:typical", "--set", "high:101:slow_cold",
                           "--under", str(tmp_path), "--jobs", "2")
    assert status == 0, captured.err
    for name in ("low_001_typical", "high_101_slow_cold"):
        decks = sorted(path.name for path in (tmp_path / name).glob("*.sp"))
        assert decks == ["cell_inputs.sp", "driver.sp", "hybrids.sp"]
    assert ".temp -40\n" in (tmp_path / "high_101_slow_cold" / "cell_inputs.sp").read_text()


@pytest.mark.parametrize(
    "argv, message",
    [
        (["--set", "low:001"], "RANGE:CODE:CORNER"),
        (["--set", "low:001:typical", "--range", "low"], "--set takes no"),
        (["--set", "low:001:typical", "--set", "low:001:typical"], "given twice"),
        (["--set", "low:101:typical"], "a high code, but RANGE is low"),
        (["--set", "low:001:nokit"], "unknown CORNER 'nokit'"),
        (["--jobs", "0"], "--jobs must be at least 1"),
    ],
)
def test_bad_sets_fail(capsys, tmp_path, argv, message):
    status, captured = run(capsys, *argv, "--under", str(tmp_path))
    assert status != 0
    assert message in captured.err
    assert not list(tmp_path.rglob("*.sp"))


def test_cell_input_deck(capsys, tmp_path):
    status, _ = run(capsys, "--range", "high", "--code", "101", "--out", str(tmp_path))
    assert status == 0
    deck = (tmp_path / "cell_inputs.sp").read_text()
    assert "rsource source rf_in 50" in deck and "rload rf_out 0 50" in deck
    assert "ac lin 29 27g 34g" in deck
    assert "v(xdut.base_a) v(xdut.base_b) v(xdut.iso_in) v(xdut.iso_out) v(rf_in) v(rf_out)" in deck
    assert "set num_threads=1" in deck


def test_gate_levels_checked_against_the_code(capsys, tmp_path):
    status, _ = run(capsys, "--range", "high", "--code", "101", "--out", str(tmp_path))
    assert status == 0
    for name in ("driver", "cell_inputs", "hybrids"):
        deck = (tmp_path / f"{name}.sp").read_text()
        prefix = "" if name == "hybrids" else "xdut."
        assert 'set code = "101"' in deck
        assert f"let gates[0] = v({prefix}xcore.xbank_in_g2_13)" in deck
        assert f"let gates[4] = v({prefix}xcore.xbank_out_g1_13)" in deck
        assert f"let gates[5] = v({prefix}xcore.xbank_out_g0_13)" in deck
        assert f".include {sparams.CHECK_GATES}" in deck
        assert deck.index("\nop\n") < deck.index("set_code.ctl") < deck.index("check_gates.ctl") < deck.index("lin ")


# CELL INPUTS
def cell_nodes(base_b, iso_in=0.25, iso_out=0.1, rf_out=1.0, count=3):
    values = [1.0, base_b, iso_in, iso_out, 0.5, rf_out]
    return np.tile(np.array(values, complex), (count, 1))


def test_cell_inputs_round_trip(tmp_path):
    frequencies = np.array([27e9, 30.5e9, 34e9])
    values = cell_nodes(0.3 - 0.9j)
    sparams.write_cell_inputs(tmp_path / "cells.csv", frequencies, values)
    read_frequencies, nodes = sparams.read_cell_inputs(tmp_path / "cells.csv")
    assert np.allclose(read_frequencies, frequencies)
    assert np.allclose(nodes["xdut.base_b"], 0.3 - 0.9j)
    assert np.allclose(nodes["rf_out"], 1.0)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda lines: lines[1:], "header"),
        (lambda lines: lines[:2] + [lines[2].rsplit(",", 1)[0]], "rows of 13"),
        (lambda lines: lines[:2] + [lines[2].replace(",", ",x", 1)], "unreadable"),
        (lambda lines: [], "empty"),
    ],
)
def test_garbled_cell_inputs_fail(tmp_path, mangle, message):
    path = tmp_path / "cells.csv"
    sparams.write_cell_inputs(path, np.array([27e9, 34e9]), cell_nodes(1j, count=2))
    path.write_text("".join(line + "\n" for line in mangle(path.read_text().splitlines())))
    with pytest.raises(ValueError, match=message):
        sparams.read_cell_inputs(path)


def test_missing_cell_inputs_fail(tmp_path):
    with pytest.raises(OSError):
        sparams.read_cell_inputs(tmp_path / "cells.csv")


@pytest.mark.parametrize("sign", [1, -1])
def test_cell_balance_known_ratio(sign):
    ratio = 1.1 * np.exp(1j * sign * np.radians(80.0))
    nodes = dict(zip(sparams.CELL_NODES, cell_nodes(ratio, count=2).T))
    phase_error, imbalance = sparams.cell_balance(nodes)
    assert np.allclose(phase_error, 10.0)
    assert np.allclose(imbalance, 20 * np.log10(1.1))


def test_cell_balance_swapped_cells_keep_their_figures():
    ahead = dict(zip(sparams.CELL_NODES, cell_nodes(0.8j).T))
    swapped = dict(ahead, **{"xdut.base_a": ahead["xdut.base_b"], "xdut.base_b": ahead["xdut.base_a"]})
    assert np.allclose(sparams.cell_balance(ahead), sparams.cell_balance(swapped))
    assert np.allclose(sparams.cell_balance(ahead)[1], -20 * np.log10(0.8))


def test_termination_shares_known_powers():
    # 0.5 V across 50 ohm from a 1 V source behind 50 ohm is the whole available power
    nodes = dict(zip(sparams.CELL_NODES, cell_nodes(1j, iso_in=0.5, iso_out=0.1, rf_out=1.0).T))
    input_share, output_share = sparams.termination_shares(nodes)
    assert np.allclose(input_share, 0.0)
    assert np.allclose(output_share, -20.0)
    nodes["xdut.iso_in"] = nodes["xdut.iso_in"] / 2
    assert np.allclose(sparams.termination_shares(nodes)[0], -6.0206, atol=1e-4)


def test_range_mask_holds_its_edges():
    frequencies = np.linspace(27e9, 34e9, 29)
    assert frequencies[sparams.in_range(frequencies, "low")].tolist() == list(np.linspace(27e9, 30e9, 13))
    assert sparams.in_range(frequencies, "high").sum() == 13


# STABILITY
def two_port(s11, s21, s12, s22, count=5):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    frequency = skrf.Frequency.from_f(np.linspace(1e9, 60e9, count), unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=50)


@pytest.mark.parametrize(
    "s, k, mu",
    [
        ((0, 1, 1, 0), 1.0, 1.0),  # 50-ohm thru
        ((0, 0.5, 0.5, 0), 2.125, 4.0),  # matched 6 dB pad: K = (1 + a^4)/2a^2, mu = 1/a^2
        ((0.5, 0.5, 0.5, 0), 1.625, 2.0),  # pad with a mismatched input
        ((0.5, 2.0, 0.2, 0.5), 0.653125, 0.75 / 0.975),  # potentially unstable
    ],
)
def test_rollett_k_and_mu_of_known_two_ports(s, k, mu):
    factor_k, factor_mu = sparams.stability(two_port(*s))
    assert np.allclose(factor_k, k, rtol=1e-12)
    assert np.allclose(factor_mu, mu, rtol=1e-12)


def test_mu_sees_the_ports_in_order():
    forward = sparams.stability(two_port(0.5, 0.5, 0.5, 0))[1]
    reverse = sparams.stability(two_port(0, 0.5, 0.5, 0.5))[1]
    assert np.allclose(forward, 2.0) and np.allclose(reverse, 4 / 3)
