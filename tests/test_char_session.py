# ------------------------------------------------------------------
# test_char_session.py    tests of the shared ngspice sessions
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from tpad.char.arcs import arcs
from tpad.char.cells import read_cells
from tpad.char.combinational import arc_runs, leakage_runs, measure_arc, measure_leakage
from tpad.char.corners import read_corners
from tpad.char.decks import execute
from tpad.char.pool import batches
from tpad.char.session import Session, alter_lines, structure
from tpad.wave import MeasureError

CHAR   = Path(__file__).parent / "cases" / "char"
BUFFER = CHAR / "test_buf.spice"


@pytest.fixture(scope="module")
def stand_in():
    library, cells = read_cells(CHAR / "cells.toml")
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    cell = cells["test_buf"]
    return library, cell, corner, arc_runs(library, cell, corner, arcs(cell)[0])


# ==================================================================
# Same waveforms as a deck of its own
# ==================================================================

def test_session_runs_match_their_own_decks(tmp_path, stand_in):
    library, cell, corner, runs = stand_in
    chosen = [runs[0], runs[-1], runs[4]]
    with Session(tmp_path / "session", BUFFER) as session:
        shared = [session.run(run) for run in chosen]
    for run, waves in zip(chosen, shared):
        alone = execute(run, tmp_path / "alone", BUFFER)
        assert len(waves["time"]) == len(alone["time"])
        for name, values in waves.items():
            assert np.allclose(values, alone[name], rtol=1e-9, atol=1e-15), name
        first, second = measure_arc(library, run, waves), measure_arc(library, run, alone)
        for edge in ("rise", "fall"):
            assert first[edge]["delay"] == pytest.approx(second[edge]["delay"], rel=1e-6)
            assert first[edge]["energy"] == pytest.approx(second[edge]["energy"], rel=1e-6)


def test_another_circuit_starts_a_new_process(tmp_path, stand_in):
    library, cell, corner, runs = stand_in
    leakage = leakage_runs(cell, corner)
    with Session(tmp_path, BUFFER) as session:
        session.run(runs[0])
        first = session.process
        session.run(leakage[0])
        assert session.process is not first
        low = measure_leakage(leakage[0], session.run(leakage[0]))
        high = measure_leakage(leakage[1], session.run(leakage[1]))
    assert low > 0 and high > 0 and low != high


def test_alter_sets_every_source_and_load(stand_in):
    _, _, _, runs = stand_in
    lines = alter_lines(runs[1])
    assert lines[0].startswith("alter @vpin_a[pwl] = [ 0.0p 0 ")
    assert lines[-1] == f"alter cload_y = {runs[1].loads['Y']:.6g}"


def test_batches_keep_one_circuit_and_their_size(stand_in):
    _, cell, corner, runs = stand_in
    everything = runs + leakage_runs(cell, corner)
    found = batches(everything, BUFFER, size=4)
    assert [len(batch) for batch in found] == [4, 4, 1, 2]
    assert all(len({structure(run, BUFFER) for run in batch}) == 1 for batch in found)
    assert [run.name for batch in found for run in batch] == [run.name for run in everything]


# ==================================================================
# Failing sessions
# ==================================================================

def test_garbled_netlist_fails(tmp_path, stand_in):
    _, _, _, runs = stand_in
    with pytest.raises(MeasureError, match="ngspice failed"):
        with Session(tmp_path, CHAR / "test_buf_garbled.spice") as session:
            session.run(runs[0])


def test_missing_netlist_fails(tmp_path, stand_in):
    _, _, _, runs = stand_in
    with pytest.raises(MeasureError, match="ngspice stopped .*absent.spice"):
        with Session(tmp_path, tmp_path / "absent.spice") as session:
            session.run(runs[0])


def test_run_past_its_time_fails(tmp_path, stand_in):
    _, _, _, runs = stand_in
    with pytest.raises(MeasureError, match="ran past 0.01 s"):
        with Session(tmp_path, BUFFER, timeout=0.01) as session:
            session.run(runs[-1])


def test_each_process_leaves_its_processor_time(tmp_path, stand_in):
    _, cell, corner, runs = stand_in
    leakage = leakage_runs(cell, corner)
    with Session(tmp_path, BUFFER) as session:
        session.run(runs[0])
        session.run(runs[1])
        session.run(leakage[0])
    times = sorted(path.parent.name for path in tmp_path.glob("*/ngspice.time"))
    assert times == sorted([runs[0].name, leakage[0].name])
    user, system, elapsed = (float(word) for word in (tmp_path / runs[0].name / "ngspice.time").read_text().split())
    assert 0 < user + system <= elapsed * 1.5
