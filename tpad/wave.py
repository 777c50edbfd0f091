# ------------------------------------------------------------------
# wave.py    waveform reading and figures for the benches
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


# ==================================================================
# ngspice raw files, binary, real
# ==================================================================

def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no raw file {path}")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary ngspice raw file")
    header = data[:marker].decode("latin-1").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) >= 3 and parts[0].isdigit():
                names.append(parts[1].lower())
                continue
            in_variables = False
        key, _, value = line.partition(":")
        if key == "Variables":
            in_variables = True
        elif key:
            fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", ""):
        raise MeasureError(f"{path} holds complex data")
    if len(names) != count or points < 2:
        raise MeasureError(f"{path} lists {len(names)} of {count} variables and {points} points")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) < points * count * 8:
        raise MeasureError(f"{path} is cut short")
    table = np.frombuffer(body, dtype="<f8", count=points * count).reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds values that are not finite")
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def signal(waves, name):
    key = name.lower()
    if key not in waves:
        raise MeasureError(f"the raw file has no vector {name}")
    return waves[key]


# ==================================================================
# Crossings and values
# ==================================================================

def crossing(time, values, level, rising, after=None):
    """First point after `after` where values pass level in the given direction.

    The abscissa may also be a falling DC sweep, if `after` is left out.
    """
    start = 0 if after is None else int(np.searchsorted(time, after, side="left"))
    start = max(start - 1, 0)
    below = values[start:] < level
    if rising:
        hits = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        hits = np.nonzero(~below[:-1] & below[1:])[0]
    for hit in hits:
        index = start + hit
        t0, t1 = time[index], time[index + 1]
        v0, v1 = values[index], values[index + 1]
        crossed = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if after is None or crossed >= after:
            return float(crossed)
    direction = "rising" if rising else "falling"
    raise MeasureError(f"no {direction} crossing of {level:.4g} after {after}")


def value_at(time, values, at):
    if at < time[0] or at > time[-1]:
        raise MeasureError(f"time {at:.4g} lies outside the run")
    return float(np.interp(at, time, values))


def settled_value(time, values, at, window=2e-9, tolerance=1e-3):
    """Value at `at` and whether it moved by less than tolerance over the window before."""
    if at - window < time[0] or at > time[-1]:
        raise MeasureError(f"settling window ending at {at:.4g} lies outside the run")
    inside = (time >= at - window) & (time <= at)
    samples = np.concatenate((values[inside], [value_at(time, values, at - window), value_at(time, values, at)]))
    spread = float(samples.max() - samples.min())
    return value_at(time, values, at), spread < tolerance


def settle_time(time, traces, start, window=2e-9, tolerance=1e-3):
    """First time after which every trace moves by less than tolerance in any window.

    Samples are taken on a grid of a tenth of the window, so that a coarse
    time step does not hide a move.
    """
    end = time[-1]
    if start + window > end:
        raise MeasureError(f"no settling window between {start:.4g} and the end of the run")
    grid = np.arange(start, end + window / 20, window / 10)
    grid = grid[grid <= end]
    span = 10
    moving = np.zeros(len(grid), dtype=bool)
    for trace in traces:
        sampled = np.interp(grid, time, trace)
        for index in range(span, len(grid)):
            piece = sampled[index - span:index + 1]
            if piece.max() - piece.min() >= tolerance:
                moving[index] = True
    moving[:span] = True
    if moving[-1]:
        raise MeasureError("the traces still move at the end of the run")
    return float(grid[np.nonzero(moving)[0][-1] + 1])


def charge(time, current, start, end):
    if start < time[0] or end > time[-1] or end <= start:
        raise MeasureError(f"charge window {start:.4g} to {end:.4g} lies outside the run")
    inside = (time > start) & (time < end)
    grid = np.concatenate(([start], time[inside], [end]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def window_peak(time, values, start, end):
    """Largest magnitude of values between start and end."""
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no samples between {start:.4g} and {end:.4g}")
    return float(np.abs(values[inside]).max())


def worst(figures, larger=True):
    """Worst of several figures, the largest by default."""
    values = [float(value) for value in figures]
    if not values:
        raise MeasureError("no figures to pick from")
    if any(not np.isfinite(value) for value in values):
        raise MeasureError("a figure is not finite")
    return max(values) if larger else min(values)


# ==================================================================
# Final crossings, passages and sweep bands
# ==================================================================

def final_crossing(time, values, level, rising, after):
    """Crossing after `after` beyond which values stay on the far side of level to the end.

    A glitch that passes level and comes back is not taken, so a trace that
    ends on the near side fails.
    """
    start = max(int(np.searchsorted(time, after, side="left")) - 1, 0)
    below = values[start:] < level
    near = below if rising else ~below
    direction = "rising" if rising else "falling"
    if near[-1]:
        raise MeasureError(f"the trace ends at {values[-1]:.4g}, short of a {direction} crossing of {level:.4g}")
    if not near.any():
        raise MeasureError(f"the trace is already past {level:.4g} at {after:.4g}")
    index = start + int(np.nonzero(near)[0][-1])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    crossed = float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    if crossed < after:
        raise MeasureError(f"the trace is already past {level:.4g} at {after:.4g}")
    return crossed


def passage_charge(time, sweep, current, start_level, end_level):
    """Charge of current, and the time taken, while sweep passes from start_level to end_level."""
    rising = end_level > start_level
    start = crossing(time, sweep, start_level, rising)
    end = crossing(time, sweep, end_level, rising, after=start)
    return charge(time, current, start, end), end - start


def split_passages(first, second, swing):
    """Capacitance and steady current from two passages of one swing at different slopes.

    Each passage is (charge, time taken), and its charge is C * swing + I * time.
    The longer passage must take at least twice as long as the shorter, or
    the two are too alike to separate.
    """
    (charge_first, time_first), (charge_second, time_second) = first, second
    if not np.all(np.isfinite([charge_first, time_first, charge_second, time_second, swing])):
        raise MeasureError("a passage is not finite")
    if swing == 0 or min(time_first, time_second) <= 0:
        raise MeasureError("a passage has no swing or no duration")
    if max(time_first, time_second) < 2 * min(time_first, time_second):
        raise MeasureError(f"passages of {time_first:.4g} s and {time_second:.4g} s are too alike to separate")
    current = (charge_first - charge_second) / (time_first - time_second)
    capacitance = (charge_first - current * time_first) / swing
    return capacitance, current


def ordered_sweep(levels, values):
    """A DC sweep with its levels rising, whichever way it was run."""
    steps = np.diff(levels)
    if len(steps) == 0 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise MeasureError("the levels are not a sweep in one direction")
    if steps[0] < 0:
        return levels[::-1], values[::-1]
    return levels, values


def sweep_peak(sweeps):
    """Largest value over several (levels, values) sweeps, and the level where it lies."""
    if not sweeps:
        raise MeasureError("no sweep to pick from")
    best = None
    for levels, values in sweeps:
        levels, values = ordered_sweep(levels, values)
        index = int(np.argmax(values))
        if best is None or values[index] > best[0]:
            best = (float(values[index]), float(levels[index]))
    return best


def sweep_band(sweeps, threshold):
    """Lowest and highest level where values exceed threshold, over several sweeps.

    Each end is interpolated between the sweep points either side of it. A
    band that reaches the end of a sweep has no measured end, so it fails.
    """
    if not sweeps:
        raise MeasureError("no sweep to pick from")
    lows, highs = [], []
    for levels, values in sweeps:
        levels, values = ordered_sweep(levels, values)
        inside = np.nonzero(values > threshold)[0]
        if len(inside) == 0:
            continue
        first, last = inside[0], inside[-1]
        if first == 0 or last == len(levels) - 1:
            raise MeasureError(f"values exceed {threshold:.4g} at an end of the sweep")
        lows.append(level_between(levels, values, first - 1, threshold))
        highs.append(level_between(levels, values, last, threshold))
    if not lows:
        raise MeasureError(f"no value exceeds {threshold:.4g}")
    return min(lows), max(highs)


def level_between(levels, values, index, threshold):
    """Level where values reach threshold between points index and index + 1."""
    v0, v1 = values[index], values[index + 1]
    return float(levels[index] + (threshold - v0) * (levels[index + 1] - levels[index]) / (v1 - v0))
