# ============================================================================
# test_noise_share.py  --  noise shares by net and device on known answers
# ============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import netlist, noise_share  # noqa: E402
from tools import macro_meas  # noqa: E402
from tools.crossings import RunError  # noqa: E402

CASES = ROOT / "tests" / "cases"
RAW   = CASES / "noise_share_small.raw"


def small(raw=RAW, cell_text=None):
    reference = netlist.schematic(CASES / "noise_share_small_schematic.spice", "amp")
    text = cell_text if cell_text is not None else (CASES / "noise_share_small.spice").read_text()
    return noise_share.shares(raw, text, "amp", reference)


def shares_at(result, hertz):
    return [(kind, name, round(share, 9), count) for kind, name, share, count in
            noise_share.ranking(result, hertz)]


def edited(tmp_path, old, new, source=RAW):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, 1))
    return path


# ----------------------------------------------------------------------------
# Hand-made case
# ----------------------------------------------------------------------------

def test_wires_sum_by_net_and_fingers_by_device():
    result = small()
    assert shares_at(result, 300e6) == [("device", "XM1", 0.4, 2), ("device", "XRF", 0.35, 1),
                                        ("wires", "y", 0.25, 2)]
    assert shares_at(result, 960e6) == [("wires", "y", 0.5, 2), ("device", "XRF", 0.3, 1),
                                        ("device", "XM1", 0.2, 2)]
    assert noise_share.kind_share(result, 960e6, "wires") == pytest.approx(0.5, abs=1e-12)


def test_report_names_the_wires_total():
    lines = noise_share.report(small(), 300e6, "at 300 MHz")
    assert lines[-2].split() == ["wires", "25.00%", "in", "2", "resistors", "on", "1", "nets,", "the", "largest"]
    assert lines[-1].split() == ["25.00%", "2", "y"]
    assert lines[3].split() == ["1", "40.00%", "device", "2", "XM1"]


def test_frequency_outside_the_sweep_fails():
    with pytest.raises(noise_share.ShareError, match="no point at 500 MHz"):
        noise_share.ranking(small(), 500e6)


@pytest.mark.parametrize("old, new, message", [
    ("\t12\tonoise_spectrum\t", "\t12\tonoise_total\t", "0 vectors named onoise_spectrum"),
    ("\t5.916079783099616e-10\n\t1.0", "\t5.9160797830996x6e-10\n\t1.0", "not a number"),
    ("No. Points: 2", "No. Points: 3", "values against 3 points"),
    ("e+08\n", "e+08\n\t1.0e-10\n", "values against"),
    ("\t5.916079783099616e-10\n\t1.0", "\tnan\n\t1.0", "not finite"),
    ("\t4.472135954999580e-10\n\t4.472135954999580e-10\n\t5.9",
     "\t4.472135954999580e-10\n\t4.472135954999580e-10\n\t6.9", "add up to"),
    ("Flags: real", "Flags: complex", "not real"),
    ("nmos_idid\tvoltage-density", "nmos_idid\tnotype dims=1", "unparsed variable line"),
])
def test_missing_or_garbled_raw_fails(tmp_path, old, new, message):
    with pytest.raises(noise_share.ShareError, match=message):
        small(edited(tmp_path, old, new))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(noise_share.ShareError, match="cannot read"):
        small(tmp_path / "none.raw")


def test_contribution_without_an_element_fails():
    text = (CASES / "noise_share_small.spice").read_text().replace("Rw2 ", "Rw9 ")
    with pytest.raises(noise_share.ShareError, match="no element rw2"):
        small(cell_text=text)


def test_wire_across_two_nets_fails():
    text = (CASES / "noise_share_small.spice").read_text().replace("y__w1   y__w2   3.0", "y__w1   x__w2   3.0")
    with pytest.raises(noise_share.ShareError, match="joins y and x"):
        small(cell_text=text)


# ----------------------------------------------------------------------------
# Device names from the schematic
# ----------------------------------------------------------------------------

def test_resistor_segments_and_dummies_are_named():
    reference = netlist.schematic(CASES / "noise_share_small_schematic.spice", "amp")
    subckts, _ = netlist.read("""
.subckt amp x y vdd vss
X1 y x vss vss sg13_lv_nmos w=5u l=0.13u
X4 y net_1 vss rsil w=1u l=17.6u
X5 net_1__a1 x vss rsil w=1u l=17.6u
X6 vss vss vss vss sg13_lv_nmos w=5u l=0.13u
X7 y vdd vss sg13_lv_nmos w=5u l=0.13u
.ends
""")
    names = netlist.device_names(subckts["amp"].elements, reference)
    assert names == {"X1": "XM1", "X4": "XRF", "X5": "XRF",
                     "X6": "unmatched dummy sg13_lv_nmos on vss",
                     "X7": "unmatched sg13_lv_nmos g=vdd d,s=vss,y"}


def test_macro_schematic_opens_the_kit_cells():
    devices = {".".join(device.path): device for device in netlist.schematic(ROOT / "cells" / "kerf_lna.spice",
                                                                             "kerf_lna")}
    assert devices["XCORE.XMATCH.XM1"].nodes == ["xcore_y", "rfin", "vss", "vss"]
    assert devices["XCTRL.XBPD.XN1"].nodes == ["pd_i", "xctrl_xbpd_net1", "vss", "vss"]


# ----------------------------------------------------------------------------
# Generated deck and a run on the known divider
# ----------------------------------------------------------------------------

def test_bench_of_each_mode_writes_its_contributions():
    for mode, deck in macro_meas.MACRO.decks.items():
        lines = macro_meas.instrumented(ROOT / deck)
        at = lines.index("setplot noise1")
        assert lines[at - 1].startswith("noise v(rfout) vin lin")
        assert lines[at + 1:at + 3] == ["set filetype=ascii", "write noise_share.raw all"]


def test_noise_without_its_summary_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text((CASES / "noise_share_divider.sp").read_text().replace(" 960meg 1\n", " 960meg\n"))
    with pytest.raises(RunError, match="0 noise analyses"):
        macro_meas.instrumented(deck)


def test_divider_run_gives_its_known_shares(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    lines = macro_meas.instrumented(CASES / "noise_share_divider.sp")
    text = "\n".join(lines).replace("tests/cases/", f"{CASES}/")
    (tmp_path / "deck.sp").write_text(text + "\n")
    result = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    reference = netlist.schematic(CASES / "noise_share_divider_schematic.spice", "divider")
    found = noise_share.shares(tmp_path / "noise_share.raw", (CASES / "noise_share_divider.spice").read_text(),
                               "divider", reference)
    expected = [("device", "XR2", 60, 2), ("device", "XR1", 42.5, 1), ("wires", "out", 30, 1),
                ("wires", "in", 7.5, 2), ("wires", "vss", 2.5, 1)]
    for hertz in macro_meas.FREQUENCIES:
        rows = noise_share.ranking(found, hertz)
        assert [(kind, name, count) for kind, name, _, count in rows] == \
            [(kind, name, count) for kind, name, _, count in expected]
        for (_, _, share, _), (_, _, power, _) in zip(rows, expected):
            assert share == pytest.approx(power / 142.5, rel=1e-6)
