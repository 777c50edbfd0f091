# ------------------------------------------------------------------
# command.py    bench commands and headers as signoff makes them
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from tpad.char.corners import Corner, header_text

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def run_bench(tmp_path, bench, cells):
    """benches/BENCH.py on stand-in cells from tests/cases, at tt and 1.2 V."""
    header = tmp_path / "header.spice"
    header.write_text(".temp 25\n.param vdd=1.2\n")
    environment = dict(
        os.environ,
        SIGNOFF_HEADER=str(header),
        SIGNOFF_NETLIST=str(CASES / cells),
        SIGNOFF_DIR=str(tmp_path / "run"),
        SIGNOFF_VDD="1.2",
        SIGNOFF_CORNER="tt",
        SIGNOFF_TEMP="25",
    )
    return subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def kit_header(path, vdd=1.2, options=()):
    """The typical corner's model libraries, as signoff's header gives them, with more options."""
    path.write_text(header_text(Corner("tt", "tt", vdd, 25, " ".join(options))))
    return path
