#!/usr/bin/env python3
# ------------------------------------------------------------------
# tx.py    transmit bench of tp_pad_tol25
# ------------------------------------------------------------------

import dataclasses
import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import pad
from tpad import wave
from tpad.wave import MeasureError, signal

# I from an ideal source: edge, first edge, load on PAD
EDGE         = 0.1e-9
START        = 10e-9
PAD_LOAD     = 30e-12

# period, periods run, largest step, and the step held for a while after
# every edge, which the 100 MHz run's largest step already meets
RATES        = {"1mhz":   (1e-6,  2,  0.2e-9,  25e-12),
                "100mhz": (10e-9, 12, 0.05e-9, None)}

# span of the held step after every edge of I
EDGE_SPAN    = 8e-9

# crowbar charge is summed over this long after each edge of the second period
CROWBAR_SPAN = 25e-9

SLEW_LOW     = 0.1
SLEW_HIGH    = 0.9

# one falling edge after PAD has been held high until settled: the run
# starts from the operating point with I high, which is the state after
# any length of hold, then I falls
HOLD_FALL    = 10e-9
HOLD_RUN     = 40e-9
HOLD_STEP    = 25e-12


# ==================================================================
# Ammeters on the output stage
# ==================================================================

def output_devices(line):
    """Which ammeter a device line of the extracted pad takes, if any.

    Po1 is every PMOS whose gate is PG with its channel between PAD and
    VDD; No1 every NMOS whose gate is PD with its channel between MID and
    VSS.
    """
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X"):
        return None
    drain, gate, source, kind = fields[1].lower(), fields[2].lower(), fields[3].lower(), fields[5]
    channel = {drain, source}
    if kind == "sg13_lv_pmos" and gate == "pg" and channel == {"pad", "vdd"}:
        return "po1"
    if kind == "sg13_lv_nmos" and gate == "pd" and channel == {"mid", "vss"}:
        return "no1"
    return None


def metered_netlist(text):
    """The extracted pad with Po1's VDD and No1's VSS terminals behind 0 V sources.

    The rails keep all their capacitance; only the two devices' supply
    terminals move to nets of their own, so the sources read exactly the
    current that Po1 draws from VDD and No1 returns to VSS.
    """
    rails = {"po1": ("VDD", "vdd_po1"), "no1": ("VSS", "vss_no1")}
    counts = {"po1": 0, "no1": 0}
    inside = False
    lines = []
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            inside = line.split()[1] == "tp_pad_tol25"
        if inside and head == ".ends":
            lines.append("VPO1 VDD vdd_po1 0")
            lines.append("VNO1 vss_no1 VSS 0")
            inside = False
        which = output_devices(line) if inside else None
        if which:
            rail, metered = rails[which]
            fields = line.split()
            for index in (1, 3):
                if fields[index].lower() == rail.lower():
                    fields[index] = metered
            line = " ".join(fields)
            counts[which] += 1
        lines.append(line)
    for which, count in counts.items():
        if count == 0:
            raise MeasureError(f"no {which.capitalize()} device found in the extracted tp_pad_tol25")
    return "\n".join(lines) + "\n"


# ==================================================================
# Decks
# ==================================================================

def pulse_deck(setting, rate, metered, saves=None):
    period, count, step, edge_step = RATES[rate]
    width = period / 2 - EDGE
    starts = [START + edge * period / 2 for edge in range(2 * count)]
    grid = pad.step_grid(starts, min(EDGE_SPAN, period / 2), edge_step) if edge_step else ""
    stimulus = f"""
VEN     EN     0    0
VI      I      0    PULSE(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} {width:g} {period:g})
CPAD    PAD    VSS  {PAD_LOAD:g}
{grid}
.tran 10p {START + count * period + EDGE:g} 0 {step:g}
"""
    probes = saves or "v(i) v(pad) v(x1.pg) v(x1.nw)"
    if metered:
        probes += " i(v.x1.vpo1) i(v.x1.vno1)"
    control = f"""
save {probes}
run
write tx_{rate}.raw
"""
    return pad.deck_text(f"tp_pad_tol25 transmit at {rate}", setting, stimulus, control)


def hold_deck(setting, saves=None):
    grid = pad.step_grid([HOLD_FALL], EDGE_SPAN, HOLD_STEP)
    stimulus = f"""
VEN     EN     0    0
VI      I      0    PWL(0 {{vdd}} {HOLD_FALL:g} {{vdd}} {HOLD_FALL + EDGE:g} 0)
CPAD    PAD    VSS  {PAD_LOAD:g}
{grid}
.tran 10p {HOLD_FALL + HOLD_RUN:g} 0 0.2n
"""
    control = f"""
save {saves or "v(i) v(pad) v(x1.nw) v(x1.g6)"}
run
write tx_hold.raw
"""
    return pad.deck_text("tp_pad_tol25 falling edge after a settled high", setting, stimulus, control)


# ==================================================================
# Figures
# ==================================================================

def edge_figures(raw, vdd, period, count, settled):
    """Delay, slew and settled levels over every edge of a transmit run."""
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    data = signal(waves, "v(i)")
    level = signal(waves, "v(pad)")
    gate = signal(waves, "v(x1.pg)")
    well = signal(waves, "v(x1.nw)")
    half = vdd / 2

    delays, slews, highs, lows, gates = [], [], [], [], []
    for edge in range(2 * count):
        start = START + edge * period / 2
        end = start + period / 2
        rising = edge % 2 == 0
        data_mid = wave.crossing(time, data, half, rising, after=start)
        first, last = (SLEW_LOW, SLEW_HIGH) if rising else (SLEW_HIGH, SLEW_LOW)
        begin = wave.crossing(time, level, first * vdd, rising, after=start)
        pad_mid = wave.crossing(time, level, half, rising, after=start)
        finish = wave.crossing(time, level, last * vdd, rising, after=start)
        if finish >= end:
            raise MeasureError(f"PAD misses the edge at {start * 1e9:.1f} ns")
        delays.append(abs(pad_mid - data_mid) * 1e9)
        slews.append((finish - begin) * 1e9)

        value, still = wave.settled_value(time, level, end)
        held, gate_still = wave.settled_value(time, gate, end)
        if settled and not (still and gate_still):
            raise MeasureError(f"PAD or PG still moves at {end * 1e9:.1f} ns")
        if rising:
            highs.append(value / vdd)
            gates.append(abs(held) * 1e3)
        else:
            lows.append(abs(value) / vdd)

    return {"pad_delay_ns": wave.worst(delays),
            "pad_slew_ns": wave.worst(slews),
            "pg_low_mv": wave.worst(gates),
            "nw_dev_mv": wave.window_peak(time, well - vdd, START, time[-1]) * 1e3,
            "pad_high_frac": wave.worst(highs, larger=False),
            "pad_low_frac": wave.worst(lows)}


def hold_figures(raw, vdd):
    """NW's distance from VDD over the falling edge after a settled high, and G6 before it."""
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    level = signal(waves, "v(pad)")
    well = signal(waves, "v(x1.nw)")
    held = signal(waves, "v(x1.g6)")

    pad.settled_high(time, level, HOLD_FALL, vdd, "before the edge")
    wave.crossing(time, level, SLEW_LOW * vdd, False, after=HOLD_FALL)
    return {"nw_dev_held_mv": wave.window_peak(time, well - vdd, time[0], time[-1]) * 1e3,
            "g6_held_v": wave.value_at(time, held, HOLD_FALL)}


def crowbar_figures(raw, period):
    """Net charge through Po1 on the second falling edge and through No1 on the second rising edge.

    On a falling edge what Po1 draws from VDD leaves PAD through No2 and
    No1, and on a rising edge what No1 returns to VSS came through Po1,
    so each is the charge of the two conducting together. Each also holds
    its own device's gate charge, which flows back to the rail as the gate
    turns the device off, so a device that never conducts with the other
    reads slightly negative.
    """
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    upper = signal(waves, "i(v.x1.vpo1)")
    lower = signal(waves, "i(v.x1.vno1)")
    rise = START + period
    fall = rise + period / 2
    return {"crowbar_fall_pc": wave.charge(time, upper, fall, fall + CROWBAR_SPAN) * 1e12,
            "crowbar_rise_pc": wave.charge(time, lower, rise, rise + CROWBAR_SPAN) * 1e12}


# ==================================================================
# Runs
# ==================================================================

def transmit(setting):
    metered = setting.folder / "metered.spice"
    metered.write_text(metered_netlist(setting.netlist.read_text()))

    figures, crowbar = [], None
    for rate, (period, count, _, _) in RATES.items():
        slow = period > 100e-9
        run_setting = dataclasses.replace(setting, netlist=metered) if slow else setting
        raw = pad.simulate(setting, f"tx_{rate}", pulse_deck(run_setting, rate, slow), [f"tx_{rate}.raw"])[0]
        figures.append(edge_figures(raw, setting.vdd, period, count, settled=slow))
        if slow:
            crowbar = crowbar_figures(raw, period)

    raw = pad.simulate(setting, "tx_hold", hold_deck(setting), ["tx_hold.raw"])[0]
    return merged_figures(figures, hold_figures(raw, setting.vdd), crowbar)


def merged_figures(runs, held, crowbar):
    """The worst of the pulse runs, with NW's distance also taken over the edge after a settled high."""
    merged = {name: wave.worst(part[name] for part in runs)
              for name in ("pad_delay_ns", "pad_slew_ns", "pg_low_mv", "pad_low_frac")}
    merged["nw_dev_mv"] = wave.worst([part["nw_dev_mv"] for part in runs] + [held["nw_dev_held_mv"]])
    merged["pad_high_frac"] = wave.worst((part["pad_high_frac"] for part in runs), larger=False)
    merged.update(crowbar)
    merged.update(held)
    return merged


# ==================================================================
# Command
# ==================================================================

PARTS = [transmit]

if __name__ == "__main__":
    sys.exit(pad.run_bench("tx", PARTS))
