# ------------------------------------------------------------------
# test_char_fingers.py    tests of the finger merge
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tpad.char.arcs import arcs
from tpad.char.cells import read_cells
from tpad.char.combinational import arc_runs, measure_arc
from tpad.char.command import main
from tpad.char.corners import read_corners
from tpad.char.fingers import merge, merged_netlist
from tpad.char.session import Session
from tpad.wave import MeasureError

CHAR    = Path(__file__).parent / "cases" / "char"
FINGERS = CHAR / "test_buf_fingers.spice"


def transistors(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


# ==================================================================
# Merge
# ==================================================================

def test_fingers_of_one_set_become_one_transistor():
    text, before, after = merge(FINGERS.read_text())
    assert (before, after) == (7, 5)
    found = {words[0]: words for words in transistors(text)}
    assert sorted(found) == ["XN1", "XN2A", "XN2C", "XP1", "XP2A"]
    # XP2B has drain and source the other way round, XN2B already two fingers
    assert found["XP2A"][-1] == "m=2" and found["XN2A"][-1] == "m=3"
    assert not any(word.startswith("m=") for word in found["XN2C"] + found["XP1"])
    assert "CY      Y    VSS  1f" in text.splitlines()


@pytest.mark.parametrize("old, new, message", [
    ("XP1     MID  A    VDD  VDD  sg13_lv_pmos  w=1u", "XP1     MID  A    VDD  VDD  sg13_lv_pmos  w 1u", "not a parameter"),
    ("w=1u    l=0.13u  ad=0.34p as=0.34p pd=2.68u ps=2.68u\nXN1", "w=1u ad=0.34p\nXN1", r"lacks \['l'\]"),
    ("CY      Y    VSS  1f", "CY      Y    VSS\n+ 1f", "continues lines"),
])
def test_garbled_transistor_line_fails(old, new, message):
    text = FINGERS.read_text()
    assert old in text
    with pytest.raises(MeasureError, match=message):
        merge(text.replace(old, new, 1))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="no netlist"):
        merged_netlist(tmp_path / "absent.spice", tmp_path / "out")


def test_merged_copy_names_its_counts(tmp_path):
    path = merged_netlist(FINGERS, tmp_path)
    assert path == tmp_path / FINGERS.name
    assert path.read_text().startswith("* test_buf_fingers.spice with 7 transistors merged into 5")


# ==================================================================
# Same waveforms before and after the merge
# ==================================================================

def test_merged_fingers_simulate_as_the_fingers_do(tmp_path):
    library, cells = read_cells(CHAR / "cells.toml")
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    cell = cells["test_buf"]
    run = arc_runs(library, cell, corner, arcs(cell)[0])[5]
    with Session(tmp_path / "fingers", FINGERS) as session:
        apart = session.run(run)
    with Session(tmp_path / "merged", merged_netlist(FINGERS, tmp_path / "netlists")) as session:
        together = session.run(run)
    # the step control may take another point, so the waveforms are compared on one grid
    grid = np.linspace(0.0, run.stop, 4001)
    for name in ("v(y)", "v(a)"):
        moved = np.interp(grid, apart["time"], apart[name]) - np.interp(grid, together["time"], together[name])
        assert np.abs(moved).max() < 2e-3, name
    first, second = measure_arc(library, run, apart), measure_arc(library, run, together)
    for edge in ("rise", "fall"):
        assert first[edge]["delay"] == pytest.approx(second[edge]["delay"], rel=1e-3)
        assert first[edge]["slew"] == pytest.approx(second[edge]["slew"], rel=1e-3)
        assert first[edge]["energy"] == pytest.approx(second[edge]["energy"], rel=1e-3)


# ==================================================================
# Cells that ask for the merge
# ==================================================================

def with_merge(tmp_path, value):
    text = (CHAR / "cells.toml").read_text()
    old = "settle_ns_per_pf = 0.1\n"
    assert old in text
    path = tmp_path / "cells.toml"
    path.write_text(text.replace(old, old + f"merge_fingers    = {value}\n", 1))
    return path


def test_only_a_cell_that_asks_is_merged(tmp_path):
    (tmp_path / "test_buf.spice").write_text(FINGERS.read_text())
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(with_merge(tmp_path, "true")),
                 "--corner", "tt", "--netlist", str(tmp_path / "{cell}.spice"), "--folder", str(tmp_path / "run"),
                 "-o", str(tmp_path / "test_tt.lib")])
    assert code == 0
    merged = tmp_path / "run" / "netlists" / "test_buf.spice"
    assert "merged into 5" in merged.read_text().splitlines()[0]
    deck = next((tmp_path / "run" / "tt" / "test_buf").glob("combinational_*/*.cir")).read_text()
    assert f".include {merged.resolve()}" in deck

    _, cells = read_cells(CHAR / "cells.toml")
    assert cells["test_buf"].merge_fingers is False


@pytest.mark.parametrize("value", ["1", '"yes"'])
def test_merge_flag_that_is_no_boolean_fails(tmp_path, value):
    with pytest.raises(MeasureError, match="merge_fingers is true or false"):
        read_cells(with_merge(tmp_path, value))
