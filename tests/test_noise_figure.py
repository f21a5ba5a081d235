# ============================================================================
# test_noise_figure.py  --  noise figure script on known answers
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

from meas import noise_figure  # noqa: E402
from meas.wrdata import MeasureError  # noqa: E402

CASES        = ROOT / "tests" / "cases"
SOURCE_NOISE = 4 * 1.380649e-23 * 290 * 50
PAD_LOSS_DB  = 20 * math.log10(2)
FIGURE       = re.compile(r"^(\w+) = (\S+)$")
WRDATA       = ("set wr_singlescale\nset wr_vecnames\n"
                "wrdata noise.dat inoise_spectrum\n.endc")


def run_cli(*arguments):
    result = subprocess.run(
        [sys.executable, "-m", "meas.noise_figure", *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = dict(FIGURE.match(line).groups()
                   for line in result.stdout.splitlines()
                   if FIGURE.match(line))
    return result.returncode, {name: float(value)
                               for name, value in figures.items()}


# the known-answer deck, copied with a wrdata line for the script
def run_case(name, directory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    deck = (CASES / name).read_text()
    assert deck.count(".endc") == 1
    (directory / name).write_text(deck.replace(".endc", WRDATA))
    result = subprocess.run([ngspice, "-b", name], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory / "noise.dat"


def write_noise(path, frequency, inoise, header="frequency inoise_spectrum"):
    rows = [f" {f:.8e}  {v:.8e}" for f, v in zip(frequency, inoise)]
    path.write_text("\n".join([header] + rows) + "\n")
    return path


# ----------------------------------------------------------------------------
# Formula
# ----------------------------------------------------------------------------

def test_source_noise_alone_doubles_the_factor():
    assert noise_figure.noise_figure_db(math.sqrt(SOURCE_NOISE)) == \
        pytest.approx(10 * math.log10(2), abs=1e-9)
    assert noise_figure.noise_figure_db(0.0) == 0.0


def test_source_resistance_scales_the_reference():
    inoise = math.sqrt(3 * SOURCE_NOISE)
    assert noise_figure.noise_figure_db(inoise) == \
        pytest.approx(PAD_LOSS_DB, abs=1e-9)
    assert noise_figure.noise_figure_db(inoise, rs=150.0) == \
        pytest.approx(10 * math.log10(2), abs=1e-9)


def test_arrays_keep_their_shape():
    values = noise_figure.noise_figure_db(np.sqrt([0, 1, 3]) *
                                          math.sqrt(SOURCE_NOISE))
    assert values == pytest.approx([0.0, 10 * math.log10(2), PAD_LOSS_DB])


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def test_attenuator_reads_its_loss(tmp_path):
    path = run_case("noise_attenuator.sp", tmp_path)
    frequency, inoise = noise_figure.read_noise(path)
    assert len(frequency) == 45
    assert frequency[0] == 300e6 and frequency[-1] == 960e6
    assert noise_figure.noise_figure_db(inoise) == \
        pytest.approx(np.full(45, PAD_LOSS_DB), abs=0.005)

    code, figures = run_cli(path, "--band", 300e6, 960e6)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(PAD_LOSS_DB, abs=0.005)


def test_matched_load_reads_zero(tmp_path):
    path = run_case("noise_matched.sp", tmp_path)
    code, figures = run_cli(path, "--at", 500e6)
    assert code == 0
    assert abs(figures["nf_db"]) < 1e-3


# ----------------------------------------------------------------------------
# Band and point
# ----------------------------------------------------------------------------

# NF rises from 1 dB at 100 MHz by 1 dB each 100 MHz
FREQUENCY = np.linspace(100e6, 1e9, 10)
RISING    = 1 + (FREQUENCY - 100e6) / 100e6


def test_point_is_interpolated():
    assert noise_figure.nf_at(FREQUENCY, RISING, 250e6) == pytest.approx(2.5)
    assert noise_figure.nf_at(FREQUENCY, RISING, 1e9) == pytest.approx(10.0)


@pytest.mark.parametrize("curve, expected", [(RISING, 9.6), (-RISING, -3.0)])
def test_worst_takes_the_greatest_in_band(curve, expected):
    assert noise_figure.nf_worst(FREQUENCY, curve, 300e6, 960e6) == \
        pytest.approx(expected)


def test_worst_finds_a_peak_inside():
    peak = RISING.copy()
    peak[5] = 20.0
    assert noise_figure.nf_worst(FREQUENCY, peak, 300e6, 960e6) == 20.0
    assert noise_figure.nf_worst(FREQUENCY, peak, 700e6, 960e6) == \
        pytest.approx(9.6)


@pytest.mark.parametrize("call", [
    lambda: noise_figure.nf_at(FREQUENCY, RISING, 99e6),
    lambda: noise_figure.nf_at(FREQUENCY, RISING, 1.01e9),
    lambda: noise_figure.nf_worst(FREQUENCY, RISING, 50e6, 960e6),
    lambda: noise_figure.nf_worst(FREQUENCY, RISING, 300e6, 2e9),
    lambda: noise_figure.nf_worst(FREQUENCY, RISING, 960e6, 300e6),
    lambda: noise_figure.noise_figure_db(1e-9, rs=0.0),
])
def test_outside_the_record_fails(call):
    with pytest.raises(MeasureError):
        call()


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

NOISE = np.full(10, 1e-9)


@pytest.mark.parametrize("write, message", [
    (lambda path: path.unlink(), "cannot read"),
    (lambda path: write_noise(path, FREQUENCY, NOISE,
                              "frequency onoise_spectrum"),
     "no column inoise_spectrum"),
    (lambda path: path.write_text(path.read_text().replace("e-09", "x-09", 1)),
     "non-numeric"),
    (lambda path: write_noise(path, [], []), "no data rows"),
    (lambda path: write_noise(path, FREQUENCY[[0, 2, 1, 3]], NOISE[:4]),
     "does not rise"),
    (lambda path: write_noise(path, FREQUENCY[[0, 1, 1, 3]], NOISE[:4]),
     "does not rise"),
    (lambda path: write_noise(path, FREQUENCY, NOISE,
                              "frequency inoise_spectrum frequency"),
     "fields against"),
])
def test_broken_file_fails(tmp_path, write, message):
    path = write_noise(tmp_path / "noise.dat", FREQUENCY, NOISE)
    write(path)
    with pytest.raises(MeasureError, match=message):
        noise_figure.read_noise(path)

    code, figures = run_cli(path)
    assert code != 0 and not figures


def test_command_line_needs_one_place(tmp_path):
    path = write_noise(tmp_path / "noise.dat", FREQUENCY, NOISE)
    code, figures = run_cli(path, "--band", 300e6, 960e6, "--at", 500e6)
    assert code != 0 and not figures
    code, figures = run_cli(path, "--at", 2e9)
    assert code != 0 and not figures
