# ============================================================================
# test_merge_fingers.py  --  finger joining on a known netlist
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import merge_fingers  # noqa: E402

CASE = ROOT / "tests" / "cases" / "fingers.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[5].startswith("sg13_lv"):
            params = dict(field.split("=") for field in fields[6:])
            found[fields[0]] = (fields[1:5], params)
    return found


def test_fingers_join_with_areas_on_their_terminals():
    text, fingers, joined = merge_fingers.merge(CASE.read_text())
    assert (fingers, joined) == (4, 2)
    nodes, params = devices(text)["X0"]
    assert nodes == ["a", "g", "c", "vss"]
    assert float(params["w"]) == pytest.approx(15e-6)
    assert params["ng"] == "3"

    # X1 is drawn the other way round, so its as belongs to node a
    assert float(params["ad"]) == pytest.approx(1e-12 + 4e-12 + 1e-12)
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12 + 2e-12)
    assert float(params["pd"]) == pytest.approx(5e-6 + 20e-6 + 5e-6)
    assert float(params["ps"]) == pytest.approx(10e-6 + 15e-6 + 10e-6)


def test_other_devices_and_wiring_are_kept():
    text, _, _ = merge_fingers.merge(CASE.read_text())
    nodes, params = devices(text)["X3"]
    assert nodes == ["b", "g", "vdd", "vdd"] and params["ng"] == "1"
    assert "X4 a b vss rsil l=10u w=1u" in text
    assert "C0 a vss 2.5f" in text
    assert text.index(".subckt") < text.index("X0 ") < text.index(".ends")


def test_fingers_on_other_nets_stay_apart():
    text = CASE.read_text().replace("X1 c g a", "X1 c g b")
    _, fingers, joined = merge_fingers.merge(text)
    assert (fingers, joined) == (4, 3)


@pytest.mark.parametrize("old, new", [
    (".ends\n", ""),
    ("ad=3p", "ad=3q"),
    ("w=4u l=0.13u", "l=0.13u"),
    ("X3 b g vdd vdd sg13_lv_pmos", "X3 b g vdd sg13_lv_pmos"),
    ("ps=20u", "ps"),
])
def test_garbled_netlist_fails(old, new):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(CASE.read_text().replace(old, new))


def test_missing_file_fails(tmp_path):
    assert merge_fingers.main([str(tmp_path / "none.spice"),
                               str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
