# ------------------------------------------------------------------
# test_rx.py    figures and command of the rx bench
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
import rx
from tpad import wave
import command
from rawfile import write_raw
from tpad.wave import MeasureError

VDD = 1.2


# ==================================================================
# Final crossing
# ==================================================================

TIME = np.arange(0.0, 10.0, 1.0)


def test_final_crossing_of_one_rise():
    values = np.array([0, 0, 0, 0, 1, 1, 1, 1, 1, 1.0])
    assert wave.final_crossing(TIME, values, 0.5, True, after=1.0) == pytest.approx(3.5)


def test_final_crossing_passes_over_a_glitch():
    values = np.array([0, 0, 1, 0, 0, 0, 1, 1, 1, 1.0])
    assert wave.final_crossing(TIME, values, 0.5, True, after=1.0) == pytest.approx(5.5)


def test_glitch_that_returns_fails():
    values = np.array([0, 0, 0, 1, 1, 0, 0, 0, 0, 0.0])
    with pytest.raises(MeasureError):
        wave.final_crossing(TIME, values, 0.5, True, after=1.0)


def test_final_crossing_just_short_of_level_fails():
    values = np.array([0, 0, 0, 0, 0.499, 0.499, 0.499, 0.499, 0.499, 0.499])
    with pytest.raises(MeasureError):
        wave.final_crossing(TIME, values, 0.5, True, after=1.0)


def test_final_crossing_already_past_fails():
    values = np.ones(10)
    with pytest.raises(MeasureError):
        wave.final_crossing(TIME, values, 0.5, True, after=1.0)


def test_final_crossing_before_after_fails():
    values = np.array([0, 0, 1, 1, 1, 1, 1, 1, 1, 1.0])
    with pytest.raises(MeasureError):
        wave.final_crossing(TIME, values, 0.5, True, after=3.0)


def test_final_crossing_falling():
    values = np.array([1, 1, 1, 0, 1, 1, 0, 0, 0, 0.0])
    assert wave.final_crossing(TIME, values, 0.5, False, after=0.0) == pytest.approx(5.5)


# ==================================================================
# Release figure
# ==================================================================

NAMES = ["time", "v(i)", "v(en)", "v(pad)", "v(zn)"]


def release_table(zn_top=VDD, zn_rise=50e-9, pad_high=VDD, pad_step=0.0, en_top=VDD, glitch=False):
    time = np.arange(0.0, 200e-9, 0.1e-9)
    data = np.full_like(time, VDD)
    enable = np.interp(time, [0, rx.ENABLE_RISE, rx.ENABLE_RISE + rx.EDGE], [0, 0, en_top])
    level = np.where(time < rx.ENABLE_RISE, pad_high, pad_high * np.exp(-(time - rx.ENABLE_RISE) / 30e-9))
    level = level + pad_step * ((time > rx.ENABLE_RISE - 1e-9) & (time < rx.ENABLE_RISE))
    zn = np.interp(time, [0, zn_rise - 1e-9, zn_rise + 1e-9], [0, 0, zn_top])
    if glitch:
        zn = zn + VDD * ((time > 25e-9) & (time < 26e-9))
    return np.column_stack([time, data, enable, level, zn])


def release_raw(tmp_path, **options):
    path = tmp_path / "release.raw"
    write_raw(path, NAMES, release_table(**options))
    return path


def test_release_measured(tmp_path):
    figures = rx.release_figures(release_raw(tmp_path), VDD)
    edge = rx.ENABLE_RISE + rx.EDGE / 2
    assert figures == {"release_ns": pytest.approx((50e-9 - edge) * 1e9, abs=1e-3)}


def test_release_with_zn_just_short_of_half_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(release_raw(tmp_path, zn_top=0.499 * VDD), VDD)


def test_release_with_zn_just_past_half(tmp_path):
    figures = rx.release_figures(release_raw(tmp_path, zn_top=0.501 * VDD), VDD)
    assert figures["release_ns"] > 29


def test_release_after_a_zn_glitch_is_the_final_rise(tmp_path):
    figures = rx.release_figures(release_raw(tmp_path, glitch=True), VDD)
    assert figures["release_ns"] == pytest.approx(50 - 20.05, abs=1e-3)


def test_release_with_zn_already_high_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(release_raw(tmp_path, zn_rise=10e-9), VDD)


def test_release_with_en_just_short_of_half_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(release_raw(tmp_path, en_top=0.499 * VDD), VDD)


def test_release_with_pad_short_of_vdd_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(release_raw(tmp_path, pad_high=0.94 * VDD), VDD)


def test_release_with_pad_just_inside_vdd(tmp_path):
    assert "release_ns" in rx.release_figures(release_raw(tmp_path, pad_high=0.96 * VDD), VDD)


def test_release_with_pad_still_moving_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(release_raw(tmp_path, pad_step=2e-3), VDD)


def test_release_without_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.release_figures(tmp_path / "release.raw", VDD)


def test_release_with_truncated_raw_fails(tmp_path):
    path = release_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        rx.release_figures(path, VDD)


def test_release_without_zn_fails(tmp_path):
    path = tmp_path / "release.raw"
    write_raw(path, NAMES[:-1], release_table()[:, :-1])
    with pytest.raises(MeasureError):
        rx.release_figures(path, VDD)


# ==================================================================
# Pulse figures
# ==================================================================

PULSE_NAMES = ["time", "v(src)", "v(pad)", "v(zn)"]
PERIOD, COUNT = 10e-9, 2


def pulse_table(delays=(1.0e-9, 2.0e-9), levels=None, drift=0.0):
    """PAD pulses as the deck drives them, and ZN a clean inverse.

    delays gives the rising and falling PAD edge's delay; levels, if
    given, ZN's level in each half period; drift, a slope on the last one.
    """
    edges = 2 * COUNT
    if levels is None:
        levels = [0.0 if edge % 2 == 0 else VDD for edge in range(edges)]
    pad_points, zn_points = [(0.0, 0.0)], [(0.0, VDD)]
    for edge in range(edges):
        start = rx.PULSE_START + edge * PERIOD / 2
        rising = edge % 2 == 0
        top, bottom = (rx.PULSE_TOP, 0.0) if rising else (0.0, rx.PULSE_TOP)
        pad_points += [(start, bottom), (start + rx.PULSE_EDGE, top)]
        middle = start + rx.PULSE_EDGE / 2 + delays[0 if rising else 1]
        previous = zn_points[-1][1]
        zn_points += [(middle - 0.1e-9, previous), (middle + 0.1e-9, levels[edge])]
    end = rx.PULSE_START + COUNT * PERIOD + rx.PULSE_EDGE
    time = np.arange(0.0, end, 0.01e-9)
    level = np.interp(time, *zip(*pad_points))
    zn = np.interp(time, *zip(*zn_points))
    zn = zn + drift * np.clip(time - (end - 4e-9), 0, None)
    return np.column_stack([time, level, level, zn])


def pulse_raw(tmp_path, **options):
    path = tmp_path / "pulse.raw"
    write_raw(path, PULSE_NAMES, pulse_table(**options))
    return path


def test_pulse_delays_take_the_worse_edge(tmp_path):
    for delays in ((1.0e-9, 2.0e-9), (2.0e-9, 1.0e-9)):
        figures = rx.pulse_figures(pulse_raw(tmp_path, delays=delays), VDD, PERIOD, COUNT, settled=True)
        assert figures["zn_delay_ns"] == pytest.approx(2.0, abs=0.01)


def test_pulse_delay_before_half_swing_is_a_magnitude(tmp_path):
    figures = rx.pulse_figures(pulse_raw(tmp_path, delays=(-0.3e-9, 0.4e-9)), VDD, PERIOD, COUNT, settled=True)
    assert figures["zn_delay_ns"] == pytest.approx(0.4, abs=0.01)
    figures = rx.pulse_figures(pulse_raw(tmp_path, delays=(-0.4e-9, 0.3e-9)), VDD, PERIOD, COUNT, settled=True)
    assert figures["zn_delay_ns"] == pytest.approx(0.4, abs=0.01)


def test_pulse_levels_take_the_worst_half_period(tmp_path):
    for levels in ([0.02, 1.1, 0.05, 1.19], [0.05, 1.19, 0.02, 1.1]):
        figures = rx.pulse_figures(pulse_raw(tmp_path, levels=levels), VDD, PERIOD, COUNT, settled=True)
        assert figures["zn_high_frac"] == pytest.approx(1.1 / VDD)
        assert figures["zn_low_frac"] == pytest.approx(0.05 / VDD)


def test_pulse_low_below_ground_is_a_magnitude(tmp_path):
    figures = rx.pulse_figures(pulse_raw(tmp_path, levels=[-0.03, VDD, 0.01, VDD]), VDD, PERIOD, COUNT,
                               settled=True)
    assert figures["zn_low_frac"] == pytest.approx(0.03 / VDD)


def test_pulse_zn_just_short_of_half_misses_the_edge(tmp_path):
    levels = [0.0, 0.499 * VDD, 0.0, VDD]
    with pytest.raises(MeasureError):
        rx.pulse_figures(pulse_raw(tmp_path, levels=levels), VDD, PERIOD, COUNT, settled=True)


def test_pulse_zn_just_past_half_is_measured(tmp_path):
    levels = [0.0, 0.501 * VDD, 0.0, VDD]
    figures = rx.pulse_figures(pulse_raw(tmp_path, levels=levels), VDD, PERIOD, COUNT, settled=True)
    assert figures["zn_high_frac"] == pytest.approx(0.501)


def test_pulse_zn_later_than_the_next_edge_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.pulse_figures(pulse_raw(tmp_path, delays=(1e-9, 5.5e-9)), VDD, PERIOD, COUNT, settled=True)


def test_pulse_level_still_moving_fails_only_where_settled(tmp_path):
    path = pulse_raw(tmp_path, drift=1e6)
    with pytest.raises(MeasureError):
        rx.pulse_figures(path, VDD, PERIOD, COUNT, settled=True)
    figures = rx.pulse_figures(path, VDD, PERIOD, COUNT, settled=False)
    assert figures["zn_high_frac"] == pytest.approx(1.0)


def test_pulse_without_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx.pulse_figures(tmp_path / "pulse.raw", VDD, PERIOD, COUNT, settled=True)


def test_pulse_with_truncated_raw_fails(tmp_path):
    path = pulse_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        rx.pulse_figures(path, VDD, PERIOD, COUNT, settled=True)


def test_pulse_without_pad_fails(tmp_path):
    path = tmp_path / "pulse.raw"
    table = pulse_table()
    write_raw(path, ["time", "v(src)", "v(zn)"], table[:, [0, 1, 3]])
    with pytest.raises(MeasureError):
        rx.pulse_figures(path, VDD, PERIOD, COUNT, settled=True)


# ==================================================================
# Deck and command
# ==================================================================

def setting(tmp_path):
    return pad.Setting(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path, VDD)


def test_release_deck_leaves_pad_to_the_pull_down(tmp_path):
    text = rx.release_deck(setting(tmp_path))
    assert text.splitlines()[0].startswith("tp_pad_tol25")
    assert f".include {tmp_path / 'header.spice'}" in text
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "set num_threads=1" in text and "set filetype=binary" in text
    on_pad = [line.split()[0] for line in text.splitlines()
              if "PAD" in line.split()[1:3] and not line.startswith(".")]
    assert on_pad == ["X1", "RPULL"]
    assert "RPULL   PAD    VSS  50000" in text
    assert "CZN     ZN     VSS  3e-11" in text


SIGNOFF_NAMES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")


def environment(tmp_path, monkeypatch, **changes):
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    names = {
        "SIGNOFF_HEADER":  str(tmp_path / "header.spice"),
        "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
        "SIGNOFF_DIR":     str(tmp_path / "run"),
        "SIGNOFF_VDD":     "1.2",
    }
    names.update(changes)
    for name, value in names.items():
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def test_setting_from_environment(tmp_path, monkeypatch):
    environment(tmp_path, monkeypatch)
    found = pad.setting_from_environment()
    assert found.vdd == 1.2
    assert found.folder.is_dir()


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_HEADER": None},
    {"SIGNOFF_DIR": None},
    {"SIGNOFF_VDD": "1.2V"},
    {"SIGNOFF_NETLIST": "/nonexistent/cells.spice"},
])
def test_setting_with_a_missing_part_fails(tmp_path, monkeypatch, changes):
    environment(tmp_path, monkeypatch, **changes)
    with pytest.raises(MeasureError):
        pad.setting_from_environment()


def good_part(setting):
    return {"release_ns": 12.5}


def failing_part(setting):
    raise MeasureError("no rising crossing")


def test_command_prints_every_figure(tmp_path, monkeypatch, capsys):
    environment(tmp_path, monkeypatch)
    assert pad.run_bench("rx", [good_part]) == 0
    assert capsys.readouterr().out == "release_ns = 12.5\n"


@pytest.mark.parametrize("parts", [[good_part, failing_part], [failing_part, good_part]])
def test_command_with_a_failed_part_prints_nothing(tmp_path, monkeypatch, capsys, parts):
    environment(tmp_path, monkeypatch)
    assert pad.run_bench("rx", parts) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "no rising crossing" in printed.err


def test_command_without_environment_fails(monkeypatch, capsys):
    for name in SIGNOFF_NAMES:
        monkeypatch.delenv(name, raising=False)
    assert pad.run_bench("rx", [good_part]) == 1
    assert capsys.readouterr().out == ""


# ==================================================================
# Command on stand-in cells
# ==================================================================

def run_command(tmp_path, cells):
    return command.run_bench(tmp_path, "rx", cells)


def test_command_on_an_ideal_receiver(tmp_path):
    result = run_command(tmp_path, "rx_stub_inverter.spice")
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"(\w+) = (\S+)\n", result.stdout))
    assert list(printed) == ["zn_delay_ns", "zn_high_frac", "zn_low_frac", "release_ns"]
    figures = {name: float(value) for name, value in printed.items()}

    # ZN settles through 100 ohm into 30 pF, tau 3 ns. The receiver switches
    # at 0.6 V, which a 1 ns PAD edge of 2.5 V passes 0.26 ns before its middle
    # when rising and 0.26 ns after it when falling, so the falling edge at
    # 1 MHz is the worse one: 0.26 + 3 ln 2 = 2.339 ns. At 100 MHz ZN is read
    # where the next edge starts: high after 4.24 ns and low after 4.76 ns of
    # an exponential whose phases last 4.48 ns and 5.52 ns. The lowest high
    # is the periodic one; the highest low is the first, which falls from VDD.
    assert figures["zn_delay_ns"] == pytest.approx(0.26 + 3 * np.log(2), rel=0.02)
    high_end = (1 - np.exp(-4.48 / 3)) / (1 - np.exp(-4.48 / 3) * np.exp(-5.52 / 3))
    low_end = high_end * np.exp(-5.52 / 3)
    assert figures["zn_high_frac"] == pytest.approx(1 - (1 - low_end) * np.exp(-4.24 / 3), rel=0.02)
    assert figures["zn_low_frac"] == pytest.approx(np.exp(-4.76 / 3), rel=0.02)
    assert figures["release_ns"] == pytest.approx(3 * np.log(2), rel=0.02)


def test_command_with_zn_that_ignores_pad_fails(tmp_path):
    result = run_command(tmp_path, "rx_stub_release.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ZN" in result.stderr or "crossing" in result.stderr


def test_command_with_zn_that_never_rises_fails(tmp_path):
    result = run_command(tmp_path, "rx_stub_stuck.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ZN" in result.stderr or "crossing" in result.stderr
