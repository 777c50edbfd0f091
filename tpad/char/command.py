# ------------------------------------------------------------------
# command.py    Liberty of the tp cells from ngspice runs
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from tpad.char import decks
from tpad.char.cells import read_cells
from tpad.char.corners import read_corners
from tpad.char.fingers import merged_netlist
from tpad.char.liberty import liberty_text
from tpad.char.plan import plan
from tpad.char.pool import characterise, workers_available
from tpad.wave import MeasureError


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise tp cells into one Liberty library per corner.")
    parser.add_argument("--config", required=True, help="signoff configuration that names the corners")
    parser.add_argument("--cells", required=True, help="pins, functions and grids of the cells")
    parser.add_argument("--corner", required=True, nargs="+", help="corners, which share one pool of runs")
    parser.add_argument("--netlist", required=True, help="netlist of each cell, with {cell} for its name")
    parser.add_argument("--folder", required=True, help="run folder")
    parser.add_argument("--only", nargs="*", help="cells to characterise, by default all")
    parser.add_argument("-o", "--output", required=True, help="Liberty file, with {corner} for several corners")
    arguments = parser.parse_args(argv)

    try:
        corners = read_corners(arguments.config)
        unknown = [name for name in arguments.corner if name not in corners]
        if unknown:
            raise MeasureError(f"no corner {unknown} in {arguments.config}")
        if len(set(arguments.corner)) != len(arguments.corner):
            raise MeasureError(f"corners {arguments.corner} repeat")
        if len(arguments.corner) > 1 and "{corner}" not in arguments.output:
            raise MeasureError(f"{arguments.output} has no {{corner}} for {len(arguments.corner)} corners")
        library, cells = read_cells(arguments.cells)
        names = arguments.only or list(cells)
        unknown = [name for name in names if name not in cells]
        if unknown:
            raise MeasureError(f"no cell {unknown} in {arguments.cells}")

        # every corner simulates one merged copy of the netlist of a cell that asks for it
        netlists = {}
        for name in names:
            netlist = Path(arguments.netlist.replace("{cell}", name))
            if cells[name].filler:
                continue
            if not netlist.is_file():
                raise MeasureError(f"no netlist {netlist}")
            netlists[name] = merged_netlist(netlist, Path(arguments.folder) / "netlists") \
                if cells[name].merge_fingers else netlist

        first = next(decks.RUN_COUNT)
        plans = {}
        for corner in (corners[name] for name in arguments.corner):
            for name in names:
                folder = Path(arguments.folder) / corner.name / name
                plans[(corner.name, name)] = plan(library, cells[name], corner, folder, netlists.get(name))
        results = characterise(plans, workers_available())

        command = "python -m tpad.char " + " ".join(argv if argv is not None else sys.argv[1:])
        texts = {}
        for corner in (corners[name] for name in arguments.corner):
            found = {name: results[(corner.name, name)] for name in names}
            texts[corner.name] = liberty_text(library, corner, [cells[name] for name in names], found, command)
    except MeasureError as error:
        print(f"tpad.char: {error}", file=sys.stderr)
        return 1

    runs = next(decks.RUN_COUNT) - first - 1
    for corner, text in texts.items():
        output = Path(arguments.output.replace("{corner}", corner))
        output.parent.mkdir(parents=True, exist_ok=True)
        partial = output.with_suffix(".part")
        partial.write_text(text)
        partial.replace(output)
        print(f"tpad.char: wrote {output}")
    print(f"tpad.char: {runs} ngspice runs at {', '.join(texts)}")
    return 0
