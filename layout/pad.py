# ------------------------------------------------------------------
# pad.py    rows, rings and trunks shared by the pad cells
# ------------------------------------------------------------------

from dataclasses import dataclass, field

from layout import mos
from layout.kit import snap
from layout.route import generator_main, hwire, via12, via23_box, vwire, wire

LANE       = 0.3
BUS        = 0.4
PAD_SIZE   = 0.4
EXTEND     = 1.0
VIA_OFFSET = 0.7
GAP        = 1.4

# trunks on Metal2, x ranges
VDD_TRUNK  = (1.0, 5.0)
VSS_TRUNK  = (75.0, 79.0)
IOVSS_LINK = 73.5


# ==================================================================
# Devices in rows
# ==================================================================

@dataclass
class Device:
    name: str
    kind: str
    finger: float
    length: float
    fingers: int
    drain: str
    gate: str
    source: str
    drain_up: bool = True
    flip: bool = False
    before: float = 0.0
    shape: object = field(default=None, repr=False)


def place_row(canvas, devices, x, y0, gap=GAP, blocked=None, targets=None):
    """Devices side by side, each terminal brought out to a lane stub.

    A device not flipped has its gate above and its source below, and
    takes its gate up and its source down. The drain lane goes up or down
    as the device asks. Gate and source lanes sit left of the device, the
    drain lane right of it. A device moves right until blocked(net, x,
    low, high) is false for its body and each of its lanes, which end on
    the bus y that targets(net, upward) gives.
    """
    lanes = []
    for device in devices:
        x += device.before
        while True:
            x0 = snap(x + EXTEND)
            x1 = snap(x0 + mos.active_width(device.fingers, device.length))
            if blocked is None:
                break
            middle = y0 + device.finger / 2
            stubs = [(device.gate, x0 - VIA_OFFSET, not device.flip),
                     (device.source, x0 - VIA_OFFSET, device.flip),
                     (device.drain, x1 + VIA_OFFSET, device.drain_up)]
            spans = [(net, lane, *sorted((middle, targets(net, up)))) for net, lane, up in stubs]
            body = y0 - 1.0, y0 + device.finger + 1.0
            step = 0.2
            spans += [(device.drain, snap(x0 + k * step), *body)
                      for k in range(int((x1 + VIA_OFFSET - x0) / step) + 2)]
            if not any(blocked(*span) for span in spans):
                break
            x = snap(x + 0.1)
        shape = mos.mos(canvas, device.name, device.kind, x0, y0, device.finger,
                        device.length, device.fingers, flip=device.flip,
                        nets=(device.drain, device.gate, device.source))
        device.shape = shape
        lane_x = snap(x0 - VIA_OFFSET)

        # gate and source stubs to the left
        for net, (bx0, by0, bx1, by1), upward in (
                (device.gate, shape.gate, not device.flip),
                (device.source, shape.source, device.flip)):
            wire(canvas, "Metal1", net, x0 - EXTEND, by0, bx0 + 0.01, by1)
            yc = (by0 + by1) / 2
            via12(canvas, net, lane_x, yc, PAD_SIZE, max(PAD_SIZE, by1 - by0))
            lanes.append((net, lane_x, yc, upward))

        # drain stub to the right
        dx0, dy0, dx1, dy1 = shape.drain
        drain_x = snap(shape.x1 + VIA_OFFSET)
        wire(canvas, "Metal2", device.drain, dx1 - 0.01, dy0, drain_x + LANE / 2, dy1)
        lanes.append((device.drain, drain_x, (dy0 + dy1) / 2, device.drain_up))
        x = snap(shape.x1 + gap)
    return lanes


def blocker(obstacles):
    """A test for place_row: does Metal2 of a net run into an obstacle of another?

    obstacles hold (net, x, y_low, y_high) of vertical Metal2 lines.
    """
    def blocked(net, x, low, high):
        for other, ox, olow, ohigh in obstacles:
            apart = abs(ox - x)
            if apart >= PAD_SIZE + 0.3 or (other == net and apart < 0.001):
                continue
            if min(high, ohigh) + 0.25 > max(low, olow) - 0.25:
                return True
        return False
    return blocked


def run_lanes(canvas, lanes, buses_up, buses_down):
    """Metal2 lanes from the stubs to the buses, with Via1 on each bus."""
    done = []
    for net, lane_x, y_from, upward in lanes:
        y_to = (buses_up if upward else buses_down)[net]
        vwire(canvas, "Metal2", net, lane_x, y_from, y_to, LANE)
        via12(canvas, net, lane_x, y_to, PAD_SIZE, BUS)
        done.append((net, lane_x, y_from, y_to))
    return done


def row_top(devices):
    return max(d.shape.extent[3] for d in devices)


def row_bottom(devices):
    return min(d.shape.extent[1] for d in devices)


def row_box(devices, lanes, margin):
    """Box around a row's devices and the stubs of their lanes."""
    x0 = min([d.shape.extent[0] for d in devices] + [x - PAD_SIZE for _, x, _, _ in lanes])
    x1 = max([d.shape.extent[2] for d in devices] + [x + PAD_SIZE for _, x, _, _ in lanes])
    y0 = min(d.shape.extent[1] for d in devices)
    y1 = max(d.shape.extent[3] for d in devices)
    return snap(x0 - margin), snap(y0 - margin), snap(x1 + margin), snap(y1 + margin)


def draw_buses(canvas, lanes, buses, reach):
    """One Metal1 bus a net, from its lanes out to the x values in reach."""
    for net, y in buses.items():
        if y is None:
            continue
        xs = [x for lane_net, x, _, target in lanes if lane_net == net and target == y]
        xs += reach.get(net, [])
        if not xs:
            continue
        bus(canvas, net, min(xs) - PAD_SIZE / 2, max(xs) + PAD_SIZE / 2, y)
        for x in reach.get(net, []):
            via12(canvas, net, x, y, PAD_SIZE, BUS)


def guard(canvas, kind, net, box, width=0.6, hollow=False):
    """A tap ring of net around box; kind n also draws the well under it.

    A hollow ring keeps its well to the ring itself, as an isolator.
    """
    x0, y0, x1, y1 = box
    canvas.net = net
    mos.ring(canvas, kind, x0, y0, x1, y1, width)
    if kind == "n":
        canvas.net = None
        grow = mos.NWELL_TIE
        outer = (snap(x0 - grow), snap(y0 - grow), snap(x1 + grow), snap(y1 + grow))
        if not hollow:
            canvas.rect("NWell", *outer)
        else:
            band = snap(width + 2 * grow)
            ox0, oy0, ox1, oy1 = outer
            canvas.rect("NWell", ox0, oy0, ox1, snap(oy0 + band))
            canvas.rect("NWell", ox0, snap(oy1 - band), ox1, oy1)
            canvas.rect("NWell", ox0, oy0, snap(ox0 + band), oy1)
            canvas.rect("NWell", snap(ox1 - band), oy0, ox1, oy1)
    return box


def bus(canvas, net, x0, x1, y):
    hwire(canvas, "Metal1", net, x0, x1, y, BUS)


# ==================================================================
# Row pairs
# ==================================================================

def tie(canvas, net, x_ring, y, x_trunk):
    """Metal1 from a ring side to a trunk, with Via1 onto the trunk."""
    hwire(canvas, "Metal1", net, x_ring, x_trunk, y, 0.6)
    via12(canvas, net, x_trunk, y, 1.0, 0.6)


def row_pair(canvas, lower, upper, x_lower, x_upper, n_ring_bottom, channel, inner_low, inner_high,
             obstacles, outer_high=()):
    """An NMOS row under a PMOS row, their gates and drains meeting in one channel.

    The NMOS ring is the VSS bus under its row and the PMOS ring the VDD
    bus over its row. inner_low and inner_high are nets whose buses lie
    inside the rings, outer_high nets whose buses lie over the PMOS ring.
    """
    ring = 0.6
    below = {"VSS": snap(n_ring_bottom + ring / 2)}
    y = snap(n_ring_bottom + ring + 0.6)
    for net in inner_low:
        below[net] = snap(y + BUS / 2)
        y = snap(y + 1.0)
    y_n = snap(y + 0.8)
    n_lanes = place_row(canvas, lower, x_lower, y_n, blocked=blocker(obstacles),
                        targets=lambda net, up: y_n + 12 if up else y_n - 3)
    n_ring_top = snap(row_top(lower) + 0.7)

    channel_buses = {}
    y = snap(n_ring_top + ring + 0.8)
    for net in channel:
        channel_buses[net] = y
        y = snap(y + 1.0)
    p_ring_bottom = snap(y - 1.0 + 0.8)
    n_lanes = run_lanes(canvas, n_lanes, channel_buses, below)
    y_p = snap(p_ring_bottom + ring + 0.9)
    taken = obstacles + [(net, x, min(a, b), max(a, b)) for net, x, a, b in n_lanes]
    p_lanes = place_row(canvas, upper, x_upper, y_p, blocked=blocker(taken),
                        targets=lambda net, up: y_p + 12 if up else channel_buses[net])

    above = {}
    y = snap(row_top(upper) + 0.6)
    for net in inner_high:
        above[net] = snap(y + BUS / 2)
        y = snap(y + 1.0)
    p_ring_top = snap(y + 0.2 + ring)
    above["VDD"] = snap(p_ring_top - ring / 2)
    outer = {}
    for k, net in enumerate(outer_high):
        outer[net] = above[net] = snap(p_ring_top + 0.6 + BUS / 2 + k * 1.0)

    p_lanes = run_lanes(canvas, p_lanes, above, channel_buses)

    n_box = row_box(lower, n_lanes, 0.8)
    guard(canvas, "p", "VSS", (n_box[0] - ring, n_ring_bottom, n_box[2] + ring, snap(n_ring_top + ring)))
    p_box = row_box(upper, p_lanes, 0.8)
    guard(canvas, "n", "VDD", (p_box[0] - ring, p_ring_bottom, p_box[2] + ring, p_ring_top))
    inner = {net: below[net] for net in inner_low}
    inner.update({net: above[net] for net in inner_high})
    draw_buses(canvas, n_lanes + p_lanes, inner, {})

    # ring ties to the trunks
    tie(canvas, "VSS", n_box[2] + ring / 2, snap((n_ring_bottom + n_ring_top) / 2), sum(VSS_TRUNK) / 2)
    tie(canvas, "VDD", p_box[0] - ring / 2, snap((p_ring_bottom + p_ring_top) / 2), sum(VDD_TRUNK) / 2)
    return n_lanes + p_lanes, channel_buses, p_ring_top, outer


# ==================================================================
# Pre-driver rows shared by the pad cells
# ==================================================================

def predriver_rows():
    """Fresh NMOS and PMOS rows of the enable inverter and the PU and PD chains."""
    lower = [
        Device("MNEN", "n", 0.5, 0.13, 1, "ENB", "EN", "VSS"),
        Device("MNUA", "n", 2.0, 0.13, 1, "PU1", "I", "NU1"),
        Device("MNUB", "n", 2.0, 0.13, 1, "NU1", "ENB", "VSS", drain_up=False),
        Device("MNU2", "n", 2.5, 0.13, 1, "PU2", "PU1", "VSS"),
        Device("MNU3", "n", 5.0, 0.13, 2, "PU", "PU2", "VSS"),
        Device("MNDA", "n", 1.0, 0.13, 1, "PD1", "I", "VSS"),
        Device("MNDB", "n", 1.0, 0.13, 1, "PD1", "EN", "VSS"),
        Device("MND2", "n", 2.5, 0.13, 1, "PD2", "PD1", "VSS"),
        Device("MND3", "n", 5.0, 0.13, 2, "PD", "PD2", "VSS"),
    ]
    upper = [
        Device("MPEN", "p", 1.0, 0.13, 1, "ENB", "EN", "VDD", drain_up=False, flip=True),
        Device("MPUA", "p", 1.5, 0.13, 1, "PU1", "I", "VDD", drain_up=False, flip=True),
        Device("MPUB", "p", 1.5, 0.13, 1, "PU1", "ENB", "VDD", drain_up=False, flip=True),
        Device("MPU2", "p", 5.0, 0.13, 1, "PU2", "PU1", "VDD", drain_up=False, flip=True),
        Device("MPU3", "p", 5.0, 0.13, 4, "PU", "PU2", "VDD", drain_up=False, flip=True),
        Device("MPDA", "p", 3.0, 0.13, 1, "PD1", "I", "PP1", drain_up=False, flip=True),
        Device("MPDB", "p", 3.0, 0.13, 1, "PP1", "EN", "VDD", drain_up=True, flip=True),
        Device("MPD2", "p", 5.0, 0.13, 1, "PD2", "PD1", "VDD", drain_up=False, flip=True),
        Device("MPD3", "p", 5.0, 0.13, 4, "PD", "PD2", "VDD", drain_up=False, flip=True),
    ]
    return lower, upper


# ==================================================================
# Rails and trunks
# ==================================================================

def rails(canvas):
    # the kit's supply bands come in pieces, joined here so that each is one net
    for y0, y1 in ((32.0, 35.0), (91.0, 94.0)):
        net = "IOVSS" if y0 < 50 else "IOVDD"
        for x in (12.0, 68.0):
            wire(canvas, "Metal4", net, x, y0, x + 2.0, y1)
    wire(canvas, "Metal2", "IOVSS", IOVSS_LINK - 0.3, 58.6, IOVSS_LINK + 0.3, 127.6)
    via23_box(canvas, "IOVSS", IOVSS_LINK - 0.3, 58.6, IOVSS_LINK + 0.3, 59.6)
    via23_box(canvas, "IOVSS", IOVSS_LINK - 0.3, 126.6, IOVSS_LINK + 0.3, 127.6)

    # trunks
    wire(canvas, "Metal2", "VDD", VDD_TRUNK[0], 14.0, VDD_TRUNK[1], 178.0)
    via23_box(canvas, "VDD", VDD_TRUNK[0], 160.6, VDD_TRUNK[1], 177.4)
    wire(canvas, "Metal2", "VSS", VSS_TRUNK[0], 4.0, VSS_TRUNK[1], 158.0)
    via23_box(canvas, "VSS", VSS_TRUNK[0], 140.6, VSS_TRUNK[1], 157.4)


def core_pins(canvas, pins, height):
    """Metal2 from each (net, x, bus y) up to the top edge, with a pin there."""
    for net, x, y in pins:
        vwire(canvas, "Metal2", net, x, y, height, LANE)
        canvas.net = net
        canvas.pin("Metal2", net, snap(x - LANE / 2), height - 2.0, snap(x + LANE / 2), height)


# ==================================================================
# Labels and output
# ==================================================================

def label_inner_nets(canvas, nets):
    """Text on one Metal2 shape of each inner net, so that probes find it by name."""
    for net in nets:
        shapes = canvas.shapes.get(("Metal2", net))
        if not shapes:
            raise ValueError(f"inner net {net} has no Metal2 to label")
        largest = max(shapes, key=lambda b: b.area())
        centre = largest.center()
        canvas.label("Metal2", net, centre.x * 0.001, centre.y * 0.001)


def main(cell, build, inner_nets, argv=None):
    return generator_main(cell, build, argv, lambda canvas: label_inner_nets(canvas, inner_nets))
