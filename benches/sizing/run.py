#!/usr/bin/env python3
# ------------------------------------------------------------------
# run.py    schematic sizing runs of tp_pad_tol25
# ------------------------------------------------------------------

import argparse
import json
import shutil
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BENCH_DIR = Path(__file__).resolve().parent
ROOT      = BENCH_DIR.parents[1]
sys.path.insert(0, str(ROOT))

from tpad import spice, wave
from tpad.wave import MeasureError, signal

LIMITS    = ROOT / "signoff" / "tp.limits.toml"
CELL      = "tp_pad_tol25"

PAD_HIGH  = 2.5
LOAD      = 30e-12
TIMEOUT   = 1800

# rate: period, cycles, largest time step
RATES = {
    "1M":   (1e-6,  2, 200e-12),
    "100M": (10e-9, 4, 20e-12),
}

# entry deck: EN's edge, and the settled drain-source bound of channel_settled
ENTRY_ENABLE = 5e-9
SETTLED_VDS  = 1.5

CASE_STEP = {"case1": 100e-12, "case3": 20e-12, "rx_step": 100e-12, "release": 50e-12, "tx_hold": 20e-12,
             "entry": 20e-12}


# ==================================================================
# Corners and limits
# ==================================================================

def load_limits(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    if not corners:
        raise MeasureError(f"{path} names no corner")
    return corners, table.get("spec", [])


def verdict(row, value):
    if value is None:
        return "not run"
    low = row.get("min")
    high = row.get("max")
    if low is not None and value < low:
        return "MISS"
    if high is not None and value > high:
        return "MISS"
    return "pass"


# ==================================================================
# Run folders
# ==================================================================

@dataclass(frozen=True)
class Run:
    deck:   str
    corner: str
    rate:   str = ""

    @property
    def name(self):
        parts = [self.deck, self.corner, self.rate]
        return "_".join(part for part in parts if part)


def spice_netlist(text, extracted=False):
    """CDL to ngspice, where the kit's MOS devices are subcircuits, so M becomes XM.

    An extracted netlist already calls them as subcircuits and is taken as it is.
    """
    lines = text.splitlines()
    if not extracted:
        lines = ["X" + line if line[:1] in ("M", "m") else line for line in lines]
    if not any(line.upper().startswith(".SUBCKT " + CELL.upper()) for line in lines):
        raise MeasureError(f"the netlist holds no subcircuit {CELL}")
    return "\n".join(lines) + "\n"


def setup_text(run, corner):
    lines = [
        f".lib cornerMOSlv.lib mos_{corner['process']}",
        f".temp {corner['temp']}",
        f".param vdd    = {corner['vdd']}",
    ]
    if run.rate:
        period, cycles, step = RATES[run.rate]
        lines += [
            f".param period = {period:g}",
            f".param cycles = {cycles}",
            f".param tmax   = {step:g}",
        ]
    elif run.deck in CASE_STEP:
        lines.append(f".param tmax   = {CASE_STEP[run.deck]:g}")
    return "\n".join(lines) + "\n"


def simulate(run, corner, netlist, out):
    folder = out / run.name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(BENCH_DIR / f"{run.deck}.cir", folder)
    (folder / f"{CELL}.spice").write_text(netlist)
    (folder / "setup.inc").write_text(setup_text(run, corner))

    start = time.monotonic()
    spice.run_deck(folder, f"{run.deck}.cir", TIMEOUT)
    return folder, time.monotonic() - start


# ==================================================================
# Transmit bench
# ==================================================================

def edges(run):
    period, cycles, _ = RATES[run.rate]
    delay = 10e-9
    rise = delay + (cycles - 1) * period
    return period, rise, rise + period / 2, delay + cycles * period


def tx_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "tx.raw")
    t = signal(waves, "time")
    stimulus = signal(waves, "v(i)")
    pad = signal(waves, "v(pad)")
    pg = signal(waves, "v(x1.pg)")
    nw = signal(waves, "v(x1.nw)")
    supply = -signal(waves, "i(vvdd)")
    period, rise, fall, end = edges(run)
    half = vdd / 2

    figures = {}
    for label, start, rising in (("rise", rise, True), ("fall", fall, False)):
        edge = wave.crossing(t, stimulus, half, rising, after=start - 1e-12)
        figures[f"delay_{label}_ns"] = (wave.crossing(t, pad, half, rising, after=edge) - edge) * 1e9
        first = wave.crossing(t, pad, (0.1 if rising else 0.9) * vdd, rising, after=start)
        last = wave.crossing(t, pad, (0.9 if rising else 0.1) * vdd, rising, after=first)
        figures[f"slew_{label}_ns"] = (last - first) * 1e9

    high, high_settled = wave.settled_value(t, pad, fall)
    low, low_settled = wave.settled_value(t, pad, end)
    gate, gate_settled = wave.settled_value(t, pg, fall)
    figures["pad_high_frac"] = high / vdd
    figures["pad_low_frac"] = abs(low) / vdd
    figures["pg_low_mv"] = abs(gate) * 1e3
    figures["nw_dev_mv"] = wave.window_peak(t, nw - vdd, t[0], t[-1]) * 1e3
    figures["settled"] = high_settled and low_settled and gate_settled

    drawn_rise = wave.charge(t, supply, rise, fall)
    drawn_fall = wave.charge(t, supply, fall, end)
    load = LOAD * (wave.value_at(t, pad, fall) - wave.value_at(t, pad, rise))
    figures["charge_rise_pc"] = drawn_rise * 1e12
    figures["charge_fall_pc"] = drawn_fall * 1e12
    figures["excess_rise_pc"] = (drawn_rise - load) * 1e12
    return figures


# ==================================================================
# Receive benches
# ==================================================================

def rx_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "rx.raw")
    t = signal(waves, "time")
    pad = signal(waves, "v(pad)")
    zn = signal(waves, "v(zn)")
    mid = signal(waves, "v(x1.mid)")
    period, rise, fall, end = edges(run)

    figures = {}
    for label, start, rising in (("rise", rise, True), ("fall", fall, False)):
        edge = wave.crossing(t, pad, PAD_HIGH / 2, rising, after=start)
        figures[f"delay_{label}_ns"] = (wave.crossing(t, zn, vdd / 2, not rising, after=edge) - edge) * 1e9

    high, high_settled = wave.settled_value(t, zn, rise)
    low, low_settled = wave.settled_value(t, zn, fall)
    figures["zn_high_frac"] = high / vdd
    figures["zn_low_frac"] = abs(low) / vdd
    figures["settled"] = high_settled and low_settled
    figures["no2_vds_peak_v"] = float(np.max(pad - mid))
    figures["no2_vds_end_v"] = wave.value_at(t, pad - mid, fall)
    figures["pad_over_nw_peak_v"] = float(np.max(pad - signal(waves, "v(x1.nw)")))
    figures["pad_over_pg_peak_v"] = float(np.max(pad - signal(waves, "v(x1.pg)")))
    return figures


def sweep(folder, name):
    waves = wave.read_raw(folder / name)
    pad = signal(waves, "v(pad)")
    if np.any(np.abs(np.diff(pad)) < 1e-6):
        raise MeasureError(f"{name} is not a sweep of PAD")
    # current into PAD is the source's branch current with its sign turned
    return waves, pad, -signal(waves, "i(vpad)")


def rx_dc_figures(folder, run, vdd):
    up, pad_up, current_up = sweep(folder, "rx_dc_up.raw")
    down, pad_down, current_down = sweep(folder, "rx_dc_down.raw")
    if abs(pad_up[-1] - PAD_HIGH) > 1e-6 or abs(pad_down[0] - PAD_HIGH) > 1e-6:
        raise MeasureError("the sweeps do not reach the 2.5 V pad")

    figures = {}
    figures["nw_lag_mv"] = abs(pad_up[-1] - signal(up, "v(x1.nw)")[-1]) * 1e3
    figures["pg_lag_mv"] = abs(pad_up[-1] - signal(up, "v(x1.pg)")[-1]) * 1e3
    figures["pad_leak_na"] = abs(current_up[-1]) * 1e9

    peaks = np.abs(np.concatenate((current_up, current_down)))
    levels = np.concatenate((pad_up, pad_down))
    figures["peak_leak_ua"] = float(peaks.max()) * 1e6
    figures["peak_leak_at_v"] = float(levels[peaks.argmax()])
    figures["peak_leak_up_ua"] = float(np.abs(current_up).max()) * 1e6

    figures["vth_frac"] = wave.crossing(pad_up, signal(up, "v(zn)"), vdd / 2, rising=False) / vdd
    figures["vth_down_frac"] = wave.crossing(pad_down, signal(down, "v(zn)"), vdd / 2, rising=True) / vdd
    return figures


def rx_step_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "rx_step.raw")
    t = signal(waves, "time")
    pad = signal(waves, "v(pad)")
    no5 = signal(waves, "v(x1.g3)") - signal(waves, "v(x1.g3s)")
    no2 = pad - signal(waves, "v(x1.mid)")
    nodes = [pad] + [signal(waves, f"v(x1.{net})") for net in ("g3", "g3s", "mid", "rx", "nw", "pg")]
    settle = wave.settle_time(t, nodes, 11e-9)
    after = t >= settle

    figures = {"settle_ns": settle * 1e9}
    for label, vds in (("no5", no5), ("no2", no2)):
        figures[f"{label}_vds_peak_v"] = float(np.abs(vds).max())
        figures[f"{label}_vds_30ns_v"] = wave.value_at(t, vds, 30e-9)
        figures[f"{label}_vds_settled_v"] = float(np.abs(vds[after]).max())
    return figures


# ==================================================================
# Review cases
# ==================================================================

def case1_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "case1.raw")
    t = signal(waves, "time")
    pad = signal(waves, "v(pad)")
    zn = signal(waves, "v(zn)")
    outward = signal(waves, "i(vsrc)")

    figures = {}
    figures["peak_out_ua"] = float(outward.max()) * 1e6
    figures["pad_end_v"], pad_settled = wave.settled_value(t, pad, t[-1])
    figures["zn_end_v"], zn_settled = wave.settled_value(t, zn, t[-1])
    figures["out_end_ua"] = float(outward[-1]) * 1e6
    figures["settled"] = pad_settled and zn_settled
    try:
        figures["zn_high_after_ns"] = (wave.crossing(t, zn, vdd / 2, True, after=10e-9) - 10e-9) * 1e9
    except MeasureError:
        figures["zn_high_after_ns"] = None
    return figures


def case1_dc_figures(folder, run, vdd):
    up, pad_up, current_up = sweep(folder, "case1_dc_up.raw")
    down, pad_down, current_down = sweep(folder, "case1_dc_down.raw")
    figures = {}
    for label, pad, current, waves, rising in (
        ("up", pad_up, current_up, up, False),
        ("down", pad_down, current_down, down, True),
    ):
        outward = -current
        figures[f"peak_out_{label}_ua"] = float(outward.max()) * 1e6
        figures[f"peak_out_{label}_at_v"] = float(pad[outward.argmax()])
        figures[f"vth_{label}_v"] = wave.crossing(pad, signal(waves, "v(zn)"), vdd / 2, rising)
    return figures


def case3_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "case3.raw")
    t = signal(waves, "time")
    pad = signal(waves, "v(pad)")
    pg = signal(waves, "v(x1.pg)")
    nw = signal(waves, "v(x1.nw)")
    into_supply = signal(waves, "i(vvdd)")
    into_pad = -signal(waves, "i(vsrc)")
    enable, drive = 20e-9, 30e-9
    full = drive + 1e-9

    figures = {}
    figures["pg_before_drive_v"] = wave.value_at(t, pg, drive)
    figures["pad_before_drive_v"] = wave.value_at(t, pad, drive)
    try:
        figures["pg_at_vdd_after_en_ns"] = (wave.crossing(t, pg, vdd - 0.01, True, after=enable) - enable) * 1e9
    except MeasureError:
        figures["pg_at_vdd_after_en_ns"] = None
    inside = t >= drive
    figures["peak_into_vdd_ma"] = float(into_supply[inside].max()) * 1e3
    figures["charge_into_vdd_pc"] = wave.charge(t, np.maximum(into_supply, 0), drive, t[-1]) * 1e12
    figures["peak_into_pad_ma"] = float(into_pad[inside].max()) * 1e3
    for label, level in (("2v4", 2.4), ("2v49", PAD_HIGH - 0.01)):
        try:
            reach = wave.crossing(t, pad, level, True, after=drive)
            figures[f"pad_{label}_after_ns"] = (reach - full) * 1e9
        except MeasureError:
            figures[f"pad_{label}_after_ns"] = None
    for label, start in (("enable", enable), ("drive", drive)):
        after = t >= start
        figures[f"po1_gd_from_{label}_v"] = float(np.abs(pg - pad)[after].max())
        figures[f"po1_gs_from_{label}_v"] = float(np.abs(pg - vdd)[after].max())
        figures[f"po1_gb_from_{label}_v"] = float(np.abs(pg - nw)[after].max())
    figures["pad_end_v"] = float(pad[-1])
    figures["pg_end_v"] = float(pg[-1])
    return figures


def tx_hold_figures(folder, run, vdd):
    """NW's distance from VDD on the falling edge that follows a settled high, and G6 before it."""
    waves = wave.read_raw(folder / "tx_hold.raw")
    t = signal(waves, "time")
    stimulus = signal(waves, "v(i)")
    pad = signal(waves, "v(pad)")
    nw = signal(waves, "v(x1.nw)")
    g6 = signal(waves, "v(x1.g6)")
    edge = wave.crossing(t, stimulus, vdd / 2, False)
    return {
        "g6_before_v": wave.value_at(t, g6, edge),
        "pad_before_v": wave.value_at(t, pad, edge),
        "nw_dev_mv": wave.window_peak(t, nw - vdd, t[0], t[-1]) * 1e3,
        "delay_fall_ns": (wave.crossing(t, pad, vdd / 2, False, after=edge) - edge) * 1e9,
    }


def entry_figures(folder, run, vdd):
    """MID's dip on entry to receive mode and the stress on No2 once 2.5 V arrives."""
    waves = wave.read_raw(folder / "entry.raw")
    t = signal(waves, "time")
    pad = signal(waves, "v(pad)")
    mid = signal(waves, "v(x1.mid)")
    no2 = pad - mid
    after = t >= ENTRY_ENABLE
    over = t[no2 > SETTLED_VDS]
    return {
        "mid_lowest_v": float(mid[after].min()),
        "no2_vds_peak_v": float(no2.max()),
        "no2_over_1v5_ns": float(over.max() - over.min()) * 1e9 if over.size else 0.0,
    }


def release_figures(folder, run, vdd):
    waves = wave.read_raw(folder / "release.raw")
    t = signal(waves, "time")
    enable = signal(waves, "v(en)")
    zn = signal(waves, "v(zn)")
    pg = signal(waves, "v(x1.pg)")

    edge = wave.crossing(t, enable, vdd / 2, True)
    rise = wave.crossing(t, zn, vdd / 2, True, after=edge)
    after = (t >= edge + 5e-9) & (t <= rise)
    figures = {
        "release_ns": (rise - edge) * 1e9,
        "pg_below_vdd_5ns_mv": (vdd - wave.value_at(t, pg, edge + 5e-9)) * 1e3,
        "pg_below_vdd_worst_mv": float((vdd - pg[after]).max()) * 1e3 if after.any() else None,
    }
    return figures


FIGURES = {
    "tx":       tx_figures,
    "rx":       rx_figures,
    "rx_dc":    rx_dc_figures,
    "case1":    case1_figures,
    "case1_dc": case1_dc_figures,
    "case3":    case3_figures,
    "rx_step":  rx_step_figures,
    "release":  release_figures,
    "tx_hold":  tx_hold_figures,
    "entry":    entry_figures,
}


# ==================================================================
# Spec figures per corner
# ==================================================================

def spec_figures(results, corner):
    """Worst figure of every rate and edge, by the names of the spec rows."""
    def runs(deck, rate=None):
        return [result["figures"] for name, result in sorted(results.items())
                if result["deck"] == deck and result["corner"] == corner and rate in (None, result["rate"])]

    figures = {}

    # Levels come from the 1 MHz runs only, and only where they settled,
    # because the 100 MHz half period is too short for ZN to settle at ss.
    tx = runs("tx")
    if tx:
        figures["tx.pad_delay_ns"] = wave.worst(f[k] for f in tx for k in ("delay_rise_ns", "delay_fall_ns"))
        figures["tx.pad_slew_ns"] = wave.worst(f[k] for f in tx for k in ("slew_rise_ns", "slew_fall_ns"))
        figures["tx.nw_dev_mv"] = wave.worst(f["nw_dev_mv"] for f in tx + runs("tx_hold"))
        for slow in runs("tx", "1M"):
            for key in ("pg_low_mv", "pad_high_frac", "pad_low_frac"):
                figures[f"tx.{key}"] = slow[key] if slow["settled"] else None

    rx = runs("rx")
    if rx:
        figures["rx.zn_delay_ns"] = wave.worst(f[k] for f in rx for k in ("delay_rise_ns", "delay_fall_ns"))
        for slow in runs("rx", "1M"):
            for key in ("zn_high_frac", "zn_low_frac"):
                figures[f"rx.{key}"] = slow[key] if slow["settled"] else None

    for swept in runs("rx_dc"):
        for key in ("nw_lag_mv", "pg_lag_mv", "pad_leak_na", "peak_leak_ua", "vth_frac"):
            figures[f"rx_dc.{key}"] = swept[key]
    return figures


def compare(specs, spec_by_corner, decks_run):
    """Spec rows against the figures, one line per row and corner.

    A row is listed where its bench ran at that corner. A figure that the
    bench should have given but did not is listed as not run, a miss.
    """
    lines = []
    for row in specs:
        deck = row["figure"].split(".")[0]
        if row["figure"] not in SIZED:
            continue
        for corner, figures in sorted(spec_by_corner.items()):
            if "corners" in row and corner not in row["corners"]:
                continue
            if (deck, corner) not in decks_run:
                continue
            value = figures.get(row["figure"])
            lines.append((row["name"], corner, row["figure"], value, row.get("min"), row.get("max"), verdict(row, value)))
    return lines


SIZED = {
    "tx.pad_delay_ns", "tx.pad_slew_ns", "tx.pg_low_mv", "tx.nw_dev_mv", "tx.pad_high_frac", "tx.pad_low_frac",
    "rx.zn_delay_ns", "rx.zn_high_frac", "rx.zn_low_frac",
    "rx_dc.nw_lag_mv", "rx_dc.pg_lag_mv", "rx_dc.pad_leak_na", "rx_dc.peak_leak_ua", "rx_dc.vth_frac",
}


# ==================================================================
# Command
# ==================================================================

def plan(corners, benches, cases):
    runs = []
    for deck in benches:
        for corner in ("tt", "ss", "ff") if deck == "rx_dc" else ("tt", "ss"):
            if corner not in corners:
                continue
            if deck in ("tx", "rx"):
                runs += [Run(deck, corner, rate) for rate in RATES]
            else:
                runs.append(Run(deck, corner))
    if cases:
        for corner in ("tt", "ss"):
            runs += [Run("case1", corner), Run("case1_dc", corner), Run("case3", corner), Run("rx_step", corner),
                     Run("release", corner), Run("tx_hold", corner), Run("entry", corner)]
        # NW's hold is also given at ff, where the oxide bench runs the same edge
        runs.append(Run("tx_hold", "ff"))
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(description="schematic sizing runs of tp_pad_tol25")
    parser.add_argument("--cdl", type=Path, default=ROOT / "cells" / f"{CELL}.cdl")
    parser.add_argument("--extracted", type=Path, help="an extracted netlist, run in place of the schematic")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "sizing")
    parser.add_argument("--bench", nargs="*", default=["tx", "rx", "rx_dc"], choices=["tx", "rx", "rx_dc"])
    parser.add_argument("--cases", action="store_true", help="also run the review cases")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)

    corners, specs = load_limits()
    source = args.extracted or args.cdl
    if not source.is_file():
        parser.error(f"no netlist {source}")
    netlist = spice_netlist(source.read_text(), extracted=args.extracted is not None)
    runs = plan(corners, args.bench, args.cases)
    args.out.mkdir(parents=True, exist_ok=True)

    def one(run):
        corner = corners[run.corner]
        folder, seconds = simulate(run, corner, netlist, args.out)
        figures = FIGURES[run.deck](folder, run, corner["vdd"])
        return run, seconds, figures

    results = {}
    failures = []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(one, run) for run in runs]
        for run, future in zip(runs, futures):
            try:
                run, seconds, figures = future.result()
            except MeasureError as error:
                failures.append(f"{run.name}: {error}")
                continue
            results[run.name] = {
                "deck": run.deck, "corner": run.corner, "rate": run.rate,
                "seconds": round(seconds, 1), "figures": figures,
            }

    report = {"netlist": str(source), "runs": results, "spec": {}, "failures": failures}
    for corner in sorted({result["corner"] for result in results.values()}):
        report["spec"][corner] = spec_figures(results, corner)
    (args.out / "figures.json").write_text(json.dumps(report, indent=2) + "\n")

    # run table
    print(f"{'run':34s} {'seconds':>8s}")
    for name, result in results.items():
        print(f"{name:34s} {result['seconds']:8.1f}")
        for key, value in result["figures"].items():
            # a case figure of None is an event that never happened in the run
            shown = f"{value:.4g}" if isinstance(value, float) else "never" if value is None else str(value)
            print(f"    {key:28s} {shown}")

    # spec table
    decks_run = {(result["deck"], result["corner"]) for result in results.values()}
    lines = compare(specs, report["spec"], decks_run)
    print()
    print(f"{'row':16s} {'corner':6s} {'figure':22s} {'value':>10s} {'min':>8s} {'max':>8s}  result")
    for name, corner, figure, value, low, high, result in lines:
        shown = "-" if value is None else f"{value:.4g}"
        low = "" if low is None else f"{low:g}"
        high = "" if high is None else f"{high:g}"
        print(f"{name:16s} {corner:6s} {figure:22s} {shown:>10s} {low:>8s} {high:>8s}  {result}")

    for failure in failures:
        print(f"FAILED {failure}")
    misses = sum(line[-1] != "pass" for line in lines)
    print(f"{len(lines) - misses} of {len(lines)} rows pass, {len(failures)} runs failed")
    return 1 if failures or misses else 0


if __name__ == "__main__":
    sys.exit(main())
