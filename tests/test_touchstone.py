from pathlib import Path

import numpy as np
import pytest
import skrf

from arl import touchstone

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCIES = np.linspace(1e9, 60e9, 237)


def two_port(s11, s21, s12, s22, count=len(FREQUENCIES)):
    s = np.zeros((count, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return s


def network(s, frequencies=FREQUENCIES):
    frequency = skrf.Frequency.from_f(frequencies, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=50)


# ROUND TRIP
@pytest.mark.parametrize("form", ["ri", "ma"])
def test_thru_reads_zero_db_zero_degrees(tmp_path, form):
    path = touchstone.write(tmp_path / "thru.s2p", FREQUENCIES, two_port(0, 1, 1, 0), form=form)
    thru = touchstone.read(path)
    assert np.allclose(thru.f, FREQUENCIES, rtol=1e-12)
    assert np.allclose(touchstone.db(thru.s[:, 1, 0]), 0.0, atol=1e-9)
    assert np.allclose(np.degrees(np.angle(thru.s[:, 1, 0])), 0.0, atol=1e-9)
    assert np.allclose(touchstone.phase_difference(thru.s[:, 1, 0], thru.s[:, 0, 1]), 0.0)


def test_header_gives_sweep_and_comments(tmp_path):
    path = touchstone.write(tmp_path / "thru.s2p", FREQUENCIES, two_port(0, 1, 1, 0), ["bench thru"])
    lines = path.read_text().splitlines()
    assert lines[0] == "! sweep: lin 1e9 60e9 points 237"
    assert lines[1] == "! bench thru"


def test_log_sweep_header(tmp_path):
    frequencies = np.geomspace(1e9, 100e9, 21)
    path = touchstone.write(tmp_path / "log.s2p", frequencies, two_port(0, 1, 1, 0, 21))
    assert path.read_text().splitlines()[0] == "! sweep: dec 1e9 100e9 points 21"
    assert len(touchstone.read(path).f) == 21


def test_four_port_round_trip(tmp_path):
    s = np.random.default_rng(7).normal(size=(237, 4, 4)) * (1 + 0.5j)
    path = touchstone.write(tmp_path / "hybrid.s4p", FREQUENCIES, s)
    assert np.allclose(touchstone.read(path).s, s, rtol=1e-9)


def test_hand_written_case_reads():
    thru = touchstone.read(CASES / "ts_thru.s2p")
    assert thru.f[-1] == pytest.approx(4e9)
    assert np.allclose(touchstone.db(thru.s[:, 1, 0]), 0.0)


# PHASE
def test_port_swap_flips_phase_sign(tmp_path):
    s21 = np.exp(1j * np.radians(30.0))
    s12 = 0.8 * np.exp(-1j * np.radians(50.0))
    path = touchstone.write(tmp_path / "uneven.s2p", FREQUENCIES, two_port(0.1, s21, s12, 0.2))
    forward = touchstone.read(path)
    swapped = forward.flipped()
    before = touchstone.phase_difference(forward.s[:, 1, 0], forward.s[:, 0, 1])
    after = touchstone.phase_difference(swapped.s[:, 1, 0], swapped.s[:, 0, 1])
    assert np.allclose(before, 80.0)
    assert np.allclose(after, -before)


def test_phase_wraps_to_half_open_interval():
    assert touchstone.phase_difference(-1 + 0j, 1 + 0j) == pytest.approx(180.0)
    assert touchstone.phase_difference(-1 - 0j, 1 + 0j) == pytest.approx(180.0)
    assert touchstone.phase_difference(np.exp(1j * np.radians(170)), np.exp(-1j * np.radians(20))) == (
        pytest.approx(-170.0)
    )


# DAMAGED FILES
def good_file(tmp_path):
    return touchstone.write(tmp_path / "good.s2p", FREQUENCIES, two_port(0.1, 0.9, 0.1, 0.2))


def test_file_cut_at_line_end_fails(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:-3]))
    assert len(skrf.Network(str(path)).f) == 234  # scikit-rf alone takes it
    with pytest.raises(ValueError, match="data values"):
        touchstone.read(path)


def test_file_cut_mid_line_fails(tmp_path):
    path = good_file(tmp_path)
    text = path.read_text()
    path.write_text(text[: text.rstrip("\n").rfind(" ") + 3])
    with pytest.raises(ValueError, match="mid-line"):
        touchstone.read(path)


def test_line_missing_values_fails(tmp_path):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    lines[-1] = " ".join(lines[-1].split()[:5]) + "\n"
    path.write_text("".join(lines))
    with pytest.raises(ValueError, match="data values"):
        touchstone.read(path)


def test_hand_written_short_case_fails():
    with pytest.raises(ValueError, match="data values"):
        touchstone.read(CASES / "ts_thru_short.s2p")


def test_missing_sweep_line_fails(tmp_path):
    path = good_file(tmp_path)
    path.write_text("".join(path.read_text().splitlines(keepends=True)[1:]))
    with pytest.raises(ValueError, match="no '! sweep:' line"):
        touchstone.read(path)


@pytest.mark.parametrize(
    "header, message",
    [
        ("! sweep: lin 1e9 60e9 points 238", "data values"),
        ("! sweep: lin 1e9 61e9 points 237", "last frequency"),
        ("! sweep: lin 2e9 60e9 points 237", "first frequency"),
        ("! sweep: dec 1e9 60e9 points 237", "not dec-spaced"),
        ("! sweep: lin 1e9 60e9 points many", "no '! sweep:' line"),
    ],
)
def test_wrong_header_fails(tmp_path, header, message):
    path = good_file(tmp_path)
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(header + "\n" + "".join(lines[1:]))
    with pytest.raises(ValueError, match=message):
        touchstone.read(path)


# STABILITY
def test_rollett_matched_6db_pad():
    k, delta = touchstone.rollett(network(two_port(0, 0.5, 0.5, 0)))
    assert np.allclose(k, 2.125)
    assert np.allclose(delta, 0.25)


def test_rollett_potentially_unstable():
    k, delta = touchstone.rollett(network(two_port(0.5, 2.0, 0.2, 0.5)))
    assert np.allclose(k, 0.653125)
    assert np.allclose(delta, 0.15)
    assert np.all(k < 1)
