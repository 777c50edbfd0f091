# ------------------------------------------------------------------
# test_char_profile.py    tests of the characterisation profile
# ------------------------------------------------------------------

import pytest

from tpad.char import profile
from tpad.wave import MeasureError


def lay(root, corner, cell, runs):
    """Run folders of one cell: (name, time file text or None) each, every one with a raw file."""
    for name, time in runs:
        folder = root / corner / cell / name
        folder.mkdir(parents=True)
        (folder / f"{name}.raw").write_bytes(b"")
        if time is not None:
            (folder / "ngspice.time").write_text(time)


def test_sums_runs_and_processes_of_each_cell(tmp_path):
    lay(tmp_path, "tt", "tp_inv_1", [("a", "1.50 0.25 2.0\n"), ("b", None), ("c", "0.75 0.00 1.0\n")])
    found = profile.gather(tmp_path)
    assert found[("tt", "tp_inv_1")] == [3, 2, pytest.approx(2.5)]


@pytest.mark.parametrize("slow, fast", [("tp_pad_tol25", "tp_inv_1"), ("tp_inv_1", "tp_pad_tol25")])
def test_table_leads_with_the_costliest_cell_in_either_order(tmp_path, slow, fast):
    lay(tmp_path, "tt", slow, [("a", "400 1 401")])
    lay(tmp_path, "tt", fast, [("a", "4 0 4")])
    lay(tmp_path, "ss", fast, [("a", "5 0 5")])
    lines = profile.table(profile.gather(tmp_path)).splitlines()
    assert lines[0].split()[:3] == ["cell", "tt", "runs"]
    assert lines[1].split()[0] == slow and lines[2].split()[0] == fast
    assert lines[-1].split() == ["all", "2", "405", "1", "5"]


def test_garbled_time_file_fails(tmp_path):
    lay(tmp_path, "tt", "tp_inv_1", [("a", "1.5 user 0.2\n")])
    with pytest.raises(MeasureError, match="does not hold"):
        profile.gather(tmp_path)


def test_cell_without_a_time_file_fails(tmp_path):
    lay(tmp_path, "tt", "tp_inv_1", [("a", None)])
    with pytest.raises(MeasureError, match="0 time files"):
        profile.gather(tmp_path)


def test_empty_folder_fails(tmp_path, capsys):
    assert profile.main([str(tmp_path)]) == 1
    assert "no runs" in capsys.readouterr().err


def test_cell_without_runs_fails(tmp_path):
    (tmp_path / "tt" / "tp_inv_1").mkdir(parents=True)
    with pytest.raises(MeasureError, match="holds no run"):
        profile.gather(tmp_path)
