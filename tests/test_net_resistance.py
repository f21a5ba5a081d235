# ============================================================================
# test_net_resistance.py  --  wire resistance of RF paths
# ============================================================================

from pathlib import Path

import pytest

from tools import net_resistance as nr

LADDER = (Path(__file__).parent / "cases" / "net_ladder.spice").read_text()


def gates(devices, net):
    return [nodes[1] for name, kind, nodes in devices if kind.startswith("sg13") and nr.net_of(nodes[1]) == net]


def test_series_and_parallel_wires():
    wires, devices = nr.parse(LADDER)
    first, second = sorted(gates(devices, "a"))
    assert nr.resistance(wires, "a", ["a"], [first]) == pytest.approx(3.0)
    assert nr.resistance(wires, "a", ["a"], [second]) == pytest.approx(1.0)


def test_shorted_ends_read_in_parallel():
    wires, devices = nr.parse(LADDER)
    both = gates(devices, "a")
    assert nr.resistance(wires, "a", ["a"], both) == pytest.approx(0.75)
    assert nr.resistance(wires, "a", both, ["a"]) == pytest.approx(0.75)


def test_capacitor_plate_on_its_own_net():
    wires, devices = nr.parse(LADDER)
    plate = nr.passive_terminals(devices, "cap_cmim", "a")
    assert nr.resistance(wires, "a", ["a"], plate) == pytest.approx(0.5)


def test_open_net_fails():
    wires, devices = nr.parse(LADDER)
    with pytest.raises(nr.NetlistError):
        nr.resistance(wires, "b", ["b"], gates(devices, "b"))


def test_garbled_resistor_fails():
    with pytest.raises(nr.NetlistError):
        nr.parse(LADDER.replace("Rw1 a__n0 a__n1t0 2.0", "Rw1 a__n0 a__n1t0 two"))
    with pytest.raises(nr.NetlistError):
        nr.parse(LADDER.replace("Rw1 a__n0 a__n1t0 2.0", "Rw1 a__n0 a__n1t0 -2.0"))


def test_missing_device_fails():
    wires, devices = nr.parse(LADDER)
    with pytest.raises(nr.NetlistError):
        nr.mos_terminals(devices, "sg13_lv_pmos", "a", ("vss", "vss"), "gate")


def test_empty_netlist_fails(tmp_path):
    assert nr.main([str(tmp_path / "missing.spice")]) == 1
    with pytest.raises(nr.NetlistError):
        nr.parse("* nothing\n")
