# ------------------------------------------------------------------
# test_char_session.py    tests of the shared ngspice sessions
# ------------------------------------------------------------------

from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from tpad.char.arcs import arcs
from tpad.char.cells import read_cells
from tpad.char.combinational import arc_runs, leakage_runs, measure_arc, measure_leakage
from tpad.char.corners import read_corners
from tpad.char.decks import Run, analysis_commands, execute, fine_at, pieces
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


# ==================================================================
# Step limit switched between pieces
# ==================================================================

def timed(windows, stop=10e-9, step=10e-12):
    return SimpleNamespace(analysis="tran", stop=stop, meta=dict(max_step=step, fine=windows))


def test_pieces_alternate_between_windows():
    assert pieces(timed([(1e-9, 3e-9), (6e-9, 8e-9)])) == [
        (0.0, 1e-9, False), (1e-9, 3e-9, True), (3e-9, 6e-9, False), (6e-9, 8e-9, True), (8e-9, 10e-9, False)]


@pytest.mark.parametrize("windows", [[(6e-9, 8e-9), (1e-9, 3e-9)], [(1e-9, 3e-9), (6e-9, 8e-9)]])
def test_windows_in_either_order_give_the_same_pieces(windows):
    assert [fine for _, _, fine in pieces(timed(windows))] == [False, True, False, True, False]


@pytest.mark.parametrize("gap, count", [(0.19e-9, 3), (0.21e-9, 5)])
def test_gap_shorter_than_twenty_steps_stays_fine(gap, count):
    assert len(pieces(timed([(1e-9, 3e-9), (3e-9 + gap, 8e-9)]))) == count


def test_windows_past_the_stop_are_clipped_and_a_short_head_is_fine():
    assert pieces(timed([(0.1e-9, 4e-9), (9e-9, 12e-9)])) == [(0.0, 4e-9, True), (4e-9, 9e-9, False), (9e-9, 10e-9, True)]


@pytest.mark.parametrize("windows, step", [(None, 10e-12), ([(1e-9, 3e-9)], 200e-12)])
def test_run_without_windows_or_with_a_coarse_limit_is_fine_throughout(windows, step):
    run = timed(windows or [], step=step)
    assert pieces(run) == [(0.0, 10e-9, True)]
    assert fine_at(run, 5e-9)
    assert analysis_commands(run, "save a")[-1] == f"tran {step * 1e12:.3g}p 10000.0p 0 {step * 1e12:.3g}p"


def test_commands_stop_at_each_piece_and_switch_the_limit():
    commands = analysis_commands(timed([(1e-9, 3e-9)]), "save a")
    assert commands[:5] == ["delete all", "save a", "stop after 1", "set nostepsizelimit", "tran 10p 10000.0p"]
    assert commands[5:] == ["delete all", "stop when time > 1000.0p", "set nostepsizelimit", "resume",
                            "delete all", "stop when time > 3000.0p", "unset nostepsizelimit", "resume",
                            "delete all", "set nostepsizelimit", "resume"]
    assert not fine_at(timed([(1e-9, 3e-9)]), 0.5e-9) and fine_at(timed([(1e-9, 3e-9)]), 2e-9)


def test_windowed_run_leaves_its_step_limit_between_edges(tmp_path, stand_in):
    _, _, _, runs = stand_in
    start, half = runs[0].meta["start"], runs[0].meta["half"]
    run = Run(runs[0].name, runs[0].cell, runs[0].corner, runs[0].stimuli, runs[0].loads, runs[0].stop,
              meta={**runs[0].meta, "fine": [(start, start + half / 2), (start + half, start + 1.5 * half)]})
    assert [fine for _, _, fine in pieces(run)] == [False, True, False, True, False]
    with Session(tmp_path, BUFFER) as session:
        waves = session.run(run)
    time = waves["time"]
    steps = np.diff(time)
    fine = np.array([fine_at(run, start) and fine_at(run, end) for start, end in zip(time[:-1], time[1:])])
    middle = (time[1:] > run.meta["fine"][0][1]) & (time[1:] < run.meta["fine"][1][0])
    assert steps[fine].max() <= run.meta["max_step"] * 1.001
    assert steps[middle].max() > 2 * run.meta["max_step"]
