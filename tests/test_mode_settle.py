# ============================================================================
# test_mode_settle.py  --  mode-change measurement on synthetic records
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import mode_settle  # noqa: E402

# ----------------------------------------------------------------------------
# Synthetic bench
# ----------------------------------------------------------------------------

F_TONE      = 868e6
TO_CHANGE   = 100e-9
STOP        = 1.1e-6
DELAY       = 50e-12
AMPLITUDE   = 5e-3
GAIN_DB     = {"full": 15.0, "listen": 12.0}
VOUT        = {"full": 0.49, "listen": 0.52}
GAIN_DIP_DB = -8.0
BIAS_KICK   = {"full": 0.06, "listen": -0.07}
WINDOW_US   = 17 / F_TONE * 1e6
TRAN_NAMES  = ("time", "v(vin)", "v(vout)", "v(lp)", "vin_back",
               "vout_back", "lp_back", "vin_full", "vout_full",
               "vin_listen", "vout_listen")
FIGURE      = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
OTHER       = {"full": "listen", "listen": "full"}


def time_grid(seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(10e-12, 100e-12, size=int(STOP / 10e-12) + 1)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    edges = TO_CHANGE + np.array([0.0, 1e-13, 4e-13, 2e-12, 7e-12, DELAY])
    return np.unique(np.concatenate((time[time < STOP], edges, [STOP])))


def db(value):
    return 10 ** (value / 20)


def tau_for(settle_us, offset, band):
    return settle_us * 1e-6 / np.log(abs(offset) / band)


# A macro changing into a mode starts off its final value by a given offset
# and relaxes with the time constant that puts the band crossing at
# settle_us. It answers 50 ps after the change, as behind the lp buffer.
def settling(time, mode, final, offset, band, settle_us, start_value):
    value = np.full_like(time, start_value)
    after = time >= TO_CHANGE + DELAY
    tau = tau_for(settle_us[mode], offset, band)
    elapsed = time[after] - TO_CHANGE - DELAY
    value[after] = final + offset * np.exp(-elapsed / tau)
    return value


def write_table(path, names, columns):
    data = np.column_stack(columns)
    np.savetxt(path, data, fmt="%.16e", header=" ".join(names), comments="")


def write_case(directory, seed=1, gain_us=None, bias_us=None, gain_end=None,
               bias_end=None, extra=None, copy_extra=None, reference=None,
               names=TRAN_NAMES, order=tuple(range(11))):
    gain_us = gain_us or {"full": 0.2, "listen": 0.3}
    bias_us = bias_us or {"full": 0.25, "listen": 0.4}
    gain_end = {**GAIN_DB, **(gain_end or {})}
    bias_end = {**VOUT, **(bias_end or {})}
    time = time_grid(seed)
    carrier = 2 * np.pi * F_TONE * time + 0.3
    vin = AMPLITUDE * np.sin(carrier)
    lp = {"listen": np.where(time > TO_CHANGE, 1.2, 0.0),
          "full": np.where(time > TO_CHANGE, 0.0, 1.2)}

    # one macro changing into each mode
    vout = {}
    for mode in ("listen", "full"):
        gain_db = settling(time, mode, gain_end[mode], GAIN_DIP_DB, 1.0,
                           gain_us, GAIN_DB[OTHER[mode]])
        bias = settling(time, mode, bias_end[mode], BIAS_KICK[mode],
                        0.02 * VOUT[mode], bias_us, VOUT[OTHER[mode]])
        vout[mode] = bias + AMPLITUDE * db(gain_db) * np.sin(carrier + 2.0)
    if extra is not None:
        mode, change = extra
        vout[mode] = vout[mode] + change(time)

    # copies held in each mode
    copies = {mode: VOUT[mode] + AMPLITUDE * db(GAIN_DB[mode])
              * np.sin(carrier + 2.0) for mode in VOUT}
    if copy_extra is not None:
        mode, change = copy_extra
        copies[mode] = copies[mode] + change(time)

    columns = (time, vin, vout["listen"], lp["listen"], vin, vout["full"],
               lp["full"], vin, copies["full"], vin, copies["listen"])
    write_table(directory / "mode_tran.dat", [names[i] for i in order],
                [columns[i] for i in order])

    values = {"t_change": TO_CHANGE, "f_tone": F_TONE}
    values.update(reference or {})
    write_table(directory / "mode_ref.dat", list(values),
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
    code = mode_settle.main(["--dir", str(directory)])
    out, err = capsys.readouterr()
    return Result(code, out, err)


# ----------------------------------------------------------------------------
# Settled records
# ----------------------------------------------------------------------------

def test_settling_record_gives_every_figure(tmp_path, capsys):
    write_case(tmp_path)
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    figures = result.figures
    assert set(figures) == {
        "listen_gain_settle_us", "listen_bias_settle_us",
        "full_gain_settle_us", "full_bias_settle_us", "settle_us",
        "full_gain_db", "full_rfout_v", "listen_gain_db", "listen_rfout_v",
        "rfout_step_mv"}
    assert figures["listen_gain_settle_us"] == pytest.approx(0.3, abs=WINDOW_US)
    assert figures["listen_bias_settle_us"] == pytest.approx(0.4, abs=WINDOW_US)
    assert figures["full_gain_settle_us"] == pytest.approx(0.2, abs=WINDOW_US)
    assert figures["full_bias_settle_us"] == pytest.approx(0.25, abs=WINDOW_US)
    assert figures["settle_us"] == figures["listen_bias_settle_us"]
    assert figures["full_gain_db"] == pytest.approx(15.0, abs=1e-5)
    assert figures["listen_gain_db"] == pytest.approx(12.0, abs=1e-5)
    assert figures["full_rfout_v"] == pytest.approx(0.49, abs=1e-5)
    assert figures["listen_rfout_v"] == pytest.approx(0.52, abs=1e-5)
    assert figures["rfout_step_mv"] == pytest.approx(30.0, abs=0.01)


# The worst time sits in each of the four places in turn, so a swapped
# direction or a worst taken from the wrong list shows.
@pytest.mark.parametrize("gain_us, bias_us, worst", [
    ({"listen": 0.7, "full": 0.1}, {"listen": 0.3, "full": 0.2},
     "listen_gain_settle_us"),
    ({"listen": 0.1, "full": 0.7}, {"listen": 0.2, "full": 0.3},
     "full_gain_settle_us"),
    ({"listen": 0.2, "full": 0.3}, {"listen": 0.8, "full": 0.1},
     "listen_bias_settle_us"),
    ({"listen": 0.3, "full": 0.2}, {"listen": 0.1, "full": 0.8},
     "full_bias_settle_us"),
])
def test_each_direction_and_the_worst(tmp_path, capsys, gain_us, bias_us,
                                      worst):
    write_case(tmp_path, gain_us=gain_us, bias_us=bias_us)
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    figures = result.figures
    for mode in ("listen", "full"):
        assert figures[f"{mode}_gain_settle_us"] == pytest.approx(
            gain_us[mode], abs=WINDOW_US)
        assert figures[f"{mode}_bias_settle_us"] == pytest.approx(
            bias_us[mode], abs=WINDOW_US)
    assert figures["settle_us"] == figures[worst]
    assert figures["settle_us"] > 0.6


def test_instant_change_settles_at_once(tmp_path, capsys):
    write_case(tmp_path, gain_us={"listen": 1e-6, "full": 1e-6},
               bias_us={"listen": 1e-6, "full": 1e-6})
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["settle_us"] == 0


@pytest.mark.parametrize("names", [
    ("TIME", "V(VIN)", "V(VOUT)", "V(LP)", "VIN_BACK", "VOUT_BACK",
     "LP_BACK", "VIN_FULL", "VOUT_FULL", "VIN_LISTEN", "VOUT_LISTEN"),
    ("time", "vin", "vout", "lp", "v(vin_back)", "v(vout_back)", "lp_back",
     "v(vin_full)", "v(vout_full)", "v(vin_listen)", "v(vout_listen)"),
])
def test_columns_are_found_by_name(tmp_path, capsys, names):
    write_case(tmp_path, names=names, order=(3, 10, 7, 0, 5, 2, 9, 6, 1, 8, 4))
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert result.figures["listen_bias_settle_us"] == pytest.approx(
        0.4, abs=WINDOW_US)
    assert result.figures["full_gain_db"] == pytest.approx(15.0, abs=1e-5)


# Each changing macro is judged against the copy of the mode that it enters,
# so swapped copies, or macros read from each other's columns, settle nowhere.
@pytest.mark.parametrize("names, full_gain_db", [
    (("time", "vin", "vout", "lp", "vin_back", "vout_back", "lp_back",
      "vin_listen", "vout_listen", "vin_full", "vout_full"), 12.0),
    (("time", "vin_back", "vout_back", "lp", "vin", "vout", "lp_back",
      "vin_full", "vout_full", "vin_listen", "vout_listen"), 15.0),
])
def test_swapped_columns_miss_both_changes(tmp_path, capsys, names,
                                           full_gain_db):
    write_case(tmp_path, names=names)
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert result.figures["full_gain_db"] == pytest.approx(full_gain_db,
                                                           abs=1e-5)
    assert "settle_us" not in result.figures
    for mode in ("listen", "full"):
        assert f"{mode}_gain_settle_us" not in result.figures
        assert f"{mode}_bias_settle_us" not in result.figures


# ----------------------------------------------------------------------------
# Never settled
# ----------------------------------------------------------------------------

def test_gain_left_off_in_listen_mode(tmp_path, capsys):
    write_case(tmp_path, gain_end={"listen": 9.0})
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert "listen_gain_settle_us" not in result.figures
    assert "settle_us" not in result.figures
    message = re.search(r"^listen_gain_settle_us not settled: last window at "
                        r"(\S+) dB against (\S+) dB$", result.out, re.MULTILINE)
    assert message
    assert float(message.group(1)) == pytest.approx(9.0, abs=0.01)
    assert float(message.group(2)) == pytest.approx(12.0, abs=1e-5)
    assert result.figures["full_gain_settle_us"] == pytest.approx(
        0.2, abs=WINDOW_US)
    assert "settle_us not measured" in result.out


def test_bias_left_off_in_full_mode(tmp_path, capsys):
    write_case(tmp_path, bias_end={"full": 0.95 * VOUT["full"]})
    result = run(tmp_path, capsys)

    assert result.code == 0, result.err
    assert "full_bias_settle_us" not in result.figures
    assert "settle_us" not in result.figures
    message = re.search(r"^full_bias_settle_us not settled: last window at "
                        r"(\S+) V against (\S+) V$", result.out, re.MULTILINE)
    assert message
    assert float(message.group(1)) == pytest.approx(0.4655, abs=1e-4)
    assert result.figures["listen_bias_settle_us"] == pytest.approx(
        0.4, abs=WINDOW_US)


def test_dropout_at_the_end_is_judged(tmp_path, capsys):
    def extra(time):
        return np.where(time > STOP - 10e-9, 0.05, 0.0)

    write_case(tmp_path, extra=("listen", extra))
    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    assert "listen_bias_settle_us" not in result.figures
    assert "settle_us" not in result.figures
    assert result.figures["full_bias_settle_us"] == pytest.approx(
        0.25, abs=WINDOW_US)


# ----------------------------------------------------------------------------
# Broken inputs
# ----------------------------------------------------------------------------

def replace_line(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


def remove_tran(directory):
    (directory / "mode_tran.dat").unlink()


def remove_ref(directory):
    (directory / "mode_ref.dat").unlink()


def empty_tran(directory):
    (directory / "mode_tran.dat").write_text("")


def rename_copy(directory):
    replace_line(directory / "mode_tran.dat", 0,
                 lambda line: line.replace("vout_listen", "vout_lsn"))


def rename_back(directory):
    replace_line(directory / "mode_tran.dat", 0,
                 lambda line: line.replace("vout_back", "vout_b"))


def rename_change(directory):
    replace_line(directory / "mode_ref.dat", 0,
                 lambda line: line.replace("t_change", "t_switch"))


def garble_field(directory):
    replace_line(directory / "mode_tran.dat", 5000,
                 lambda line: line.replace("e", "x", 1))


def not_a_number(directory):
    replace_line(directory / "mode_tran.dat", 6000,
                 lambda line: " ".join(line.split()[:2] + ["nan"]
                                       + line.split()[3:]))


def drop_field(directory):
    replace_line(directory / "mode_tran.dat", 7000,
                 lambda line: " ".join(line.split()[:3]))


def drop_header(directory):
    path = directory / "mode_tran.dat"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")


def repeat_scale(directory):
    path = directory / "mode_tran.dat"
    lines = path.read_text().splitlines()
    lines[0] = lines[0] + " time"
    lines[1:] = [line + " " + line.split()[0] for line in lines[1:]]
    path.write_text("\n".join(lines) + "\n")


def two_ref_rows(directory):
    path = directory / "mode_ref.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")


def change_after_the_end(directory):
    write_case(directory, reference={"t_change": STOP + 1e-9})


def short_record_after_change(directory):
    write_case(directory, reference={"t_change": STOP - 150e-9})


def late_start(directory):
    write_case(directory, reference={"t_change": -1e-9})


def coarse_steps(directory):
    path = directory / "mode_tran.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:15000] + lines[15020:]) + "\n")


def time_backwards(directory):
    path = directory / "mode_tran.dat"
    lines = path.read_text().splitlines()
    lines[10000], lines[10001] = lines[10001], lines[10000]
    path.write_text("\n".join(lines) + "\n")


def zero_bias_copy(directory):
    write_case(directory, copy_extra=("full", lambda time:
                                      np.full_like(time, -VOUT["full"])))


def no_input_tone(directory):
    path = directory / "mode_tran.dat"
    data = mode_settle.read_table(path)[1]
    data[:, 1] = 0.0
    write_table(path, TRAN_NAMES, data.T)


def listen_copy_drifts(directory):
    # 1% over the listen interval, inside the 2% band but not steady
    write_case(directory, copy_extra=(
        "listen", lambda time: 0.01 * VOUT["listen"] * time / STOP))


def full_copy_gain_steps(directory):
    def change(time):
        carrier = 2 * np.pi * F_TONE * time + 2.3
        late = time > TO_CHANGE + 500e-9
        return np.where(late, AMPLITUDE * db(GAIN_DB["full"])
                        * (db(0.5) - 1) * np.sin(carrier), 0.0)

    write_case(directory, copy_extra=("full", change))


@pytest.mark.parametrize("damage", [
    remove_tran, remove_ref, empty_tran, rename_copy, rename_back,
    rename_change, garble_field, not_a_number, drop_field, drop_header,
    repeat_scale, two_ref_rows, change_after_the_end,
    short_record_after_change, late_start, coarse_steps, time_backwards,
    zero_bias_copy, no_input_tone, listen_copy_drifts, full_copy_gain_steps,
])
def test_broken_input_fails(tmp_path, capsys, damage):
    write_case(tmp_path)
    damage(tmp_path)
    result = run(tmp_path, capsys)

    assert result.code != 0
    assert result.figures == {}
    reason = result.err.strip()
    assert reason.startswith("mode_settle: ")
    assert "\n" not in reason


def test_missing_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert mode_settle.main([]) != 0
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Sign-off entry point
# ----------------------------------------------------------------------------

def run_module(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "meas.mode_settle"], cwd=ROOT,
                          env=environment, capture_output=True, text=True,
                          timeout=120)


def test_module_reads_signoff_dir(tmp_path):
    write_case(tmp_path)
    process = run_module(tmp_path)
    result = Result(process.returncode, process.stdout, process.stderr)
    assert result.code == 0, result.err
    assert result.figures["settle_us"] == pytest.approx(0.4, abs=WINDOW_US)


def test_module_fails_on_missing_record(tmp_path):
    write_case(tmp_path)
    remove_tran(tmp_path)
    process = run_module(tmp_path)
    assert process.returncode != 0
    assert process.stdout == ""
    assert process.stderr.strip().count("\n") == 0


# ----------------------------------------------------------------------------
# ngspice, ideal amplifier
# ----------------------------------------------------------------------------

def test_ngspice_ideal_amplifier(tmp_path, capsys):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed"
    shutil.copy(CASES / "mode_ideal.sp", tmp_path)
    process = subprocess.run([ngspice, "-b", "mode_ideal.sp"], cwd=tmp_path,
                             capture_output=True, text=True, timeout=120)
    assert process.returncode == 0, process.stdout + process.stderr

    result = run(tmp_path, capsys)
    assert result.code == 0, result.err
    figures = result.figures
    assert figures["listen_gain_settle_us"] == pytest.approx(0.3654,
                                                             abs=WINDOW_US)
    assert figures["full_gain_settle_us"] == pytest.approx(0.0988,
                                                           abs=WINDOW_US)
    assert figures["listen_bias_settle_us"] == pytest.approx(0.1589,
                                                             abs=WINDOW_US)
    assert figures["full_bias_settle_us"] == pytest.approx(0.5594,
                                                           abs=WINDOW_US)
    assert figures["settle_us"] == figures["full_bias_settle_us"]
    assert figures["full_gain_db"] == pytest.approx(15.0, abs=1e-3)
    assert figures["listen_gain_db"] == pytest.approx(12.0, abs=1e-3)
    assert figures["rfout_step_mv"] == pytest.approx(30.0, abs=0.01)
