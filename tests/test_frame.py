# ------------------------------------------------------------------
# test_frame.py    pad frame against the kit's I/O LEF
# ------------------------------------------------------------------

import klayout.db as kdb
import pytest

from layout import frame, kit
from tpad import lef
from tpad.bands import FRAME_MACRO, band_problems

CELL = "tp_frame"
VDD_METAL4 = "RECT 0.000 140.000 80.000 155.800 ;"


def build(path, change=None):
    canvas = kit.Canvas(CELL)
    frame.draw_frame(canvas)
    if change:
        change(canvas)
    canvas.write(path)
    return path


def kit_lef_copy(path, *changes):
    """The kit's I/O LEF, with (old, new) text replaced inside the frame macro."""
    text = kit.io_lef().read_text()
    start = text.index(f"MACRO {FRAME_MACRO}")
    end = text.index(f"END {FRAME_MACRO}")
    section = text[start:end]
    for old, new in changes:
        assert section.count(old) == 1
        section = section.replace(old, new)
    path.write_text(text[:start] + section + text[end:])
    return path


@pytest.fixture(scope="module")
def frame_gds(tmp_path_factory):
    return build(tmp_path_factory.mktemp("frame") / "frame.gds")


# ==================================================================
# Frame
# ==================================================================

def test_bands_match_kit(frame_gds):
    assert band_problems(frame_gds, CELL, kit.io_lef()) == []


@pytest.mark.parametrize("moved", ["155.805", "155.795"])
def test_band_moved_one_grid_step(frame_gds, tmp_path, moved):
    copy = kit_lef_copy(tmp_path / "io.lef", (VDD_METAL4, VDD_METAL4.replace("155.800", moved)))
    assert band_problems(frame_gds, CELL, copy) == [
        f"VDD: no pin shape on Metal4 at 0.000 140.000 80.000 {moved}",
        f"VDD: pin shape on Metal4 at 0.000 140.000 80.000 155.800 is not in {FRAME_MACRO}",
    ]


def test_lower_metals_free(frame_gds):
    layout, cell = lef.read_layout(frame_gds, CELL)
    assert lef.region(layout, cell, "Metal1", "drawing").is_empty()
    metal2 = lef.region(layout, cell, "Metal2", "drawing").merged()
    assert [lef.as_rect(polygon.bbox()) for polygon in metal2.each()] == [(5000, 0, 75000, 3000)]
    assert lef.outline(layout, cell) == (0, 0, 80000, 180000)


def test_vdd_and_vss_reach_metal3(frame_gds):
    layout, cell = lef.read_layout(frame_gds, CELL)
    via3 = lef.region(layout, cell, "Via3", "drawing")
    metal4 = lef.region(layout, cell, "Metal4", "drawing").merged()
    bands = frame.bands()

    def band(net, layer):
        (rect,) = [rect for name, rect in bands[net] if name == layer]
        return kdb.Region(kdb.Box(*rect))

    for net, other in (("VDD", "VSS"), ("VSS", "VDD")):
        own = metal4.interacting(band(net, "Metal4"))
        assert (via3 & own & band(net, "Metal3")).count() > 0, net
        assert (via3 & own & band(other, "Metal3")).is_empty(), net


# ==================================================================
# Band comparison, broken inputs
# ==================================================================

def test_missing_pin_shape(tmp_path):
    def drop(canvas):
        shapes = canvas.cell.shapes(canvas.index("TopMetal2", "pin"))
        shapes.erase(next(iter(shapes.each())))
    gds = build(tmp_path / "dropped.gds", drop)
    problems = band_problems(gds, CELL, kit.io_lef())
    assert len(problems) == 1 and "no pin shape on TopMetal2" in problems[0]


def test_pin_without_metal(tmp_path):
    def clear(canvas):
        canvas.cell.shapes(canvas.index("Metal5")).clear()
    gds = build(tmp_path / "bare.gds", clear)
    problems = band_problems(gds, CELL, kit.io_lef())
    assert problems and all("Metal5" in problem and "not wholly drawn" in problem
                            for problem in problems)


def test_extra_pin_shape(tmp_path):
    def add(canvas):
        canvas.pin("Metal2", "VDD", 10, 170, 12, 172)
    gds = build(tmp_path / "extra.gds", add)
    assert band_problems(gds, CELL, kit.io_lef()) == [
        f"VDD: pin shape on Metal2 at 10.000 170.000 12.000 172.000 is not in {FRAME_MACRO}"]


def test_missing_layout(tmp_path):
    with pytest.raises(lef.LefError, match="no layout at"):
        band_problems(tmp_path / "absent.gds", CELL, kit.io_lef())


def test_garbled_layout(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"garbled")
    with pytest.raises(lef.LefError, match="cannot read layout"):
        band_problems(gds, CELL, kit.io_lef())


def test_missing_lef(frame_gds, tmp_path):
    with pytest.raises(lef.LefError, match="no LEF file at"):
        band_problems(frame_gds, CELL, tmp_path / "absent.lef")


def test_lef_without_macro(frame_gds, tmp_path):
    copy = tmp_path / "io.lef"
    copy.write_text(kit.io_lef().read_text().replace(f"MACRO {FRAME_MACRO}", "MACRO renamed"))
    with pytest.raises(lef.LefError, match=f"has no macro {FRAME_MACRO}"):
        band_problems(frame_gds, CELL, copy)


def test_lef_without_pin(frame_gds, tmp_path):
    copy = kit_lef_copy(tmp_path / "io.lef", ("PIN vss\n", "PIN renamed\n"),
                        ("END vss\n", "END renamed\n"))
    with pytest.raises(lef.LefError, match=f"macro {FRAME_MACRO} has no pin vss"):
        band_problems(frame_gds, CELL, copy)
