# ============================================================================
# test_sp_lines.py  --  isolation and output-match lines on a known two-port
# ============================================================================

import math
from pathlib import Path

from test_noise_formula import run_deck

ROOT  = Path(__file__).resolve().parents[1]
CASE  = ROOT / "tests" / "cases" / "sp_series_shunt.sp"
BENCH = ROOT / "benches" / "sp.inc"
LINES = ("let s12 =", "let s22 =", "meas sp s12_db", "meas sp s22_db")


def measure_lines(path):
    lines = [line.strip() for line in path.read_text().splitlines()]
    return [line for line in lines if line.startswith(LINES)]


def test_case_uses_bench_lines():
    found = measure_lines(BENCH)
    assert len(found) == len(LINES), "sp.inc lacks its S12 and S22 lines"
    assert measure_lines(CASE) == found


# 50 ohm in series and 200 ohm shunt: S21 = S12 = 4/7, S22 = 1/7, S11 = 2/7
def test_series_shunt_reads_its_parameters():
    figures = run_deck(CASE.name)
    assert abs(figures["s12_db"] - 20 * math.log10(4 / 7)) < 0.01
    assert abs(figures["s22_db"] - 20 * math.log10(1 / 7)) < 0.01
    assert abs(figures["s11_db"] - 20 * math.log10(2 / 7)) < 0.01
