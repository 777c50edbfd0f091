# ------------------------------------------------------------------
# test_rx_input.py    capacitance and keeper figures of rx_input
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pad
import rx_input
from tpad import wave
from rawfile import write_raw
from tpad.wave import MeasureError

CAPACITANCE = 0.8e-12
KEEPER      = 2e-6


# ==================================================================
# Passages and their split
# ==================================================================

def falling_ramp(fall, capacitance=CAPACITANCE, keeper=KEEPER, points=20001):
    """PAD falling from 2.5 V to 0 V, with the current out of PAD of a capacitor and a keeper."""
    time = np.linspace(0.0, fall, points)
    slope = rx_input.PAD_HIGH / fall
    level = rx_input.PAD_HIGH - slope * time
    outward = np.full_like(time, capacitance * slope + keeper)
    return time, level, outward


def test_passage_charge_and_time():
    time, level, outward = falling_ramp(250e-9)
    charge, taken = wave.passage_charge(time, level, outward, 1.15, 1.05)
    assert taken == pytest.approx(10e-9)
    assert charge == pytest.approx(CAPACITANCE * 0.1 + KEEPER * 10e-9)


def test_passage_that_never_reaches_its_end_fails():
    time, level, outward = falling_ramp(250e-9)
    with pytest.raises(MeasureError):
        wave.passage_charge(time, level, outward, 0.05, -0.05)


def passage(fall):
    return wave.passage_charge(*falling_ramp(fall), 0.75, 0.65)


@pytest.mark.parametrize("falls", [(250e-9, 2.5e-6), (2.5e-6, 250e-9)])
def test_split_in_either_order(falls):
    capacitance, current = wave.split_passages(passage(falls[0]), passage(falls[1]), 0.1)
    assert capacitance == pytest.approx(CAPACITANCE)
    assert current == pytest.approx(KEEPER)


def test_split_of_passages_just_apart_enough():
    capacitance, _ = wave.split_passages((1e-13, 1.0e-8), (1.202e-13, 2.01e-8), 0.1)
    assert capacitance == pytest.approx(0.8e-12, rel=1e-3)


def test_split_of_passages_too_alike_fails():
    with pytest.raises(MeasureError):
        wave.split_passages((1e-13, 1.0e-8), (1.198e-13, 1.99e-8), 0.1)


@pytest.mark.parametrize("first", [(float("nan"), 1e-8), (1e-13, 0.0)])
def test_split_of_broken_passage_fails(first):
    with pytest.raises(MeasureError):
        wave.split_passages(first, (1e-13, 1e-7), 0.1)


# ==================================================================
# Capacitance figures
# ==================================================================

RAMP_NAMES = ["time", "v(pad)", "i(vpad)"]


def ramp_raws(tmp_path, capacitance=CAPACITANCE):
    raws = []
    for name in ("fast", "slow"):
        path = tmp_path / f"ramp_{name}.raw"
        write_raw(path, RAMP_NAMES, np.column_stack(falling_ramp(rx_input.RAMPS[name], capacitance)))
        raws.append(path)
    return raws


def test_capacitance_at_every_level(tmp_path):
    figures = rx_input.capacitance_figures(*ramp_raws(tmp_path))
    assert list(figures) == ["cap_0v3_pf", "cap_0v7_pf", "cap_1v1_pf", "cap_2v0_pf"]
    for value in figures.values():
        assert value == pytest.approx(0.8, rel=1e-3)


def test_capacitance_without_raw_fails(tmp_path):
    fast, slow = ramp_raws(tmp_path)
    slow.unlink()
    with pytest.raises(MeasureError):
        rx_input.capacitance_figures(fast, slow)


def test_capacitance_with_truncated_raw_fails(tmp_path):
    fast, slow = ramp_raws(tmp_path)
    fast.write_bytes(fast.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        rx_input.capacitance_figures(fast, slow)


def test_capacitance_without_pad_current_fails(tmp_path):
    fast, slow = ramp_raws(tmp_path)
    write_raw(fast, RAMP_NAMES[:2], np.column_stack(falling_ramp(rx_input.RAMPS["fast"])[:2]))
    with pytest.raises(MeasureError):
        rx_input.capacitance_figures(fast, slow)


def test_capacitance_of_ramp_that_stops_short_fails(tmp_path):
    fast, slow = ramp_raws(tmp_path)
    time, level, outward = falling_ramp(rx_input.RAMPS["slow"])
    # the ramp stops just above the lowest window's end at 0.25 V
    write_raw(slow, RAMP_NAMES, np.column_stack([time, np.maximum(level, 0.251), outward]))
    with pytest.raises(MeasureError):
        rx_input.capacitance_figures(fast, slow)


# ==================================================================
# Keeper peak and band
# ==================================================================

LEVELS = np.round(np.arange(0.0, 2.501, 0.01), 2)


def bump(levels, top, middle, width=0.1):
    """A current out of PAD that peaks at top at middle and falls off linearly over width."""
    return top * np.clip(1 - np.abs(levels - middle) / width, 0.0, None)


@pytest.mark.parametrize("tops", [(3e-6, 2e-6), (2e-6, 3e-6)])
def test_peak_of_either_sweep(tops):
    sweeps = [(LEVELS, bump(LEVELS, tops[0], 0.6)), (LEVELS[::-1], bump(LEVELS, tops[1], 0.7)[::-1])]
    peak, at = wave.sweep_peak(sweeps)
    assert peak == 3e-6
    assert at == pytest.approx(0.6 if tops[0] > tops[1] else 0.7)


@pytest.mark.parametrize("middles", [(0.6, 0.8), (0.8, 0.6)])
def test_band_ends_from_either_sweep(middles):
    sweeps = [(LEVELS, bump(LEVELS, 3e-6, middles[0])), (LEVELS[::-1], bump(LEVELS, 3e-6, middles[1])[::-1])]
    low, high = wave.sweep_band(sweeps, 0.3e-6)
    assert low == pytest.approx(0.6 - 0.09)
    assert high == pytest.approx(0.8 + 0.09)


def test_band_point_just_over_and_just_under_threshold():
    values = np.zeros_like(LEVELS)
    values[100] = 1.001
    values[150] = 0.999
    low, high = wave.sweep_band([(LEVELS, values)], 1.0)
    assert (low, high) == (pytest.approx(0.99 + 0.01 * 1.0 / 1.001), pytest.approx(1.0 + 0.01 * 0.001 / 1.001))


def test_band_reaching_end_of_sweep_fails():
    with pytest.raises(MeasureError):
        wave.sweep_band([(LEVELS, bump(LEVELS, 3e-6, 0.0))], 0.3e-6)


def test_band_with_nothing_over_threshold_fails():
    with pytest.raises(MeasureError):
        wave.sweep_band([(LEVELS, bump(LEVELS, 3e-6, 0.6))], 3e-6)


def test_levels_that_turn_back_fail():
    levels = np.concatenate((LEVELS, LEVELS[::-1]))
    with pytest.raises(MeasureError):
        wave.sweep_peak([(levels, np.zeros_like(levels))])


# ==================================================================
# Keeper figures
# ==================================================================

SWEEP_NAMES = ["v(v-sweep)", "v(pad)", "i(vpad)"]


def sweep_raws(tmp_path, up=None, down=None, levels=LEVELS):
    up = bump(levels, 3e-6, 0.65, 0.4) if up is None else up
    down = bump(levels, 2.5e-6, 0.7, 0.4) if down is None else down
    raws = []
    for name, current in (("up", up), ("down", down)):
        path = tmp_path / f"sweep_{name}.raw"
        sweep = levels if name == "up" else levels[::-1]
        values = current if name == "up" else current[::-1]
        write_raw(path, SWEEP_NAMES, np.column_stack([sweep, sweep, values]))
        raws.append(path)
    return raws


def test_keeper_figures(tmp_path):
    figures = rx_input.keeper_figures(*sweep_raws(tmp_path))
    assert figures == {
        "keeper_peak_ua": pytest.approx(3.0),
        "keeper_low_v":   pytest.approx(0.65 - 0.36),
        "keeper_high_v":  pytest.approx(0.7 + 0.4 * (1 - 0.3 / 2.5)),
    }


def test_keeper_with_no_outward_current_fails(tmp_path):
    inward = -bump(LEVELS, 3e-6, 0.65, 0.4)
    with pytest.raises(MeasureError, match="out of PAD"):
        rx_input.keeper_figures(*sweep_raws(tmp_path, up=inward, down=inward))


def test_keeper_sweep_short_of_pad_high_fails(tmp_path):
    levels = LEVELS[:-1]
    current = bump(levels, 3e-6, 0.65, 0.4)
    with pytest.raises(MeasureError):
        rx_input.keeper_figures(*sweep_raws(tmp_path, up=current, down=current, levels=levels))


def test_keeper_without_raw_fails(tmp_path):
    up, down = sweep_raws(tmp_path)
    down.unlink()
    with pytest.raises(MeasureError):
        rx_input.keeper_figures(up, down)


def test_keeper_with_truncated_raw_fails(tmp_path):
    up, down = sweep_raws(tmp_path)
    up.write_bytes(up.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        rx_input.keeper_figures(up, down)


def test_keeper_without_pad_current_fails(tmp_path):
    up, down = sweep_raws(tmp_path)
    write_raw(up, SWEEP_NAMES[:2], np.column_stack([LEVELS, LEVELS]))
    with pytest.raises(MeasureError):
        rx_input.keeper_figures(up, down)


# ==================================================================
# Decks
# ==================================================================

def setting(tmp_path):
    return pad.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, 1.2)


@pytest.mark.parametrize("name", ["fast", "slow"])
def test_ramp_deck(tmp_path, name):
    text = rx_input.ramp_deck(setting(tmp_path), name)
    fall = rx_input.RAMPS[name]
    assert f"PWL(0 2.5 1e-08 2.5 {1e-8 + fall:g} 0)" in text
    assert "VEN     EN     0    {vdd}" in text
    assert "set num_threads=1" in text and "set filetype=binary" in text
    assert f"write ramp_{name}.raw" in text


def test_sweep_deck_goes_up_and_back(tmp_path):
    text = rx_input.sweep_deck(setting(tmp_path))
    assert "dc VPAD 0 2.5 0.01\nwrite sweep_up.raw\ndc VPAD 2.5 0 -0.01\nwrite sweep_down.raw" in text
