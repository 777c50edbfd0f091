# ------------------------------------------------------------------
# pool.py    task pool of the characteriser
# ------------------------------------------------------------------

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from tpad.char.session import Session, structure
from tpad.wave import MeasureError

# Runs of one circuit share an ngspice session, at most this many, so
# that the pool keeps tasks enough to balance across its workers.
BATCH = 12


@dataclass
class Plan:
    tasks:   list       # callables, each a batch of ngspice runs or a chain of them
    finish:  object     # results of the tasks, in order, to the cell's figures
    leading: int = 0    # tasks at the head that are long chains, to be started first


def batches(runs, netlist, size=BATCH):
    """Runs grouped by circuit in their order, each group cut into pieces of at most size."""
    groups = {}
    for run in runs:
        groups.setdefault(structure(run, netlist), []).append(run)
    return [group[start:start + size] for group in groups.values() for start in range(0, len(group), size)]


def simulated(runs, folder, netlist, measure=None):
    """Tasks that each run a batch in one session and give (name, figures) of its runs.

    Without a measure the figures are the waveforms themselves.
    """
    def task(batch):
        found = []
        with Session(folder, netlist) as session:
            for run in batch:
                waves = session.run(run)
                try:
                    found.append((run.name, waves if measure is None else measure(run, waves)))
                except MeasureError as error:
                    raise MeasureError(f"{run.name}: {error}") from None
        return found
    return [lambda batch=batch: task(batch) for batch in batches(runs, netlist)]


def measured(library, runs, measure, folder, netlist):
    """Tasks that run and measure batches of runs, so that no waveform outlives its figures."""
    return simulated(runs, folder, netlist, lambda run, waves: measure(library, run, waves))


def run_tasks(tasks, workers):
    """Every task, up to workers at a time; the first failure cancels those not started."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(task) for task in tasks]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


class Shared:
    """Values computed once, by the first task that asks for each."""

    def __init__(self, compute):
        self.compute = compute
        self.values = {}
        self.locks = {}
        self.guard = threading.Lock()

    def __getitem__(self, key):
        with self.guard:
            lock = self.locks.setdefault(key, threading.Lock())
        with lock:
            if key not in self.values:
                self.values[key] = self.compute(key)
            return self.values[key]


def workers_available():
    return max(1, len(os.sched_getaffinity(0)))


def characterise(plans, workers):
    """Every cell's tasks in one pool, so that no core waits for the last runs of one cell."""
    active = {name: cell_plan for name, cell_plan in plans.items() if cell_plan}
    order = [(name, index) for name, cell_plan in active.items() for index in range(cell_plan.leading)]
    order += [(name, index) for name, cell_plan in active.items()
              for index in range(cell_plan.leading, len(cell_plan.tasks))]
    results = run_tasks([active[name].tasks[index] for name, index in order], workers)

    by_cell = {name: [None] * len(cell_plan.tasks) for name, cell_plan in active.items()}
    for (name, index), result in zip(order, results):
        by_cell[name][index] = result
    return {name: active[name].finish(by_cell[name]) if name in active else None for name in plans}
