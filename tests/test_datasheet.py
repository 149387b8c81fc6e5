import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from arl import common_return, datasheet, sparams, touchstone
from arl.datasheet import DatasheetError

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ["typical", "slow"]


# PROJECT TREE
def make_root(tmp_path):
    """A project root with the small configurations of tests/cases under their real names."""
    signoff = tmp_path / "signoff"
    signoff.mkdir()
    for case, name in (
        ("datasheet_limits.toml", "arlbalanced.limits.toml"),
        ("datasheet_config.toml", "arlbalanced.toml"),
        ("datasheet_core_limits.toml", "arl_core.limits.toml"),
        ("datasheet_core_config.toml", "arl_core.toml"),
        ("datasheet_pending", "pending"),
    ):
        shutil.copy(CASES / case, signoff / name)
    return tmp_path


def deck(folder, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    origin = "arl_core, extracted by Magic" if extracted else "arl_core"
    (folder / "cells.spice").write_text(f"* The cells of a bench\n* {origin}\n.subckt arl_core a b\n.ends\n")


def make_runs(root):
    runs = root / "build" / "signoff"
    driver, core = runs / "arlbalanced", runs / "arl_core"
    for run, prefix in ((driver, "datasheet_"), (core, "datasheet_core_")):
        (run / "spec").mkdir(parents=True)
        shutil.copy(CASES / f"{prefix}values.csv", run / "spec" / "values.csv")
        shutil.copy(CASES / f"{prefix}table.md", run / "spec" / "table.md")
    (driver / "report.json").write_text(json.dumps({"verdict": "OPEN"}))
    (core / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    for corner in CORNERS:
        for bench in ("gain", "quad", "hybrid"):
            deck(driver / "spec" / bench / corner)
        log = "\n".join(f"xover_{code}_ghz = {28 + 0.5 * int(code, 2)}" for code in datasheet.CODES)
        (driver / "spec" / "hybrid" / corner / "run.log").write_text(log + "\n")
        deck(core / "spec" / "cell_alone" / corner)
        (core / "spec" / "cell_alone" / corner / "run.log").write_text(
            "ic_ma = 9.0\nvce_min_v = 1.0\nv_iref = 1.05\n"
        )
    for corner in CORNERS:
        deck(driver / "spec" / "power" / corner)
        (driver / "spec" / "power" / corner / "run.log").write_text(
            "supply_mw = 21.7\niref_ma = 0.2987\ncell_a_ma = 8.88\ncell_b_ma = 8.9\nv_iref = 0.716\n"
            f"iref_headroom_v = {0.484 if corner == 'typical' else 0.43}\nbias_error_pct = 0.48\n"
        )
    for corner in CORNERS:
        deck(driver / "spec" / "drive" / corner)
        (driver / "spec" / "drive" / corner / "run.log").write_text(
            "".join(f"{name} = 1.5\n" for name in datasheet.DRIVE_FIGURES))
        (driver / "spec" / "coupling" / corner).mkdir(parents=True)
        (driver / "spec" / "coupling" / corner / "command.log").write_text(
            "".join(f"coupling_{branch}_{band}_ph = 2.5\n" for branch in datasheet.COUPLING_BRANCHES
                    for band in ("low", "high")))
    for corner in CORNERS:
        deck(driver / "spec" / "supply" / corner)
        (driver / "spec" / "supply" / corner / "run.log").write_text(
            "".join(f"{name.format(network)} = 0.5\n" for network in datasheet.SUPPLY_NETWORKS
                    for name in datasheet.SUPPLY_FIGURES))
        deck(driver / "spec" / "vdd_port" / corner)
        (driver / "spec" / "vdd_port" / corner / "run.log").write_text("vdd_port_real_ohm = 0.99\n")
    return runs


def make_sets(folder):
    """Plain networks with known figures for every set that the datasheet reads."""
    frequencies = np.linspace(*sparams.SWEEP[:2], sparams.SWEEP[2])
    driver = np.zeros((len(frequencies), 2, 2), complex)
    driver[:, 0, 0], driver[:, 1, 0], driver[:, 0, 1], driver[:, 1, 1] = 0.1, 3.0, 0.01, 0.1
    hybrid = np.zeros((len(frequencies), 4, 4), complex)
    hybrid[:, 1, 0] = hybrid[:, 0, 1] = -1j / np.sqrt(2)
    hybrid[:, 2, 0] = hybrid[:, 0, 2] = -1 / np.sqrt(2)
    cells = np.linspace(*sparams.CELL_SWEEP[:2], sparams.CELL_SWEEP[2])
    nodes = np.array([1, 1j * 10 ** (0.25 / 20), 0.1, 0.05, 0.5, 1.5], complex)
    for band, code, corner in datasheet.datasheet_sets():
        out = folder / sparams.set_name(band, code, corner)
        out.mkdir(parents=True)
        touchstone.write(out / "driver.s2p", frequencies, driver)
        touchstone.write(out / "hybrid_in.s4p", frequencies, hybrid)
        sparams.write_cell_inputs(out / "cell_inputs.csv", cells, np.tile(nodes, (len(cells), 1)))


def make_common(path):
    rows = [[lc, code, 9.0 - lc / 10, 0.3 + lc / 20, 5.0] for lc in common_return.COMMON_PH
            for code in common_return.CODES]
    path.parent.mkdir(parents=True, exist_ok=True)
    common_return.write_figures(path, rows)


def make_curves(folder):
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_s21_typical.csv", folder / "s21_typical.csv")
    shutil.copy(CASES / "datasheet_compression_typical.csv", folder / "compression_typical.csv")


@pytest.fixture
def project(tmp_path):
    root = make_root(tmp_path)
    runs = make_runs(root)
    make_sets(root / "build" / "sparams")
    make_curves(root / "build" / "model" / "curves")
    make_common(root / "build" / "common_return" / "figures.csv")
    argv = [
        "--root", str(root), "--signoff", str(runs), "--pending", str(root / "signoff" / "pending"),
        "--sparams", str(root / "build" / "sparams"), "--model-curves", str(root / "build" / "model" / "curves"),
        "--model-doc", str(root / "doc" / "model.md"), "--out", str(root / "doc" / "datasheet.md"),
        "--plots", str(root / "doc" / "plots"),
        "--common-return", str(root / "build" / "common_return" / "figures.csv"),
    ]
    return root, runs, argv


def driver_config(root):
    return datasheet.load_config("signoff/arlbalanced.toml", root)


# READING
def test_config_lists_included_rows_first(tmp_path):
    config = driver_config(make_root(tmp_path))
    assert config.name == "arlbalanced"
    assert config.corners == CORNERS
    assert [spec["name"] for spec, _ in config.specs][-2:] == ["p1db", "crossover_low"]
    assert [own for _, own in config.specs] == [False] * 6 + [True]


def test_values_read_known_content(tmp_path):
    config = driver_config(make_root(tmp_path))
    values = datasheet.read_values(CASES / "datasheet_values.csv", config)
    assert values["s21_low"] == [("typical", 9.5), ("slow", 7.25)]
    assert values["supply_power"] == [("typical", 22.0)]
    assert "model_gain" not in values


def test_table_reads_known_content():
    rows = datasheet.read_table(CASES / "datasheet_table.md")
    assert len(rows) == 7
    assert rows[2]["Where"] == "typical" and rows[2]["Worst"] == "0.5"
    assert rows[5]["Status"] == "not measured (stretch)"


def test_escaped_bar_stays_in_its_cell(tmp_path):
    path = tmp_path / "table.md"
    lines = (CASES / "datasheet_table.md").read_text().splitlines()
    lines[2] = lines[2].replace("S21 at 28.5 GHz", "greatest \\|delta\\|")
    path.write_text("\n".join(lines) + "\n")
    assert datasheet.read_table(path)[0]["Row"] == "greatest |delta|"


@pytest.mark.parametrize("name", ["values.csv", "table.md"])
def test_missing_file_fails(tmp_path, name):
    config = driver_config(make_root(tmp_path))
    with pytest.raises(DatasheetError, match="cannot read"):
        if name == "values.csv":
            datasheet.read_values(tmp_path / name, config)
        else:
            datasheet.read_table(tmp_path / name)


@pytest.mark.parametrize(
    "line, message",
    [
        ("s21_low,fast,9.0,dB,schematic", "no corner of row s21_low"),
        ("s21_low,typical,nine,dB,schematic", "not a number"),
        ("s21_low,typical,9.0,dB", "4 fields"),
        ("s21_low,typical,9.0,mV,schematic", "unit 'mV'"),
        ("s21_middle,typical,9.0,dB,schematic", "no row of"),
        ("s21_low,typical,nan,dB,schematic", "not finite"),
        ("supply_power,slow,20,mW,schematic", "no corner of row supply_power"),
    ],
)
def test_garbled_values_line_fails(tmp_path, line, message):
    config = driver_config(make_root(tmp_path))
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text() + line + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path, config)


def test_repeated_value_fails(tmp_path):
    config = driver_config(make_root(tmp_path))
    path = tmp_path / "values.csv"
    path.write_text((CASES / "datasheet_values.csv").read_text() + "s21_low,slow,7.0,dB,schematic\n")
    with pytest.raises(DatasheetError, match="given twice"):
        datasheet.read_values(path, config)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda lines: lines[:2] + ["| S21 at 28.5 GHz | at least 6 | 7.25 | dB |"] + lines[3:], "not a row of 8"),
        (lambda lines: lines[:2] + [lines[2].rstrip("|")] + lines[3:], "not a row of 8"),
        (lambda lines: ["| Row | Limit | Worst |"] + lines[1:], "header"),
        (lambda lines: lines[:1] + lines[2:], "separator"),
    ],
)
def test_garbled_table_fails(tmp_path, mangle, message):
    path = tmp_path / "table.md"
    path.write_text("\n".join(mangle((CASES / "datasheet_table.md").read_text().splitlines())) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_table(path)


def test_printed_figure(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("reference_v = 1.0 from= 1e-09\nv_iref = 1.0483040000e+00\n")
    assert datasheet.printed(log, "v_iref") == pytest.approx(1.048304)
    with pytest.raises(DatasheetError, match="prints no ic_ma"):
        datasheet.printed(log, "ic_ma")
    log.write_text("v_iref = 1.0\nv_iref = 1.1\n")
    with pytest.raises(DatasheetError, match="2 different values"):
        datasheet.printed(log, "v_iref")


# WORST OVER CORNERS
@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize(
    "spec, entries, expected",
    [
        ({"name": "gain", "min": 6}, [("typical", 9.5), ("slow", 7.25)], ("slow", 7.25)),
        ({"name": "ripple", "max": 1}, [("typical", 0.5), ("slow", 0.25)], ("typical", 0.5)),
        ({"name": "loss", "max": -10}, [("fast", -15.4), ("slow", -12.9)], ("slow", -12.9)),
        ({"name": "split", "min": 28, "max": 29}, [("typical", 28.4), ("slow", 28.8)], ("slow", 28.8)),
        ({"name": "split", "min": 28, "max": 29}, [("typical", 28.1), ("slow", 28.8)], ("typical", 28.1)),
    ],
)
def test_worst_picks_least_margin_in_both_orders(spec, entries, expected, order):
    assert datasheet.worst(spec, entries[::order]) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        datasheet.worst({"name": "gain", "min": 6}, [])


# ROWS
def test_rows_take_worst_tag_and_pending(project):
    root, runs, _ = project
    config = driver_config(root)
    pending = datasheet.read_pending(root / "signoff" / "pending")
    rows = {row.spec["name"]: row for row in datasheet.collect(config, runs / "arlbalanced", pending)}
    assert (rows["s21_low"].where, rows["s21_low"].value, rows["s21_low"].status) == ("slow", 7.25, "met")
    assert rows["s21_low"].tag == "extracted"
    assert rows["model_gain"].status == "pending"
    assert rows["model_gain"].reason == "the model bench is not built yet"
    assert rows["model_gain"].tag == "model"
    # p1db has no entry of its own and takes the reason of its bench
    assert rows["p1db"].status == "pending" and rows["p1db"].reason == "the model bench is not built yet"
    assert rows["crossover_low"].own


def test_row_without_value_or_pending_entry_fails(project):
    root, runs, _ = project
    pending = [("arlbalanced:spec:logic_*", "the logic bench is not built yet")]
    with pytest.raises(DatasheetError, match="model_gain .* no value and no entry in signoff/pending"):
        datasheet.collect(driver_config(root), runs / "arlbalanced", pending)


def test_row_dropped_from_values_fails(project):
    root, runs, _ = project
    path = runs / "arlbalanced" / "spec" / "values.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(line for line in lines if "supply_power" not in line))
    pending = datasheet.read_pending(root / "signoff" / "pending")
    with pytest.raises(DatasheetError, match="supply_power is 'met on the schematic' but has no value"):
        datasheet.collect(driver_config(root), runs / "arlbalanced", pending)


def test_table_disagreeing_with_values_fails(project):
    root, runs, _ = project
    path = runs / "arlbalanced" / "spec" / "table.md"
    path.write_text(path.read_text().replace("| 7.25 | dB | slow |", "| 9.5 | dB | typical |"))
    with pytest.raises(DatasheetError, match="values.csv gives 7.25 at slow"):
        datasheet.collect(driver_config(root), runs / "arlbalanced", [])


def test_missed_row_shows_as_missed(project):
    root, runs, _ = project
    for name in ("values.csv", "table.md"):
        path = runs / "arlbalanced" / "spec" / name
        path.write_text(path.read_text().replace("7.25", "5.5"))
    pending = datasheet.read_pending(root / "signoff" / "pending")
    rows = datasheet.collect(driver_config(root), runs / "arlbalanced", pending)
    assert (rows[0].spec["name"], rows[0].status, rows[0].value) == ("s21_low", "missed", 5.5)


def test_tag_follows_the_netlist(tmp_path):
    deck(tmp_path / "spec" / "gain" / "typical", extracted=False)
    assert datasheet.bench_tag(tmp_path, "gain") == "schematic"
    deck(tmp_path / "spec" / "gain" / "slow", extracted=True)
    with pytest.raises(DatasheetError, match="some runs"):
        datasheet.bench_tag(tmp_path, "gain")
    with pytest.raises(DatasheetError, match="no cells.spice"):
        datasheet.bench_tag(tmp_path, "quad")
    assert datasheet.bench_tag(tmp_path, "flow") == "routed, OpenROAD"


# MODEL CURVES
def test_model_curves_read():
    generator, rows = datasheet.read_curve(CASES / "datasheet_s21_typical.csv", datasheet.S21_HEADER, 1)
    assert generator.startswith("hand-written")
    assert rows[1] == (28.5, "001", 9.5, 9.4)
    _, rows = datasheet.read_curve(CASES / "datasheet_compression_typical.csv", datasheet.COMPRESSION_HEADER, 0)
    assert rows[-1] == ("101", 32.5, -5.0, 3.7, 8.7)


@pytest.mark.parametrize(
    "mangle, message",
    [
        (lambda lines: lines[1:], "'#' line"),
        (lambda lines: lines[:1] + ["freq,code,model,transistor"] + lines[2:], "header"),
        (lambda lines: lines + ["30,001,9.0"], "3 fields"),
        (lambda lines: lines + ["30,001,nine,9.0"], "unreadable number"),
        (lambda lines: lines + ["30,201,9.0,9.0"], "not a 3-bit code"),
        (lambda lines: [line for line in lines if ",101," not in line], "expected 001 and 101"),
    ],
)
def test_garbled_model_curve_fails(tmp_path, mangle, message):
    path = tmp_path / "s21_typical.csv"
    path.write_text("\n".join(mangle((CASES / "datasheet_s21_typical.csv").read_text().splitlines())) + "\n")
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_curve(path, datasheet.S21_HEADER, 1)


# WHOLE DATASHEET
def test_datasheet_written(project, capsys):
    root, _, argv = project
    assert datasheet.main(argv) == 0, capsys.readouterr().err
    text = (root / "doc" / "datasheet.md").read_text()
    assert text.startswith("Generated by `make datasheet` (python/arl/datasheet.py)")
    assert "`signoff run signoff/arlbalanced.toml` (SIGNOFF OPEN)" in text
    assert "| S21 at 28.5 GHz | at least 6 dB | 7.25 dB | slow | met | extracted |" in text
    assert "| output P1dB from the model (stretch) | at least 2 dBm | not measured |  | pending | model |" in text
    assert "- p1db (arlbalanced): the model bench is not built yet" in text
    assert "| slow | 0.716 | 0.430 | 0.2987 | 8.88 | 8.90 | 0.48 | 1.000 |" in text
    assert "with at least 0.43 V between the pin and vdd" in text
    assert "| 5 | 8.50 | 0.55 | 8.50 | 0.55 | 5.00 |" in text
    assert "| gnd_a |" in text and "Partial pairs are for diagnosis only" in text
    assert "| 101 | high | nominal | 32.5 | 30.50 | 30.50 to 30.50 |" in text
    # base_b leads base_a by 90 deg and is 0.25 dB larger; iso_out is 10 log(1/900) under rf_out
    assert "| 27 to 30 GHz | typical | 001 | 0.00 | 0.25 | 9.54 to 9.54 | 4.0 | 0.1 |" in text
    assert "doc/model.md is not written yet" in text
    plots = sorted(path.name for path in (root / "doc" / "plots").glob("*.png"))
    assert plots == sorted(datasheet.PLOTS.values())


def test_model_limits_taken_from_model_doc(project, capsys):
    root, _, argv = project
    (root / "doc").mkdir()
    (root / "doc" / "model.md").write_text(
        "# Model\n\nText.\n\n## What the model leaves out\n\n- phase\n- noise,\n  and more\n\n## Next\n\n- other\n"
    )
    assert datasheet.main(argv) == 0, capsys.readouterr().err
    text = (root / "doc" / "datasheet.md").read_text()
    assert text.endswith("From doc/model.md, the model leaves out the following:\n\n- phase\n- noise, and more\n")


@pytest.mark.parametrize(
    "remove, message",
    [
        ("build/model/curves/s21_typical.csv", "make model-curves"),
        ("build/sparams/high_101_slow_cold/cell_inputs.csv", "cell_inputs.csv"),
        ("build/sparams/low_011_typical/driver.s2p", "driver.s2p"),
        ("build/signoff/arl_core/spec/values.csv", "cannot read"),
        ("build/signoff/arlbalanced/report.json", "cannot read"),
        ("build/signoff/arl_core/spec/cell_alone/slow/run.log", "cannot read"),
        ("signoff/pending", "cannot read"),
        ("build/common_return/figures.csv", "make common-return"),
        ("build/signoff/arlbalanced/spec/power/slow/run.log", "cannot read"),
        ("build/signoff/arlbalanced/spec/drive/slow/run.log", "cannot read"),
        ("build/signoff/arlbalanced/spec/coupling/typical/command.log", "cannot read"),
        ("build/signoff/arlbalanced/spec/supply/slow/run.log", "cannot read"),
        ("build/signoff/arlbalanced/spec/vdd_port/typical/run.log", "cannot read"),
    ],
)
def test_missing_input_fails_and_writes_nothing(project, capsys, remove, message):
    root, _, argv = project
    (root / remove).unlink()
    assert datasheet.main(argv) == 1
    assert message in capsys.readouterr().err
    assert not (root / "doc" / "datasheet.md").exists()
    assert not (root / "doc" / "plots").exists()


def test_sets_listed_for_make_are_valid(capsys):
    assert datasheet.main(["--list-sets"]) == 0
    words = capsys.readouterr().out.split()
    assert words[::2] == ["--set"] * 14
    assert ("high", "101", "slow_cold") in [sparams.parse_set(word) for word in words[1::2]]


@pytest.mark.parametrize("order", [1, -1])
def test_drive_p1db_takes_the_least_in_both_orders(order):
    table = {"typical": {"p1db_out_low_dbm": 5.2, "p1db_out_high_dbm": 6.2},
             "slow": {"p1db_out_low_dbm": 3.9, "p1db_out_high_dbm": 4.9}}
    table = dict(list(table.items())[::order])
    assert datasheet.drive_p1db(table) == (3.9, "slow", "28.5 GHz")


def test_drive_p1db_of_nothing_fails():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.drive_p1db({})


def test_p1db_row_names_both_runs():
    spec = {"name": "p1db", "about": "output P1dB from the model", "min": 2, "unit": "dBm", "stretch": True}
    row = datasheet.Row(spec, SimpleNamespace(run="`signoff run signoff/arlbalanced.toml`"), False, "met",
                        "slow", 4.9, "model")
    level, corner, centre = datasheet.drive_p1db({"slow": {"p1db_out_low_dbm": 2.9, "p1db_out_high_dbm": 4.1}})
    words = f"code 101, 32.5 GHz (model); {level:.1f} dBm at {centre}, {corner}, on transistors"
    line = datasheet.results_table([row], {"p1db": words})[-1]
    assert "| 4.90 dBm | slow, code 101, 32.5 GHz (model); 2.9 dBm at 28.5 GHz, slow, on transistors |" in line
    assert datasheet.results_table([row])[-1].count("|") == line.count("|")
