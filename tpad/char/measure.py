# ------------------------------------------------------------------
# measure.py    edge, energy and settling figures of a run
# ------------------------------------------------------------------

from tpad import wave
from tpad.char.decks import fine_at
from tpad.wave import MeasureError


def thresholds(library, vdd):
    return (vdd * library.input_pct / 100, vdd * library.output_pct / 100,
            vdd * library.slew_low_pct / 100, vdd * library.slew_high_pct / 100)


def settled_mean(time, values, end, span=1e-9):
    """Mean over the last span before end.

    Trapezoidal integration leaves the current of a source on a large
    capacitance alternating in sign from step to step after an edge, so
    a single sample is no measure of the settled current.
    """
    return wave.charge(time, values, end - span, end) / span


def supply_power(waves, vdd):
    return -vdd * wave.signal(waves, "i(vsupply)")


def settled_end(time, values, level, end, vdd, name):
    """The level at end must lie within 2 % of VDD of the rail it should have reached."""
    value = wave.value_at(time, values, end)
    if abs(value - level) > 0.02 * vdd:
        raise MeasureError(f"{name} ends at {value:.4g} V, short of {level:.4g} V")


def transition(time, values, rising, after, library, vdd, run=None):
    """Delay-table figures of one output edge: the 50 % time and the slew between thresholds.

    With a run, the edge must end where the run's step limit holds.
    """
    _, middle, low, high = thresholds(library, vdd)
    first, second = (low, high) if rising else (high, low)
    cross = wave.crossing(time, values, middle, rising, after)
    begin = wave.crossing(time, values, first, rising, after)
    end = wave.crossing(time, values, second, rising, begin)
    if run is not None and not fine_at(run, max(cross, end)):
        raise MeasureError(f"the output still moves at {max(cross, end) * 1e9:.4g} ns, past the run's fine window")
    return cross, end - begin


def edge_energy(run, waves, power, start, end):
    """Energy from VDD between start and end, less the settled leakage and what VDD gives the rising loads."""
    time = wave.signal(waves, "time")
    return wave.charge(time, power, start, end) - settled_mean(time, power, end) * (end - start) - charged(
        run, waves, start, end)


def charged(run, waves, start, end):
    """Energy that VDD gives the run's loads which rise between start and end, C VDD dV each."""
    time = wave.signal(waves, "time")
    total = 0.0
    for pin, capacitance in run.loads.items():
        values = wave.signal(waves, f"v({pin.lower()})")
        rise = wave.value_at(time, values, end) - wave.value_at(time, values, start)
        total += capacitance * run.corner.vdd * max(rise, 0.0)
    return total
