# ============================================================================
# mode_settle.py  --  gain and bias settling after a mode change
# ============================================================================

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.wake_settle import (BIAS_BAND, FINAL_SPAN, GAIN_BAND_DB, MIN_BIAS_V,
                              STEPS_PER_PERIOD, MeasureError, figure,
                              pick_columns, read_table, settle_time,
                              window_gain_db, window_length, window_mean,
                              window_starts)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TRAN_FILE         = "mode_tran.dat"
REF_FILE          = "mode_ref.dat"
TRAN_COLUMNS      = ("time", "vin", "vout", "vin_back", "vout_back",
                     "vin_full", "vout_full", "vin_listen", "vout_listen")
REF_COLUMNS       = ("t_change", "f_tone")

# a reference copy may wander by a tenth of each band
STEADY_GAIN_DB    = 0.1 * GAIN_BAND_DB
STEADY_BIAS       = 0.1 * BIAS_BAND


@dataclass
class Trace:
    time: np.ndarray
    vin:  np.ndarray
    vout: np.ndarray


@dataclass
class Change:
    mode:   str
    start:  float
    stop:   float
    record: Trace
    copy:   Trace


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------

def read_traces(directory):
    path = directory / TRAN_FILE
    keys, data = read_table(path)
    columns = pick_columns(path, keys, data, TRAN_COLUMNS)
    time = columns["time"]
    if len(time) < 2:
        raise MeasureError(f"{path.name} holds fewer than two time points")

    steps = np.diff(time)
    if (steps < 0).any():
        index = int(np.flatnonzero(steps < 0)[0]) + 1
        raise MeasureError(f"{path.name} time runs backwards at row {index}")

    return {"to_listen": Trace(time, columns["vin"], columns["vout"]),
            "to_full":   Trace(time, columns["vin_back"],
                               columns["vout_back"]),
            "full":      Trace(time, columns["vin_full"],
                               columns["vout_full"]),
            "listen":    Trace(time, columns["vin_listen"],
                               columns["vout_listen"])}


def read_settings(directory):
    path = directory / REF_FILE
    keys, data = read_table(path)
    if len(data) != 1:
        raise MeasureError(f"{path.name} holds {len(data)} data rows "
                           f"instead of one")
    columns = pick_columns(path, keys, data, REF_COLUMNS)
    at, frequency = (float(columns[name][0]) for name in REF_COLUMNS)

    if frequency <= 0:
        raise MeasureError(f"{path.name} f_tone is not positive")
    return at, frequency


def check_coverage(time, at, frequency):
    # span
    if time[0] > at:
        raise MeasureError(f"record starts at {time[0] * 1e6:.6g} us, after "
                           f"the change at {at * 1e6:.6g} us")
    if time[-1] - at < FINAL_SPAN:
        raise MeasureError(f"record ends {(time[-1] - at) * 1e9:.6g} ns "
                           f"after the change, shorter than "
                           f"{FINAL_SPAN * 1e9:.0f} ns")

    # sampling
    first = max(int(np.searchsorted(time, at, "right")) - 1, 0)
    steps = np.diff(time[first:])
    longest = int(np.argmax(steps))
    limit = 1 / (STEPS_PER_PERIOD * frequency)
    if steps[longest] > limit:
        raise MeasureError(f"time step of {steps[longest] * 1e12:.6g} ps at "
                           f"{time[first + longest] * 1e6:.6g} us is longer "
                           f"than 1/{STEPS_PER_PERIOD} of the tone period "
                           f"(limit the deck's maximum step)")


# ----------------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------------

def window_grid(change, frequency):
    length = window_length(frequency)
    starts = window_starts(change.start, change.stop, length)
    return starts, starts + length


# Settling windows fit a linear drift, since the bias still moves in the
# early ones and a ramp would otherwise leak into the tone.
def window_values(trace, starts, stops, frequency):
    gains = np.array([window_gain_db(trace, start, stop, frequency,
                                     drift=True)
                      for start, stop in zip(starts, stops)])
    means = np.array([window_mean(trace, start, stop)
                      for start, stop in zip(starts, stops)])
    return gains, means


# The final values come from the copy held in the new mode over the last
# 200 ns of the record. The copy must stay steady over the whole interval
# after the change, so a copy that is still moving cannot pass as a final
# state.
def final_values(change, frequency):
    span = round(FINAL_SPAN * frequency) / frequency
    gain_db = window_gain_db(change.copy, change.stop - span, change.stop,
                             frequency, drift=False)
    vout = window_mean(change.copy, change.stop - span, change.stop)
    if abs(vout) < MIN_BIAS_V:
        raise MeasureError(f"the {change.mode}-mode copy's output bias is "
                           f"zero, which leaves the relative bias band empty")

    starts, stops = window_grid(change, frequency)
    gains, means = window_values(change.copy, starts, stops, frequency)
    gain_wander = float(np.max(np.abs(gains - gain_db)))
    bias_wander = float(np.max(np.abs(means - vout)))
    if gain_wander > STEADY_GAIN_DB:
        raise MeasureError(f"the {change.mode}-mode copy is not steady: its "
                           f"gain moves by {gain_wander:.6g} dB")
    if bias_wander > STEADY_BIAS * abs(vout):
        raise MeasureError(f"the {change.mode}-mode copy is not steady: its "
                           f"output bias moves by {bias_wander * 1e3:.6g} mV")
    return gain_db, vout


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def settle_lines(change, frequency, gain_final, vout_final):
    starts, stops = window_grid(change, frequency)
    gains, means = window_values(change.record, starts, stops, frequency)
    lines = []
    times = []

    # gain
    name = f"{change.mode}_gain_settle_us"
    outside = np.abs(gains - gain_final) > GAIN_BAND_DB
    settle = settle_time(stops, outside, change.start)
    if settle is None:
        lines.append(f"{name} not settled: last window at {gains[-1]:.6g} dB "
                     f"against {gain_final:.6g} dB")
    else:
        lines.append(figure(name, settle * 1e6))
    times.append(settle)

    # bias
    name = f"{change.mode}_bias_settle_us"
    outside = np.abs(means - vout_final) > BIAS_BAND * abs(vout_final)
    settle = settle_time(stops, outside, change.start)
    if settle is None:
        lines.append(f"{name} not settled: last window at {means[-1]:.6g} V "
                     f"against {vout_final:.6g} V")
    else:
        lines.append(figure(name, settle * 1e6))
    times.append(settle)
    return lines, times


def measure(directory):
    at, frequency = read_settings(directory)
    traces = read_traces(directory)
    time = traces["to_listen"].time
    check_coverage(time, at, frequency)

    # full to listen and listen to full, each macro against its own copy
    end = float(time[-1])
    changes = [Change("listen", at, end, traces["to_listen"],
                      traces["listen"]),
               Change("full", at, end, traces["to_full"], traces["full"])]
    finals = {change.mode: final_values(change, frequency)
              for change in changes}

    lines = []
    times = []
    for change in changes:
        change_lines, change_times = settle_lines(change, frequency,
                                                  *finals[change.mode])
        lines += change_lines
        times += change_times

    # worst of the four
    if any(settle is None for settle in times):
        lines.append("settle_us not measured: a change has not settled "
                     "inside its interval")
    else:
        lines.append(figure("settle_us", max(times) * 1e6))

    # final values
    for mode in ("full", "listen"):
        gain_db, vout = finals[mode]
        lines.append(figure(f"{mode}_gain_db", gain_db))
        lines.append(figure(f"{mode}_rfout_v", vout))
    step = finals["listen"][1] - finals["full"][1]
    lines.append(figure("rfout_step_mv", step * 1e3))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="mode_settle")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("mode_settle: no run folder, set SIGNOFF_DIR or pass --dir",
              file=sys.stderr)
        return 1

    try:
        lines = measure(Path(directory))
    except MeasureError as error:
        print(f"mode_settle: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
