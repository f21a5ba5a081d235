# ============================================================================
# test_kit_deck.py  --  antenna and density reports of the kit's decks
# ============================================================================

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from tools import kit_deck  # noqa: E402
from tools.kit_deck import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "kit_deck"


def edited(tmp_path, case, old, new, count=1):
    text = (CASES / case).read_text()
    assert text.count(old) == count
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def swapped_items(tmp_path, case):
    text = (CASES / case).read_text()
    items = re.findall(r"  <item>.*?</item>\n", text, re.S)
    assert len(items) == 2
    path = tmp_path / case
    path.write_text(text.replace(items[0] + items[1], items[1] + items[0]))
    return path


# ----------------------------------------------------------------------------
# Antenna
# ----------------------------------------------------------------------------

def test_antenna_violations_known():
    found = kit_deck.read_report(CASES / "antenna_violations.lyrdb", "antenna", "kerf_lna")
    assert [v.rule for v in found] == ["Ant.b_TopMetal1", "Ant.b_TopMetal2"]
    assert found[0].box == (181.24, 17.0, 181.37, 22.0)
    assert found[0].ratio == pytest.approx(421.49, abs=0.01)
    assert found[1].ratio == pytest.approx(437.48, abs=0.01)


@pytest.mark.parametrize("order", ["as_written", "swapped"])
def test_antenna_highest_ratio_in_either_order(tmp_path, order):
    path = CASES / "antenna_violations.lyrdb"
    if order == "swapped":
        path = swapped_items(tmp_path, "antenna_violations.lyrdb")
    found = kit_deck.read_report(path, "antenna", "kerf_lna")
    highest = kit_deck.worst(found)
    assert highest.rule == "Ant.b_TopMetal2"
    assert highest.ratio == pytest.approx(437.48, abs=0.01)


def test_antenna_clean():
    assert kit_deck.read_report(CASES / "antenna_clean.lyrdb", "antenna", "kerf_lna") == []
    assert kit_deck.worst([]) is None


def test_antenna_report_without_cumulative_rules_fails(tmp_path):
    path = edited(tmp_path, "antenna_clean.lyrdb", "<name>Ant.b_TopMetal2</name>", "<name>Ant.x</name>")
    with pytest.raises(ReportError, match="Ant.b_TopMetal2"):
        kit_deck.read_report(path, "antenna", "kerf_lna")


def test_antenna_item_without_its_ratio_fails(tmp_path):
    path = edited(tmp_path, "antenna_violations.lyrdb", "[#sum_m1_tm2]", "[#other]")
    with pytest.raises(ReportError, match="cumulative ratio"):
        kit_deck.read_report(path, "antenna", "kerf_lna")


# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------

def test_density_violations_known():
    found = kit_deck.read_report(CASES / "density_violations.lyrdb", "density", "kerf_lna")
    assert [v.rule for v in found] == ["AFil.g", "M1.j"]
    assert found[0].box == (0.0, 0.0, 262.0, 346.89)
    assert found[0].detail == "density 3.001 %"
    assert found[1].detail == "density 3.873 %"
    assert kit_deck.worst(found) is None


def test_report_of_the_other_deck_fails():
    with pytest.raises(ReportError, match="density.drc"):
        kit_deck.read_report(CASES / "antenna_clean.lyrdb", "density", "kerf_lna")


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        kit_deck.read_report(tmp_path / "none.lyrdb", "antenna", "kerf_lna")


def test_truncated_report_fails(tmp_path):
    text = (CASES / "antenna_violations.lyrdb").read_text()
    path = tmp_path / "cut.lyrdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(ReportError):
        kit_deck.read_report(path, "antenna", "kerf_lna")


def test_other_top_cell_fails():
    with pytest.raises(ReportError, match="top cell"):
        kit_deck.read_report(CASES / "antenna_clean.lyrdb", "antenna", "lna_core")


def test_item_without_place_fails(tmp_path):
    path = edited(tmp_path, "density_violations.lyrdb", "polygon: (0,0;0,346.89;262,346.89;262,0)",
                  "text: 'somewhere'", count=2)
    with pytest.raises(ReportError, match="no place"):
        kit_deck.read_report(path, "density", "kerf_lna")


def test_undeclared_rule_fails(tmp_path):
    path = edited(tmp_path, "density_violations.lyrdb", "<category>'M1.j'</category>",
                  "<category>'M9.j'</category>")
    with pytest.raises(ReportError, match="M9.j"):
        kit_deck.read_report(path, "density", "kerf_lna")


def test_run_without_the_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ReportError, match="PDK_ROOT"):
        kit_deck.run_deck("antenna", str(tmp_path / "x.gds"), "kerf_lna", tmp_path / "run")


def test_main_fails_without_a_layout(tmp_path, capsys):
    status = kit_deck.main(["kit_deck.py", "antenna", str(tmp_path / "none.gds"), "kerf_lna",
                            str(tmp_path / "run")])
    assert status == 1
    assert "kit_deck:" in capsys.readouterr().err
