# ------------------------------------------------------------------
# flop.py    flip-flop timeline, runs and figures
# ------------------------------------------------------------------

import itertools

from tpad import wave
from tpad.char.arcs import evaluate
from tpad.char.decks import START, Run, edge, ramp_time, settle
from tpad.char.measure import edge_energy, settled_end, settled_mean, supply_power, transition
from tpad.wave import MeasureError

# A stored state leaves the nodes between series devices to settle by
# leakage alone, over microseconds, and trapezoidal integration rings
# on the supply current. Leakage runs hold each state this long under
# Gear integration.
LEAKAGE_HOLD = 10e-6


class Timeline:
    """Levels of the driven pins, each edge placed by its input threshold crossing."""

    def __init__(self, library, vdd, levels):
        self.library = library
        self.vdd = vdd
        self.levels = dict(levels)
        self.points = {pin: [(0.0, vdd * level)] for pin, level in levels.items()}

    def lead(self, rising):
        """Share of a ramp that passes before the threshold."""
        share = self.library.input_pct / 100
        return share if rising else 1 - share

    def append(self, pin, points):
        if points[0][0] <= self.points[pin][-1][0]:
            raise MeasureError(f"edges of {pin} overlap at {points[0][0] * 1e9:.4g} ns")
        self.points[pin] += points

    def move(self, pin, at, slew):
        rising = not self.levels[pin]
        ramp = ramp_time(self.library, slew)
        self.append(pin, edge(at - self.lead(rising) * ramp, ramp, rising, self.vdd))
        self.levels[pin] = int(rising)

    def pulse(self, pin, at, width, slew):
        """Two edges width apart at the threshold. A pulse shorter than its ramp turns back before the rail."""
        if width <= 0:
            raise MeasureError(f"a pulse of {pin} needs a width above zero, not {width:.4g}")
        rising = not self.levels[pin]
        ramp = ramp_time(self.library, slew)
        first = at - self.lead(rising) * ramp
        second = at + width - self.lead(not rising) * ramp
        if second >= first + ramp:
            self.move(pin, at, slew)
            self.move(pin, at + width, slew)
            return
        low, high = (0.0, self.vdd) if rising else (self.vdd, 0.0)
        peak = (first + second + ramp) / 2
        self.append(pin, [(first, low), (peak, low + (high - low) * (peak - first) / ramp), (second + ramp, low)])

    def stimuli(self):
        return {pin: points if len(points) > 1 else points[0][1] for pin, points in self.points.items()}


def flop_inputs(cell):
    return [pin.name for pin in cell.pins.values() if pin.direction == "input"]


def flop_output(cell):
    return next(pin for pin in cell.pins.values() if pin.direction == "output")


def stored_after(flop, stored, before, after):
    """Stored level once the inputs move from before to after, as the ff group has it."""
    if after[flop.clear] == flop.clear_level:
        return 0
    if before[flop.clock] == 0 and after[flop.clock] == 1:
        return before[flop.data]
    return stored


def output_level(cell, stored):
    flop = cell.flop
    return int(evaluate(flop_output(cell).function, {flop.state: stored, flop.inverted: 1 - stored}))


def prepare(library, cell, corner, stored, levels, load):
    """A timeline that clears the flip-flop, stores a level and then sets the inputs to levels.

    The run starts from the operating point with the clear asserted.
    The inputs move one at a time, the clock first, so that no move
    captures another level. Each move is followed by half the settling
    time, and one that moves the output also by the time for the load.
    Returns the timeline and the time by which the cell has settled.
    """
    flop = cell.flop
    line = Timeline(library, corner.vdd, {flop.clock: 0, flop.data: stored, flop.clear: flop.clear_level})
    state = 0
    at = START + max(ramp_time(library, cell.pins[name].slews[0]) for name in flop_inputs(cell))

    def move(pin):
        nonlocal state, at
        before, old = dict(line.levels), state
        line.move(pin, at, cell.pins[pin].slews[0])
        state = stored_after(flop, state, before, line.levels)
        moved = output_level(cell, state) != output_level(cell, old)
        at += cell.settle / 2 + (cell.settle_per_pf * load * 1e12 if moved else 0.0)

    if stored or levels[flop.clear] != flop.clear_level:
        move(flop.clear)
    if stored:
        move(flop.clock)
        move(flop.clock)
    for pin in (flop.clock, flop.data, flop.clear):
        if line.levels[pin] != levels[pin]:
            move(pin)
    if state != stored:
        raise MeasureError(f"{cell.name}: no start stores {stored} under {levels}")

    # a start that needed no move still leaves room for the slowest ramp before it
    slowest = max(ramp_time(library, slew) for name in flop_inputs(cell)
                  for slew in cell.pins[name].slews + cell.pins[name].constraint_slews)
    return line, max(at, START + slowest)


def flop_run(name, library, cell, corner, line, load, stop, ramps, meta):
    step = min([library.max_step] + [ramp / 10 for ramp in ramps])
    return Run(name, cell, corner, line.stimuli(), {flop_output(cell).name: load}, stop,
               meta=dict(meta, max_step=step, output=flop_output(cell).name))


def released(flop):
    return 1 - flop.clear_level


# ==================================================================
# Runs on the grids
# ==================================================================

def clock_runs(library, cell, corner):
    """CLK to Q: a rising edge that stores 1, and after the data falls, one that stores 0."""
    flop, output = cell.flop, flop_output(cell)
    clock, data = cell.pins[flop.clock], cell.pins[flop.data]
    runs = []
    for slew_index, slew in enumerate(clock.slews):
        for load_index, load in enumerate(output.loads):
            ramp = ramp_time(library, slew)
            half = settle(cell, ramp, load)
            line, at = prepare(library, cell, corner, 0, {flop.clock: 0, flop.data: 1, flop.clear: released(flop)},
                               load)
            line.move(flop.clock, at, slew)
            line.move(flop.clock, at + half, slew)
            line.move(flop.data, at + 2 * half, data.slews[0])
            line.move(flop.clock, at + 3 * half, slew)
            edges = [(at, flop.clock, True, output_level(cell, 1) > output_level(cell, 0)),
                     (at + 3 * half, flop.clock, True, output_level(cell, 0) > output_level(cell, 1))]
            stop = at + 4 * half - ramp + 1e-10
            runs.append(flop_run(f"clock_{slew_index}_{load_index}", library, cell, corner, line, load, stop, [ramp],
                                 dict(slew=slew_index, load=load_index, arc="clock", side=0, edges=edges,
                                      ramp=ramp, half=half)))
    return runs


def clear_sides(cell):
    flop = cell.flop
    return [dict(zip((flop.clock, flop.data), values)) for values in itertools.product((0, 1), repeat=2)]


def clear_runs(library, cell, corner):
    """Clear to Q from a stored 1, under each level of the clock and data."""
    flop, output = cell.flop, flop_output(cell)
    clear = cell.pins[flop.clear]
    runs = []
    for side_index, side in enumerate(clear_sides(cell)):
        for slew_index, slew in enumerate(clear.slews):
            for load_index, load in enumerate(output.loads):
                ramp = ramp_time(library, slew)
                half = settle(cell, ramp, load)
                line, at = prepare(library, cell, corner, 1, {**side, flop.clear: released(flop)}, load)
                line.move(flop.clear, at, slew)
                edges = [(at, flop.clear, bool(flop.clear_level), output_level(cell, 0) > output_level(cell, 1))]
                stop = at + half - ramp + 1e-10
                runs.append(flop_run(f"clear_s{side_index}_{slew_index}_{load_index}", library, cell, corner, line,
                                     load, stop, [ramp],
                                     dict(slew=slew_index, load=load_index, arc="clear", side=side_index,
                                          edges=edges, ramp=ramp, half=half)))
    return runs


def input_sides(cell, name):
    """(stored, levels) under which the pin rises from 0 and falls back with the state held."""
    flop = cell.flop
    others = [pin for pin in flop_inputs(cell) if pin != name]
    sides = []
    for values in itertools.product((0, 1), repeat=len(others)):
        for stored in (0, 1):
            low = {**dict(zip(others, values)), name: 0}
            if stored and low[flop.clear] == flop.clear_level:
                continue
            high = {**low, name: 1}
            after = stored_after(flop, stored, low, high)
            if after == stored and stored_after(flop, after, high, low) == stored:
                sides.append((stored, low))
    return sides


def input_runs(library, cell, corner):
    """Each input rises and falls with the state held: its capacitance and its own energy."""
    output = flop_output(cell)
    runs = []
    for name in flop_inputs(cell):
        pin = cell.pins[name]
        for side_index, (stored, levels) in enumerate(input_sides(cell, name)):
            for slew_index, slew in enumerate(pin.slews):
                ramp = ramp_time(library, slew)
                half = settle(cell, ramp, output.loads[0])
                line, at = prepare(library, cell, corner, stored, levels, output.loads[0])
                line.move(name, at, slew)
                line.move(name, at + half, slew)
                stop = at + 2 * half - ramp + 1e-10
                runs.append(flop_run(f"input_{name}_s{side_index}_{slew_index}", library, cell, corner, line,
                                     output.loads[0], stop, [ramp],
                                     dict(pin=name, arc=f"input {name}", slew=slew_index, load=0, side=side_index,
                                          start=at - ramp, half=half, level=output_level(cell, stored))))
    return runs


def flop_states(cell):
    """Every level of the inputs with every stored level that the clear allows."""
    flop = cell.flop
    names = flop_inputs(cell)
    states = []
    for values in itertools.product((0, 1), repeat=len(names)):
        levels = dict(zip(names, values))
        for stored in (0, 1):
            if not (stored and levels[flop.clear] == flop.clear_level):
                states.append((levels, stored))
    return states


def flop_leakage_runs(library, cell, corner):
    """Each state held for LEAKAGE_HOLD under Gear integration, with steps of a hundredth of it."""
    output = flop_output(cell)
    runs = []
    for index, (levels, stored) in enumerate(flop_states(cell)):
        line, at = prepare(library, cell, corner, stored, levels, output.loads[0])
        run = flop_run(f"leakage_{index}", library, cell, corner, line, output.loads[0], at + LEAKAGE_HOLD + 1e-10,
                       [], dict(levels=levels, stored=stored, level=output_level(cell, stored),
                                end=at + LEAKAGE_HOLD, method="gear"))
        run.meta["max_step"] = LEAKAGE_HOLD / 100
        runs.append(run)
    return runs


def flop_when(cell, levels, stored):
    output = flop_output(cell)
    names = flop_inputs(cell) + [output.name]
    full = {**levels, output.name: output_level(cell, stored)}
    return "&".join(name if full[name] else f"!{name}" for name in names)


# ==================================================================
# Figures
# ==================================================================

def related_crossing(library, run, waves, pin, rising, at, ramp):
    """Threshold crossing of a driven pin near where its edge was placed."""
    time = wave.signal(waves, "time")
    level = run.corner.vdd * library.input_pct / 100
    cross = wave.crossing(time, wave.signal(waves, f"v({pin.lower()})"), level, rising, at - ramp)
    if cross > at + ramp:
        raise MeasureError(f"{pin} does not cross {level:.3g} V within its edge at {at * 1e9:.4g} ns")
    return cross


def measure_edges(library, run, waves):
    """Delay from the related pin's crossing, slew and energy of each output edge of a flip-flop run."""
    meta = run.meta
    vdd = run.corner.vdd
    time = wave.signal(waves, "time")
    output = wave.signal(waves, f"v({meta['output'].lower()})")
    power = supply_power(waves, vdd)
    figures = {}
    for at, pin, pin_rising, rising in meta["edges"]:
        start, end = at - meta["ramp"], at - meta["ramp"] + meta["half"]
        related = related_crossing(library, run, waves, pin, pin_rising, at, meta["ramp"])
        settled_end(time, output, 0.0 if rising else vdd, start, vdd, meta["output"])
        settled_end(time, output, vdd if rising else 0.0, end, vdd, meta["output"])
        cross, slew = transition(time, output, rising, related, library, vdd, run)
        delay = cross - related
        if delay <= 0:
            raise MeasureError(f"{meta['output']} crosses before {pin}")
        energy = edge_energy(run, waves, power, start, end)
        figures["rise" if rising else "fall"] = dict(delay=delay, slew=slew, energy=energy)
    return figures


def measure_input(library, run, waves):
    """Charge into the pin over swing, and the energy from the supply, on its rise and its fall."""
    meta = run.meta
    vdd = run.corner.vdd
    time = wave.signal(waves, "time")
    output = wave.signal(waves, f"v({meta['output'].lower()})")
    current = -wave.signal(waves, f"i(vpin_{meta['pin'].lower()})")
    power = supply_power(waves, vdd)
    figures = {}
    for index, kind in enumerate(("rise", "fall")):
        start = meta["start"] + index * meta["half"]
        end = start + meta["half"]
        settled_end(time, output, vdd * meta["level"], start, vdd, meta["output"])
        settled_end(time, output, vdd * meta["level"], end, vdd, meta["output"])
        charge = wave.charge(time, current, start, end) - settled_mean(time, current, end) * (end - start)
        figures[kind] = dict(capacitance=abs(charge) / vdd, energy=edge_energy(run, waves, power, start, end))
    return figures


def measure_flop_leakage(library, run, waves):
    time = wave.signal(waves, "time")
    output = wave.signal(waves, f"v({run.meta['output'].lower()})")
    end = run.meta["end"]
    settled_end(time, output, run.corner.vdd * run.meta["level"], end, run.corner.vdd, run.meta["output"])
    return settled_mean(time, supply_power(waves, run.corner.vdd), end, LEAKAGE_HOLD / 10)
