# ------------------------------------------------------------------
# libdiff.py    entry-by-entry moves between two Liberty files
# ------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass

from tpad.compare import read_library
from tpad.wave import MeasureError

# Tables and attributes whose figures may move, by kind
TABLES = {
    "cell_rise":        "delay",
    "cell_fall":        "delay",
    "rise_transition":  "slew",
    "fall_transition":  "slew",
    "rise_constraint":  "constraint",
    "fall_constraint":  "constraint",
    "rise_power":       "energy",
    "fall_power":       "energy",
}
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
KINDS = ("delay", "slew", "constraint", "capacitance", "energy", "leakage")

# Each kind may move by its share of the old value or by its floor,
# whichever is larger. Times are in ns and capacitances in pF.
SHARE = 0.01
FLOORS = {"delay": 1e-3, "slew": 1e-3, "constraint": 1e-3, "capacitance": 1e-4, "energy": 0.0, "leakage": 0.0}

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


@dataclass(frozen=True)
class Move:
    kind:   str
    where:  str
    before: float
    after:  float

    @property
    def size(self):
        return abs(self.after - self.before)

    @property
    def allowed(self):
        return max(SHARE * abs(self.before), FLOORS[self.kind])

    @property
    def share(self):
        """The move as a share of what it may move; above 1 breaks the bound."""
        if self.allowed == 0:
            return 0.0 if self.size == 0 else float("inf")
        return self.size / self.allowed


# ==================================================================
# Reading
# ==================================================================

def read(path):
    """A Liberty library in ns and pF, as the kit comparison reads it."""
    return read_library(path)


def text(value):
    return str(value).strip('"') if value is not None else None


def numbers(value):
    """Every number of an attribute's value, in order."""
    parts = value if isinstance(value, list) else [value]
    found = []
    for part in parts:
        words = NUMBER.findall(str(part))
        if not words or NUMBER.sub("", str(part)).strip(' ",') != "":
            raise MeasureError(f"{part!r} is not a list of numbers")
        found += [float(word) for word in words]
    return found


def label(group):
    """A group's name, arguments and the attributes that tell it from its siblings."""
    name = group.group_name + (f"({', '.join(text(arg) for arg in group.args)})" if group.args else "")
    keys = [f"{attribute.name}={text(attribute.value)}" for attribute in group.attributes
            if attribute.name in ("related_pin", "timing_type", "when")]
    return name + (f"[{' '.join(keys)}]" if keys else "")


# ==================================================================
# Comparison
# ==================================================================

def moves(before, after, where="library"):
    """Every figure of after against before. Anything else that differs fails."""
    found = []
    names = [attribute.name for attribute in before.attributes]
    if names != [attribute.name for attribute in after.attributes]:
        raise MeasureError(f"{where}: attributes {names} and {[a.name for a in after.attributes]} differ")
    table = TABLES.get(before.group_name)
    for old, new in zip(before.attributes, after.attributes):
        kind = None
        if table and old.name == "values":
            kind = table
        elif old.name in CAPACITANCES:
            kind = "capacitance"
        elif old.name == "cell_leakage_power" or (before.group_name == "leakage_power" and old.name == "value"):
            kind = "leakage"
        if kind is None:
            if str(old.value) != str(new.value):
                raise MeasureError(f"{where}: {old.name} is {old.value} before and {new.value} after")
            continue
        first, second = numbers(old.value), numbers(new.value)
        if len(first) != len(second):
            raise MeasureError(f"{where}: {old.name} holds {len(first)} values before and {len(second)} after")
        found += [Move(kind, f"{where}/{old.name}[{index}]", value, other)
                  for index, (value, other) in enumerate(zip(first, second))]

    groups = [label(group) for group in before.groups]
    if groups != [label(group) for group in after.groups]:
        raise MeasureError(f"{where}: groups {groups} and {[label(group) for group in after.groups]} differ")
    for old, new in zip(before.groups, after.groups):
        found += moves(old, new, f"{where}/{label(old)}")
    return found


def largest(found, kind):
    """The move of a kind nearest its bound, the first of equals."""
    chosen = None
    for move in found:
        if move.kind == kind and (chosen is None or move.share > chosen.share):
            chosen = move
    return chosen


def report(found):
    lines = [f"{'kind':12s} {'entries':>7s} {'over':>5s} {'share':>7s} {'before':>12s} {'after':>12s}  where"]
    for kind in KINDS:
        entries = [move for move in found if move.kind == kind]
        move = largest(found, kind)
        over = sum(1 for entry in entries if entry.share > 1)
        if move is None:
            lines.append(f"{kind:12s} {0:7d} {0:5d}")
            continue
        lines.append(f"{kind:12s} {len(entries):7d} {over:5d} {move.share:7.3f} {move.before:12.6g} {move.after:12.6g}"
                     f"  {move.where}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Moves of every Liberty entry between two characterisations.")
    parser.add_argument("before")
    parser.add_argument("after")
    arguments = parser.parse_args(argv)
    try:
        found = moves(read(arguments.before), read(arguments.after))
    except MeasureError as error:
        print(f"tpad.libdiff: {error}", file=sys.stderr)
        return 1

    print(report(found))
    over = [move for move in found if move.share > 1]
    if over:
        print(f"tpad.libdiff: {len(over)} entries move past 1 % and their floor", file=sys.stderr)
        return 1
    print(f"tpad.libdiff: {len(found)} entries within 1 % or their floor")
    return 0


if __name__ == "__main__":
    sys.exit(main())
