# ============================================================================
# twoport.py  --  two-port S-parameters, stability and gain
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from meas.wrdata import (MeasureError, complex_column, read_table,
                         real_column, rising_scale)

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

WRDATA_NAMES = (("s_1_1", 0, 0), ("s_1_2", 0, 1),
                ("s_2_1", 1, 0), ("s_2_2", 1, 1))
REFERENCE    = 50.0
EDGE_SLACK   = 1e-9
UNITS        = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS      = ("ri", "ma", "db")


# ----------------------------------------------------------------------------
# Two-port
# ----------------------------------------------------------------------------

def decibels(values):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(values))


# The input port is always given, never guessed. With input_port=2 both
# indices are swapped, so that S11 is the input reflection and S21 the gain.
class TwoPort:
    def __init__(self, frequency, matrices, input_port):
        if input_port not in (1, 2) or isinstance(input_port, bool):
            raise MeasureError(f"input_port must be 1 or 2, got "
                               f"{input_port!r}")
        frequency = np.asarray(frequency, dtype=float)
        matrices = np.asarray(matrices, dtype=complex)
        if frequency.ndim != 1 or not len(frequency):
            raise MeasureError("frequency must be a non-empty list")
        if matrices.shape != (len(frequency), 2, 2):
            raise MeasureError(f"matrices have shape {matrices.shape}, "
                               f"not ({len(frequency)}, 2, 2)")
        if (np.diff(frequency) <= 0).any():
            raise MeasureError("frequency does not rise")

        self.input_port = input_port
        self.frequency = frequency
        self.matrices = matrices if input_port == 1 else \
            matrices[:, ::-1, ::-1].copy()

    @property
    def s11(self):
        return self.matrices[:, 0, 0]

    @property
    def s12(self):
        return self.matrices[:, 0, 1]

    @property
    def s21(self):
        return self.matrices[:, 1, 0]

    @property
    def s22(self):
        return self.matrices[:, 1, 1]

    def determinant(self):
        return self.s11 * self.s22 - self.s12 * self.s21

    def rollett_k(self):
        delta = np.abs(self.determinant())
        loop = np.abs(self.s12 * self.s21)
        with np.errstate(divide="ignore"):
            return (1 - np.abs(self.s11)**2 - np.abs(self.s22)**2
                    + delta**2) / (2 * loop)

    # Edwards and Sinsky's mu with the input on port 1, the distance from the
    # centre of the load's Smith chart to its nearest unstable load
    def mu(self):
        return (1 - np.abs(self.s11)**2) / (
            np.abs(self.s22 - self.determinant() * np.conj(self.s11))
            + np.abs(self.s12 * self.s21))

    # the same on the source side
    def mu_source(self):
        return (1 - np.abs(self.s22)**2) / (
            np.abs(self.s11 - self.determinant() * np.conj(self.s22))
            + np.abs(self.s12 * self.s21))

    def s11_db(self):
        return decibels(self.s11)

    def s12_db(self):
        return decibels(self.s12)

    def s21_db(self):
        return decibels(self.s21)

    def s22_db(self):
        return decibels(self.s22)

    # Points inside the band, with the edges interpolated so that a band edge
    # between two points is still judged
    def band(self, f_low, f_high):
        frequency = self.frequency
        if not f_low < f_high:
            raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is "
                               f"empty")
        if (f_low < frequency[0] * (1 - EDGE_SLACK)
                or f_high > frequency[-1] * (1 + EDGE_SLACK)):
            raise MeasureError(f"band {f_low:.6g} to {f_high:.6g} Hz is not "
                               f"covered by the record, {frequency[0]:.6g} "
                               f"to {frequency[-1]:.6g} Hz")
        edges = np.clip([f_low, f_high], frequency[0], frequency[-1])
        inside = (frequency > edges[0]) & (frequency < edges[1])
        points = np.concatenate(([edges[0]], frequency[inside], [edges[1]]))
        flat = self.matrices.reshape(len(frequency), 4)
        values = np.column_stack(
            [np.interp(points, frequency, flat[:, index].real)
             + 1j * np.interp(points, frequency, flat[:, index].imag)
             for index in range(4)])
        # the values are already turned round, so they are taken as they are
        part = TwoPort(points, values.reshape(len(points), 2, 2), 1)
        part.input_port = self.input_port
        return part


# ----------------------------------------------------------------------------
# ngspice wrdata
# ----------------------------------------------------------------------------

def read_wrdata(path):
    keys, data = read_table(path)
    frequency = rising_scale(path, real_column(path, keys, data, "frequency"),
                             "frequency")
    matrices = np.zeros((len(frequency), 2, 2), dtype=complex)
    for name, row, column in WRDATA_NAMES:
        matrices[:, row, column] = complex_column(path, keys, data, name)
    return frequency, matrices


# ----------------------------------------------------------------------------
# Touchstone
# ----------------------------------------------------------------------------

def read_options(path, number, fields):
    options = [field.lower() for field in fields[1:]]
    unit, kind, layout, reference = "ghz", "s", "ma", REFERENCE
    index = 0
    while index < len(options):
        option = options[index]
        if option in UNITS:
            unit = option
        elif option in FORMATS:
            layout = option
        elif option == "r" and index + 1 < len(options):
            reference = float(options[index + 1])
            index += 1
        elif option in ("s", "y", "z", "g", "h"):
            kind = option
        else:
            raise MeasureError(f"{path.name} line {number} has an unknown "
                               f"option '{option}'")
        index += 1

    if kind != "s":
        raise MeasureError(f"{path.name} holds {kind.upper()}-parameters, "
                           f"not S-parameters")
    if reference != REFERENCE:
        raise MeasureError(f"{path.name} is referred to {reference:g} ohm; "
                           f"only {REFERENCE:g} ohm is read")
    return UNITS[unit], layout


def pair_value(layout, first, second):
    if layout == "ri":
        return complex(first, second)
    magnitude = first if layout == "ma" else 10 ** (first / 20)
    return magnitude * np.exp(1j * np.radians(second))


# Touchstone orders a two-port's values S11, S21, S12, S22, unlike every
# other port count.
def read_touchstone(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}")

    options = None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("!", 1)[0].split()
        if not fields:
            continue
        if fields[0].startswith("#"):
            if options is not None:
                raise MeasureError(f"{path.name} line {number} is a second "
                                   f"option line")
            if fields[0] != "#":
                fields = ["#", fields[0][1:]] + fields[1:]
            try:
                options = read_options(path, number, fields)
            except ValueError:
                raise MeasureError(f"{path.name} line {number} has an "
                                   f"unreadable reference impedance")
            continue
        if options is None:
            raise MeasureError(f"{path.name} line {number} comes before the "
                               f"option line")
        if len(fields) != 9:
            raise MeasureError(f"{path.name} line {number} has {len(fields)} "
                               f"fields, not 9 (noise parameters are not "
                               f"read)")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path.name} line {number} has a non-numeric "
                               f"field")
        if not all(np.isfinite(values)):
            raise MeasureError(f"{path.name} line {number} holds a value "
                               f"that is not finite")
        rows.append(values)

    if options is None:
        raise MeasureError(f"{path.name} has no option line")
    if not rows:
        raise MeasureError(f"{path.name} holds no data rows")

    multiplier, layout = options
    data = np.array(rows)
    frequency = rising_scale(path, data[:, 0] * multiplier, "frequency")
    matrices = np.zeros((len(frequency), 2, 2), dtype=complex)
    for row, values in enumerate(data):
        s11, s21, s12, s22 = (pair_value(layout, values[index],
                                         values[index + 1])
                              for index in (1, 3, 5, 7))
        matrices[row] = [[s11, s12], [s21, s22]]
    return frequency, matrices


def read_sparameters(path):
    path = Path(path)
    if path.suffix.lower() == ".s2p":
        return read_touchstone(path)
    return read_wrdata(path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def figure(name, value):
    return f"{name} = {value:.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="twoport")
    parser.add_argument("file", help="wrdata file of s_1_1 s_1_2 s_2_1 "
                        "s_2_2, or a Touchstone .s2p")
    parser.add_argument("--input-port", type=int, choices=(1, 2),
                        required=True, help="port that takes the signal")
    parser.add_argument("--band", type=float, nargs=2, metavar=("F1", "F2"),
                        help="band in Hz (default the whole record)")
    arguments = parser.parse_args(argv)

    try:
        frequency, matrices = read_sparameters(arguments.file)
        network = TwoPort(frequency, matrices, arguments.input_port)
        if arguments.band:
            network = network.band(*arguments.band)
        lines = [figure("k_min", network.rollett_k().min()),
                 figure("mu_min", network.mu().min()),
                 figure("s11_db", network.s11_db().max()),
                 figure("s21_min_db", network.s21_db().min()),
                 figure("s21_max_db", network.s21_db().max())]
    except MeasureError as error:
        print(f"twoport: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
