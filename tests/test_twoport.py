# ============================================================================
# test_twoport.py  --  S-parameter script on known networks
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

from meas import twoport  # noqa: E402
from meas.twoport import TwoPort  # noqa: E402
from meas.wrdata import MeasureError  # noqa: E402

CASES     = ROOT / "tests" / "cases"
Z0        = 50.0
FREQUENCY = np.linspace(100e6, 1e9, 10)
FIGURE    = re.compile(r"^(\w+) = (\S+)$")


# ----------------------------------------------------------------------------
# Known networks from their nodal admittances
# ----------------------------------------------------------------------------

def s_from_y(y):
    unit = np.eye(2)
    return np.array([(unit - Z0 * matrix) @ np.linalg.inv(unit + Z0 * matrix)
                     for matrix in y])


# the network of tests/cases/twoport_amp.sp, input on port 1
def amplifier_y(frequency=FREQUENCY):
    g_in, g_fb, gm, g_out = 1 / 60, 1 / 1e3, 50e-3, 1 / 300
    c_out = 1e-12
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = g_in + g_fb
    y[:, 0, 1] = -g_fb
    y[:, 1, 0] = gm - g_fb
    y[:, 1, 1] = g_fb + g_out + 2j * np.pi * frequency * c_out
    return y


# Rollett K from the admittances, independent of the S form
def k_from_y(y):
    y11, y12, y21, y22 = y[:, 0, 0], y[:, 0, 1], y[:, 1, 0], y[:, 1, 1]
    return ((2 * y11.real * y22.real - (y12 * y21).real)
            / np.abs(y12 * y21))


def pad_y(shunt, series, frequency=FREQUENCY):
    y = np.zeros((len(frequency), 2, 2), dtype=complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / shunt + 1 / series
    y[:, 0, 1] = y[:, 1, 0] = -1 / series
    return y


def swapped(matrices):
    return matrices[:, ::-1, ::-1]


# ----------------------------------------------------------------------------
# Synthetic networks
# ----------------------------------------------------------------------------

def test_rollett_k_matches_the_admittance_form():
    y = amplifier_y()
    network = TwoPort(FREQUENCY, s_from_y(y), input_port=1)
    assert network.rollett_k() == pytest.approx(k_from_y(y), rel=1e-9)


def test_swapped_ports_give_the_same_network():
    s = s_from_y(amplifier_y())
    straight = TwoPort(FREQUENCY, s, input_port=1)
    turned = TwoPort(FREQUENCY, swapped(s), input_port=2)

    assert turned.s11 == pytest.approx(s[:, 0, 0])
    assert turned.s21 == pytest.approx(s[:, 1, 0])
    assert turned.s12 == pytest.approx(s[:, 0, 1])
    assert turned.s22 == pytest.approx(s[:, 1, 1])
    assert turned.mu() == pytest.approx(straight.mu())
    assert turned.s21_db() == pytest.approx(straight.s21_db())


def test_wrong_port_exchanges_the_reflections_only():
    s = s_from_y(amplifier_y())
    straight = TwoPort(FREQUENCY, s, input_port=1)
    wrong = TwoPort(FREQUENCY, s, input_port=2)

    assert wrong.rollett_k() == pytest.approx(straight.rollett_k())
    assert wrong.s11_db() == pytest.approx(straight.s22_db())
    assert wrong.s22_db() == pytest.approx(straight.s11_db())
    assert wrong.s21_db() == pytest.approx(straight.s12_db())
    assert wrong.s12_db() == pytest.approx(straight.s21_db())

    # gain near +6 dB one way and -27 dB the other
    assert straight.s21_db().min() > 5 and wrong.s21_db().max() < -20
    assert not np.allclose(wrong.mu(), straight.mu(), rtol=1e-2)
    assert wrong.mu() == pytest.approx(straight.mu_source())


def test_matched_pad_has_no_reflection_and_half_the_voltage():
    network = TwoPort(FREQUENCY, s_from_y(pad_y(150.0, 37.5)), input_port=1)
    assert np.abs(network.s11) == pytest.approx(np.zeros(10), abs=1e-12)
    assert network.s21_db() == pytest.approx(np.full(10, -6.0206), abs=1e-4)


def test_mismatched_pad_reads_its_reflection():
    # 160 ohm shunts and 40 ohm series give Zin = 160 || (40 + 160 || 50)
    network = TwoPort(FREQUENCY, s_from_y(pad_y(160.0, 40.0)), input_port=2)
    load = 1 / (1 / 160 + 1 / 50)
    z_in = 1 / (1 / 160 + 1 / (40 + load))
    reflection = (z_in - Z0) / (z_in + Z0)
    gain = 2 * z_in / (z_in + Z0) * load / (40 + load)
    assert network.s11_db() == pytest.approx(
        np.full(10, 20 * math.log10(abs(reflection))), abs=1e-9)
    assert network.s21_db() == pytest.approx(
        np.full(10, 20 * math.log10(gain)), abs=1e-9)
    assert network.rollett_k().min() > 1 and network.mu().min() > 1


def test_band_interpolates_its_edges():
    s = s_from_y(amplifier_y())
    network = TwoPort(FREQUENCY, s, input_port=1)
    part = network.band(150e6, 950e6)
    assert part.frequency[0] == 150e6 and part.frequency[-1] == 950e6
    assert len(part.frequency) == 10
    assert part.s21[0] == pytest.approx((s[0, 1, 0] + s[1, 1, 0]) / 2)
    with pytest.raises(MeasureError):
        network.band(50e6, 950e6)
    with pytest.raises(MeasureError):
        network.band(950e6, 150e6)


@pytest.mark.parametrize("port", [None, 0, 3, "1", True])
def test_input_port_is_never_guessed(port):
    s = s_from_y(amplifier_y())
    with pytest.raises(MeasureError):
        TwoPort(FREQUENCY, s, input_port=port)
    with pytest.raises(TypeError):
        TwoPort(FREQUENCY, s)


# ----------------------------------------------------------------------------
# ngspice runs
# ----------------------------------------------------------------------------

def run_deck(name, directory):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / name, directory)
    result = subprocess.run([ngspice, "-b", name], cwd=directory,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    return directory / Path(name).with_suffix(".dat")


def run_cli(path, *arguments):
    result = subprocess.run(
        [sys.executable, "-m", "meas.twoport", str(path), *map(str, arguments)],
        cwd=ROOT, capture_output=True, text=True, timeout=60)
    figures = dict(FIGURE.match(line).groups()
                   for line in result.stdout.splitlines()
                   if FIGURE.match(line))
    return result.returncode, {name: float(value)
                               for name, value in figures.items()}


@pytest.fixture(scope="module")
def amplifier_runs(tmp_path_factory):
    directory = tmp_path_factory.mktemp("twoport")
    return (run_deck("twoport_amp.sp", directory),
            run_deck("twoport_amp_swapped.sp", directory))


def test_ngspice_amplifier_matches_its_admittances(amplifier_runs):
    frequency, s = twoport.read_sparameters(amplifier_runs[0])
    assert frequency == pytest.approx(FREQUENCY)
    assert s == pytest.approx(s_from_y(amplifier_y()), abs=1e-7)


def test_ngspice_swapped_ports_read_alike(amplifier_runs):
    straight = TwoPort(*twoport.read_sparameters(amplifier_runs[0]), 1)
    turned = TwoPort(*twoport.read_sparameters(amplifier_runs[1]), 2)
    assert turned.matrices == pytest.approx(straight.matrices, abs=1e-7)
    assert turned.rollett_k() == pytest.approx(k_from_y(amplifier_y()),
                                               rel=1e-5)

    code, one = run_cli(amplifier_runs[0], "--input-port", 1)
    code_two, two = run_cli(amplifier_runs[1], "--input-port", 2)
    assert code == 0 and code_two == 0
    assert set(one) == {"k_min", "mu_min", "s11_db", "s21_min_db",
                        "s21_max_db"}
    assert one == pytest.approx(two, rel=1e-5)

    code, wrong = run_cli(amplifier_runs[1], "--input-port", 1)
    assert wrong["k_min"] == pytest.approx(one["k_min"], rel=1e-5)
    assert wrong["s21_max_db"] < -20 < 5 < one["s21_min_db"]


# wrs2p writes S21 before S12, as Touchstone orders a two-port
def test_touchstone_reads_like_wrdata(amplifier_runs):
    for path in amplifier_runs:
        frequency, s = twoport.read_sparameters(path)
        frequency_ts, s_ts = twoport.read_sparameters(path.with_suffix(".s2p"))
        assert frequency_ts == pytest.approx(frequency)
        assert s_ts == pytest.approx(s, abs=1e-6)


def test_command_line_band(amplifier_runs):
    code, whole = run_cli(amplifier_runs[0], "--input-port", 1)
    code_band, band = run_cli(amplifier_runs[0], "--input-port", 1,
                              "--band", 300e6, 600e6)
    assert code == 0 and code_band == 0
    network = TwoPort(FREQUENCY, s_from_y(amplifier_y()), 1)
    s11_db, s21_db = network.s11_db(), network.s21_db()
    assert band["s21_max_db"] == pytest.approx(s21_db[2], abs=1e-5)
    assert band["s21_min_db"] == pytest.approx(s21_db[5], abs=1e-5)
    assert whole["s21_min_db"] == pytest.approx(s21_db[-1], abs=1e-5)

    # S11 rises with frequency here, so the worst is the top edge
    assert s11_db[5] > s11_db[2] + 2
    assert band["s11_db"] == pytest.approx(s11_db[5], abs=1e-4)
    assert band["k_min"] == pytest.approx(network.rollett_k()[2:6].min(),
                                          rel=1e-5)
    assert band["mu_min"] == pytest.approx(network.mu()[2:6].min(), rel=1e-5)


# ----------------------------------------------------------------------------
# Touchstone formats
# ----------------------------------------------------------------------------

def write_touchstone(path, options, frequency, matrices, layout):
    lines = ["! two-port", options]
    for f, s in zip(frequency, matrices):
        values = []
        for entry in (s[0, 0], s[1, 0], s[0, 1], s[1, 1]):
            if layout == "ri":
                values += [entry.real, entry.imag]
            elif layout == "ma":
                values += [abs(entry), math.degrees(np.angle(entry))]
            else:
                values += [20 * math.log10(abs(entry)),
                           math.degrees(np.angle(entry))]
        lines.append(" ".join(f"{value:.12g}" for value in [f, *values]))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("options, layout, scale", [
    ("# MHz S MA R 50", "ma", 1e6),
    ("# GHZ S DB R 50", "db", 1e9),
    ("# Hz S RI R 50", "ri", 1.0),
    ("#", "ma", 1e9),
])
def test_touchstone_formats(tmp_path, options, layout, scale):
    s = s_from_y(amplifier_y())
    path = write_touchstone(tmp_path / "amp.s2p", options, FREQUENCY / scale,
                            s, layout)
    frequency, read = twoport.read_sparameters(path)
    assert frequency == pytest.approx(FREQUENCY)
    assert read == pytest.approx(s, abs=1e-9)


@pytest.mark.parametrize("options", ["# MHz S MA R 75", "# MHz Y MA R 50",
                                     "# MHz S XY R 50"])
def test_touchstone_options_refused(tmp_path, options):
    path = write_touchstone(tmp_path / "amp.s2p", options, FREQUENCY / 1e6,
                            s_from_y(amplifier_y()), "ma")
    with pytest.raises(MeasureError):
        twoport.read_sparameters(path)


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

def drop_s22(path):
    lines = [line.split() for line in path.read_text().splitlines()]
    path.write_text("\n".join(" ".join(fields[:-2]) for fields in lines)
                    + "\n")


def garble(path):
    lines = path.read_text().splitlines()
    lines[4] = lines[4].replace("e", "x", 2)
    path.write_text("\n".join(lines) + "\n")


def cut_field(path):
    lines = path.read_text().splitlines()
    lines[4] = " ".join(lines[4].split()[:-1])
    path.write_text("\n".join(lines) + "\n")


def rename_header(old, new):
    def damage(path):
        lines = path.read_text().splitlines()
        assert old in lines[0]
        lines[0] = lines[0].replace(old, new, 1)
        path.write_text("\n".join(lines) + "\n")
    return damage


@pytest.mark.parametrize("damage, message", [
    (lambda path: path.unlink(), "cannot read"),
    (drop_s22, "no column s_2_2"),
    (garble, "non-numeric"),
    (cut_field, "fields against"),
    (rename_header("s_1_1           s_1_1", "s_1_1 frequency"),
     "wr_singlescale not set"),
    (rename_header("s_1_2           s_1_2", "s_1_2 s_2_1"),
     "is not one pair"),
])
def test_broken_file_fails(amplifier_runs, tmp_path, damage, message):
    path = tmp_path / "amp.dat"
    shutil.copy(amplifier_runs[0], path)
    damage(path)
    with pytest.raises(MeasureError, match=message):
        twoport.read_sparameters(path)
    code, figures = run_cli(path, "--input-port", 1)
    assert code != 0 and not figures


def test_command_line_needs_the_input_port(amplifier_runs):
    code, figures = run_cli(amplifier_runs[0])
    assert code != 0 and not figures
    code, figures = run_cli(amplifier_runs[0], "--input-port", 3)
    assert code != 0 and not figures
