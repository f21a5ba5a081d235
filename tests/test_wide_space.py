# ============================================================================
# test_wide_space.py  --  the kit's spacing rules beside wide lines
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "tools" / "wide_space.py"
LAYOUT = ROOT / "tests" / "cases" / "wide_space_layout.py"

sys.path.insert(0, str(LAYOUT.parent))
from wide_space_layout import EXPECTED  # noqa: E402

# The check and the layout need KLayout's Python module, which the
# project's own environment does not hold.
PYTHON = os.environ.get("PYTHON_EXE", "python3")

LINE = re.compile(r"^wide_space/(\S+): (\d+) of '(.*)' at (.*)$")


def run(tmp_path, *options, env=None):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, str(LAYOUT), str(gds), *options], check=True)
    return subprocess.run([PYTHON, str(CHECK), str(gds), "wide_space"],
                          capture_output=True, text=True, env=env)


def test_known_violations(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 1, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match:
            places = re.findall(r"\(([-\d.]+), ([-\d.]+)\)", match.group(4))
            assert int(match.group(2)) == len(places)
            found[match.group(1)] = [(float(x), float(y)) for x, y in places]
    assert sorted(found) == sorted(EXPECTED)
    for rule, (x, y) in EXPECTED.items():
        assert found[rule] == [pytest.approx((x, y), abs=1e-3)], rule
    assert result.stdout.splitlines()[-1].endswith("11 rules on wide_space, 4 violations")


def test_rule_words(tmp_path):
    result = run(tmp_path)
    assert ("wide_space/M3.e: 1 of 'Min. space beside a line wider than 0.39 um, "
            "over a run of more than 1.0 um, is 0.24 um' at (0.51, 1.5)") in result.stdout
    assert ("wide_space/TM2.bR: 1 of 'Min. space beside a line wider than 5.0 um, "
            "over a run of more than 50.0 um, is 5.0 um' at (109, 30)") in result.stdout


def test_passing_pairs(tmp_path):
    result = run(tmp_path, "clean")
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip().endswith("11 rules on wide_space, 0 violations")


def test_missing_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, str(LAYOUT), str(gds)], check=True)
    result = subprocess.run([PYTHON, str(CHECK), str(gds), "nocell"], capture_output=True, text=True)
    assert result.returncode == 1
    assert "no cell nocell" in result.stderr


def test_missing_layout_fails(tmp_path):
    result = subprocess.run([PYTHON, str(CHECK), str(tmp_path / "none.gds"), "wide_space"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "layout missing" in result.stderr


def test_missing_kit_table_fails(tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path))
    result = run(tmp_path, env=env)
    assert result.returncode == 1
    assert "PDK_ROOT holds no" in result.stderr
    assert "violations" not in result.stdout
