# ============================================================================
# test_cancel_corner.py  --  cancel and coupling figures on ideal stages
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = Path("tests") / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


# The cases include the bench bodies by paths from the project's root, and
# the ac body writes its curves, so each runs in a copy of both folders.
def run_case(name, folder):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    for part in ("benches", CASES):
        shutil.copytree(ROOT / part, folder / part)
    result = subprocess.run([ngspice, "-b", str(CASES / name)], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def test_cancelling_ratio_leaves_no_residue(tmp_path):
    figures = run_case("cancel_ideal.sp", tmp_path)
    assert figures["cancel_300"] < 1e-9
    assert figures["cancel_960"] < 1e-9


# gm2/gm3 = 3 against the 6 that cancels: |gm3 (1 + R_F/RS) - gm2| over
# |gm2 + gm3 (gm1 R_F - 1)| is 30 mS / 70 mS
@pytest.mark.parametrize("name", ["cancel_300", "cancel_960"])
def test_ratio_off_by_two_reads_three_sevenths(name, tmp_path):
    assert abs(run_case("cancel_ideal_off.sp", tmp_path)[name] - 3 / 7) < 1e-6


# 20 dB with a 10 MHz single pole: 30 MHz lies 10 log10(1 + 1/9) below the band
def test_single_pole_drop_and_corner(tmp_path):
    figures = run_case("coupling_highpass.sp", tmp_path)
    assert abs(figures["lf_drop_db"] - 10 * math.log10(10 / 9)) < 0.01
    assert abs(figures["lf_corner_hz"] / 10.0e6 - 1) < 0.01
