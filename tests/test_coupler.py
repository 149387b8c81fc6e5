import math

import pytest

from arl import coupler


@pytest.fixture(scope="module")
def design():
    return coupler.design(28.5e9, 50, 0.75)


# EQUATIONS
def test_example_l_and_c():
    l, c = coupler.coupler_lc(28.5e9, 50, 0.75)
    assert l == pytest.approx(349.0e-12, abs=0.05e-12)
    assert c == pytest.approx(69.8e-15, abs=0.05e-15)


def test_centre_check_returns_f0():
    l, c = coupler.coupler_lc(28.5e9, 50, 0.75)
    assert coupler.centre_frequency(l, c, 0.75) == pytest.approx(28.5e9, rel=1e-9)
    l, c = coupler.coupler_lc(33e9, 35, 0.8)
    assert coupler.centre_frequency(l, c, 0.8) == pytest.approx(33e9, rel=1e-9)


def test_grover_bar_by_hand():
    # 100 um bar, 6 um by 3 um: 2e-11 * (ln(200/9) + 0.5 + 0.02) = 72.42 pH
    assert coupler.bar_self(100e-6, 6e-6, 3e-6) == pytest.approx(72.42e-12, abs=0.01e-12)
    # two such bars 8 um apart: 2e-11 * (ln(12.5 + sqrt(157.25)) - sqrt(1.0064) + 0.08)
    assert coupler.bar_mutual(100e-6, 8e-6) == pytest.approx(45.95e-12, abs=0.01e-12)


def test_staggered_filaments_by_hand():
    # 100 um and 50 um, 10 um apart, the short one starting 25 um along:
    # g(x) = x asinh(x/d) - sqrt(x^2 + d^2), g(75) = 127.772 um, g(25) = 14.255 um,
    # M = 1e-7 * (2 g(75) - 2 g(25)) = 22.70 pH
    assert coupler.filament_mutual(100e-6, 50e-6, 25e-6, 10e-6) == pytest.approx(22.70e-12, abs=0.01e-12)
    # the same pair in the other order gives the same mutual
    assert coupler.filament_mutual(50e-6, 100e-6, -25e-6, 10e-6) == pytest.approx(22.70e-12, abs=0.01e-12)


def test_staggered_filaments_meet_the_equal_bars():
    equal = coupler.filament_mutual(100e-6, 100e-6, 0, 8e-6)
    assert equal == pytest.approx(coupler.bar_mutual(100e-6, 8e-6), rel=1e-9)
    # end to end, 10 um between them and 8 um aside:
    # 1e-7 * (g(110) - 2 g(60) + g(10)) = 1e-7 * (254.415 - 204.436 - 2.325) um
    assert coupler.filament_mutual(50e-6, 50e-6, 60e-6, 8e-6) == pytest.approx(4.765e-12, abs=0.005e-12)


def test_line_length_meets_equation_7(design):
    assert 2 * design.l_self - design.l_mutual == pytest.approx(design.line_l, rel=1e-6)


# CODE PLAN
def test_fitted_codes_split_at_their_plan(design):
    for code in (0b000, 0b001, 0b011, 0b101):
        assert coupler.crossover(design, code) == pytest.approx(coupler.CODE_TABLE[code], abs=0.05e9)


def test_all_codes_rise_and_stay_near_the_plan(design):
    crossings = [coupler.crossover(design, code) for code in range(8)]
    assert all(b > a for a, b in zip(crossings, crossings[1:]))
    for code, frequency in enumerate(crossings):
        assert abs(frequency - coupler.CODE_TABLE[code]) < 1e9, f"code {code:03b}"


def test_range_step_is_not_a_binary_weight(design):
    strips = {s.bit: s.strip for s in design.sets}
    assert strips[2] / strips[0] > 4.5


def test_floating_set_tunes_the_odd_mode(design):
    # A joined pair floated removes line-to-line capacitance, which is where
    # the odd mode is. A set that grounds strips alone changes both modes
    # equally; this one changes the even mode less than the modal ratio
    # (1 - k) / (1 + k) of a homogeneous coupler.
    ratio = (1 - design.k) / (1 + design.k)
    for s in design.sets:
        on = coupler.set_capacitance(s, True)
        off = coupler.set_capacitance(s, False)
        odd_change = on[1] - off[1]
        even_change = on[0] - off[0]
        assert odd_change > 0
        assert abs(even_change) < ratio * odd_change


def test_netlist_has_twelve_strip_sets(design):
    text = coupler.netlist(design)
    assert text.count("xpath") == 12
    assert ".subckt arl_coupler p1 p2 p3 p4" in text


# BAD INPUTS
@pytest.mark.parametrize("f0, z0, k, words", [
    (28.5e9, 50, 2.0, "0.7 <= K < 1"),
    (28.5e9, 50, 2.5, "0.7 <= K < 1"),
    (28.5e9, 50, 0.5, "0.7 <= K < 1"),
    (28.5e9, 50, 1.0, "0.7 <= K < 1"),
    (0.0, 50, 0.75, "F0 must be positive"),
    (-1e9, 50, 0.75, "F0 must be positive"),
    (28.5e9, 0, 0.75, "Z0 must be positive"),
])
def test_bad_inputs_fail(f0, z0, k, words):
    with pytest.raises(ValueError, match=words.replace("(", r"\(")):
        coupler.coupler_lc(f0, z0, k)


def test_command_reports_bad_input(capsys, tmp_path):
    out = tmp_path / "coupler.spice"
    assert coupler.main(["--f0", "28.5e9", "--z0", "50", "--k", "2", "--out", str(out)]) == 2
    assert "K must satisfy" in capsys.readouterr().err
    assert not out.exists()
