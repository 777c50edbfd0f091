# ------------------------------------------------------------------
# test_libdiff.py    tests of the Liberty move check
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from tpad import libdiff
from tpad.wave import MeasureError

SMALL = Path(__file__).parent / "cases" / "libdiff" / "small.lib"

DELAY_ROW  = 'values ("0.05, 0.5", "0.1, 0.6");'
SLEW_ROW   = 'values ("0.02, 0.3", "0.04, 0.32");'
SETUP_ROW  = 'values ("-0.005, 0.02", "0.2, 0.3");'
ENERGY_ROW = 'values ("0.002, 0.0021", "0.0025, 0.0026");'


def changed(tmp_path, old, new, name="after.lib"):
    text = SMALL.read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def run(tmp_path, old, new):
    return libdiff.main([str(SMALL), str(changed(tmp_path, old, new))])


# ==================================================================
# Bounds of each kind
# ==================================================================

@pytest.mark.parametrize("after, code", [
    ('values ("0.05, 0.5049", "0.1, 0.6");', 0),    # 4.9 ps on 0.5 ns, 1 % is 5 ps
    ('values ("0.05, 0.5051", "0.1, 0.6");', 1),
    ('values ("0.0509, 0.5", "0.1, 0.6");', 0),     # 0.9 ps on 50 ps, the 1 ps floor holds
    ('values ("0.0511, 0.5", "0.1, 0.6");', 1),
])
def test_delay_just_inside_and_past_its_bound(tmp_path, after, code):
    assert run(tmp_path, DELAY_ROW, after) == code


@pytest.mark.parametrize("after, code", [
    ('values ("0.02, 0.3029", "0.04, 0.32");', 0),
    ('values ("0.02, 0.3031", "0.04, 0.32");', 1),
])
def test_slew_just_inside_and_past_its_bound(tmp_path, after, code):
    assert run(tmp_path, SLEW_ROW, after) == code


@pytest.mark.parametrize("after, code", [
    ('values ("-0.0059, 0.02", "0.2, 0.3");', 0),   # a negative limit moves against the 1 ps floor
    ('values ("-0.0061, 0.02", "0.2, 0.3");', 1),
    ('values ("-0.005, 0.02", "0.2, 0.3031");', 1),
])
def test_constraint_just_inside_and_past_its_bound(tmp_path, after, code):
    assert run(tmp_path, SETUP_ROW, after) == code


@pytest.mark.parametrize("after, code", [
    ("capacitance : 0.00209;", 0),                  # 0.09 fF, the 0.1 fF floor holds
    ("capacitance : 0.00211;", 1),
])
def test_capacitance_just_inside_and_past_its_floor(tmp_path, after, code):
    assert run(tmp_path, "capacitance : 0.002;", after) == code


@pytest.mark.parametrize("after, code", [
    ('values ("0.0020198, 0.0021", "0.0025, 0.0026");', 0),
    ('values ("0.0020202, 0.0021", "0.0025, 0.0026");', 1),
])
def test_energy_has_no_floor(tmp_path, after, code):
    assert run(tmp_path, ENERGY_ROW, after) == code


@pytest.mark.parametrize("old, new, code", [
    ("value : 120;", "value : 121.19;", 0),
    ("value : 120;", "value : 121.21;", 1),
    ("cell_leakage_power : 100;", "cell_leakage_power : 98.9;", 1),
])
def test_leakage_just_inside_and_past_its_bound(tmp_path, old, new, code):
    assert run(tmp_path, old, new) == code


# ==================================================================
# The largest move, whichever entry holds it
# ==================================================================

@pytest.mark.parametrize("after, index", [
    ('values ("0.0504, 0.5", "0.1, 0.602");', 0),   # 0.4 of its bound at [0], 0.33 at [3]
    ('values ("0.0502, 0.5", "0.1, 0.604");', 3),   # 0.2 at [0], 0.67 at [3]
])
def test_largest_move_in_either_order(tmp_path, after, index):
    found = libdiff.moves(libdiff.read(SMALL), libdiff.read(changed(tmp_path, DELAY_ROW, after)))
    move = libdiff.largest(found, "delay")
    assert move.where.endswith(f"cell_rise(t2x2)/values[{index}]")


def test_report_names_every_kind(tmp_path):
    found = libdiff.moves(libdiff.read(SMALL), libdiff.read(SMALL))
    text = libdiff.report(found)
    for kind in libdiff.KINDS:
        assert f"\n{kind} " in text


# ==================================================================
# Inputs that must fail
# ==================================================================

@pytest.mark.parametrize("old, new, message", [
    ('index_1 ("0.02, 0.4");', 'index_1 ("0.02, 0.5");', "index_1"),
    ("area : 5.4432;", "area : 5.5;", "area"),
    (DELAY_ROW, 'values ("0.05, 0.5", "0.1");', "holds 4 values"),
    (DELAY_ROW, 'values ("0.05, 0.5", "0.1, high");', "not a list of numbers"),
    ('        rise_transition (t2x2) {', '        fall_transition (t2x2) {', "groups"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "units"),
    ("  cell (flop) {", "  cell (flop) {\n    dont_use : true;", "attributes"),
])
def test_changed_structure_fails(tmp_path, old, new, message):
    with pytest.raises(MeasureError, match=message):
        libdiff.moves(libdiff.read(SMALL), libdiff.read(changed(tmp_path, old, new)))


def test_missing_file_fails(tmp_path, capsys):
    assert libdiff.main([str(SMALL), str(tmp_path / "absent.lib")]) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.read_text()[:900])
    assert libdiff.main([str(SMALL), str(path)]) == 1
    assert "does not parse" in capsys.readouterr().err
