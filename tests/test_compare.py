# ------------------------------------------------------------------
# test_compare.py    tests of the kit comparison tables
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from tpad import compare
from tpad.wave import MeasureError

CASES = Path(__file__).parent / "cases" / "compare"
PAIR  = compare.Pair("tp_xor2_1", "sg13g2_xor2_1", "A", "X")


@pytest.fixture(scope="module")
def own():
    return compare.read_library(CASES / "own.lib")


@pytest.fixture(scope="module")
def kit():
    return compare.read_library(CASES / "kit.lib")


def written(tmp_path, text):
    path = tmp_path / "case.lib"
    path.write_text(text)
    return path


# ==================================================================
# Table reading
# ==================================================================

def test_grid_point_is_the_entry(own):
    result = compare.figures(own, "tp_xor2_1", PAIR, 0.3e-9, 0.01e-12)
    assert result["cell_rise"] == pytest.approx(0.30e-9)
    assert result["fall_transition"] == pytest.approx(0.05e-9)


def test_between_points_by_hand(own):
    # halfway on both axes: (0.10 + 0.20 + 0.30 + 0.40) / 4
    result = compare.figures(own, "tp_xor2_1", PAIR, 0.2e-9, 0.02e-12)
    assert result["cell_rise"] == pytest.approx(0.25e-9)


def test_point_just_outside_fails(own):
    with pytest.raises(MeasureError, match="outside"):
        compare.figures(own, "tp_xor2_1", PAIR, 0.301e-9, 0.02e-12)
    with pytest.raises(MeasureError, match="outside"):
        compare.figures(own, "tp_xor2_1", PAIR, 0.2e-9, 0.0099e-12)


def test_units_read(own, kit):
    result = compare.figures(own, "tp_xor2_1", PAIR, 0.1e-9, 0.01e-12)
    assert result["area"] == 14.0
    assert result["leakage"] == pytest.approx(2.0)
    assert result["capacitances"] == {"A": pytest.approx(2e-15), "B": pytest.approx(3e-15)}


# ==================================================================
# Tables
# ==================================================================

def test_pins_listed_each_with_its_own_figure(own, kit):
    text = compare.comparison_text(own, kit, [PAIR], 0.1e-9, 0.01e-12, "test")
    rows = [line.split() for line in text.splitlines()
            if line.startswith("``tp_xor2_1``") and len(line.split()) == 4]
    assert rows == [["``tp_xor2_1``", "A", "2.00", "3.00"], ["``tp_xor2_1``", "B", "3.00", "2.00"]]


def test_other_input_pins_fail(own, tmp_path):
    text = (CASES / "kit.lib").read_text().replace("pin (B)", "pin (C)")
    other = compare.read_library(written(tmp_path, text))
    with pytest.raises(MeasureError, match="other input pins"):
        compare.comparison_text(own, other, [PAIR], 0.1e-9, 0.01e-12, "test")


def test_ratio_in_table(own, kit):
    text = compare.comparison_text(own, kit, [PAIR], 0.1e-9, 0.01e-12, "test")
    rise = next(line for line in text.splitlines() if "delay, rise" in line)
    assert rise.split()[-3:] == ["100.0", "200.0", "0.50"]


# ==================================================================
# Inputs that must fail
# ==================================================================

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no Liberty"):
        compare.read_library(tmp_path / "none.lib")


def test_garbled_file(tmp_path):
    text = (CASES / "own.lib").read_text().replace("cell (tp_xor2_1) {", "cell (tp_xor2_1 {", 1)
    with pytest.raises(MeasureError, match="does not parse"):
        compare.read_library(written(tmp_path, text))


def test_other_time_unit(tmp_path):
    text = (CASES / "own.lib").read_text().replace('"1ns"', '"1ps"')
    with pytest.raises(MeasureError, match="units"):
        compare.read_library(written(tmp_path, text))


def test_missing_cell(own):
    with pytest.raises(MeasureError, match="no cell"):
        compare.figures(own, "tp_mux2_1", PAIR, 0.1e-9, 0.01e-12)


def test_missing_arc(own):
    other = compare.Pair("tp_xor2_1", "sg13g2_xor2_1", "B", "X")
    with pytest.raises(MeasureError, match="0 default timing groups"):
        compare.figures(own, "tp_xor2_1", other, 0.1e-9, 0.01e-12)


def test_missing_capacitance(tmp_path):
    text = (CASES / "own.lib").read_text().replace("capacitance : 0.002; ", "")
    library = compare.read_library(written(tmp_path, text))
    with pytest.raises(MeasureError, match="no capacitance"):
        compare.figures(library, "tp_xor2_1", PAIR, 0.1e-9, 0.01e-12)


def test_missing_table(tmp_path):
    lines = [line for line in (CASES / "own.lib").read_text().splitlines() if "fall_transition" not in line]
    library = compare.read_library(written(tmp_path, "\n".join(lines)))
    with pytest.raises(MeasureError, match="0 fall_transition"):
        compare.figures(library, "tp_xor2_1", PAIR, 0.1e-9, 0.01e-12)


def test_unknown_cell_on_the_command(tmp_path):
    status = compare.main(["--ours", str(CASES / "own.lib"), "--kit", str(CASES / "kit.lib"),
                           "--slew-ns", "0.1", "--load-pf", "0.01", "--only", "tp_nokit_1",
                           "-o", str(tmp_path / "out.rst")])
    assert status == 1
    assert not (tmp_path / "out.rst").exists()


def test_kit_side_state_group_is_passed_over(kit):
    # kit.lib's A to X has a group for B low beside the default group
    result = compare.figures(kit, "sg13g2_xor2_1", PAIR, 0.1e-9, 0.01e-12)
    assert result["cell_rise"] == pytest.approx(0.20e-9)


def test_two_default_groups_fail(tmp_path):
    text = (CASES / "kit.lib").read_text().replace('when : "!B"; ', "")
    library = compare.read_library(written(tmp_path, text))
    with pytest.raises(MeasureError, match="2 default timing groups"):
        compare.figures(library, "sg13g2_xor2_1", PAIR, 0.1e-9, 0.01e-12)


def test_committed_table_is_current(tmp_path):
    root = Path(__file__).resolve().parents[1]
    kit = compare.kit_typical()
    status = compare.main(["--ours", str(root / "lib" / "tp_tt.lib"), "--kit", str(kit),
                           "--slew-ns", "0.1", "--load-pf", "0.01", "-o", str(tmp_path / "table.rst")])
    assert status == 0
    body = lambda path: path.read_text().splitlines()[1:]
    assert body(tmp_path / "table.rst") == body(root / "doc" / "row_compare.rst"), "make compare after make lib"
