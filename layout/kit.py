# ------------------------------------------------------------------
# kit.py    SG13G2 layer names and rule values from the PDK
# ------------------------------------------------------------------

import functools
import json
import os
import re
from pathlib import Path

import klayout.db as kdb

DBU = 0.001


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise RuntimeError(f"no ihp-sg13g2 kit under {root}")
    return kit


def klayout_tech():
    return pdk_root() / "libs.tech" / "klayout" / "tech"


# ==================================================================
# Layers, by the names of the kit's layer properties
# ==================================================================

@functools.cache
def layer_table():
    text = (klayout_tech() / "sg13g2.lyp").read_text()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    if "Metal1.drawing" not in table:
        raise RuntimeError("sg13g2.lyp holds no Metal1.drawing layer")
    return table


def layer(name, purpose="drawing"):
    key = f"{name}.{purpose}"
    try:
        return layer_table()[key]
    except KeyError:
        raise KeyError(f"the kit has no layer {key}") from None


# ==================================================================
# Rules, by the names of the kit's DRC tables (for example Cnt_a)
# ==================================================================

@functools.cache
def rule_table():
    path = klayout_tech() / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    return json.loads(path.read_text())["drc_rules"]


def rule(name):
    try:
        return float(rule_table()[name])
    except KeyError:
        raise KeyError(f"the kit's DRC table has no rule {name}") from None


def snap(value, grid=None):
    grid = grid or rule("grid")
    return round(round(value / grid) * grid, 6)


def io_lef():
    return pdk_root() / "libs.ref" / "sg13g2_io" / "lef" / "sg13g2_io.lef"


# ==================================================================
# Drawing helpers
# ==================================================================

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def box(x0, y0, x1, y1):
    return kdb.Box(round(min(x0, x1) / DBU), round(min(y0, y1) / DBU),
                   round(max(x0, x1) / DBU), round(max(y0, y1) / DBU))


class Canvas:
    """A top cell with layer indexes looked up by kit name."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            number, datatype = layer(name, purpose)
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def rect(self, name, x0, y0, x1, y1, purpose="drawing"):
        self.cell.shapes(self.index(name, purpose)).insert(box(x0, y0, x1, y1))

    def label(self, name, text, x, y, purpose="text"):
        trans = kdb.Trans(round(x / DBU), round(y / DBU))
        self.cell.shapes(self.index(name, purpose)).insert(kdb.Text(text, trans))

    def pin(self, metal, net, x0, y0, x1, y1):
        self.rect(metal, x0, y0, x1, y1)
        self.rect(metal, x0, y0, x1, y1, purpose="pin")
        self.label(metal, net, (x0 + x1) / 2, (y0 + y1) / 2)

    def region(self, name, purpose="drawing"):
        return kdb.Region(self.cell.begin_shapes_rec(self.index(name, purpose)))

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
