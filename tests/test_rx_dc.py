# ------------------------------------------------------------------
# test_rx_dc.py    figures of the receive-mode DC sweeps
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
import rx_dc
from rawfile import write_raw
from tpad import spice
from tpad.wave import MeasureError

VDD   = 1.2
NAMES = ["v-sweep", "v(pad)", "v(zn)", "v(x1.nw)", "v(x1.pg)", "i(vtol)", "i(vconv)"]


# ==================================================================
# Sweeps written as ngspice writes them
# ==================================================================

def sweep_table(falling=False, threshold=0.54, nw_share=0.98, pg_share=0.99, leak=1e-9, keeper=3e-6,
                conv=1e-3, top=2.5):
    levels = np.round(np.arange(0.0, top + 0.005, 0.01), 6)
    zn = VDD / (1 + np.exp((levels - threshold) / 0.005))
    own = leak * levels / 2.5 - keeper * np.exp(-((levels - 0.7) / 0.05) ** 2)
    table = np.column_stack([levels, levels, zn, nw_share * levels, pg_share * levels, own,
                             conv * levels / 2.5])
    return table[::-1] if falling else table


def sweep_raws(tmp_path, up=None, down=None):
    paths = [tmp_path / name for name in rx_dc.RAWS]
    write_raw(paths[0], NAMES, sweep_table(**(up or {})))
    write_raw(paths[1], NAMES, sweep_table(falling=True, **(down or {})))
    return paths


def test_figures_of_one_clean_pair(tmp_path):
    found = rx_dc.figures(sweep_raws(tmp_path), VDD)
    assert found["nw_lag_mv"] == pytest.approx(50.0)
    assert found["pg_lag_mv"] == pytest.approx(25.0)
    assert found["pad_leak_na"] == pytest.approx(1.0)
    assert found["peak_leak_ua"] == pytest.approx(3.0, rel=1e-3)
    assert found["vth_frac"] == pytest.approx(0.45, abs=1e-4)
    assert found["leak_ratio"] == pytest.approx(1e6)


@pytest.mark.parametrize("order", [0, 1])
def test_worse_sweep_is_picked_in_either_order(tmp_path, order):
    worse = {"nw_share": 0.96, "pg_share": 0.97, "leak": 3e-9, "keeper": 5e-6, "conv": 2e-4}
    sides = [worse, {}] if order == 0 else [{}, worse]
    found = rx_dc.figures(sweep_raws(tmp_path, *sides), VDD)
    assert found["nw_lag_mv"] == pytest.approx(100.0)
    assert found["pg_lag_mv"] == pytest.approx(75.0)
    assert found["pad_leak_na"] == pytest.approx(3.0)
    assert found["peak_leak_ua"] == pytest.approx(5.0, rel=1e-3)
    assert found["leak_ratio"] == pytest.approx(2e-4 / 3e-9)


@pytest.mark.parametrize("order", [0, 1])
def test_threshold_furthest_from_half_is_picked(tmp_path, order):
    sides = [{"threshold": 0.48}, {"threshold": 0.66}]
    if order:
        sides.reverse()
    assert rx_dc.figures(sweep_raws(tmp_path, *sides), VDD)["vth_frac"] == pytest.approx(0.40, abs=1e-4)


def test_threshold_below_half_against_one_nearer_above(tmp_path):
    sides = [{"threshold": 0.54}, {"threshold": 0.65}]
    assert rx_dc.figures(sweep_raws(tmp_path, *sides), VDD)["vth_frac"] == pytest.approx(0.45, abs=1e-4)


def test_lag_below_pad_or_above_is_a_magnitude(tmp_path):
    found = rx_dc.figures(sweep_raws(tmp_path, {"nw_share": 1.02}, {"nw_share": 0.99}), VDD)
    assert found["nw_lag_mv"] == pytest.approx(50.0)


def test_zn_that_never_crosses_half_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx_dc.figures(sweep_raws(tmp_path, {"threshold": 3.0}), VDD)


def test_no_current_into_the_pad_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx_dc.figures(sweep_raws(tmp_path, {"leak": 0.0}), VDD)


def test_sweep_that_stops_short_of_2v5_fails(tmp_path):
    with pytest.raises(MeasureError):
        rx_dc.figures(sweep_raws(tmp_path, {"top": 2.4}), VDD)


def test_missing_sweep_fails(tmp_path):
    paths = sweep_raws(tmp_path)
    paths[1].unlink()
    with pytest.raises(MeasureError):
        rx_dc.figures(paths, VDD)


def test_truncated_sweep_fails(tmp_path):
    paths = sweep_raws(tmp_path)
    paths[0].write_bytes(paths[0].read_bytes()[:-8])
    with pytest.raises(MeasureError):
        rx_dc.figures(paths, VDD)


def test_sweep_without_nw_fails(tmp_path):
    paths = sweep_raws(tmp_path)
    keep = [0, 1, 2, 4, 5, 6]
    write_raw(paths[0], [NAMES[index] for index in keep], sweep_table()[:, keep])
    with pytest.raises(MeasureError):
        rx_dc.figures(paths, VDD)


def test_command_without_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert rx_dc.main() == 1
    assert capsys.readouterr().out == ""


# ==================================================================
# The deck itself, on stand-ins with hand figures
# ==================================================================

def test_deck_on_stand_ins(tmp_path):
    deck = (ROOT / "benches" / "rx_dc.sp").read_text().splitlines()
    text = "\n".join([deck[0], ".param vdd=1.2", ".temp 25", f".include {CASES / 'rx_dc_stub.spice'}",
                      *deck[1:]]) + "\n"
    (tmp_path / "rx_dc.cir").write_text(text)
    spice.run_deck(tmp_path, "rx_dc.cir", 120)

    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "rx_dc.py")], env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    found = {name: float(value) for name, value in re.findall(r"(\w+) = (\S+)\n", result.stdout)}

    # 2 % and 1 % of 2.5 V; 2.5 V over 1 Gohm; a 3 uA keeper; 0.54 V of
    # 1.2 V; 1.3 V over 1 kohm against 2.5 nA
    assert found == pytest.approx({"nw_lag_mv": 50.0, "pg_lag_mv": 25.0, "pad_leak_na": 2.5,
                                   "peak_leak_ua": 3.0, "vth_frac": 0.45, "leak_ratio": 1.3e-3 / 2.5e-9},
                                  rel=2e-3)
