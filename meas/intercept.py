# ============================================================================
# intercept.py  --  input third-order intercept from two tones
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas.wrdata import (MeasureError, read_table, real_column,
                         rising_scale)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

COLUMNS          = ("time", "vin", "vout")
PERIOD_SLACK     = 1e-3
EDGE_SLACK       = 1e-9
STEPS_PER_PERIOD = 8
MIN_TONE         = 1e-9
MIN_PRODUCT      = 1e-7
TONE_MATCH_DB    = 1.0
INPUT_RESIDUAL   = 0.01


@dataclass
class Intercept:
    lower:    float
    upper:    float
    worst:    float
    tones_in: tuple
    tones:    tuple
    products: tuple


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------

def check_window(time, frequencies, start, stop):
    if not start < stop:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is empty")
    low, high = time[0], time[-1]
    slack = EDGE_SLACK * (high - low)
    if start < low - slack or stop > high + slack:
        raise MeasureError(f"window {start:.6g} to {stop:.6g} s is not "
                           f"inside the record, {low:.6g} to {high:.6g} s")

    # whole beat periods
    length = stop - start
    for index, first in enumerate(frequencies):
        for second in frequencies[index + 1:]:
            periods = abs(first - second) * length
            if abs(periods - round(periods)) > PERIOD_SLACK or periods < 0.5:
                raise MeasureError(
                    f"window of {length:.6g} s holds {periods:.6g} periods "
                    f"of {first:.6g} - {second:.6g} Hz, not a whole number")


def check_sampling(time, highest):
    steps = np.diff(time)
    longest = int(np.argmax(steps))
    limit = 1 / (STEPS_PER_PERIOD * highest)
    if steps[longest] > limit * (1 + 1e-6):
        raise MeasureError(f"time step of {steps[longest] * 1e12:.6g} ps at "
                           f"{time[longest]:.6g} s is longer than "
                           f"1/{STEPS_PER_PERIOD} of the period at "
                           f"{highest:.6g} Hz")


# The tones are fitted together by least squares at the record's own time
# points, each weighted by the time it stands for (trapezoid rule), with a
# constant for the bias. Nothing is resampled, so a record that holds only
# the fitted tones is fitted exactly whatever its step, and they do not leak
# into each other through their negative-frequency images. Other products
# that the record holds can be fitted as well (others), unchecked and not
# returned, so that they do not leak into the listed ones either.
def fit_tones(time, signal, frequencies, start, stop, others=()):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    frequencies = [float(f) for f in frequencies]
    if time.shape != signal.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and signal must be equal one-dimensional "
                           "records of two points or more")
    if (np.diff(time) < 0).any():
        raise MeasureError("time runs backwards")
    if not frequencies or min(frequencies) <= 0:
        raise MeasureError("every frequency must be positive")
    if len(set(frequencies)) != len(frequencies):
        raise MeasureError("a frequency is listed twice")
    check_window(time, frequencies, start, stop)

    # window
    slack = EDGE_SLACK * (stop - start)
    inside = (time >= start - slack) & (time <= stop + slack)
    window = time[inside]
    fitted = list(dict.fromkeys(frequencies + [f for f in others if f > 0]))
    if len(window) < 4 * len(fitted) + 2:
        raise MeasureError(f"window holds only {len(window)} time points")
    check_sampling(window, max(frequencies))

    # weights
    steps = np.diff(window)
    weights = np.zeros_like(window)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    scale = np.sqrt(weights)

    # fit
    phases = 2 * np.pi * np.outer(window - start, fitted)
    design = np.column_stack([np.cos(phases), np.sin(phases),
                              np.ones_like(window)])
    coefficients = np.linalg.lstsq(design * scale[:, None],
                                   signal[inside] * scale, rcond=None)[0]
    count, total = len(frequencies), len(fitted)
    amplitudes = coefficients[:count] - 1j * coefficients[total:total + count]

    residual = signal[inside] - design @ coefficients
    rms = np.sqrt(np.sum(weights * residual**2) / np.sum(weights))
    return amplitudes, float(rms)


def tone_amplitudes(time, signal, frequencies, start, stop, others=()):
    return fit_tones(time, signal, frequencies, start, stop, others)[0]


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------

# Every other product up to third order, fitted alongside so that a strong
# second-order term at f2 - f1 or near 2f1 cannot leak into the third-order
# products
def other_products(f1, f2):
    return (f2 - f1, 2 * f1, f1 + f2, 2 * f2,
            3 * f1, 2 * f1 + f2, f1 + 2 * f2, 3 * f2)


# Each product is referred to its neighbouring tone, f1 for 2f1 - f2 and f2
# for 2f2 - f1.
def input_intercept(time, vin, vout, f1, f2, start, stop):
    if not 0 < f1 < f2:
        raise MeasureError(f"tones need 0 < f1 < f2, got {f1:.6g} and "
                           f"{f2:.6g} Hz")
    if not 2 * f1 - f2 > 0:
        raise MeasureError(f"lower product 2f1 - f2 = {2 * f1 - f2:.6g} Hz "
                           f"is not a positive frequency")
    frequencies = (f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    others = other_products(f1, f2)
    tones_in, residual = fit_tones(time, vin, frequencies, start, stop)
    tones_in = np.abs(tones_in)
    output = np.abs(tone_amplitudes(time, vout, frequencies, start, stop,
                                    others))

    # input tones
    for f, amplitude in zip((f1, f2), tones_in[:2]):
        if amplitude < MIN_TONE:
            raise MeasureError(f"no tone at {f:.6g} Hz in the input")
    if residual > INPUT_RESIDUAL * min(tones_in[:2]):
        raise MeasureError(f"the input is not made of the tones at {f1:.6g} "
                           f"and {f2:.6g} Hz (rms residual {residual:.3g})")
    mismatch_db = abs(20 * np.log10(tones_in[0] / tones_in[1]))
    if mismatch_db > TONE_MATCH_DB:
        raise MeasureError(f"input tones differ by {mismatch_db:.3g} dB, "
                           f"more than {TONE_MATCH_DB} dB")

    # output tones and products
    for f, amplitude in zip((f1, f2), output[:2]):
        if amplitude < MIN_TONE:
            raise MeasureError(f"no tone at {f:.6g} Hz in the output")
    for f, product, tone in zip(frequencies[2:], output[2:], output[:2]):
        if product < MIN_PRODUCT * tone:
            raise MeasureError(f"no third-order product at {f:.6g} Hz in "
                               f"the output")

    lower = tones_in[0] * np.sqrt(output[0] / output[2])
    upper = tones_in[1] * np.sqrt(output[1] / output[3])
    return Intercept(float(lower), float(upper), float(min(lower, upper)),
                     tuple(tones_in[:2]), tuple(output[:2]),
                     tuple(output[2:]))


# The available power of a source with EMF amplitude A into a matched load
def available_dbm(amplitude, rs=50.0):
    if not rs > 0:
        raise MeasureError(f"source resistance {rs} is not positive")
    if not amplitude > 0:
        raise MeasureError(f"amplitude {amplitude} is not positive")
    return float(10 * np.log10(amplitude**2 / (8 * rs) / 1e-3))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def read_record(path):
    path = Path(path)
    keys, data = read_table(path)
    time, vin, vout = (real_column(path, keys, data, name)
                       for name in COLUMNS)
    rising_scale(path, time, "time", strict=False)
    return time, vin, vout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="intercept")
    parser.add_argument("file", help="wrdata file of time, vin and vout")
    parser.add_argument("--f1", type=float, required=True,
                        help="lower tone in Hz")
    parser.add_argument("--f2", type=float, required=True,
                        help="upper tone in Hz")
    parser.add_argument("--start", type=float, required=True,
                        help="window start in s")
    parser.add_argument("--stop", type=float, required=True,
                        help="window stop in s")
    parser.add_argument("--rs", type=float, default=50.0,
                        help="source resistance in ohm (default 50)")
    arguments = parser.parse_args(argv)

    try:
        time, vin, vout = read_record(arguments.file)
        result = input_intercept(time, vin, vout, arguments.f1, arguments.f2,
                                 arguments.start, arguments.stop)
        power_dbm = available_dbm(result.worst, arguments.rs)
    except MeasureError as error:
        print(f"intercept: {error}", file=sys.stderr)
        return 1

    print(f"iip3_amplitude = {result.worst:.6g}")
    print(f"iip3_dbm = {power_dbm:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
