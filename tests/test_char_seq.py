# ------------------------------------------------------------------
# test_char_seq.py    tests of the flip-flop characterisation
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from command import CASES, kit_header
from tpad import spice, verilog, wave
from tpad.char.cells import read_cells
from tpad.char.command import main
from tpad.char.corners import Corner, read_corners
from tpad.char.decks import START, execute, pieces, ramp_time
from tpad.char.flop import (Timeline, clock_runs, flop_states, input_runs, input_sides, measure_edges, prepare,
                            stored_after)
from tpad.char.pool import measured
from tpad.char.search import (Probe, constraint_probes, constraint_tables, predicted, probe_result, probe_run,
                              reference_delay, reference_of, search, search_chains, worst_side)
from tpad.wave import MeasureError

CHAR = CASES / "char"
STEP = 2e-12


def read_flop(name="dff.toml"):
    library, cells = read_cells(CHAR / name)
    return library, cells["test_dfrq"]


def characterise(folder, netlist):
    """tpad.char on the stand-in flip-flop at tt; its exit code and the Liberty path."""
    output = folder / "lib" / "test_tt.lib"
    code = main(["--config", str(CHAR / "signoff.toml"), "--cells", str(CHAR / "dff.toml"),
                 "--corner", "tt", "--netlist", str(netlist), "--folder", str(folder / "run"),
                 "-o", str(output)])
    return code, output


# ==================================================================
# The ff group as a model
# ==================================================================

def test_clear_wins_over_the_clock():
    _, cell = read_flop()
    flop = cell.flop
    low = {"CLK": 0, "D": 1, "RESET_B": 0}
    assert stored_after(flop, 1, {**low, "RESET_B": 1}, low) == 0
    assert stored_after(flop, 0, low, {**low, "CLK": 1}) == 0
    assert stored_after(flop, 0, {**low, "RESET_B": 1}, {**low, "RESET_B": 1, "CLK": 1}) == 1
    assert stored_after(flop, 1, {**low, "RESET_B": 1, "CLK": 1}, {**low, "RESET_B": 1}) == 1


def test_sides_hold_the_state():
    _, cell = read_flop()
    clock = [(stored, levels["D"], levels["RESET_B"]) for stored, levels in input_sides(cell, "CLK")]
    assert sorted(clock) == [(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 1, 1)]
    assert len(input_sides(cell, "D")) == 6
    assert all(stored == 0 for stored, _ in input_sides(cell, "RESET_B"))
    assert len(flop_states(cell)) == 12


def test_prepare_refuses_a_stored_high_under_clear():
    library, cell = read_flop()
    corner = Corner("tt", "tt", 1.2, 25.0)
    with pytest.raises(MeasureError, match="no start stores 1"):
        prepare(library, cell, corner, 1, {"CLK": 0, "D": 1, "RESET_B": 0}, 5e-15)


def test_short_pulse_turns_back_before_the_rail():
    library, _ = read_flop()
    line = Timeline(library, 1.2, {"CLK": 0})
    line.pulse("CLK", 1e-9, 50e-12, 0.06e-9)
    points = line.points["CLK"]
    assert points[1:] == [pytest.approx((0.95e-9, 0.0)), pytest.approx((1.025e-9, 0.9)),
                          pytest.approx((1.1e-9, 0.0))]
    with pytest.raises(MeasureError):
        line.pulse("CLK", 2e-9, 0.0, 0.06e-9)


# ==================================================================
# Search
# ==================================================================

def threshold(limit):
    return lambda value: value >= limit


@pytest.mark.parametrize("start", [100e-12, -100e-12, 13.7e-12])
def test_search_brackets_from_either_side(start):
    value, trials = search(threshold(13.7e-12), start, 16e-12, STEP, -2e-9, 2e-9)
    assert 13.7e-12 <= value <= 13.7e-12 + STEP
    assert any(passed for _, passed in trials) and not all(passed for _, passed in trials)


def test_search_narrows_near_zero():
    value, _ = search(threshold(-1.3e-12), 0.0, 16e-12, STEP, -2e-9, 2e-9, finest=0.5e-12)
    assert -1.3e-12 <= value <= -1.3e-12 + 0.5e-12
    value, _ = search(threshold(4e-12), 0.0, 16e-12, STEP, -2e-9, 2e-9, finest=0.5e-12)
    assert 4e-12 <= value <= 4e-12 + 0.15 * value


def test_search_just_inside_its_span_passes():
    value, _ = search(threshold(1.99e-9), 0.0, 16e-12, STEP, -2e-9, 2e-9)
    assert 1.99e-9 <= value <= 2e-9


@pytest.mark.parametrize("limit, message", [(2.01e-9, "does not work even at 2000"),
                                            (-2.01e-9, "works even at -2000")])
def test_search_past_its_span_fails(limit, message):
    with pytest.raises(MeasureError, match=message):
        search(threshold(limit), 0.0, 16e-12, STEP, -2e-9, 2e-9)


@pytest.mark.parametrize("kind, sign", [("setup", -1), ("hold", 1), ("recovery", -1), ("removal", 1),
                                        ("clock_high", 1), ("clock_low", 1)])
@pytest.mark.parametrize("previous, reference", [(200e-12, 236e-12), (236e-12, 200e-12)])
def test_prediction_follows_the_reference_delay(kind, sign, previous, reference):
    probe = Probe(kind, 1, 0, 0)
    start = predicted(probe, 20e-12, reference, previous)
    assert start == pytest.approx(20e-12 + sign * (reference - previous))


@pytest.mark.parametrize("limit, reference", [(float("nan"), 236e-12), (20e-12, float("inf"))])
def test_prediction_from_no_figure_fails(limit, reference):
    with pytest.raises(MeasureError, match="no finite limit"):
        predicted(Probe("setup", 1, 0, 0), limit, reference, 200e-12)


def test_chains_run_along_the_related_slews():
    _, cells = read_cells(Path(__file__).resolve().parents[1] / "tpad" / "cells.toml")
    cell = cells["tp_dfrq_1"]
    chains = search_chains(cell)
    assert sum(len(chain) for chain in chains) == len(constraint_probes(cell))
    clear = [chain for chain in chains if chain[0].kind == "clear_pulse"]
    assert sorted((chain[0].related, chain[0].side) for chain in clear) == [(0, 0), (0, 1), (1, 0), (1, 1)]
    assert all(len(chain) == 1 for chain in clear)
    for chain in (chain for chain in chains if chain[0].kind != "clear_pulse"):
        assert [probe.related for probe in chain] == [0, 1]
        pulse = chain[0].kind in ("clock_high", "clock_low")
        assert len({(probe.kind, probe.side, None if pulse else probe.constrained) for probe in chain}) == 1
    clock = [chain for chain in chains if chain[0].kind in ("clock_high", "clock_low")]
    assert len(clock) == 4
    assert all(probe.constrained == probe.related for chain in clock for probe in chain)


def test_clear_pulse_has_no_prediction():
    with pytest.raises(KeyError):
        predicted(Probe("clear_pulse", 1, 1, 0), 200e-12, 340e-12, 216e-12)


def test_search_from_a_close_start_takes_few_trials():
    _, trials = search(threshold(13.7e-12), 12e-12, 4e-12, STEP, -2e-9, 2e-9)
    assert len(trials) <= 3
    _, trials = search(threshold(13.7e-12), 0.0, 16e-12, STEP, -2e-9, 2e-9)
    assert len(trials) > 3


@pytest.mark.parametrize("values", [(50e-12, 70e-12), (70e-12, 50e-12)])
def test_worst_side_in_either_order(values):
    assert worst_side(values) == 70e-12


def test_worst_side_of_nothing_fails():
    with pytest.raises(MeasureError):
        worst_side([])
    with pytest.raises(MeasureError):
        worst_side([50e-12, float("nan")])


@pytest.mark.parametrize("high, low", [(50e-12, 70e-12), (70e-12, 50e-12)])
def test_pulse_table_takes_the_worse_side_in_either_order(high, low):
    _, cell = read_flop()
    found = {probe: (10e-12, []) for probe in constraint_probes(cell)}
    found[Probe("clock_high", 0, 0, 1)] = (high, [])
    found[Probe("clock_high", 0, 0, 0)] = (low, [])
    tables = constraint_tables(cell, found)
    assert tables[("clock_high", "rise")][0, 0] == 70e-12
    assert tables[("clock_low", "fall")][0, 0] == 10e-12


# ==================================================================
# Cell descriptions that must fail
# ==================================================================

@pytest.mark.parametrize("old, new, message", [
    ('clear      = "!RESET_B"', 'clear      = "!RESET_B|D"', "not a pin or its negation"),
    ('clocked_on = "CLK"',      'clocked_on = "!CLK"',       "not a single pin"),
    ('clocked_on = "CLK"\n',    '',                          "clocked_on"),
    ('search_step_ps        = 2\n', '',                      "search_step_ps"),
    ('search_finest_ps      = 0.5', 'search_finest_ps      = 3', "search_finest_ps"),
    ('constraint_slews_ns = [0.05]\n\n[cell.pins.RESET_B]',
     'constraint_slews_ns = []\n\n[cell.pins.RESET_B]', "CLK has no constraint slews"),
    ('function  = "IQ"',        'function  = "D"',           "needs"),
    ('pushout_pct           = 10', 'pushout_pct           = "ten"', "ten"),
    ('function  = "IQ"\n',      'function  = "IQ"\nmax_step_ps = 50\n', "without a flip-flop"),
])
def test_garbled_flop_description_fails(tmp_path, old, new, message):
    text = (CHAR / "dff.toml").read_text()
    assert old in text
    path = tmp_path / "dff.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasureError, match=message):
        read_cells(path)


# ==================================================================
# Decks that must fail
# ==================================================================

@pytest.mark.parametrize("netlist, message", [
    ("absent.spice",               "no netlist"),
    ("test_dfrq_garbled.spice",    "ngspice failed"),
    ("test_dfrq_stuck.spice",      "Q never goes (high|low)"),
    ("test_dfrq_slow_clock.spice", "Q never goes (high|low)"),
])
def test_failing_flop_writes_no_liberty(tmp_path, capsys, netlist, message):
    code, output = characterise(tmp_path, CHAR / netlist)
    error = capsys.readouterr().err
    assert code == 1
    assert re.search(message, error), error
    assert not output.exists()
    assert not output.with_suffix(".part").exists()


def test_clock_short_of_its_threshold_fails(tmp_path):
    library, cell = read_flop()
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    run = clock_runs(library, cell, corner)[0]
    run.stimuli["CLK"] = [(time, 0.4 * level) for time, level in run.stimuli["CLK"]]
    task = measured(library, [run], measure_edges, tmp_path, CHAR / "test_dfrq.spice")[0]
    with pytest.raises(MeasureError, match="no rising crossing of 0.6"):
        task()


# ==================================================================
# Liberty of the stand-in flip-flop
# ==================================================================

@pytest.fixture(scope="module")
def flop(tmp_path_factory):
    code, output = characterise(tmp_path_factory.mktemp("flop"), CHAR / "{cell}.spice")
    assert code == 0
    return output


def cell_of(path):
    return parse_liberty(path.read_text()).get_groups("cell")[0]


def pin_group(cell, name):
    return next(pin for pin in cell.get_groups("pin") if str(pin.args[0]).strip('"') == name)


def timing(cell, pin, kind):
    found = [group for group in pin_group(cell, pin).get_groups("timing") if str(group["timing_type"]) == kind]
    assert len(found) == 1, kind
    return found[0]


def entry(group, name):
    values = group.get_groups(name)[0].get_array("values")
    assert values.size == 1
    return float(values.flat[0])


def test_flop_has_its_ff_group_and_function(flop):
    cell = cell_of(flop)
    ff = cell.get_groups("ff")[0]
    assert [str(arg) for arg in ff.args] == ["IQ", "IQN"]
    assert str(ff["clocked_on"]).strip('"') == "CLK"
    assert str(ff["next_state"]).strip('"') == "D"
    assert str(ff["clear"]).strip('"') == "!RESET_B"
    assert str(pin_group(cell, "Q")["function"]).strip('"') == "IQ"
    assert str(pin_group(cell, "CLK")["clock"]) == "true"


def test_flop_has_every_arc_and_check(flop):
    cell = cell_of(flop)
    clock = timing(cell, "Q", "rising_edge")
    assert str(clock["related_pin"]).strip('"') == "CLK"
    assert 0 < entry(clock, "cell_rise") < 1 and 0 < entry(clock, "cell_fall") < 1
    clear = timing(cell, "Q", "clear")
    assert str(clear["timing_sense"]) == "positive_unate"
    assert not clear.get_groups("cell_rise") and 0 < entry(clear, "cell_fall") < 1
    for pin, kind, tables in (("D", "setup_rising", 2), ("D", "hold_rising", 2), ("RESET_B", "recovery_rising", 1),
                              ("RESET_B", "removal_rising", 1), ("CLK", "min_pulse_width", 2),
                              ("RESET_B", "min_pulse_width", 1)):
        group = timing(cell, pin, kind)
        found = group.get_groups("rise_constraint") + group.get_groups("fall_constraint")
        assert len(found) == tables, (pin, kind)
    assert entry(timing(cell, "CLK", "min_pulse_width"), "rise_constraint") > 0
    assert entry(timing(cell, "RESET_B", "min_pulse_width"), "fall_constraint") > 0


def test_flop_has_leakage_of_every_state(flop):
    cell = cell_of(flop)
    groups = cell.get_groups("leakage_power")
    assert len(groups) == 12
    assert "!D&!CLK&!RESET_B&!Q" in [str(group["when"]).strip('"') for group in groups]
    assert all(float(group["value"]) > 0 for group in groups)


def test_clock_energy_holds_only_while_q_stays(flop):
    power = pin_group(cell_of(flop), "CLK").get_groups("internal_power")
    assert len(power) == 1
    assert str(power[0]["when"]).strip('"') == "(!RESET_B) | (D&Q) | (!D&!Q)"
    assert entry(power[0], "rise_power") > 0 and entry(power[0], "fall_power") > 0


# ==================================================================
# Setup search from either side
# ==================================================================

def test_setup_search_from_either_side(tmp_path):
    library, cell = read_flop()
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    netlist = CHAR / "test_dfrq.spice"
    probe = Probe("setup", 0, 0, 1)
    reference = reference_of(probe)
    run = probe_run(library, cell, corner, reference, cell.settle, "reference")
    delay = reference_delay(library, run, execute(run, tmp_path, netlist))
    count = iter(range(100))

    def works(value):
        run = probe_run(library, cell, corner, probe, value, f"probe_{next(count)}")
        return probe_result(library, run, execute(run, tmp_path, netlist), delay)[0]

    passing, _ = search(works, 150e-12, 16e-12, STEP, -2e-9, 2e-9)
    failing, _ = search(works, -100e-12, 16e-12, STEP, -2e-9, 2e-9)
    assert abs(passing - failing) <= STEP


# ==================================================================
# Hand deck
# ==================================================================

@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    kit_header(folder / "header.spice", 1.2, ["rshunt=1e14"])
    shutil.copy(CHAR / "test_dfrq.spice", folder / "cell.spice")
    shutil.copy(CHAR / "dff_hand.cir", folder / "dff_hand.cir")
    log = spice.run_deck(folder, "dff_hand.cir", 600)
    figures = {}
    for name in ("leak_reset", "reference", "charge", "rest"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert found, f"the hand deck printed no {name}"
        figures[name] = float(found[-1])
    for name in ("setup", "removal"):
        rows = re.findall(rf"^{name} (\S+) (\S+)", log, re.M)
        assert len(rows) >= 10, f"the hand deck printed too few {name} rows"
        figures[name] = sorted((float(value), float(figure)) for value, figure in rows)
    widths = re.findall(r"^pulse (\S+)$", log, re.M)
    assert len(widths) >= 10, "the hand deck printed too few pulse rows"
    figures["pulse"] = {float(width): wave.read_raw(folder / f"pulse_{width}.raw") for width in widths}
    return figures


def test_setup_against_the_hand_sweep(flop, hand):
    """The delay of the sweep crosses 1.1 times the reference where the search stops."""
    times, delays = np.array(hand["setup"]).T
    limit = 1.1 * hand["reference"]
    index = np.nonzero(delays > limit)[0][-1]
    assert np.all(delays[index + 1:] <= limit)
    boundary = times[index] + (limit - delays[index]) * (times[index + 1] - times[index]) / (
        delays[index + 1] - delays[index])
    table = entry(timing(cell_of(flop), "D", "setup_rising"), "rise_constraint") * 1e-9
    assert boundary - 0.5e-12 <= table <= boundary + STEP + 0.5e-12


def test_removal_against_the_hand_sweep(flop, hand):
    """Q keeps within 10 % of VDD from where the search stops."""
    rows = [(trel - 3e-9, peak) for trel, peak in hand["removal"]]
    moved = [time for time, peak in rows if peak > 0.12]
    kept = [time for time, peak in rows if peak <= 0.12 and time > max(moved)]
    assert moved and kept
    table = entry(timing(cell_of(flop), "RESET_B", "removal_rising"), "rise_constraint") * 1e-9
    assert max(moved) - 0.5e-12 <= table <= min(kept) + STEP + 0.5e-12


def test_clock_pulse_against_the_hand_sweep(flop, hand):
    """Each cell stores its level within 10 % of its delay at the widest pulse from where the search stops."""
    failing, passing = [], []
    for output, clock, rising in (("v(q)", "v(clk)", True), ("v(q2)", "v(clk2)", False)):
        delays = {}
        for width, waves in hand["pulse"].items():
            time = waves["time"]
            edge = wave.crossing(time, waves[clock], 0.6, True, 2.9e-9)
            try:
                delays[width] = wave.final_crossing(time, waves[output], 0.6, rising, edge) - edge
            except MeasureError:
                delays[width] = None
        reference = delays[max(delays)]
        works = {width: delay is not None and delay <= 1.1 * reference for width, delay in delays.items()}
        failed = max(width for width, passed in works.items() if not passed)
        assert all(passed for width, passed in works.items() if width > failed)
        failing.append(failed)
        passing.append(min(width for width in works if width > failed))
    table = entry(timing(cell_of(flop), "CLK", "min_pulse_width"), "rise_constraint") * 1e-9
    assert max(failing) - 0.5e-12 <= table <= max(passing) + STEP + 0.5e-12


def test_clock_to_q_energy_against_the_hand_deck(flop, hand):
    energy = -1.2 * (hand["charge"] - hand["rest"] * 1.8e-9) - 5e-15 * 1.2 * 1.2
    power = [group for group in pin_group(cell_of(flop), "Q").get_groups("internal_power")
             if str(group["related_pin"]).strip('"') == "CLK"]
    assert entry(power[0], "rise_power") * 1e-12 == pytest.approx(energy, rel=0.05)


def test_leakage_against_an_operating_point(flop, hand):
    groups = cell_of(flop).get_groups("leakage_power")
    value = next(float(group["value"]) for group in groups if str(group["when"]).strip('"') == "!D&!CLK&!RESET_B&!Q")
    assert value * 1e-12 == pytest.approx(hand["leak_reset"], rel=0.05)


# ==================================================================
# Verilog model of the stand-in flip-flop
# ==================================================================

@pytest.fixture(scope="module")
def model(flop, tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    code = verilog.main(["--cells", str(CHAR / "dff.toml"), "--liberty", str(flop), "--folder", str(folder)])
    assert code == 0
    return folder / "test_dfrq.v"


def test_model_checks_are_the_table_entries(flop, model):
    cell = cell_of(flop)
    text = model.read_text()
    setup = entry(timing(cell, "D", "setup_rising"), "rise_constraint")
    hold = entry(timing(cell, "D", "hold_rising"), "rise_constraint")
    assert f"$setuphold(posedge CLK, posedge D, {setup:.6g}, {hold:.6g});" in text
    recovery = entry(timing(cell, "RESET_B", "recovery_rising"), "rise_constraint")
    removal = entry(timing(cell, "RESET_B", "removal_rising"), "rise_constraint")
    assert f"$recrem(posedge RESET_B, posedge CLK, {recovery:.6g}, {removal:.6g});" in text
    width = entry(timing(cell, "RESET_B", "min_pulse_width"), "fall_constraint")
    assert f"$width(negedge RESET_B, {width:.6g});" in text
    clock = timing(cell, "Q", "rising_edge")
    assert (f"(posedge CLK => (Q : D)) = ({entry(clock, 'cell_rise'):.3f}, "
            f"{entry(clock, 'cell_fall'):.3f});") in text


BENCH = """`timescale 1ns/1ps
module bench;
    reg D, CLK, RESET_B;
    wire Q;
    reg [2:0] steps [0:63];
    integer index;
    test_dfrq dut (.D(D), .CLK(CLK), .RESET_B(RESET_B), .Q(Q), .VDD(), .VSS());
    initial begin
        $readmemb("vectors.txt", steps);
        #1 {D, CLK, RESET_B} = 3'b000;
        #5;
        for (index = 0; index < 64; index = index + 1) begin
            {D, CLK, RESET_B} = steps[index];
            #5 $display("Q %0d %b", index, Q);
        end
        $finish;
    end
endmodule
"""


def test_model_follows_the_ff_group(model, tmp_path):
    """Every step of a random walk of the inputs from all low, one pin at a time, against stored_after.

    The model has no state until its clear falls from x, as the cell has
    none until it is cleared.
    """
    _, cell = read_flop()
    generator = np.random.default_rng(7)
    levels = {"D": 0, "CLK": 0, "RESET_B": 0}
    stored, steps, expected = 0, [], []
    for _ in range(64):
        before = dict(levels)
        pin = ("D", "CLK", "RESET_B")[generator.integers(3)]
        levels[pin] = 1 - levels[pin]
        stored = stored_after(cell.flop, stored, before, levels)
        steps.append(f"{levels['D']}{levels['CLK']}{levels['RESET_B']}")
        expected.append(stored)
    (tmp_path / "vectors.txt").write_text("\n".join(steps) + "\n")
    (tmp_path / "bench.v").write_text(BENCH)
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "bench.v", str(model)], cwd=tmp_path, check=True,
                   capture_output=True)
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, capture_output=True, text=True, check=True)
    seen = [int(value) for value in re.findall(r"^Q \d+ (\d)", result.stdout, re.M)]
    assert seen == expected


# ==================================================================
# Start of a run
# ==================================================================

def test_probe_lifts_its_step_limit_only_before_it_is_ready():
    library, cell = read_flop()
    corner = read_corners(CHAR / "signoff.toml")["tt"]
    probe = Probe("setup", 0, 0, 1)
    run = probe_run(library, cell, corner, probe, 20e-12, "probe")
    (ready, stop), = run.meta["fine"]
    assert stop == run.stop
    found = pieces(run)
    assert [fine for _, _, fine in found] == [False, True]
    # every edge of the probe itself lies where the step limit holds
    first = min(time for points in run.stimuli.values() if isinstance(points, list)
                for time, _ in points if time > ready - 1e-15)
    assert found[1][0] == ready <= first


def test_start_without_a_move_leaves_room_for_the_slowest_edge():
    library, cell = read_flop()
    corner = Corner("tt", "tt", 1.2, 25.0)
    line, at = prepare(library, cell, corner, 0, {"CLK": 0, "D": 0, "RESET_B": 0}, 5e-15)
    assert at == pytest.approx(START + ramp_time(library, 0.05e-9))
    line.move("D", at, 0.05e-9)
    assert line.points["D"][1][0] > 0


def test_every_input_run_of_the_row_flop_starts_after_zero():
    library, cells = read_cells(Path(__file__).resolve().parents[1] / "tpad" / "cells.toml")
    corner = Corner("tt", "tt", 1.2, 25.0)
    runs = input_runs(library, cells["tp_dfrq_1"], corner)
    assert runs and all(points[1][0] > 0 for run in runs for points in run.stimuli.values()
                        if isinstance(points, list))
