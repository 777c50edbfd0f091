# ------------------------------------------------------------------
# oxide.py    terminal voltages of every device against the limits
# ------------------------------------------------------------------

import argparse
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tpad import wave
from tpad.wave import MeasureError

# kit device to its body type
KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}

# settled: every node moved by less than this over the window before
SETTLE_WINDOW    = 2e-9
SETTLE_TOLERANCE = 1e-3

# figure: the locked row that bounds it, and whether it is read settled
FIGURES = {
    "gate_v":                  ("oxide_gate",            False),
    "channel_settled_v":       ("channel_settled",       True),
    "channel_peak_v":          ("channel_peak",          False),
    "junction_forward_v":      ("junction_forward",      True),
    "junction_forward_peak_v": ("junction_forward_peak", False),
    "junction_reverse_v":      ("junction_reverse",      False),
}

# stress of each figure, from the terminal voltages of one device
PAIRS = {
    "gate_v":                  ("gd", "gs", "gb"),
    "channel_settled_v":       ("ds",),
    "channel_peak_v":          ("ds",),
    "junction_forward_v":      ("db forward", "sb forward"),
    "junction_forward_peak_v": ("db forward", "sb forward"),
    "junction_reverse_v":      ("db reverse", "sb reverse"),
}


# ==================================================================
# Devices of the extracted cell
# ==================================================================

@dataclass
class Device:
    names:  list
    kind:   str
    drain:  str
    gate:   str
    source: str
    body:   str
    label:  str = ""

    def nets(self):
        return (self.drain, self.gate, self.source, self.body)


def joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasureError("a continuation line comes first")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_cell(path, cell):
    """The ports and the MOS devices of one subcircuit, with parallel fingers merged.

    Capacitors are skipped. Any other element, or a subcircuit call to a
    device the limits do not cover, fails.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no netlist {path}")
    ports, devices, inside, found, closed = None, {}, False, False, False
    for line in joined_lines(path.read_text(errors="replace")):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            if inside:
                ports, found = [word.lower() for word in words[2:]], True
            continue
        if head == ".ends":
            if inside:
                closed = True
                break
            continue
        if not inside:
            continue
        if head.startswith("c"):
            if len(words) < 4:
                raise MeasureError(f"{path}: garbled capacitor line: {line}")
            continue
        if not head.startswith("x") or len(words) < 6:
            raise MeasureError(f"{path}: unread line in {cell}: {line}")
        kind = words[5]
        if "=" in kind:
            raise MeasureError(f"{path}: unread line in {cell}: {line}")
        if kind not in KINDS:
            raise MeasureError(f"{path}: device {words[0]} is a {kind}, which the oxide limits do not cover")
        drain, gate, source, body = (word.lower() for word in words[1:5])
        key = (kind, frozenset((drain, source)), gate, body)
        if key in devices:
            devices[key].names.append(words[0])
        else:
            devices[key] = Device([words[0]], kind, drain, gate, source, body)
    if not found:
        raise MeasureError(f"{path} has no subcircuit {cell}")
    if not closed:
        raise MeasureError(f"{path}: subcircuit {cell} has no .ends")
    if not devices:
        raise MeasureError(f"{path}: subcircuit {cell} has no MOS device")
    return ports, list(devices.values())


def name_devices(devices, schematic, cell):
    """Labels from the schematic where a device's nets match one there, else the extracted names.

    A matched device also takes the schematic's choice of drain and source.
    """
    known = {}
    if schematic:
        for line in joined_lines(Path(schematic).read_text()):
            words = line.split()
            if words[0][0] in "Mm" and len(words) >= 6 and words[5] in KINDS:
                drain, gate, source, body = (word.lower() for word in words[1:5])
                known[(words[5], frozenset((drain, source)), gate, body)] = (words[0], drain, source)
    for device in devices:
        key = (device.kind, frozenset((device.drain, device.source)), device.gate, device.body)
        fingers = f" ({len(device.names)} parts)" if len(device.names) > 1 else ""
        if key in known:
            name, device.drain, device.source = known[key]
        else:
            name = device.names[0]
        device.label = name + fingers


# ==================================================================
# Terminal voltages from a raw file
# ==================================================================

def vector_name(net, instance, ports, connections):
    """The raw file's name of a net inside the instance."""
    if net in ports:
        outer = connections[ports.index(net)]
        return None if outer in ("0", "gnd") else outer
    return f"{instance}.{net}"


def load_run(raw, devices, instance, ports, connections):
    """Scale, whether it is a DC sweep, and every device net's voltage."""
    waves = wave.read_raw(raw)
    scale_name = next(iter(waves))
    scale = waves[scale_name]
    voltages = {}
    for device in devices:
        for net in device.nets():
            if net in voltages:
                continue
            name = vector_name(net, instance, ports, connections)
            if name is None:
                voltages[net] = np.zeros_like(scale)
                continue
            for key in (f"v({name})", name):
                if key in waves:
                    voltages[net] = waves[key]
                    break
            else:
                raise MeasureError(f"{Path(raw).name} has no vector for net {net} ({name})")
    return scale, scale_name != "time", voltages


def settled_mask(time, traces, window=SETTLE_WINDOW, tolerance=SETTLE_TOLERANCE):
    """Points where every trace moved by less than tolerance over the window before."""
    stacked = np.vstack(list(traces))
    starts = np.searchsorted(time, time - window, side="left")
    mask = np.zeros(len(time), dtype=bool)
    for index in range(len(time)):
        if time[index] - window < time[0]:
            continue
        segment = stacked[:, starts[index]:index + 1]
        mask[index] = float((segment.max(axis=1) - segment.min(axis=1)).max()) < tolerance
    return mask


def device_stress(device, voltages):
    drain, gate, source, body = (voltages[net] for net in device.nets())
    sign = 1.0 if KINDS[device.kind] == "n" else -1.0
    return {
        "gd": np.abs(gate - drain),
        "gs": np.abs(gate - source),
        "gb": np.abs(gate - body),
        "ds": np.abs(drain - source),
        "db forward": sign * (body - drain),
        "sb forward": sign * (body - source),
        "db reverse": sign * (drain - body),
        "sb reverse": sign * (source - body),
    }


# ==================================================================
# Worst values
# ==================================================================

@dataclass
class Worst:
    value:  float = -np.inf
    device: str = ""
    pair:   str = ""
    time:   float = 0.0
    bench:  str = ""
    dc:     bool = False
    seen:   bool = field(default=False, repr=False)

    def offer(self, value, device, pair, time, bench, dc=False):
        if not self.seen or value > self.value:
            self.value, self.device, self.pair, self.time, self.bench, self.dc, self.seen = \
                value, device, pair, time, bench, dc, True


def scan(runs, devices):
    """The worst of every figure, and the worst of every device pair under each figure.

    runs is a list of (bench, scale, is_dc, voltages).
    """
    worst = {name: Worst() for name in FIGURES}
    pairs = {}
    for bench, scale, is_dc, voltages in runs:
        if is_dc:
            settled = np.ones(len(scale), dtype=bool)
        else:
            settled = settled_mask(scale, voltages.values())
        for device in devices:
            stress = device_stress(device, voltages)
            for name, (_, needs_settled) in FIGURES.items():
                points = settled if needs_settled else np.ones(len(scale), dtype=bool)
                if not points.any():
                    continue
                for pair in PAIRS[name]:
                    values = np.where(points, stress[pair], -np.inf)
                    index = int(np.argmax(values))
                    value = float(values[index])
                    at = float(scale[index])
                    worst[name].offer(value, device.label, pair, at, bench, is_dc)
                    pairs.setdefault((name, device.label, pair), Worst()).offer(value, device.label, pair, at,
                                                                                 bench, is_dc)
    for name, found in worst.items():
        if not found.seen:
            raise MeasureError(f"no settled point in any run, so {name} has no value")
    return worst, pairs


def figures(worst):
    """Printed figures; a forward bias that never occurs prints as 0."""
    values = {}
    for name, found in worst.items():
        values[name] = max(found.value, 0.0) if "junction" in name else found.value
    return values


def read_limits(path):
    """Each figure's maximum from the locked rows that bound it."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no limits file {path}")
    rows = {row["name"]: row for row in tomllib.loads(path.read_text()).get("spec", [])}
    limits = {}
    for name, (row, _) in FIGURES.items():
        if row not in rows or "max" not in rows[row]:
            raise MeasureError(f"{path} has no maximum for row {row}")
        limits[name] = float(rows[row]["max"])
    return limits


def table(pairs, limits, count):
    """The device pairs nearest their limits, as text lines."""
    ranked = sorted(pairs.items(), key=lambda item: item[1].value / limits[item[0][0]], reverse=True)
    lines = [f"{'device':<28} {'pair':<12} {'figure':<24} {'value':>8} {'limit':>7} {'when':>10}  bench"]
    for (name, _, _), found in ranked[:count]:
        at = f"at {found.time:.2f} V" if found.dc else f"{found.time * 1e9:.2f} ns"
        lines.append(f"{found.device:<28} {found.pair:<12} {name:<24} {found.value:8.4f} {limits[name]:7.3g} "
                     f"{at:>10}  {found.bench}")
    return lines


# ==================================================================
# Command
# ==================================================================

def check(netlist, cell, raws, instance="x1", connections=None, schematic=None):
    ports, devices = read_cell(netlist, cell)
    name_devices(devices, schematic, cell)
    if connections is None:
        connections = ports
    connections = [net.lower() for net in connections]
    if len(connections) != len(ports):
        raise MeasureError(f"{cell} has {len(ports)} ports, and {len(connections)} connections were given")
    runs = []
    for raw in raws:
        scale, is_dc, voltages = load_run(raw, devices, instance.lower(), ports, connections)
        runs.append((Path(raw).stem, scale, is_dc, voltages))
    if not runs:
        raise MeasureError("no raw file given")
    return scan(runs, devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Largest terminal voltages of every MOS device of a cell.")
    parser.add_argument("--netlist", required=True, help="extracted netlist holding the cell")
    parser.add_argument("--cell", default="tp_pad_tol25")
    parser.add_argument("--instance", default="x1", help="the cell's instance name in the benches")
    parser.add_argument("--connections", help="top-level nets on the instance's ports, comma-separated")
    parser.add_argument("--schematic", help="CDL whose device names label the table")
    parser.add_argument("--limits", default="signoff/tp.limits.toml")
    parser.add_argument("--table", type=int, default=0, help="also list this many worst device pairs")
    parser.add_argument("raws", nargs="+", help="raw files of the bench, each named by its stem")
    args = parser.parse_args(argv)

    try:
        connections = args.connections.split(",") if args.connections else None
        worst, pairs = check(args.netlist, args.cell, args.raws, args.instance, connections, args.schematic)
        lines = table(pairs, read_limits(args.limits), args.table) if args.table else []
    except MeasureError as error:
        print(f"oxide: {error}", file=sys.stderr)
        return 1
    for name, value in figures(worst).items():
        print(f"{name} = {value:.5g}")
    for line in lines:
        print(line, file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
