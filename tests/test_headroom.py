# ============================================================================
# test_headroom.py  --  drain offsets and device names in both views
# ============================================================================

from pathlib import Path

import pytest

from model import headroom

ROOT      = Path(__file__).resolve().parents[1]
EXTRACTED = """.subckt lna_core rfin rfout vbp vb2 vcas vb3 vbp2 vbp2r fs fs_b vdd vss
X0 rfout vbp2 xcancel_s5 vdd sg13_lv_pmos w=0.00064 l=0.13u ng=128
X1 xcancel_z2 vcas rfout vss sg13_lv_nmos w=0.0008 l=0.13u ng=160
X5 y vbp xmatch_s4 vdd sg13_lv_pmos w=0.00012 l=0.13u ng=24
X13 vdd xcancel_g3 rfout vss sg13_lv_nmos w=6e-05 l=0.13u ng=12
X16 vss rfin y vss sg13_lv_nmos w=0.00015 l=0.13u
+ ng=30
X21 xcancel_z2 xcancel_g2 vss vss sg13_lv_nmos w=0.0008 l=0.13u ng=160
X71 vbp2r vcas xcancel_z2q vss sg13_lv_nmos w=2e-05 l=0.13u ng=4
X379 vb2 fs xcancel_g2 vss sg13_lv_nmos w=4e-06 l=0.13u ng=2
X429 vb3 fs xcancel_g3 vss sg13_lv_nmos w=2e-06 l=0.13u ng=1
X298 net_148_05_107_33 vb3 vss rsil l=44u w=0.5u
.ends
"""


def schematic():
    return "\n".join((ROOT / "cells" / name).read_text()
                     for name in ("lna_match.spice", "lna_cancel.spice", "lna_core.spice"))


def device(name):
    return next(device for device in headroom.DEVICES if device.name == name)


def line_of(text, instance):
    return next(line.split() for line in text.split("\n") if line.split()[:1] == [instance])


# ----------------------------------------------------------------------------
# Names
# ----------------------------------------------------------------------------

def test_schematic_names():
    names = headroom.operating_names(schematic())
    assert names["M2a"] == ("@n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[vds]",
                            "@n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[vdss]",
                            "@n.xdut.xcore.xcancel.xm2a.nsg13_lv_nmos[ids]")
    assert names["M4"][1] == "@n.xdut.xcore.xmatch.xm4.nsg13_lv_pmos[vdss]"


def test_extracted_names_follow_the_nets():
    names = headroom.operating_names(EXTRACTED)
    expected = {"M1": "x16", "M4": "x5", "M2a": "x21", "M2b": "x1", "M3": "x13", "M5": "x0"}
    for name, instance in expected.items():
        assert names[name][0].startswith(f"@n.xdut.xcore.{instance}.nsg13_lv_")


def test_a_device_that_is_not_there_fails():
    text = EXTRACTED.replace("X21 xcancel_z2 xcancel_g2", "X21 xcancel_z2 xcancel_g9")
    with pytest.raises(headroom.HeadroomError, match="M2a matches 0"):
        headroom.operating_names(text)


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def test_nmos_drain_rises_in_the_schematic():
    text = headroom.offset_drain(schematic(), device("M2a"), 0.1)
    assert line_of(text, "XM2A")[1:3] == ["z2_head", "g2"]
    assert line_of(text, "VHEAD") == ["VHEAD", "z2_head", "z2", "dc", "0.1"]
    assert line_of(text, "XM2B")[1:4] == ["rfout", "vcas", "z2"]


def test_pmos_drain_falls_in_the_schematic():
    text = headroom.offset_drain(schematic(), device("M5"), 0.1)
    assert line_of(text, "XM5")[1] == "rfout_head"
    assert line_of(text, "VHEAD") == ["VHEAD", "rfout_head", "rfout", "dc", "-0.1"]


@pytest.mark.parametrize("name, instance, position, drain", [
    ("M2b", "X1", 3, "rfout"),
    ("M5", "X0", 1, "rfout"),
    ("M1", "X16", 3, "y"),
    ("M2a", "X21", 1, "xcancel_z2"),
])
def test_extracted_drain_is_found_on_either_side(name, instance, position, drain):
    text = headroom.offset_drain(EXTRACTED, device(name), 0.1)
    fields = line_of(text, instance)
    assert fields[position] == f"{drain}_head"
    assert f"{drain}_head" not in fields[4 - position]
    assert line_of(text, "VHEAD")[1:3] == [f"{drain}_head", drain]


def test_only_one_device_moves():
    text = headroom.offset_drain(EXTRACTED, device("M2a"), 0.1)
    assert text.count("_head") == 2
    assert line_of(text, "X1")[1] == "xcancel_z2"



@pytest.mark.parametrize("view, instance", [("schematic", "XR3"), ("extracted", "X298")])
def test_follower_bias_rises_at_its_resistor_only(view, instance):
    text = schematic() if view == "schematic" else EXTRACTED
    moved = headroom.offset_bias(text, "vb3", 0.1)
    assert "vb3_head" in line_of(moved, instance)
    assert line_of(moved, "VHEAD") == ["VHEAD", "vb3_head", "vb3", "dc", "0.1"]
    assert moved.count("vb3_head") == 2


@pytest.mark.parametrize("view, instances", [("schematic", ("XM2B", "XM2BR", "XM2BQ")), ("extracted", ("X1", "X71"))])
def test_cascode_bias_rises_at_every_core_gate(view, instances):
    text = schematic() if view == "schematic" else EXTRACTED
    moved = headroom.offset_gates(text, "vcas", 0.05)
    for instance in instances:
        assert line_of(moved, instance)[2] == "vcas_head"
    assert line_of(moved, "VHEAD") == ["VHEAD", "vcas_head", "vcas", "dc", "0.05"]
    assert moved.count("VHEAD") == 1
