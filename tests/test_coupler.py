import math
import re
import subprocess
from pathlib import Path

import pytest

from arl import coupler

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def design():
    return coupler.design(28.5e9, 50, 0.75)


# EQUATIONS
def test_example_l_and_c():
    l, c = coupler.coupler_lc(28.5e9, 50, 0.75)
    assert l == pytest.approx(349.0e-12, abs=0.05e-12)
    assert c == pytest.approx(69.8e-15, abs=0.05e-15)


def test_equation_9_inverts_equations_1_and_2():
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


def test_drawn_lines_hold_the_netlisted_values(design):
    circuit = design.circuit()
    lines = coupler.size_lines(circuit.values["la"], circuit.values["cm13"] + circuit.values["cm24"])
    assert lines.inductance == pytest.approx(design.line_l, rel=1e-6)
    assert lines.capacitance == pytest.approx(2 * design.line_mutual, rel=1e-6)
    assert lines.width >= coupler.LINE_WIDTH_MIN and lines.gap >= coupler.LINE_GAP


def test_small_capacitance_widens_the_gap():
    narrow = coupler.drawn_lines(300e-6, coupler.LINE_WIDTH_MIN)
    lines = coupler.size_lines(narrow.inductance + 20e-12, narrow.capacitance)
    assert lines.width == coupler.LINE_WIDTH_MIN and lines.gap > coupler.LINE_GAP
    assert lines.inductance == pytest.approx(narrow.inductance + 20e-12, rel=1e-6)
    assert lines.capacitance == pytest.approx(narrow.capacitance, rel=1e-6)


# CODE PLAN
def test_plan_at_the_default_f0():
    plan = [coupler.planned(28.5e9, code) / 1e9 for code in range(8)]
    assert plan == pytest.approx([28.0, 28.5, 29.0, 29.5, 32.0, 32.5, 33.0, 33.5], abs=1e-9)


def test_fitted_codes_split_at_their_plan(design):
    circuit = design.circuit()
    for code in (0b000, 0b001, 0b011, 0b101):
        assert coupler.crossover(circuit, code) == pytest.approx(coupler.planned(28.5e9, code), abs=0.05e9)


def test_all_codes_rise_and_stay_near_the_plan(design):
    circuit = design.circuit()
    crossings = [coupler.crossover(circuit, code) for code in range(8)]
    assert all(b > a for a, b in zip(crossings, crossings[1:]))
    for code, frequency in enumerate(crossings):
        assert abs(frequency - coupler.planned(28.5e9, code)) < 1e9, f"code {code:03b}"


def test_range_step_is_not_a_binary_weight(design):
    strips = {s.bit: s.strip for s in design.sets}
    assert strips[2] / strips[0] > 4.5


def test_modal_capacitance_without_strips_by_hand(design):
    # With no strips, the even node holds its line to ground capacitance and
    # the odd node that plus twice the line to line capacitance.
    circuit = design.circuit()
    for name in circuit.values:
        if name.startswith("cs"):
            circuit.values[name] = 0.0
    even, odd = circuit.modal_capacitance(0b000)
    v = circuit.values
    assert even == pytest.approx(v["cg1"], rel=1e-6)
    assert odd == pytest.approx(v["cg1"] + 2 * v["cm13"], rel=1e-6)


def test_joined_pairs_tune_the_odd_mode(design):
    # A joined pair grounds its strips for the odd mode only, so without a
    # capacitor at its shared node the even mode moves less than the modal
    # ratio (1 - k) / (1 + k) asks.
    circuit = design.circuit()
    ratio = (1 - design.k) / (1 + design.k)
    for bit in coupler.BITS:
        assert circuit.shared[bit] == 0.0
        even, odd = circuit.bit_change(bit)
        assert odd > 0
        assert 0 < even < ratio * odd


def test_in_step_shared_capacitor_holds_the_modal_ratio(design):
    circuit = design.circuit()
    k = design.k
    for bit in coupler.BITS:
        shared = coupler.in_step_shared(circuit, bit)
        assert shared is not None and shared > 0
        assert circuit.shared[bit] == 0.0  # left as drawn
        circuit.shared[bit] = shared
        even, odd = circuit.bit_change(bit)
        assert (1 + k) * even == pytest.approx((1 - k) * odd, rel=1e-6)
        circuit.shared[bit] = 0.0


def test_shared_capacitor_loads_the_even_mode_only(design):
    circuit = design.circuit()
    before = circuit.modal_capacitance(0b001)
    circuit.shared[2] = 20e-15
    after = circuit.modal_capacitance(0b001)
    assert after[0] > before[0] + 1e-15
    assert after[1] == pytest.approx(before[1], rel=1e-3)


def test_modal_centres_are_equation_9(design):
    circuit = design.circuit()
    k = design.k
    ratio = math.sqrt((1 + k) / (1 - k))
    for code in range(8):
        even, odd = circuit.modal_capacitance(code)
        f_even, f_odd = circuit.modal_centres(code)
        assert f_even == pytest.approx(coupler.centre_frequency(circuit.values["la"], even * ratio, k), rel=1e-9)
        assert f_odd == pytest.approx(coupler.centre_frequency(circuit.values["la"], odd / ratio, k), rel=1e-9)
        # the two coincide exactly where (1 + k) Ce = (1 - k) Co
        assert (f_even / f_odd) ** 2 == pytest.approx((1 - k) * odd / ((1 + k) * even), rel=1e-9)


def test_netlist_has_twelve_strip_sets(design):
    text = coupler.netlist(design.circuit())
    assert text.count("xpath") == 12
    assert ".subckt arl_coupler p1 p2 p3 p4" in text


def test_netlist_reads_back(design):
    circuit = design.circuit()
    back = coupler.read_netlist(coupler.netlist(circuit))
    assert (back.f0, back.z0) == (circuit.f0, circuit.z0)
    assert back.values.keys() == circuit.values.keys()
    for name, value in circuit.values.items():
        assert back.values[name] == pytest.approx(value, rel=1e-6), name


# SPLIT CHECK AND REPORT
def netlist_values(text):
    values = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "lrck":
            values[words[0]] = float(words[-1])
        elif words and words[0].startswith("xpath"):
            values[words[0]] = float(words[-1].split("=")[1])
    return values


def number(pattern, text):
    match = re.search(pattern, text, re.MULTILINE)
    assert match, pattern
    return [float(group) for group in match.groups()]


@pytest.fixture(scope="module")
def default_run(design, tmp_path_factory):
    folder = tmp_path_factory.mktemp("coupler")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(coupler, "design", lambda f0, z0, k: design)
        status = coupler.main(["--f0", "28.5e9", "--z0", "50", "--k", "0.75",
                               "--out", str(folder / "arl_coupler.spice"),
                               "--report", str(folder / "arl_coupler.txt")])
    return status, (folder / "arl_coupler.spice").read_text(), (folder / "arl_coupler.txt").read_text()


def test_default_coupler_passes_its_check(default_run):
    status, text, report = default_run
    assert status == 0
    split = coupler.check_split(coupler.read_netlist(text))
    assert split == pytest.approx(28.5e9, rel=0.01)
    assert number(r"equal split at code 001 in the netlisted four-port: (\S+) GHz", report)[0] == \
        pytest.approx(split / 1e9, abs=0.0005)
    assert report.rstrip().endswith("arl_coupler.spice")


def test_report_holds_the_netlisted_values(default_run):
    _, text, report = default_run
    v = netlist_values(text)
    k = v["kab"]
    assert number(r"2 Lp - M = (\S+) pH \(la, lb\)", report)[0] == pytest.approx(v["la"] * 1e12, abs=0.05)
    plate, fringe, line_to_line = number(
        r"Cpar = (\S+) fF, Cfring = (\S+) fF, line to line = (\S+) fF \(cm13 \+ cm24\)", report)
    assert line_to_line == pytest.approx((v["cm13"] + v["cm24"]) * 1e15, abs=0.005)
    assert plate + fringe == pytest.approx(line_to_line, abs=0.01)
    assert number(r"line to ground: (\S+) fF", report)[0] == pytest.approx(v["cg1"] * 1e15, abs=0.005)

    circuit = coupler.read_netlist(text)
    even_strips, odd_strips = circuit.strips(0b001)
    strips = {"even": even_strips, "odd": odd_strips}
    lines = {"even": v["cg1"], "odd": v["cg1"] + 2 * v["cm13"]}
    ratio = {"even": math.sqrt((1 + k) / (1 - k)), "odd": math.sqrt((1 - k) / (1 + k))}
    for mode in ("even", "odd"):
        row = number(rf"^{mode}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", report)
        node = lines[mode] + strips[mode]
        total = node * ratio[mode]
        expected = [lines[mode] * 1e15, strips[mode] * 1e15, node * 1e15, total * 1e15]
        assert row[:4] == pytest.approx(expected, abs=0.005), mode
        assert row[4] == pytest.approx((2 - k) / (2 * math.pi * math.sqrt(2 * v["la"] * total)) / 1e9, abs=0.005)


def test_report_prints_both_modal_centres_of_every_code(default_run):
    _, text, report = default_run
    circuit = coupler.read_netlist(text)
    for code in range(8):
        row = number(rf"^ {code:03b}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$", report)
        even, odd = circuit.modal_capacitance(code)
        f_even, f_odd = circuit.modal_centres(code)
        assert row[0] == pytest.approx(coupler.planned(28.5e9, code) / 1e9, abs=0.005)
        assert row[1:4] == pytest.approx([f_even / 1e9, f_odd / 1e9, odd / even], abs=0.005)


def test_report_prints_the_range_figures(default_run):
    _, text, report = default_run
    circuit = coupler.read_netlist(text)
    for code, (low, high) in coupler.RANGES.items():
        row = number(rf"^ {code:03b}\s+\d+ to \d+\s+(\S+)\s+(\S+)\s+(\S+)$", report)
        assert row == pytest.approx(coupler.range_figures(circuit, code, low * 28.5e9, high * 28.5e9), abs=0.005)


def test_missized_capacitance_fails_the_check(design, monkeypatch, capsys, tmp_path):
    written = coupler.netlist

    def missized(circuit):
        circuit.values["cm13"] *= 1.15
        circuit.values["cm24"] *= 1.15
        return written(circuit)

    monkeypatch.setattr(coupler, "design", lambda f0, z0, k: design)
    monkeypatch.setattr(coupler, "netlist", missized)
    out = tmp_path / "arl_coupler.spice"
    assert coupler.main(["--f0", "28.5e9", "--z0", "50", "--k", "0.75", "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("make coupler: error: the netlisted coupler splits equally at")
    assert "% from F0 = 28.500 GHz (limit 1 %)" in error
    assert not out.exists()


def test_split_check_reads_the_circuit(design):
    circuit = design.circuit()
    circuit.values["cm13"] *= 1.15
    circuit.values["cm24"] *= 1.15
    with pytest.raises(ValueError, match=r"% from F0 = 28.500 GHz \(limit 1 %\)"):
        coupler.check_split(circuit)


def test_other_f0_sizes_a_coupler(tmp_path):
    out = tmp_path / "arl_coupler_f30e9.spice"
    assert coupler.main(["--f0", "30e9", "--z0", "50", "--k", "0.75", "--out", str(out),
                         "--report", str(tmp_path / "report.txt")]) == 0
    circuit = coupler.read_netlist(out.read_text())
    assert coupler.check_split(circuit) == pytest.approx(30e9, rel=0.01)
    assert coupler.crossover(circuit, 0b101) == pytest.approx(coupler.planned(30e9, 0b101), rel=0.01)


def test_other_values_leave_the_default_netlist():
    default = ROOT / "build/coupler/arl_coupler.spice"
    if not default.is_file():
        subprocess.run(["make", "-C", str(ROOT), "build/coupler/arl_coupler.spice"], check=True)
    before = default.read_bytes(), default.stat().st_mtime_ns
    run = subprocess.run(["make", "-C", str(ROOT), "--no-print-directory", "coupler", "K=0.9"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "wrote build/coupler/arl_coupler_f28.5e9_z50_k0.9.spice" in run.stdout
    assert (default.read_bytes(), default.stat().st_mtime_ns) == before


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
