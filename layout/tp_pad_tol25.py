# ------------------------------------------------------------------
# tp_pad_tol25.py    layout of the 2.5 V tolerant pad
# ------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field

from layout import frame, mos
from layout.kit import snap
from layout.route import NetCanvas, hwire, via12, via12_box, via23_box, vwire, wire

CELL = "tp_pad_tol25"
WIDTH, HEIGHT = 80.0, 180.0

LANE = 0.3
BUS = 0.4
PAD_SIZE = 0.4
EXTEND = 1.0
VIA_OFFSET = 0.7
GAP = 1.4

# trunks on Metal2, x ranges
VDD_TRUNK = (1.0, 5.0)
VSS_TRUNK = (75.0, 79.0)
PAD_RISER = (40.5, 42.5)
PG_RISER = 36.0
NW_RISER = 30.0
PU_RISER = 64.0
RX_RISER = 66.0
MID_RISER = 60.0
PD_RISER = 69.6
I_RISER = 18.475
EN_RISER = 21.525
ZN_RISER = 59.975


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


def place_row(canvas, devices, x, y0, buses_up, buses_down, gap=GAP):
    """Devices side by side, each terminal taken to its bus by a Metal2 lane.

    A device not flipped has its gate above and its source below, and
    takes its gate up and its source down. The drain lane goes up or down
    as the device asks. buses_up and buses_down give each net's bus y.
    """
    lanes = []
    for device in devices:
        x += device.before
        x0 = snap(x + EXTEND)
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
            target = (buses_up if upward else buses_down)[net]
            lanes.append((net, lane_x, yc, target))

        # drain stub to the right
        dx0, dy0, dx1, dy1 = shape.drain
        drain_x = snap(shape.x1 + VIA_OFFSET)
        wire(canvas, "Metal2", device.drain, dx1 - 0.01, dy0, drain_x + LANE / 2, dy1)
        target = (buses_up if device.drain_up else buses_down)[device.drain]
        lanes.append((device.drain, drain_x, (dy0 + dy1) / 2, target))
        x = snap(shape.x1 + gap)

    for net, lane_x, y_from, y_to in lanes:
        vwire(canvas, "Metal2", net, lane_x, y_from, y_to, LANE)
        via12(canvas, net, lane_x, y_to, PAD_SIZE, BUS)
    return x, lanes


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
# Output stage
# ==================================================================

def output_stage(canvas):
    # Po1 in its own well, drains down to the pad
    po1 = mos.mos(canvas, "Po1", "p", 10.0, 9.0, 5.0, 0.13, 48, source_bar=1.4,
                  drain_band=(0.4, 5.0), flip=True, nets=("PAD", "PG", "VDD"))
    dx0, dy0, dx1, dy1 = po1.drain
    wire(canvas, "Metal2", "PAD", dx0, 2.0, dx1, dy1)

    sx0, sy0, sx1, sy1 = po1.source
    strap_bottom = snap(dy1 + 0.62)
    wire(canvas, "Metal2", "VDD", VDD_TRUNK[0], strap_bottom, sx1, sy1 + 0.9)
    canvas.net = "VDD"
    mos.via1(canvas, sx0, strap_bottom, sx1, sy1)

    gx0, gy0, gx1, gy1 = po1.gate
    wire(canvas, "Metal1", "PG", gx1 - 0.01, gy0, PG_RISER + 0.3, gy1)
    wire(canvas, "Metal1", "PG", PG_RISER - 0.3, gy0, PG_RISER + 0.3, 16.2)
    via12(canvas, "PG", PG_RISER, 16.0, 0.6, 0.6)

    guard(canvas, "n", "NW", (8.4, 7.0, 37.6, 17.8))
    guard(canvas, "p", "VSS", (7.06, 5.66, 38.94, 19.14))
    via12(canvas, "NW", NW_RISER, 17.5, 0.6, 0.6)

    # No2 over No1, drains of No2 down to the pad
    no2 = mos.mos(canvas, "No2", "n", 48.0, 9.0, 5.0, 0.13, 40, source_bar=1.4,
                  drain_band=(0.4, 5.0), flip=True, nets=("PAD", "VDD", "MID"))
    dx0, dy0, dx1, dy1 = no2.drain
    wire(canvas, "Metal2", "PAD", dx0, 2.0, dx1, dy1)
    mid_bottom = snap(dy1 + 0.62)

    no1 = mos.mos(canvas, "No1", "n", 48.0, 19.5, 5.0, 0.13, 40, source_bar=1.0,
                  drain_band=(0.0, 5.0), nets=("MID", "PD", "VSS"))
    mx0, my0, mx1, my1 = no1.drain
    wire(canvas, "Metal2", "MID", mx0, mid_bottom, mx1, my1)
    sx0, sy0, sx1, sy1 = no2.source
    canvas.net = "MID"
    mos.via1(canvas, max(sx0, mx0), mid_bottom, min(sx1, mx1), sy1)

    # No1 source bar runs into its guard ring
    sx0, sy0, sx1, sy1 = no1.source
    wire(canvas, "Metal1", "VSS", 45.9, sy0, sx0 + 0.01, sy1)

    gx0, gy0, gx1, gy1 = no1.gate
    wire(canvas, "Metal1", "PD", gx1 - 0.01, gy0, PD_RISER + 0.3, gy1)
    via12(canvas, "PD", PD_RISER, (gy0 + gy1) / 2, 0.6, 0.4)

    gx0, gy0, gx1, gy1 = no2.gate
    wire(canvas, "Metal1", "VDD", 46.8, gy0, gx0 + 0.01, gy1)
    via12(canvas, "VDD", 47.0, (gy0 + gy1) / 2, 0.4, 0.4)
    hwire(canvas, "Metal2", "VDD", 44.8, 47.2, (gy0 + gy1) / 2, 0.4)
    via12(canvas, "VDD", 45.0, (gy0 + gy1) / 2, 0.4, 0.4)

    guard(canvas, "p", "VSS", (45.9, 7.0, 71.6, 26.4))
    guard(canvas, "n", "VDD", (44.7, 5.8, 72.8, 27.6), hollow=True)

    # ring ties: VSS by Metal2 to the trunk and by Metal3 under Po1's ring, VDD by Metal3
    hwire(canvas, "Metal2", "VSS", 71.0, VSS_TRUNK[1], 10.5, 1.0)
    via12(canvas, "VSS", 71.3, 10.5, 0.5, 1.0)
    via12(canvas, "VSS", 7.36, 6.4, 0.5, 0.8)
    wire(canvas, "Metal2", "VSS", 7.11, 4.0, 7.61, 6.8)
    via23_box(canvas, "VSS", 7.06, 4.1, 7.66, 5.9)
    wire(canvas, "Metal3", "VSS", 7.06, 4.1, VSS_TRUNK[1], 5.9)
    via23_box(canvas, "VSS", VSS_TRUNK[0], 4.1, VSS_TRUNK[1], 5.9)

    via12(canvas, "VDD", 72.5, 27.3, 0.5, 0.5)
    vwire(canvas, "Metal2", "VDD", 72.5, 27.3, 33.9, 0.6)
    via23_box(canvas, "VDD", 72.2, 33.1, 72.8, 33.9)
    wire(canvas, "Metal3", "VDD", VDD_TRUNK[0], 33.1, 72.8, 33.9)
    via23_box(canvas, "VDD", VDD_TRUNK[0], 33.1, VDD_TRUNK[1], 33.9)

    return {"PG": (PG_RISER, 16.0), "NW": (NW_RISER, 17.5), "PD": (PD_RISER, 24.8),
            "MID": (MID_RISER, my1)}


# ==================================================================
# Tracking circuits
# ==================================================================

TRACK_P = [
    Device("Po6", "p", 5.0, 0.13, 4, "NW", "G6", "VDD"),
    Device("Po7", "p", 4.0, 0.13, 1, "NW", "VDD", "PAD"),
    Device("Po8", "p", 1.0, 0.13, 1, "G6", "VDD", "PAD"),
    Device("Po2", "p", 4.0, 0.13, 1, "PG", "VDD", "PAD"),
    Device("Po3", "p", 4.0, 0.13, 2, "PG", "G3", "VDD"),
    Device("Po4", "p", 1.0, 0.13, 1, "G3", "VDD", "PAD"),
    Device("Po5", "p", 2.0, 0.13, 1, "G3", "PG", "VDD"),
]

TRACK_N = [
    Device("No8", "n", 1.0, 0.13, 1, "G6", "VDD", "PAD"),
    Device("No4", "n", 1.0, 0.13, 1, "G3", "VDD", "PAD"),
    Device("No3", "n", 5.0, 0.13, 4, "PG", "VDD", "PU"),
    Device("Ni1", "n", 4.0, 0.13, 1, "RX", "VDD", "PAD"),
]


def tracking(canvas, risers):
    y0 = 52.0
    below = {"PAD": 46.0, "VDD": 47.0, "PU": 48.0}
    above = {"NW": None, "G3": 61.0, "PG": 62.0, "G6": 63.0, "RX": 64.0, "VDD": 65.0}

    # the Metal1 ring of the well is the NW bus
    ring_bottom, ring_top = 49.2, 59.4
    above["NW"] = snap(ring_top - 0.3)
    _, p_lanes = place_row(canvas, TRACK_P, 7.0, y0, above, below)
    _, n_lanes = place_row(canvas, TRACK_N, 37.5, y0, above, below)
    lanes = p_lanes + n_lanes
    risen = [(PG_RISER, 16.0, above["PG"]), (NW_RISER, 17.5, ring_bottom),
             (PU_RISER, below["PU"], HEIGHT), (RX_RISER, above["RX"], HEIGHT),
             (MID_RISER, 24.5, HEIGHT), (sum(PAD_RISER) / 2, 0.0, below["PAD"])]
    for net, x, y_from, y_to in lanes:
        for riser, low, high in risen:
            apart = abs(x - riser) - (PAD_RISER[1] - PAD_RISER[0]) / 2 * (riser == risen[-1][0])
            overlap = min(max(y_from, y_to), high) > max(min(y_from, y_to), low)
            if overlap and apart < PAD_SIZE + 0.25:
                raise ValueError(f"{net} lane at {x} runs into the riser at {riser}")

    p_box = row_box(TRACK_P, p_lanes, 0.8)
    guard(canvas, "n", "NW", (p_box[0] - 0.6, ring_bottom, p_box[2] + 0.6, ring_top))
    n_box = row_box(TRACK_N, n_lanes, 0.8)
    guard(canvas, "p", "VSS", (n_box[0] - 0.6, ring_bottom, n_box[2] + 0.6, ring_top))

    # buses and their ties
    vdd_x = sum(VDD_TRUNK) / 2
    pad_x = sum(PAD_RISER) / 2
    draw_buses(canvas, lanes, below, {"VDD": [vdd_x], "PAD": [pad_x], "PU": [PU_RISER]})
    draw_buses(canvas, lanes, above, {"VDD": [vdd_x], "PG": [PG_RISER], "RX": [RX_RISER]})
    via12(canvas, "NW", NW_RISER, ring_bottom + 0.3, PAD_SIZE, 0.5)

    pg_x, pg_y = risers["PG"]
    vwire(canvas, "Metal2", "PG", PG_RISER, pg_y, above["PG"], LANE)
    nw_x, nw_y = risers["NW"]
    vwire(canvas, "Metal2", "NW", NW_RISER, nw_y, ring_bottom + 0.3, LANE)
    wire(canvas, "Metal2", "PAD", PAD_RISER[0], 2.0, PAD_RISER[1], below["PAD"] + 0.2)
    return {"PU": (PU_RISER, below["PU"]), "RX": (RX_RISER, above["RX"])}


# ==================================================================
# Top
# ==================================================================

def build():
    canvas = NetCanvas(CELL)
    frame.draw_frame(canvas)

    risers = output_stage(canvas)
    tracking(canvas, risers)

    # trunks
    wire(canvas, "Metal2", "VDD", VDD_TRUNK[0], 14.0, VDD_TRUNK[1], 178.0)
    wire(canvas, "Metal2", "VSS", VSS_TRUNK[0], 4.0, VSS_TRUNK[1], 158.0)
    return canvas


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"Write the layout of {CELL}.")
    parser.add_argument("-o", "--output", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--shorts", action="store_true", help="list touching nets and stop")
    args = parser.parse_args(argv)

    canvas = build()
    found = canvas.shorts()
    for item in found:
        print("short:", *item)
    canvas.write(args.output)
    if found:
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
