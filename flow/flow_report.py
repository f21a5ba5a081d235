# ============================================================================
# flow_report.py  --  slack and violations from the ORFS reports
# ============================================================================

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CORNERS          = ("slow", "fast")
CHECKS           = {"setup": "max", "hold": "min"}

CORNER_REPORT    = "6_corner_slack.rpt"
FINISH_METRICS   = "6_report.json"
ROUTE_METRICS    = "5_2_route.json"
ROUTE_LOG        = "5_2_route.log"
DRC_REPORT       = "5_route_drc.rpt"

# The corner report prints three decimals, the metrics full precision.
METRIC_TOLERANCE = 0.0006

SECTION    = re.compile(r"^== corner (\S+) (\S+)\s*$")
SLACK      = re.compile(r"^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER     = re.compile(r"^Corner: (\S+)\s*$")
PATH_TYPE  = re.compile(r"^Path Type: (\S+)\s*$")
VIOLATION  = re.compile(r"^\s*violation type: \S")
ANTENNA    = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$")
DIE_AREA   = re.compile(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;")
DEF_UNITS  = re.compile(r"^UNITS DISTANCE MICRONS (\d+) ;")


class ReportError(Exception):
    pass


@dataclass
class Violations:
    drc:     int
    antenna: int

    @property
    def total(self):
        return self.drc + self.antenna


# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

def read_lines(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: report missing")
    return path.read_text(errors="replace").splitlines()


def read_metrics(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: metrics missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: metrics unreadable ({error})") from None


def metric(metrics, key, path, kind=float):
    if key not in metrics:
        raise ReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: metric {key} is not a number ({value!r})")
    if not math.isfinite(value):
        raise ReportError(f"{path}: metric {key} is {value}")
    if kind is int and value != int(value):
        raise ReportError(f"{path}: metric {key} is not a count ({value})")
    return kind(value)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def corner_slacks(path, corners=CORNERS):
    """Worst slack of each (corner, check) in the corner report."""
    found = {}
    key = None
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        header = SECTION.match(line)
        if header:
            corner, check = header.groups()
            if corner not in corners or check not in CHECKS:
                raise ReportError(f"{where}: unknown section '{line.strip()}'")
            key = (corner, check)
            if key in found:
                raise ReportError(f"{where}: section repeated")
            found[key] = []
            continue
        if not line.strip():
            continue
        if key is None:
            raise ReportError(f"{where}: text before the first section")
        if "No paths found" in line:
            raise ReportError(f"{where}: no {key[1]} path at corner {key[0]}")

        corner_line = CORNER.match(line)
        if corner_line and corner_line.group(1) != key[0]:
            raise ReportError(f"{where}: path of corner {corner_line.group(1)} "
                              f"under corner {key[0]}")
        path_type = PATH_TYPE.match(line)
        if path_type and path_type.group(1) != CHECKS[key[1]]:
            raise ReportError(f"{where}: {path_type.group(1)} path under "
                              f"{key[1]}")

        if "slack" in line and "(" in line:
            slack = SLACK.match(line)
            if not slack:
                raise ReportError(f"{where}: unreadable slack line "
                                  f"'{line.strip()}'")
            text, state = slack.groups()
            violated = state == "VIOLATED"
            if violated != text.startswith("-"):
                raise ReportError(f"{where}: slack {text} marked {state}")
            value = float(text)
            if violated and value == 0:
                raise ReportError(f"{where}: slack violated by less than the "
                                  f"report's last digit")
            found[key].append(value)

    slacks = {}
    for corner in corners:
        for check in CHECKS:
            values = found.get((corner, check))
            if values is None:
                raise ReportError(f"{path}: no {check} section for corner "
                                  f"{corner}")
            if not values:
                raise ReportError(f"{path}: no slack in the {check} section "
                                  f"of corner {corner}")
            slacks[(corner, check)] = min(values)
    return slacks


def check_against_metrics(slacks, metrics, path):
    """The corner report must agree with the flow's own worst slack."""
    for check in CHECKS:
        flow_value = metric(metrics, f"finish__timing__{check}__ws", path)
        corner_value = min(value for (corner, kind), value in slacks.items()
                           if kind == check)
        if abs(flow_value - corner_value) > METRIC_TOLERANCE:
            raise ReportError(f"{path}: worst {check} slack {flow_value:.4f} "
                              f"ns, corner report {corner_value:.3f} ns")


def worst_slack(slacks):
    if not slacks:
        raise ReportError("no slack read")
    return min(slacks.values())


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def drc_count(path):
    """Violations listed by the detailed router, one 'violation type' each."""
    count = 0
    for number, line in enumerate(read_lines(path), 1):
        if VIOLATION.match(line):
            count += 1
        elif "violation" in line.lower():
            raise ReportError(f"{path}:{number}: unreadable line "
                              f"'{line.strip()}'")
    return count


def antenna_count(path):
    """Net violations of the last antenna check in the route log."""
    count = None
    for line in read_lines(path):
        if "ANT-0002" in line:
            found = ANTENNA.search(line)
            if not found:
                raise ReportError(f"{path}: unreadable antenna line "
                                  f"'{line.strip()}'")
            count = int(found.group(1))
    if count is None:
        raise ReportError(f"{path}: no antenna check")
    return count


def route_violations(reports, logs):
    reports, logs = Path(reports), Path(logs)
    metrics_path = logs / ROUTE_METRICS
    metrics = read_metrics(metrics_path)
    drc = metric(metrics, "detailedroute__route__drc_errors", metrics_path, int)
    antenna = metric(metrics, "detailedroute__antenna__violating__nets",
                     metrics_path, int)

    listed = drc_count(reports / DRC_REPORT)
    if listed != drc:
        raise ReportError(f"{reports / DRC_REPORT}: {listed} violations "
                          f"listed, {drc} in {metrics_path}")
    logged = antenna_count(logs / ROUTE_LOG)
    if logged != antenna:
        raise ReportError(f"{logs / ROUTE_LOG}: {logged} antenna violations, "
                          f"{antenna} in {metrics_path}")
    return Violations(drc, antenna)


# ----------------------------------------------------------------------------
# Size
# ----------------------------------------------------------------------------

def die_size(path):
    """Die width and height in um from the final DEF."""
    units = None
    for line in read_lines(path):
        found = DEF_UNITS.match(line)
        if found:
            units = int(found.group(1))
        found = DIE_AREA.match(line)
        if found:
            if not units:
                raise ReportError(f"{path}: DIEAREA before UNITS")
            x1, y1, x2, y2 = (int(value) for value in found.groups())
            return (x2 - x1) / units, (y2 - y1) / units
    raise ReportError(f"{path}: no DIEAREA")
