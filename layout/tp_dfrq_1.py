# ------------------------------------------------------------------
# tp_dfrq_1.py    layout of the D flip-flop with reset
# ------------------------------------------------------------------

import math
import sys

from layout import row
from layout.kit import rule, snap
from layout.row import CONT, CONT_POLY, END, GATE_CONT_ACTIV, GATE_LENGTH, Finger

CELL = "tp_dfrq_1"
L = GATE_LENGTH

# Gate columns left to right, with device widths p then n (um) as in
# cells/tp_dfrq_1.cdl. Columns a to d hold a p and an n gate of
# opposite clocks: a and c the transmission gates, b and d the
# clocked keeper devices.
WIDTH = {
    "clk":  (0.64, 0.42),     # MPC1 MNC1
    "cn":   (0.64, 0.42),     # MPC2 MNC2
    "a":    (0.42, 0.42),     # MPT1 MNT1
    "b":    (0.42, 0.42),     # MPK2 MNK2
    "mb":   (0.42, 0.42),     # MPK1 MNK1
    "rm":   (0.64, 0.64),     # MPM2 MNM2
    "m":    (0.64, 0.64),     # MPM1 MNM1
    "c":    (0.42, 0.42),     # MPT2 MNT2
    "d":    (0.42, 0.42),     # MPL3 MNL3
    "sb":   (0.42, 0.42),     # MPL1 MNL1
    "rs":   (0.42, 0.42),     # MPL2 MNL2
    "s":    (0.64, 0.42),     # MPS1 MNS1
    "q":    (1.08, 0.72),     # MPQ MNQ
}

# Metal2 tracks (y, um)
CP_Y    = 0.70
RB_Y    = 1.40
M_Y     = 1.84
SB_Y    = 1.90
MB_Y    = 2.34
S_Y     = 2.34
CN_Y    = 2.75

# Metal1 straps, pins and gate contacts (y, um)
CLK_Y   = 1.45
CLK_PIN = (1.00, 1.95)
JUMP_Y  = 2.30
PL1_Y   = 2.70
S_BAR_Y = 1.55
PIN_LOW = 0.70

# Via1 pads and their clearances, from the kit's rules
PIN_HALF      = snap(row.VIA / 2 + row.VIA_ENCLOSURE)
VIA_REACH     = snap(row.VIA / 2 + row.VIA_ENDCAP)
CONTACT_REACH = snap(CONT / 2 + row.M1_ENDCAP)
VIA_PAD       = snap(math.ceil(row.M1_AREA / (2 * PIN_HALF) / rule("grid")) * rule("grid"))
PAD_TO_STRIPE = snap(PIN_HALF + row.M1_SPACE + row.M1_WIDTH / 2)
PAD_TO_PAD    = snap(2 * PIN_HALF + row.M1_SPACE)
STRIPE_PITCH  = snap(row.M1_WIDTH + row.M1_SPACE)
POLY_PAD      = snap(CONT / 2 + CONT_POLY - L / 2)
JOIN          = 0.01


def end_for(clearance):
    """Activ past a gate that puts its end contact this far from the gate's centre."""
    return snap(clearance - L / 2 + row.CONT_ACTIV + CONT / 2)


def gap_for(clearance):
    """Gap between two gates whose middle contact is this far from both centres."""
    return snap(2 * clearance - L)


# gaps between gate edges and activ past the outer gates (um)
CLK_END   = end_for(PAD_TO_STRIPE)
CN_END    = end_for(STRIPE_PITCH)
GAP_CLOCK = row.CONTACTED_GAP
D_END     = end_for(PAD_TO_PAD)
GAP_AB    = gap_for(PAD_TO_STRIPE)
GAP_B7    = snap(2 * POLY_PAD + row.POLY_SPACE)
GAP_76    = row.CONTACTED_GAP
GAP_65    = row.CONTACTED_GAP
C_END     = end_for(PAD_TO_PAD)
GAP_5C    = snap(END + row.ACTIV_SPACE + C_END)
GAP_CD    = gap_for(PAD_TO_PAD)
GAP_DE    = gap_for(PAD_TO_STRIPE)
GAP_EF    = row.CONTACTED_GAP
RB_END    = end_for(PAD_TO_STRIPE)
S_END     = end_for(PAD_TO_PAD)

# the output stage's wider activ steps up next to the S contact
GAP_GH    = snap(row.ACTIV_EXTENSION + GATE_CONT_ACTIV + CONT / 2 - L / 2)

# activ clear of the cell's sides by more than half of Act_b
MARGIN    = snap(row.ACTIV_SPACE / 2 + rule("grid"))


# ==================================================================
# Placement
# ==================================================================

def on_track(x):
    """Smallest x' >= x on a vertical Metal2 track."""
    pitch = row.track_pitch("Metal2")
    return snap(math.ceil(round(x / pitch, 6)) * pitch)


def placement():
    """Left edges of every gate and the ends of the three strips."""
    x = {}
    edge = MARGIN

    # clock inverters, CLK on a track
    x["clk"] = snap(on_track(edge + CLK_END + L / 2) - L / 2)
    x["clock_left"] = snap(x["clk"] - max(CLK_END, x["clk"] - edge))
    x["cn"] = snap(x["clk"] + L + GAP_CLOCK)
    x["clock_right"] = snap(x["cn"] + L + CN_END)

    # master and slave, D on a track
    d_x = on_track(x["clock_right"] + row.ACTIV_SPACE + row.CONT_ACTIV + CONT / 2)
    x["main_left"] = snap(d_x - row.CONT_ACTIV - CONT / 2)
    x["a"] = snap(x["main_left"] + D_END)
    x["b"] = snap(x["a"] + L + GAP_AB)
    x["mb"] = snap(x["b"] + L + GAP_B7)
    x["rm"] = snap(x["mb"] + L + GAP_76)
    x["m"] = snap(x["rm"] + L + GAP_65)
    x["c"] = snap(x["m"] + L + GAP_5C)
    x["d"] = snap(x["c"] + L + GAP_CD)
    x["sb"] = snap(x["d"] + L + GAP_DE)
    rs = snap(x["sb"] + L + GAP_EF)
    x["rs"] = snap(on_track(rs + L / 2) - L / 2)
    x["main_right"] = snap(x["rs"] + L + RB_END)

    # output stage, Q on a track
    x["tail_left"] = snap(x["main_right"] + row.ACTIV_SPACE)
    x["s"] = snap(x["tail_left"] + S_END)
    x["q"] = snap(x["s"] + L + GAP_GH)
    q_x = on_track(x["q"] + L + END - row.CONT_ACTIV - CONT / 2)
    x["tail_right"] = snap(q_x + row.CONT_ACTIV + CONT / 2)
    return x


def sites_for(x):
    width = x["tail_right"] + MARGIN
    return math.ceil(round(width / row.site()[0], 6))


# ==================================================================
# Helpers
# ==================================================================

def centre(x, name):
    return snap(x[name] + L / 2)


def fingers(x, names, side):
    index = 0 if side == "p" else 1
    return [Finger(x[name], WIDTH[name][index], GATE[name][index]) for name in names]


# gate nets, p then n; the crossed columns differ
GATE = {
    "clk": ("CLK", "CLK"),
    "cn":  ("CN", "CN"),
    "a":   ("CP", "CN"),
    "b":   ("CN", "CP"),
    "mb":  ("MB", "MB"),
    "rm":  ("RESET_B", "RESET_B"),
    "m":   ("M", "M"),
    "c":   ("CN", "CP"),
    "d":   ("CP", "CN"),
    "sb":  ("SB", "SB"),
    "rs":  ("RESET_B", "RESET_B"),
    "s":   ("S", "S"),
    "q":   ("S", "S"),
}


def landing(canvas, net, x, y, grow=0.0, contact=True):
    """Poly contact (optional) with Via1 on it, and a Metal1 pad large
    enough for the area rule, grown down (grow < 0) or up (grow > 0)."""
    row.via(canvas, net, x, y, along="x", m1_along="y")
    if not contact:
        return
    row.poly_contact(canvas, net, x, y)
    extra = VIA_PAD - 2 * VIA_REACH
    bottom = y - VIA_REACH - (extra if grow < 0 else 0)
    top = y + VIA_REACH + (extra if grow > 0 else 0)
    if grow == 0:
        bottom, top = y - VIA_PAD / 2, y + VIA_PAD / 2
    row.wire(canvas, net, "Metal1", x - PIN_HALF, bottom, x + PIN_HALF, top)


def through(canvas, net, n_stripe, p_stripe, half=None):
    """Metal1 from an n contact stripe up to the p contact stripe above it."""
    xc = (n_stripe[0] + n_stripe[2]) / 2
    half = half or row.M1_WIDTH / 2
    row.wire(canvas, net, "Metal1", xc - half, n_stripe[1], xc + half, p_stripe[3])
    return xc


def track(canvas, net, x0, x1, y):
    row.hwire(canvas, net, "Metal2", x0 - VIA_REACH, x1 + VIA_REACH, y)


# ==================================================================
# Cell
# ==================================================================

def build():
    x = placement()
    canvas = row.RowCell(CELL, sites_for(x))
    plan = canvas.plan
    stubs = ["a", "b", "c", "d"]
    stub_low = snap(plan.n_bottom + max(WIDTH[name][1] for name in stubs) + GATE_CONT_ACTIV + CONT / 2)
    stub_high = snap(plan.p_top - max(WIDTH[name][0] for name in stubs) - GATE_CONT_ACTIV - CONT / 2)
    jog = snap(stub_low + CONT / 2 + CONT_POLY + row.POLY_SPACE)

    # strips
    clock = ["clk", "cn"]
    master = ["a", "b", "mb", "rm", "m"]
    slave = ["c", "d", "sb", "rs"]
    tail = ["s", "q"]
    clock_ends = (snap(x["clk"] - x["clock_left"]), snap(x["clock_right"] - x["cn"] - L))
    main_ends = (snap(x["a"] - x["main_left"]), snap(x["main_right"] - x["rs"] - L))
    tail_ends = (snap(x["s"] - x["tail_left"]), snap(x["tail_right"] - x["q"] - L))
    jc0 = snap(x["c"] - C_END + row.CONT_ACTIV + CONT / 2)

    nc = row.strip(canvas, "n", fingers(x, clock, "n"), ["CN", "VSS", "CP"], ends=clock_ends)
    pc = row.strip(canvas, "p", fingers(x, clock, "p"), ["CN", "VDD", "CP"], ends=clock_ends)
    nm = row.strip(canvas, "n", fingers(x, master + slave, "n"),
                   ["D", "M", "NK1", "VSS", "NM1", "MB", "S", "NL2", "NL1", "VSS"],
                   bare=(4, 7, 8), ends=main_ends, at={5: jc0})
    pm = row.strip(canvas, "p", fingers(x, master, "p"), ["D", "M", "PK1", "VDD", "MB", "VDD"],
                   ends=(main_ends[0], END))
    ps = row.strip(canvas, "p", fingers(x, slave, "p"), ["MB", "S", "PL1", "VDD", "PL1"],
                   ends=(C_END, main_ends[1]))
    nt = row.strip(canvas, "n", fingers(x, tail, "n"), ["SB", "VSS", "Q"], ends=tail_ends)
    pt = row.strip(canvas, "p", fingers(x, tail, "p"), ["SB", "VDD", "Q"], ends=tail_ends)

    # rails
    for strip, index in ((nc, 1), (nm, 3), (nm, 9), (nt, 1)):
        row.to_rail(canvas, "VSS", strip.contact(index))
    for strip, index in ((pc, 1), (pm, 3), (pm, 5), (ps, 3), (pt, 1)):
        row.to_rail(canvas, "VDD", strip.contact(index))

    # shared gates
    row.gate_line(canvas, nc, 0, pc, 0, JOIN)
    row.gate_line(canvas, nc, 1, pc, 1, JOIN)
    for offset in range(3):
        row.gate_line(canvas, nm, 2 + offset, pm, 2 + offset, JOIN)
    for offset in range(2):
        row.gate_line(canvas, nm, 7 + offset, ps, 2 + offset, JOIN)
    row.gate_line(canvas, nt, 0, pt, 0, JOIN)
    row.gate_line(canvas, nt, 1, pt, 1, JOIN)

    # clock: CN to the second inverter and the CN track, CP to its track
    cn_x = through(canvas, "CN", nc.contact(0), pc.contact(0))
    row.poly_contact(canvas, "CLK", centre(x, "clk"), CLK_Y)
    row.pin(canvas, "CLK", centre(x, "clk") - PIN_HALF, CLK_PIN[0], centre(x, "clk") + PIN_HALF, CLK_PIN[1])
    row.poly_contact(canvas, "CN", centre(x, "cn"), JUMP_Y)
    row.hwire(canvas, "CN", "Metal1", cn_x - row.M1_WIDTH / 2, centre(x, "cn") + row.M1_WIDTH / 2, JUMP_Y)
    landing(canvas, "CN", cn_x, CN_Y, contact=False)
    cp_x = through(canvas, "CP", nc.contact(2), pc.contact(2))
    landing(canvas, "CP", cp_x, CP_Y, contact=False)

    # D pin
    d_x = (nm.contact(0)[0] + nm.contact(0)[2]) / 2
    row.pin(canvas, "D", d_x - PIN_HALF, nm.contact(0)[1], d_x + PIN_HALF, pm.contact(0)[3])

    # crossed columns of the master: CP on a Z of poly, CN on stubs
    zig(canvas, x, "a", "b", pm, nm, 0, 1, jog)
    row.poly_contact(canvas, "CN", centre(x, "a"), stub_low)
    row.vwire(canvas, "CN", "Metal1", centre(x, "a"), stub_low - CONTACT_REACH, CN_Y)
    landing(canvas, "CN", centre(x, "a"), CN_Y, contact=False)
    row.poly_contact(canvas, "CN", centre(x, "b"), stub_high)
    row.wire(canvas, "CN", "Metal1", centre(x, "b") - PIN_HALF, CN_Y + VIA_REACH - VIA_PAD,
             centre(x, "b") + PIN_HALF, CN_Y + VIA_REACH)
    landing(canvas, "CN", centre(x, "b"), CN_Y, contact=False)
    row.poly_contact(canvas, "CP", centre(x, "b"), stub_low)
    row.vwire(canvas, "CP", "Metal1", centre(x, "b"), CP_Y, stub_low + CONTACT_REACH)
    landing(canvas, "CP", centre(x, "b"), CP_Y, contact=False)

    # M to the NAND
    m_x = through(canvas, "M", nm.contact(1), pm.contact(1))
    landing(canvas, "M", m_x, M_Y, contact=False)
    landing(canvas, "M", centre(x, "m"), M_Y, grow=-1)
    track(canvas, "M", m_x, centre(x, "m"), M_Y)

    # MB to the keeper and the slave
    landing(canvas, "MB", centre(x, "mb"), MB_Y, grow=-1)
    stripe = pm.contact(4)
    row.wire(canvas, "MB", "Metal1", stripe[0], MB_Y, stripe[2], stripe[3])
    landing(canvas, "MB", (stripe[0] + stripe[2]) / 2, MB_Y, contact=False)
    mb_x = through(canvas, "MB", nm.contact(5), ps.contact(0))
    landing(canvas, "MB", mb_x, MB_Y, contact=False)
    track(canvas, "MB", centre(x, "mb"), mb_x, MB_Y)

    # RESET_B between the NAND and the slave keeper
    landing(canvas, "RESET_B", centre(x, "rm"), RB_Y, grow=1)
    landing(canvas, "RESET_B", centre(x, "rs"), RB_Y)
    row.pin(canvas, "RESET_B", centre(x, "rs") - PIN_HALF, PIN_LOW, centre(x, "rs") + PIN_HALF,
            RB_Y + VIA_PAD / 2)
    track(canvas, "RESET_B", centre(x, "rm"), centre(x, "rs"), RB_Y)

    # crossed columns of the slave
    zig(canvas, x, "d", "c", ps, nm, 1, 5, jog, flip=True)
    row.poly_contact(canvas, "CN", centre(x, "c"), stub_high)
    row.wire(canvas, "CN", "Metal1", centre(x, "c") - PIN_HALF, CN_Y + VIA_REACH - VIA_PAD,
             centre(x, "c") + PIN_HALF, CN_Y + VIA_REACH)
    landing(canvas, "CN", centre(x, "c"), CN_Y, contact=False)
    row.poly_contact(canvas, "CP", centre(x, "c"), stub_low)
    row.vwire(canvas, "CP", "Metal1", centre(x, "c"), CP_Y, stub_low + CONTACT_REACH)
    landing(canvas, "CP", centre(x, "c"), CP_Y, contact=False)
    row.poly_contact(canvas, "CN", centre(x, "d"), stub_low)
    row.vwire(canvas, "CN", "Metal1", centre(x, "d"), stub_low - CONTACT_REACH, CN_Y)
    landing(canvas, "CN", centre(x, "d"), CN_Y, contact=False)

    # clock tracks
    track(canvas, "CN", cn_x, centre(x, "d"), CN_Y)
    track(canvas, "CP", cp_x, centre(x, "c"), CP_Y)

    # S to the output stage
    s_x = through(canvas, "S", nm.contact(6), ps.contact(1))
    landing(canvas, "S", s_x, S_Y, contact=False)
    landing(canvas, "S", centre(x, "s"), S_Y, grow=-1)
    track(canvas, "S", s_x, centre(x, "s"), S_Y)
    row.poly(canvas, "S", x["s"], S_BAR_Y, x["q"] + L, S_BAR_Y + L)

    # PL1 strap under the slave keeper
    left, right = ps.contact(2), ps.contact(4)
    row.wire(canvas, "PL1", "Metal1", left[0], PL1_Y - row.M1_WIDTH / 2, left[2], left[3])
    row.wire(canvas, "PL1", "Metal1", right[0], PL1_Y - row.M1_WIDTH / 2, right[2], right[3])
    row.hwire(canvas, "PL1", "Metal1", left[0], right[2], PL1_Y)

    # SB back to the keeper
    sb_x = through(canvas, "SB", nt.contact(0), pt.contact(0))
    landing(canvas, "SB", sb_x, SB_Y, contact=False)
    landing(canvas, "SB", centre(x, "sb"), SB_Y, grow=-1)
    track(canvas, "SB", centre(x, "sb"), sb_x, SB_Y)

    # Q pin
    q_x = (nt.contact(2)[0] + nt.contact(2)[2]) / 2
    row.pin(canvas, "Q", q_x - PIN_HALF, nt.contact(2)[1], q_x + PIN_HALF, pt.contact(2)[3])
    return canvas


def zig(canvas, x, top, bottom, p, n, index_p, index_n, jog, flip=False):
    """Poly from the p finger of one column down to the n finger of its
    neighbour, jogging across the gap between them."""
    net = GATE[top][0]
    high = p.gate_span(index_p)[0] - row.POLY_ENDCAP
    low = n.gate_span(index_n)[1] + row.POLY_ENDCAP
    row.poly(canvas, net, x[top], jog, x[top] + L, high + JOIN)
    row.poly(canvas, net, x[bottom], low - JOIN, x[bottom] + L, jog + L)
    row.poly(canvas, net, min(x[top], x[bottom]), jog, max(x[top], x[bottom]) + L, jog + L)


def main(argv=None):
    return row.main(CELL, build, argv)


if __name__ == "__main__":
    sys.exit(main())
