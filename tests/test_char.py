# ------------------------------------------------------------------
# test_char.py    tests of the Liberty characteriser
# ------------------------------------------------------------------

import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from tpad import wave
from tpad.char import pool
from tpad.char.arcs import Arc, Side, arcs, leakage_states, when_text
from tpad.char.cells import Library, read_cells
from tpad.char.combinational import arc_runs, capacitance_runs, driven_load, measure_capacitance, measure_disable
from tpad.char.command import main
from tpad.char.corners import Corner, header_text, read_corners
from tpad.char.decks import Run, shared_runs
from tpad.char.measure import charged, transition
from tpad.char.plan import worst_table
from tpad.char.pool import Plan, Shared
from tpad.wave import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CHAR = ROOT / "tests" / "cases" / "char"

VDD     = 1.2
LIBRARY = Library("test", 50, 50, 20, 80, 20e-12)

# ramps of VDD per nanosecond from 1 ns: 50 % falls at 1.5 ns, 20 % to 80 % takes 0.6 ns
TIME  = np.arange(0.0, 3e-9, 1e-12)
SLOPE = VDD / 1e-9


def characterise(folder, netlist):
    """tpad.char on the stand-in buffer at tt; its exit code and the Liberty path."""
    output = folder / "lib" / "test_tt.lib"
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "cells.toml"),
                 "--corner", "tt", "--netlist", str(netlist), "--folder", str(folder / "run"),
                 "-o", str(output)])
    return code, output


# ==================================================================
# Threshold crossings
# ==================================================================

def rising(peak):
    return np.clip(SLOPE * (TIME - 1e-9), 0.0, peak)


def falling(floor):
    return np.clip(VDD - SLOPE * (TIME - 1e-9), floor, VDD)


def test_rise_just_past_80_percent_gives_a_slew():
    cross, slew = transition(TIME, rising(0.8 * VDD + 1e-3), True, 0.5e-9, LIBRARY, VDD)
    assert cross == pytest.approx(1.5e-9, abs=1e-13)
    assert slew == pytest.approx(0.6e-9, abs=1e-13)


def test_rise_short_of_80_percent_fails():
    with pytest.raises(MeasureError):
        transition(TIME, rising(0.8 * VDD - 1e-3), True, 0.5e-9, LIBRARY, VDD)


def test_fall_just_past_20_percent_gives_a_slew():
    cross, slew = transition(TIME, falling(0.2 * VDD - 1e-3), False, 0.5e-9, LIBRARY, VDD)
    assert cross == pytest.approx(1.5e-9, abs=1e-13)
    assert slew == pytest.approx(0.6e-9, abs=1e-13)


def test_fall_short_of_20_percent_fails():
    with pytest.raises(MeasureError):
        transition(TIME, falling(0.2 * VDD + 1e-3), False, 0.5e-9, LIBRARY, VDD)


def windowed(end):
    """A run whose step limit holds from 0.9 ns to end, of a 3 ns run."""
    return SimpleNamespace(analysis="tran", stop=3e-9, meta=dict(max_step=1e-12, fine=[(0.9e-9, end)]))


@pytest.mark.parametrize("end, passes", [(1.81e-9, True), (1.79e-9, False)])
def test_edge_must_end_inside_its_fine_window(end, passes):
    # the rise reaches 80 % at 1.8 ns
    if passes:
        transition(TIME, rising(VDD), True, 0.5e-9, LIBRARY, VDD, windowed(end))
    else:
        with pytest.raises(MeasureError, match="past the run's fine window"):
            transition(TIME, rising(VDD), True, 0.5e-9, LIBRARY, VDD, windowed(end))


def test_fall_just_past_50_percent_crosses():
    cross = wave.crossing(TIME, falling(0.5 * VDD - 1e-3), 0.5 * VDD, False, 0.5e-9)
    assert cross == pytest.approx(1.5e-9, abs=1e-13)


def test_fall_short_of_50_percent_fails():
    with pytest.raises(MeasureError):
        wave.crossing(TIME, falling(0.5 * VDD + 1e-3), 0.5 * VDD, False, 0.5e-9)
    with pytest.raises(MeasureError):
        transition(TIME, falling(0.5 * VDD + 1e-3), False, 0.5e-9, LIBRARY, VDD)


# ==================================================================
# Disable by the held pin's current
# ==================================================================

def disable_run(driven, floor):
    """A held output carrying driven amperes until 1.3 ns, then falling to floor by 1.5 ns.

    The source ramps from 1 ns in 0.5 ns, so its 50 % point is at 1.25 ns.
    """
    current = np.interp(TIME, [0.0, 1.3e-9, 1.5e-9, 3e-9], [driven, driven, floor, floor])
    side = Side((("I", 1),), 1, False)
    arc = Arc("EN", "PAD", "three_state_disable", (side,))
    run = SimpleNamespace(name="disable", corner=SimpleNamespace(vdd=VDD),
                          meta=dict(arc=arc, side=side, start=1e-9, ramp=0.5e-9))
    return run, {"time": TIME, "i(vhold)": current}


def test_disable_just_past_a_tenth_gives_a_delay():
    run, waves = disable_run(-10e-3, -0.99e-3)
    figures = measure_disable(LIBRARY, run, waves)["fall"]
    assert figures["delay"] == pytest.approx(1.3e-9 + 0.2e-9 * 9.0 / 9.01 - 1.25e-9, abs=2e-12)
    assert figures["slew"] == pytest.approx(0.2e-9 * 6.0 / 9.01, abs=2e-12)


def test_disable_short_of_a_tenth_fails():
    run, waves = disable_run(10e-3, 1.01e-3)
    with pytest.raises(MeasureError):
        measure_disable(LIBRARY, run, waves)


def test_disable_of_an_undriven_pin_fails():
    run, waves = disable_run(0.5e-6, 0.0)
    with pytest.raises(MeasureError):
        measure_disable(LIBRARY, run, waves)


# ==================================================================
# Settled currents under trapezoidal ringing
# ==================================================================

def test_capacitance_ignores_a_current_that_alternates_after_the_edge():
    """50 fF charged on each edge, then 5 uA alternating in sign every 10 ps step."""
    time = np.arange(0.0, 7.11e-9, 10e-12)
    charge = 50e-15 * VDD
    current = np.zeros_like(time)
    for start, sign in ((1e-9, 1.0), (4e-9, -1.0)):
        inside = (time >= start) & (time < start + 0.1e-9)
        current[inside] = sign * charge / 0.1e-9
        after = np.nonzero(time >= start + 0.2e-9)[0]
        current[after] = np.where(after % 2, 5e-6, -5e-6)
    run = SimpleNamespace(corner=SimpleNamespace(vdd=VDD), meta=dict(pin="A", start=1e-9, half=3e-9))
    result = measure_capacitance(run, {"time": time, "i(vpin_a)": -current})
    assert result["rise"] == pytest.approx(50e-15, rel=0.02)
    assert result["fall"] == pytest.approx(50e-15, rel=0.02)


def test_energy_leaves_out_every_load_that_rises_and_none_that_falls():
    time = np.linspace(0.0, 4e-9, 401)
    up = np.clip((time - 1e-9) * VDD / 0.5e-9, 0.0, VDD)
    run = SimpleNamespace(corner=SimpleNamespace(vdd=VDD), loads={"PAD": 1e-12, "ZN": 1e-14, "Y": 2e-14})
    waves = {"time": time, "v(pad)": up, "v(zn)": VDD - up, "v(y)": up}
    assert charged(run, waves, 0.5e-9, 3.5e-9) == pytest.approx((1e-12 + 2e-14) * VDD * VDD)
    assert charged(run, waves, 2e-9, 3.5e-9) == 0.0


# ==================================================================
# Worst over side states
# ==================================================================

@pytest.mark.parametrize("delays", [(1e-10, 3e-10), (3e-10, 1e-10)])
def test_worst_table_takes_the_larger_side_in_either_order(delays):
    runs = [SimpleNamespace(meta=dict(slew=0, load=0, arc="A->Y", side=side)) for side in (0, 1)]
    figures = [{"rise": {"delay": delay}} for delay in delays]
    table = worst_table(runs, figures, "rise", "delay")
    assert table.shape == (1, 1)
    assert table[0, 0] == 3e-10


# ==================================================================
# Shared runs and the pooled tasks
# ==================================================================

@pytest.mark.parametrize("loads", [{"ZN": 1e-14, "PAD": 1e-12}, {"PAD": 1e-12, "ZN": 1e-14}])
def test_driven_load_is_the_largest_in_either_order(loads):
    assert driven_load(loads, "I") == 1e-12


def test_driven_load_leaves_out_the_source():
    assert driven_load({"PAD": 1e-12, "ZN": 1e-14}, "PAD") == 1e-14
    assert driven_load({"PAD": 1e-12}, "PAD") == 0.0


def test_capacitance_runs_of_the_xor_are_its_arc_runs():
    library, cells = read_cells(ROOT / "tpad" / "cells.toml")
    cell, corner = cells["tp_xor2_1"], Corner("tt", "tt", 1.2, 25.0)
    timing = [run for arc in arcs(cell) for run in arc_runs(library, cell, corner, arc)]
    caps = capacitance_runs(library, cell, corner)
    unique, serves = shared_runs(timing + caps, CHAR / "test_buf.spice")
    assert len(unique) == len(timing)
    assert [unique[index].name for index in serves[len(timing):]] == [
        f"combinational_{pin}_X_s{side}_0_0" for pin in "AB" for side in (0, 1)]


def test_pad_runs_to_pad_and_to_zn_differ_by_their_step_limit():
    library, cells = read_cells(ROOT / "tpad" / "cells.toml")
    cell, corner = cells["tp_pad_tol25"], Corner("tt", "tt", 1.2, 25.0)
    found = {(arc.source, arc.target): arc for arc in arcs(cell) if arc.kind == "combinational"}
    to_pad = arc_runs(library, cell, corner, found[("I", "PAD")])
    to_zn = arc_runs(library, cell, corner, found[("I", "ZN")])
    unique, serves = shared_runs(to_pad + to_zn, CHAR / "test_buf.spice")
    assert len(unique) == len(to_pad) + len(to_zn)
    assert to_pad[0].stimuli == to_zn[0].stimuli and to_pad[0].loads == to_zn[0].loads


def test_runs_that_time_pad_take_its_step_limit():
    library, cells = read_cells(ROOT / "tpad" / "cells.toml")
    cell, corner = cells["tp_pad_tol25"], Corner("tt", "tt", 1.2, 25.0)
    steps = {}
    for arc in arcs(cell):
        for run in arc_runs(library, cell, corner, arc):
            steps.setdefault((arc.target, arc.kind), set()).add(round(run.meta["max_step"] * 1e15))
    steps["capacitance"] = {round(run.meta["max_step"] * 1e15) for run in capacitance_runs(library, cell, corner)}
    assert steps[("PAD", "combinational")] == steps[("PAD", "three_state_enable")] == {50000}
    # a tenth of the ramps of 0.05 ns and 0.3 ns slews, then the library's 20 ps
    assert steps[("ZN", "combinational")] == {8330, 20000}
    assert steps[("PAD", "three_state_disable")] == {8330, 20000}
    assert steps["capacitance"] == {8330, 20000}


@pytest.mark.parametrize("pin, text, message", [
    ("Y", "max_step_ps = 0\n", "above zero"),
    ("Y", "max_step_ps = -5\n", "above zero"),
    ("A", "max_step_ps = 50\n", "on an output or inout"),
    ("Y", "max_step_ps = \"fifty\"\n", "fifty"),
])
def test_bad_pin_step_limit_fails(tmp_path, pin, text, message):
    source = (CHAR / "cells.toml").read_text()
    old = f"[cell.pins.{pin}]\n"
    assert old in source
    path = tmp_path / "cells.toml"
    path.write_text(source.replace(old, old + text, 1))
    with pytest.raises(MeasureError, match=message):
        read_cells(path)


def test_runs_one_load_apart_are_not_shared():
    library, cells = read_cells(CHAR / "cells.toml")
    cell, corner = cells["test_buf"], Corner("tt", "tt", 1.2, 25.0)
    run = arc_runs(library, cell, corner, arcs(cell)[0])[0]
    other = Run("other", cell, corner, run.stimuli, {"Y": run.loads["Y"] * 1.001}, run.stop, meta=run.meta)
    unique, serves = shared_runs([run, other], CHAR / "test_buf.spice")
    assert len(unique) == 2 and serves == [0, 1]


def test_pool_hands_each_cell_its_own_results_with_chains_first():
    started = []

    def task(label):
        def run():
            started.append(label)
            return label
        return run

    plans = {
        "comb": Plan([task("c0"), task("c1")], lambda results: results),
        "fill": None,
        "flop": Plan([task("chain"), task("f1")], lambda results: results, leading=1),
    }
    results = pool.characterise(plans, 1)
    assert results == {"comb": ["c0", "c1"], "fill": None, "flop": ["chain", "f1"]}
    assert started[0] == "chain"


def test_pool_fails_with_its_first_failing_task():
    def fail():
        raise MeasureError("run failed")

    plans = {"comb": Plan([lambda: 1, fail], lambda results: results)}
    with pytest.raises(MeasureError, match="run failed"):
        pool.characterise(plans, 2)


def test_shared_value_is_computed_once_across_threads():
    calls = []

    def compute(key):
        calls.append(key)
        return key * 2

    shared = Shared(compute)
    with ThreadPoolExecutor(max_workers=4) as pool:
        values = list(pool.map(lambda key: shared[key], [1, 2, 1, 2, 1, 2]))
    assert values == [2, 4, 2, 4, 2, 4]
    assert sorted(calls) == [1, 2]


def test_shared_value_that_fails_raises():
    def compute(key):
        raise MeasureError(f"no reference {key}")

    with pytest.raises(MeasureError, match="no reference 3"):
        Shared(compute)[3]


# ==================================================================
# Arcs from the functions
# ==================================================================

@pytest.fixture(scope="module")
def pad():
    _, cells = read_cells(ROOT / "tpad" / "cells.toml")
    return cells["tp_pad_tol25"]


@pytest.fixture(scope="module")
def pad_arcs(pad):
    return {(arc.source, arc.target, arc.kind): arc for arc in arcs(pad)}


def sides_of(arc):
    return [(side.levels, side.value) for side in arc.sides]


def test_pad_has_five_arcs(pad_arcs):
    assert set(pad_arcs) == {
        ("I",   "PAD", "combinational"),
        ("EN",  "PAD", "three_state_enable"),
        ("EN",  "PAD", "three_state_disable"),
        ("I",   "ZN",  "combinational"),
        ("PAD", "ZN",  "combinational"),
    }


def test_pad_transmit_arc(pad_arcs):
    arc = pad_arcs[("I", "PAD", "combinational")]
    assert arc.sense == "positive_unate"
    assert sides_of(arc) == [({"EN": 0}, 1)]


def test_pad_enable_arcs(pad_arcs):
    enable = pad_arcs[("EN", "PAD", "three_state_enable")]
    assert enable.sense == "negative_unate"
    assert sides_of(enable) == [({"I": 0}, 0), ({"I": 1}, 1)]
    assert not any(side.rising for side in enable.sides)
    assert pad_arcs[("EN", "PAD", "three_state_disable")].sense == "positive_unate"


def test_pad_receive_arcs(pad_arcs):
    loopback = pad_arcs[("I", "ZN", "combinational")]
    assert loopback.sense == "negative_unate"
    assert sides_of(loopback) == [({"EN": 0}, 0)]

    receive = pad_arcs[("PAD", "ZN", "combinational")]
    assert receive.sense == "negative_unate"
    assert sides_of(receive) == [({"EN": 1, "I": 0}, 0), ({"EN": 1, "I": 1}, 0)]


def test_pad_leakage_states(pad):
    texts = [when_text(pad, state) for state in leakage_states(pad)]
    assert sorted(texts) == sorted(["!I&!EN&!PAD", "!I&EN&!PAD", "!I&EN&PAD",
                                    "I&!EN&PAD", "I&EN&!PAD", "I&EN&PAD"])


def test_xor_arcs_are_non_unate_with_two_sides():
    _, cells = read_cells(CHAR / "xor.toml")
    found = arcs(cells["test_xor2"])
    assert [(arc.source, arc.target, arc.kind) for arc in found] == [("A", "Y", "combinational"),
                                                                      ("B", "Y", "combinational")]
    for arc, other in zip(found, ("B", "A")):
        assert arc.sense == "non_unate"
        assert sides_of(arc) == [({other: 0}, 1), ({other: 1}, 0)]


@pytest.fixture(scope="module")
def row_cells():
    _, cells = read_cells(ROOT / "tpad" / "cells.toml")
    return cells


def test_row_xor_arcs_are_non_unate_with_both_levels_of_the_other_input(row_cells):
    found = {(arc.source, arc.kind): arc for arc in arcs(row_cells["tp_xor2_1"])}
    assert set(found) == {("A", "combinational"), ("B", "combinational")}
    assert sides_of(found[("A", "combinational")]) == [({"B": 0}, 1), ({"B": 1}, 0)]
    assert sides_of(found[("B", "combinational")]) == [({"A": 0}, 1), ({"A": 1}, 0)]
    assert all(arc.sense == "non_unate" for arc in found.values())


def test_row_mux_arcs(row_cells):
    found = {arc.source: arc for arc in arcs(row_cells["tp_mux2_1"])}
    assert set(found) == {"A0", "A1", "S"}
    assert found["A0"].sense == "positive_unate"
    assert sides_of(found["A0"]) == [({"A1": 0, "S": 0}, 1), ({"A1": 1, "S": 0}, 1)]
    assert sides_of(found["A1"]) == [({"A0": 0, "S": 1}, 1), ({"A0": 1, "S": 1}, 1)]
    # the select moves X only where the data inputs differ, one way for each
    assert found["S"].sense == "non_unate"
    assert sides_of(found["S"]) == [({"A0": 0, "A1": 1}, 1), ({"A0": 1, "A1": 0}, 0)]
    assert len(leakage_states(row_cells["tp_mux2_1"])) == 8


# ==================================================================
# Corners of the sign-off configuration
# ==================================================================

def test_lib_only_corner_merges_into_the_locked_one():
    corners = read_corners(CHAR / "signoff.toml")
    assert set(corners) == {"tt", "ss"}
    assert corners["tt"] == Corner("tt", "tt", 1.2, 25.0, "rshunt=1e14")
    assert corners["ss"].options == "rshunt=1e14"


def test_header_carries_the_substituted_shunt():
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    assert ".option seed=1 rshunt=1e14" in header_text(corner).splitlines()


@pytest.mark.parametrize("config, message", [
    ("unknown_variable.toml", r"\$gshunt"),
    ("lib_only_corner.toml",  "corner ff lacks a process"),
    ("missing_include.toml",  "absent.toml"),
    ("absent.toml",           "absent.toml"),
])
def test_bad_configuration_fails(config, message):
    with pytest.raises(MeasureError, match=message):
        read_corners(CHAR / config)


# ==================================================================
# Failing runs
# ==================================================================

@pytest.mark.parametrize("netlist, message", [
    ("absent.spice",           "no netlist"),
    ("test_buf_garbled.spice", "ngspice failed"),
    ("test_buf_shorted.spice", "Y ends at .* short of 1.2 V"),
])
def test_failing_run_writes_no_liberty(tmp_path, capsys, netlist, message):
    code, output = characterise(tmp_path, CHAR / netlist)
    error = capsys.readouterr().err
    assert code == 1
    assert error.startswith("tpad.char: ")
    assert re.search(message, error)
    assert not output.exists()
    assert not output.with_suffix(".part").exists()


# ==================================================================
# Passing run of the stand-in buffer
# ==================================================================

@pytest.fixture(scope="module")
def buffer(tmp_path_factory):
    code, output = characterise(tmp_path_factory.mktemp("buffer"), CHAR / "{cell}.spice")
    assert code == 0
    return parse_liberty(output.read_text()).get_groups("cell")[0]


def pin_of(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


def test_buffer_has_positive_tables_of_the_grid(buffer):
    timing = pin_of(buffer, "Y").get_groups("timing")
    assert len(timing) == 1
    assert str(timing[0]["related_pin"]).strip('"') == "A"
    assert str(timing[0]["timing_sense"]) == "positive_unate"
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        values = timing[0].get_groups(name)[0].get_array("values")
        assert values.shape == (3, 3), name
        assert np.all(values > 0), name


def test_buffer_has_input_capacitance(buffer):
    assert 0 < float(pin_of(buffer, "A")["capacitance"]) < 0.1


def test_buffer_has_leakage_of_both_states(buffer):
    groups = buffer.get_groups("leakage_power")
    assert sorted(str(group["when"]).strip('"') for group in groups) == ["!A", "A"]
    assert all(float(group["value"]) > 0 for group in groups)


# ==================================================================
# Fillers
# ==================================================================

FILLER_WITH_PIN = """
[cell.pins.A]
direction = "input"
slews_ns  = [0.05]
"""


def test_filler_writes_area_and_no_timing(tmp_path):
    output = tmp_path / "fill_tt.lib"
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "fillers.toml"),
                 "--corner", "tt", "--netlist", str(tmp_path / "absent_{cell}.spice"),
                 "--folder", str(tmp_path / "run"), "-o", str(output)])
    assert code == 0
    cell = parse_liberty(output.read_text()).get_groups("cell")[0]
    assert cell["area"] == pytest.approx(1.8144)
    assert str(cell["is_filler_cell"]) == "true" and str(cell["dont_use"]) == "true"
    assert cell["cell_leakage_power"] == 0
    assert [str(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VDD", "VSS"]
    assert cell.get_groups("pin") == [] and "lu_table_template" not in output.read_text()


def test_filler_with_a_signal_pin_fails(tmp_path):
    path = tmp_path / "cells.toml"
    text = (CHAR / "fillers.toml").read_text().replace('ports  = "VDD VSS"', 'ports  = "A VDD VSS"')
    path.write_text(text.replace("pins   = {}\n", "") + FILLER_WITH_PIN)
    with pytest.raises(MeasureError, match="a filler has supplies alone"):
        read_cells(path)


def test_cell_without_pins_that_is_no_filler_fails(tmp_path):
    path = tmp_path / "cells.toml"
    text = (CHAR / "fillers.toml").read_text().replace("filler = true\n", "")
    path.write_text(text.replace('area   = 1.8144', 'area   = 1.8144\nsettle_ns = 1\nsettle_ns_per_pf = 1'))
    with pytest.raises(MeasureError, match="no signal pins and is not a filler"):
        read_cells(path)


# ==================================================================
# Several corners from one pool
# ==================================================================

def test_two_corners_write_one_library_each(tmp_path, capsys):
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "cells.toml"),
                 "--corner", "tt", "ss", "--netlist", str(CHAR / "{cell}.spice"), "--folder", str(tmp_path / "run"),
                 "-o", str(tmp_path / "lib" / "test_{corner}.lib")])
    assert code == 0, capsys.readouterr().err
    typical, slow = (parse_liberty((tmp_path / "lib" / f"test_{name}.lib").read_text()) for name in ("tt", "ss"))
    assert float(typical["nom_voltage"]) == 1.2 and float(slow["nom_voltage"]) == 1.08

    # the slow corner's buffer is the slower one
    delay = lambda library: float(str(library.get_groups("cell")[0].get_groups("pin")[1].get_groups("timing")[0]
                                      .get_groups("cell_rise")[0]["values"][0]).strip('"').split(",")[0])
    assert delay(slow) > delay(typical)


@pytest.mark.parametrize("corners, output, message", [
    (["tt", "ss"], "test.lib",          "has no {corner}"),
    (["tt", "tt"], "test_{corner}.lib", "repeat"),
    (["tt", "hot"], "test_{corner}.lib", r"no corner \[.hot.\]"),
])
def test_bad_corner_list_fails(tmp_path, capsys, corners, output, message):
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "cells.toml"),
                 "--corner", *corners, "--netlist", str(CHAR / "{cell}.spice"), "--folder", str(tmp_path / "run"),
                 "-o", str(tmp_path / output)])
    assert code == 1
    assert re.search(message, capsys.readouterr().err)
    assert not list(tmp_path.glob("*.lib"))
