# ------------------------------------------------------------------
# test_oxide_bench.py    decks and post step of the oxide bench
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import oxide as oxide_bench
import pad
from rawfile import write_raw
from tpad.wave import MeasureError

CELL = """\
.subckt tp_pad_tol25 PAD I EN ZN VDD VSS IOVDD IOVSS
X0 PAD pg VDD nw sg13_lv_pmos w=5u l=0.13u
X1 mid pd VSS VSS sg13_lv_nmos w=5u l=0.13u
C0 PAD VSS 1f
.ends
"""


def setting(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(CELL)
    return pad.Setting(tmp_path / "header.spice", netlist, tmp_path, 1.2)


def test_saves_cover_every_device_net(tmp_path):
    saves = oxide_bench.device_saves(setting(tmp_path).netlist).split()
    assert saves == sorted(["v(pad)", "v(vdd)", "v(vss)", "v(x1.pg)", "v(x1.nw)", "v(x1.mid)", "v(x1.pd)"])


def test_enable_decks_hold_pad_and_switch_en(tmp_path):
    for level, name in ((0.0, "enable_0v0"), (1.2, "enable_1v2")):
        text = oxide_bench.enable_deck(setting(tmp_path), level, "v(pad)")
        assert f"VHOLD   HOLD   0    {level:g}" in text
        assert f"write {name}.raw" in text
        assert "VEN     EN     0    PWL(0 0 2e-08 0" in text


def test_post_step_returns_every_figure(tmp_path):
    run = setting(tmp_path)
    time = np.arange(0.0, 10e-9, 0.1e-9)
    names = ["time", "v(pad)", "v(vdd)", "v(vss)", "v(x1.pg)", "v(x1.nw)", "v(x1.mid)", "v(x1.pd)"]
    levels = [1.2, 1.2, 0.0, 0.0, 1.2, 0.0, 1.2]
    write_raw(tmp_path / "quiet.raw", names, np.column_stack([time] + [np.full_like(time, v) for v in levels]))
    figures = oxide_bench.check(run, [tmp_path / "quiet.raw"])
    assert list(figures) == ["gate_v", "channel_settled_v", "channel_peak_v", "junction_forward_v",
                             "junction_forward_peak_v", "junction_reverse_v"]
    assert figures["gate_v"] == pytest.approx(1.2)
    assert "device" in (tmp_path / "oxide_table.txt").read_text()


def test_post_step_that_fails_raises(tmp_path):
    run = setting(tmp_path)
    with pytest.raises(MeasureError, match="raw"):
        oxide_bench.check(run, [tmp_path / "none.raw"])
    assert "oxide:" in (tmp_path / "oxide_table.txt").read_text()
