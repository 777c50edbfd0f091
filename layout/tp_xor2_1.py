# ------------------------------------------------------------------
# tp_xor2_1.py    layout of the two-input XOR
# ------------------------------------------------------------------

import sys

from layout import kit, row
from layout.kit import snap
from layout.row import (CONT, CONT_ACTIV, CONT_GATE, CONT_POLY, GATE_LENGTH, M1_SPACE, M1_WIDTH,
                        POLY_SPACE)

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
# Cell
# ==================================================================

def build():
    canvas = row.RowCell(CELL, SITES)
    plan = canvas.plan
    top = plan.p_top - CONT_ACTIV

    # gate columns: the NOR, then the AOI after a break in the p row
    x, fingers = row.gate_columns(A1_X, WIDTH, GAP, GATE)

    # n row in one strip, with the VSS of the break beside B2
    vss_x = snap(x["b2"] - CONT_GATE - CONT / 2)
    n = row.strip(canvas, "n", fingers["n"], ["VSS", "NR", "VSS", "N1", "X", "VSS"],
                  bare=(3,), at={2: vss_x})

    # p row in two strips
    nor = row.strip(canvas, "p", fingers["p"][:2], ["VDD", "P1", "NR"], bare=(1,))
    aoi = row.strip(canvas, "p", fingers["p"][2:], ["P2", "VDD", "P2", "X"], bare=(1, 2))
    for index in range(5):
        if index < 2:
            row.gate_line(canvas, n, index, nor, index)
        else:
            row.gate_line(canvas, n, index, aoi, index - 2)

    # rails
    for index in (0, 2, 5):
        row.to_rail(canvas, "VSS", n.contact(index))
    row.to_rail(canvas, "VDD", nor.contact(0))
    vdd_x = row.gap_x(fingers["p"][2], fingers["p"][3])
    row.to_rail(canvas, "VDD", row.column(canvas, "VDD", vdd_x, VDD_TOP, top))

    # P2 strap
    row.uncontact(canvas, aoi, 0)
    p2_left = snap(aoi.left + CONT_ACTIV + CONT / 2)
    p2_right = row.gap_x(fingers["p"][3], fingers["p"][4])
    for xc in (p2_left, p2_right):
        stripe = row.column(canvas, "P2", xc, P2_TOP, top)
        row.rise(canvas, "P2", xc, P2_STRAP, stripe[1])
    row.lane(canvas, "P2", p2_left - M1_WIDTH / 2, p2_right + M1_WIDTH / 2, P2_STRAP)

    # X pin at the p end, fed by a lane from the n node
    x_n = row.node_x(n, 4)
    x_p = row.node_x(aoi, 3)
    row.rise(canvas, "X", x_n, n.contact(4)[1], X_LANE + M1_WIDTH)
    row.lane(canvas, "X", x_n - M1_WIDTH / 2, x_p + M1_WIDTH / 2, X_LANE)
    stripe = aoi.contact(3)
    row.pin(canvas, "X", stripe[0], X_LANE, stripe[2], stripe[3])
    track = row.track(round(x_p / row.site()[0]))
    row.pin(canvas, "X", track - PIN_HALF, P2_STRAP, stripe[2], stripe[3])

    # NR: separate lanes from the n and p nodes, so A can pass between them
    riser = snap(x_p - M1_WIDTH - M1_SPACE)
    nr_n = row.node_x(n, 1)
    nr_p = row.node_x(nor, 2)
    row.rise(canvas, "NR", nr_n, n.contact(1)[1], NR_LOW + M1_WIDTH)
    row.lane(canvas, "NR", nr_n - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_LOW)
    row.rise(canvas, "NR", nr_p, NR_HIGH, nor.contact(2)[3])
    row.lane(canvas, "NR", nr_p - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_HIGH)
    row.rise(canvas, "NR", riser, NR_LOW, NR_HIGH + M1_WIDTH)
    row.poly_contact(canvas, "NR", riser, NR_CUT)

    # A pin at the NOR's gate, lane to the AOI's
    a_x = row.track(1)
    row.poly_contact(canvas, "A", a_x, snap(A_LANE + CONT / 2))
    row.pin(canvas, "A", a_x - PIN_HALF, A_PIN[0], a_x + PIN_HALF, A_PIN[1])
    a2_x = snap(riser - 2 * POLY_PAD - POLY_SPACE)
    row.poly_contact(canvas, "A", a2_x, snap(A_LANE + CONT / 2), along="x")
    row.lane(canvas, "A", a_x, a2_x, A_LANE)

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
