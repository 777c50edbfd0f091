# ------------------------------------------------------------------
# spice.py    ngspice runs in their own folders
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from pathlib import Path

from tpad.wave import MeasureError

TROUBLE = re.compile(r"(?im)^.*(?:error|fatal|timestep too small|aborted|interrupted).*$")

# What ngspice prints when a stop that the deck set is reached
STOPPED = re.compile(r"(?i)^\s*(?:tran )?simulation interrupted\s*$")


def trouble(text, stops=False):
    """Log lines that report a failure; with stops, those of a planned stop are left out."""
    found = TROUBLE.findall(text)
    if stops:
        found = [line for line in found if not STOPPED.match(line)]
    return found


def kit_path(*parts):
    """A file or folder of the kit, under $PDK_ROOT/ihp-sg13g2."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2", *parts)
    if not path.exists():
        raise MeasureError(f"no {path}")
    return path


def kit_spiceinit():
    return kit_path("libs.tech", "ngspice", ".spiceinit")


def run_deck(folder, deck, timeout, stops=False):
    """ngspice in batch on folder/deck, with the kit's .spiceinit beside it.

    A non-zero exit, or a log line that reports an error, a fatal stop or a
    time step too small, fails the run. A deck that sets stops of its own
    passes stops, so that reaching them is not taken for a failure.
    """
    folder = Path(folder)
    if not (folder / deck).is_file():
        raise MeasureError(f"no deck {folder / deck}")
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")

    # The login shell may name another kit in PDK, and the kit's
    # .spiceinit builds its paths from it.
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log = folder / f"{Path(deck).stem}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", "-o", log.name, deck],
            cwd=folder, env=env, timeout=timeout,
            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT,
        )
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{deck}: ngspice ran past {timeout} s") from None

    text = log.read_text(errors="replace") if log.is_file() else ""
    found = trouble(text, stops)
    if result.returncode != 0 or found:
        first = found[0] if found else f"exit {result.returncode}"
        raise MeasureError(f"{deck}: ngspice failed ({first.strip()})")
    return text
