import json
import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout/rules.py"
CASES = json.loads((Path(__file__).resolve().parent / "cases/rules_cases.json").read_text())
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
# The project's venv has no klayout, so both the drawing of each case and the
# script run under the EDA python.
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# DRAWING
# Reads {"layers": ..., "tops": {cell: {"shapes": [...], "offset": [x, y]}}}
# from stdin and writes the GDS named on the command line. A cell with an
# offset is drawn as a child placed at that offset in a cell named TOP.
DRAW = """
import json, sys
import klayout.db as db
spec = json.load(sys.stdin)
layout = db.Layout()
layout.dbu = 0.001
for name, cell in spec["tops"].items():
    top = layout.create_cell(name)
    target = top
    if cell.get("offset"):
        target = layout.create_cell(name + "_CHILD")
        x, y = cell["offset"]
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(db.DVector(x, y))))
    for layer, x1, y1, x2, y2 in cell["shapes"]:
        number, datatype = spec["layers"][layer]
        target.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    for layer, x1, y1, x2, y2 in cell.get("base", []):
        number, datatype = spec["layers"][layer]
        top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
layout.write(sys.argv[1])
"""


def draw(path, tops):
    spec = json.dumps({"layers": CASES["layers"], "tops": tops})
    subprocess.run([PYTHON_EXE, "-c", DRAW, str(path)], input=spec, text=True,
                   check=True, capture_output=True)
    return path


def case_cell(case):
    return {"shapes": case["shapes"], "offset": case.get("offset"),
            "base": CASES["base"] if case.get("base", True) else []}


def run(*args):
    return subprocess.run([PYTHON_EXE, str(SCRIPT), *map(str, args)], text=True,
                          capture_output=True, timeout=300)


def violations(stdout):
    """(rule, layer, space or None, box) of every violation line, boxes in um."""
    found = []
    for line in stdout.splitlines():
        if not line.startswith("violation "):
            continue
        fields = dict(item.split("=", 1) for item in line.split()[1:])
        space = round(float(fields["space"]), 3) if "space" in fields else None
        box = tuple(round(float(v), 3) for v in fields["box"].split(","))
        found.append((fields["rule"], fields["layer"], space, box))
    return sorted(found, key=repr)


def expected(case):
    found = []
    for item in case.get("expect", []):
        space = round(float(item["space"]), 3) if "space" in item else None
        found.append((item["rule"], item["layer"], space, tuple(round(float(v), 3) for v in item["box"])))
    return sorted(found, key=repr)


# CASES WITH A KNOWN ANSWER
@pytest.mark.parametrize("case", CASES["cases"], ids=[case["name"] for case in CASES["cases"]])
def test_case(tmp_path, case):
    gds = draw(tmp_path / f"{case['name']}.gds", {"TOP": case_cell(case)})
    result = run(gds)
    detail = f"{case['note']}\n{result.stdout}{result.stderr}"
    if "exit" in case:
        assert result.returncode == case["exit"], detail
        assert case["error"].lower() in result.stderr.lower(), detail
        assert "violation " not in result.stdout and "clean" not in result.stdout, detail
        return
    assert violations(result.stdout) == expected(case), detail
    if case["expect"]:
        assert result.returncode == 1, detail
        assert "FAIL" in result.stdout.splitlines()[-1], detail
    else:
        assert result.returncode == 0, detail
        assert result.stdout.splitlines()[-1].startswith("rules.py: clean"), detail


def test_clean_case_measures_every_layer(tmp_path):
    case = next(case for case in CASES["cases"] if case["name"] == "clean")
    result = run(draw(tmp_path / "clean.gds", {"TOP": case_cell(case)}))
    assert result.returncode == 0, result.stdout + result.stderr
    for name in ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]:
        assert re.search(rf"^checked {name} \(", result.stdout, re.M), result.stdout
    assert "checked LU.b: 1 N+ Activ area outside NWell, 1 substrate tie" in result.stdout


def test_absent_metal_is_not_reported_as_checked(tmp_path):
    case = next(case for case in CASES["cases"] if case["name"] == "lu_10um")
    result = run(draw(tmp_path / "lu.gds", {"TOP": case_cell(case)}))
    assert result.returncode == 0, result.stdout + result.stderr
    assert re.search(r"^checked Metal1 \(", result.stdout, re.M)
    assert re.search(r"^absent Metal3: no shapes, not checked", result.stdout, re.M)
    assert "spacing on Metal1)" in result.stdout.splitlines()[-1]


# INPUT ERRORS
def test_missing_file(tmp_path):
    result = run(tmp_path / "nothing.gds")
    assert result.returncode == 2
    assert "no GDS file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(13).randbytes(4096))
    result = run(path)
    assert result.returncode == 2, result.stdout + result.stderr
    assert "cannot read" in result.stderr


def test_two_top_cells_need_top(tmp_path):
    case = next(case for case in CASES["cases"] if case["name"] == "m2_wide_020")
    gds = draw(tmp_path / "two.gds", {"TOP": case_cell(case), "OTHER": {"shapes": [["Metal1", 0, 0, 1, 1]]}})
    result = run(gds)
    assert result.returncode == 2
    assert "--top" in result.stderr
    result = run(gds, "--top", "TOP")
    assert result.returncode == 1
    assert violations(result.stdout) == expected(case)
    result = run(gds, "--top", "NOSUCH")
    assert result.returncode == 2
    assert "no cell NOSUCH" in result.stderr


# KIT LAYER NUMBERS
KIT_NAMES = {
    "Activ": "activ_drw", "nSD:block": "nsd_block", "Metal1": "metal1_drw", "Metal2": "metal2_drw",
    "pSD": "psd_drw", "IND": "ind_drw", "Metal3": "metal3_drw", "NWell": "nwell_drw",
    "PWell:block": "pwell_block", "Metal4": "metal4_drw", "Metal5": "metal5_drw",
    "TopMetal2": "topmetal2_drw",
}


def test_case_layers_are_the_kits():
    deck = KIT / "libs.tech/klayout/tech/drc/rule_decks/layers_def.drc"
    text = deck.read_text()
    for name, (number, datatype) in CASES["layers"].items():
        match = re.search(rf"^{KIT_NAMES[name]} = get_polygons\((\d+), (\d+)\)", text, re.M)
        assert match, name
        assert (int(match[1]), int(match[2])) == (number, datatype), name
