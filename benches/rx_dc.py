#!/usr/bin/env python3
# ------------------------------------------------------------------
# rx_dc.py    figures of the receive-mode DC sweeps
# ------------------------------------------------------------------

import sys
from pathlib import Path

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parent
sys.path.insert(0, str(ROOT))

import pad
from tpad import wave
from tpad.wave import MeasureError, signal

PAD_HIGH = 2.5
RAWS     = ("rx_dc_up.raw", "rx_dc_down.raw")


def read_sweep(raw):
    """One sweep's traces, ordered by rising PAD, checked to span 0 to 2.5 V."""
    waves = wave.read_raw(raw)
    swept = signal(waves, "v(pad)")
    names = ("v(zn)", "v(x1.nw)", "v(x1.pg)", "i(vtol)", "i(vconv)")
    traces = {}
    for name in names:
        levels, traces[name] = wave.ordered_sweep(swept, signal(waves, name))
    if abs(levels[0]) > 1e-6 or abs(levels[-1] - PAD_HIGH) > 1e-6:
        raise MeasureError(f"{Path(raw).name} sweeps PAD from {levels[0]:.4g} V to {levels[-1]:.4g} V, "
                           f"not over 0 to {PAD_HIGH:g} V")
    traces["v(pad)"] = levels
    return traces


def sweep_figures(traces, vdd):
    top = traces["v(pad)"][-1]
    own = abs(traces["i(vtol)"][-1])
    if own == 0:
        raise MeasureError("no current at all into tp_pad_tol25 at 2.5 V, so the leak ratio has no value")
    threshold = wave.crossing(traces["v(pad)"], traces["v(zn)"], vdd / 2, rising=False)
    return {"nw_lag_mv": abs(top - traces["v(x1.nw)"][-1]) * 1e3,
            "pg_lag_mv": abs(top - traces["v(x1.pg)"][-1]) * 1e3,
            "pad_leak_na": own * 1e9,
            "peak_leak_ua": float(abs(traces["i(vtol)"]).max()) * 1e6,
            "vth_frac": threshold / vdd,
            "leak_ratio": abs(traces["i(vconv)"][-1]) / own}


def figures(raws, vdd):
    """The worse of the rising and the falling sweep for every figure.

    The threshold furthest from half of VDD is the worse one, and the
    smaller current ratio.
    """
    sweeps = [sweep_figures(read_sweep(raw), vdd) for raw in raws]
    merged = {name: wave.worst(part[name] for part in sweeps)
              for name in ("nw_lag_mv", "pg_lag_mv", "pad_leak_na", "peak_leak_ua")}
    merged["vth_frac"] = max((part["vth_frac"] for part in sweeps), key=lambda share: abs(share - 0.5))
    merged["leak_ratio"] = wave.worst((part["leak_ratio"] for part in sweeps), larger=False)
    return merged


def main():
    def measure():
        folder = Path(pad.environment("SIGNOFF_DIR")["SIGNOFF_DIR"])
        return figures([folder / raw for raw in RAWS], pad.environment_number("SIGNOFF_VDD"))
    return pad.report("rx_dc", measure)


if __name__ == "__main__":
    sys.exit(main())
