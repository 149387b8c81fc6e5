import subprocess
import sys
from pathlib import Path

import pytest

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
def test_defaults_write_three_decks(capsys, tmp_path):
    status, captured = run(capsys, "--out", str(tmp_path))
    assert status == 0, captured.err
    decks = sorted(path.name for path in tmp_path.glob("*.sp"))
    assert decks == ["driver.sp", "hybrid_in.sp", "hybrid_out.sp"]
    driver = (tmp_path / "driver.sp").read_text()
    assert "cornerMOSlv.lib mos_tt" in driver
    assert "cornerHBT.lib hbt_typ" in driver
    assert ".temp 27\n" in driver
    assert ".param vdd=1.2\n" in driver
    assert "vcode0 code0_drive 0 dc {vdd}" in driver
    assert "vcode2 code2_drive 0 dc 0\n" in driver


def test_slow_high_code_101(capsys, tmp_path):
    argv = ["--range", "high", "--code", "101", "--corner", "slow", "--out", str(tmp_path)]
    status, captured = run(capsys, *argv)
    assert status == 0, captured.err
    for name in ("driver", "hybrid_in", "hybrid_out"):
        deck = (tmp_path / f"{name}.sp").read_text()
        assert deck.splitlines()[0].startswith("arl_")
        for section in ("mos_ss", "hbt_wcs", "res_wcs", "cap_wcs"):
            assert f" {section}\n" in deck
        assert ".temp 85\n" in deck
        assert ".param vdd=1.14\n" in deck
        assert "set num_threads=1" in deck
        assert "psp103.osdi" in deck

    driver = (tmp_path / "driver.sp").read_text()
    assert "vcode2 code2_drive 0 dc {vdd}" in driver
    assert "vcode1 code1_drive 0 dc 0\n" in driver
    assert "vcode0 code0_drive 0 dc {vdd}" in driver
    assert "iiref vdd iref dc 0.3m" in driver
    assert "xdut rf_in rf_out iref code2 code1 code0 vdd vss arl_driver" in driver

    hybrid = (tmp_path / "hybrid_out.sp").read_text()
    assert "vgate2 gate2_drive 0 dc 0\n" in hybrid
    assert "vgate1 gate1_drive 0 dc {vdd}" in hybrid
    assert "vgate0 gate0_drive 0 dc 0\n" in hybrid
    assert "portnum=4 z0=50" in hybrid
    assert "S_4_4" in hybrid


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
