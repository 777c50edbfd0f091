# ------------------------------------------------------------------
# test_row.py    row-cell template
# ------------------------------------------------------------------

import pytest

from layout import row
from layout.row import Finger


def inverter(n_width=0.42, p_width=0.64):
    canvas = row.RowCell("t_inv", 3)
    x = row.place(0.5, [])
    n = row.strip(canvas, "n", [Finger(x[0], n_width, "A")], ["VSS", "Y"])
    p = row.strip(canvas, "p", [Finger(x[0], p_width, "A")], ["VDD", "Y"])
    row.to_rail(canvas, "VSS", n.contact(0))
    row.to_rail(canvas, "VDD", p.contact(0))
    row.poly(canvas, "A", x[0], n.gate_span(0)[1], x[0] + row.GATE_LENGTH, p.gate_span(0)[0])
    metal = row.poly_contact(canvas, "A", x[0] - 0.035, 1.7)
    row.pin(canvas, "A", metal[0] - 0.05, metal[1] - 0.2, metal[2], metal[3] + 0.2)
    row.pin(canvas, "Y", n.contact(1)[0], n.contact(1)[1], n.contact(1)[2], p.contact(1)[3])
    return canvas


def test_inverter_has_no_short():
    assert inverter().shorts() == []


def test_rows_clear_the_well_edge():
    plan = row.rows()
    assert plan.n_bottom < plan.n_top < plan.nwell.bottom < plan.p_bottom < plan.p_top < plan.height


def test_part_site_is_refused():
    with pytest.raises(ValueError, match="whole number of sites"):
        row.RowCell("t_part", 2.5)


def test_finger_too_wide_for_the_row_is_refused():
    with pytest.raises(ValueError, match="does not fit its row"):
        inverter(n_width=1.2)


def test_close_gates_are_refused():
    canvas = row.RowCell("t_close", 3)
    x = row.place(0.5, [row.POLY_SPACE - 0.005])
    with pytest.raises(ValueError, match="apart"):
        row.strip(canvas, "n", [Finger(x[0], 0.42, "A"), Finger(x[1], 0.42, "B")], ["VSS", "Z", "Y"])


def test_plain_node_between_unequal_fingers_is_refused():
    canvas = row.RowCell("t_step", 3)
    x = row.place(0.5, [row.POLY_SPACE])
    with pytest.raises(ValueError, match="unequal width"):
        row.strip(canvas, "n", [Finger(x[0], 0.42, "A"), Finger(x[1], 0.64, "B")], ["VSS", "Z", "Y"])
