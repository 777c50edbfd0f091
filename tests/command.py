# ------------------------------------------------------------------
# command.py    bench commands and headers as signoff makes them
# ------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from tpad import spice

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
    """The typical corner's model libraries, as signoff's header gives them, with more .option lines."""
    models = spice.kit_path("libs.tech", "ngspice", "models")
    lines = [
        "* tt",
        f".lib {models}/cornerMOSlv.lib mos_tt",
        f".lib {models}/cornerMOShv.lib mos_tt",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".lib {models}/cornerHBT.lib hbt_typ",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        ".option seed=1",
        *(f".option {option}" for option in options),
        ".temp 25",
        f".param vdd={vdd}",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path
