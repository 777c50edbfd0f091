#!/usr/bin/env python3
# ------------------------------------------------------------------
# rx_input.py    receive-mode pad capacitance and keeper current
# ------------------------------------------------------------------

import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import pad
from tpad import wave
from tpad.wave import MeasureError, signal

PAD_HIGH   = 2.5

# capacitance: levels, window half-width, ramp fall times
LEVELS     = (0.3, 0.7, 1.1, 2.0)
HALF_SWING = 0.05
HOLD       = 10e-9
POINTS     = 50

# The fast ramp takes 250 ns, not less. On a 25 ns ramp MID lags PAD through
# No2 and ZN switches so late that its edge falls in the 0.3 V window, so
# the charge depends on the slope in a way that the split cannot follow.
RAMPS      = {"fast": 250e-9, "slow": 2.5e-6}

# keeper: sweep step, share of the peak that bounds the band
SWEEP_STEP = 0.01
BAND_SHARE = 0.1

RECEIVE = """
VEN     EN     0    {vdd}
VI      I      0    0
"""


def level_name(level):
    return f"{level:.1f}".replace(".", "v")


# ==================================================================
# Capacitance from two ramps
# ==================================================================

def ramp_deck(setting, name):
    fall = RAMPS[name]
    window = 2 * HALF_SWING * fall / PAD_HIGH
    stimulus = RECEIVE + f"""
VPAD    PAD    0    PWL(0 {PAD_HIGH:g} {HOLD:g} {PAD_HIGH:g} {HOLD + fall:g} 0)

.tran 10p {HOLD + fall:g} 0 {window / POINTS:g}
"""
    control = f"""
save v(pad) i(vpad)
run
write ramp_{name}.raw
"""
    title = f"tp_pad_tol25 receive input, PAD falling from {PAD_HIGH:g} V in {fall * 1e9:g} ns"
    return pad.deck_text(title, setting, stimulus, control)


def passages(raw):
    """Charge out of PAD, and time taken, through each level's window."""
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    level = signal(waves, "v(pad)")
    # the source's branch current flows out of PAD
    outward = signal(waves, "i(vpad)")
    return {target: wave.passage_charge(time, level, outward, target + HALF_SWING, target - HALF_SWING)
            for target in LEVELS}


def capacitance_figures(fast_raw, slow_raw):
    fast = passages(fast_raw)
    slow = passages(slow_raw)
    figures = {}
    for target in LEVELS:
        capacitance, _ = wave.split_passages(fast[target], slow[target], 2 * HALF_SWING)
        figures[f"cap_{level_name(target)}_pf"] = capacitance * 1e12
    return figures


def ramps(setting):
    raws = {}
    for name in RAMPS:
        raws[name] = pad.simulate(setting, f"ramp_{name}", ramp_deck(setting, name), [f"ramp_{name}.raw"])[0]
    return capacitance_figures(raws["fast"], raws["slow"])


# ==================================================================
# Keeper current from a DC sweep
# ==================================================================

def sweep_deck(setting):
    stimulus = RECEIVE + """
VPAD    PAD    0    0
"""
    # The falling sweep starts from the operating point at the top, so it
    # follows the branch that a pad coming down from 2.5 V would see.
    control = f"""
save v(pad) i(vpad)
dc VPAD 0 {PAD_HIGH:g} {SWEEP_STEP:g}
write sweep_up.raw
dc VPAD {PAD_HIGH:g} 0 {-SWEEP_STEP:g}
write sweep_down.raw
"""
    return pad.deck_text("tp_pad_tol25 receive input, PAD swept up and back", setting, stimulus, control)


def keeper_figures(up_raw, down_raw):
    sweeps = []
    for raw in (up_raw, down_raw):
        waves = wave.read_raw(raw)
        level = signal(waves, "v(pad)")
        ends = sorted((level[0], level[-1]))
        if abs(ends[0]) > 1e-6 or abs(ends[1] - PAD_HIGH) > 1e-6:
            raise MeasureError(f"{raw.name} sweeps PAD from {level[0]:.4g} V to {level[-1]:.4g} V, "
                               f"not over 0 to {PAD_HIGH:g} V")
        sweeps.append((level, signal(waves, "i(vpad)")))

    peak, _ = wave.sweep_peak(sweeps)
    if peak <= 0:
        raise MeasureError("no current flows out of PAD anywhere in the sweep")
    low, high = wave.sweep_band(sweeps, BAND_SHARE * peak)
    return {"keeper_peak_ua": peak * 1e6, "keeper_low_v": low, "keeper_high_v": high}


def sweeps(setting):
    up_raw, down_raw = pad.simulate(setting, "sweep", sweep_deck(setting), ["sweep_up.raw", "sweep_down.raw"])
    return keeper_figures(up_raw, down_raw)


# ==================================================================
# Command
# ==================================================================

PARTS = [ramps, sweeps]

if __name__ == "__main__":
    sys.exit(pad.run_bench("rx_input", PARTS))
