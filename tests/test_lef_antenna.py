# ============================================================================
# test_lef_antenna.py  --  antenna areas and pins of the LEF writer
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "tests" / "cases" / "lef_antenna_layout.py"
WRITER = ROOT / "layout" / "kerf_lna_lef.py"

# The writer needs KLayout's Python module, which the project's own
# environment does not hold.
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def lef_of(tmp_path, *options):
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, str(LAYOUT), str(gds), *options], check=True)
    lef = tmp_path / "case.lef"
    result = subprocess.run([PYTHON, str(WRITER), str(gds), "kerf_lna", str(lef)],
                            capture_output=True, text=True)
    return result, lef


def pin_text(lef, net):
    text = lef.read_text()
    found = re.search(r"  PIN %s\n(.*?)  END %s\n" % (net, net), text, re.S)
    assert found, net
    return found.group(1)


def area(block, kind):
    found = re.findall(r"ANTENNA%sAREA (\S+) ;" % kind, block)
    assert len(found) <= 1
    return float(found[0]) if found else 0.0


def test_known_areas(tmp_path):
    result, lef = lef_of(tmp_path)
    assert result.returncode == 0, result.stderr
    expected = {"rfin": (0.50, 0.25), "rfout": (0.0, 0.70), "pd": (0.20, 0.0),
                "fs": (0.0, 0.0), "lp": (0.0, 0.0), "vdd": (0.0, 0.0), "vss": (0.0, 0.0)}
    for net, (gate, diffusion) in expected.items():
        block = pin_text(lef, net)
        assert area(block, "GATE") == pytest.approx(gate, abs=1e-4), net
        assert area(block, "DIFF") == pytest.approx(diffusion, abs=1e-4), net


def test_pin_without_metal_fails(tmp_path):
    result, lef = lef_of(tmp_path, "bare")
    assert result.returncode != 0
    assert "pin fs has no Metal2" in result.stderr
    assert not lef.exists()
