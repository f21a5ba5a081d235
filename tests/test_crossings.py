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
    ("schematic", "full"):   ["tt", "14.90", "15.18", "-11.46", "2.30", "3.70", "0.058", "1.506", "0.489", "12.94",
                              "none"],
    ("extracted", "full"):   ["tt", "15.16", "15.45", "-13.13", "2.21", "3.94", "0.064", "1.139", "0.490", "12.96",
                              "none"],
    ("schematic", "listen"): ["tt", "13.39", "14.03", "-10.52", "3.12", "4.75", "0.045", "1.409", "0.569", "6.40",
                              "none"],
    ("extracted", "listen"): ["tt", "13.68", "14.30", "-11.46", "3.02", "4.94", "0.046", "1.103", "0.569", "6.41",
                              "none"],
}
CORE_TT        = ["tt", "22.1", "2.72", "0.371", "0.263", "0.031", "0.111", "0.483", "0.349"]
BIAS_TT        = ["tt", "0.184", "0.373", "0.187", "0.409", "0.540"]
LISTEN_CORE_TT = ["tt", "17.5", "1.22", "0.356", "0.360", "0.052", "0.220", "0.450", "0.389"]
LISTEN_BIAS_TT = ["tt", "0.320", "0.497", "0.311", "0.523", "0.428"]
DRAWN          = ["lna_core", "lna_bias", "lna_ctrl"]


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "tt")
    return tmp_path / "tt"


def read(folder, view, mode="full"):
    return crossings.read_corner(folder / view, "tt", crossings.abouts(), view, mode)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Known runs
# ----------------------------------------------------------------------------

def test_known_schematic_row():
    result = read(CASE, "schematic")
    assert crossings.judged_rows([("tt", result)]) == [JUDGED_TT["schematic", "full"]]
    assert crossings.device_rows([("tt", result)]) == ([CORE_TT], [BIAS_TT])
    assert crossings.least_margin(result["probe"]) == ("M2A", pytest.approx(0.031082, abs=1e-6))
    assert result["schematic_cells"] == DRAWN
    assert result["limits"]["gain"] == "at least 12, at most 18 dB"
    assert result["stretch"] == ["nf_stretch", "s11_stretch"]


def test_known_extracted_row_has_no_probe():
    result = read(CASE, "extracted")
    assert crossings.judged_rows([("tt", result)]) == [JUDGED_TT["extracted", "full"]]
    assert "probe" not in result
    assert result["schematic_cells"] == []
    with pytest.raises(KeyError):
        crossings.device_rows([("tt", result)])


@pytest.mark.parametrize("view", ["schematic", "extracted"])
def test_known_listen_row(view):
    result = read(CASE, view, "listen")
    assert crossings.judged_rows([("tt", result)]) == [JUDGED_TT[view, "listen"]]
    assert result["limits"]["gain"] == "at least 9, at most 18 dB"
    assert result["limits"]["nf"] == "at most 4 dB"
    assert result["stretch"] == []
    assert result["gain_least"] < result["gain_greatest"]


def test_known_listen_probe():
    result = read(CASE, "schematic", "listen")
    assert crossings.device_rows([("tt", result)]) == ([LISTEN_CORE_TT], [LISTEN_BIAS_TT])
    assert crossings.least_margin(result["probe"]) == ("M2A", pytest.approx(0.052169, abs=1e-6))
    assert result["probe"]["i3_ma"] == pytest.approx(1.22073, abs=1e-5)
    assert read(CASE, "schematic")["probe"]["i3_ma"] == pytest.approx(2.72201, abs=1e-5)


def test_missed_row_is_listed(case):
    edit(case / "schematic" / "spec" / "table.md",
         "| -11.465 | met on the schematic |", "| -11.465 | missed on the schematic |")
    assert read(case, "schematic")["missed"] == ["s11"]


def test_missed_row_of_extracted_view_is_listed(case):
    edit(case / "extracted" / "spec" / "table.md", "| -13.131 | met |", "| -13.131 | missed |")
    assert read(case, "extracted")["missed"] == ["s11"]
    assert read(case, "extracted", "listen")["missed"] == []


def test_missed_listen_row_is_listed(case):
    edit(case / "extracted" / "spec" / "table.md", "| -11.456 | met |", "| -11.456 | missed |")
    assert read(case, "extracted", "listen")["missed"] == ["listen_s11"]
    assert read(case, "extracted")["missed"] == []
    assert crossings.missed_binding(case / "extracted" / "spec", "extracted") == ["listen_s11"]


def test_missed_stretch_row_is_listed_apart(case):
    edit(case / "schematic" / "spec" / "table.md",
         "| met on the schematic (stretch) |", "| missed on the schematic (stretch) |")
    result = read(case, "schematic")
    assert result["missed"] == []
    assert result["stretch_missed"] == ["nf_stretch"]
    assert crossings.missed_binding(case / "schematic" / "spec", "schematic") == []


@pytest.mark.parametrize("view, closing", [
    ("extracted", "Configured netlists"),
    ("extracted", "Extracted netlists"),
])
def test_closing_line_of_extracted_view(case, view, closing):
    edit(case / f"{view}.log", "Configured netlists", closing)
    assert read(case, view)["schematic_cells"] == []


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


def test_listen_rows_are_known():
    names = set(crossings.abouts().values())
    for mode, prefix in crossings.MODES.items():
        assert {prefix + row for row in crossings.ROWS} <= names
        assert prefix + "nf_mismatch" in names
        assert crossings.mismatch_count(mode) == 10


def test_benches_of_both_modes():
    assert crossings.bench_names("extracted") == ["ac", "noise", "sp", "listen_ac", "listen_noise", "listen_sp"]
    assert crossings.bench_names("schematic")[-1] == "listen_probe"
    assert [crossings.mode_of(row) for row in ("nf", "listen_nf", "i3_mismatch", "listen_i3")] == \
        ["full", "listen", "full", "listen"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    results = [("a", {"s11": -9.0, "gain_least": 14.0}), ("b", {"s11": -11.0, "gain_least": 12.5})][::order]
    assert crossings.worst(results, "s11", max) == ("a", -9.0)
    assert crossings.worst(results, "gain_least", min) == ("b", 12.5)


def test_rounded_zero_has_no_sign():
    assert crossings.fixed(-0.0004, 3) == "0.000"
    assert crossings.fixed(-0.0006, 3) == "-0.001"
    assert crossings.fixed(0.0584, 3) == "0.058"


# ----------------------------------------------------------------------------
# Runs that must fail
# ----------------------------------------------------------------------------

MISSING = [
    ("schematic", "spec/values.csv", "s11,tt,-11.46495,dB,schematic\n", ""),
    ("schematic", "spec/values.csv", "gain,tt,15.18163,dB,schematic\n", ""),
    ("schematic", "spec/ac/tt/run.log", "cx_pf = 1.5058020000e+00\n", ""),
    ("schematic", "spec/sp/tt/run.log", "idd_ma = 1.2936168278e+01\n", ""),
    ("schematic", "spec/probe/tt/run.log", "gm1_ms = 2.2138856086e+01\n", ""),
    ("schematic", "spec/probe/tt/run.log", "margin_mo3 = 5.4001631596e-01\n", ""),
    ("schematic", "schematic.log", "Not a sign-off. Schematic of lna_core, lna_bias, lna_ctrl;", "Not a sign-off;"),
    ("extracted", "spec/sp/tt/run.log", "rfout_dc = 4.8960895194e-01\n", ""),
    ("extracted", "spec/values.csv", "coupling,tt,0.06417,dB,configured\n", ""),
    ("extracted", "extracted.log", "Not a sign-off.", "Done."),
]

GARBLED = [
    ("schematic", "spec/values.csv", "nf,tt,2.2966994786,dB", "nf,tt,2.29.66,dB"),
    ("schematic", "spec/values.csv", "stability,tt,3.6955415055,,schematic", "stability,tt,nan,,schematic"),
    ("schematic", "spec/values.csv", "s11,tt,-11.46495,dB,schematic", "s11,tt,-11.46495"),
    ("schematic", "spec/values.csv", "s11,tt,-11.46495,dB,schematic", "s11,tt,-11.46495,dB,schematic,1"),
    ("schematic", "spec/probe/tt/run.log", "i3_ma = 2.7220081292e+00", "i3_ma = 2.7220081292e+00 mA"),
    ("schematic", "spec/probe/tt/run.log", "margin_m2b = 1.1070036137e-01", "margin_m2b = nan"),
    ("schematic", "spec/sp/tt/run.log", "idd_ma = 1.2936168278e+01", "idd_ma = "),
    ("schematic", "spec/table.md", "| met on the schematic |", "| not measured |"),
    ("schematic", "spec/table.md", "| Rollett stability", "| Rollett stab"),
    ("schematic", "spec/table.md", "| Follower current I3, no limit", "| Follower current"),
    ("extracted", "spec/ac/tt/run.log", "cx_pf = 1.1392040000e+00", "cx_pf = 1.139 pF"),
    ("extracted", "spec/table.md", "| met |", "| passed |"),
]

# status and netlist forms that belong to the other view
OTHER_VIEW = [
    ("schematic", "spec/table.md", "| met on the schematic |", "| met |"),
    ("extracted", "spec/table.md", "| met |", "| met on the schematic |"),
    ("extracted", "spec/values.csv", "nf,tt,2.20932775,dB,configured", "nf,tt,2.20932775,dB,schematic"),
    ("schematic", "spec/values.csv", "nf,tt,2.2966994786,dB,schematic", "nf,tt,2.2966994786,dB,configured"),
]

LISTEN_BAD = [
    ("schematic", "spec/listen_probe/tt/run.log", "i3_ma = 1.2207335515e+00\n", ""),
    ("extracted", "spec/values.csv", "listen_s11,tt,-11.45596,dB,configured\n", ""),
    ("extracted", "spec/values.csv", "listen_gain,tt,13.68365,dB,configured\n", ""),
    ("extracted", "spec/listen_sp/tt/run.log", "idd_ma = 6.4145758601e+00", "idd_ma = 6.41 mA"),
    ("extracted", "spec/listen_ac/tt/run.log", "cx_pf = 1.1031400000e+00", "cx_pf = nan"),
    ("extracted", "spec/table.md", "| -11.456 | met |", "| -11.456 | |"),
]


def located(case, view, name):
    return case / name if "/" not in name else case / view / name


@pytest.mark.parametrize("view, name, old, new", MISSING + GARBLED + OTHER_VIEW)
def test_bad_run_fails(case, view, name, old, new):
    edit(located(case, view, name), old, new)
    with pytest.raises(crossings.RunError):
        read(case, view)


@pytest.mark.parametrize("view, name, old, new", LISTEN_BAD)
def test_bad_listen_run_fails(case, view, name, old, new):
    edit(located(case, view, name), old, new)
    with pytest.raises(crossings.RunError):
        read(case, view, "listen")


@pytest.mark.parametrize("view, old, new", [
    ("extracted", "Configured netlists;", "Configured netlist;"),
    ("extracted", "Configured netlists;", "Configured netlists,"),
    ("extracted", "Not a sign-off. Configured", "Not a sign-off. Measured"),
    ("extracted", "; runs in build/crossings/extracted/tt/spec", "; runs in"),
    ("schematic", "lna_bias, lna_ctrl;", "lna_bias, lna_ctrl"),
    ("schematic", "Schematic of lna_core", "Schematic of: lna_core"),
])
def test_garbled_closing_line_fails(case, view, old, new):
    edit(case / f"{view}.log", old, new)
    with pytest.raises(crossings.RunError, match="unparsed closing line"):
        read(case, view)


def test_second_closing_line_fails(case):
    log = case / "extracted.log"
    log.write_text(log.read_text() + "Not a sign-off. Configured netlists; runs in elsewhere\n")
    with pytest.raises(crossings.RunError, match="2 closing lines"):
        read(case, "extracted")


def test_figure_printed_twice_fails(case):
    log = case / "schematic" / "spec" / "probe" / "tt" / "run.log"
    log.write_text(log.read_text() + "margin_m1 = 0.3\n")
    with pytest.raises(crossings.RunError, match="margin_m1 printed 2 times"):
        read(case, "schematic")


@pytest.mark.parametrize("view, bench, mode", [
    ("schematic", "probe", "full"), ("schematic", "ac", "full"), ("extracted", "sp", "full"),
    ("schematic", "listen_probe", "listen"), ("extracted", "listen_sp", "listen"),
])
def test_missing_log_fails(case, view, bench, mode):
    (case / view / "spec" / bench / "tt" / "run.log").unlink()
    with pytest.raises(crossings.RunError, match="no run log"):
        read(case, view, mode)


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


def test_drawn_block_from_schematic_in_extracted_view_fails(case):
    edit(case / "extracted.log", "Configured netlists;", "Schematic of lna_bias;")
    with pytest.raises(crossings.RunError, match="lna_bias ran from its schematic in the extracted view"):
        read(case, "extracted")


# signoff sim exits with 1 for a missed row and for a failed run alike
def test_exit_without_missed_row_fails(case):
    spec = case / "extracted" / "spec"
    crossings.explained(0, spec, "extracted", ["signoff", "sim"])
    with pytest.raises(crossings.RunError, match="missed no row"):
        crossings.explained(1, spec, "extracted", ["signoff", "sim"])


def test_exit_with_missed_row_is_read_on(case):
    edit(case / "extracted" / "spec" / "table.md", "| -13.131 | met |", "| -13.131 | missed |")
    crossings.explained(1, case / "extracted" / "spec", "extracted", ["signoff", "sim"])
