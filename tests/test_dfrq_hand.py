# ------------------------------------------------------------------
# test_dfrq_hand.py    extracted flip-flop in a hand-written deck
# ------------------------------------------------------------------

import re
import shutil

import pytest

from command import CASES, ROOT, kit_header
from tpad import spice

NETLIST = ROOT / "build" / "extracted" / "tp_dfrq_1.spice"
VDD     = 1.2

HIGH = ["capture_high", "hold_high", "again_high", "pulse_held", "recapture_high", "last_high"]
LOW  = ["reset_low", "capture_low", "clear_clk_low", "released_low", "clear_clk_high", "released_held"]
ARCS = ["clk_q_rise", "clk_q_fall", "reset_q"]


def figures_of(log, names):
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert found, f"the hand deck printed no {name}"
        figures[name] = float(found[-1])
    return figures


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    assert NETLIST.is_file(), f"no {NETLIST}: signoff extract signoff/tp.toml tp_dfrq_1 first"
    folder = tmp_path_factory.mktemp("dfrq")
    kit_header(folder / "header.spice", VDD)
    shutil.copy(NETLIST, folder / "cell.spice")
    shutil.copy(CASES / "dfrq_hand.cir", folder / "dfrq_hand.cir")
    log = spice.run_deck(folder, "dfrq_hand.cir", 300)
    return figures_of(log, HIGH + LOW + ARCS)


@pytest.mark.parametrize("name", HIGH)
def test_q_high(hand, name):
    assert hand[name] > 0.9 * VDD


@pytest.mark.parametrize("name", LOW)
def test_q_low(hand, name):
    assert hand[name] < 0.1 * VDD


@pytest.mark.parametrize("name", ARCS)
def test_arcs_settle_within_the_sample_margin(hand, name):
    assert 0 < hand[name] < 1e-9


def test_missing_figure_fails():
    with pytest.raises(AssertionError, match="printed no capture_high"):
        figures_of("reset_low = 1e-8\n", ["reset_low", "capture_high"])
