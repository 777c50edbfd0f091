# ------------------------------------------------------------------
# test_pad_release.py    PAD let go in receive mode
# ------------------------------------------------------------------

import re
import shutil

import pytest

from command import CASES, ROOT
from tpad import spice
from tpad.char.corners import header_text, read_corners

CORNERS = read_corners(ROOT / "signoff" / "tp.toml")


# Stands in for signoff's logic check of PAD, whose pull moves no more
# than 0.11 pF in a step: 10 kohm moves the pad's 0.6 pF to 1 pF within
# 6 time constants of the 60 ns after EN rises.
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", ["tp_pad_tol25", "tp_pad_conv"])
def test_pad_follows_a_pull_after_each_level(tmp_path, cell, corner):
    netlist = ROOT / "build" / "extracted" / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist}: make models first"
    vdd = CORNERS[corner].vdd

    (tmp_path / "header.spice").write_text(header_text(CORNERS[corner]))
    shutil.copy(netlist, tmp_path / "cell.spice")
    deck = (CASES / "pad_release.cir").read_text().replace("{vdd}", f"{vdd:g}").replace("CELL", cell)
    (tmp_path / "pad_release.cir").write_text(deck)
    log = spice.run_deck(tmp_path, "pad_release.cir", 600)

    levels = {}
    for name in ("high_driven", "low_driven", "high_free", "low_free"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)", log, re.M)
        assert found, f"the deck printed no {name}"
        levels[name] = float(found[-1]) / vdd
    assert levels["high_driven"] > 0.9 and levels["low_driven"] < 0.1
    assert levels["high_free"] < 0.1 and levels["low_free"] > 0.9
