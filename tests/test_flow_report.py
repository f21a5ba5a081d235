# ============================================================================
# test_flow_report.py  --  flow slack and violations on report excerpts
# ============================================================================

import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flow import flow_report, run_flow  # noqa: E402
from flow.flow_report import ReportError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"

MET_SLACKS = {
    ("slow", "setup"): 22.182,
    ("slow", "hold"):  0.372,
    ("fast", "setup"): 22.666,
    ("fast", "hold"):  0.125,
}


def edited(tmp_path, case, old, new, count=1):
    text = (CASES / case).read_text()
    assert text.count(old) == count
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_known_slack():
    slacks = flow_report.corner_slacks(CASES / "corner_met.rpt")
    assert slacks == MET_SLACKS
    assert flow_report.worst_slack(slacks) == 0.125


@pytest.mark.parametrize("case", ["corner_negative_last.rpt",
                                  "corner_negative_first.rpt"])
def test_negative_slack_is_worst_in_either_order(case):
    slacks = flow_report.corner_slacks(CASES / case)
    assert slacks[("slow", "setup")] == -8.008
    assert slacks[("fast", "setup")] == -7.564
    assert slacks[("fast", "hold")] == 0.072
    assert flow_report.worst_slack(slacks) == -8.008


@pytest.mark.parametrize("old", ["27.173   slack (MET)",
                                 "22.182   slack (MET)"])
def test_violated_path_is_worst_before_or_after_a_met_one(tmp_path, old):
    path = edited(tmp_path, "corner_met.rpt", old, "-1.250   slack (VIOLATED)")
    slacks = flow_report.corner_slacks(path)
    assert slacks[("slow", "setup")] == -1.250
    assert flow_report.worst_slack(slacks) == -1.250


def test_worst_slack_ignores_corner_order():
    slacks = {("slow", "setup"): 0.9, ("fast", "hold"): -0.2}
    assert flow_report.worst_slack(slacks) == -0.2
    assert flow_report.worst_slack(dict(reversed(slacks.items()))) == -0.2


def test_metrics_agree_with_corner_report():
    slacks = flow_report.corner_slacks(CASES / "corner_met.rpt")
    path = CASES / "finish_met.json"
    flow_report.check_against_metrics(slacks, flow_report.read_metrics(path),
                                      path)


def test_metrics_that_disagree_fail():
    slacks = dict(MET_SLACKS)
    slacks[("fast", "hold")] = 0.200
    path = CASES / "finish_met.json"
    with pytest.raises(ReportError, match="worst hold slack"):
        flow_report.check_against_metrics(
            slacks, flow_report.read_metrics(path), path)


def test_missing_metric_fails(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": 22.1821}))
    with pytest.raises(ReportError, match="no metric"):
        flow_report.check_against_metrics(
            MET_SLACKS, flow_report.read_metrics(path), path)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        flow_report.corner_slacks(tmp_path / flow_report.CORNER_REPORT)


def test_garbled_slack_line_fails():
    with pytest.raises(ReportError, match="unreadable slack line"):
        flow_report.corner_slacks(CASES / "corner_garbled.rpt")


@pytest.mark.parametrize("old, new, message", [
    ("0.372   slack (MET)", "-0.372   slack (MET)", "marked MET"),
    ("0.372   slack (MET)", "0.372   slack (VIOLATED)", "marked VIOLATED"),
    ("0.372   slack (MET)", "-0.000   slack (VIOLATED)", "last digit"),
    ("0.372   slack (MET)", "No paths found.", "no hold path"),
    ("Path Type: min\nCorner: fast", "Path Type: min\nCorner: slow",
     "under corner fast"),
    ("Path Type: min\nCorner: fast", "Path Type: max\nCorner: fast",
     "max path under hold"),
    ("== corner fast hold", "== corner typ hold", "unknown section"),
])
def test_inconsistent_report_fails(tmp_path, old, new, message):
    path = edited(tmp_path, "corner_met.rpt", old, new)
    with pytest.raises(ReportError, match=message):
        flow_report.corner_slacks(path)


def test_missing_section_fails(tmp_path):
    text = (CASES / "corner_met.rpt").read_text()
    path = tmp_path / "corner_cut.rpt"
    path.write_text(text.split("== corner fast hold")[0])
    with pytest.raises(ReportError, match="no hold section for corner fast"):
        flow_report.corner_slacks(path)


def test_section_without_slack_fails(tmp_path):
    text = (CASES / "corner_met.rpt").read_text()
    path = tmp_path / "corner_cut.rpt"
    path.write_text(text.split("            0.125   slack (MET)")[0])
    with pytest.raises(ReportError, match="no slack in the hold section"):
        flow_report.corner_slacks(path)


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_clean_route():
    folder = CASES / "route_clean"
    violations = flow_report.route_violations(folder, folder)
    assert (violations.drc, violations.antenna) == (0, 0)


def test_known_violation_count():
    folder = CASES / "route_violations"
    violations = flow_report.route_violations(folder, folder)
    assert (violations.drc, violations.antenna) == (4, 1)
    assert violations.total == 5


@pytest.mark.parametrize("name", [flow_report.ROUTE_METRICS,
                                  flow_report.ROUTE_LOG,
                                  flow_report.DRC_REPORT])
def test_missing_route_file_fails(tmp_path, name):
    folder = tmp_path / "route"
    shutil.copytree(CASES / "route_violations", folder)
    (folder / name).unlink()
    with pytest.raises(ReportError, match="missing"):
        flow_report.route_violations(folder, folder)


@pytest.mark.parametrize("name, old, new, message", [
    (flow_report.DRC_REPORT, "violation type: Metal Spacing\n", "", "listed"),
    (flow_report.DRC_REPORT, "violation type: Metal Spacing\n",
     "violation tpye: Metal Spacing\n", "unreadable line"),
    (flow_report.ROUTE_LOG, "Found 1 net violations.", "Found one net violations.",
     "unreadable antenna line"),
    (flow_report.ROUTE_LOG, "Found 1 net violations.", "Found 0 net violations.",
     "antenna violations"),
    (flow_report.ROUTE_METRICS, '"detailedroute__route__drc_errors": 4',
     '"detailedroute__route__drc_errors": "4"', "not a number"),
    (flow_report.ROUTE_METRICS, '"detailedroute__antenna__violating__nets": 1,',
     "", "no metric"),
])
def test_inconsistent_route_reports_fail(tmp_path, name, old, new, message):
    folder = tmp_path / "route"
    shutil.copytree(CASES / "route_violations", folder)
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(ReportError, match=message):
        flow_report.route_violations(folder, folder)


def test_log_without_antenna_check_fails(tmp_path):
    folder = tmp_path / "route"
    shutil.copytree(CASES / "route_clean", folder)
    log = folder / flow_report.ROUTE_LOG
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                           if "ANT-" not in line))
    with pytest.raises(ReportError, match="no antenna check"):
        flow_report.route_violations(folder, folder)


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

DEF_HEAD = """VERSION 5.8 ;
DESIGN lna_wake ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 95540 95540 ) ;
"""


def test_die_size(tmp_path):
    path = tmp_path / "final.def"
    path.write_text(DEF_HEAD)
    assert flow_report.die_size(path) == (95.54, 95.54)


def test_die_size_without_area_fails(tmp_path):
    path = tmp_path / "final.def"
    path.write_text(DEF_HEAD.replace("DIEAREA", "DIEBOX"))
    with pytest.raises(ReportError, match="no DIEAREA"):
        flow_report.die_size(path)


# ----------------------------------------------------------------------------
# Flow script
# ----------------------------------------------------------------------------

@pytest.fixture
def fake_flow(tmp_path):
    home = tmp_path / "orfs"
    (home / "platforms" / run_flow.PLATFORM).mkdir(parents=True)
    out = tmp_path / "work"
    out.mkdir()
    return home, out


def test_failed_flow_step_raises(fake_flow):
    home, out = fake_flow
    (home / "Makefile").write_text("finish:\n\t@echo step failed; exit 3\n")
    with pytest.raises(run_flow.FlowError, match="status 2"):
        run_flow.run_make(home, out, run_flow.SDC, [], 1)


def test_flow_time_out_raises(fake_flow):
    home, out = fake_flow
    (home / "Makefile").write_text("finish:\n\tsleep 60\n")
    with pytest.raises(run_flow.FlowError, match="timed out"):
        run_flow.run_make(home, out, run_flow.SDC, [], 0.02)


def test_script_without_flow_home_prints_no_figure(monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run_flow.main([]) == 1
    captured = capsys.readouterr()
    assert "FLOW_HOME" in captured.err
    assert " = " not in captured.out
