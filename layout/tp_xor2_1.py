# ------------------------------------------------------------------
# tp_xor2_1.py    layout of the two-input XOR
# ------------------------------------------------------------------

import sys

from layout import kit, row
from layout.kit import snap
from layout.row import (CONT, CONT_ACTIV, CONT_GATE, CONT_POLY, CONT_SPACE, GATE_LENGTH,
                        M1_ENDCAP, M1_SPACE, M1_WIDTH, POLY_SPACE, Finger)

CELL = "tp_xor2_1"
SITES = 8
L = GATE_LENGTH

# device widths, p then n (um), as in cells/tp_xor2_1.cdl
WIDTH = {
    "a1": (0.80, 0.42),     # MPN1 MNN1
    "b1": (0.80, 0.42),     # MPN2 MNN2
    "b2": (1.08, 0.84),     # MPX2 MNX2
    "a2": (1.08, 0.84),     # MPX1 MNX1
    "nr": (1.08, 0.60),     # MPX3 MNX3
}
GATE = {"a1": "A", "b1": "B", "b2": "B", "a2": "A", "nr": "NR"}

# first gate edge and the gaps after each gate (um)
A1_X      = 0.525
GAP       = {"a1": 0.38, "b1": 0.89, "b2": 0.38, "a2": 0.38}

# Metal1 lanes, bottom edge (um)
X_LANE    = 1.09
NR_LOW    = 1.46
A_LANE    = 1.80
NR_HIGH   = 2.14
P2_STRAP  = 2.48

# poly: NR cut centre, B cut bottom, B bridge bottom (um)
NR_CUT    = 1.62
B_CUT     = 1.04
BRIDGE    = 1.60

# pins (um)
A_PIN     = (1.00, 2.42)
B_PIN     = (0.55, 1.28)
B_TRACK   = 3
PIN_HALF  = 0.105

# VDD and P2 of the AOI are contacted only above these, so the P2 strap
# and NR_HIGH can pass beneath them (um)
P2_TOP    = 2.60
VDD_TOP   = 3.00

POLY_PAD  = CONT / 2 + CONT_POLY


# ==================================================================
# Helpers
# ==================================================================

def node_x(strip, index):
    stripe = strip.contact(index)
    return snap((stripe[0] + stripe[2]) / 2)


def gap_x(left, right):
    return snap((left.x + L + right.x) / 2)


def gate_line(canvas, n, index_n, p, index_p):
    """Poly of a shared gate from the n finger up to the p finger."""
    finger = n.finger(index_n)
    low = n.gate_span(index_n)[1] + row.POLY_ENDCAP
    high = p.gate_span(index_p)[0] - row.POLY_ENDCAP
    row.poly(canvas, finger.net, finger.x, low - 0.01, finger.x + L, high + 0.01)


def column(canvas, net, x, low, high):
    """Contacts of a diffusion node at x, spread between low and high,
    with their Metal1 stripe."""
    canvas.net = net
    starts = row.spread(low, high, CONT, CONT_SPACE)
    for start in starts:
        canvas.rect("Cont", snap(x - CONT / 2), start, snap(x + CONT / 2), snap(start + CONT))
    stripe = (snap(x - M1_WIDTH / 2), snap(starts[0] - M1_ENDCAP),
              snap(x + M1_WIDTH / 2), snap(starts[-1] + CONT + M1_ENDCAP))
    canvas.rect("Metal1", *stripe)
    return stripe


def uncontact(canvas, strip, index):
    """Takes away the contacts and stripe that strip drew at a node.

    strip contacts an end over the whole device width; an end that a
    lane must pass under is cleared here and drawn again with column.
    """
    net = strip.nodes[index]
    area = kit.box(*strip.contact(index))
    for name in ("Cont", "Metal1"):
        shapes = canvas.cell.shapes(canvas.index(name))
        doomed = [shape for shape in shapes.each_overlapping(area) if shape.box.inside(area)]
        for shape in doomed:
            canvas.shapes[(name, net)].remove(shape.box)
            shapes.erase(shape)


def lane(canvas, net, x0, x1, bottom):
    row.wire(canvas, net, "Metal1", x0, bottom, x1, bottom + M1_WIDTH)


def rise(canvas, net, x, y0, y1):
    row.vwire(canvas, net, "Metal1", x, y0, y1)


# ==================================================================
# Cell
# ==================================================================

def build():
    canvas = row.RowCell(CELL, SITES)
    plan = canvas.plan
    top = plan.p_top - CONT_ACTIV

    # gate columns: the NOR, then the AOI after a break in the p row
    x = {}
    edge = A1_X
    for name in WIDTH:
        x[name] = snap(edge)
        edge += L + GAP.get(name, 0)
    fingers = {
        side: [Finger(x[name], WIDTH[name][index], GATE[name]) for name in x]
        for index, side in enumerate("pn")
    }

    # n row in one strip, with the VSS of the break beside B2
    vss_x = snap(x["b2"] - CONT_GATE - CONT / 2)
    n = row.strip(canvas, "n", fingers["n"], ["VSS", "NR", "VSS", "N1", "X", "VSS"],
                  bare=(3,), at={2: vss_x})

    # p row in two strips
    nor = row.strip(canvas, "p", fingers["p"][:2], ["VDD", "P1", "NR"], bare=(1,))
    aoi = row.strip(canvas, "p", fingers["p"][2:], ["P2", "VDD", "P2", "X"], bare=(1, 2))
    for index in range(5):
        if index < 2:
            gate_line(canvas, n, index, nor, index)
        else:
            gate_line(canvas, n, index, aoi, index - 2)

    # rails
    for index in (0, 2, 5):
        row.to_rail(canvas, "VSS", n.contact(index))
    row.to_rail(canvas, "VDD", nor.contact(0))
    vdd_x = gap_x(fingers["p"][2], fingers["p"][3])
    row.to_rail(canvas, "VDD", column(canvas, "VDD", vdd_x, VDD_TOP, top))

    # P2 strap
    uncontact(canvas, aoi, 0)
    p2_left = snap(aoi.left + CONT_ACTIV + CONT / 2)
    p2_right = gap_x(fingers["p"][3], fingers["p"][4])
    for xc in (p2_left, p2_right):
        stripe = column(canvas, "P2", xc, P2_TOP, top)
        rise(canvas, "P2", xc, P2_STRAP, stripe[1])
    lane(canvas, "P2", p2_left - M1_WIDTH / 2, p2_right + M1_WIDTH / 2, P2_STRAP)

    # X pin at the p end, fed by a lane from the n node
    x_n = node_x(n, 4)
    x_p = node_x(aoi, 3)
    rise(canvas, "X", x_n, n.contact(4)[1], X_LANE + M1_WIDTH)
    lane(canvas, "X", x_n - M1_WIDTH / 2, x_p + M1_WIDTH / 2, X_LANE)
    stripe = aoi.contact(3)
    row.pin(canvas, "X", stripe[0], X_LANE, stripe[2], stripe[3])
    track = row.track(round(x_p / row.site()[0]))
    row.pin(canvas, "X", track - PIN_HALF, P2_STRAP, stripe[2], stripe[3])

    # NR: separate lanes from the n and p nodes, so A can pass between them
    riser = snap(x_p - M1_WIDTH - M1_SPACE)
    nr_n = node_x(n, 1)
    nr_p = node_x(nor, 2)
    rise(canvas, "NR", nr_n, n.contact(1)[1], NR_LOW + M1_WIDTH)
    lane(canvas, "NR", nr_n - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_LOW)
    rise(canvas, "NR", nr_p, NR_HIGH, nor.contact(2)[3])
    lane(canvas, "NR", nr_p - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_HIGH)
    rise(canvas, "NR", riser, NR_LOW, NR_HIGH + M1_WIDTH)
    row.poly_contact(canvas, "NR", riser, NR_CUT)

    # A pin at the NOR's gate, lane to the AOI's
    a_x = row.track(1)
    row.poly_contact(canvas, "A", a_x, snap(A_LANE + CONT / 2))
    row.pin(canvas, "A", a_x - PIN_HALF, A_PIN[0], a_x + PIN_HALF, A_PIN[1])
    a2_x = snap(riser - 2 * POLY_PAD - POLY_SPACE)
    row.poly_contact(canvas, "A", a2_x, snap(A_LANE + CONT / 2), along="x")
    lane(canvas, "A", a_x, a2_x, A_LANE)

    # B pin at the NOR's gate, poly bridge over the break
    row.poly(canvas, "B", x["b1"], BRIDGE, x["b2"] + L, BRIDGE + L)
    b_x = snap(x["b1"] + L + CONT_POLY)
    row.poly_contact(canvas, "B", b_x, snap(B_CUT + CONT / 2), along="x")
    row.pin(canvas, "B", snap(nr_n + M1_WIDTH / 2 + M1_SPACE), B_PIN[0],
            row.track(B_TRACK) + PIN_HALF, B_PIN[1])
    return canvas


def main(argv=None):
    return row.main(CELL, build, argv)


if __name__ == "__main__":
    sys.exit(main())
