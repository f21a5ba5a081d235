# ============================================================================
# noise_share.py  --  output noise shared out by net and by device
# ============================================================================

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import netlist
from tools.merge_fingers import NetlistError

DUT       = "xdut"
TOTAL     = "onoise_spectrum"
SCALE     = "frequency"
HEADER    = re.compile(r"^(Title|Date|Command|Plotname|Flags|No\. Variables|No\. Points):\s*(.*)$")

# The contributions' power must add up to the total's; ngspice prints
# sixteen digits, so a larger gap means a vector was misread or left out.
SUM_TOLERANCE = 1e-6


class ShareError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice ascii raw file
# ----------------------------------------------------------------------------

def read_raw(path):
    """Vector names and values (points by vectors) of a raw file of one real plot."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ShareError(f"cannot read {path}: {error.strerror}")
    lines = text.splitlines()
    if lines.count("Values:") != 1 or lines.count("Variables:") != 1:
        raise ShareError(f"{path}: not one plot of an ascii raw file")

    # header
    head = {}
    start = lines.index("Variables:")
    for line in lines[:start]:
        match = HEADER.match(line)
        if not match:
            raise ShareError(f"{path}: unparsed header line: {line}")
        head[match.group(1)] = match.group(2).strip()
    if head.get("Flags") != "real":
        raise ShareError(f"{path}: flags '{head.get('Flags')}', not real")
    try:
        count, points = int(head["No. Variables"]), int(head["No. Points"])
    except (KeyError, ValueError):
        raise ShareError(f"{path}: no count of variables or points")

    # names
    stop = lines.index("Values:")
    if stop - start - 1 != count:
        raise ShareError(f"{path}: {stop - start - 1} variables listed against {count}")
    names = []
    # a name may hold spaces (a source "nr1_body 1/f noise"), so fields are split at tabs
    for number, line in enumerate(lines[start + 1:stop]):
        fields = line.split("\t")
        if len(fields) != 4 or fields[0] or fields[1] != str(number) or " " in fields[3]:
            raise ShareError(f"{path}: unparsed variable line: {line.strip()}")
        names.append(fields[2])

    # values, each point led by its number
    tokens = " ".join(lines[stop + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise ShareError(f"{path}: {len(tokens)} values against {points} points of {count} vectors")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise ShareError(f"{path}: points out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise ShareError(f"{path}: a value is not a number")
    if not np.all(np.isfinite(values)):
        raise ShareError(f"{path}: a value is not finite")
    return names, values


def column(names, values, name, path="raw file"):
    found = [index for index, text in enumerate(names) if text == name]
    if len(found) != 1:
        raise ShareError(f"{path}: {len(found)} vectors named {name}, not one")
    return values[:, found[0]]


# ----------------------------------------------------------------------------
# Contributions
# ----------------------------------------------------------------------------

def element_totals(names, values, path="raw file"):
    """Each noisy element's own vector; its sources' vectors carry its name and a suffix."""
    present = {name for name in names if name.startswith("onoise_") and name != TOTAL}
    totals = {}
    for index, name in enumerate(names):
        if name not in present:
            continue
        cuts = [position for position, letter in enumerate(name) if letter == "_"]
        if any(name[:position] in present for position in cuts):
            continue
        if name in totals:
            raise ShareError(f"{path}: {name} written twice")
        totals[name] = values[:, index]
    if not totals:
        raise ShareError(f"{path}: no noise contribution (points per summary not set)")

    total = column(names, values, TOTAL, path)
    summed = sum(vector ** 2 for vector in totals.values())
    gap = np.max(np.abs(summed / total ** 2 - 1))
    if not gap <= SUM_TOLERANCE:
        raise ShareError(f"{path}: contributions add up to {1 + gap:.6f} of the total's power")
    return totals


def element_of(name):
    """(instance, element) of a contribution; the instance is empty for the bench's own."""
    parts = name.removeprefix("onoise_").split(".")
    if len(parts) == 1:
        return "", parts[0]
    path = parts[1:]
    if len(path) < 2:
        raise ShareError(f"unparsed contribution name {name}")
    return path[0], path[1]


def group_of(item, names):
    """(kind, name) of the group of one element of the device under test."""
    if item.kind == "x":
        return "device", names[item.name]
    if item.kind == "r":
        nets = [netlist.base_net(node) for node in item.nodes]
        if "0" in nets:
            others = [net for net in nets if net != "0"]
            return "tie", others[0] if others else "0"
        if nets[0] != nets[1]:
            raise ShareError(f"{item.name} joins {nets[0]} and {nets[1]}, two nets")
        return "wires", nets[0]
    return "device", item.name


@dataclass
class Shares:
    frequency: np.ndarray
    total: np.ndarray
    groups: dict          # (kind, name) -> power over frequency
    counts: dict          # (kind, name) -> elements


def shares(raw, cell_text, cell, reference, where="netlist"):
    """Output noise power of each group: wires by net, devices by schematic device."""
    names, values = read_raw(raw)
    frequency = column(names, values, SCALE, raw)
    total = column(names, values, TOTAL, raw)
    totals = element_totals(names, values, raw)

    try:
        subckts, _ = netlist.read(cell_text, where)
        if cell not in subckts:
            raise ShareError(f"{where}: no subcircuit {cell}")
        elements = {item.name.lower(): item for item in subckts[cell].elements}
        device_names = netlist.device_names(subckts[cell].elements, reference)
    except NetlistError as error:
        raise ShareError(str(error))

    groups, counts = {}, {}
    for name, vector in totals.items():
        instance, element = element_of(name)
        if instance == DUT:
            if element not in elements:
                raise ShareError(f"{name}: no element {element} in {cell}")
            key = group_of(elements[element], device_names)
        else:
            key = ("bench", f"{instance}.{element}" if instance else element)
        groups[key] = groups.get(key, 0.0) + vector ** 2
        counts[key] = counts.get(key, 0) + 1
    return Shares(frequency, total, groups, counts)


# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

def point(result, hertz):
    found = np.flatnonzero(np.abs(result.frequency - hertz) <= 1e-6 * hertz)
    if len(found) != 1:
        raise ShareError(f"no point at {hertz / 1e6:g} MHz in the noise sweep")
    return found[0]


def ranking(result, hertz):
    """Groups as (kind, name, share, elements), largest share first, at one frequency."""
    index = point(result, hertz)
    power = result.total[index] ** 2
    rows = [(kind, name, vector[index] / power, result.counts[(kind, name)])
            for (kind, name), vector in result.groups.items()]
    return sorted(rows, key=lambda row: (-row[2], row[0], row[1]))


def kind_share(result, hertz, kind):
    return sum(share for group, _, share, _ in ranking(result, hertz) if group == kind)


def report(result, hertz, heading, count=10):
    rows = ranking(result, hertz)
    index = point(result, hertz)
    wires = [row for row in rows if row[0] == "wires"]
    lines = [heading,
             f"  output noise {result.total[index] * 1e9:.4f} nV/rtHz in total",
             f"  {'rank':>4}  {'share':>7}  {'kind':<7} {'elements':>8}  contributor"]
    for rank, (kind, name, share, elements) in enumerate(rows[:count], 1):
        lines.append(f"  {rank:>4}  {100 * share:6.2f}%  {kind:<7} {elements:>8}  {name}")
    lines.append(f"  wires  {100 * sum(row[2] for row in wires):6.2f}% in {sum(row[3] for row in wires)} "
                 f"resistors on {len(wires)} nets, the largest")
    for kind, name, share, elements in wires[:count]:
        lines.append(f"        {100 * share:6.2f}%  {'':<7} {elements:>8}  {name}")
    return lines

