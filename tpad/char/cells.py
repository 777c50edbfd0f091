# ------------------------------------------------------------------
# cells.py    cell descriptions for the characteriser
# ------------------------------------------------------------------

import re
from dataclasses import dataclass, field

from tpad.char.arcs import evaluate
from tpad.char.corners import read_toml
from tpad.wave import MeasureError


@dataclass(frozen=True)
class Library:
    name:         str
    input_pct:    float
    output_pct:   float
    slew_low_pct: float
    slew_high_pct: float
    max_step:     float
    search_step:  float = None
    search_finest: float = None
    pushout:      float = None
    glitch:       float = None


@dataclass
class Pin:
    name:        str
    direction:   str
    function:    str = None
    three_state: str = None
    slews:       list = field(default_factory=list)
    loads:       list = field(default_factory=list)
    is_pad:      bool = False
    constraint_slews: list = field(default_factory=list)
    max_step:    float = None


@dataclass(frozen=True)
class Flop:
    state:       str
    inverted:    str
    clock:       str
    data:        str
    clear:       str
    clear_level: int

    @property
    def clear_text(self):
        return self.clear if self.clear_level else f"!{self.clear}"


@dataclass
class Cell:
    name:          str
    ports:         list
    power:         str
    ground:        str
    open:          list
    area:          float
    pad:           bool
    settle:        float
    settle_per_pf: float
    pins:          dict
    flop:          Flop = None
    filler:        bool = False
    merge_fingers: bool = False


def optional(entry, key, scale):
    return float(entry[key]) * scale if key in entry else None


def read_flop(entry):
    """The ff block: one clock that captures on its rising edge, one data pin, a clear."""
    state, inverted = entry["state"]
    clock, data, clear = entry["clocked_on"], entry["next_state"], entry["clear"]
    for name, text in (("clocked_on", clock), ("next_state", data)):
        if not re.fullmatch(r"\w+", text):
            raise MeasureError(f"ff {name} {text!r} is not a single pin")
    match = re.fullmatch(r"(!?)(\w+)", clear)
    if not match:
        raise MeasureError(f"ff clear {clear!r} is not a pin or its negation")
    unknown = set(entry) - {"state", "clocked_on", "next_state", "clear"}
    if unknown:
        raise MeasureError(f"ff keys {sorted(unknown)} are not handled")
    return Flop(state, inverted, clock, data, match.group(2), 0 if match.group(1) else 1)


def read_cells(path):
    data = read_toml(path)
    try:
        entry = data["library"]
        library = Library(entry["name"], float(entry["input_threshold_pct"]), float(entry["output_threshold_pct"]),
                          float(entry["slew_lower_pct"]), float(entry["slew_upper_pct"]),
                          float(entry["max_step_ps"]) * 1e-12, optional(entry, "search_step_ps", 1e-12),
                          optional(entry, "search_finest_ps", 1e-12), optional(entry, "pushout_pct", 0.01),
                          optional(entry, "glitch_pct", 0.01))
        cells = {}
        for entry in data["cell"]:
            pins = {}
            for name, pin in entry["pins"].items():
                if pin["direction"] not in ("input", "output", "inout"):
                    raise MeasureError(f"{entry['name']}/{name}: direction {pin['direction']!r}")
                pins[name] = Pin(name, pin["direction"], pin.get("function"), pin.get("three_state"),
                                 [float(value) * 1e-9 for value in pin.get("slews_ns", [])],
                                 [float(value) * 1e-12 for value in pin.get("loads_pf", [])],
                                 bool(pin.get("is_pad", False)),
                                 [float(value) * 1e-9 for value in pin.get("constraint_slews_ns", [])],
                                 optional(pin, "max_step_ps", 1e-12))
            flop = read_flop(entry["ff"]) if "ff" in entry else None
            filler = bool(entry.get("filler", False))
            if filler:
                settle = (0.0, 0.0)
            else:
                settle = (float(entry["settle_ns"]) * 1e-9, float(entry["settle_ns_per_pf"]) * 1e-9)
            cell = Cell(entry["name"], entry["ports"].split(), entry["power"], entry["ground"],
                        list(entry.get("open", [])), float(entry["area"]), bool(entry.get("pad", False)),
                        *settle, pins, flop, filler, entry.get("merge_fingers", False))
            check_cell(cell)
            if flop:
                check_flop(library, cell)
            cells[cell.name] = cell
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: {error!r} in a cell or the library") from None
    return library, cells


def check_cell(cell):
    named = set(cell.pins) | {cell.power, cell.ground} | set(cell.open)
    if named != set(cell.ports):
        raise MeasureError(f"{cell.name}: ports {cell.ports} and pins {sorted(named)} differ")
    if cell.filler and (cell.pins or cell.flop or cell.pad):
        raise MeasureError(f"{cell.name}: a filler has supplies alone")
    if not isinstance(cell.merge_fingers, bool) or (cell.merge_fingers and cell.filler):
        raise MeasureError(f"{cell.name}: merge_fingers is true or false, and a filler has no fingers")
    if not cell.filler and not cell.pins:
        raise MeasureError(f"{cell.name} has no signal pins and is not a filler")
    for pin in cell.pins.values():
        if pin.direction != "input" and not pin.function:
            raise MeasureError(f"{cell.name}/{pin.name} has no function")
        if pin.direction != "output" and not pin.slews:
            raise MeasureError(f"{cell.name}/{pin.name} has no slews")
        if pin.direction != "input" and not pin.loads:
            raise MeasureError(f"{cell.name}/{pin.name} has no loads")
        if pin.max_step is not None and (pin.direction == "input" or cell.flop or pin.max_step <= 0):
            raise MeasureError(f"{cell.name}/{pin.name}: max_step_ps must lie above zero, "
                               "on an output or inout of a cell without a flip-flop")
        for grid in (pin.slews, pin.loads, pin.constraint_slews):
            if sorted(grid) != grid or any(value <= 0 for value in grid):
                raise MeasureError(f"{cell.name}/{pin.name}: grids must rise from above zero")


def check_flop(library, cell):
    flop = cell.flop
    if None in (library.search_step, library.search_finest, library.pushout, library.glitch):
        raise MeasureError(f"{cell.name}: a flip-flop needs search_step_ps, search_finest_ps, pushout_pct and "
                           "glitch_pct in [library]")
    if not 0 < library.search_finest <= library.search_step:
        raise MeasureError(f"{cell.name}: search_finest_ps must lie above zero and within search_step_ps")
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input"]
    if sorted(inputs) != sorted({flop.clock, flop.data, flop.clear}) or len(inputs) != 3:
        raise MeasureError(f"{cell.name}: inputs {inputs} are not the ff's clock, data and clear")
    outputs = [pin for pin in cell.pins.values() if pin.direction != "input"]
    if len(outputs) != 1 or outputs[0].direction != "output" or outputs[0].three_state:
        raise MeasureError(f"{cell.name}: a flip-flop has one output that is never three-stated")
    for level in (0, 1):
        evaluate(outputs[0].function, {flop.state: level, flop.inverted: 1 - level})
    if evaluate(outputs[0].function, {flop.state: 0, flop.inverted: 1}) == evaluate(
            outputs[0].function, {flop.state: 1, flop.inverted: 0}):
        raise MeasureError(f"{cell.name}/{outputs[0].name}: {outputs[0].function!r} does not follow the state")
    for name in inputs:
        if not cell.pins[name].constraint_slews:
            raise MeasureError(f"{cell.name}/{name} has no constraint slews")
