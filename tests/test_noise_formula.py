# ============================================================================
# test_noise_formula.py  --  noise-bench formula on known answers
# ============================================================================

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
BENCH   = ROOT / "benches" / "noise.inc"
FORMULA = ("let source_noise", "let excess", "let nf =")
FIGURE  = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def formula_lines(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    found = [line for line in lines if line.startswith(FORMULA)]
    assert len(found) == len(FORMULA), f"{path.name} lacks the noise formula"
    return found


def run_deck(name):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    result = subprocess.run([ngspice, "-b", name], cwd=CASES,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


# the known-answer decks must carry the bench's own formula
@pytest.mark.parametrize("name", ["noise_matched.sp", "noise_attenuator.sp"])
def test_case_uses_bench_formula(name):
    assert formula_lines(CASES / name) == formula_lines(BENCH)


def test_silent_matched_load_reads_zero():
    figures = run_deck("noise_matched.sp")
    assert abs(figures["nf_db"]) < 1e-3


# a matched pad at 290 K has a noise figure equal to its loss
def test_attenuator_reads_its_loss():
    figures = run_deck("noise_attenuator.sp")
    loss_db = 20 * 0.301029996
    assert abs(figures["nf_db"] - loss_db) < 0.005
    assert abs(figures["nf_min_db"] - loss_db) < 0.005
