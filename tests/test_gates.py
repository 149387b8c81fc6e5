from pathlib import Path

import pytest

from arl import gates

CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="module")
def cells():
    return gates.read_cells(gates.DEFAULT_CELLS)


def convert(name, cells):
    return gates.convert((CASES / name).read_text(), cells, source="tiny.v")


def test_kit_port_order(cells):
    assert cells["sg13g2_dfrbpq_1"].ports == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert cells["sg13g2_dfrbp_1"].outputs == {"Q", "Q_N"}


def test_known_answer(cells):
    assert convert("ctrl_tiny.v", cells) == (CASES / "ctrl_tiny.spice").read_text()


def test_main_writes_file(tmp_path):
    output = tmp_path / "tiny.spice"
    assert gates.main([str(CASES / "ctrl_tiny.v"), str(output)]) == 0
    assert output.read_text().splitlines()[1:] == (CASES / "ctrl_tiny.spice").read_text().splitlines()[1:]


def test_unknown_cell(cells):
    with pytest.raises(gates.ConversionError, match="sg13g2_inv_3 is not in the kit"):
        convert("ctrl_unknown.v", cells)


def test_garbled_line(cells):
    with pytest.raises(gates.ConversionError, match="line 8: cannot parse"):
        convert("ctrl_garbled.v", cells)


def test_constant_needs_tie_cell(cells):
    with pytest.raises(gates.ConversionError, match="tie cell"):
        convert("ctrl_constant.v", cells)


def test_unknown_pin(cells):
    text = "module m(a, y);\n input a;\n output y;\n sg13g2_inv_1 g (.A(a), .Z(y));\nendmodule\n"
    with pytest.raises(gates.ConversionError, match="has no pin Z"):
        gates.convert(text, cells)


def test_unconnected_input(cells):
    text = "module m(a, y);\n input a;\n output y;\n sg13g2_nand2_1 g (.A(a), .Y(y));\nendmodule\n"
    with pytest.raises(gates.ConversionError, match="input B of g is unconnected"):
        gates.convert(text, cells)


def test_assign_between_ports(cells):
    text = "module m(a, y);\n input a;\n output y;\n assign y = a;\nendmodule\n"
    with pytest.raises(gates.ConversionError, match="insbuf"):
        gates.convert(text, cells)


def test_missing_cell_netlist(tmp_path):
    with pytest.raises(gates.ConversionError, match="cannot read"):
        gates.read_cells(tmp_path / "nokit.cdl")


def test_main_reports_error(tmp_path, capsys):
    assert gates.main([str(CASES / "ctrl_unknown.v"), str(tmp_path / "out.spice")]) == 1
    assert "sg13g2_inv_3" in capsys.readouterr().err
