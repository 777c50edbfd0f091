# ------------------------------------------------------------------
# mos.py    thin-oxide MOS, taps, rings and vias for SG13G2
# ------------------------------------------------------------------

from dataclasses import dataclass

from layout import kit
from layout.kit import rule, snap


# ==================================================================
# Rule values
# ==================================================================

CONT = rule("Cnt_a")
CONT_SPACE = rule("Cnt_b")
CONT_ACTIV = rule("Cnt_c")
CONT_POLY = rule("Cnt_d")
GATE_CONT_ACTIV = rule("Cnt_e")
CONT_GATE = rule("Cnt_f")
CONT_PSD = rule("Cnt_g2")
POLY_SPACE = rule("Gat_b")
POLY_ENDCAP = rule("Gat_c")
M1_WIDTH = rule("M1_a")
M1_SPACE = rule("M1_b")
M1_WIDE_SPACE = rule("M1_e")
M1_ENDCAP = rule("M1_c1")
M1_AREA = rule("M1_d")
VIA = rule("V1_a")
VIA_SPACE = rule("V1_b")
VIA_ARRAY_SPACE = rule("V1_b1")
VIA_ENCLOSURE = rule("V1_c")
VIA_ENDCAP = rule("V1_c1")
PSD_ACTIV = rule("pSD_c")
PSD_GATE = rule("pSD_i")
PSD_TIE = rule("pSD_c1")
NWELL_TIE = rule("NW_e")

STRIPE = snap(max(VIA + 2 * VIA_ENCLOSURE, M1_WIDTH, CONT) + 0.01)
GATE_BAR = snap(CONT + 2 * CONT_POLY)


def pitch(length):
    return snap(CONT + 2 * CONT_GATE + length)


def active_width(fingers, length):
    return snap(2 * CONT_ACTIV + CONT + fingers * pitch(length))


def count(span, size, space):
    return max(0, int((span + space + 1e-9) // (size + space)))


# ==================================================================
# Cuts
# ==================================================================

def spread(low, high, size, space, what):
    """Starts of as many cuts as fit between low and high, centred."""
    number = count(high - low, size, space)
    if number == 0:
        raise ValueError(f"no room for one {what} between {low} and {high}")
    used = number * size + (number - 1) * space
    start = low + (high - low - used) / 2
    return [snap(start + index * (size + space)) for index in range(number)]


def cut_row(canvas, layer_name, x0, x1, yc, size, space):
    """Cuts centred on yc, spread evenly over x0..x1."""
    for left in spread(x0, x1, size, space, layer_name):
        canvas.rect(layer_name, left, snap(yc - size / 2), snap(left + size), snap(yc + size / 2))


def cut_column(canvas, layer_name, xc, y0, y1, size, space):
    for bottom in spread(y0, y1, size, space, layer_name):
        canvas.rect(layer_name, snap(xc - size / 2), bottom, snap(xc + size / 2), snap(bottom + size))


def cut_array(canvas, layer_name, x0, y0, x1, y1, size, space, wide_space=None):
    """Cuts filling a box; arrays over 3 by 3 take the wide spacing."""
    columns = count(x1 - x0, size, space)
    rows = count(y1 - y0, size, space)
    if wide_space and columns > 3 and rows > 3:
        space = wide_space
        columns = count(x1 - x0, size, space)
        rows = count(y1 - y0, size, space)
    if columns == 0 or rows == 0:
        raise ValueError(f"no room for one {layer_name} in {x0},{y0} {x1},{y1}")
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = x0 + (x1 - x0 - width) / 2
    bottom = y0 + (y1 - y0 - height) / 2
    for column in range(columns):
        for row in range(rows):
            x = snap(left + column * (size + space))
            y = snap(bottom + row * (size + space))
            canvas.rect(layer_name, x, y, snap(x + size), snap(y + size))


def via1(canvas, x0, y0, x1, y1):
    """Via1 array over a box that both Metal1 and Metal2 cover."""
    margin = VIA_ENDCAP
    cut_array(canvas, "Via1", x0 + margin, y0 + margin, x1 - margin, y1 - margin,
              VIA, VIA_SPACE, VIA_ARRAY_SPACE)


def via1_box(canvas, x0, y0, x1, y1):
    """Metal1 and Metal2 pads with Via1 between them."""
    canvas.rect("Metal1", x0, y0, x1, y1)
    canvas.rect("Metal2", x0, y0, x1, y1)
    via1(canvas, x0, y0, x1, y1)


def via2_box(canvas, x0, y0, x1, y1):
    canvas.rect("Metal2", x0, y0, x1, y1)
    canvas.rect("Metal3", x0, y0, x1, y1)
    margin = rule("Vn_c1")
    cut_array(canvas, "Via2", x0 + margin, y0 + margin, x1 - margin, y1 - margin,
              rule("Vn_a"), rule("Vn_b"), rule("Vn_b1"))


# ==================================================================
# Transistor
# ==================================================================

@dataclass
class Mos:
    name: str
    kind: str
    x0: float
    y0: float
    x1: float
    y1: float
    columns: list
    gate: tuple
    source: tuple
    drain: tuple
    extent: tuple


def mos(canvas, name, kind, x0, y0, finger, length, fingers,
        source_bar=0.4, drain_band=None, flip=False, nets=("D", "G", "S")):
    """Multi-finger device with its active's lower left corner at x0, y0.

    The caller draws the NWell of a PMOS, which rows of devices share.

    Even columns are sources, odd columns drains. The sources join on a
    Metal1 bar below the active, the drains on a Metal2 band over it
    through Via1, and the gates on a poly bar above it with a Metal1
    strip. flip mirrors the device about its active's centre line.
    """
    p = pitch(length)
    width = active_width(fingers, length)
    height = snap(finger)
    ax0, ay0, ax1, ay1 = x0, y0, snap(x0 + width), snap(y0 + height)
    centre = (ay0 + ay1) / 2

    def y(value):
        return snap(2 * centre - value) if flip else value

    def rect(layer_name, left, bottom, right, top, purpose="drawing"):
        b, t = sorted((y(bottom), y(top)))
        canvas.rect(layer_name, left, b, right, t, purpose)

    drain_net, gate_net, source_net = nets
    canvas.net = None
    rect("Activ", ax0, ay0, ax1, ay1)

    # columns and fingers
    columns = []
    for index in range(fingers + 1):
        xc = snap(ax0 + CONT_ACTIV + CONT / 2 + index * p)
        columns.append(xc)
    gates = []
    for index in range(fingers):
        left = snap(columns[index] + CONT / 2 + CONT_GATE)
        gates.append((left, snap(left + length)))

    # contacts and stripes
    contact_bottom = ay0 + CONT_ACTIV
    contact_top = ay1 - CONT_ACTIV
    number = count(contact_top - contact_bottom, CONT, CONT_SPACE)
    if number == 0:
        raise ValueError(f"{name}: finger {finger} too narrow for a contact")
    used = number * CONT + (number - 1) * CONT_SPACE
    first = snap(contact_bottom + (contact_top - contact_bottom - used) / 2)
    stripe_bottom = snap(first - M1_ENDCAP)
    stripe_top = snap(first + used + M1_ENDCAP)
    # short stripes grow for Via1 and the Metal1 area rule, upward first
    needed = max(VIA + 2 * VIA_ENDCAP, M1_AREA / STRIPE) + 0.01
    shortfall = needed - (stripe_top - stripe_bottom)
    if shortfall > 0:
        room = max(0.0, snap(ay1 + POLY_ENDCAP + CONT_POLY - M1_ENDCAP - M1_SPACE) - stripe_top)
        up = min(room, shortfall)
        stripe_top = snap(stripe_top + up)
        stripe_bottom = snap(stripe_bottom - (shortfall - up) - 0.005)

    bar_top = snap(stripe_bottom - M1_WIDE_SPACE)
    bar_bottom = snap(bar_top - source_bar)
    for index, xc in enumerate(columns):
        canvas.net = source_net if index % 2 == 0 else drain_net
        for k in range(number):
            bottom = snap(first + k * (CONT + CONT_SPACE))
            rect("Cont", snap(xc - CONT / 2), bottom, snap(xc + CONT / 2), snap(bottom + CONT))
        left, right = snap(xc - STRIPE / 2), snap(xc + STRIPE / 2)
        if index % 2 == 0:
            rect("Metal1", left, bar_bottom, right, stripe_top)
        else:
            rect("Metal1", left, stripe_bottom, right, stripe_top)

    # source bar
    canvas.net = source_net
    sx0, sx1 = snap(columns[0] - STRIPE / 2), snap(columns[-1] + STRIPE / 2)
    rect("Metal1", sx0, bar_bottom, sx1, bar_top)

    # drain band
    if drain_band is None:
        band_bottom, band_top = snap(centre - 0.5), snap(centre + 0.5)
        if height < 1.2:
            band_bottom, band_top = stripe_bottom, stripe_top
    else:
        band_bottom, band_top = snap(ay0 + drain_band[0]), snap(ay0 + drain_band[1])
    canvas.net = drain_net
    drains = columns[1::2]
    dx0 = snap(drains[0] - STRIPE / 2)
    dx1 = snap(drains[-1] + STRIPE / 2)
    rect("Metal2", dx0, band_bottom, dx1, band_top)
    via_bottom = max(band_bottom, stripe_bottom) + VIA_ENDCAP
    via_top = min(band_top, stripe_top) - VIA_ENDCAP
    via_rows = spread(via_bottom, via_top, VIA, VIA_SPACE, f"Via1 on a drain of {name}")
    for xc in drains:
        for bottom in via_rows:
            rect("Via1", snap(xc - VIA / 2), bottom, snap(xc + VIA / 2), snap(bottom + VIA))

    # gate poly and bar
    canvas.net = gate_net
    poly_bottom = snap(ay0 - POLY_ENDCAP)
    gate_bar_bottom = snap(ay1 + POLY_ENDCAP)
    gate_bar_top = snap(gate_bar_bottom + GATE_BAR)
    for left, right in gates:
        rect("GatPoly", left, poly_bottom, right, gate_bar_bottom)
    gx0, gx1 = gates[0][0], gates[-1][1]
    if gx1 - gx0 < CONT + 2 * CONT_POLY:
        middle = (gx0 + gx1) / 2
        gx0 = snap(middle - (CONT / 2 + CONT_POLY))
        gx1 = snap(middle + (CONT / 2 + CONT_POLY))
    rect("GatPoly", gx0, gate_bar_bottom, gx1, gate_bar_top)
    contact_y = snap(gate_bar_bottom + CONT_POLY)
    number = count(gx1 - gx0 - 2 * CONT_POLY, CONT, CONT_SPACE)
    used = number * CONT + (number - 1) * CONT_SPACE
    start = snap(gx0 + (gx1 - gx0 - used) / 2)
    for k in range(number):
        left = snap(start + k * (CONT + CONT_SPACE))
        rect("Cont", left, contact_y, snap(left + CONT), snap(contact_y + CONT))
    gm_bottom = snap(contact_y - M1_ENDCAP)
    gm_top = snap(contact_y + CONT + M1_ENDCAP)
    gm_x0 = snap(min(start - M1_ENDCAP, gx0))
    gm_x1 = snap(max(start + used + M1_ENDCAP, gx1))
    rect("Metal1", gm_x0, gm_bottom, gm_x1, gm_top)

    # implants and well
    canvas.net = None
    if kind == "p":
        rect("pSD", snap(ax0 - PSD_ACTIV), snap(ay0 - PSD_GATE),
             snap(ax1 + PSD_ACTIV), snap(ay1 + PSD_GATE))

    def box(bottom, top, left, right):
        b, t = sorted((y(bottom), y(top)))
        return (left, b, right, t)

    low = min(bar_bottom, poly_bottom)
    high = gate_bar_top
    extent = box(low, high, min(ax0, gm_x0, sx0), max(ax1, gm_x1, sx1))
    return Mos(
        name=name, kind=kind, x0=ax0, y0=ay0, x1=ax1, y1=ay1,
        columns=columns,
        gate=box(gm_bottom, gm_top, gm_x0, gm_x1),
        source=box(bar_bottom, bar_top, sx0, sx1),
        drain=box(band_bottom, band_top, dx0, dx1),
        extent=extent,
    )


# ==================================================================
# Taps and rings
# ==================================================================

def tap(canvas, kind, x0, y0, x1, y1):
    """A tap strip with contacts along it and Metal1 over it.

    kind "p" is a substrate tie (pSD), kind "n" a well tie, whose well
    the caller draws.
    """
    canvas.rect("Activ", x0, y0, x1, y1)
    if kind == "p":
        canvas.rect("pSD", snap(x0 - PSD_TIE), snap(y0 - PSD_TIE), snap(x1 + PSD_TIE), snap(y1 + PSD_TIE))
    if x1 - x0 >= y1 - y0:
        cut_row(canvas, "Cont", x0 + CONT_ACTIV, x1 - CONT_ACTIV, (y0 + y1) / 2, CONT, CONT_SPACE)
    else:
        cut_column(canvas, "Cont", (x0 + x1) / 2, y0 + CONT_ACTIV, y1 - CONT_ACTIV, CONT, CONT_SPACE)
    canvas.rect("Metal1", x0, y0, x1, y1)


def ring(canvas, kind, x0, y0, x1, y1, width=0.6):
    """A closed tap ring whose outer edge is the given box."""
    w = width
    tap(canvas, kind, x0, y0, x1, snap(y0 + w))
    tap(canvas, kind, x0, snap(y1 - w), x1, y1)
    tap(canvas, kind, x0, snap(y0 + w), snap(x0 + w), snap(y1 - w))
    tap(canvas, kind, snap(x1 - w), snap(y0 + w), x1, snap(y1 - w))


def nwell(canvas, x0, y0, x1, y1):
    canvas.rect("NWell", x0, y0, x1, y1)
