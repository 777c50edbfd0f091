# ------------------------------------------------------------------
# plan.py    tasks and figures of one cell at one corner
# ------------------------------------------------------------------

from pathlib import Path

import numpy as np

from tpad.char.arcs import arcs
from tpad.char.combinational import (arc_runs, capacitance_runs, leakage_runs, measure_arc, measure_capacitance,
                                     measure_disable, measure_leakage)
from tpad.char.decks import shared_runs
from tpad.char.flop import (clear_runs, clock_runs, flop_inputs, flop_leakage_runs, input_runs, measure_edges,
                            measure_flop_leakage, measure_input)
from tpad.char.pool import Plan, Shared, measured, simulated
from tpad.char.search import (chain_task, constraint_tables, probe_name, probe_run, reference_delay,
                              search_chains, write_searches)
from tpad.wave import MeasureError


def worst_table(runs, figures, kind, key):
    """Grid of the largest figure over the side states at every point."""
    shape = (max(run.meta["slew"] for run in runs) + 1, max(run.meta["load"] for run in runs) + 1)
    table = np.full(shape, np.nan)
    for run, result in zip(runs, figures):
        if kind not in result:
            continue
        value = result[kind][key]
        index = (run.meta["slew"], run.meta["load"])
        table[index] = value if np.isnan(table[index]) else max(table[index], value)
    if np.isnan(table).any():
        raise MeasureError(f"{runs[0].meta['arc']}: {kind} {key} missing at some grid point")
    return table


def plan(library, cell, corner, folder, netlist):
    """Tasks and the assembly of all figures of one cell at one corner; None for a filler."""
    if cell.filler:
        return None
    if cell.flop:
        return plan_flop(library, cell, corner, folder, netlist)
    cell_arcs = arcs(cell)
    timing_runs = [run for arc in cell_arcs for run in arc_runs(library, cell, corner, arc)]
    cap_runs = capacitance_runs(library, cell, corner)
    leak_runs = leakage_runs(cell, corner)
    everything = timing_runs + cap_runs + leak_runs
    unique, serves = shared_runs(everything, netlist)
    tasks = simulated(unique, folder, netlist)

    def finish(results):
        waves = dict(pair for batch in results for pair in batch)
        by_name = {run.name: waves[unique[index].name] for run, index in zip(everything, serves)}
        return figures_of(library, cell, cell_arcs, timing_runs, cap_runs, leak_runs, by_name)

    return Plan(tasks, finish)


def figures_of(library, cell, cell_arcs, timing_runs, cap_runs, leak_runs, by_name):
    timing = []
    for arc in cell_arcs:
        runs = [run for run in timing_runs if run.meta["arc"] == arc]
        disable = arc.kind == "three_state_disable"
        measure = measure_disable if disable else measure_arc
        figures = []
        for run in runs:
            try:
                figures.append(measure(library, run, by_name[run.name]))
            except MeasureError as error:
                raise MeasureError(f"{cell.name} {run.name}: {error}") from None
        keys = ("delay", "slew") if disable else ("delay", "slew", "energy")
        tables = {}
        for kind in ("rise", "fall"):
            if any(kind in result for result in figures):
                tables[kind] = {key: worst_table(runs, figures, kind, key) for key in keys}
        timing.append((arc, tables))

    capacitance = {}
    for run in cap_runs:
        result = measure_capacitance(run, by_name[run.name])
        pin = run.meta["pin"]
        old = capacitance.get(pin, {"rise": 0.0, "fall": 0.0})
        capacitance[pin] = {key: max(old[key], result[key]) for key in ("rise", "fall")}
    missing = [pin.name for pin in cell.pins.values() if pin.direction != "output" and pin.name not in capacitance]
    if missing:
        raise MeasureError(f"{cell.name}: no state frees {missing} to be driven")

    leakage = [(run.meta["state"], measure_leakage(run, by_name[run.name])) for run in leak_runs]
    return timing, capacitance, leakage


# ==================================================================
# Flip-flops
# ==================================================================

def plan_flop(library, cell, corner, folder, netlist):
    """Tasks and the assembly of all figures of a flip-flop at one corner.

    The searches' reference delays are run by the first chain that needs
    each, so the chains can share a pool with every other task.
    """
    folder = Path(folder)

    def reference(probe):
        run = probe_run(library, cell, corner, probe, cell.settle, f"reference_{probe_name(probe)}")
        return measured(library, [run], reference_delay, folder, netlist)[0]()[0][1]

    references = Shared(reference)
    grid = {"clock": clock_runs(library, cell, corner), "clear": clear_runs(library, cell, corner),
            "input": input_runs(library, cell, corner), "leakage": flop_leakage_runs(library, cell, corner)}
    measures = {"clock": measure_edges, "clear": measure_edges, "input": measure_input,
                "leakage": measure_flop_leakage}
    chains = search_chains(cell)
    tasks = [lambda chain=chain: chain_task(library, cell, corner, chain, references, folder, netlist)
             for chain in chains]
    for part in grid:
        tasks += measured(library, grid[part], measures[part], folder, netlist)

    def finish(results):
        return flop_figures(cell, grid, chains, results, folder)

    return Plan(tasks, finish, len(chains))


def flop_figures(cell, grid, chains, results, folder):
    found = dict(pair for chain in results[:len(chains)] for pair in chain)
    measures = dict(pair for batch in results[len(chains):] for pair in batch)
    write_searches(folder / "searches.txt", found)
    figures = {part: [measures[run.name] for run in runs] for part, runs in grid.items()}

    timing = {}
    for arc in ("clock", "clear"):
        runs = grid[arc]
        tables = {}
        for kind in ("rise", "fall"):
            if any(kind in result for result in figures[arc]):
                tables[kind] = {key: worst_table(runs, figures[arc], kind, key) for key in ("delay", "slew", "energy")}
        timing[arc] = tables

    capacitance, energy = {}, {}
    for run, result in zip(grid["input"], figures["input"]):
        pin = run.meta["pin"]
        if run.meta["slew"] == 0:
            old = capacitance.get(pin, {"rise": 0.0, "fall": 0.0})
            capacitance[pin] = {kind: max(old[kind], result[kind]["capacitance"]) for kind in ("rise", "fall")}
    for name in flop_inputs(cell):
        runs = [(run, result) for run, result in zip(grid["input"], figures["input"]) if run.meta["pin"] == name]
        energy[name] = {kind: worst_table([run for run, _ in runs], [{kind: result[kind]} for _, result in runs],
                                          kind, "energy")
                        for kind in ("rise", "fall")}

    leakage = [(run.meta["levels"], run.meta["stored"], value)
               for run, value in zip(grid["leakage"], figures["leakage"])]
    constraints = constraint_tables(cell, found)
    return dict(timing=timing, capacitance=capacitance, energy=energy, leakage=leakage, constraints=constraints,
                searches=found)
