#!/usr/bin/env python3
# ------------------------------------------------------------------
# oxide.py    every device's terminal voltages under the pad stimuli
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import pad
import rx
import tx
from tpad import oxide
from tpad.wave import MeasureError

CELL       = "tp_pad_tol25"
SCHEMATIC  = ROOT / "cells" / f"{CELL}.cdl"
LIMITS     = ROOT / "signoff" / "tp.limits.toml"
WORST      = 10

# PAD swept in receive mode, as in the rx_dc bench
PAD_HIGH   = 2.5
SWEEP_STEP = 0.01

# EN switching with PAD held through 50 ohm: EN rises, then falls
HELD       = (0.0, 1.2)
SOURCE     = 50.0
EN_RISE    = 20e-9
EN_FALL    = 220e-9
EN_END     = 420e-9
EDGE       = 0.1e-9


def device_saves(netlist):
    """A save line of every net that a device of the cell touches."""
    ports, devices = oxide.read_cell(netlist, CELL)
    names = set()
    for device in devices:
        for net in device.nets():
            name = oxide.vector_name(net, "x1", ports, ports)
            if name is not None:
                names.add(f"v({name})")
    return " ".join(sorted(names))


# ==================================================================
# Decks of this bench
# ==================================================================

def sweep_deck(setting, saves):
    stimulus = f"""
VEN     EN     0    {{vdd}}
VI      I      0    0
VPAD    PAD    0    0
"""
    control = f"""
save {saves}
dc VPAD 0 {PAD_HIGH:g} {SWEEP_STEP:g}
write sweep_up_dc.raw
dc VPAD {PAD_HIGH:g} 0 {-SWEEP_STEP:g}
write sweep_down_dc.raw
"""
    return pad.deck_text(f"{CELL} receive mode, PAD swept up and back", setting, stimulus, control)


def enable_deck(setting, level, saves):
    name = enable_name(level)
    data = "{vdd}" if level > 0 else "0"
    stimulus = f"""
VI      I      0    {data}
VEN     EN     0    PWL(0 0 {EN_RISE:g} 0 {EN_RISE + EDGE:g} {{vdd}} {EN_FALL:g} {{vdd}} {EN_FALL + EDGE:g} 0)
VHOLD   HOLD   0    {level:g}
RHOLD   HOLD   PAD  {SOURCE:g}

.tran 10p {EN_END:g} 0 0.1n
"""
    control = f"""
save {saves}
run
write {name}.raw
"""
    return pad.deck_text(f"{CELL} EN switching with PAD held at {level:g} V", setting, stimulus, control)


def enable_name(level):
    return f"enable_{level:.1f}".replace(".", "v")


# ==================================================================
# Runs
# ==================================================================

def simulate_all(setting):
    """Every stimulus once, each raw file named by its run."""
    saves = device_saves(setting.netlist)
    raws = []
    for rate in rx.RATES:
        raws += pad.simulate(setting, f"rx_{rate}", rx.pulse_deck(setting, rate, saves), [f"pulse_{rate}.raw"])
    raws += pad.simulate(setting, "rx_release", rx.release_deck(setting, saves), ["release.raw"])
    for rate in tx.RATES:
        raws += pad.simulate(setting, f"tx_{rate}", tx.pulse_deck(setting, rate, False, saves), [f"tx_{rate}.raw"])
    raws += pad.simulate(setting, "tx_hold", tx.hold_deck(setting, saves), ["tx_hold.raw"])
    raws += pad.simulate(setting, "sweep", sweep_deck(setting, saves), ["sweep_up_dc.raw", "sweep_down_dc.raw"])
    for level in HELD:
        name = enable_name(level)
        raws += pad.simulate(setting, name, enable_deck(setting, level, saves), [f"{name}.raw"])
    return raws


def check(setting, raws):
    """tpad.oxide on every raw file, its figures back as a dict and its table in oxide_table.txt."""
    command = [sys.executable, "-m", "tpad.oxide", "--netlist", str(setting.netlist), "--cell", CELL,
               "--schematic", str(SCHEMATIC), "--limits", str(LIMITS), "--table", str(WORST)]
    result = subprocess.run(command + [str(raw) for raw in raws], cwd=ROOT, capture_output=True, text=True)
    (setting.folder / "oxide_table.txt").write_text(result.stderr)
    if result.returncode != 0:
        raise MeasureError(result.stderr.strip() or f"tpad.oxide exited with {result.returncode}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"tpad.oxide printed an unread line: {line}") from None
    if list(figures) != list(oxide.FIGURES):
        raise MeasureError(f"tpad.oxide printed {', '.join(figures)}")
    return figures


def stress(setting):
    return check(setting, simulate_all(setting))


# ==================================================================
# Command
# ==================================================================

PARTS = [stress]

if __name__ == "__main__":
    sys.exit(pad.run_bench("oxide", PARTS))
