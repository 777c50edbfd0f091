#!/usr/bin/env python3
# ------------------------------------------------------------------
# rx.py    receive bench of tp_pad_tol25
# ------------------------------------------------------------------

import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import pad
from tpad import wave
from tpad.wave import MeasureError, signal

# release after a transmitted high
DATA_RISE    = 1e-9
ENABLE_RISE  = 20e-9
EDGE         = 0.1e-9
PULL_DOWN    = 50e3
ZN_LOAD      = 30e-12
RELEASE_RUN  = 1e-6
RELEASE_STEP = 0.2e-9

# pulses from a 50 ohm source
PULSE_TOP    = 2.5
PULSE_EDGE   = 1e-9
PULSE_START  = 10e-9
SOURCE       = 50.0

# period, periods run, largest step, and the step held for a while after
# every edge, which the 100 MHz run's largest step already meets
RATES        = {"1mhz":   (1e-6,  2,  0.2e-9,  25e-12),
                "100mhz": (10e-9, 12, 0.05e-9, None)}

# span of the held step after every PAD edge
EDGE_SPAN    = 8e-9


# ==================================================================
# Release
# ==================================================================

def release_deck(setting, saves="v(i) v(en) v(pad) v(zn)"):
    stimulus = f"""
VI      I      0    PWL(0 0 {DATA_RISE:g} 0 {DATA_RISE + EDGE:g} {{vdd}})
VEN     EN     0    PWL(0 0 {ENABLE_RISE:g} 0 {ENABLE_RISE + EDGE:g} {{vdd}})
RPULL   PAD    VSS  {PULL_DOWN:g}
CZN     ZN     VSS  {ZN_LOAD:g}

.tran 10p {ENABLE_RISE + RELEASE_RUN:g} 0 {RELEASE_STEP:g}
"""
    control = f"""
save {saves}
run
write release.raw
"""
    return pad.deck_text("tp_pad_tol25 release after a transmitted high", setting, stimulus, control)


def release_figures(raw, vdd):
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    enable = signal(waves, "v(en)")
    level = signal(waves, "v(pad)")
    zn = signal(waves, "v(zn)")
    half = vdd / 2

    pad.settled_high(time, level, ENABLE_RISE, vdd, "when EN rises")
    if wave.value_at(time, zn, ENABLE_RISE) >= half:
        raise MeasureError("ZN is not low when EN rises")

    edge = wave.crossing(time, enable, half, True, after=ENABLE_RISE)
    rise = wave.final_crossing(time, zn, half, True, after=edge)
    return {"release_ns": (rise - edge) * 1e9}


def release(setting):
    raw = pad.simulate(setting, "release", release_deck(setting), ["release.raw"])[0]
    return release_figures(raw, setting.vdd)


# ==================================================================
# Pulses
# ==================================================================

def pulse_deck(setting, rate, saves="v(src) v(pad) v(zn)"):
    period, count, step, edge_step = RATES[rate]
    width = period / 2 - PULSE_EDGE
    starts = [PULSE_START + edge * period / 2 for edge in range(2 * count)]
    grid = pad.step_grid(starts, min(EDGE_SPAN, period / 2), edge_step) if edge_step else ""
    stimulus = f"""
VEN     EN     0    {{vdd}}
VI      I      0    0
VSRC    SRC    0    PULSE(0 {PULSE_TOP:g} {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {width:g} {period:g})
RSRC    SRC    PAD  {SOURCE:g}
CZN     ZN     VSS  {ZN_LOAD:g}
{grid}
.tran 10p {PULSE_START + count * period + PULSE_EDGE:g} 0 {step:g}
"""
    control = f"""
save {saves}
run
write pulse_{rate}.raw
"""
    return pad.deck_text(f"tp_pad_tol25 receive pulses at {rate}", setting, stimulus, control)


def pulse_figures(raw, vdd, period, count, settled):
    """Delays and ZN levels over every edge of a pulse run.

    Each half period's level is read where the next edge starts. With
    settled set, it must also have stopped moving by then.
    """
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    level = signal(waves, "v(pad)")
    zn = signal(waves, "v(zn)")
    half = vdd / 2

    delays, highs, lows = [], [], []
    for edge in range(2 * count):
        start = PULSE_START + edge * period / 2
        end = start + period / 2
        rising = edge % 2 == 0
        # ZN may pass VDD/2 before PAD reaches half its swing, so both are sought from the edge's start
        pad_mid = wave.crossing(time, level, PULSE_TOP / 2, rising, after=start)
        zn_mid = wave.crossing(time, zn, half, not rising, after=start)
        if zn_mid >= end:
            raise MeasureError(f"ZN misses the edge at {start * 1e9:.1f} ns")
        delays.append(abs(zn_mid - pad_mid) * 1e9)

        value, still = wave.settled_value(time, zn, end)
        if settled and not still:
            raise MeasureError(f"ZN still moves at {end * 1e9:.1f} ns")
        (lows if rising else highs).append(value / vdd)

    return {"zn_delay_ns": wave.worst(delays),
            "zn_high_frac": wave.worst(highs, larger=False),
            "zn_low_frac": wave.worst(abs(value) for value in lows)}


def pulses(setting):
    figures = []
    for rate, (period, count, _, _) in RATES.items():
        raw = pad.simulate(setting, f"pulse_{rate}", pulse_deck(setting, rate), [f"pulse_{rate}.raw"])[0]
        figures.append(pulse_figures(raw, setting.vdd, period, count, settled=period > 100e-9))
    return {"zn_delay_ns": wave.worst(part["zn_delay_ns"] for part in figures),
            "zn_high_frac": wave.worst((part["zn_high_frac"] for part in figures), larger=False),
            "zn_low_frac": wave.worst(part["zn_low_frac"] for part in figures)}


# ==================================================================
# Command
# ==================================================================

PARTS = [pulses, release]

if __name__ == "__main__":
    sys.exit(pad.run_bench("rx", PARTS))
