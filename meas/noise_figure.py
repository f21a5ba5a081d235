# ============================================================================
# noise_figure.py  --  noise figure from a .noise run at 290 K
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wrdata import (MeasureError, read_table, real_column,
                         rising_scale)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

BOLTZMANN   = 1.380649e-23
T_REFERENCE = 290.0
COLUMNS     = ("frequency", "inoise_spectrum")
EDGE_SLACK  = 1e-9


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

# The source resistor is noiseless in the deck, so its own noise at 290 K is
# added here. That reference holds at every corner temperature.
def noise_figure_db(inoise, rs=50.0):
    if not rs > 0:
        raise MeasureError(f"source resistance {rs} is not positive")
    density = np.asarray(inoise, dtype=float)
    if not np.isfinite(density).all() or (density < 0).any():
        raise MeasureError("input noise density must be finite and "
                           "not negative")

    factor = 1 + density**2 / (4 * BOLTZMANN * T_REFERENCE * rs)
    nf_db = 10 * np.log10(factor)
    return float(nf_db) if nf_db.ndim == 0 else nf_db


def read_noise(path):
    path = Path(path)
    keys, data = read_table(path)
    frequency, inoise = (real_column(path, keys, data, name)
                         for name in COLUMNS)
    rising_scale(path, frequency, "frequency")
    if (frequency <= 0).any():
        raise MeasureError(f"{path.name} holds a frequency that is not "
                           f"positive")
    if (inoise < 0).any():
        raise MeasureError(f"{path.name} holds a negative noise density")
    return frequency, inoise


# ----------------------------------------------------------------------------
# Reading the curve
# ----------------------------------------------------------------------------

def covers(frequency, f):
    low, high = frequency[0], frequency[-1]
    return low * (1 - EDGE_SLACK) <= f <= high * (1 + EDGE_SLACK)


def nf_at(frequency, nf_db, f):
    frequency = np.asarray(frequency, dtype=float)
    if not covers(frequency, f):
        raise MeasureError(f"{f:.6g} Hz lies outside the record, "
                           f"{frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    return float(np.interp(f, frequency, nf_db))


# The band edges are interpolated, so a peak at an edge that falls between
# two points is not missed.
def nf_worst(frequency, nf_db, f_low, f_high):
    frequency = np.asarray(frequency, dtype=float)
    nf_db = np.asarray(nf_db, dtype=float)
    if not f_low < f_high:
        raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is empty")
    if not (covers(frequency, f_low) and covers(frequency, f_high)):
        raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is not "
                           f"covered by the record, {frequency[0]:.6g} to "
                           f"{frequency[-1]:.6g} Hz")

    inside = (frequency > f_low) & (frequency < f_high)
    edges = np.interp([f_low, f_high], frequency, nf_db)
    return float(max(edges.max(), nf_db[inside].max(initial=-np.inf)))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise_figure")
    parser.add_argument("file", help="wrdata file of inoise_spectrum")
    parser.add_argument("--rs", type=float, default=50.0,
                        help="source resistance in ohm (default 50)")
    where = parser.add_mutually_exclusive_group()
    where.add_argument("--band", type=float, nargs=2, metavar=("F1", "F2"),
                       help="worst NF from F1 to F2 in Hz")
    where.add_argument("--at", type=float, metavar="F",
                       help="NF at F in Hz")
    arguments = parser.parse_args(argv)

    try:
        frequency, inoise = read_noise(arguments.file)
        nf_db = noise_figure_db(inoise, arguments.rs)
        if arguments.at is not None:
            value = nf_at(frequency, nf_db, arguments.at)
        elif arguments.band:
            value = nf_worst(frequency, nf_db, *arguments.band)
        else:
            value = float(nf_db.max())
    except MeasureError as error:
        print(f"noise_figure: {error}", file=sys.stderr)
        return 1

    print(f"nf_db = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
