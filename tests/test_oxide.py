# ------------------------------------------------------------------
# test_oxide.py    terminal voltages against the oxide limits
# ------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import command
from rawfile import write_raw
from tpad import oxide, spice
from tpad.wave import MeasureError

PAIR    = CASES / "oxide_pair.spice"
NAMES   = CASES / "oxide_pair.cdl"
LIMITS  = ROOT / "signoff" / "tp.limits.toml"
NETS    = ("a", "b", "g", "vdd", "vss", "x1.well")


# ==================================================================
# Netlist
# ==================================================================

def test_cell_ports_and_merged_fingers():
    ports, devices = oxide.read_cell(PAIR, "pair")
    assert ports == ["a", "b", "g", "vdd", "vss"]
    assert sorted(len(device.names) for device in devices) == [1, 2]
    nmos = next(device for device in devices if device.kind == "sg13_lv_nmos")
    assert {nmos.drain, nmos.source} == {"a", "vss"} and nmos.gate == "g" and nmos.body == "vss"


def test_schematic_names_label_the_devices():
    _, devices = oxide.read_cell(PAIR, "pair")
    oxide.name_devices(devices, NAMES, "pair")
    assert sorted(device.label for device in devices) == ["MN1 (2 parts)", "MP1"]


def test_schematic_sets_drain_and_source(tmp_path):
    path = tmp_path / "turned.spice"
    path.write_text(PAIR.read_text().replace("X0 A G VSS VSS", "X0 VSS G A VSS"))
    _, devices = oxide.read_cell(path, "pair")
    nmos = next(device for device in devices if device.kind == "sg13_lv_nmos")
    assert nmos.drain == "vss"
    oxide.name_devices(devices, NAMES, "pair")
    assert (nmos.drain, nmos.source) == ("a", "vss")


def test_device_the_limits_do_not_cover_fails():
    with pytest.raises(MeasureError, match="sg13_hv_nmos"):
        oxide.read_cell(PAIR, "other")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        oxide.read_cell(tmp_path / "none.spice", "pair")


def test_missing_cell_fails():
    with pytest.raises(MeasureError):
        oxide.read_cell(PAIR, "absent")


def test_garbled_device_line_fails(tmp_path):
    path = tmp_path / "cut.spice"
    path.write_text(PAIR.read_text().replace("X1 VSS G A VSS sg13_lv_nmos", "X1 VSS G A"))
    with pytest.raises(MeasureError, match="unread line"):
        oxide.read_cell(path, "pair")


def test_cell_without_ends_fails(tmp_path):
    path = tmp_path / "open.spice"
    text = PAIR.read_text()
    path.write_text(text[:text.index(".ends")])
    with pytest.raises(MeasureError, match="no .ends"):
        oxide.read_cell(path, "pair")


# ==================================================================
# Stress from waveforms
# ==================================================================

TIME = np.arange(0.0, 40e-9, 0.05e-9)


def levels(**changes):
    """Quiet nets: A at 0 V, B, G, VDD and the well at 1.2 V."""
    values = {"a": 0.0, "b": 1.2, "g": 1.2, "vdd": 1.2, "vss": 0.0, "x1.well": 1.2}
    traces = {net: np.full_like(TIME, value) for net, value in values.items()}
    for net, trace in changes.items():
        traces[net.replace("_", ".")] = trace
    return traces


def raw(tmp_path, name, traces, dc=False):
    path = tmp_path / f"{name}.raw"
    scale = "v-sweep" if dc else "time"
    names = [scale] + [f"v({net})" for net in NETS]
    write_raw(path, names, np.column_stack([TIME] + [traces[net] for net in NETS]))
    return path


def run(tmp_path, *runs):
    paths = [raw(tmp_path, name, traces, dc) for name, traces, dc in runs]
    worst, pairs = oxide.check(PAIR, "pair", paths, schematic=NAMES)
    return oxide.figures(worst), worst, pairs


def step(level, start, stop=None):
    trace = np.where(TIME >= start, level, 0.0)
    if stop is not None:
        trace = np.where(TIME >= stop, 0.0, trace)
    return trace


@pytest.mark.parametrize("gate", [1.64, 1.66])
def test_gate_voltage_just_inside_and_just_past_the_limit(tmp_path, gate):
    # G high and A low puts the gate voltage on MN1 from gate to drain
    found, worst, _ = run(tmp_path, ("bench", levels(g=np.full_like(TIME, gate)), False))
    assert found["gate_v"] == pytest.approx(gate)
    assert worst["gate_v"].device == "MN1 (2 parts)"


@pytest.mark.parametrize("order", [0, 1])
def test_worse_device_is_picked_in_either_order(tmp_path, order):
    # MN1 sees A - VSS and MP1 VDD - B across its channel
    a, b = (1.4, 0.2) if order == 0 else (1.0, -0.2)
    found, worst, _ = run(tmp_path, ("bench", levels(a=np.full_like(TIME, a), b=np.full_like(TIME, b)), False))
    assert found["channel_settled_v"] == pytest.approx(1.4)
    assert worst["channel_settled_v"].device == ("MN1 (2 parts)" if order == 0 else "MP1")


@pytest.mark.parametrize("order", [0, 1])
def test_worse_bench_is_picked_in_either_order(tmp_path, order):
    benches = [("low", levels(a=np.full_like(TIME, 1.3)), False), ("high", levels(a=np.full_like(TIME, 1.45)), False)]
    if order:
        benches.reverse()
    found, worst, _ = run(tmp_path, *benches)
    assert found["channel_settled_v"] == pytest.approx(1.45)
    assert worst["channel_settled_v"].bench == "high"


def test_transient_worst_is_a_peak_and_not_settled(tmp_path):
    # A settles at 1.2 V with a 1.7 V spike of 0.5 ns at 20 ns
    a = np.full_like(TIME, 1.2) + step(0.5, 20e-9, 20.5e-9)
    found, worst, _ = run(tmp_path, ("bench", levels(a=a), False))
    assert found["channel_peak_v"] == pytest.approx(1.7)
    assert worst["channel_peak_v"].time == pytest.approx(20e-9)
    assert found["channel_settled_v"] == pytest.approx(1.2)


def test_settled_worst_needs_two_quiet_nanoseconds(tmp_path):
    # A steps to 1.45 V at 30 ns, which is settled from 32 ns
    a = step(1.45, 30e-9)
    found, worst, _ = run(tmp_path, ("bench", levels(a=a), False))
    assert found["channel_settled_v"] == pytest.approx(1.45)
    assert worst["channel_settled_v"].time >= 32e-9


def test_slow_drift_never_settles_and_fails(tmp_path):
    # 0.6 mV per ns moves 1.2 mV in any 2 ns window, so no settled figure exists
    with pytest.raises(MeasureError, match="settled"):
        run(tmp_path, ("bench", levels(a=0.6e6 * TIME), False))


def test_slow_drift_in_one_run_leaves_the_other_settled(tmp_path):
    found, worst, _ = run(tmp_path, ("drift", levels(a=0.6e6 * TIME), False),
                          ("quiet", levels(a=np.full_like(TIME, 1.1)), False))
    assert found["channel_settled_v"] == pytest.approx(1.1)
    assert worst["channel_settled_v"].bench == "quiet"


def test_dc_sweep_is_settled_everywhere(tmp_path):
    a = np.linspace(0.0, 1.6, len(TIME)) + 0.0 * TIME
    found, _, _ = run(tmp_path, ("sweep_dc", levels(a=a), True))
    assert found["channel_settled_v"] == pytest.approx(1.6)


@pytest.mark.parametrize("forward", [0.29, 0.31])
def test_nmos_forward_junction_either_side_of_the_limit(tmp_path, forward):
    # A below VSS forward-biases MN1's drain into its body
    found, worst, _ = run(tmp_path, ("bench", levels(a=np.full_like(TIME, -forward)), False))
    assert found["junction_forward_v"] == pytest.approx(forward)
    assert worst["junction_forward_v"].pair == "db forward"


def test_pmos_forward_junction_is_drain_above_well(tmp_path):
    found, worst, _ = run(tmp_path, ("bench", levels(b=np.full_like(TIME, 1.55)), False))
    assert found["junction_forward_v"] == pytest.approx(0.35)
    assert worst["junction_forward_v"].device == "MP1"


def test_reverse_junction_is_not_forward(tmp_path):
    found, _, _ = run(tmp_path, ("bench", levels(a=np.full_like(TIME, 1.2)), False))
    assert found["junction_forward_v"] == pytest.approx(0.0)
    assert found["junction_reverse_v"] == pytest.approx(1.2)


def test_table_ranks_by_share_of_the_limit(tmp_path):
    # 1.0 V of gate stress is 61 % of 1.65 V, 0.25 V of forward bias 83 % of 0.3 V
    traces = levels(a=np.full_like(TIME, -0.25), g=np.full_like(TIME, 0.75))
    _, _, pairs = run(tmp_path, ("bench", traces, False))
    lines = oxide.table(pairs, oxide.read_limits(LIMITS), 3)
    assert len(lines) == 4
    assert "junction_forward_v" in lines[1] and "MN1" in lines[1]


# ==================================================================
# Inputs that must fail
# ==================================================================

def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        oxide.check(PAIR, "pair", [tmp_path / "none.raw"])


def test_truncated_raw_fails(tmp_path):
    path = raw(tmp_path, "bench", levels())
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        oxide.check(PAIR, "pair", [path])


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bench.raw"
    path.write_text("Title: bench\nNo. Variables: seven\nBinary:\n")
    with pytest.raises(MeasureError):
        oxide.check(PAIR, "pair", [path])


def test_net_absent_from_raw_fails(tmp_path):
    path = tmp_path / "bench.raw"
    traces = levels()
    names = ["time"] + [f"v({net})" for net in NETS if net != "x1.well"]
    write_raw(path, names, np.column_stack([TIME] + [traces[net] for net in NETS if net != "x1.well"]))
    with pytest.raises(MeasureError, match="well"):
        oxide.check(PAIR, "pair", [path])


def test_no_raw_at_all_fails():
    with pytest.raises(MeasureError):
        oxide.check(PAIR, "pair", [])


def test_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "oxide_gate"\nfigure = "oxide.gate_v"\nmax = 1.65\n')
    with pytest.raises(MeasureError, match="channel_settled"):
        oxide.read_limits(path)


def test_command_prints_figures_or_nothing(tmp_path, capsys):
    path = raw(tmp_path, "bench", levels())
    assert oxide.main(["--netlist", str(PAIR), "--cell", "pair", str(path)]) == 0
    printed = capsys.readouterr().out
    assert re.findall(r"^(\w+) = ", printed, re.M) == list(oxide.FIGURES)
    assert oxide.main(["--netlist", str(PAIR), "--cell", "pair", str(tmp_path / "none.raw")]) == 1
    assert capsys.readouterr().out == ""


# ==================================================================
# tp_pad_conv with 2.5 V on its pad, the negative case
# ==================================================================

CONV      = ROOT / "build" / "extracted" / "tp_pad_conv.spice"
CONV_CDL  = ROOT / "cells" / "tp_pad_conv.cdl"


def conv_at_2v5(tmp_path):
    """tp_pad_conv in receive mode with PAD at 2.5 V, and ngspice's own Po1 figures."""
    assert CONV.is_file(), f"no {CONV}; run signoff extract signoff/tp.toml tp_pad_conv"
    header = command.kit_header(tmp_path / "header.spice")
    deck = f"""tp_pad_conv receive mode, PAD at 2.5 V
.include {header}
.include {CONV}
X1      PAD I EN ZN VDD VSS IOVDD IOVSS  tp_pad_conv
VVDD    VDD    0    1.2
VVSS    VSS    0    0
VIOVDD  IOVDD  0    0
VIOVSS  IOVSS  0    0
VEN     EN     0    1.2
VI      I      0    0
VPAD    PAD    0    2.5
.control
set num_threads=1
set filetype=binary
dc VPAD 2.49 2.5 0.01
write conv_dc.raw
let po1_gd = v(x1.pu) - v(pad)
let po1_db = v(pad) - v(vdd)
print po1_gd[1] po1_db[1]
.endc
.end
"""
    (tmp_path / "conv.cir").write_text(deck)
    log = spice.run_deck(tmp_path, "conv.cir", 120)
    printed = dict(re.findall(r"^(po1_\w+)\[1\]\s*=\s*(\S+)", log, re.M))
    return tmp_path / "conv_dc.raw", {name: float(value) for name, value in printed.items()}


def test_conventional_pad_breaks_the_gate_and_junction_limits(tmp_path):
    path, _ = conv_at_2v5(tmp_path)
    worst, pairs = oxide.check(CONV, "tp_pad_conv", [path], schematic=CONV_CDL)
    found = oxide.figures(worst)
    limits = oxide.read_limits(LIMITS)

    # No1 and INV1's NMOS hold 2.5 V on their gates; Po1's drain is 1.3 V above its well
    assert found["gate_v"] > limits["gate_v"]
    over = {device for (name, device, _), value in pairs.items()
            if name == "gate_v" and value.value > limits["gate_v"]}
    assert {"MNO1 (32 parts)", "MNV1"} <= over
    assert found["junction_forward_v"] > limits["junction_forward_v"]
    assert worst["junction_forward_v"].device.startswith("MPO1") and worst["junction_forward_v"].pair == "db forward"


def test_conventional_po1_gate_stays_inside_the_limit(tmp_path):
    # Po1's gate is on PU at VDD in receive mode, so it sees only PAD less VDD
    path, _ = conv_at_2v5(tmp_path)
    _, pairs = oxide.check(CONV, "tp_pad_conv", [path], schematic=CONV_CDL)
    po1 = max(value.value for (name, device, _), value in pairs.items()
              if name == "gate_v" and device.startswith("MPO1"))
    assert po1 == pytest.approx(1.3, abs=0.01)


def test_po1_against_ngspice_own_arithmetic(tmp_path):
    path, printed = conv_at_2v5(tmp_path)
    _, pairs = oxide.check(CONV, "tp_pad_conv", [path], schematic=CONV_CDL)
    device = next(device for (_, device, _) in pairs if device.startswith("MPO1"))

    # a gate taken for a source would read |PU - VDD|, near 0 V; a sign slip would turn the forward bias negative
    assert pairs[("gate_v", device, "gd")].value == pytest.approx(abs(printed["po1_gd"]), abs=1e-6)
    assert pairs[("junction_forward_v", device, "db forward")].value == pytest.approx(printed["po1_db"], abs=1e-6)
    assert printed["po1_db"] > 1.0
