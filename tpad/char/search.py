# ------------------------------------------------------------------
# search.py    constraint searches of a flip-flop
# ------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass

import numpy as np

from tpad import wave
from tpad.char.decks import ramp_time, settle
from tpad.char.flop import flop_output, flop_run, output_level, prepare, related_crossing, released
from tpad.char.session import Session
from tpad.wave import MeasureError

# A search that reaches this far from zero has met a cell that cannot
# work, or one that cannot fail, so it stops with an error.
SEARCH_SPAN = 2e-9

# A probe judges a push-out of a few ps in the output's delay. Steps of
# 20 ps moved that delay by 1 ps on the stand-in flip-flop, and steps
# of 8 ps or less by under 0.1 ps.
PROBE_STEP = 5e-12

# Near zero the bracket narrows to this share of the limit, so that a
# time 30 % short of a limit still lies on its failing side.
SEARCH_SHARE = 0.15

# Each constraint: related pin, constrained pin, the sides and the
# Liberty group that holds it.
CONSTRAINTS = {
    "setup":      ("clock", "data",  (1, 0)),
    "hold":       ("clock", "data",  (1, 0)),
    "recovery":   ("clock", "clear", (0,)),
    "removal":    ("clock", "clear", (0,)),
    "clock_high": ("clock", None,    (1, 0)),
    "clock_low":  ("clock", None,    (1, 0)),
    "clear_pulse":  ("clear", None,    (0, 1)),
}


@dataclass(frozen=True)
class Probe:
    kind:        str
    related:     int        # slew index of the related pin
    constrained: int        # slew index of the constrained pin (pulse widths: the related one)
    side:        int        # edge of the constrained pin (setup, hold), the stored level (clock pulses)
                            # or the clock's level (clear pulse)


def pin_of(cell, role):
    flop = cell.flop
    return cell.pins[{"clock": flop.clock, "data": flop.data, "clear": flop.clear}[role]]


def probe_run(library, cell, corner, probe, value, name):
    """One run at a constraint value, with what the output must do.

    Setup, recovery and the pulses must store a level (capture); hold
    and removal must keep the old level through the clock edge (capture
    of the old level for hold, no move at all for removal).
    """
    flop = cell.flop
    related_role, constrained_role, _ = CONSTRAINTS[probe.kind]
    related = pin_of(cell, related_role)
    related_slew = related.constraint_slews[probe.related]
    constrained = pin_of(cell, constrained_role) if constrained_role else related
    constrained_slew = constrained.constraint_slews[probe.constrained]
    ramps = [ramp_time(library, related_slew), ramp_time(library, constrained_slew)]
    lead = sum(ramps)
    side = probe.side
    on = released(flop)
    load = flop_output(cell).loads[0]

    def begin(stored, clock, data, clear):
        return prepare(library, cell, corner, stored, {flop.clock: clock, flop.data: data, flop.clear: clear}, load)

    if probe.kind == "setup":
        line, ready = begin(1 - side, 0, 1 - side, on)
        at = ready + max(value, 0) + lead
        line.move(flop.data, at - value, constrained_slew)
        line.move(flop.clock, at, related_slew)
        check, stored, edge_at, rising, last = "capture", side, at, True, at + max(-value, 0)
    elif probe.kind == "hold":
        line, ready = begin(side, 0, 1 - side, on)
        at = ready + max(-value, 0) + lead
        line.move(flop.clock, at, related_slew)
        line.move(flop.data, at + value, constrained_slew)
        check, stored, edge_at, rising, last = "capture", 1 - side, at, True, at + max(value, 0)
    elif probe.kind == "recovery":
        line, ready = begin(0, 0, 1, flop.clear_level)
        at = ready + max(value, 0) + lead
        line.move(flop.clear, at - value, constrained_slew)
        line.move(flop.clock, at, related_slew)
        check, stored, edge_at, rising, last = "capture", 1, at, True, at + max(-value, 0)
    elif probe.kind == "removal":
        line, ready = begin(0, 0, 1, flop.clear_level)
        at = ready + max(-value, 0) + lead
        line.move(flop.clock, at, related_slew)
        line.move(flop.clear, at + value, constrained_slew)
        check, stored, edge_at, rising, last = "keep", 0, at, True, at + max(value, 0)
    elif probe.kind == "clock_high":
        line, ready = begin(1 - side, 0, side, on)
        at = ready + lead
        line.pulse(flop.clock, at, value, related_slew)
        check, stored, edge_at, rising, last = "capture", side, at, True, at + value
    elif probe.kind == "clock_low":
        line, ready = begin(1 - side, 1, side, on)
        at = ready + lead
        line.pulse(flop.clock, at, value, related_slew)
        check, stored, edge_at, rising, last = "capture", side, at + value, True, at + value
    elif probe.kind == "clear_pulse":
        line, ready = begin(1, side, 1, on)
        at = ready + lead
        line.pulse(flop.clear, at, value, related_slew)
        check, stored, edge_at, rising, last = "capture", 0, at, bool(flop.clear_level), at + value
    else:
        raise MeasureError(f"no constraint {probe.kind}")

    stop = last + max(ramps) + settle(cell, max(ramps), load)
    return flop_run(name, library, cell, corner, line, load, stop, ramps + [10 * PROBE_STEP],
                    dict(probe=probe, check=check, related_pin=related.name, edge_at=edge_at, rising=rising,
                         ramp=ramps[0], level=output_level(cell, stored), fine=[(ready, stop)]))


def probe_result(library, run, waves, reference=None):
    """(works, figure): the output's delay for a capture, its largest move for a keep.

    A capture works when the output's last crossing of its threshold
    goes to the stored level no later than pushout after the reference
    delay; a keep works when the output never moves more than glitch of
    VDD from its rail.
    """
    meta = run.meta
    vdd = run.corner.vdd
    time = wave.signal(waves, "time")
    output = wave.signal(waves, f"v({meta['output'].lower()})")
    related = related_crossing(library, run, waves, meta["related_pin"], meta["rising"], meta["edge_at"], meta["ramp"])
    if meta["check"] == "keep":
        move = wave.window_peak(time, output - vdd * meta["level"], related, time[-1])
        return move <= library.glitch * vdd, move
    try:
        cross = wave.final_crossing(time, output, vdd * library.output_pct / 100, bool(meta["level"]), related)
    except MeasureError:
        return False, None
    delay = cross - related
    if reference is None:
        return True, delay
    return delay <= (1 + library.pushout) * reference, delay


def reference_delay(library, run, waves):
    works, delay = probe_result(library, run, waves)
    if not works:
        level = "high" if run.meta["level"] else "low"
        raise MeasureError(f"{run.meta['output']} never goes {level} with every input long settled")
    return delay


def search(probe, start, step, resolution, low, high, finest=None):
    """Least value at which probe passes, to within resolution, from a start on either side.

    The step doubles until a failing and a passing value bracket the
    limit, then the bracket is halved. Near zero it is halved on to
    SEARCH_SHARE of the passing value, down to finest. Returns the
    passing end and every trial as (value, passed).
    """
    trials = []

    def trial(value):
        passed = bool(probe(value))
        trials.append((value, passed))
        return passed

    value = min(max(start, low), high)
    if trial(value):
        passing = value
        while True:
            if passing <= low:
                raise MeasureError(f"works even at {low * 1e12:.4g} ps, the end of the search")
            value = max(passing - step, low)
            if not trial(value):
                failing = value
                break
            passing, step = value, 2 * step
    else:
        failing = value
        while True:
            if failing >= high:
                raise MeasureError(f"does not work even at {high * 1e12:.4g} ps, the end of the search")
            value = min(failing + step, high)
            if trial(value):
                passing = value
                break
            failing, step = value, 2 * step
    finest = resolution if finest is None else finest
    while passing - failing > max(finest, min(resolution, SEARCH_SHARE * abs(passing))):
        middle = (passing + failing) / 2
        if trial(middle):
            passing = middle
        else:
            failing = middle
    return passing, trials


def reference_of(probe):
    """The reference probe of a search: same related slew, same stored level."""
    if probe.kind == "clear_pulse":
        return Probe("clear_pulse", probe.related, probe.related, probe.side)
    stored = {"setup": probe.side, "hold": 1 - probe.side, "recovery": 1, "removal": 1}.get(probe.kind, probe.side)
    return Probe("setup", probe.related, 0, stored)


def constraint_probes(cell):
    found = []
    for kind, (related_role, constrained_role, sides) in CONSTRAINTS.items():
        related = pin_of(cell, related_role)
        for related_index in range(len(related.constraint_slews)):
            if constrained_role:
                counts = range(len(pin_of(cell, constrained_role).constraint_slews))
                found += [Probe(kind, related_index, index, side) for index in counts for side in sides]
            else:
                found += [Probe(kind, related_index, related_index, side) for side in sides]
    return found


def probe_name(probe):
    return f"{probe.kind}_{probe.related}_{probe.constrained}_s{probe.side}"


def search_task(library, cell, corner, probe, reference, session, start=None):
    """A search of one constraint at one grid point and side, one run at a time.

    Without a start, a pulse starts from the output's own delay and the
    rest from zero, with a first step of eight search steps. A given
    start is a prediction, so the first step is two search steps.
    """
    count = itertools.count()
    figures = {}

    def works(value):
        name = f"{probe_name(probe)}_{next(count)}"
        run = probe_run(library, cell, corner, probe, value, name)
        passed, figure = probe_result(library, run, session.run(run), reference)
        figures[value] = figure
        return passed

    pulse = probe.kind in ("clock_high", "clock_low", "clear_pulse")
    low = library.search_step if pulse else -SEARCH_SPAN
    step = 8 * library.search_step if start is None else 2 * library.search_step
    if start is None:
        start = reference if pulse else 0.0
    try:
        value, trials = search(works, start, step, library.search_step, low, SEARCH_SPAN, library.search_finest)
    except MeasureError as error:
        raise MeasureError(f"{cell.name} {probe_name(probe)}: {error}") from None
    return value, [(value, passed, figures[value]) for value, passed in trials]


# ==================================================================
# Chains along the related slews
# ==================================================================

# Sign of the move of each limit against the move of its reference
# delay. A slower clock edge reaches the latches later, so setup and
# recovery shrink, and hold, removal and the clock's pulses grow.
FOLLOWS = {"setup": -1, "hold": 1, "recovery": -1, "removal": 1, "clock_high": 1, "clock_low": 1}


def search_chains(cell):
    """Probes in chains along the related pin's slews, one for each constraint, side and constrained slew.

    A clock pulse's constrained slew is its related one, so each side is
    one chain over the clock's slews. A clear pulse is a chain of its
    own, because its limit grows with the clear's slew about twice as
    fast as the clear's delay does, and a start from the delay is closer.
    """
    chains = {}
    for probe in constraint_probes(cell):
        if probe.kind == "clear_pulse":
            key = (probe.kind, probe.side, probe.related)
        elif CONSTRAINTS[probe.kind][1] is None:
            key = (probe.kind, probe.side, None)
        else:
            key = (probe.kind, probe.side, probe.constrained)
        chains.setdefault(key, []).append(probe)
    return [sorted(chain, key=lambda probe: probe.related) for chain in chains.values()]


def predicted(probe, limit, reference, previous_reference):
    """Where the next search of a chain should start: the last limit moved as the reference delay moved."""
    if not all(math.isfinite(value) for value in (limit, reference, previous_reference)):
        raise MeasureError(f"{probe_name(probe)}: no finite limit or reference delay to start from")
    return limit + FOLLOWS[probe.kind] * (reference - previous_reference)


def chain_task(library, cell, corner, chain, references, folder, netlist):
    """Searches of one chain in one session, each after the first starting from the last one's limit."""
    found, start, last = [], None, None
    with Session(folder, netlist) as session:
        for probe in chain:
            reference = references[reference_of(probe)]
            if last is not None:
                start = predicted(probe, found[-1][1][0], reference, last)
            result = search_task(library, cell, corner, probe, reference, session, start)
            found.append((probe, result))
            last = reference
    return found


# ==================================================================
# Tables
# ==================================================================

def write_searches(path, found):
    """Each search's limit and trials, in ps, for review."""
    lines = []
    for probe, (value, trials) in found.items():
        steps = " ".join(f"{trial * 1e12:.2f}{'+' if passed else '-'}" for trial, passed, _ in trials)
        lines.append(f"{probe_name(probe):22s} {value * 1e12:9.2f}  {steps}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def worst_side(values):
    """The largest constraint over the sides of one grid point."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError("a constraint has no finite value on some side")
    return max(values)


def constraint_edge(cell, kind, side):
    """Edge of the constrained pin that a table holds: rise_constraint or fall_constraint."""
    clear_release = "rise" if cell.flop.clear_level == 0 else "fall"
    return {"setup": "rise" if side else "fall", "hold": "rise" if side else "fall",
            "recovery": clear_release, "removal": clear_release, "clock_high": "rise", "clock_low": "fall",
            "clear_pulse": "fall" if cell.flop.clear_level == 0 else "rise"}[kind]


def constraint_tables(cell, found):
    """Tables over (related slew, constrained slew), the worst side at each point.

    Setup and hold give one table for each edge of the data; a pulse
    gives a column over the pin's own slews.
    """
    tables = {}
    for kind, (related_role, constrained_role, sides) in CONSTRAINTS.items():
        related = pin_of(cell, related_role)
        columns = len(pin_of(cell, constrained_role).constraint_slews) if constrained_role else 1
        groups = [(side,) for side in sides] if kind in ("setup", "hold") else [sides]
        for group in groups:
            table = np.full((len(related.constraint_slews), columns), np.nan)
            for row in range(table.shape[0]):
                for column in range(columns):
                    constrained = column if constrained_role else row
                    table[row, column] = worst_side(found[Probe(kind, row, constrained, side)][0] for side in group)
            tables[(kind, constraint_edge(cell, kind, group[0]))] = table
    return tables
