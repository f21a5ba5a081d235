# ============================================================================
# wrdata.py  --  reader for ngspice wrdata tables
# ============================================================================

import re

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# ngspice heads a node vector as v(vin) or vin depending on how the deck
# named it, so both spellings give the same key.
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

    if not rows:
        raise MeasureError(f"{path.name} holds no data rows")

    data = np.array(rows, dtype=float)
    return [column_key(name) for name in header], data


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------

def column_indices(path, keys, name):
    found = [index for index, key in enumerate(keys) if key == name]
    if not found:
        raise MeasureError(f"{path.name} has no column {name}")
    return found


def real_column(path, keys, data, name):
    found = column_indices(path, keys, name)
    if len(found) > 1:
        raise MeasureError(f"{path.name} has column {name} {len(found)} "
                           f"times (wr_singlescale not set)")
    return data[:, found[0]]


# A complex vector is written as two neighbouring columns under one name,
# the real part first.
def complex_column(path, keys, data, name):
    found = column_indices(path, keys, name)
    if len(found) != 2 or found[1] != found[0] + 1:
        raise MeasureError(f"{path.name} column {name} is not one pair of "
                           f"real and imaginary columns")
    return data[:, found[0]] + 1j * data[:, found[1]]


# A transient may repeat a time point at a breakpoint, so time only has to
# keep from falling, while a frequency scale must rise at every row.
def rising_scale(path, scale, name, strict=True):
    steps = np.diff(scale)
    wrong = steps <= 0 if strict else steps < 0
    if wrong.any():
        row = int(np.flatnonzero(wrong)[0]) + 2
        raise MeasureError(f"{path.name} {name} does not rise at data row "
                           f"{row}")
    return scale
