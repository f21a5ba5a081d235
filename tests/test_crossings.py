# ============================================================================
# test_crossings.py  --  parsing of a signoff sim folder for the crossings
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "tools") not in sys.path:
    sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings_tt"

ROW_TT = ["tt", "14.24", "14.65", "-10.25", "2.58", "3.04", "none"]
OPERATING_TT = ["tt", "1.602", "19.2", "0.490", "12.58", "2.71"]


@pytest.fixture
def case(tmp_path):
    folder = tmp_path / "tt"
    shutil.copytree(CASE, folder)
    return folder


def read(folder):
    return crossings.read_corner(folder, "tt", crossings.abouts())


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Known run
# ----------------------------------------------------------------------------

def test_known_row():
    result = read(CASE)
    judged_rows, operating_rows = crossings.crossing_rows([("tt", result)])
    assert judged_rows == [ROW_TT]
    assert operating_rows == [OPERATING_TT]
    assert result["netlist"] == "schematic"
    assert result["limits"]["gain"] == "at least 12, at most 18 dB"


def test_missed_row_is_listed(case):
    table = case / "spec" / "table.md"
    edit(table, "| -10.25 | met on the schematic |", "| -10.25 | missed on the schematic |")
    assert read(case)["missed"] == ["s11"]


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

MISSING = [
    ("values.csv", "s11,tt,-10.2504,dB,schematic\n", ""),
    ("values.csv", "gain,tt,14.64852,dB,schematic\n", ""),
    ("ac/tt/run.log", "cx_pf = 1.6018560000e+00\n", ""),
    ("sp/tt/run.log", "gm1_ms = 1.9238788569e+01\n", ""),
]

GARBLED = [
    ("values.csv", "nf,tt,2.5788195105,dB", "nf,tt,2.57.88,dB"),
    ("values.csv", "stability,tt,3.0437280886,,schematic", "stability,tt,nan,,schematic"),
    ("values.csv", "s11,tt,-10.2504,dB,schematic", "s11,tt,-10.2504"),
    ("values.csv", "s11,tt,-10.2504,dB,schematic", "s11,tt,-10.2504,dB,schematic,1"),
    ("noise/tt/run.log", "i3_ma = 2.7093053045e+00", "i3_ma = 2.7093053045e+00 mA"),
    ("sp/tt/run.log", "idd_ma = 1.2579038965e+01", "idd_ma = "),
    ("table.md", "| met on the schematic |", "| not measured |"),
    ("table.md", "| Rollett stability", "| Rollett stab"),
]


@pytest.mark.parametrize("name, old, new", MISSING + GARBLED)
def test_bad_run_fails(case, name, old, new):
    edit(case / "spec" / name, old, new)
    with pytest.raises(crossings.RunError):
        read(case)


def test_figure_printed_twice_fails(case):
    log = case / "spec" / "sp" / "tt" / "run.log"
    log.write_text(log.read_text() + "k_min = 1.0\nrfout_dc = 0.5\n")
    with pytest.raises(crossings.RunError, match="rfout_dc printed 2 times"):
        read(case)


def test_missing_log_fails(case):
    (case / "spec" / "noise" / "tt" / "run.log").unlink()
    with pytest.raises(crossings.RunError, match="no run log"):
        read(case)
