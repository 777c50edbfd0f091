# ------------------------------------------------------------------
# test_sizing.py    figures and raw reading of the sizing runner
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "sizing"))
import run
from tpad import wave
from rawfile import write_raw
from tpad.wave import MeasureError


# ==================================================================
# Raw files
# ==================================================================

def test_raw_round_trip(tmp_path):
    path = tmp_path / "good.raw"
    write_raw(path, ["time", "v(pad)"], [[0.0, 0.0], [1e-9, 1.2]])
    waves = wave.read_raw(path)
    assert waves["v(pad)"][1] == pytest.approx(1.2)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        wave.read_raw(tmp_path / "absent.raw")


def test_raw_without_binary_marker_fails(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_text("Title: test\nNo. Variables: 2\nNo. Points: 2\nValues:\n0 0 0\n")
    with pytest.raises(MeasureError):
        wave.read_raw(path)


def test_raw_cut_short_fails(tmp_path):
    path = tmp_path / "short.raw"
    write_raw(path, ["time", "v(pad)"], [[0.0, 0.0], [1e-9, 1.2]])
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        wave.read_raw(path)


def test_raw_with_nan_fails(tmp_path):
    path = tmp_path / "nan.raw"
    write_raw(path, ["time", "v(pad)"], [[0.0, 0.0], [1e-9, float("nan")]])
    with pytest.raises(MeasureError):
        wave.read_raw(path)


def test_missing_vector_fails():
    with pytest.raises(MeasureError):
        wave.signal({"time": np.zeros(2)}, "v(x1.pg)")


# ==================================================================
# Crossings, settling and charge
# ==================================================================

def test_crossing_rising_and_falling():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 1.0, 0.0])
    assert wave.crossing(time, values, 0.5, True) == pytest.approx(0.5)
    assert wave.crossing(time, values, 0.5, False) == pytest.approx(2.5)


def test_crossing_just_short_of_level_fails():
    time = np.array([0.0, 1.0])
    values = np.array([0.0, 0.599])
    with pytest.raises(MeasureError):
        wave.crossing(time, values, 0.6, True)


def test_crossing_on_falling_sweep():
    sweep = np.array([2.0, 1.0, 0.0])
    values = np.array([0.0, 0.0, 1.2])
    assert wave.crossing(sweep, values, 0.6, True) == pytest.approx(0.5)


def test_settled_just_inside_and_just_outside():
    time = np.linspace(0, 4e-9, 401)
    inside = 0.5 + 0.9e-3 * (time > 2.5e-9)
    outside = 0.5 + 1.1e-3 * (time > 2.5e-9)
    assert wave.settled_value(time, inside, 4e-9)[1] is True
    assert wave.settled_value(time, outside, 4e-9)[1] is False


def test_settled_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        wave.settled_value(time, np.zeros(11), 1e-9)


def ramp_then_flat(time, stop, slope=1e6):
    return slope * np.minimum(time, stop)


def test_settle_time_after_last_move():
    time = np.linspace(0, 40e-9, 4001)
    settle = wave.settle_time(time, [ramp_then_flat(time, 10e-9)], 1e-9)
    assert settle == pytest.approx(10e-9 + 2e-9 - 1e-3 / 1e6, abs=0.25e-9)


@pytest.mark.parametrize("stops", [(8e-9, 20e-9), (20e-9, 8e-9)])
def test_settle_time_waits_for_slowest_trace_in_either_order(stops):
    time = np.linspace(0, 40e-9, 4001)
    traces = [ramp_then_flat(time, stop) for stop in stops]
    assert wave.settle_time(time, traces, 1e-9) == pytest.approx(21e-9, abs=0.25e-9)


def test_settle_time_just_inside_and_just_outside_tolerance():
    time = np.linspace(0, 40e-9, 4001)
    slow = 0.45e-3 / 1e-9 * time
    fast = 0.55e-3 / 1e-9 * time
    assert wave.settle_time(time, [slow], 1e-9) == pytest.approx(3e-9, abs=0.25e-9)
    with pytest.raises(MeasureError):
        wave.settle_time(time, [fast], 1e-9)


def test_settle_time_without_window_fails():
    time = np.linspace(0, 4e-9, 41)
    with pytest.raises(MeasureError):
        wave.settle_time(time, [np.zeros(41)], 3e-9)


def test_charge_of_constant_current():
    time = np.linspace(0, 10e-9, 11)
    assert wave.charge(time, np.full(11, 1e-3), 2e-9, 7e-9) == pytest.approx(5e-12)


@pytest.mark.parametrize("figures", [(1.1, 2.3), (2.3, 1.1)])
def test_worst_picks_largest_in_either_order(figures):
    assert wave.worst(figures) == 2.3
    assert wave.worst(figures, larger=False) == 1.1


@pytest.mark.parametrize("figures", [(), (1.0, float("nan"))])
def test_worst_without_clean_figures_fails(figures):
    with pytest.raises(MeasureError):
        wave.worst(figures)


# ==================================================================
# Limits and spec figures
# ==================================================================

def test_verdict_just_past_each_limit():
    assert run.verdict({"max": 2.5}, 2.501) == "MISS"
    assert run.verdict({"max": 2.5}, 2.499) == "pass"
    assert run.verdict({"min": 0.95}, 0.949) == "MISS"
    assert run.verdict({"min": 0.35, "max": 0.65}, 0.651) == "MISS"
    assert run.verdict({"max": 100}, None) == "not run"


def tx_result(rate, delay, settled=True):
    figures = {
        "delay_rise_ns": delay, "delay_fall_ns": 0.5, "slew_rise_ns": 1.0, "slew_fall_ns": 1.0,
        "nw_dev_mv": 10.0, "pg_low_mv": 1.0, "pad_high_frac": 1.0, "pad_low_frac": 0.0, "settled": settled,
    }
    return {"deck": "tx", "corner": "tt", "rate": rate, "figures": figures}


@pytest.mark.parametrize("delays", [(0.9, 1.4), (1.4, 0.9)])
def test_spec_delay_is_worst_of_rates(delays):
    results = {"tx_tt_1M": tx_result("1M", delays[0]), "tx_tt_100M": tx_result("100M", delays[1])}
    assert run.spec_figures(results, "tt")["tx.pad_delay_ns"] == 1.4


def test_unsettled_level_is_not_run():
    results = {"tx_tt_1M": tx_result("1M", 0.9, settled=False)}
    figures = run.spec_figures(results, "tt")
    row = {"name": "tx_pad_high", "figure": "tx.pad_high_frac", "min": 0.95}
    assert run.compare([row], {"tt": figures}, {("tx", "tt")})[0][-1] == "not run"


def test_compare_skips_corners_and_benches_not_run():
    rows = [
        {"name": "tx_delay", "figure": "tx.pad_delay_ns", "max": 2.5, "corners": ["tt", "ss"]},
        {"name": "rx_delay", "figure": "rx.zn_delay_ns", "max": 3.0},
        {"name": "rx_leak_ratio", "figure": "rx_dc.leak_ratio", "min": 1000},
    ]
    spec = {"tt": {"tx.pad_delay_ns": 2.6}, "ff": {"tx.pad_delay_ns": 9.0}}
    lines = run.compare(rows, spec, {("tx", "tt"), ("tx", "ff")})
    assert [(line[0], line[1], line[-1]) for line in lines] == [("tx_delay", "tt", "MISS")]


# ==================================================================
# Netlist
# ==================================================================

CDL = """.SUBCKT tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS

MPO5   G3   PG   VDD  NW   sg13_lv_pmos m=1 w=2.0u  l=130.00n ng=1
.ENDS
"""


def test_netlist_devices_become_subcircuit_calls():
    text = run.spice_netlist(CDL)
    assert "XMPO5   G3   PG   VDD  NW   sg13_lv_pmos" in text
    assert "\n\n" in text


def test_extracted_netlist_is_taken_as_it_is():
    extracted = CDL.replace("MPO5", "X12")
    assert run.spice_netlist(extracted, extracted=True) == extracted


def test_netlist_without_cell_fails():
    with pytest.raises(MeasureError):
        run.spice_netlist(CDL.replace("tp_pad_tol25", "other"))


# ==================================================================
# Review-case figures
# ==================================================================

def write_release(folder, zn_rises=True):
    time = np.linspace(0, 100e-9, 1001)
    enable = np.where(time >= 20e-9, 1.2, 0.0)
    zn = np.where(time >= 31e-9, 1.2, 0.0) if zn_rises else np.zeros_like(time)
    pg = np.full_like(time, 1.2) - np.where((time > 26e-9) & (time < 29e-9), 0.05, 0.0)
    write_raw(folder / "release.raw", ["time", "v(en)", "v(zn)", "v(x1.pg)"],
              np.column_stack((time, enable, zn, pg)))


def test_release_figures(tmp_path):
    write_release(tmp_path)
    figures = run.release_figures(tmp_path, None, 1.2)
    assert figures["release_ns"] == pytest.approx(11.0, abs=0.15)
    assert figures["pg_below_vdd_5ns_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["pg_below_vdd_worst_mv"] == pytest.approx(50.0)


def test_release_without_zn_rising_fails(tmp_path):
    write_release(tmp_path, zn_rises=False)
    with pytest.raises(MeasureError):
        run.release_figures(tmp_path, None, 1.2)


def test_rx_step_figures_settle_after_last_move(tmp_path):
    time = np.linspace(0, 200e-9, 2001)
    pad = np.where(time >= 11e-9, 2.5, 0.0)
    mid = np.where(time >= 11e-9, 1.2 - 0.4 * np.exp(-(time - 11e-9) / 10e-9), 0.0)
    flat = np.zeros_like(time)
    names = ["time", "v(pad)", "v(x1.g3)", "v(x1.g3s)", "v(x1.mid)", "v(x1.rx)", "v(x1.nw)", "v(x1.pg)"]
    write_raw(tmp_path / "rx_step.raw", names, np.column_stack((time, pad, pad, mid, mid, flat, flat, flat)))
    figures = run.rx_step_figures(tmp_path, None, 1.2)

    # a 2 ns window moves 1 mV once the slope 1 ns before its end is 0.5 mV/ns
    settle = 11e-9 + 10e-9 * np.log(0.4 / 10e-9 / 0.5e6) + 1e-9
    assert figures["settle_ns"] * 1e-9 == pytest.approx(settle, abs=0.3e-9)
    assert figures["no5_vds_peak_v"] == pytest.approx(1.7)
    assert figures["no5_vds_settled_v"] == pytest.approx(1.3 + 0.4 * np.exp(-(settle - 11e-9) / 10e-9), abs=2e-3)


def write_hold(folder, g6=0.9, dip=0.15, with_g6=True):
    time = np.linspace(0, 60e-9, 6001)
    stimulus = np.interp(time, [0, 10e-9, 10.1e-9], [1.2, 1.2, 0.0])
    pad = np.interp(time, [0, 10.5e-9, 12e-9], [1.2, 1.2, 0.0])
    nw = 1.2 - np.interp(time, [0, 11e-9, 12e-9, 14e-9], [0.0, 0.0, dip, 0.0])
    names = ["time", "v(i)", "v(pad)", "v(x1.nw)"]
    columns = [time, stimulus, pad, nw]
    if with_g6:
        names.append("v(x1.g6)")
        columns.append(np.interp(time, [0, 10.5e-9, 12e-9], [g6, g6, 0.0]))
    write_raw(folder / "tx_hold.raw", names, np.column_stack(columns))


def test_tx_hold_figures(tmp_path):
    write_hold(tmp_path)
    figures = run.tx_hold_figures(tmp_path, None, 1.2)
    assert figures["g6_before_v"] == pytest.approx(0.9)
    assert figures["nw_dev_mv"] == pytest.approx(150.0)
    assert figures["delay_fall_ns"] == pytest.approx(1.25 - 0.05, abs=0.02)


def test_tx_hold_without_g6_fails(tmp_path):
    write_hold(tmp_path, with_g6=False)
    with pytest.raises(MeasureError):
        run.tx_hold_figures(tmp_path, None, 1.2)


def test_hold_edge_joins_nw_of_the_pulse_runs():
    for pulse, held in ((10.0, 150.0), (150.0, 10.0)):
        results = {"tx_tt_1M": tx_result("1M", 0.9),
                   "tx_hold_tt": {"deck": "tx_hold", "corner": "tt", "rate": "", "figures": {"nw_dev_mv": held}}}
        results["tx_tt_1M"]["figures"]["nw_dev_mv"] = pulse
        assert run.spec_figures(results, "tt")["tx.nw_dev_mv"] == 150.0


def write_entry(folder, lowest=0.8, peak=2.5, with_mid=True):
    time = np.linspace(0, 300e-9, 30001)
    pad = np.interp(time, [0, 10e-9, 11e-9], [1.2, 1.2, peak])
    mid = np.interp(time, [0, 5e-9, 6e-9, 100e-9], [1.2, 1.2, lowest, 1.2])
    names = ["time", "v(pad)"] + (["v(x1.mid)"] if with_mid else [])
    write_raw(folder / "entry.raw", names, np.column_stack([time, pad] + ([mid] if with_mid else [])))


def test_entry_figures(tmp_path):
    write_entry(tmp_path)
    figures = run.entry_figures(tmp_path, None, 1.2)
    assert figures["mid_lowest_v"] == pytest.approx(0.8, abs=1e-3)

    # MID climbs back at 0.4 V in 94 ns from 6 ns, so PAD - MID peaks at
    # 11 ns, passes 1.5 V on PAD's ramp and falls back through it at 53 ns,
    # where MID is at 1.0 V
    recovery = 0.4 / 94e-9
    assert figures["no2_vds_peak_v"] == pytest.approx(2.5 - 0.8 - recovery * 5e-9, abs=2e-3)
    enter = 10e-9 + (1.5 - 1.2 + 0.8 + recovery * 4e-9) / (1.3e9 - recovery)
    assert figures["no2_over_1v5_ns"] == pytest.approx((53e-9 - enter) * 1e9, abs=0.05)


def test_entry_below_1v5_reads_zero(tmp_path):
    write_entry(tmp_path, lowest=1.1, peak=2.5)
    assert run.entry_figures(tmp_path, None, 1.2)["no2_over_1v5_ns"] == 0.0


def test_entry_without_mid_fails(tmp_path):
    write_entry(tmp_path, with_mid=False)
    with pytest.raises(MeasureError):
        run.entry_figures(tmp_path, None, 1.2)
