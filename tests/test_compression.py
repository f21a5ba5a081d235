# ============================================================================
# test_compression.py  --  input 1 dB compression on known answers
# ============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meas.wrdata import MeasureError
from model import bench, compression, twotone

CASES    = Path(__file__).resolve().parent / "cases"
A1       = 5.0
A3       = 100.0
STOP     = 401e-9
OMEGA    = 2 * math.pi * compression.F_TONE


# x = A cos wt gives a fundamental of a A (1 - 3 b A^2 / 4 a), 1 dB down at A^2 = 0.145 a / b
def cubic_p1db_dbm(a1, a3):
    amplitude = math.sqrt(4 * (1 - 10 ** (-1 / 20)) * a1 / (3 * a3))
    return 10 * math.log10(amplitude ** 2 / (2 * bench.RS) / 1e-3)


def record(dbm, stage, stop=STOP, step=10e-12, start=0.0):
    time = np.arange(start, stop + step / 2, step)
    emf = twotone.tone_emf(dbm)
    source = emf * np.sin(OMEGA * time)
    return time, source, stage(source / 2)


def sweep(stage, levels=compression.LEVELS_DBM):
    found = [compression.read_level(*record(dbm, stage)) for dbm in levels]
    return compression.compression(levels, [level.gain_db for level in found],
                                    [level.dc_shift for level in found])


def cubic(a1=A1, a3=A3, a2=0.0):
    return lambda x: a1 * x + a2 * x ** 2 - a3 * x ** 3


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_answer_is_0_145_a_over_b():
    amplitude_squared = 10 ** (cubic_p1db_dbm(A1, A3) / 10) * 1e-3 * 2 * bench.RS
    assert amplitude_squared == pytest.approx(0.145 * A1 / A3, rel=1e-4)
    assert cubic_p1db_dbm(A1, A3) == pytest.approx(-11.3967, abs=1e-3)


def test_cubic_gives_its_compression_point():
    result = sweep(cubic())
    assert result.gain_small_db == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert result.p1db_dbm == pytest.approx(cubic_p1db_dbm(A1, A3), abs=0.05)
    assert result.gain_peak_db == pytest.approx(result.gain_small_db, abs=1e-9)
    assert abs(result.dc_shift) < 1e-9


def test_four_times_the_cube_moves_it_by_6_db():
    result = sweep(cubic(a3=4 * A3))
    assert result.p1db_dbm == pytest.approx(cubic_p1db_dbm(A1, 4 * A3), abs=0.05)
    assert result.p1db_dbm == pytest.approx(cubic_p1db_dbm(A1, A3) - 6.02, abs=0.06)


@pytest.mark.parametrize("a2", [20.0, -20.0])
def test_square_term_shifts_the_mean_by_its_sign(a2):
    result = sweep(cubic(a2=a2))
    amplitude = math.sqrt(2 * bench.RS * 1e-3 * 10 ** (result.p1db_dbm / 10))
    assert result.dc_shift == pytest.approx(a2 * amplitude ** 2 / 2, rel=0.02)


def test_expansion_before_compression_is_the_peak():
    def stage(x):
        return A1 * x + 150 * x ** 3 - 3e4 * x ** 5
    result = sweep(stage)
    assert result.gain_peak_db == pytest.approx(result.gain_small_db + 0.29, abs=0.02)
    assert result.peak_dbm == -15.0
    assert result.peak_dbm < result.p1db_dbm
    gains = {dbm: compression.read_level(*record(dbm, stage)).gain_db for dbm in compression.LEVELS_DBM}
    assert result.gain_peak_db == pytest.approx(max(gains[dbm] for dbm in gains if dbm < result.p1db_dbm))


def test_the_gain_is_taken_from_half_the_emf():
    level = compression.read_level(*record(-40.0, lambda x: A1 * x))
    assert level.gain_db == pytest.approx(20 * math.log10(A1), abs=1e-6)


# ----------------------------------------------------------------------------
# Order and choice of levels
# ----------------------------------------------------------------------------

LEVELS = (-20.0, -15.0, -12.0, -11.0, -10.0)
GAINS  = (16.0, 16.4, 15.5, 14.9, 14.5)
SHIFTS = (0.010, 0.040, 0.070, 0.075, 0.080)


@pytest.mark.parametrize("order", [1, -1])
def test_levels_in_either_order(order):
    result = compression.compression(LEVELS[::order], GAINS[::order], SHIFTS[::order])
    assert result.gain_small_db == 16.0
    assert result.gain_peak_db == 16.4
    assert result.peak_dbm == -15.0
    assert result.p1db_dbm == pytest.approx(-12 + 0.5 / 0.6)
    assert result.dc_shift == pytest.approx(0.070 + 0.005 * 0.5 / 0.6)


def test_first_crossing_is_taken():
    gains = (16.0, 14.9, 16.0, 14.0, 13.0)
    result = compression.compression(LEVELS, gains, SHIFTS)
    assert result.p1db_dbm == pytest.approx(-20 + 5 * 1 / 1.1)


def test_sweep_that_never_compresses_fails():
    with pytest.raises(MeasureError, match="never falls"):
        compression.compression(LEVELS, (16.0, 16.2, 15.8, 15.5, 15.1), SHIFTS)


def test_linear_stage_never_compresses():
    with pytest.raises(MeasureError, match="never falls"):
        sweep(lambda x: A1 * x)


def test_repeated_level_fails():
    with pytest.raises(MeasureError, match="twice"):
        compression.compression((-20.0, -20.0, -10.0), (16.0, 15.0, 14.0), (0.0, 0.0, 0.0))


# ----------------------------------------------------------------------------
# Broken records
# ----------------------------------------------------------------------------

def test_short_record_fails():
    with pytest.raises(MeasureError, match="short of"):
        compression.read_level(*record(-20.0, cubic(), stop=300e-9))


def test_record_without_operating_point_fails():
    with pytest.raises(MeasureError, match="operating point"):
        compression.read_level(*record(-20.0, cubic(), start=1e-9))


def test_silent_output_fails():
    time, source, _ = record(-20.0, cubic())
    with pytest.raises(MeasureError, match="output"):
        compression.read_level(time, source, np.zeros_like(time))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bench.columns(tmp_path / "compression.dat", "time", "port", "rfout")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "compression.dat"
    time, source, out = record(-20.0, cubic())
    np.savetxt(path, np.column_stack((time, source, out)), header="time v(port) v(rfout)", comments="")
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-numeric"):
        bench.columns(path, "time", "port", "rfout")


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def test_deck_carries_the_level_and_the_mode():
    full = compression.deck("header.spice", "cells.spice", -12.0)
    listen = compression.deck("header.spice", "cells.spice", -12.0, listen=True)
    assert f"sin(0 {twotone.tone_emf(-12.0):g} 8.68e+08)" in full
    assert "VLP   lp    0     0\n" in full
    assert "VLP   lp    0     {vdd}\n" in listen


def test_levels_are_one_db_apart_near_compression():
    steps = np.diff([dbm for dbm in compression.LEVELS_DBM if dbm >= -18])
    assert np.all(steps == 1.0)


def test_ngspice_cubic_gives_its_compression_point(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "compression_cubic.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "compression_cubic.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    path = tmp_path / "compression_cubic.dat"
    found = []
    for index in range(1, len(compression.LEVELS_DBM) + 1):
        found.append(compression.read_level(*bench.columns(path, "time", f"port{index}", f"out{index}")))
    result = compression.compression(compression.LEVELS_DBM, [level.gain_db for level in found],
                                     [level.dc_shift for level in found])
    assert result.gain_small_db == pytest.approx(20 * math.log10(A1), abs=0.01)
    assert result.p1db_dbm == pytest.approx(cubic_p1db_dbm(A1, A3), abs=0.05)
    assert abs(result.dc_shift) < 1e-6
