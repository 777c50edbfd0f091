# ------------------------------------------------------------------
# profile.py    runs and processor time of a characterisation
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from tpad.wave import MeasureError


def read_time(path):
    """User and system seconds of one ngspice process, as its time file gives them."""
    words = path.read_text().split()
    try:
        user, system, _ = (float(word) for word in words[-3:])
    except ValueError:
        raise MeasureError(f"{path} does not hold user, system and elapsed seconds") from None
    if len(words) < 3 or min(user, system) < 0:
        raise MeasureError(f"{path} does not hold user, system and elapsed seconds")
    return user + system


def gather(folder):
    """(corner, cell): [runs, processes, processor seconds] of a run folder.

    A run is a folder with a raw file, and a process left a time file in
    the folder of its first run.
    """
    folder = Path(folder)
    found = {}
    for cell in sorted(path for path in folder.glob("*/*") if path.is_dir()):
        runs = [path for path in cell.iterdir() if path.is_dir()]
        if not runs:
            raise MeasureError(f"{cell} holds no run")
        entry = found.setdefault((cell.parent.name, cell.name), [0, 0, 0.0])
        for run in runs:
            entry[0] += any(run.glob("*.raw"))
            time = run / "ngspice.time"
            if time.is_file():
                entry[1] += 1
                entry[2] += read_time(time)
        if entry[0] == 0 or entry[1] == 0:
            raise MeasureError(f"{cell} has {entry[0]} raw files and {entry[1]} time files")
    if not found:
        raise MeasureError(f"no runs under {folder}")
    return found


def table(found):
    corners = sorted({corner for corner, _ in found}, key=["tt", "ss", "ff"].index)
    cells = list(dict.fromkeys(cell for _, cell in sorted(found, key=lambda key: -found[key][2])))
    lines = [f"{'cell':16s}" + "".join(f" {corner + ' runs':>9s} {corner + ' s':>9s}" for corner in corners)]
    for cell in cells:
        line = f"{cell:16s}"
        for corner in corners:
            runs, _, seconds = found.get((corner, cell), (0, 0, 0.0))
            line += f" {runs:9d} {seconds:9.0f}"
        lines.append(line)
    line = f"{'all':16s}"
    for corner in corners:
        line += f" {sum(found[key][0] for key in found if key[0] == corner):9d}"
        line += f" {sum(found[key][2] for key in found if key[0] == corner):9.0f}"
    return "\n".join(lines + [line])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs and ngspice processor time by cell and corner.")
    parser.add_argument("folder", help="run folder of tpad.char")
    arguments = parser.parse_args(argv)
    try:
        print(table(gather(arguments.folder)))
    except MeasureError as error:
        print(f"tpad.char.profile: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
