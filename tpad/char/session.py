# ------------------------------------------------------------------
# session.py    one ngspice process for many runs of a circuit
# ------------------------------------------------------------------

import os
import queue
import shutil
import subprocess
import threading
import time
from pathlib import Path

from tpad import spice, wave
from tpad.char.corners import header_text
from tpad.char.decks import RUN_COUNT, TIMEOUT, analysis_commands, circuit_lines, deck_text, pwl_values, sets_stops
from tpad.wave import MeasureError


def structure(run, netlist):
    """What a run's circuit holds apart from the values that alter can set."""
    return (run.cell.name, run.corner, str(Path(netlist).resolve()), tuple(run.stimuli), tuple(sorted(run.loads)),
            tuple(sorted(run.initial.items())), "hold" in run.meta, run.analysis, run.meta.get("method"))


def alter_lines(run):
    """Commands that give the session's circuit the sources and loads of run."""
    lines = [f"alter @vpin_{pin.lower()}[pwl] = [ {pwl_values(stimulus)} ]" for pin, stimulus in run.stimuli.items()]
    lines += [f"alter cload_{pin.lower()} = {load:.6g}" for pin, load in sorted(run.loads.items())]
    if "hold" in run.meta:
        lines.append(f"alter vhold = {run.meta['hold'][1]:.6g}")
    return lines


def saved(run):
    """Nodes and sources whose waveforms a run keeps, as a deck of its own saves them."""
    sources = ["vsupply"] + [f"vpin_{pin.lower()}" for pin in run.stimuli] + (["vhold"] if "hold" in run.meta else [])
    return [pin.lower() for pin in run.cell.pins], sources


def kept(run):
    nodes, sources = saved(run)
    return [f"v({node})" for node in nodes] + [f"i({source})" for source in sources]


class Session:
    """An interactive ngspice that loads a circuit once and runs it again after each alter.

    Parsing the kit's models and setting up the extracted devices takes
    half of a row cell's run, so the runs of one circuit share a process.
    Each run is also written out as a deck of its own, which reproduces it.
    A run whose circuit differs in more than values starts a new process.
    """

    def __init__(self, folder, netlist, timeout=TIMEOUT):
        self.folder = Path(folder)
        self.netlist = Path(netlist).resolve()
        self.timeout = timeout
        self.process = None
        self.key = None
        self.count = 0

    def __enter__(self):
        return self

    def __exit__(self, *error):
        self.close()

    def start(self, run):
        """A new process on run's circuit, in the folder that run() has laid for it."""
        self.close()
        folder = self.folder / run.name
        lines = circuit_lines(run, "header.spice", self.netlist, every_pwl=True)
        (folder / "session.cir").write_text("\n".join(lines + [".end", ""]))
        shutil.copy(spice.kit_spiceinit(), folder / ".spiceinit")

        env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        self.log = open(folder / "session.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", "session.cir"], cwd=folder, env=env, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        self.reader = threading.Thread(target=self.read, daemon=True)
        self.reader.start()
        self.key = structure(run, self.netlist)
        self.first = run.name
        self.started = time.monotonic()
        # Interactive ngspice reads v(I) as a function of a vector and saves
        # nothing for it, so nodes and branches are saved by their names.
        nodes, sources = saved(run)
        self.save = "save " + " ".join(nodes + [f"{source}#branch" for source in sources])
        self.send(["set num_threads=1", "set filetype=binary", "set noaskquit"])

    def read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def send(self, commands, stops=False):
        self.count += 1
        marker = f"@@done {self.count}"
        try:
            self.process.stdin.write("\n".join(commands + [f"echo {marker}", ""]))
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise MeasureError("ngspice left the session") from None
        deadline = time.monotonic() + self.timeout
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.0))
            except queue.Empty:
                self.close()
                raise MeasureError(f"ngspice ran past {self.timeout} s") from None
            if line is None:
                found = spice.trouble("".join(output))
                raise MeasureError(f"ngspice stopped ({found[0].strip() if found else 'no error printed'})")
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        found = spice.trouble("".join(output), stops)
        if found:
            raise MeasureError(f"ngspice failed ({found[0].strip()})")
        return "".join(output)

    def run(self, run):
        """Waveforms of run, from this session's process or a new one."""
        next(RUN_COUNT)
        folder = self.folder / run.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "header.spice").write_text(header_text(run.corner))
        (folder / f"{run.name}.cir").write_text(deck_text(run, "header.spice", self.netlist))
        raw = folder / f"{run.name}.raw"
        raw.unlink(missing_ok=True)
        if self.process is None or structure(run, self.netlist) != self.key:
            self.start(run)
        try:
            self.send(alter_lines(run) + analysis_commands(run, self.save) + [f"write {raw.resolve()}", "destroy all"],
                      stops=sets_stops(run))
        except MeasureError as error:
            raise MeasureError(f"{run.name}: {error}") from None
        waves = wave.read_raw(raw)
        scale = next(iter(waves))
        names = [scale] + kept(run)
        missing = [name for name in names if name not in waves]
        if missing:
            raise MeasureError(f"{run.name}: the raw file lacks {missing}")
        return {name: waves[name] for name in names}

    def close(self):
        if self.process is None:
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.stdin.close()
        except (BrokenPipeError, OSError, ValueError):
            pass
        self.account(self.process)
        self.reader.join(timeout=10)
        self.log.close()
        self.process = None
        self.key = None

    def account(self, process, grace=10.0):
        """Reap the process and write its processor time beside its deck, for the profile."""
        deadline = time.monotonic() + grace
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                pid, status, usage = os.wait4(process.pid, 0)
                break
            time.sleep(0.01)
        process.returncode = os.waitstatus_to_exitcode(status)
        elapsed = time.monotonic() - self.started
        (self.folder / self.first / "ngspice.time").write_text(
            f"{usage.ru_utime:.2f} {usage.ru_stime:.2f} {elapsed:.2f}\n")
