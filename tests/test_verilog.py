# ------------------------------------------------------------------
# test_verilog.py    tests of the Verilog models from Liberty
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from tpad import verilog
from tpad.char.arcs import parsed
from tpad.char.command import main

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "tests" / "cases" / "char"


# ==================================================================
# Functions
# ==================================================================

@pytest.mark.parametrize("function, text", [
    ("!PAD",    "!PAD"),
    ("A^B",     "A ^ B"),
    ("(A&B)|C", "(A & B) | C"),
    ("A'",      "!A"),
])
def test_expression(function, text):
    assert verilog.expression(parsed(function)) == text


# ==================================================================
# Model of the stand-in buffer
# ==================================================================

@pytest.fixture(scope="module")
def liberty(tmp_path_factory):
    folder = tmp_path_factory.mktemp("buffer")
    output = folder / "test_tt.lib"
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "cells.toml"),
                 "--corner", "tt", "--netlist", str(CHAR / "{cell}.spice"), "--folder", str(folder / "run"),
                 "-o", str(output)])
    assert code == 0
    return output


def write_model(liberty, folder, cells="cells.toml"):
    return verilog.main(["--cells", str(CHAR / cells), "--liberty", str(liberty), "--folder", str(folder)])


def middle_entry(timing, name):
    """Entry at 0.2 ns and 0.01 pF, the middle of the stand-in's three by three grid."""
    values = timing.get_groups(name)[0].get_array("values")
    assert values.shape == (3, 3)
    return values[1, 1]


def test_model_has_assign_and_middle_delays(liberty, tmp_path):
    assert write_model(liberty, tmp_path) == 0
    text = (tmp_path / "test_buf.v").read_text()
    assert re.search(r"^\s+assign Y\s+= A;$", text, re.MULTILINE)

    cell = parse_liberty(liberty.read_text()).get_groups("cell")[0]
    output = next(pin for pin in cell.get_groups("pin") if str(pin.args[0]) == "Y")
    timing = output.get_groups("timing")[0]
    rise, fall = middle_entry(timing, "cell_rise"), middle_entry(timing, "cell_fall")
    paths = [line.strip() for line in text.splitlines() if "=>" in line]
    assert paths == [f"(A => Y) = ({rise:.3f}, {fall:.3f});"]


def test_liberty_without_the_cell_writes_nothing(liberty, tmp_path):
    folder = tmp_path / "verilog"
    assert write_model(liberty, folder, cells="xor.toml") == 1
    assert not folder.exists()


def test_missing_liberty_writes_nothing(tmp_path):
    folder = tmp_path / "verilog"
    assert write_model(tmp_path / "absent.lib", folder) == 1
    assert not folder.exists()


def test_filler_model_has_supplies_and_no_logic(tmp_path):
    liberty = tmp_path / "fill_tt.lib"
    assert main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "fillers.toml"),
                 "--corner", "tt", "--netlist", str(tmp_path / "{cell}.spice"),
                 "--folder", str(tmp_path / "run"), "-o", str(liberty)]) == 0
    assert write_model(liberty, tmp_path / "verilog", cells="fillers.toml") == 0
    text = (tmp_path / "verilog" / "test_fill.v").read_text()
    assert "module test_fill (VDD, VSS);" in text
    assert "assign" not in text and "specify" not in text
