# ------------------------------------------------------------------
# route.py    net-tagged drawing and wiring helpers
# ------------------------------------------------------------------

import argparse
from collections import defaultdict

import klayout.db as kdb

from layout import kit, mos
from layout.kit import rule, snap

CONDUCTORS = ["GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {
    "Cont": ("Metal1", None),
    "Via1": ("Metal1", "Metal2"),
    "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"),
}


class NetCanvas(kit.Canvas):
    """A canvas that remembers the net of every conducting shape."""

    def __init__(self, name):
        super().__init__(name)
        self.net = None
        self.shapes = defaultdict(list)

    def rect(self, name, x0, y0, x1, y1, purpose="drawing"):
        super().rect(name, x0, y0, x1, y1, purpose)
        if purpose == "drawing" and self.net is not None:
            self.shapes[(name, self.net)].append(kit.box(x0, y0, x1, y1))

    def net_region(self, name, net):
        return kdb.Region(self.shapes.get((name, net), []))

    def nets(self, name):
        return sorted({net for layer, net in self.shapes if layer == name})

    def shorts(self):
        """Pairs of nets whose shapes touch on one layer, or cuts off their own net."""
        found = []
        for name in CONDUCTORS:
            nets = self.nets(name)
            regions = {net: self.net_region(name, net).merged() for net in nets}
            for i, a in enumerate(nets):
                for b in nets[i + 1:]:
                    touching = regions[a].interacting(regions[b])
                    if not touching.is_empty():
                        found.append((name, a, b, touching.bbox()))
        for cut, (lower, upper) in CUTS.items():
            for net in self.nets(cut):
                cuts = self.net_region(cut, net)
                for metal in (lower, upper):
                    if metal is None:
                        continue
                    outside = cuts - self.net_region(metal, net)
                    if not outside.is_empty():
                        found.append((cut, net, f"off {metal}", outside.bbox()))
        return found


# ==================================================================
# Wires and vias
# ==================================================================

def wire(canvas, layer_name, net, x0, y0, x1, y1):
    canvas.net = net
    canvas.rect(layer_name, snap(x0), snap(y0), snap(x1), snap(y1))


def hwire(canvas, layer_name, net, x0, x1, y, width):
    wire(canvas, layer_name, net, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def vwire(canvas, layer_name, net, x, y0, y1, width):
    wire(canvas, layer_name, net, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def via12(canvas, net, x, y, width=0.4, height=0.4):
    """Via1 with Metal1 and Metal2 pads centred on x, y."""
    canvas.net = net
    x0, y0 = snap(x - width / 2), snap(y - height / 2)
    x1, y1 = snap(x + width / 2), snap(y + height / 2)
    mos.via1_box(canvas, x0, y0, x1, y1)


def via23_box(canvas, net, x0, y0, x1, y1):
    canvas.net = net
    mos.via2_box(canvas, snap(x0), snap(y0), snap(x1), snap(y1))


# ==================================================================
# Generator command line
# ==================================================================

def generator_main(cell, build, argv=None, finish=None):
    """Builds a cell, lists shorts between its tagged nets, writes the GDS."""
    parser = argparse.ArgumentParser(description=f"Write the layout of {cell}.")
    parser.add_argument("-o", "--output", default=f"build/gds/{cell}.gds")
    parser.add_argument("--shorts", action="store_true", help="list touching nets and stop")
    args = parser.parse_args(argv)

    canvas = build()
    if finish:
        finish(canvas)
    found = canvas.shorts()
    for item in found:
        print("short:", *item)
    if found:
        return 1
    if args.shorts:
        return 0
    canvas.write(args.output)
    return 0
