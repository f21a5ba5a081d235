# ============================================================================
# test_crossings.py  --  parsing of signoff sim folders for the crossings
# ============================================================================

import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT / "tools") not in sys.path:
    sys.path.insert(0, str(ROOT / "tools"))

import crossings  # noqa: E402

CASE = ROOT / "tests" / "cases" / "crossings_tt"

JUDGED_TT = {
    "schematic": ["tt", "14.89", "15.18", "-11.46", "2.30", "3.70", "1.505", "0.489", "12.91", "none"],
    "extracted": ["tt", "15.12", "15.41", "-13.03", "2.21", "3.94", "1.141", "0.490", "12.91", "none"],
}
CORE_TT = ["tt", "22.1", "2.72", "0.371", "0.263", "0.031", "0.111", "0.483", "0.349"]
BIAS_TT = ["tt", "0.184", "0.373", "0.187", "0.409", "0.540"]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "tt")
    return tmp_path / "tt"


def read(folder, view):
    return crossings.read_corner(folder / view, "tt", crossings.abouts(), view)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Known runs
# ----------------------------------------------------------------------------

def test_known_schematic_row():
    result = read(CASE, "schematic")
    assert crossings.judged_rows([("tt", result)]) == [JUDGED_TT["schematic"]]
    assert crossings.device_rows([("tt", result)]) == ([CORE_TT], [BIAS_TT])
    assert crossings.least_margin(result["probe"]) == ("M2A", pytest.approx(0.031082, abs=1e-6))
    assert result["schematic_cells"] == ["lna_core", "lna_bias", "lna_ctrl"]
    assert result["limits"]["gain"] == "at least 12, at most 18 dB"


def test_known_extracted_row_has_no_probe():
    result = read(CASE, "extracted")
    assert crossings.judged_rows([("tt", result)]) == [JUDGED_TT["extracted"]]
    assert "probe" not in result
    assert result["schematic_cells"] == ["lna_bias", "lna_ctrl"]
    with pytest.raises(KeyError):
        crossings.device_rows([("tt", result)])


def test_missed_row_is_listed(case):
    edit(case / "schematic" / "spec" / "table.md",
         "| -11.46 | met on the schematic |", "| -11.46 | missed on the schematic |")
    assert read(case, "schematic")["missed"] == ["s11"]


def test_probe_deck_carries_noise_formula():
    def formula(path):
        return [line.strip() for line in path.read_text().splitlines()
                if line.startswith(("let source_noise", "let excess"))]
    assert formula(ROOT / "benches" / "probe.inc") == formula(ROOT / "benches" / "noise.inc")
    assert len(formula(ROOT / "benches" / "noise.inc")) == 2


def test_probe_deck_prints_every_figure():
    deck = (ROOT / "benches" / "probe.inc").read_text()
    printed = [name for line in deck.splitlines() if line.startswith("print ") for name in line.split()[1:]]
    assert sorted(printed) == sorted(crossings.PROBE_NAMES)


def test_generated_rows_are_known():
    abouts = crossings.abouts()
    assert {abouts[about] for about in crossings.PROBE_ROWS.values()} == set(crossings.PROBE_ROWS)


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

MISSING = [
    ("schematic", "spec/values.csv", "s11,tt,-11.46024,dB,schematic\n", ""),
    ("schematic", "spec/values.csv", "gain,tt,15.17554,dB,schematic\n", ""),
    ("schematic", "spec/ac/tt/run.log", "cx_pf = 1.5053280000e+00\n", ""),
    ("schematic", "spec/sp/tt/run.log", "idd_ma = 1.2909387218e+01\n", ""),
    ("schematic", "spec/probe/tt/run.log", "gm1_ms = 2.2138856084e+01\n", ""),
    ("schematic", "spec/probe/tt/run.log", "margin_mo3 = 5.4001631595e-01\n", ""),
    ("schematic", "schematic.log", "Not a sign-off. Schematic of lna_core, lna_bias, lna_ctrl;", "Not a sign-off;"),
    ("extracted", "spec/sp/tt/run.log", "rfout_dc = 4.8986751521e-01\n", ""),
    ("extracted", "extracted.log", "Not a sign-off.", "Done."),
]

GARBLED = [
    ("schematic", "spec/values.csv", "nf,tt,2.2993152457,dB", "nf,tt,2.29.93,dB"),
    ("schematic", "spec/values.csv", "stability,tt,3.700645892,,schematic", "stability,tt,nan,,schematic"),
    ("schematic", "spec/values.csv", "s11,tt,-11.46024,dB,schematic", "s11,tt,-11.46024"),
    ("schematic", "spec/values.csv", "s11,tt,-11.46024,dB,schematic", "s11,tt,-11.46024,dB,schematic,1"),
    ("schematic", "spec/probe/tt/run.log", "i3_ma = 2.7220081284e+00", "i3_ma = 2.7220081284e+00 mA"),
    ("schematic", "spec/probe/tt/run.log", "margin_m2b = 1.1070036141e-01", "margin_m2b = nan"),
    ("schematic", "spec/sp/tt/run.log", "idd_ma = 1.2909387218e+01", "idd_ma = "),
    ("schematic", "spec/table.md", "| met on the schematic |", "| not measured |"),
    ("schematic", "spec/table.md", "| Rollett stability", "| Rollett stab"),
    ("schematic", "spec/table.md", "| Follower current I3, no limit", "| Follower current"),
    ("extracted", "spec/ac/tt/run.log", "cx_pf = 1.1410020000e+00", "cx_pf = 1.141 pF"),
]


def located(case, view, name):
    return case / name if "/" not in name else case / view / name


@pytest.mark.parametrize("view, name, old, new", MISSING + GARBLED)
def test_bad_run_fails(case, view, name, old, new):
    edit(located(case, view, name), old, new)
    with pytest.raises(crossings.RunError):
        read(case, view)


def test_figure_printed_twice_fails(case):
    log = case / "schematic" / "spec" / "probe" / "tt" / "run.log"
    log.write_text(log.read_text() + "margin_m1 = 0.3\n")
    with pytest.raises(crossings.RunError, match="margin_m1 printed 2 times"):
        read(case, "schematic")


@pytest.mark.parametrize("view, bench", [("schematic", "probe"), ("schematic", "ac"), ("extracted", "sp")])
def test_missing_log_fails(case, view, bench):
    (case / view / "spec" / bench / "tt" / "run.log").unlink()
    with pytest.raises(crossings.RunError, match="no run log"):
        read(case, view)


def test_missing_signoff_output_fails(case):
    (case / "extracted.log").unlink()
    with pytest.raises(crossings.RunError, match="no signoff output"):
        read(case, "extracted")


# the view is checked against the blocks that signoff names as schematic
@pytest.mark.parametrize("view, other", [("schematic", "extracted"), ("extracted", "schematic")])
def test_wrong_view_fails(case, view, other):
    shutil.copy(case / f"{other}.log", case / f"{view}.log")
    with pytest.raises(crossings.RunError, match=re.escape(f"in the {view} view")):
        read(case, view)
