# ------------------------------------------------------------------
# arcs.py    functions, arcs and side states of a cell
# ------------------------------------------------------------------

import itertools
from dataclasses import dataclass
from functools import lru_cache

from liberty.boolean_functions import parse_boolean_function

from tpad.wave import MeasureError


@lru_cache(maxsize=None)
def parsed(expression):
    try:
        return parse_boolean_function(expression)
    except Exception as error:
        raise MeasureError(f"function {expression!r} does not parse: {error}") from None


def evaluate(expression, state):
    function = parsed(expression)
    names = {symbol.name for symbol in function.free_symbols}
    if names - set(state):
        raise MeasureError(f"{expression!r} needs {sorted(names - set(state))}")
    value = function.subs({symbol: bool(state[symbol.name]) for symbol in function.free_symbols})
    return bool(value)


def drivers(cell):
    """Pins that a bench can drive: inputs, and inouts, which only while three-stated."""
    return [pin.name for pin in cell.pins.values() if pin.direction in ("input", "inout")]


def drivable(cell, state):
    """Whether every inout that state gives a value is three-stated in it."""
    for name in state:
        pin = cell.pins[name]
        if pin.direction == "inout" and not evaluate(pin.three_state, state):
            return False
    return True


def full_state(cell, state):
    """state with every inout it leaves out given the level the cell drives."""
    full = dict(state)
    for pin in cell.pins.values():
        if pin.direction == "inout" and pin.name not in full:
            full[pin.name] = int(evaluate(pin.function, full))
    return full


def enabled(cell, target, state):
    pin = cell.pins[target]
    return pin.three_state is None or not evaluate(pin.three_state, state)


@dataclass(frozen=True)
class Side:
    state: tuple
    value: int      # output level once the source is high (combinational) or the output is on (enable)
    rising: bool    # source edge that turns the output on (enable arcs)

    @property
    def levels(self):
        return dict(self.state)


@dataclass(frozen=True)
class Arc:
    source: str
    target: str
    kind:   str
    sides:  tuple

    @property
    def sense(self):
        if self.kind == "combinational":
            values = {side.value for side in self.sides}
            return {frozenset({1}): "positive_unate", frozenset({0}): "negative_unate"}.get(frozenset(values), "non_unate")
        edges = {side.rising for side in self.sides}
        if len(edges) != 1:
            return "non_unate"
        on_rising = edges.pop()
        positive = on_rising if self.kind == "three_state_enable" else not on_rising
        return "positive_unate" if positive else "negative_unate"


def side_states(cell, source):
    """Levels of the other driven pins: every input, and each inout that stays off either way."""
    inputs = [pin.name for pin in cell.pins.values() if pin.direction == "input" and pin.name != source]
    inouts = [pin.name for pin in cell.pins.values() if pin.direction == "inout" and pin.name != source]
    for values in itertools.product((0, 1), repeat=len(inputs)):
        base = dict(zip(inputs, values))
        free = [name for name in inouts
                if all(evaluate(cell.pins[name].three_state, {**base, source: level}) for level in (0, 1))]
        for levels in itertools.product((0, 1), repeat=len(free)):
            yield {**base, **dict(zip(free, levels))}


def arcs(cell):
    """Every arc of the cell, with the side states that sensitise it."""
    found = []
    for target in (pin for pin in cell.pins.values() if pin.direction != "input"):
        for source in drivers(cell):
            if source == target.name:
                continue
            combinational, enable = [], []
            for state in side_states(cell, source):
                state.pop(target.name, None)
                low, high = {**state, source: 0}, {**state, source: 1}
                if not (drivable(cell, low) and drivable(cell, high)):
                    continue
                on_low, on_high = enabled(cell, target.name, low), enabled(cell, target.name, high)
                key = tuple(sorted(state.items()))
                if on_low and on_high:
                    if evaluate(target.function, full_state(cell, low)) != evaluate(target.function, full_state(cell, high)):
                        value = int(evaluate(target.function, full_state(cell, high)))
                        combinational.append(Side(key, value, True))
                elif on_low != on_high:
                    on = high if on_high else low
                    enable.append(Side(key, int(evaluate(target.function, full_state(cell, on))), on_high))
            sides = tuple(dict.fromkeys(combinational))
            if sides:
                found.append(Arc(source, target.name, "combinational", sides))
            sides = tuple(dict.fromkeys(enable))
            if sides:
                found.append(Arc(source, target.name, "three_state_enable", sides))
                found.append(Arc(source, target.name, "three_state_disable", sides))
    return found


def leakage_states(cell):
    """Every stable state of the driven pins, with inouts at the level the cell drives."""
    states = []
    names = drivers(cell)
    for values in itertools.product((0, 1), repeat=len(names)):
        state = dict(zip(names, values))
        free = {name: value for name, value in state.items()
                if cell.pins[name].direction == "input" or evaluate(cell.pins[name].three_state, state)}
        full = full_state(cell, free)
        if full == state:
            states.append(free)
    return states


def when_text(cell, state):
    full = full_state(cell, state)
    return "&".join(name if full[name] else f"!{name}" for name in drivers(cell))
