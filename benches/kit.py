#!/usr/bin/env python3
# ------------------------------------------------------------------
# kit.py    tp_pad_tol25 beside the kit's sg13g2_IOPadInOut30mA
# ------------------------------------------------------------------

import functools
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import select_cell, select_pin, select_timing_table

import pad
from tpad import spice, wave
from tpad.compare import table_value
from tpad.wave import MeasureError, signal

KIT_CELL   = "sg13g2_IOPadInOut30mA"
KIT_PIN    = "pad"
KIT_INPUT  = "c2p"

# input edge (0 to 100 %), first edge, half period
EDGE       = 0.1e-9
START      = 10e-9
HALF       = 25e-9

# The kit's delay is read from its own Liberty, because its netlist does
# not simulate a transmit edge at ss (see KIT_TRAN). The Liberty tables end
# at 10 pF, so both pads are compared there and not at 30 pF.
LOAD       = 10e-12

# Liberty slews run from 10 % to 90 %
SLEW       = 0.8 * EDGE

# our pad's transient: print step and largest step
OWN_TRAN   = (10e-12, 20e-12)

# The gate diode of the kit's NMOS clamp (dantenna, tt = 700 ns) has a
# charge step of about 2e-17 C at -3 n Vt under ngspice 45, because the
# breakdown fit leaves the whole reverse range on the breakdown branch.
# ngspice crosses it only with a time step of 0.3 ns or more, so the kit's
# transmit deck relaxes trtol and allows 0.5 ns steps, which reads the
# delay about 2 % long. At ss the step is ten times larger and even 1 ns
# steps fail, so only the tests run this deck, at tt, to hold the Liberty
# against the netlist.
KIT_TRAN   = (0.5e-9, 0.5e-9)
KIT_OPTION = ".option trtol=50"

# PAD must sit this close to 0 V for the leakage reading
PAD_LOW    = 1e-3

# supply sources, named alike in both pads' decks
SUPPLIES   = ("i(vvdd)", "i(vvss)", "i(viovdd)", "i(viovss)")

# kit Liberty name prefix of each process corner
LIBERTY_PROCESS = {"tt": "typ", "ss": "slow", "ff": "fast"}

LIBERTY_NAME = re.compile(r"sg13g2_io_([a-z]+)_(\d+p\d+)V_(\d+p\d+)V_(m?\d+)C\.lib")


# ==================================================================
# Kit Liberty
# ==================================================================

@dataclass(frozen=True)
class KitCorner:
    liberty: Path
    iovdd:   float
    rise:    tuple
    fall:    tuple


def liberty_number(text):
    return float(text.replace("m", "-").replace("p", "."))


def kit_liberty(process, vdd, temp):
    """The kit Liberty of a process corner whose name carries VDD and the temperature."""
    prefix = LIBERTY_PROCESS.get(process)
    if prefix is None:
        raise MeasureError(f"the kit has no Liberty for process {process!r}")
    found = []
    for path in sorted(spice.kit_path("libs.ref", "sg13g2_io", "lib").glob("sg13g2_io_*.lib")):
        match = LIBERTY_NAME.fullmatch(path.name)
        if not match or match.group(1) != prefix:
            continue
        if abs(liberty_number(match.group(2)) - vdd) < 1e-6 and abs(liberty_number(match.group(4)) - temp) < 1e-6:
            found.append(path)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} kit Liberty files for {process} at {vdd:g} V and {temp:g} degC")
    return found[0]


def delay_table(pin, edge):
    """(slews, loads, delays) of one c2p to pad arc, in seconds and farads."""
    try:
        table = select_timing_table(pin, KIT_INPUT, edge, timing_type="combinational")
    except KeyError as error:
        raise MeasureError(f"no {edge} table from {KIT_INPUT} in the kit Liberty ({error})") from None
    slews = table.get_array("index_1").ravel() * 1e-9
    loads = table.get_array("index_2").ravel() * 1e-12
    delays = table.get_array("values") * 1e-9
    if delays.shape != (len(slews), len(loads)):
        raise MeasureError(f"the {edge} table is {delays.shape}, not {len(slews)} by {len(loads)}")
    return slews, loads, delays


@functools.cache
def read_kit_corner(path):
    library = parse_liberty(Path(path).read_text())

    # tables are read in ns and pF
    time_unit = str(library["time_unit"]).strip('"')
    load_unit = [str(part).lower() for part in library["capacitive_load_unit"] or []]
    if time_unit != "1ns" or load_unit != ["1", "pf"]:
        raise MeasureError(f"{Path(path).name} has units {time_unit} and {load_unit}, not 1ns and 1 pF")

    # IOVDD is the Liberty's own (3.3 V typical, 3.0 V slow)
    rails = {str(name): float(value) for name, value in library.get_attributes("voltage_map")}
    if "iovdd" not in rails:
        raise MeasureError(f"{Path(path).name} maps no iovdd voltage")

    try:
        pin = select_pin(select_cell(library, KIT_CELL), KIT_PIN)
    except KeyError:
        raise MeasureError(f"{Path(path).name} has no {KIT_CELL} pin {KIT_PIN}") from None
    return KitCorner(Path(path), rails["iovdd"], delay_table(pin, "cell_rise"), delay_table(pin, "cell_fall"))


def kit_corner(setting):
    process = pad.environment("SIGNOFF_PROCESS")["SIGNOFF_PROCESS"]
    temp = pad.environment_number("SIGNOFF_TEMP")
    return read_kit_corner(kit_liberty(process, setting.vdd, temp))


# ==================================================================
# Decks
# ==================================================================

def pulse(name, node):
    width = HALF - EDGE
    return f"{name:<7} {node:<6} 0    PULSE(0 {{vdd}} {START:g} {EDGE:g} {EDGE:g} {width:g} {2 * HALF:g})"


def kit_deck_text(title, setting, iovdd, stimulus, control):
    """A deck around the kit cell, from the kit's own netlist."""
    circuit = f"""\
X1      VSS VDD IOVSS IOVDD P2C C2P C2P_EN PAD  {KIT_CELL}
VVDD    VDD    0    {{vdd}}
VVSS    VSS    0    0
VIOVDD  IOVDD  0    {iovdd:g}
VIOVSS  IOVSS  0    0
VEN     C2P_EN 0    {{vdd}}
"""
    cells = spice.kit_path("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
    return pad.deck_text(title, setting, stimulus, control, circuit=circuit, cells=cells)


def own_transmit_deck(setting, load):
    step, largest = OWN_TRAN
    stimulus = f"""
VEN     EN     0    0
{pulse("VI", "I")}
CPAD    PAD    VSS  {load:g}
.tran {step:g} {START + 2 * HALF:g} 0 {largest:g}
"""
    control = """
save v(i) v(pad)
run
write own_tx.raw
"""
    return pad.deck_text(f"tp_pad_tol25 transmit into {load * 1e12:g} pF", setting, stimulus, control)


def kit_transmit_deck(setting, iovdd, load):
    step, largest = KIT_TRAN
    stimulus = f"""
{pulse("VC2P", "C2P")}
CPAD    PAD    IOVSS {load:g}
{KIT_OPTION}
.tran {step:g} {START + 2 * HALF:g} 0 {largest:g}
"""
    control = """
save v(c2p) v(pad)
run
write kit_tx.raw
"""
    return kit_deck_text(f"{KIT_CELL} transmit into {load * 1e12:g} pF", setting, iovdd, stimulus, control)


# Both leakage decks step the input from 0 to VDD. The point with the
# input at 0 holds PAD low through the pad's own driver.
def own_leak_deck(setting):
    stimulus = """
VEN     EN     0    0
VI      I      0    0
"""
    control = f"""
save v(i) v(pad) {" ".join(SUPPLIES)}
dc VI 0 {setting.vdd:g} {setting.vdd:g}
write own_leak.raw
"""
    return pad.deck_text("tp_pad_tol25 supply leakage", setting, stimulus, control)


def kit_leak_deck(setting, iovdd):
    stimulus = "VC2P    C2P    0    0"
    control = f"""
save v(c2p) v(pad) {" ".join(SUPPLIES)}
dc VC2P 0 {setting.vdd:g} {setting.vdd:g}
write kit_leak.raw
"""
    return kit_deck_text(f"{KIT_CELL} supply leakage", setting, iovdd, stimulus, control)


# ==================================================================
# Figures
# ==================================================================

def edge_delays(raw, source, source_swing, pad_swing):
    """Delay from the source's 50 % point to PAD's on the rising and on the falling edge."""
    waves = wave.read_raw(raw)
    time = signal(waves, "time")
    data = signal(waves, source)
    level = signal(waves, "v(pad)")

    delays = []
    for edge, rising in enumerate((True, False)):
        start = START + edge * HALF
        end = start + HALF
        data_mid = wave.crossing(time, data, source_swing / 2, rising, after=start)
        pad_mid = wave.crossing(time, level, pad_swing / 2, rising, after=start)
        if max(data_mid, pad_mid) >= end:
            raise MeasureError(f"{source} or PAD misses the edge at {start * 1e9:.1f} ns")
        if pad_mid < data_mid:
            raise MeasureError(f"PAD crosses before {source} on the edge at {start * 1e9:.1f} ns")
        delays.append(pad_mid - data_mid)
    return tuple(delays)


def worse_delay(raw, source, source_swing, pad_swing):
    return wave.worst(edge_delays(raw, source, source_swing, pad_swing))


# Leakage is the sum of the magnitudes of every supply source's current,
# rails and grounds alike, so each path counts where it enters and where
# it leaves.
def supply_leakage(raw, source, supplies):
    waves = wave.read_raw(raw)
    data = signal(waves, source)
    level = signal(waves, "v(pad)")
    currents = [signal(waves, name) for name in supplies]

    index = int(np.argmin(np.abs(data)))
    if abs(data[index]) > 1e-6:
        raise MeasureError(f"no point of the leakage run has {source} at 0 V")
    if abs(level[index]) > PAD_LOW:
        raise MeasureError(f"PAD sits at {level[index] * 1e3:.3g} mV, not at 0 V")
    return float(sum(abs(current[index]) for current in currents))


# ==================================================================
# Runs
# ==================================================================

def dc_point(setting, name, text):
    """Runs a leakage deck and returns its raw file, if ngspice found a true DC point.

    Without the sign-off's rshunt the kit netlist leaves the body node
    (sub!) of every rppd resistor floating. gmin and source stepping then
    fail, and ngspice takes the end of a pseudo-transient instead, whose
    supply currents depend on its history, so such a run is refused.
    """
    raw = pad.simulate(setting, name, text, [f"{name}.raw"])[0]
    log = (setting.folder / f"{name}.log").read_text(errors="replace")
    if "transient op" in log.lower():
        raise MeasureError(f"{name}: ngspice found no DC point and fell back to a transient")
    return raw


def delays(setting):
    corner = kit_corner(setting)
    kit_delay = max(table_value(corner.rise, SLEW, LOAD), table_value(corner.fall, SLEW, LOAD))

    raw = pad.simulate(setting, "own_tx", own_transmit_deck(setting, LOAD), ["own_tx.raw"])[0]
    own_delay = worse_delay(raw, "v(i)", setting.vdd, setting.vdd)
    return {"delay_ratio_10pf": own_delay / kit_delay,
            "own_delay_ns":     own_delay * 1e9,
            "kit_delay_ns":     kit_delay * 1e9}


def leakages(setting):
    corner = kit_corner(setting)

    raw = dc_point(setting, "own_leak", own_leak_deck(setting))
    own_leak = supply_leakage(raw, "v(i)", SUPPLIES)
    raw = dc_point(setting, "kit_leak", kit_leak_deck(setting, corner.iovdd))
    kit_leak = supply_leakage(raw, "v(c2p)", SUPPLIES)
    if kit_leak == 0:
        raise MeasureError("the kit cell draws no current at all, so the leak ratio has no value")
    return {"leak_ratio":  own_leak / kit_leak,
            "own_leak_na": own_leak * 1e9,
            "kit_leak_na": kit_leak * 1e9}


# ==================================================================
# Command
# ==================================================================

PARTS = [delays, leakages]

if __name__ == "__main__":
    sys.exit(pad.run_bench("kit", PARTS))
