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

# share of VDD that the transmitted high must hold, as in tx_pad_high
PAD_HIGH     = 0.95


# ==================================================================
# Release
# ==================================================================

def release_deck(setting):
    stimulus = f"""
VI      I      0    PWL(0 0 {DATA_RISE:g} 0 {DATA_RISE + EDGE:g} {{vdd}})
VEN     EN     0    PWL(0 0 {ENABLE_RISE:g} 0 {ENABLE_RISE + EDGE:g} {{vdd}})
RPULL   PAD    VSS  {PULL_DOWN:g}
CZN     ZN     VSS  {ZN_LOAD:g}

.tran 10p {ENABLE_RISE + RELEASE_RUN:g} 0 {RELEASE_STEP:g}
"""
    control = """
save v(i) v(en) v(pad) v(zn)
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

    high, settled = wave.settled_value(time, level, ENABLE_RISE)
    if not settled or high < PAD_HIGH * vdd:
        raise MeasureError(f"PAD is at {high:.4g} V when EN rises, not settled at VDD")
    if wave.value_at(time, zn, ENABLE_RISE) >= half:
        raise MeasureError("ZN is not low when EN rises")

    edge = wave.crossing(time, enable, half, True, after=ENABLE_RISE)
    rise = wave.final_crossing(time, zn, half, True, after=edge)
    return {"release_ns": (rise - edge) * 1e9}


def release(setting):
    raw = pad.simulate(setting, "release", release_deck(setting), ["release.raw"])[0]
    return release_figures(raw, setting.vdd)


# ==================================================================
# Command
# ==================================================================

PARTS = [release]

if __name__ == "__main__":
    sys.exit(pad.run_bench("rx", PARTS))
