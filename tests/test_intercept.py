# ============================================================================
# test_intercept.py  --  two-tone intercept on known answers
# ============================================================================

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import intercept  # noqa: E402
from meas.wrdata import MeasureError  # noqa: E402

CASES     = ROOT / "tests" / "cases"
F1        = 866e6
F2        = 870e6
BEAT      = 1 / (F2 - F1)
START     = 100e-9
STOP      = START + BEAT
AMPLITUDE = 5e-3
A1        = 5.0
A3        = -20.0
FIGURE    = re.compile(r"^(\w+) = (\S+)$")


def expected(a1, a3):
    return math.sqrt(4 * abs(a1) / (3 * abs(a3)))


# adaptive-looking steps between 5 and 60 ps
def time_grid(seed=1, stop=1e-6):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(5e-12, 60e-12, size=int(stop / 5e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def two_tones(time, low=AMPLITUDE, high=AMPLITUDE):
    return (low * np.sin(2 * np.pi * F1 * time + 0.4)
            + high * np.sin(2 * np.pi * F2 * time + 1.9))


def cubic(a1, a3, a2=0.0, seed=1):
    time = time_grid(seed)
    vin = two_tones(time)
    return time, vin, a1 * vin + a2 * vin**2 + a3 * vin**3


def run_cli(path, *extra):
    command = [sys.executable, "-m", "meas.intercept", str(path),
               "--f1", str(F1), "--f2", str(F2),
               "--start", str(START), "--stop", str(STOP), *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True,
                            text=True, timeout=60)
    figures = dict(FIGURE.match(line).groups()
                   for line in result.stdout.splitlines()
                   if FIGURE.match(line))
    return result.returncode, {name: float(value)
                               for name, value in figures.items()}


def write_record(path, time, vin, vout, header="time v(vin) v(vout)"):
    np.savetxt(path, np.column_stack((time, vin, vout)), fmt="%.12e",
               header=header, comments="")
    return path


# ----------------------------------------------------------------------------
# Cubic
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a3", [A3, -A3])
def test_cubic_gives_its_intercept_for_either_sign(a3):
    result = intercept.input_intercept(*cubic(A1, a3), F1, F2, START, STOP)
    assert result.worst == pytest.approx(expected(A1, a3), rel=1e-3)
    assert result.lower == pytest.approx(result.upper, rel=1e-4)


def test_double_cubic_moves_it_by_root_two():
    single = intercept.input_intercept(*cubic(A1, A3), F1, F2, START, STOP)
    double = intercept.input_intercept(*cubic(A1, 2 * A3), F1, F2, START,
                                       STOP)
    assert single.worst / double.worst == pytest.approx(math.sqrt(2),
                                                        rel=1e-3)


def test_square_term_and_another_grid_leave_it():
    result = intercept.input_intercept(*cubic(A1, A3, a2=30.0, seed=7), F1,
                                       F2, START, STOP + 2 * BEAT)
    assert result.worst == pytest.approx(expected(A1, A3), rel=1e-3)


def test_tone_amplitudes_are_complex():
    time = time_grid()
    signal = 0.3 + 2e-3 * np.cos(2 * np.pi * F1 * (time - START) - 0.5)
    amplitude = intercept.tone_amplitudes(time, signal, [F1, F2], START,
                                          STOP)
    assert amplitude[0] == pytest.approx(2e-3 * np.exp(-0.5j), abs=1e-12)
    assert abs(amplitude[1]) < 1e-12


# ----------------------------------------------------------------------------
# Unequal products
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("low, high", [(2e-6, 8e-6), (8e-6, 2e-6)])
def test_worst_is_the_lesser_product(low, high):
    time = time_grid()
    vin = two_tones(time)
    vout = (A1 * vin
            + low * np.cos(2 * np.pi * (2 * F1 - F2) * time)
            + high * np.cos(2 * np.pi * (2 * F2 - F1) * time))
    result = intercept.input_intercept(time, vin, vout, F1, F2, START, STOP)

    def from_product(product):
        return AMPLITUDE * math.sqrt(A1 * AMPLITUDE / product)

    assert result.lower == pytest.approx(from_product(low), rel=1e-6)
    assert result.upper == pytest.approx(from_product(high), rel=1e-6)
    assert result.worst == pytest.approx(from_product(max(low, high)),
                                         rel=1e-6)


# ----------------------------------------------------------------------------
# Available power
# ----------------------------------------------------------------------------

def test_available_power():
    assert intercept.available_dbm(6.325e-3) == pytest.approx(-40.0,
                                                              abs=1e-3)
    assert intercept.available_dbm(1.0, rs=100.0) == \
        pytest.approx(10 * math.log10(1.25), abs=1e-9)


# ----------------------------------------------------------------------------
# Refused records
# ----------------------------------------------------------------------------

def refuses(time, vin, vout, f1=F1, f2=F2, start=START, stop=STOP):
    with pytest.raises(MeasureError) as error:
        intercept.input_intercept(time, vin, vout, f1, f2, start, stop)
    return str(error.value)


def test_window_of_part_of_a_beat_fails():
    assert "not a whole number" in refuses(*cubic(A1, A3),
                                           stop=START + 1.25 * BEAT)


def test_window_outside_the_record_fails():
    assert "not inside" in refuses(*cubic(A1, A3), start=900e-9,
                                   stop=900e-9 + BEAT)


def test_tones_out_of_order_fail():
    assert "f1 < f2" in refuses(*cubic(A1, A3), f1=F2, f2=F1)
    assert "f1 < f2" in refuses(*cubic(A1, A3), f2=F1)


def test_linear_output_has_no_product():
    assert "no third-order product" in refuses(*cubic(A1, 0.0))


def test_tones_missing_from_the_input_fail():
    time, vin, vout = cubic(A1, A3)
    assert "no tone" in refuses(time, np.zeros_like(vin), vout)
    assert "not made of the tones" in refuses(time, vin, vout, f1=F1 - 2e6,
                                              f2=F2 + 2e6)


def test_coarse_steps_fail():
    time = np.arange(0, 400e-9, 150e-12)
    vin = two_tones(time)
    assert "time step" in refuses(time, vin, A1 * vin + A3 * vin**3)


# ----------------------------------------------------------------------------
# Command line and ngspice
# ----------------------------------------------------------------------------

def test_command_line_reads_ngspice_cubic(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "intercept_cubic.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "intercept_cubic.sp"],
                            cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr

    code, figures = run_cli(tmp_path / "intercept_cubic.dat")
    assert code == 0
    amplitude = expected(5.0, 20.0)
    assert figures["iip3_amplitude"] == pytest.approx(amplitude, rel=1e-3)
    assert figures["iip3_dbm"] == pytest.approx(
        10 * math.log10(amplitude**2 / 400 / 1e-3), abs=0.01)


def test_command_line_refers_power_to_rs(tmp_path):
    path = write_record(tmp_path / "tones.dat", *cubic(A1, A3))
    code, figures = run_cli(path, "--rs", "200")
    assert code == 0
    assert figures["iip3_dbm"] == pytest.approx(
        intercept.available_dbm(expected(A1, A3), 200.0), abs=0.01)


def garble(path):
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("damage", [
    lambda path: path.unlink(),
    garble,
    lambda path: write_record(path, *cubic(A1, A3), header="time vin vo"),
    lambda path: write_record(path, *cubic(A1, A3), header="0 1 2"),
])
def test_broken_file_fails(tmp_path, damage):
    path = write_record(tmp_path / "tones.dat", *cubic(A1, A3))
    damage(path)
    code, figures = run_cli(path)
    assert code != 0 and not figures
