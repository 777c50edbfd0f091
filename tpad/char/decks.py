# ------------------------------------------------------------------
# decks.py    ngspice decks and runs of the characteriser
# ------------------------------------------------------------------

import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

from tpad import spice, wave
from tpad.char.cells import Cell
from tpad.char.corners import Corner, header_text

TIMEOUT = 900

# A run starts from the operating point of its first levels, which is
# settled, so the first edge follows after a short lead.
START = 0.2e-9


@dataclass
class Run:
    name:   str
    cell:   Cell
    corner: Corner
    stimuli: dict           # pin: PWL points or a level
    loads:  dict            # pin: capacitance
    stop:   float
    initial: dict = field(default_factory=dict)
    analysis: str = "tran"
    meta:   dict = field(default_factory=dict)


def ramp_time(library, slew):
    return round(slew * 100.0 / (library.slew_high_pct - library.slew_low_pct), 13)


def edge(start, ramp, rising, vdd):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    return [(start, low), (start + ramp, high)]


def pwl_values(stimulus):
    """PWL points of a stimulus, a level being one point at zero."""
    points = stimulus if isinstance(stimulus, list) else [(0.0, stimulus)]
    return " ".join(f"{time * 1e12:.1f}p {value:.6g}" for time, value in points)


def pwl(points):
    return f"PWL({pwl_values(points)})"


def circuit_lines(run, header, netlist, every_pwl=False):
    """The run's circuit, without analysis; every_pwl writes a level as a PWL source too."""
    cell = run.cell
    nodes = list(cell.ports)
    lines = [
        f"* tpad.char {cell.name} {run.name} at {run.corner.name}",
        f".include {header}",
        f".include {netlist}",
        "",
        f"XDUT {' '.join(nodes)} {cell.name}",
        f"VSUPPLY {cell.power} 0 {run.corner.vdd:g}",
        f"VGROUND {cell.ground} 0 0",
    ]
    for pin, stimulus in run.stimuli.items():
        text = pwl(stimulus) if isinstance(stimulus, list) or every_pwl else f"{stimulus:.6g}"
        lines.append(f"VPIN_{pin} {pin} 0 {text}")
    for pin, load in sorted(run.loads.items()):
        lines.append(f"CLOAD_{pin} {pin} 0 {load:.6g}")
    for pin, level in run.initial.items():
        lines.append(f".ic v({pin})={level:.6g}")
    if "hold" in run.meta:
        pin, level = run.meta["hold"]
        lines.append(f"VHOLD {pin} 0 {level:.6g}")
    if run.analysis != "tran":
        lines.append("VDUMMY DUMMY 0 0")

    # KLU takes a quarter off every run of the extracted pads. A reltol
    # of 1e-4 resolves 50 ps edges under a 20 ps step limit at about
    # the same cost, where the default left 3 ps in the slew. The row
    # cells' edges of 20 ps also need trtol=1, because the default let
    # the step grow across them and read a mux's 19 ps slew as 22 ps.
    method = f" method={run.meta['method']}" if "method" in run.meta else ""
    return lines + [f".option klu reltol=1e-4 trtol=1{method}"]


# Pieces of a run between its fine windows shorter than this many steps
# keep the fine limit, because a switch costs a breakpoint of its own.
SHORTEST_COARSE = 20


def pieces(run):
    """(start, end, fine) pieces of a transient run, in order.

    Inside its fine windows a run keeps its step limit. Outside them it
    takes ngspice's own, a fiftieth of the run, where the cell only
    settles and the truncation error still sets the step. A run without
    windows, or one whose limit is no finer than ngspice's, is fine
    throughout.
    """
    step, stop = run.meta["max_step"], run.stop
    windows = sorted(run.meta.get("fine", []))
    if not windows or step >= stop / 50:
        return [(0.0, stop, True)]
    merged = []
    for start, end in windows:
        start, end = max(start, 0.0), min(end, stop)
        if end <= start:
            continue
        if merged and start - merged[-1][1] < SHORTEST_COARSE * step:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    if merged and merged[0][0] < SHORTEST_COARSE * step:
        merged[0][0] = 0.0
    if merged and stop - merged[-1][1] < SHORTEST_COARSE * step:
        merged[-1][1] = stop
    found, at = [], 0.0
    for start, end in merged:
        if start > at:
            found.append((at, start, False))
        found.append((start, end, True))
        at = end
    if at < stop:
        found.append((at, stop, False))
    return found


def fine_at(run, time):
    """Whether the run's step limit holds at time."""
    if run.analysis != "tran":
        return True
    return any(start <= time <= end for start, end, fine in pieces(run) if fine)


def sets_stops(run):
    """Whether the run's analysis stops between its pieces."""
    return run.analysis == "tran" and len(pieces(run)) > 1


def analysis_commands(run, save):
    """ngspice commands of the run's analysis, with the step limit switched between its pieces.

    ngspice reads its step limit again at each resume, from the tran
    line when nostepsizelimit is unset and as a fiftieth of the run when
    it is set, so a stop at each piece's end switches the limit. A stop
    at a time before that of the last analysis is refused, so the first
    one stops after a single step.
    """
    if run.analysis != "tran":
        return ["delete all", save, "dc vdummy 0 1 1"]
    step, stop = run.meta["max_step"] * 1e12, run.stop * 1e12
    found = pieces(run)
    if len(found) == 1:
        return ["delete all", save, f"tran {step:.3g}p {stop:.1f}p 0 {step:.3g}p"]
    limit = lambda fine: "unset nostepsizelimit" if fine else "set nostepsizelimit"
    commands = ["delete all", save, "stop after 1", limit(found[0][2]), f"tran {step:.3g}p {stop:.1f}p"]
    for index, (_, end, fine) in enumerate(found):
        commands.append("delete all")
        if index + 1 < len(found):
            commands.append(f"stop when time > {end * 1e12:.1f}p")
        commands += [limit(fine), "resume"]
    return commands


def deck_text(run, header, netlist):
    lines = circuit_lines(run, header, netlist)
    saves = [f"v({pin})" for pin in run.cell.pins] + ["i(VSUPPLY)"] + [f"i(VPIN_{pin})" for pin in run.stimuli]
    if "hold" in run.meta:
        saves.append("i(VHOLD)")
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        *analysis_commands(run, f"save {' '.join(saves)}"),
        f"write {run.name}.raw {' '.join(saves)}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


RUN_COUNT = itertools.count()


def execute(run, folder, netlist):
    next(RUN_COUNT)
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(header_text(run.corner))
    raw = folder / f"{run.name}.raw"
    raw.unlink(missing_ok=True)
    (folder / f"{run.name}.cir").write_text(deck_text(run, header.name, Path(netlist).resolve()))
    spice.run_deck(folder, f"{run.name}.cir", TIMEOUT, stops=sets_stops(run))
    return wave.read_raw(raw)


def deck_key(run, netlist):
    """A run's deck without its name. Runs of one key give the same waveforms."""
    return deck_text(run, "header.spice", Path(netlist).resolve()).replace(run.name, "{run}")


def shared_runs(runs, netlist):
    """The runs that must be simulated, and for each run the index of the one that serves it."""
    unique, index = [], {}
    serves = []
    for run in runs:
        key = deck_key(run, netlist)
        if key not in index:
            index[key] = len(unique)
            unique.append(run)
        serves.append(index[key])
    return unique, serves


def settle(cell, slew_ramp, load):
    """Half period of a run, on a 0.1 ns grid so that the stop time meets no rounding."""
    span = cell.settle + slew_ramp + cell.settle_per_pf * load * 1e12
    return math.ceil(span / 1e-10 - 1e-6) * 1e-10
