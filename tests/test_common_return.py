import pytest

from arl import common_return

DRIVER = """.subckt arl_driver rf_in rf_out iref code2 code1 code0 vdd vss
xcore base_a base_b col_a col_b iref
+ gate2 gate1 gate0 vdd gnd_a gnd_b vss arl_core
xwiring feed_a feed_b load_a load_b base_a base_b col_a col_b
+ gnd_a gnd_b vss shunt_a shunt_b decap_a decap_b arl_parasitics
.ends arl_driver
"""


def test_common_inductance_sits_between_the_returns_and_vss():
    text = common_return.shared_return(DRIVER, 2.0)
    lines = text.splitlines()
    wiring = next(line for line in lines if line.startswith("xwiring"))
    assert wiring.split()[-7:] == ["gnd_b", "return_plane", "shunt_a", "shunt_b", "decap_a", "decap_b",
                                   "arl_parasitics"]
    assert lines[lines.index(wiring) + 1] == "lcommon return_plane vss 2p"
    core = next(line for line in lines if line.startswith("xcore"))
    assert core.split()[-2] == "vss", "only the returns move"


@pytest.mark.parametrize("text, message", [
    (DRIVER.replace("arl_parasitics", "arl_return"), "0 arl_parasitics"),
    (DRIVER + DRIVER.splitlines()[3] + " gnd_a gnd_b vss shunt_a shunt_b decap_a decap_b arl_parasitics\n", "2 arl_parasitics"),
    (DRIVER.replace("gnd_b vss shunt_a", "gnd_b plane shunt_a"), "not vss"),
    (DRIVER.replace(" decap_a decap_b arl_parasitics", " arl_parasitics"), "expected 15"),
])
def test_driver_without_one_wiring_model_fails(text, message):
    with pytest.raises(common_return.SweepError, match=message):
        common_return.shared_return(text, 1.0)


def test_fixture_takes_the_changed_driver():
    fixture = "* DRIVER UNDER TEST\n.include spice/arl_driver.spice\nvsup vdd 0 {vdd}\n"
    text = common_return.fixture_with("/tmp/run/arl_driver.spice", fixture)
    assert ".include /tmp/run/arl_driver.spice\n" in text and "spice/arl_driver" not in text
    with pytest.raises(common_return.SweepError):
        common_return.fixture_with("/tmp/x.spice", "vsup vdd 0 1\n")


def rows():
    return [[lc, code, 9.0 - lc / 10, 0.3 + lc / 20, 5.0] for lc in common_return.COMMON_PH
            for code in common_return.CODES]


def test_figures_round_trip(tmp_path):
    path = tmp_path / "figures.csv"
    common_return.write_figures(path, rows())
    table = common_return.read_figures(path)
    assert table[5.0, "101"]["s21_centre_db"] == pytest.approx(8.5)
    assert table[2.0, "001"]["imbalance_db"] == pytest.approx(0.4)


@pytest.mark.parametrize("mangle", [
    lambda lines: lines[1:],
    lambda lines: lines[:-1],
    lambda lines: lines[:2] + [lines[2].replace(",001,", ",011,")] + lines[3:],
    lambda lines: lines[:3] + [lines[3] + ",1"] + lines[4:],
    lambda lines: lines[:3] + [lines[3].replace(",", ",x", 2)] + lines[4:],
])
def test_garbled_figures_fail(tmp_path, mangle):
    path = tmp_path / "figures.csv"
    common_return.write_figures(path, rows())
    path.write_text("\n".join(mangle(path.read_text().splitlines())) + "\n")
    with pytest.raises(common_return.SweepError):
        common_return.read_figures(path)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(common_return.SweepError, match="missing"):
        common_return.read_figures(tmp_path / "figures.csv")
