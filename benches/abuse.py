#!/usr/bin/env python3
# ------------------------------------------------------------------
# abuse.py    gate voltages outside the operating conditions
# ------------------------------------------------------------------

import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import oxide as oxide_bench
import pad
from tpad import oxide

CELL      = "tp_pad_tol25"
PAD_HIGH  = 2.5
SOURCE    = 50.0
EDGE      = 0.1e-9

# EN falls with PAD held high, I high so that the pre-driver pulls PG down
EN_FALL   = 20e-9
TURN_END  = 220e-9

# VDD ramps from 0 V with PAD held high, EN following VDD
RAMP      = 200e-9
POWER_END = 400e-9

HELD_PAD = f"""
VHOLD   HOLD   0    {PAD_HIGH:g}
RHOLD   HOLD   PAD  {SOURCE:g}
"""


def turnaround_deck(setting, saves):
    stimulus = HELD_PAD + f"""
VI      I      0    {{vdd}}
VEN     EN     0    PWL(0 {{vdd}} {EN_FALL:g} {{vdd}} {EN_FALL + EDGE:g} 0)

.tran 10p {TURN_END:g} 0 0.1n
"""
    control = f"""
save {saves}
run
write turnaround.raw
"""
    return pad.deck_text(f"{CELL} EN falling with PAD held at {PAD_HIGH:g} V", setting, stimulus, control)


def powerup_deck(setting, saves):
    ramp = f"PWL(0 0 {RAMP:g} {{vdd}})"
    stimulus = HELD_PAD + f"""
VI      I      0    0
VEN     EN     0    {ramp}

.tran 10p {POWER_END:g} 0 0.1n
"""
    control = f"""
save {saves}
run
write powerup.raw
"""
    return pad.deck_text(f"{CELL} VDD ramped from 0 V with PAD held at {PAD_HIGH:g} V", setting, stimulus,
                         control, vdd_source=ramp)


def gate_figure(setting, raw):
    worst, _ = oxide.check(setting.netlist, CELL, [raw], schematic=oxide_bench.SCHEMATIC)
    return worst["gate_v"].value


def abuse(setting):
    saves = oxide_bench.device_saves(setting.netlist)
    turnaround = pad.simulate(setting, "turnaround", turnaround_deck(setting, saves), ["turnaround.raw"])[0]
    powerup = pad.simulate(setting, "powerup", powerup_deck(setting, saves), ["powerup.raw"])[0]
    return {"turnaround_gate_v": gate_figure(setting, turnaround),
            "powerup_gate_v": gate_figure(setting, powerup)}


# ==================================================================
# Command
# ==================================================================

PARTS = [abuse]

if __name__ == "__main__":
    sys.exit(pad.run_bench("abuse", PARTS))
