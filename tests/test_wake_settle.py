# ============================================================================
# test_wake_settle.py  --  wake-up measurement on synthetic records
# ============================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import wake_settle  # noqa: E402

# ----------------------------------------------------------------------------
# Synthetic bench
# ----------------------------------------------------------------------------

F_TONE      = 868e6
RELEASE     = 100e-9
SPAN        = 1.5e-6
VDD         = 1.2
GAIN_REF_DB = 15.0
VOUT_REF    = 0.6
AMPLITUDE   = 5e-3
WINDOW_US   = 17 / F_TONE * 1e6
TRAN_NAMES  = ("time", "v(vin)", "v(vout)", "v(ready)", "vin_ref", "vout_ref")
FIGURE      = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def time_grid(seed, stop=RELEASE + SPAN):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(8e-12, 60e-12, size=int(stop / 8e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    breakpoints = RELEASE + np.array([0.0, 1e-13, 4e-13, 2e-12, 7e-12])
    time = np.unique(np.concatenate((time[time < stop], breakpoints, [stop])))
    return time


def constant(value):
    return lambda time: np.full_like(time, value)


def exponential(start, final, tau):
    def level(time):
        elapsed = np.clip(time - RELEASE, 0, None)
        return final + (start - final) * np.exp(-elapsed / tau)
    return level


def with_pulses(base, pulses):
    def level(time):
        value = base(time)
        for offset, width, factor in pulses:
            inside = (time >= RELEASE + offset) & (time < RELEASE + offset + width)
            value = np.where(inside, value * factor, value)
        return value
    return level


def ramps(edges, rise=1e-9):
    def level(time):
        value = np.zeros_like(time)
        for at, direction in edges:
            step = np.clip((time - at) / rise, 0, 1) * VDD
            value = value + step if direction > 0 else value - step
        return value
    return level


def db(value):
    return 10 ** (value / 20)


def write_table(path, names, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.16e", header=" ".join(names), comments="")


def write_case(directory, seed=1, gain=constant(db(GAIN_REF_DB)),
               bias=constant(VOUT_REF), ready=ramps([(RELEASE + 250e-9, 1)]),
               frequency=F_TONE, extra=None, names=TRAN_NAMES,
               order=(0, 1, 2, 3, 4, 5), reference=None):
    time = time_grid(seed)
    carrier = 2 * np.pi * frequency * time + 0.3
    vin = AMPLITUDE * np.sin(carrier)
    vout = bias(time) + AMPLITUDE * gain(time) * np.sin(carrier + 2.0)
    if extra is not None:
        vout = vout + extra(time)

    # enabled copy, steady from the start
    values = {"gain_ref_db": GAIN_REF_DB, "vout_ref": VOUT_REF,
              "t_release": RELEASE, "vdd": VDD, "f_tone": frequency}
    values.update(reference or {})
    vout_copy = values.pop("vout_ref") + AMPLITUDE * db(
        values.pop("gain_ref_db")) * np.sin(carrier + 2.0)

    columns = (time, vin, vout, ready(time), vin, vout_copy)
    write_table(directory / "wake_tran.dat", [names[i] for i in order],
                [columns[i] for i in order])
    write_table(directory / "wake_ref.dat", list(values),
                [np.array([value]) for value in values.values()])
    return directory


class Result:
    def __init__(self, code, out, err):
        self.code = code
        self.out = out
        self.err = err
        self.figures = {}
        for line in out.splitlines():
            match = FIGURE.match(line)
            if match:
                self.figures[match.group(1)] = float(match.group(2))


def run(directory, capsys):
    code = wake_settle.main(["--dir", str(directory)])
    out, err = capsys.readouterr()
    return Result(code, out, err)


def expected_gain_settle_us(start_db, tau):
    start, final = db(start_db), db(GAIN_REF_DB)
    fraction = (final * db(-1.0) - start) / (final - start)
    return -tau * np.log(1 - fraction) * 1e6


def expected_bias_settle_us(start, tau):
    return tau * np.log((VOUT_REF - start) / (0.02 * VOUT_REF)) * 1e6


# ----------------------------------------------------------------------------
# Settled records
# ----------------------------------------------------------------------------

def test_settling_record_gives_every_figure(tmp_path, capsys):
    write_case(tmp_path, gain=exponential(db(-20.0), db(GAIN_REF_DB), 150e-9),
               bias=exponential(0.0, VOUT_REF, 100e-9))
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    figures = result.figures
    assert set(figures) == {"gain_db", "gain_settle_us", "bias_settle_us",
                            "ready_us", "gain_final_db", "bias_final_v"}
    assert figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=0.005)
    assert figures["gain_settle_us"] == pytest.approx(
        expected_gain_settle_us(-20.0, 150e-9), abs=WINDOW_US)
    assert figures["bias_settle_us"] == pytest.approx(
        expected_bias_settle_us(0.0, 100e-9), abs=WINDOW_US)
    assert figures["ready_us"] == pytest.approx(0.2505, abs=1e-6)
    assert figures["gain_final_db"] == pytest.approx(GAIN_REF_DB, abs=1e-5)
    assert figures["bias_final_v"] == pytest.approx(VOUT_REF, abs=1e-5)


@pytest.mark.parametrize("frequency", [868e6, 875e6])
def test_pure_tone_gain_is_exact(tmp_path, capsys, frequency):
    # 200 ns holds 173.6 cycles at 868 MHz and exactly 175 at 875 MHz
    write_case(tmp_path, frequency=frequency)
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert result.figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=1e-6)
    assert result.figures["gain_settle_us"] == 0
    assert result.figures["bias_settle_us"] == 0


def test_inverting_gain_has_the_same_magnitude(tmp_path, capsys):
    write_case(tmp_path, gain=constant(-db(GAIN_REF_DB)))
    result = run(tmp_path, capsys)
    assert result.figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=1e-6)


def test_swapped_signals_give_negative_gain(tmp_path, capsys):
    names = ("time", "v(vout)", "v(vin)", "v(ready)", "vin_ref", "vout_ref")
    write_case(tmp_path, names=names)
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["gain_db"] == pytest.approx(-GAIN_REF_DB, abs=1e-6)


@pytest.mark.parametrize("names", [
    ("TIME", "V(VIN)", "V(VOUT)", "V(READY)", "VIN_REF", "VOUT_REF"),
    ("time", "vin", "vout", "ready", "v(vin_ref)", "v(vout_ref)"),
])
def test_columns_are_found_by_name(tmp_path, capsys, names):
    write_case(tmp_path, names=names, order=(3, 5, 2, 0, 4, 1))
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=1e-6)
    assert result.figures["ready_us"] == pytest.approx(0.2505, abs=1e-6)


def test_harmonic_and_drift_leave_gain(tmp_path, capsys):
    def extra(time):
        harmonic = 0.1 * AMPLITUDE * db(GAIN_REF_DB) * np.sin(
            4 * np.pi * F_TONE * time + 1.1)
        return harmonic + 2e-3 * (time - RELEASE) / SPAN

    write_case(tmp_path, extra=extra)
    result = run(tmp_path, capsys)
    assert result.figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=0.02)


# ----------------------------------------------------------------------------
# Last excursion decides
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("early, late", [(3.0, 1.5), (1.5, 3.0)])
def test_gain_settles_after_the_last_excursion(tmp_path, capsys, early, late):
    gain = with_pulses(constant(db(GAIN_REF_DB)),
                       [(300e-9, 60e-9, db(early)), (900e-9, 60e-9, db(late))])
    write_case(tmp_path, gain=gain)
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["gain_settle_us"] == pytest.approx(0.96, abs=WINDOW_US)
    assert result.figures["bias_settle_us"] == 0


@pytest.mark.parametrize("early, late", [(0.94, 0.97), (0.97, 0.94)])
def test_bias_settles_after_the_last_excursion(tmp_path, capsys, early, late):
    bias = with_pulses(constant(VOUT_REF),
                       [(300e-9, 60e-9, early), (900e-9, 60e-9, late)])
    write_case(tmp_path, bias=bias)
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["bias_settle_us"] == pytest.approx(0.96, abs=WINDOW_US)
    assert result.figures["gain_settle_us"] == 0


def test_tail_shorter_than_a_window_is_judged(tmp_path, capsys):
    # 1.5 us leaves a tail of 0.59 windows, and the dropout sits inside it
    gain = with_pulses(constant(db(GAIN_REF_DB)), [(SPAN - 10e-9, 20e-9, 0.0)])
    write_case(tmp_path, gain=gain)
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert "gain_settle_us" not in result.figures
    assert "gain_settle_us not settled" in result.out


# ----------------------------------------------------------------------------
# Never settled
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("start_db", [-20.0, 10.5])
def test_gain_settled_off_reference_prints_no_settle_time(tmp_path, capsys,
                                                          start_db):
    # the early gain is either far worse or only slightly worse than the end
    final_db = GAIN_REF_DB - 3.0
    write_case(tmp_path, gain=exponential(db(start_db), db(final_db), 100e-9))
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert "gain_settle_us" not in result.figures
    message = re.search(r"^gain_settle_us not settled: last window at (\S+) dB "
                        r"against (\S+) dB$", result.out, re.MULTILINE)
    assert message
    assert float(message.group(1)) == pytest.approx(final_db, abs=0.01)
    assert float(message.group(2)) == GAIN_REF_DB
    assert result.figures["gain_db"] == pytest.approx(final_db, abs=0.005)
    assert result.figures["bias_settle_us"] == 0


def test_bias_settled_off_reference_prints_no_settle_time(tmp_path, capsys):
    write_case(tmp_path, bias=exponential(0.0, 0.95 * VOUT_REF, 100e-9))
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert "bias_settle_us" not in result.figures
    message = re.search(r"^bias_settle_us not settled: last window at (\S+) V "
                        r"against (\S+) V$", result.out, re.MULTILINE)
    assert message
    assert float(message.group(1)) == pytest.approx(0.57, abs=1e-4)
    assert result.figures["gain_settle_us"] == 0


def test_ready_never_rising_prints_no_ready_time(tmp_path, capsys):
    write_case(tmp_path, ready=constant(0.0))
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert "ready_us" not in result.figures
    assert re.search(r"^ready_us not measured: ready never rises", result.out,
                     re.MULTILINE)
    assert {"gain_db", "gain_settle_us", "bias_settle_us"} <= set(result.figures)


def test_ready_takes_the_first_edge_after_release(tmp_path, capsys):
    edges = [(20e-9, 1), (40e-9, -1),
             (RELEASE + 200e-9, 1), (RELEASE + 400e-9, -1),
             (RELEASE + 600e-9, 1)]
    write_case(tmp_path, ready=ramps(edges))
    result = run(tmp_path, capsys)
    assert result.figures["ready_us"] == pytest.approx(0.2005, abs=1e-6)


def test_ready_high_at_release_prints_no_ready_time(tmp_path, capsys):
    write_case(tmp_path, ready=constant(VDD))
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert "ready_us" not in result.figures
    assert "already above" in result.out


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def remove_tran(directory):
    (directory / "wake_tran.dat").unlink()


def remove_ref(directory):
    (directory / "wake_ref.dat").unlink()


def empty_ref(directory):
    (directory / "wake_ref.dat").write_text("\n")


def rename_ready(directory):
    replace_line(directory / "wake_tran.dat", 0,
                 lambda line: line.replace("v(ready)", "v(rdy)"))


def rename_tone(directory):
    replace_line(directory / "wake_ref.dat", 0,
                 lambda line: line.replace("f_tone", "f_rf"))


def garble_field(directory):
    replace_line(directory / "wake_tran.dat", 5000,
                 lambda line: line.replace("e", "x", 1))


def not_a_number(directory):
    replace_line(directory / "wake_tran.dat", 6000,
                 lambda line: " ".join(line.split()[:2] + ["nan"]
                                       + line.split()[3:]))


def drop_field(directory):
    replace_line(directory / "wake_tran.dat", 7000,
                 lambda line: " ".join(line.split()[:3]))


def drop_header(directory):
    path = directory / "wake_tran.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def repeat_scale(directory):
    path = directory / "wake_tran.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0] + " time"
    lines[1:] = [line + " " + line.split()[0] for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")


def two_ref_rows(directory):
    path = directory / "wake_ref.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")


def short_record(directory):
    write_case(directory, reference={"t_release": RELEASE + SPAN - 150e-9})


def late_start(directory):
    write_case(directory, reference={"t_release": -1e-9})


def coarse_steps(directory):
    path = directory / "wake_tran.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:40000] + lines[40020:]) + "\n")


def time_backwards(directory):
    path = directory / "wake_tran.dat"
    lines = path.read_text().splitlines()
    lines[30000], lines[30001] = lines[30001], lines[30000]
    path.write_text("\n".join(lines) + "\n")


def zero_bias_reference(directory):
    write_case(directory, reference={"vout_ref": 0.0})


def no_input_tone(directory):
    path = directory / "wake_tran.dat"
    data = wake_settle.read_table(path)[1]
    data[:, 1] = 0.0
    write_table(path, TRAN_NAMES, data.T)


@pytest.mark.parametrize("damage", [
    remove_tran, remove_ref, empty_ref, rename_ready, rename_tone,
    garble_field, not_a_number, drop_field, drop_header, repeat_scale,
    two_ref_rows, short_record, late_start, coarse_steps, time_backwards,
    zero_bias_reference, no_input_tone,
])
def test_broken_input_fails(tmp_path, capsys, damage):
    write_case(tmp_path)
    damage(tmp_path)
    result = run(tmp_path, capsys)

    assert result.code != 0
    assert result.figures == {}
    reason = result.err.strip()
    assert reason.startswith("wake_settle: ")
    assert "\n" not in reason


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert wake_settle.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Sign-off entry point
# ----------------------------------------------------------------------------

def run_module(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "meas.wake_settle"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=120)


def test_module_reads_signoff_dir(tmp_path):
    write_case(tmp_path)
    process = run_module(tmp_path)
    result = Result(process.returncode, process.stdout, process.stderr)
    assert result.code == 0, result.err
    assert result.figures["gain_db"] == pytest.approx(GAIN_REF_DB, abs=1e-6)


def test_module_fails_on_missing_record(tmp_path):
    write_case(tmp_path)
    remove_tran(tmp_path)
    process = run_module(tmp_path)
    assert process.returncode != 0
    assert process.stdout == ""
    assert process.stderr.strip().count("\n") == 0
