# ============================================================================
# wake_settle.py  --  wake-up transient gain, bias and ready figures
# ============================================================================

import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

TRAN_FILE         = "wake_tran.dat"
REF_FILE          = "wake_ref.dat"
TRAN_COLUMNS      = ("time", "vin", "vout", "ready", "vin_ref", "vout_ref")
REF_COLUMNS       = ("t_release", "vdd", "f_tone")

FINAL_SPAN        = 200e-9
WINDOW_TARGET     = 20e-9
GAIN_BAND_DB      = 1.0
BIAS_BAND         = 0.02
STEPS_PER_PERIOD  = 8
MIN_WINDOW_POINTS = 8
MIN_TONE_V        = 1e-9
MIN_BIAS_V        = 1e-6


class MeasureError(Exception):
    pass


@dataclass
class Record:
    time:     np.ndarray
    vin:      np.ndarray
    vout:     np.ndarray
    ready:    np.ndarray
    vin_ref:  np.ndarray
    vout_ref: np.ndarray


@dataclass
class Reference:
    gain_db:   float
    vout:      float
    release:   float
    vdd:       float
    frequency: float


# ----------------------------------------------------------------------------
# Reading wrdata files
# ----------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ngspice heads a node vector as v(vin) or vin depending on how the deck
# named it, so both spellings are accepted.
def column_key(name):
    name = name.strip().lower()
    match = re.fullmatch(r"v\((\w+)\)", name)
    return match.group(1) if match else name


def read_table(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    lines = [(number, line.split())
             for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    if not lines:
        raise MeasureError(f"{path.name} is empty")

    # header
    header = lines[0][1]
    if all(is_number(field) for field in header):
        raise MeasureError(f"{path.name} has no header line of names "
                           f"(wr_vecnames not set)")

    # data rows
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise MeasureError(f"{path.name} line {number} has {len(fields)} "
                               f"fields against {len(header)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_number(field))
            raise MeasureError(f"{path.name} line {number} has a non-numeric "
                               f"field '{bad}'")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path.name} line {number} holds a value "
                               f"that is not finite")
        rows.append(values)

    data = np.array(rows, dtype=float).reshape(len(rows), len(header))
    return [column_key(name) for name in header], data


def pick_columns(path, keys, data, wanted):
    columns = {}
    for name in wanted:
        found = [index for index, key in enumerate(keys) if key == name]
        if not found:
            raise MeasureError(f"{path.name} has no column {name}")
        if len(found) > 1:
            raise MeasureError(f"{path.name} has column {name} "
                               f"{len(found)} times (wr_singlescale not set)")
        columns[name] = data[:, found[0]]
    return columns


def read_record(directory):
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
    return Record(*(columns[name] for name in TRAN_COLUMNS))


def read_settings(directory):
    path = directory / REF_FILE
    keys, data = read_table(path)
    if len(data) != 1:
        raise MeasureError(f"{path.name} holds {len(data)} data rows "
                           f"instead of one")
    columns = pick_columns(path, keys, data, REF_COLUMNS)
    release, vdd, frequency = (float(columns[name][0]) for name in REF_COLUMNS)

    if frequency <= 0:
        raise MeasureError(f"{path.name} f_tone is not positive")
    if vdd <= 0:
        raise MeasureError(f"{path.name} vdd is not positive")
    return release, vdd, frequency


# The final values come from an enabled copy of the circuit in the same
# transient, which never powers down, so a slow drift of the woken copy
# cannot hide in its own late window.
def reference_values(record, release, vdd, frequency):
    end = float(record.time[-1])
    span = round(FINAL_SPAN * frequency) / frequency
    copy = Record(record.time, record.vin_ref, record.vout_ref, record.ready,
                  record.vin_ref, record.vout_ref)
    gain_db = window_gain_db(copy, end - span, end, frequency, drift=False)
    vout = window_mean(copy, end - span, end)
    if abs(vout) < MIN_BIAS_V:
        raise MeasureError("the enabled copy's output bias is zero, which "
                           "leaves the relative bias band empty")
    return Reference(gain_db, vout, release, vdd, frequency)


def check_coverage(record, reference):
    # span
    time = record.time
    release = reference.release
    if time[0] > release:
        raise MeasureError(f"record starts at {time[0] * 1e6:.6g} us, "
                           f"after the release at {release * 1e6:.6g} us")
    after = time[-1] - release
    if after < FINAL_SPAN:
        raise MeasureError(f"record ends {after * 1e9:.6g} ns after the "
                           f"release, shorter than {FINAL_SPAN * 1e9:.0f} ns")

    # sampling
    first = max(int(np.searchsorted(time, release, "right")) - 1, 0)
    steps = np.diff(time[first:])
    longest = int(np.argmax(steps))
    limit = 1 / (STEPS_PER_PERIOD * reference.frequency)
    if steps[longest] > limit:
        raise MeasureError(f"time step of {steps[longest] * 1e12:.6g} ps at "
                           f"{time[first + longest] * 1e6:.6g} us is longer "
                           f"than 1/{STEPS_PER_PERIOD} of the tone period "
                           f"(limit the deck's maximum step)")


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def trapezoid_weights(time):
    steps = np.diff(time)
    weights = np.zeros_like(time)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


# Samples are weighted by their share of time so that clusters of short
# adaptive steps do not dominate the fit.
def tone_amplitudes(time, signals, frequency, drift):
    middle = (time[0] + time[-1]) / 2
    phase = 2 * np.pi * frequency * (time - middle)
    basis = [np.cos(phase), np.sin(phase), np.ones_like(time)]
    if drift:
        basis.append((time - middle) / (time[-1] - time[0]))

    scale = np.sqrt(trapezoid_weights(time))
    design = np.column_stack(basis) * scale[:, None]
    target = np.column_stack(signals) * scale[:, None]
    coefficients = np.linalg.lstsq(design, target, rcond=None)[0]
    return np.hypot(coefficients[0], coefficients[1])


def window_slice(record, start, stop):
    low = int(np.searchsorted(record.time, start, "left"))
    high = int(np.searchsorted(record.time, stop, "right"))
    if high - low < MIN_WINDOW_POINTS:
        raise MeasureError(f"window at {start * 1e6:.6g} us holds only "
                           f"{high - low} time points")
    return slice(low, high)


def window_gain_db(record, start, stop, frequency, drift):
    span = window_slice(record, start, stop)
    amplitude_in, amplitude_out = tone_amplitudes(
        record.time[span], (record.vin[span], record.vout[span]),
        frequency, drift)
    if amplitude_in < MIN_TONE_V:
        raise MeasureError(f"no tone at vin in the window at "
                           f"{start * 1e6:.6g} us")
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(amplitude_out / amplitude_in))


def window_mean(record, start, stop):
    span = window_slice(record, start, stop)
    time = np.concatenate(([start], record.time[span], [stop]))
    edges = np.interp([start, stop], record.time, record.vout)
    values = np.concatenate(([edges[0]], record.vout[span], [edges[1]]))
    return float(np.trapezoid(values, time) / (stop - start))


# ----------------------------------------------------------------------------
# Settling windows
# ----------------------------------------------------------------------------

# Whole tone periods near 20 ns (17 at 868 MHz) let the window mean cancel the tone
def window_length(frequency):
    return max(1, round(WINDOW_TARGET * frequency)) / frequency


# A tail shorter than one window is judged by an extra window that ends
# with the record, so the final state is always checked.
def window_starts(release, end, length):
    count = int((end - release) / length * (1 + 1e-9))
    starts = release + length * np.arange(count)
    if end - (starts[-1] + length) > 1e-6 * length:
        starts = np.append(starts, end - length)
    return starts


def settle_time(stops, outside, release):
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last == len(outside) - 1:
        return None
    return float(stops[last] - release)


def ready_time(record, reference):
    threshold = reference.vdd / 2
    release = reference.release
    after = record.time > release
    time = np.concatenate(([release], record.time[after]))
    level = np.concatenate(([np.interp(release, record.time, record.ready)],
                            record.ready[after]))
    if level[0] >= threshold:
        return None, (f"ready_us not measured: ready is already above "
                      f"{threshold:.6g} V at release")

    rising = np.flatnonzero((level[:-1] < threshold) & (level[1:] >= threshold))
    if not len(rising):
        return None, (f"ready_us not measured: ready never rises through "
                      f"{threshold:.6g} V after release")
    index = int(rising[0])
    fraction = (threshold - level[index]) / (level[index + 1] - level[index])
    crossing = time[index] + fraction * (time[index + 1] - time[index])
    return float(crossing - release), None


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def figure(name, value):
    return f"{name} = {value:.6g}"


def measure(directory):
    settings = read_settings(directory)
    record = read_record(directory)
    reference = Reference(float("nan"), float("nan"), *settings)
    check_coverage(record, reference)
    reference = reference_values(record, *settings)

    release = reference.release
    end = float(record.time[-1])
    frequency = reference.frequency
    lines = []

    # final gain
    gain_db = window_gain_db(record, end - FINAL_SPAN, end, frequency,
                             drift=False)
    lines.append(figure("gain_db", gain_db))

    # Settling windows also fit a linear drift because the bias is still
    # moving in the early ones, and a ramp would otherwise leak into the tone.
    length = window_length(frequency)
    starts = window_starts(release, end, length)
    stops = starts + length
    gains = np.array([window_gain_db(record, start, stop, frequency,
                                     drift=True)
                      for start, stop in zip(starts, stops)])
    means = np.array([window_mean(record, start, stop)
                      for start, stop in zip(starts, stops)])

    # gain settling
    gain_outside = np.abs(gains - reference.gain_db) > GAIN_BAND_DB
    gain_settle = settle_time(stops, gain_outside, release)
    if gain_settle is None:
        lines.append(f"gain_settle_us not settled: last window at "
                     f"{gains[-1]:.6g} dB against {reference.gain_db:.6g} dB")
    else:
        lines.append(figure("gain_settle_us", gain_settle * 1e6))

    # bias settling
    bias_outside = (np.abs(means - reference.vout)
                    > BIAS_BAND * abs(reference.vout))
    bias_settle = settle_time(stops, bias_outside, release)
    if bias_settle is None:
        lines.append(f"bias_settle_us not settled: last window at "
                     f"{means[-1]:.6g} V against {reference.vout:.6g} V")
    else:
        lines.append(figure("bias_settle_us", bias_settle * 1e6))

    # ready edge
    ready, reason = ready_time(record, reference)
    lines.append(reason if ready is None else figure("ready_us", ready * 1e6))

    # compared values
    lines.append(figure("gain_final_db", reference.gain_db))
    lines.append(figure("bias_final_v", reference.vout))
    return lines


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="wake_settle")
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    directory = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not directory:
        print("wake_settle: no run folder, set SIGNOFF_DIR or pass --dir",
              file=sys.stderr)
        return 1

    try:
        lines = measure(Path(directory))
    except MeasureError as error:
        print(f"wake_settle: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
