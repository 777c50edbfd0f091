# ------------------------------------------------------------------
# test_rx.py    release figure and command of the rx bench
# ------------------------------------------------------------------

import os
import re
import subprocess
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
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(CASES / cells),
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_VDD="1.2",
        SIGNOFF_CORNER="tt",
        SIGNOFF_TEMP="25",
    )
    return subprocess.run([sys.executable, str(ROOT / "benches" / "rx.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def test_command_prints_release_of_stand_in(tmp_path):
    result = run_command(tmp_path, "rx_stub_release.spice")
    assert result.returncode == 0, result.stderr
    printed = re.fullmatch(r"release_ns = (\S+)\n", result.stdout)
    # ZN follows EN through 1 kohm into 30 pF
    assert float(printed.group(1)) == pytest.approx(30e-9 * np.log(2) * 1e9, rel=0.02)


def test_command_with_zn_that_never_rises_fails(tmp_path):
    result = run_command(tmp_path, "rx_stub_stuck.spice")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "ZN" in result.stderr or "crossing" in result.stderr
