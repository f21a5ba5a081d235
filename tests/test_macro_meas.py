# ============================================================================
# test_macro_meas.py  --  supply, gate-resistance and pad pieces on known cases
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import netlist  # noqa: E402
from tools import macro_meas  # noqa: E402
from tools.crossings import RunError  # noqa: E402
from tools.merge_fingers import NetlistError  # noqa: E402

CASES = ROOT / "tests" / "cases"
PORTS = {"in": "rfin", "out": "rfout", "vss": "0"}
GATES = {("XM1",): (5.0, 0.13, 2)}


def small():
    reference = netlist.schematic(CASES / "noise_share_small_schematic.spice", "amp")
    return (CASES / "noise_share_small.spice").read_text(), reference


# ----------------------------------------------------------------------------
# Device ends in either view
# ----------------------------------------------------------------------------

def test_ends_of_an_extracted_device():
    text, reference = small()
    ends, parts = netlist.device_ends(text, "amp", reference, ("XRF",), {"x": "rfin", "vss": "0"})
    assert ends == {"y": "xdut.y__w2", "x": "rfin"}
    assert [part.path for part in parts] == [("X3",)]


def test_ends_of_a_schematic_device():
    text = (CASES / "noise_share_small_schematic.spice").read_text()
    reference = netlist.schematic(CASES / "noise_share_small_schematic.spice", "amp")
    ends, parts = netlist.device_ends(text, "amp", reference, ("XRF",), {"x": "rfin", "vss": "0"})
    assert ends == {"y": "xdut.y", "x": "rfin"}
    assert parts[0].params == {"w": "1u", "l": "35.2u"}


def test_end_on_two_nodes_fails():
    text, reference = small()
    text = text.replace(".ends", "X4    y__w1   x       vss      rsil w=1u l=35.2u\n.ends")
    with pytest.raises(NetlistError, match="XRF meets y at 2 nodes"):
        netlist.device_ends(text, "amp", reference, ("XRF",), {})


def test_device_missing_from_the_extraction_fails():
    text, reference = small()
    with pytest.raises(NetlistError, match="no part of XRF"):
        netlist.device_ends(text.replace("rsil", "rppd"), "amp", reference, ("XRF",), {})


def test_copy_of_a_chain_runs_in_series_and_of_fingers_in_parallel():
    chain = [netlist.Device(("X1",), "rsil", [], {"w": "0.5u"}, ["vdd", "net_1"]),
             netlist.Device(("X2",), "rsil", [], {"w": "0.5u"}, ["net_1", "s4r"])]
    lines = macro_meas.copy_lines("rc", "head", "foot", chain)
    assert lines[:3] == ["ErcA  rc_a  0  head 0 1", "Vrc  rc_a  rc_0  0", "ErcB  rc_z  0  foot 0 1"]
    assert lines[3:] == ["Xrc0  rc_0  rc_1  0  rsil w=0.5u", "Xrc1  rc_1  rc_z  0  rsil w=0.5u"]
    fingers = [netlist.Device(("X1",), "rsil", [], {}, ["vdd", "s5"]),
               netlist.Device(("X2",), "rsil", [], {}, ["s5", "vdd"])]
    assert macro_meas.copy_lines("rc", "head", "foot", fingers)[3:] == ["Xrc0  rc_0  rc_z  0  rsil",
                                                                         "Xrc1  rc_0  rc_z  0  rsil"]


def test_board_gives_the_macro_its_bench_nets():
    assert macro_meas.dut_ports() == {"rfin": "rfin", "rfout": "rfout", "pd": "pd", "fs": "fs", "lp": "lp",
                                      "vdd": "vdd", "vss": "0"}


def test_bench_body_drops_its_cells_and_its_control():
    lines = macro_meas.expanded(ROOT / "benches" / "ac.sp", control=False)
    assert not any(line.startswith((".include", ".control", ".endc", "ac ")) for line in lines)
    assert [line.split()[0] for line in lines if line[:1].isalpha()] == \
        ["VDD", "XDUT", "CBLK", "CPAD", "RLOAD", "CLOAD", "VLP", "RS", "VIN", "VPD", "VFS"]


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------

def test_gate_estimate():
    assert macro_meas.finger_gate(5.0, 0.13) == pytest.approx(7 * 5 / 0.39 + 15)
    assert macro_meas.finger_gate(5.0, 0.13, ends=2) == pytest.approx(7 * 5 / 1.56 + 7.5)
    assert macro_meas.drawn_gates()["M1"] == (5.0, 0.13, 30)
    assert macro_meas.drawn_gates()["M5"] == (5.0, 0.13, 128)


def test_every_finger_gets_its_own_gate_resistor():
    text = (CASES / "gate_fingers.spice").read_text()
    reference = netlist.schematic(CASES / "gate_fingers_schematic.spice", "stage")
    patched, found = macro_meas.patch_gates(text, "stage", reference, {("XM1",): 100.0}, GATES)
    assert found == {("XM1",): 2}
    lines = [line for line in patched.splitlines() if line.startswith(("X", "Rgate"))]
    assert lines == ["X1 out x1_gate vss vss sg13_lv_nmos w=5u l=0.13u", "RgateX1 in__w1 x1_gate 100.0000",
                     "X2 out x2_gate vss vss sg13_lv_nmos w=5u l=0.13u", "RgateX2 in__w2 x2_gate 100.0000"]


def test_finger_other_than_the_table_fails():
    text = (CASES / "gate_fingers.spice").read_text().replace("w=5u l=0.13u\nX2", "w=4u l=0.13u\nX2")
    reference = netlist.schematic(CASES / "gate_fingers_schematic.spice", "stage")
    with pytest.raises(RunError, match="X1 of XM1 is 4 by 0.13 um"):
        macro_meas.patch_gates(text, "stage", reference, {("XM1",): 100.0}, GATES)


def test_gate_resistors_give_their_known_noise(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    text = (CASES / "gate_fingers.spice").read_text()
    reference = netlist.schematic(CASES / "gate_fingers_schematic.spice", "stage")
    ohm = macro_meas.finger_gate(5.0, 0.13)
    patched, _ = macro_meas.patch_gates(text, "stage", reference, {("XM1",): ohm}, GATES)
    (tmp_path / "stage_patched.spice").write_text(patched)
    shutil.copy(CASES / "gate_stand_in.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "gate_stand_in.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    found = float(re.search(r"^out_noise = (\S+)$", result.stdout, re.M).group(1))
    expected = math.sqrt(2 * 4 * 1.380649e-23 * 300.15 * round(ohm, 4) * 100)
    assert found == pytest.approx(expected, rel=1e-4)


# ----------------------------------------------------------------------------
# Pad capacitance
# ----------------------------------------------------------------------------

def test_board_pad_is_200_fF_unless_set():
    board = (ROOT / "benches" / "board.inc").read_text()
    assert re.search(r"^\.param cpad=200f$", board, re.M)
    assert re.search(r"^CPAD\s+rfin\s+0\s+\{cpad\}$", board, re.M)


def test_pin_capacitance_grows_by_what_was_added():
    rows = {200: {"cx_pf": 1.6737}, 400: {"cx_pf": 1.8737}, 600: {"cx_pf": 2.0737}}
    macro_meas.check_pad(rows, "tt")
    for wrong in ({**rows, 600: {"cx_pf": 1.8737}}, {**rows, 400: {"cx_pf": 1.4737}},
                  {200: rows[200], 400: rows[400], 600: {"cx_pf": 2.4737}}):
        with pytest.raises(RunError, match="Cx grew by"):
            macro_meas.check_pad(wrong, "tt")
