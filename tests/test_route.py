# ------------------------------------------------------------------
# test_route.py    net-tagged drawing and its short finder
# ------------------------------------------------------------------

from layout import mos
from layout.route import NetCanvas, hwire, via12, vwire


def canvas_with_two_wires(gap):
    canvas = NetCanvas("t_route")
    hwire(canvas, "Metal1", "A", 0.0, 2.0, 0.0, 0.4)
    hwire(canvas, "Metal1", "B", 2.0 + gap, 4.0, 0.0, 0.4)
    return canvas


def test_apart_wires_are_no_short():
    assert canvas_with_two_wires(0.005).shorts() == []


def test_touching_wires_of_two_nets_short():
    found = canvas_with_two_wires(0.0).shorts()
    assert [(layer, a, b) for layer, a, b, _ in found] == [("Metal1", "A", "B")]


def test_short_found_whichever_net_is_drawn_first():
    canvas = NetCanvas("t_route")
    vwire(canvas, "Metal2", "Z", 1.0, 0.0, 2.0, 0.3)
    vwire(canvas, "Metal2", "A", 1.0, 1.5, 3.0, 0.3)
    found = canvas.shorts()
    assert [(layer, a, b) for layer, a, b, _ in found] == [("Metal2", "A", "Z")]


def test_via_on_another_nets_metal_is_found():
    canvas = NetCanvas("t_route")
    hwire(canvas, "Metal1", "A", 0.0, 2.0, 0.0, 0.4)
    via12(canvas, "B", 1.0, 0.0)
    found = canvas.shorts()
    assert ("Metal1", "A", "B") in [(layer, a, b) for layer, a, b, _ in found]


def test_via_with_no_metal_of_its_net_is_found():
    canvas = NetCanvas("t_route")
    canvas.net = "A"
    mos.via1(canvas, 0.0, 0.0, 0.4, 0.4)
    found = canvas.shorts()
    assert {item[2] for item in found} == {"off Metal1", "off Metal2"}


def test_device_terminals_carry_their_nets():
    canvas = NetCanvas("t_route")
    shape = mos.mos(canvas, "m1", "n", 0.0, 0.0, 1.0, 0.13, 2, nets=("D", "G", "S"))
    assert canvas.shorts() == []
    assert set(canvas.nets("Metal1")) == {"D", "G", "S"}
    assert canvas.nets("Metal2") == ["D"]
    assert shape.x1 - shape.x0 == mos.active_width(2, 0.13)
