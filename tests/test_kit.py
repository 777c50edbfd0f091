# ------------------------------------------------------------------
# test_kit.py    kit pad bench against its Liberty, and its figures
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import command
import kit
import pad
from rawfile import write_raw
from tpad.wave import MeasureError

VDD   = 1.2
IOVDD = 3.3
LOAD  = 10e-12

# simulated kit delay over its own Liberty's
BAND  = (0.9, 1.1)


# ==================================================================
# Kit netlist against the kit Liberty
# ==================================================================

def test_kit_delay_at_10pf_against_its_liberty(tmp_path):
    corner = kit.read_kit_corner(kit.kit_liberty("tt", VDD, 25))
    assert corner.iovdd == pytest.approx(IOVDD)

    header = command.kit_header(tmp_path / "header.spice", VDD, options=["rshunt=1e14"])
    setting = pad.Setting(header, None, tmp_path, VDD)
    deck = kit.kit_transmit_deck(setting, corner.iovdd, LOAD)
    raw = pad.simulate(setting, "kit_tx", deck, ["kit_tx.raw"])[0]
    rise, fall = kit.edge_delays(raw, "v(c2p)", VDD, corner.iovdd)

    for edge, simulated, table in (("rise", rise, corner.rise), ("fall", fall, corner.fall)):
        expected = kit.table_value(table, kit.SLEW, LOAD)
        ratio = simulated / expected
        assert BAND[0] <= ratio <= BAND[1], (f"{edge}: {simulated * 1e9:.3f} ns simulated against "
                                             f"{expected * 1e9:.3f} ns in the Liberty")


def test_kit_liberty_interpolates_between_slews():
    corner = kit.read_kit_corner(kit.kit_liberty("tt", VDD, 25))
    # cell_rise at 10 pF is 2.56696 ns at 0.02 ns and 2.58687 ns at 0.1 ns
    assert kit.table_value(corner.rise, 0.06e-9, LOAD) == pytest.approx(2.576915e-9)
    with pytest.raises(MeasureError):
        kit.table_value(corner.rise, kit.SLEW, 30e-12)


def test_kit_liberty_of_a_corner_it_lacks_fails():
    with pytest.raises(MeasureError):
        kit.kit_liberty("ss", 1.2, 125)


# ==================================================================
# Delays from synthetic runs
# ==================================================================

NAMES = ["time", "v(i)", "v(pad)"]


def edge_table(delays=(1.0e-9, 2.0e-9), source_levels=(VDD, 0.0), pad_levels=(VDD, 0.0)):
    """I steps as the deck drives it, PAD a 1 ns ramp whose middle lies a delay behind I's."""
    source_points, pad_points = [(0.0, 0.0)], [(0.0, 0.0)]
    for edge in range(2):
        start = kit.START + edge * kit.HALF
        source_points += [(start, source_points[-1][1]), (start + kit.EDGE, source_levels[edge])]
        middle = start + kit.EDGE / 2 + delays[edge]
        pad_points += [(middle - 0.5e-9, pad_points[-1][1]), (middle + 0.5e-9, pad_levels[edge])]
    time = np.arange(0.0, kit.START + 2 * kit.HALF, 0.01e-9)
    source = np.interp(time, *zip(*source_points))
    level = np.interp(time, *zip(*pad_points))
    return np.column_stack([time, source, level])


def delay_raw(tmp_path, **options):
    path = tmp_path / "own_tx.raw"
    write_raw(path, NAMES, edge_table(**options))
    return path


def test_worse_edge_in_either_order(tmp_path):
    for delays in ((1.0e-9, 2.0e-9), (2.0e-9, 1.0e-9)):
        worse = kit.worse_delay(delay_raw(tmp_path, delays=delays), "v(i)", VDD, VDD)
        assert worse == pytest.approx(2.0e-9, abs=5e-12)


def test_pad_measured_against_its_own_swing(tmp_path):
    levels = (IOVDD, 0.0)
    path = delay_raw(tmp_path, pad_levels=levels)
    rise, fall = kit.edge_delays(path, "v(i)", VDD, IOVDD)
    assert rise == pytest.approx(1.0e-9, abs=5e-12)
    assert fall == pytest.approx(2.0e-9, abs=5e-12)


@pytest.mark.parametrize("edge", [0, 1])
@pytest.mark.parametrize("which", ["source_levels", "pad_levels"])
def test_crossings_just_past_and_just_short(tmp_path, which, edge):
    def levels(share):
        chosen = [VDD, 0.0]
        chosen[edge] = share * VDD
        return tuple(chosen)

    past, short = (0.501, 0.499) if edge == 0 else (0.499, 0.501)
    kit.edge_delays(delay_raw(tmp_path, **{which: levels(past)}), "v(i)", VDD, VDD)
    with pytest.raises(MeasureError):
        kit.edge_delays(delay_raw(tmp_path, **{which: levels(short)}), "v(i)", VDD, VDD)


def test_pad_later_than_the_next_edge_fails(tmp_path):
    with pytest.raises(MeasureError, match="misses"):
        kit.edge_delays(delay_raw(tmp_path, delays=(kit.HALF, 2.0e-9)), "v(i)", VDD, VDD)


def test_delay_without_raw_fails(tmp_path):
    with pytest.raises(MeasureError):
        kit.worse_delay(tmp_path / "own_tx.raw", "v(i)", VDD, VDD)


def test_delay_with_truncated_raw_fails(tmp_path):
    path = delay_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        kit.worse_delay(path, "v(i)", VDD, VDD)


def test_delay_without_pad_fails(tmp_path):
    path = tmp_path / "own_tx.raw"
    write_raw(path, NAMES[:2], edge_table()[:, :2])
    with pytest.raises(MeasureError):
        kit.worse_delay(path, "v(i)", VDD, VDD)


# ==================================================================
# Leakage from synthetic sweeps
# ==================================================================

LEAK_NAMES = ["v(i)", "v(pad)"] + list(kit.SUPPLIES)


def leak_raw(tmp_path, pad_low=0.0, inputs=(0.0, VDD), names=LEAK_NAMES):
    rows = [[inputs[0], pad_low, -20e-9, 19e-9, -1e-9, 2e-9],
            [inputs[1], VDD, -5e-9, 5e-9, 0.0, 0.0]]
    path = tmp_path / "own_leak.raw"
    write_raw(path, names, np.array(rows)[:, :len(names)])
    return path


def test_leakage_sums_magnitudes_with_input_low(tmp_path):
    assert kit.supply_leakage(leak_raw(tmp_path), "v(i)", kit.SUPPLIES) == pytest.approx(42e-9)


def test_leakage_reads_the_row_with_input_low(tmp_path):
    path = leak_raw(tmp_path, inputs=(VDD, 0.0))
    with pytest.raises(MeasureError):
        kit.supply_leakage(path, "v(i)", kit.SUPPLIES)


def test_leakage_pad_just_inside_and_just_outside_low(tmp_path):
    kit.supply_leakage(leak_raw(tmp_path, pad_low=0.999 * kit.PAD_LOW), "v(i)", kit.SUPPLIES)
    with pytest.raises(MeasureError):
        kit.supply_leakage(leak_raw(tmp_path, pad_low=1.001 * kit.PAD_LOW), "v(i)", kit.SUPPLIES)


def test_leakage_without_a_supply_fails(tmp_path):
    with pytest.raises(MeasureError):
        kit.supply_leakage(leak_raw(tmp_path, names=LEAK_NAMES[:-1]), "v(i)", kit.SUPPLIES)


def test_leakage_with_truncated_raw_fails(tmp_path):
    path = leak_raw(tmp_path)
    path.write_bytes(path.read_bytes()[:-8])
    with pytest.raises(MeasureError):
        kit.supply_leakage(path, "v(i)", kit.SUPPLIES)
