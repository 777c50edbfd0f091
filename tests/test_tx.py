# ------------------------------------------------------------------
# test_tx.py    figures, ammeters and command of the tx bench
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import pad
import tx
import command
from rawfile import write_raw
from tpad import wave
from tpad.wave import MeasureError

VDD = 1.2


# ==================================================================
# Ammeters
# ==================================================================

PAD_NETLIST = """\
* tp_pad_tol25, extracted by Magic
.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
X0 VDD pg PAD nw sg13_lv_pmos w=5u l=0.13u
X1 PAD pg VDD nw sg13_lv_pmos w=5u l=0.13u
X2 mid pd VSS VSS sg13_lv_nmos w=5u l=0.13u
X3 VSS pd mid VSS sg13_lv_nmos w=5u l=0.13u
X4 PAD VDD mid VSS sg13_lv_nmos w=5u l=0.13u
X5 g3 pg VDD nw sg13_lv_pmos w=2u l=0.13u
X6 pd2 pd VSS VSS sg13_lv_nmos w=5u l=0.13u
C0 VDD VSS 1f
.ends
"""


def test_metered_netlist_moves_po1_and_no1_rails():
    lines = tx.metered_netlist(PAD_NETLIST).splitlines()
    assert "X0 vdd_po1 pg PAD nw sg13_lv_pmos w=5u l=0.13u" in lines
    assert "X1 PAD pg vdd_po1 nw sg13_lv_pmos w=5u l=0.13u" in lines
    assert "X2 mid pd vss_no1 VSS sg13_lv_nmos w=5u l=0.13u" in lines
    assert "X3 vss_no1 pd mid VSS sg13_lv_nmos w=5u l=0.13u" in lines
    assert lines[-3:] == ["VPO1 VDD vdd_po1 0", "VNO1 vss_no1 VSS 0", ".ends"]


def test_metered_netlist_leaves_other_devices_and_rails():
    lines = tx.metered_netlist(PAD_NETLIST).splitlines()
    for kept in ("X4 PAD VDD mid VSS sg13_lv_nmos", "X5 g3 pg VDD nw sg13_lv_pmos",
                 "X6 pd2 pd VSS VSS sg13_lv_nmos", "C0 VDD VSS 1f"):
        assert any(line.startswith(kept) for line in lines), kept


def test_metered_netlist_without_po1_fails():
    text = PAD_NETLIST.replace("X0 VDD pg PAD", "X0 VDD pu PAD").replace("X1 PAD pg VDD", "X1 PAD pu VDD")
    with pytest.raises(MeasureError, match="Po1"):
        tx.metered_netlist(text)


def test_metered_netlist_without_no1_fails():
    text = PAD_NETLIST.replace("X2 mid pd VSS", "X2 mid pd pd2").replace("X3 VSS pd mid", "X3 pd2 pd mid")
    with pytest.raises(MeasureError, match="No1"):
        tx.metered_netlist(text)


def test_metered_netlist_of_another_cell_fails():
    with pytest.raises(MeasureError):
        tx.metered_netlist(PAD_NETLIST.replace("tp_pad_tol25", "tp_pad_conv"))


# ==================================================================
# Edge figures
# ==================================================================

NAMES = ["time", "v(i)", "v(pad)", "v(x1.pg)", "v(x1.nw)"]
PERIOD, COUNT = 10e-9, 2


def edge_table(delays=(1.0e-9, 1.5e-9), slews=(1.0e-9, 2.0e-9), levels=None, gates=None, well=0.0,
               drift=0.0):
    """I pulses as the deck drives them, PAD a linear ramp behind each edge.

    delays and slews are those of the rising and falling PAD edge, and
    each ramp passes 10 % and 90 % exactly a slew apart. levels and gates,
    if given, are PAD and PG in each half period; well moves NW off VDD
    for one nanosecond in the second period.
    """
    edges = 2 * COUNT
    if levels is None:
        levels = [VDD if edge % 2 == 0 else 0.0 for edge in range(edges)]
    if gates is None:
        gates = [0.0 if edge % 2 == 0 else VDD for edge in range(edges)]
    data_points, pad_points, gate_points = [(0.0, 0.0)], [(0.0, 0.0)], [(0.0, VDD)]
    for edge in range(edges):
        start = tx.START + edge * PERIOD / 2
        rising = edge % 2 == 0
        data_points += [(start, 0.0 if rising else VDD), (start + tx.EDGE, VDD if rising else 0.0)]
        middle = start + tx.EDGE / 2 + delays[0 if rising else 1]
        ramp = slews[0 if rising else 1] / 0.8
        previous = pad_points[-1][1]
        pad_points += [(middle - ramp / 2, previous), (middle + ramp / 2, levels[edge])]
        gate_points += [(start + 0.2e-9, gate_points[-1][1]), (start + 0.3e-9, gates[edge])]
    end = tx.START + COUNT * PERIOD + tx.EDGE
    time = np.arange(0.0, end, 0.01e-9)
    data = np.interp(time, *zip(*data_points))
    level = np.interp(time, *zip(*pad_points))
    gate = np.interp(time, *zip(*gate_points))
    gate = gate + drift * np.clip(time - (end - 4e-9), 0, None)
    nw = np.full_like(time, VDD)
    nw[(time > tx.START + PERIOD) & (time < tx.START + PERIOD + 1e-9)] += well
    return np.column_stack([time, data, level, gate, nw])


def edge_raw(tmp_path, **options):
    path = tmp_path / "tx.raw"
    write_raw(path, NAMES, edge_table(**options))
    return path


def test_delay_and_slew_of_the_worse_edge(tmp_path):
    for delays, slews in (((1.0e-9, 1.5e-9), (1.0e-9, 2.0e-9)), ((1.5e-9, 1.0e-9), (2.0e-9, 1.0e-9))):
        figures = tx.edge_figures(edge_raw(tmp_path, delays=delays, slews=slews), VDD, PERIOD, COUNT, True)
        assert figures["pad_delay_ns"] == pytest.approx(1.5, abs=0.01)
        assert figures["pad_slew_ns"] == pytest.approx(2.0, abs=0.01)


def test_levels_of_the_worst_half_period(tmp_path):
    for levels in ([1.1, 0.05, 1.19, 0.02], [1.19, 0.02, 1.1, 0.05]):
        figures = tx.edge_figures(edge_raw(tmp_path, levels=levels), VDD, PERIOD, COUNT, True)
        assert figures["pad_high_frac"] == pytest.approx(1.1 / VDD)
        assert figures["pad_low_frac"] == pytest.approx(0.05 / VDD)


def test_pad_low_below_ground_is_a_magnitude(tmp_path):
    figures = tx.edge_figures(edge_raw(tmp_path, levels=[VDD, -0.03, VDD, 0.01]), VDD, PERIOD, COUNT, True)
    assert figures["pad_low_frac"] == pytest.approx(0.03 / VDD)


def test_pg_low_takes_the_larger_magnitude(tmp_path):
    for gates in ([0.004, VDD, -0.007, VDD], [-0.007, VDD, 0.004, VDD]):
        figures = tx.edge_figures(edge_raw(tmp_path, gates=gates), VDD, PERIOD, COUNT, True)
        assert figures["pg_low_mv"] == pytest.approx(7.0)


def test_pg_low_reads_only_the_high_half_periods(tmp_path):
    figures = tx.edge_figures(edge_raw(tmp_path, gates=[0.0, 0.5, 0.0, 0.5]), VDD, PERIOD, COUNT, True)
    assert figures["pg_low_mv"] == pytest.approx(0.0)


def test_nw_distance_is_a_magnitude_either_way(tmp_path):
    for well in (0.08, -0.08):
        figures = tx.edge_figures(edge_raw(tmp_path, well=well), VDD, PERIOD, COUNT, True)
        assert figures["nw_dev_mv"] == pytest.approx(80.0)


def test_pad_just_short_of_90_percent_misses_the_edge(tmp_path):
    with pytest.raises(MeasureError):
        tx.edge_figures(edge_raw(tmp_path, levels=[0.899 * VDD, 0.0, VDD, 0.0]), VDD, PERIOD, COUNT, True)


def test_pad_just_past_90_percent_is_measured(tmp_path):
    figures = tx.edge_figures(edge_raw(tmp_path, levels=[0.901 * VDD, 0.0, VDD, 0.0]), VDD, PERIOD, COUNT,
                              True)
    assert figures["pad_high_frac"] == pytest.approx(0.901)


def test_pad_later_than_the_next_edge_fails(tmp_path):
    with pytest.raises(MeasureError):
        tx.edge_figures(edge_raw(tmp_path, delays=(1.0e-9, 4.0e-9)), VDD, PERIOD, COUNT, True)


def test_moving_pg_fails_only_where_settled(tmp_path):
    path = edge_raw(tmp_path, drift=1e6)
    with pytest.raises(MeasureError):
        tx.edge_figures(path, VDD, PERIOD, COUNT, True)
    assert tx.edge_figures(path, VDD, PERIOD, COUNT, False)["pg_low_mv"] == pytest.approx(0.0)


def test_edges_without_raw_fail(tmp_path):
    with pytest.raises(MeasureError):
        tx.edge_figures(tmp_path / "tx.raw", VDD, PERIOD, COUNT, True)


def test_edges_with_truncated_raw_fail(tmp_path):
    path = edge_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        tx.edge_figures(path, VDD, PERIOD, COUNT, True)


def test_edges_without_pg_fail(tmp_path):
    path = tmp_path / "tx.raw"
    write_raw(path, ["time", "v(i)", "v(pad)", "v(x1.nw)"], edge_table()[:, [0, 1, 2, 4]])
    with pytest.raises(MeasureError):
        tx.edge_figures(path, VDD, PERIOD, COUNT, True)


# ==================================================================
# Crowbar charge
# ==================================================================

CROWBAR_NAMES = ["time", "i(v.x1.vpo1)", "i(v.x1.vno1)"]


def crowbar_raw(tmp_path, pulses):
    """Current pulses (start, length, amperes, column) with 0.1 ns ramps, each carrying amperes times length."""
    period = 1e-6
    time = np.arange(0.0, tx.START + 2 * period + 50e-9, 0.05e-9)
    table = np.column_stack([time, np.zeros_like(time), np.zeros_like(time)])
    for start, length, amperes, column in pulses:
        ramp = 0.1e-9
        table[:, column] += np.interp(time, [start, start + ramp, start + length, start + length + ramp],
                                      [0.0, amperes, amperes, 0.0])
    path = tmp_path / "tx_1mhz.raw"
    write_raw(path, CROWBAR_NAMES, table)
    return path, period


def test_crowbar_reads_the_second_period(tmp_path):
    start = tx.START
    pulses = [(start + 500e-9, 1e-9, 1e-3, 1),       # first falling edge, Po1
              (start + 1500e-9, 1e-9, 2e-3, 1),      # second falling edge, Po1
              (start + 1000e-9, 1e-9, 30e-3, 1),     # second rising edge, Po1 charging PAD
              (start + 1000e-9, 1e-9, 0.5e-3, 2),    # second rising edge, No1
              (start + 1500e-9, 1e-9, 30e-3, 2)]     # second falling edge, No1 discharging PAD
    path, period = crowbar_raw(tmp_path, pulses)
    figures = tx.crowbar_figures(path, period)
    assert figures["crowbar_fall_pc"] == pytest.approx(2.0, rel=0.01)
    assert figures["crowbar_rise_pc"] == pytest.approx(0.5, rel=0.01)


def test_crowbar_keeps_a_returned_gate_charge(tmp_path):
    pulses = [(tx.START + 1000e-9, 1e-9, -0.1e-3, 2)]
    path, period = crowbar_raw(tmp_path, pulses)
    assert tx.crowbar_figures(path, period)["crowbar_rise_pc"] == pytest.approx(-0.1, rel=0.01)


def test_crowbar_without_ammeter_fails(tmp_path):
    path = tmp_path / "tx_1mhz.raw"
    time = np.arange(0.0, 2.1e-6, 1e-9)
    write_raw(path, ["time", "i(v.x1.vpo1)"], np.column_stack([time, np.zeros_like(time)]))
    with pytest.raises(MeasureError):
        tx.crowbar_figures(path, 1e-6)


def test_crowbar_of_a_short_run_fails(tmp_path):
    path = tmp_path / "tx_1mhz.raw"
    time = np.arange(0.0, 1.5e-6, 1e-9)
    write_raw(path, CROWBAR_NAMES, np.column_stack([time, np.zeros_like(time), np.zeros_like(time)]))
    with pytest.raises(MeasureError):
        tx.crowbar_figures(path, 1e-6)


# ==================================================================
# Edge after a settled high
# ==================================================================

HOLD_NAMES = ["time", "v(i)", "v(pad)", "v(x1.nw)", "v(x1.g6)"]


def hold_raw(tmp_path, high=VDD, low=0.0, dip=0.05, held=0.1, ripple=0.0):
    """PAD at high until I falls, then a 1 ns ramp to low; NW dips by dip 1 ns after the edge."""
    time = np.arange(0.0, tx.HOLD_FALL + tx.HOLD_RUN, 0.01e-9)
    edge = tx.HOLD_FALL
    data = np.interp(time, [0.0, edge, edge + tx.EDGE], [VDD, VDD, 0.0])
    level = np.interp(time, [0.0, edge + 0.5e-9, edge + 1.5e-9], [high, high, low])
    level = level + ripple * np.sin(2 * np.pi * time / 1e-9) * (time < edge)
    well = VDD - np.interp(time, [0.0, edge + 0.5e-9, edge + 1e-9, edge + 3e-9], [0.0, 0.0, dip, 0.0])
    gate = np.interp(time, [0.0, edge, edge + 2e-9], [held, held, 0.0])
    path = tmp_path / "tx_hold.raw"
    write_raw(path, HOLD_NAMES, np.column_stack([time, data, level, well, gate]))
    return path


def test_hold_reads_nw_and_g6_before_the_edge(tmp_path):
    figures = tx.hold_figures(hold_raw(tmp_path, dip=0.12, held=0.93), VDD)
    assert figures["nw_dev_held_mv"] == pytest.approx(120.0)
    assert figures["g6_held_v"] == pytest.approx(0.93)


def test_hold_nw_distance_is_a_magnitude_either_way(tmp_path):
    for dip in (0.07, -0.07):
        assert tx.hold_figures(hold_raw(tmp_path, dip=dip), VDD)["nw_dev_held_mv"] == pytest.approx(70.0)


def test_hold_pad_just_below_95_percent_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled high"):
        tx.hold_figures(hold_raw(tmp_path, high=0.949 * VDD), VDD)


def test_hold_pad_just_above_95_percent_is_measured(tmp_path):
    assert tx.hold_figures(hold_raw(tmp_path, high=0.951 * VDD), VDD)["nw_dev_held_mv"] == pytest.approx(50.0)


def test_hold_pad_still_moving_before_the_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="not settled high"):
        tx.hold_figures(hold_raw(tmp_path, ripple=0.01), VDD)


def test_hold_pad_that_never_falls_fails(tmp_path):
    with pytest.raises(MeasureError):
        tx.hold_figures(hold_raw(tmp_path, low=0.2 * VDD), VDD)


def test_hold_without_g6_fails(tmp_path):
    waves = wave.read_raw(hold_raw(tmp_path))
    path = tmp_path / "tx_hold.raw"
    write_raw(path, HOLD_NAMES[:-1], np.column_stack([waves[name] for name in HOLD_NAMES[:-1]]))
    with pytest.raises(MeasureError):
        tx.hold_figures(path, VDD)


def test_hold_without_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        tx.hold_figures(tmp_path / "tx_hold.raw", VDD)


def test_hold_deck_starts_from_the_settled_high(tmp_path):
    setting = pad.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD)
    text = tx.hold_deck(setting)
    assert "VEN     EN     0    0" in text
    assert f"PWL(0 {{vdd}} {tx.HOLD_FALL:g} {{vdd}} " in text
    assert "uic" not in text.lower()


def pulse_runs(first, second):
    names = ("pad_delay_ns", "pad_slew_ns", "pg_low_mv", "pad_low_frac", "nw_dev_mv", "pad_high_frac")
    return [dict.fromkeys(names, 0.5) | {"nw_dev_mv": first}, dict.fromkeys(names, 0.5) | {"nw_dev_mv": second}]


def test_merged_nw_takes_the_held_edge_when_worse():
    for first, second in ((7.0, 5.0), (5.0, 7.0)):
        merged = tx.merged_figures(pulse_runs(first, second), {"nw_dev_held_mv": 123.0, "g6_held_v": 0.9}, {})
        assert merged["nw_dev_mv"] == pytest.approx(123.0)


def test_merged_nw_keeps_a_worse_pulse_run():
    for first, second in ((80.0, 5.0), (5.0, 80.0)):
        merged = tx.merged_figures(pulse_runs(first, second), {"nw_dev_held_mv": 2.0, "g6_held_v": 0.0}, {})
        assert merged["nw_dev_mv"] == pytest.approx(80.0)
        assert merged["nw_dev_held_mv"] == pytest.approx(2.0)


# ==================================================================
# Command on stand-in cells
# ==================================================================

def run_command(tmp_path, cells):
    return command.run_bench(tmp_path, "tx", cells)


def test_command_on_switches(tmp_path):
    result = run_command(tmp_path, "tx_stub_switches.spice")
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"(\w+) = (\S+)\n", result.stdout))
    assert set(printed) == {"pad_delay_ns", "pad_slew_ns", "pg_low_mv", "nw_dev_mv", "pad_high_frac",
                            "pad_low_frac", "crowbar_fall_pc", "crowbar_rise_pc", "nw_dev_held_mv", "g6_held_v"}
    figures = {name: float(value) for name, value in printed.items()}

    # Po1 charges 30 pF through 10 ohm (tau 0.3 ns), No2 and No1 discharge
    # it through 20 ohm (0.6 ns). PG lags I by 1 kohm and 1 pF, so Po1
    # turns on and off 0.693 ns after I's middle. On a falling edge both
    # conduct for that long, PAD heading for 0.8 V with tau 0.2 ns, and
    # the charge through Po1 is 40 mA (0.693 ns - 0.2 ns (1 - exp(-3.466))).
    late = np.log(2)
    assert figures["pad_delay_ns"] == pytest.approx(late + 0.3 * np.log(2), rel=0.02)
    corner = 0.8 + 0.4 * np.exp(-late / 0.2)
    fall_start = 0.2 * np.log(0.4 / 0.28)
    fall_end = late + 0.6 * np.log(corner / 0.12)
    assert figures["pad_slew_ns"] == pytest.approx(fall_end - fall_start, rel=0.02)
    assert figures["crowbar_fall_pc"] == pytest.approx(40e-3 * (late - 0.2 * (1 - np.exp(-late / 0.2))) * 1e3,
                                                       rel=0.02)
    assert abs(figures["crowbar_rise_pc"]) < 0.01
    assert figures["pad_high_frac"] == pytest.approx(1.0, abs=1e-3)
    assert figures["pad_low_frac"] < 1e-3
    # at 100 MHz PG has fallen for 4.95 ns through its 1 ns lag when the half period ends
    assert figures["pg_low_mv"] == pytest.approx(1.2e3 * np.exp(-4.95), rel=0.03)
    assert figures["nw_dev_mv"] < 1.0


def test_command_on_coupled_well(tmp_path):
    result = run_command(tmp_path, "tx_stub_coupled.spice")
    assert result.returncode == 0, result.stderr
    figures = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)\n", result.stdout)}

    # PAD falls from VDD through 20 ohm into 30 pF, plus up to 1 pF
    # through NW, so its time constant lies between 0.60 ns and 0.62 ns.
    # NW is a high-pass of 1 kohm and 1 pF (1 ns), whose answer to
    # VDD exp(-t / tp) peaks at VDD tc / (tc - tp) (exp(-t / tc) - exp(-t / tp)),
    # t = ln(tc / tp) tp tc / (tc - tp): 558 mV and 550 mV at the two ends.
    def dip(tp, tc=1.0):
        peak = np.log(tc / tp) * tp * tc / (tc - tp)
        return VDD * tc / (tc - tp) * (np.exp(-peak / tc) - np.exp(-peak / tp)) * 1e3
    assert dip(0.62) - 2.0 < figures["nw_dev_held_mv"] < dip(0.60) + 2.0
    assert figures["g6_held_v"] == pytest.approx(VDD / 2, abs=1e-3)
    assert figures["nw_dev_mv"] >= figures["nw_dev_held_mv"]


def test_command_without_output_devices_fails(tmp_path):
    result = run_command(tmp_path, "rx_stub_inverter.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "Po1" in result.stderr


# ==================================================================
# Step grid
# ==================================================================

def corners(text):
    line = text.splitlines()[0]
    values = [float(value) for value in line[line.index("(") + 1:line.index(")")].split()]
    return values[0::2], values[1::2]


def test_step_grid_covers_each_span():
    times, values = corners(pad.step_grid([1.01e-6, 1.51e-6], 8e-9, 20e-12))
    assert len(times) == 800
    assert times[0] == pytest.approx(1.01e-6) and times[399] == pytest.approx(1.01e-6 + 7.98e-9)
    assert np.allclose(np.diff(times[:400]), 20e-12, rtol=1e-3)
    assert set(values) == {0.0, 1e-3}


def test_step_grid_windows_may_abut():
    times, _ = corners(pad.step_grid([10e-9, 15e-9], 5e-9, 1e-9))
    assert times == pytest.approx([10e-9, 11e-9, 12e-9, 13e-9, 14e-9, 15e-9, 16e-9, 17e-9, 18e-9, 19e-9])


def test_step_grid_windows_that_overlap_fail():
    with pytest.raises(MeasureError):
        pad.step_grid([10e-9, 14e-9], 5e-9, 1e-9)
