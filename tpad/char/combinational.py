# ------------------------------------------------------------------
# combinational.py    runs and figures of combinational and three-state arcs
# ------------------------------------------------------------------

import math

import numpy as np

from tpad import wave
from tpad.char.arcs import drivable, leakage_states, side_states
from tpad.char.decks import START, Run, edge, ramp_time, settle
from tpad.char.measure import edge_energy, settled_end, settled_mean, supply_power, transition
from tpad.wave import MeasureError

# A disabled output is timed by the current that it stops driving into a
# source holding the pin a tenth of VDD off its rail. The pin does not
# move, so neither its own capacitance nor the load's enters the figure.
HOLD_SHARE     = 0.1
DISABLE_SHARE  = 0.1


def driven_load(loads, source):
    """The largest load of a run on a pin that the cell drives, which sets its settling time.

    An inout that is the run's source carries its load on a source and
    so does not count.
    """
    return max((load for pin, load in loads.items() if pin != source), default=0.0)


def other_loads(cell, target=None):
    return {pin.name: pin.loads[0] for pin in cell.pins.values()
            if pin.direction == "output" and pin.name != target}


def held(state, vdd):
    return {name: vdd * value for name, value in state.items()}


def load_of_inouts(cell, state, target):
    """Inouts that state leaves driven by the cell carry their first grid load."""
    return {pin.name: pin.loads[0] for pin in cell.pins.values()
            if pin.direction == "inout" and pin.name not in state and pin.name != target}


def step_limit(library, pin, ramp):
    """A run's step limit: the timed pin's own, or the library's and a tenth of the input ramp."""
    return pin.max_step if pin.max_step else min(library.max_step, ramp / 10)


def disable_runs(library, cell, corner, arc):
    """One run for each side and slew, with the output held near its driven rail.

    The figure is the current into the source that holds the pin, which
    no truncation error follows, so these runs keep the library's limit
    whatever the pin's own.
    """
    runs = []
    source = cell.pins[arc.source]
    for side_index, side in enumerate(arc.sides):
        for slew_index, slew in enumerate(source.slews):
            ramp = ramp_time(library, slew)
            start = START
            first = edge(start, ramp, not side.rising, corner.vdd)
            stimuli = held(side.levels, corner.vdd)
            stimuli[arc.source] = [(0.0, first[0][1])] + first
            loads = {**other_loads(cell, arc.target), **load_of_inouts(cell, side.levels, arc.target)}
            level = corner.vdd * (1 - HOLD_SHARE if side.value else HOLD_SHARE)
            # the tolerant pad's clear pulse draws on PAD for some ns after EN rises
            stop = start + ramp + 4 * math.ceil(cell.settle / 1e-10) * 1e-10 + 1e-10
            name = f"{arc.kind}_{arc.source}_{arc.target}_s{side_index}_{slew_index}"
            runs.append(Run(name, cell, corner, stimuli, loads, stop,
                            meta=dict(arc=arc, side=side, slew=slew_index, load=0, start=start, ramp=ramp,
                                      hold=(arc.target, level), max_step=min(library.max_step, ramp / 10))))
    return runs


def arc_runs(library, cell, corner, arc):
    runs = []
    source = cell.pins[arc.source]
    target = cell.pins[arc.target]
    if arc.kind == "three_state_disable":
        return disable_runs(library, cell, corner, arc)
    for side_index, side in enumerate(arc.sides):
        for slew_index, slew in enumerate(source.slews):
            for load_index, load in enumerate(target.loads):
                ramp = ramp_time(library, slew)
                loads = {**other_loads(cell, arc.target), **load_of_inouts(cell, side.levels, arc.target),
                         arc.target: load}
                half = settle(cell, ramp, driven_load(loads, arc.source))
                start = START
                if arc.kind == "combinational":
                    first = edge(start, ramp, True, corner.vdd)
                    second = edge(start + half, ramp, False, corner.vdd)
                    initial = {}
                else:
                    # the output starts off at the other rail and turns on once
                    first = edge(start, ramp, side.rising, corner.vdd)
                    second = []
                    initial = {arc.target: corner.vdd * (1 - side.value)}
                stimuli = held(side.levels, corner.vdd)
                stimuli[arc.source] = [(0.0, first[0][1])] + first + second
                stop = start + (2 if second else 1) * half + 1e-10
                name = f"{arc.kind}_{arc.source}_{arc.target}_s{side_index}_{slew_index}_{load_index}"
                runs.append(Run(name, cell, corner, stimuli, loads, stop, initial,
                                meta=dict(arc=arc, side=side, slew=slew_index, load=load_index, start=start,
                                          half=half, ramp=ramp, max_step=step_limit(library, target, ramp))))
    return runs


def capacitance_runs(library, cell, corner):
    runs = []
    for pin in (pin for pin in cell.pins.values() if pin.direction != "output"):
        slew = pin.slews[0]
        ramp = ramp_time(library, slew)
        for side_index, state in enumerate(side_states(cell, pin.name)):
            state.pop(pin.name, None)
            if not (drivable(cell, {**state, pin.name: 0}) and drivable(cell, {**state, pin.name: 1})):
                continue
            loads = {**other_loads(cell), **load_of_inouts(cell, state, pin.name)}
            half = settle(cell, ramp, driven_load(loads, pin.name))
            start = START
            stimuli = held(state, corner.vdd)
            stimuli[pin.name] = [(0.0, 0.0)] + edge(start, ramp, True, corner.vdd) + edge(start + half, ramp, False, corner.vdd)
            runs.append(Run(f"capacitance_{pin.name}_s{side_index}", cell, corner, stimuli, loads,
                            start + 2 * half + 1e-10,
                            meta=dict(pin=pin.name, start=start, half=half, ramp=ramp,
                                      max_step=min(library.max_step, ramp / 10))))
    return runs


def leakage_runs(cell, corner):
    runs = []
    for index, state in enumerate(leakage_states(cell)):
        loads = {**other_loads(cell), **load_of_inouts(cell, state, None)}
        runs.append(Run(f"leakage_{index}", cell, corner, held(state, corner.vdd), loads, 0.0,
                        analysis="dc", meta=dict(state=state)))
    return runs


# ==================================================================
# Measurements
# ==================================================================

def measure_arc(library, run, waves):
    """Delay, slew and internal energy of each output edge of a combinational or enable run."""
    meta = run.meta
    arc, side = meta["arc"], meta["side"]
    vdd = run.corner.vdd
    time = wave.signal(waves, "time")
    out = wave.signal(waves, f"v({arc.target.lower()})")
    power = supply_power(waves, vdd)
    start, half, ramp = meta["start"], meta["half"], meta["ramp"]
    input_pct = library.input_pct / 100

    edges = []
    if arc.kind == "combinational":
        # the source rises first; the output follows it or goes the other way
        edges.append((start, bool(side.value)))
        edges.append((start + half, not side.value))
    else:
        edges.append((start, bool(side.value)))

    figures = {}
    for at, rising in edges:
        end = at + half
        settled_end(time, out, vdd if rising else 0.0, end, vdd, arc.target)
        cross, slew = transition(time, out, rising, at, library, vdd, run)
        delay = cross - (at + input_pct * ramp)
        if delay <= 0:
            raise MeasureError(f"{run.name}: {arc.target} crosses before {arc.source}")
        energy = edge_energy(run, waves, power, at, end)
        figures["rise" if rising else "fall"] = dict(delay=delay, slew=slew, energy=energy)
    return figures


def measure_disable(library, run, waves):
    """Time from the source's threshold until the output current falls to a tenth of its value,
    and the time its fall takes between the slew thresholds."""
    meta = run.meta
    arc, side = meta["arc"], meta["side"]
    time = wave.signal(waves, "time")
    current = np.abs(wave.signal(waves, "i(vhold)"))
    driven = wave.value_at(time, current, meta["start"])
    if driven < 1e-6:
        raise MeasureError(f"{run.name}: {arc.target} carries {driven:.3g} A before the edge, so it is not driven")
    off = wave.crossing(time, current, DISABLE_SHARE * driven, False, meta["start"])
    delay = off - (meta["start"] + library.input_pct / 100 * meta["ramp"])
    if delay <= 0:
        raise MeasureError(f"{run.name}: {arc.target} lets go before {arc.source} switches")

    # the transition is the fall of the current between the slew thresholds
    high = wave.crossing(time, current, library.slew_high_pct / 100 * driven, False, meta["start"])
    low = wave.crossing(time, current, library.slew_low_pct / 100 * driven, False, high)
    return {"fall" if side.value else "rise": dict(delay=delay, slew=low - high)}


def measure_capacitance(run, waves):
    meta = run.meta
    vdd = run.corner.vdd
    time = wave.signal(waves, "time")
    current = -wave.signal(waves, f"i(vpin_{meta['pin'].lower()})")
    start, half = meta["start"], meta["half"]
    result = {}
    for at, key in ((start, "rise"), (start + half, "fall")):
        end = at + half
        rest = settled_mean(time, current, end)
        charge = wave.charge(time, current, at, end) - rest * (end - at)
        result[key] = abs(charge) / vdd
    return result


def measure_leakage(run, waves):
    current = -wave.signal(waves, "i(vsupply)")
    return float(current[-1]) * run.corner.vdd
