#!/usr/bin/env python3
# ============================================================================
# run_flow.py  --  ORFS place and route of lna_wake, slack and violations
# ============================================================================

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from flow import flow_report  # noqa: E402
from flow.flow_report import ReportError  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG        = ROOT / "flow" / "config.mk"
SDC           = ROOT / "flow" / "lna_wake.sdc"
SHELL         = ROOT / "flow" / "lna_wake_shell.sv"
TESTBENCH     = ROOT / "tb" / "lna_wake_tb.sv"
DEFAULT_OUT   = ROOT / "build" / "flow"
PLATFORM      = "ihp-sg13g2"
DESIGN        = "lna_wake"
CORES         = 2
TIMEOUT_MIN   = 20
TOOLS         = ("make", "openroad", "yosys", "klayout", "iverilog", "vvp")
PERIOD_LINE   = re.compile(r"^set clk_period (\S+)\s*$", re.MULTILINE)
TB_FIGURE     = re.compile(r"^(failures|unknown_outputs) = (\d+)\s*$",
                           re.MULTILINE)
TB_SUMMARY    = re.compile(r"^(\d+) passed, (\d+) failed\s*$", re.MULTILINE)
SETTING       = re.compile(r"^[A-Z][A-Z0-9_]*=\S*$")


class FlowError(Exception):
    pass


def log(text):
    print(text, flush=True)


# ----------------------------------------------------------------------------
# Set-up
# ----------------------------------------------------------------------------

def flow_home():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")
    home = Path(home)
    if not (home / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME {home} holds no ORFS Makefile")
    if not (home / "platforms" / PLATFORM).is_dir():
        raise FlowError(f"FLOW_HOME {home} has no platform {PLATFORM}")
    return home


def check_tools():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise FlowError(f"not installed: {' '.join(missing)}")


def cell_models():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FlowError("PDK_ROOT is not set")
    folder = Path(kit) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise FlowError(f"{model}: cell model missing")
    return models


def constraints(out, period):
    """The SDC itself, or a copy in out with another clock period."""
    if period is None:
        return SDC, float(sdc_period(SDC.read_text()))
    text = SDC.read_text()
    sdc_period(text)
    copy = out / SDC.name
    copy.write_text(PERIOD_LINE.sub(f"set clk_period {period:g}", text))
    return copy, period


def sdc_period(text):
    found = PERIOD_LINE.findall(text)
    if len(found) != 1:
        raise FlowError(f"{SDC}: expected one 'set clk_period' line, "
                        f"found {len(found)}")
    return found[0]


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_make(home, out, sdc, settings, timeout_min):
    command = ["make", "-f", str(home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={out}",
               f"NUM_CORES={CORES}", f"SDC_FILE={sdc}", *settings, "finish"]

    # The outer make's flags and job server must not reach the stock flow.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["FLOW_HOME"] = str(home)

    log_path = out / "flow.log"
    with open(log_path, "w") as handle:
        process = subprocess.Popen(command, cwd=out, env=environment,
                                   stdout=handle, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout_min * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"flow timed out after {timeout_min} min "
                            f"(log {log_path})") from None
    if status != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-15:]
        for line in tail:
            print(f"  {line}", file=sys.stderr)
        raise FlowError(f"flow failed with status {status} (log {log_path})")


# ----------------------------------------------------------------------------
# Routed netlist in the testbench
# ----------------------------------------------------------------------------

def routed_testbench(results, out):
    netlist = results / "6_final.v"
    if not netlist.is_file():
        raise FlowError(f"{netlist}: routed netlist missing")
    text = netlist.read_text()
    renamed, count = re.subn(rf"^module {DESIGN}\b", f"module {DESIGN}_routed",
                             text, flags=re.MULTILINE)
    if count != 1:
        raise FlowError(f"{netlist}: module {DESIGN} not found once")
    routed = out / f"{DESIGN}_routed.v"
    routed.write_text(renamed)

    compiled = out / f"{DESIGN}_routed_tb.vvp"
    compile_log = out / "routed_tb.compile.log"
    command = ["iverilog", "-g2012", "-s", f"{DESIGN}_tb", "-o", str(compiled),
               str(TESTBENCH), str(SHELL), str(routed),
               *(str(model) for model in cell_models())]
    with open(compile_log, "w") as handle:
        status = subprocess.call(command, stdout=handle,
                                 stderr=subprocess.STDOUT, timeout=300)
    if status != 0:
        raise FlowError(f"routed netlist does not compile (log {compile_log})")

    result = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True,
                            text=True, timeout=300)
    (out / "routed_tb.log").write_text(result.stdout + result.stderr)
    figures = dict(TB_FIGURE.findall(result.stdout))
    summary = TB_SUMMARY.search(result.stdout)
    if result.returncode != 0 or len(figures) != 2 or not summary:
        raise FlowError(f"routed netlist testbench did not finish "
                        f"(log {out / 'routed_tb.log'})")
    failures = int(figures["failures"])
    unknown = int(figures["unknown_outputs"])
    log(f"routed netlist testbench: {summary.group(1)} checks passed, "
        f"{failures} failed, {unknown} unknown outputs")
    if failures or unknown:
        raise FlowError("routed netlist fails the sequencer testbench")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="run_flow")
    parser.add_argument("--period", type=float,
                        help="clock period in ns in place of the SDC's own")
    parser.add_argument("--out", type=Path,
                        help="work folder (default build/flow)")
    parser.add_argument("--set", action="append", default=[],
                        metavar="NAME=VALUE",
                        help="ORFS variable for a known-answer run")
    parser.add_argument("--timeout", type=float, default=TIMEOUT_MIN,
                        help=f"minutes for the flow (default {TIMEOUT_MIN})")
    arguments = parser.parse_args(argv)

    for setting in arguments.set:
        if not SETTING.match(setting):
            parser.error(f"--set {setting}: expected NAME=VALUE")
    if (arguments.period is not None or arguments.set) and not arguments.out:
        parser.error("a run with --period or --set needs its own --out")
    out = (arguments.out or DEFAULT_OUT).resolve()
    if ROOT / "build" not in out.parents:
        parser.error(f"--out {out}: the work folder must lie under build/")

    try:
        home = flow_home()
        check_tools()
        cell_models()

        # Every run starts clean, so no stale step is taken as done.
        if out.exists():
            shutil.rmtree(out)
        out.mkdir(parents=True)
        sdc, period = constraints(out, arguments.period)
        log(f"flow: ORFS finish of {DESIGN} on {PLATFORM}, clock {period:g} "
            f"ns, {CORES} cores, work in {out}")
        for setting in arguments.set:
            log(f"flow: with {setting}")

        start = time.monotonic()
        run_make(home, out, sdc, arguments.set, arguments.timeout)
        log(f"flow wall time: {time.monotonic() - start:.0f} s")

        tail = Path(PLATFORM) / DESIGN / "base"
        reports = out / "reports" / tail
        logs = out / "logs" / tail
        results = out / "results" / tail

        # slack at each corner, against the flow's own worst
        slacks = flow_report.corner_slacks(reports / flow_report.CORNER_REPORT)
        finish_path = logs / flow_report.FINISH_METRICS
        finish = flow_report.read_metrics(finish_path)
        flow_report.check_against_metrics(slacks, finish, finish_path)
        for (corner, check), value in slacks.items():
            log(f"{check} slack at {corner}: {value:.3f} ns")

        # routing and antenna violations
        violations = flow_report.route_violations(reports, logs)
        log(f"routing DRC violations: {violations.drc} (detailed router, "
            f"{flow_report.DRC_REPORT} and {flow_report.ROUTE_METRICS})")
        log(f"antenna violations: {violations.antenna} (check_antennas after "
            f"routing, {flow_report.ROUTE_LOG} and {flow_report.ROUTE_METRICS})")

        # size
        cells = flow_report.metric(
            finish, "finish__design__instance__count__stdcell", finish_path,
            int)
        area = flow_report.metric(
            finish, "finish__design__instance__area__stdcell", finish_path)
        width, height = flow_report.die_size(results / "6_final.def")
        log(f"standard cells without fill: {cells}, {area:.1f} um2, "
            f"die {width:g} by {height:g} um")

        routed_testbench(results, out)
        worst = flow_report.worst_slack(slacks)
    except (FlowError, ReportError, OSError, subprocess.SubprocessError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    log(f"slack_ns = {worst:.3f}")
    log(f"violations = {violations.total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
