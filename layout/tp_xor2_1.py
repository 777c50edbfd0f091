# ------------------------------------------------------------------
# tp_xor2_1.py    layout of the two-input XOR
# ------------------------------------------------------------------

import sys

from layout import kit, row
from layout.kit import snap
from layout.row import CONT, CONT_ACTIV, CONT_SPACE, END, GATE_LENGTH, M1_ENDCAP, M1_WIDTH, Finger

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

# gate left edges and gaps (um)
A1_X      = 0.525
GAP_NOR   = 0.38
GAP_BREAK = 0.89
GAP_B2A2  = 0.38
GAP_A2NR  = 0.38

# Metal1 lanes, bottom edge (um)
X_LANE    = 1.09
NR_LOW    = 1.46
A_LANE    = 1.80
NR_HIGH   = 2.14
P2_STRAP  = 2.48

# NR contact centre, B contact and bridge bottom (y, um)
NR_CONT   = 1.62
B_CONT    = 1.04
BRIDGE    = 1.60

# pins (um)
A_PIN     = (1.00, 2.42)
B_PIN     = (0.55, 1.28)
PIN_HALF  = 0.105

# The p contacts of VDD and P2 in the AOI keep to the top of the activ,
# so the P2 strap and NR_HIGH can pass beneath them.
P2_TOP    = 2.60
VDD_TOP   = 3.00


# ==================================================================
# Helpers
# ==================================================================

def centre(finger):
    return snap(finger.x + L / 2)


def node_x(strip, index):
    stripe = strip.contact(index)
    return snap((stripe[0] + stripe[2]) / 2)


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
    """Takes away the contacts and stripe that strip drew at an end node."""
    net = strip.nodes[index]
    area = kit.box(*strip.contact(index))
    for name in ("Cont", "Metal1"):
        shapes = canvas.cell.shapes(canvas.index(name))
        doomed = [shape for shape in shapes.each_overlapping(area) if shape.box.inside(area)]
        for shape in doomed:
            canvas.shapes[(name, net)].remove(shape.box)
            shapes.erase(shape)


def contact(canvas, net, x, y):
    """Poly contact whose Metal1 runs along x, centred on x and y."""
    return row.poly_contact(canvas, net, x, snap(y + CONT / 2), along="x")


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

    # gate columns: the NOR, then the AOI after a break in the p row
    x = {"a1": A1_X}
    x["b1"] = snap(x["a1"] + L + GAP_NOR)
    x["b2"] = snap(x["b1"] + L + GAP_BREAK)
    x["a2"] = snap(x["b2"] + L + GAP_B2A2)
    x["nr"] = snap(x["a2"] + L + GAP_A2NR)
    fingers = {
        side: [Finger(x[name], WIDTH[name][index], GATE[name]) for name in x]
        for index, side in enumerate("pn")
    }

    # n row: one strip, the VSS contact of the break beside B2
    vss_x = snap(x["b2"] - row.CONT_GATE - CONT / 2)
    n = row.strip(canvas, "n", fingers["n"], ["VSS", "NR", "VSS", "N1", "X", "VSS"],
                  bare=(3,), at={2: vss_x})

    # p row: NOR strip and AOI strip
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
    top = plan.p_top - CONT_ACTIV
    vdd_x = snap((x["b2"] + L + x["a2"]) / 2)
    row.to_rail(canvas, "VDD", column(canvas, "VDD", vdd_x, VDD_TOP, top))

    # P2: both AOI nodes strapped under their top contacts
    uncontact(canvas, aoi, 0)
    p2_left = snap(aoi.left + CONT_ACTIV + CONT / 2)
    p2_right = snap((x["a2"] + L + x["nr"]) / 2)
    for xc in (p2_left, p2_right):
        stripe = column(canvas, "P2", xc, P2_TOP, top)
        rise(canvas, "P2", xc, P2_STRAP, stripe[1])
    lane(canvas, "P2", p2_left - M1_WIDTH / 2, p2_right + M1_WIDTH / 2, P2_STRAP)

    # X: n node under the AOI to the p end, which is the pin
    x_n = node_x(n, 4)
    x_p = node_x(aoi, 3)
    rise(canvas, "X", x_n, n.contact(4)[1], X_LANE + M1_WIDTH)
    lane(canvas, "X", x_n - M1_WIDTH / 2, x_p + M1_WIDTH / 2, X_LANE)
    stripe = aoi.contact(3)
    row.pin(canvas, "X", stripe[0], X_LANE, stripe[2], stripe[3])
    track = row.track(round(x_p / row.site()[0]))
    row.pin(canvas, "X", track - PIN_HALF, P2_STRAP, stripe[2], stripe[3])

    # NR: the NOR's n and p nodes each run a lane to a riser beside the AOI's NR gate
    riser = snap(x["nr"] - 0.02)
    nr_n = node_x(n, 1)
    nr_p = node_x(nor, 2)
    rise(canvas, "NR", nr_n, n.contact(1)[1], NR_LOW + M1_WIDTH)
    lane(canvas, "NR", nr_n - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_LOW)
    rise(canvas, "NR", nr_p, NR_HIGH, nor.contact(2)[3])
    lane(canvas, "NR", nr_p - M1_WIDTH / 2, riser + M1_WIDTH / 2, NR_HIGH)
    rise(canvas, "NR", riser, NR_LOW, NR_HIGH + M1_WIDTH)
    row.poly_contact(canvas, "NR", riser, NR_CONT)

    # A: pin at the NOR's gate, lane to the AOI's gate
    a_x = row.track(1)
    row.poly_contact(canvas, "A", a_x, snap(A_LANE + CONT / 2))
    row.pin(canvas, "A", a_x - PIN_HALF, A_PIN[0], a_x + PIN_HALF, A_PIN[1])
    a2_x = snap(centre(fingers["n"][3]) - 0.055)
    contact(canvas, "A", a2_x, A_LANE)
    lane(canvas, "A", a_x, a2_x, A_LANE)

    # B: poly bridge over the break, pin at the NOR's gate
    row.poly(canvas, "B", x["b1"], BRIDGE, x["b2"] + L, BRIDGE + L)
    b_x = snap(x["b1"] + L + 0.10)
    contact(canvas, "B", b_x, B_CONT)
    b_track = row.track(3)
    row.pin(canvas, "B", snap(nr_n + M1_WIDTH / 2 + row.M1_SPACE), B_PIN[0],
            b_track + PIN_HALF, B_PIN[1])
    return canvas


def main(argv=None):
    return row.main(CELL, build, argv)


if __name__ == "__main__":
    sys.exit(main())
