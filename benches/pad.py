# ------------------------------------------------------------------
# pad.py    decks and runs shared by the pad bench commands
# ------------------------------------------------------------------

import os
import sys
from dataclasses import dataclass
from pathlib import Path

from tpad import spice, wave
from tpad.wave import MeasureError

TIMEOUT = 1800

# share of VDD that a transmitted high must hold, as in tx_pad_high
PAD_HIGH = 0.95

PAD_AND_SUPPLIES = """\
X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_tol25
VVDD    VDD    0    {vdd}
VVSS    VSS    0    0
VIOVDD  IOVDD  0    0
VIOVSS  IOVSS  0    0
"""


# ==================================================================
# Run setting from signoff
# ==================================================================

@dataclass(frozen=True)
class Setting:
    header:  Path
    netlist: Path
    folder:  Path
    vdd:     float


def environment(*names):
    """The named variables of the run, every one of which must be set."""
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set")
    return {name: os.environ[name] for name in names}


def environment_number(name):
    text = environment(name)[name]
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"{name} is {text!r}, not a number") from None


def setting_from_environment():
    environment("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    vdd = environment_number("SIGNOFF_VDD")

    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise MeasureError(f"no {path}")
    folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return Setting(header, netlist, folder, vdd)


# ==================================================================
# Decks
# ==================================================================

def deck_text(title, setting, stimulus, control, vdd_source=None, circuit=PAD_AND_SUPPLIES, cells=None):
    """A deck around the pad: the signoff header and cells, the stimulus, then the control block.

    vdd_source, if given, replaces the constant value of VDD. circuit and
    cells put another cell and netlist in place of the pad's.
    """
    if vdd_source:
        circuit = circuit.replace("VVDD    VDD    0    {vdd}", f"VVDD    VDD    0    {vdd_source}")
    return "\n".join([
        title,
        f".include {setting.header}",
        f".include {cells or setting.netlist}",
        "",
        circuit,
        stimulus.strip("\n"),
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        control.strip("\n"),
        ".endc",
        "",
        ".end",
        "",
    ])


def step_grid(starts, span, step):
    """A source on a node of its own whose corners hold ngspice's time step to at most step.

    ngspice stops at every corner of a PWL source, and it often keeps the
    largest step that .tran allows right through an edge, so a grid of
    corners for span after each start is what resolves the edges.
    """
    points = []
    for start in starts:
        count = int(round(span / step))
        points += [(start + index * step, (index % 2) * 1e-3) for index in range(count)]
    points.sort()
    times = [time for time, _ in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError("step grid windows overlap")
    corners = " ".join(f"{time:.9g} {value:g}" for time, value in points)
    return f"VGRID   GRID   0    PWL({corners})\nRGRID   GRID   0    1k\n"


def simulate(setting, name, text, raws):
    """Writes deck NAME.cir into the run folder and runs it, with its raw files cleared first."""
    for raw in raws:
        (setting.folder / raw).unlink(missing_ok=True)
    deck = f"{name}.cir"
    (setting.folder / deck).write_text(text)
    spice.run_deck(setting.folder, deck, TIMEOUT)
    return [setting.folder / raw for raw in raws]


def settled_high(time, level, at, vdd, when):
    """PAD's level at `at`, which must be a settled transmitted high."""
    high, still = wave.settled_value(time, level, at)
    if not still or high < PAD_HIGH * vdd:
        raise MeasureError(f"PAD is at {high:.4g} V {when}, not settled high")
    return high


# ==================================================================
# Command
# ==================================================================

def report(name, measure):
    """Prints every figure that measure() returns, or none and an error if it fails."""
    try:
        figures = measure()
    except MeasureError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for key, value in figures.items():
        print(f"{key} = {value:.5g}")
    return 0


def run_bench(name, parts):
    """Runs every part and prints all figures, or none if any part fails."""
    def measure():
        setting = setting_from_environment()
        figures = {}
        for part in parts:
            figures.update(part(setting))
        return figures
    return report(name, measure)
