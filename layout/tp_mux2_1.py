# ------------------------------------------------------------------
# tp_mux2_1.py    layout of the two-input multiplexer
# ------------------------------------------------------------------

import sys

from layout import kit, row
from layout.kit import snap
from layout.row import (CONT, CONT_ACTIV, CONT_GATE, CONT_POLY, GATE_LENGTH, M1_ENDCAP, M1_SPACE,
                        M1_WIDTH)

CELL = "tp_mux2_1"
SITES = 10
L = GATE_LENGTH

# device widths, p then n (um), as in cells/tp_mux2_1.cdl
WIDTH = {
    "out": (1.08, 0.72),    # MPX MNX
    "sn":  (0.84, 0.64),    # MPSN MNSN
    "a0":  (0.84, 0.64),    # MPA0 MNA0
    "a1":  (0.84, 0.64),    # MPA1 MNA1
    "s":   (0.84, 0.64),    # MPSS MNSS
    "sel": (0.64, 0.42),    # MPS MNS
}
GATE = {"out": "Y", "sn": "SN", "a0": "A0", "a1": "A1", "s": "S", "sel": "S"}

# first gate edge and the gaps after each gate (um); A0 and A1 take
# their poly contacts off-centre, which needs 0.40
OUT_X     = 0.45
GAP       = {"out": 0.89, "sn": 0.40, "a0": 0.38, "a1": 0.40, "s": 0.89}

# Metal1 lanes, bottom edge (um)
Y_LOW     = 1.60
SN_LANE   = 1.94
Y_HIGH    = 2.28
P1_LOW    = 2.62
P1_HIGH   = 2.96

# poly cuts, bottom edge (um)
PIN_CUT   = 1.26
OUT_CUT   = 1.90
S_CUT     = 1.04

# pins (um)
PIN_LOW   = 0.55
PIN_HALF  = 0.105
A1_TRACK  = 6
S_TRACK   = 8

# VDD and P1 of the AOI are contacted only above the first two, Y only
# below the third, so the P1 straps and Y_HIGH can pass them (um)
P1_TOP    = 2.90
VDD_TOP   = 3.00
Y_BOTTOM  = 2.69

POLY_PAD  = CONT / 2 + CONT_POLY
CUT_REACH = CONT / 2 + M1_ENDCAP


# ==================================================================
# Cell
# ==================================================================

def build():
    canvas = row.RowCell(CELL, SITES)
    plan = canvas.plan
    top = plan.p_top - CONT_ACTIV

    # gate columns: output inverter, AOI22, select inverter
    x, fingers = row.gate_columns(OUT_X, WIDTH, GAP, GATE)

    # n row in one strip, with the VSS of the second break beside S
    vss_x = snap(x["s"] + L + CONT_GATE + CONT / 2)
    n = row.strip(canvas, "n", fingers["n"], ["X", "VSS", "N1", "Y", "N2", "VSS", "SN"],
                  bare=(2, 4), at={5: vss_x})

    # p row in three strips
    out = row.strip(canvas, "p", fingers["p"][:1], ["X", "VDD"])
    aoi = row.strip(canvas, "p", fingers["p"][1:5], ["P1", "VDD", "P1", "Y", "P1"], bare=(1, 2, 3))
    sel = row.strip(canvas, "p", fingers["p"][5:], ["VDD", "SN"])
    row.gate_line(canvas, n, 0, out, 0)
    for index in range(1, 5):
        row.gate_line(canvas, n, index, aoi, index - 1)
    row.gate_line(canvas, n, 5, sel, 0)

    # rails
    for index in (1, 5):
        row.to_rail(canvas, "VSS", n.contact(index))
    row.to_rail(canvas, "VDD", out.contact(1))
    row.to_rail(canvas, "VDD", sel.contact(0))
    vdd_x = row.gap_x(fingers["p"][1], fingers["p"][2])
    row.to_rail(canvas, "VDD", row.column(canvas, "VDD", vdd_x, VDD_TOP, top))

    # P1 straps, the low one under VDD, the high one over Y
    row.uncontact(canvas, aoi, 0)
    p1_left = snap(aoi.left + CONT_ACTIV + CONT / 2)
    p1_mid = row.gap_x(fingers["p"][2], fingers["p"][3])
    p1_right = row.node_x(aoi, 4)
    for xc in (p1_left, p1_mid):
        stripe = row.column(canvas, "P1", xc, P1_TOP, top)
        row.rise(canvas, "P1", xc, P1_LOW, stripe[1])
    row.lane(canvas, "P1", p1_left - M1_WIDTH / 2, p1_mid + M1_WIDTH / 2, P1_LOW)
    row.lane(canvas, "P1", p1_mid - M1_WIDTH / 2, p1_right + M1_WIDTH / 2, P1_HIGH)

    # Y: separate lanes from the n and p nodes, so SN can pass between them
    y_n = row.node_x(n, 3)
    y_p = row.gap_x(fingers["p"][3], fingers["p"][4])
    riser = snap(row.node_x(out, 1) + M1_WIDTH + M1_SPACE)
    stripe = row.column(canvas, "Y", y_p, plan.p_top - WIDTH["a1"][0] + CONT_ACTIV, Y_BOTTOM)
    row.rise(canvas, "Y", y_p, Y_HIGH, stripe[1])
    row.lane(canvas, "Y", riser - M1_WIDTH / 2, y_p + M1_WIDTH / 2, Y_HIGH)
    row.rise(canvas, "Y", y_n, n.contact(3)[1], Y_LOW + M1_WIDTH)
    row.lane(canvas, "Y", riser - M1_WIDTH / 2, y_n + M1_WIDTH / 2, Y_LOW)
    row.rise(canvas, "Y", riser, Y_LOW, Y_HIGH + M1_WIDTH)
    out_x = snap(row.node_x(n, 0) + M1_WIDTH + M1_SPACE)
    row.poly_contact(canvas, "Y", out_x, snap(OUT_CUT + CONT / 2))
    row.lane(canvas, "Y", out_x, riser, OUT_CUT)

    # X pin at the left end
    low, high = n.contact(0), out.contact(0)
    row.pin(canvas, "X", low[0], low[1], low[2], high[3])
    row.pin(canvas, "X", low[0], low[1], row.track(1) + PIN_HALF,
            snap(OUT_CUT - M1_ENDCAP - M1_SPACE))

    # SN from the select inverter to the AOI
    sn_x = row.node_x(n, 6)
    row.rise(canvas, "SN", sn_x, n.contact(6)[1], sel.contact(1)[3])
    sn_gate = snap(x["sn"] + L / 2)
    row.poly_contact(canvas, "SN", sn_gate, snap(SN_LANE + CONT / 2), along="x")
    row.lane(canvas, "SN", sn_gate, sn_x, SN_LANE)

    # A0 and A1 pins on either side of Y's n node, under the lanes
    reach = M1_WIDTH / 2 + M1_SPACE + CUT_REACH
    a0_x = snap(y_n - reach)
    row.poly_contact(canvas, "A0", a0_x, snap(PIN_CUT + CONT / 2), along="x")
    row.pin(canvas, "A0", a0_x - CUT_REACH, PIN_LOW, a0_x + CUT_REACH, PIN_CUT + CONT)
    a1_x = snap(y_n + reach)
    a1_track = row.track(A1_TRACK)
    row.poly_contact(canvas, "A1", a1_x, snap(PIN_CUT + CONT / 2), along="x")
    row.pin(canvas, "A1", a1_track - PIN_HALF, PIN_LOW, a1_track + PIN_HALF, SN_LANE - M1_SPACE)

    # S pin on one cut between the two S gates
    s_x = row.track(S_TRACK)
    s_y = snap(S_CUT + CONT / 2)
    row.poly_contact(canvas, "S", s_x, s_y)
    row.poly(canvas, "S", s_x - POLY_PAD, s_y - POLY_PAD, x["sel"] + L, s_y + POLY_PAD)
    wide = plan.n_bottom + WIDTH["s"][1] + row.POLY_ACTIV
    row.poly(canvas, "S", x["s"], wide, s_x, wide + L)
    row.pin(canvas, "S", s_x - PIN_HALF, PIN_LOW, s_x + PIN_HALF, SN_LANE - M1_SPACE)
    return canvas


def main(argv=None):
    return row.main(CELL, build, argv)


if __name__ == "__main__":
    sys.exit(main())
