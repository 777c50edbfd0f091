# ------------------------------------------------------------------
# rawfile.py    binary ngspice raw files for the tests
# ------------------------------------------------------------------

import numpy as np


def write_raw(path, names, table):
    header = [
        "Title: test",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(table)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\n").encode() + body)
