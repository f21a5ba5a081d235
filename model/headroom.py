# ============================================================================
# headroom.py  --  core devices' saturation margins under two tones at ss_cold
# ============================================================================

import argparse
import csv
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from meas import intercept
from meas.wrdata import MeasureError
from model import bench, twotone

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG    = "signoff/kerf_lna.toml"
OUT       = Path("build/headroom")
GENERATED = OUT / "kerf_lna_headroom.toml"
DOC       = Path("doc/iip3_headroom.rst")
RESULTS   = "headroom.csv"
CORNER    = "ss_cold"
VIEWS     = ("schematic", "extracted")

LEVELS_DBM = (-25.0, -40.0)

# Each device's drain is moved away from its source by a DC source in series,
# which the tones see as a short, so no other node or device moves.
OFFSET    = 0.1

# Candidate fixes: vb3 raised, which lifts M3's gate and so rfout, and vcas
# raised at M2b and at both replica cascodes, so that z2 rises and vb2
# still holds I2.
BIAS_CASES = (("vb3", 0.1), ("vcas", 0.05))

# A DC sink at rfout raises the follower's current alone, by a tenth of I3
# at ss_cold, to tell M3's current apart from the headroom of the others.
SINK      = 175e-6

WORKERS   = 2

# the recorded runs used a 10 ps step, as the transistor two-tone does
SETTLE    = bench.TWO_SETTLE
SPAN      = bench.TWO_SPAN
STEP      = twotone.STEP

# Each core device by its schematic instance and subcircuit, and in the
# extracted core by its gate and drain nets, since the extraction renumbers it.
@dataclass(frozen=True)
class Device:
    name:      str
    kind:      str
    subckt:    str
    instance:  str
    drain:     str
    gate_net:  str
    drain_net: str


DEVICES = (
    Device("M1",  "nmos", "lna_match",  "XM1",  "y",     "rfin",       "y"),
    Device("M4",  "pmos", "lna_match",  "XM4",  "y",     "vbp",        "y"),
    Device("M2a", "nmos", "lna_cancel", "XM2A", "z2",    "xcancel_g2", "xcancel_z2"),
    Device("M2b", "nmos", "lna_cancel", "XM2B", "rfout", "vcas",       "rfout"),
    Device("M3",  "nmos", "lna_cancel", "XM3",  "vdd",   "xcancel_g3", "vdd"),
    Device("M5",  "pmos", "lna_cancel", "XM5",  "rfout", "vbp2",       "rfout"),
)


class HeadroomError(Exception):
    pass


# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

def logical_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def is_extracted(text):
    return not any(line.split()[:2] == [".subckt", "lna_match"]
                   for line in logical_lines(text) if line.strip())


def locate(text, device):
    """Index of the device's line and its instance path below the core."""
    extracted = is_extracted(text)
    found = []
    current = None
    for index, line in enumerate(logical_lines(text)):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower()
        elif word == ".ends":
            current = None
        elif extracted and current == "lna_core" and word.startswith("x") and len(fields) > 5:
            model = fields[5].lower()
            if model == f"sg13_lv_{device.kind}" and fields[2] == device.gate_net \
                    and device.drain_net in (fields[1], fields[3]):
                found.append((index, f"{word}"))
        elif not extracted and current == device.subckt and word == device.instance.lower():
            block = "xmatch" if device.subckt == "lna_match" else "xcancel"
            found.append((index, f"{block}.{word}"))
    if len(found) != 1:
        view = "extracted" if extracted else "schematic"
        raise HeadroomError(f"{device.name} matches {len(found)} lines of the {view} netlist")
    return found[0]


def offset_drain(text, device, volts):
    """The netlist with the device's drain moved by volts away from its source."""
    lines = logical_lines(text)
    index, _ = locate(text, device)
    fields = lines[index].split()
    drain = device.drain_net if is_extracted(text) else device.drain
    position = 1 if fields[1] == drain else 3
    moved = f"{drain}_head"
    fields[position] = moved
    sign = 1 if device.kind == "nmos" else -1
    lines[index] = " ".join(fields)
    lines.insert(index + 1, f"VHEAD {moved} {drain} dc {sign * volts:g}")
    return "\n".join(lines)


def feed_lines(lines, block, wanted):
    found = []
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            current = fields[1].lower()
        elif word == ".ends":
            current = None
        elif current == block and wanted(fields):
            found.append(index)
    return found


def move_net(lines, found, position, net, volts):
    moved = f"{net}_head"
    for index in found:
        fields = lines[index].split()
        fields[position(fields)] = moved
        lines[index] = " ".join(fields)
    lines.insert(found[-1] + 1, f"VHEAD {moved} {net} dc {volts:g}")
    return "\n".join(lines)


def offset_bias(text, net, volts):
    """The netlist with the bias resistor from net fed volts higher."""
    lines = logical_lines(text)
    block = "lna_core" if is_extracted(text) else "lna_cancel"
    found = feed_lines(lines, block, lambda fields: len(fields) > 4 and fields[4].lower() == "rsil"
                       and net in fields[1:3])
    if len(found) != 1:
        raise HeadroomError(f"{net} feeds {len(found)} resistors of the netlist")
    return move_net(lines, found, lambda fields: fields.index(net, 1), net, volts)


def offset_gates(text, net, volts):
    """The netlist with every core gate on net driven volts higher."""
    lines = logical_lines(text)
    block = "lna_core" if is_extracted(text) else "lna_cancel"
    found = feed_lines(lines, block, lambda fields: len(fields) > 5
                       and fields[5].lower().startswith("sg13_lv_") and fields[2] == net)
    if not found:
        raise HeadroomError(f"no core gate is on {net}")
    return move_net(lines, found, lambda fields: 2, net, volts)


def sink_current(text, net, amps):
    """The netlist with a DC current drawn from net to vss inside the core."""
    lines = logical_lines(text)
    block = "lna_core" if is_extracted(text) else "lna_cancel"
    current = None
    for index, line in enumerate(lines):
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            current = fields[1].lower()
        elif fields and fields[0].lower() == ".ends" and current == block:
            lines.insert(index, f"IHEAD {net} vss dc {amps:g}")
            return "\n".join(lines)
    raise HeadroomError(f"{block} is not in the netlist")


def operating_names(text):
    """ngspice's names of each device's Vds and Vdsat, in the top level's XDUT."""
    names = {}
    for device in DEVICES:
        _, path = locate(text, device)
        stem = f"@n.xdut.xcore.{path}.nsg13_lv_{device.kind}"
        names[device.name] = (f"{stem}[vds]", f"{stem}[vdss]", f"{stem}[ids]")
    return names


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def margin_vector(device):
    return f"margin_{device.name.lower()}"


def current_vector(device):
    return f"current_{device.name.lower()}"


def deck(header, netlist, names, dbm):
    f1, f2 = bench.F_TONES
    emf = twotone.tone_emf(dbm)
    source = (f"RS    port  src   {bench.RS:g}\n"
              f"VT1   port  mid   dc 0 sin(0 {emf:g} {f1:g})\n"
              f"VT2   mid   0     dc 0 sin(0 {emf:g} {f2:g})")
    circuit, _ = bench.transistors(header, netlist)
    saves = "save v(port) v(rfout) " + " ".join(" ".join(found) for found in names.values()) + "\n"

    # The extraction may list a device's source first, so Vds is taken as a
    # magnitude, and each current is signed to be positive at the operating point.
    lets = "".join(f"let {margin_vector(device)} = abs({names[device.name][0]}) - {names[device.name][1]}\n"
                   f"let raw_{current_vector(device)} = {names[device.name][2]}\n"
                   f"let {current_vector(device)} = raw_{current_vector(device)}*raw_{current_vector(device)}[0]/abs(raw_{current_vector(device)}[0])\n"
                   for device in DEVICES)
    vectors = "v(port) v(rfout) " + " ".join(f"{margin_vector(device)} {current_vector(device)}"
                                             for device in DEVICES)
    return f"""two tones with the core devices' margins, {dbm:g} dBm available in each
{circuit}{bench.board(source)}
.control
{saves}tran {STEP} {SETTLE + SPAN:g} 0 {STEP}
{lets}linearize {vectors}
{bench.WRITE}wrdata headroom.dat {vectors}
.endc
.end
"""


@dataclass
class Case:
    offset:   str
    dbm:      float
    iip3_dbm: float
    lower:    float
    upper:    float
    gain_db:  float
    rfout_dc: float
    margins:  dict
    currents: dict


def read_case(path, offset, dbm):
    columns = ["time", "port", "rfout"]
    columns += [name for device in DEVICES for name in (margin_vector(device), current_vector(device))]
    found = bench.columns(path, *columns)
    time_, v_source, v_out = found[:3]
    stop = time_[-1]
    if stop < (SETTLE + SPAN) * (1 - 1e-3):
        raise MeasureError(f"{path.name} ends at {stop * 1e9:.6g} ns, short of {(SETTLE + SPAN) * 1e9:.6g} ns")
    start = stop - SPAN
    result = intercept.input_intercept(time_, v_source, v_out, *bench.F_TONES, start, stop)
    gain = 20 * np.log10(result.tones[0] / (result.tones_in[0] / 2))
    least, currents = {}, {}
    inside = time_ >= start
    for index, device in enumerate(DEVICES):
        margin, current = found[3 + 2 * index], found[4 + 2 * index]
        # ngspice leaves an OSDI device's operating values at the first point in a
        # transient unless it computes them there, so a flat record is refused
        if np.ptp(margin[inside]) == 0 or np.ptp(current[inside]) == 0:
            raise MeasureError(f"{device.name}'s margin or current does not move over the record")
        least[device.name] = (float(margin[0]), float(np.min(margin[inside])))
        currents[device.name] = (float(current[0]), float(np.min(current[inside])), float(np.max(current[inside])))
    return Case(offset, dbm, intercept.available_dbm(result.worst, bench.RS),
                intercept.available_dbm(result.lower, bench.RS),
                intercept.available_dbm(result.upper, bench.RS), float(gain), float(v_out[0]), least, currents)


def run_case(folder, header, text, names, offset, dbm):
    own = folder / f"{offset}_{-dbm:g}dBm"
    own.mkdir(parents=True, exist_ok=True)
    netlist = own / "cells.spice"
    netlist.write_text(text)
    bench.run_spice(own, "headroom", deck(header, netlist.resolve(), names, dbm))
    return read_case(own / "headroom.dat", offset, dbm)


def cases(text):
    """Netlist of each case: as drawn, then each device's drain moved."""
    found = [("none", text)]
    found += [(device.name, offset_drain(text, device, OFFSET)) for device in DEVICES]
    found.append(("vb3", offset_bias(text, "vb3", dict(BIAS_CASES)["vb3"])))
    found.append(("vcas", offset_gates(text, "vcas", dict(BIAS_CASES)["vcas"])))
    return found + [("sink", sink_current(text, "rfout", SINK))]


def write_results(path, found):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("offset", "tone_dbm", "iip3_dbm", "lower_dbm", "upper_dbm", "gain_db", "rfout_dc_mv", "device",
                         "margin_dc_mv", "margin_least_mv", "ids_dc_ma", "ids_least_ma", "ids_most_ma"))
        for case in found:
            common = (case.offset, f"{case.dbm:g}", f"{case.iip3_dbm:.4f}", f"{case.lower:.4f}",
                      f"{case.upper:.4f}", f"{case.gain_db:.4f}", f"{case.rfout_dc * 1e3:.2f}")
            for name, (dc, least) in case.margins.items():
                currents = tuple(f"{value * 1e3:.4f}" for value in case.currents[name])
                writer.writerow(common + (name, f"{dc * 1e3:.2f}", f"{least * 1e3:.2f}") + currents)


def run_bench():
    try:
        folder, header, netlist = bench.signoff_run()
        text = Path(netlist).read_text()
        names = operating_names(text)
        jobs = [(offset, body, dbm) for dbm in LEVELS_DBM for offset, body in cases(text)]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = [pool.submit(run_case, folder, header, body, names, offset, dbm)
                       for offset, body, dbm in jobs]
            found = [future.result() for future in futures]
        write_results(folder / RESULTS, found)
    except Exception as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    for case in found:
        print(f"{case.dbm:g} dBm, drain of {case.offset} moved: IIP3 {case.iip3_dbm:.2f} dBm "
              f"(lower {case.lower:.2f}, upper {case.upper:.2f}), gain {case.gain_db:.2f} dB, "
              f"rfout {case.rfout_dc * 1e3:.1f} mV")
        for name, (dc, least) in case.margins.items():
            dc_current, low, high = case.currents[name]
            print(f"  {name}: Vds - Vdsat {dc * 1e3:.1f} mV at DC, {least * 1e3:.1f} mV least; "
                  f"Ids {dc_current * 1e3:.3f} mA at DC, {low * 1e3:.3f} to {high * 1e3:.3f} mA")
    base = next(case for case in found if case.offset == "none" and case.dbm == LEVELS_DBM[0])
    print(f"iip3_dbm = {base.iip3_dbm:.4f}")
    return 0


# ----------------------------------------------------------------------------
# Record: ss_cold on the schematic and the extracted core
# ----------------------------------------------------------------------------

def generated_config():
    OUT.mkdir(parents=True, exist_ok=True)
    GENERATED.write_text("\n".join([
        "# Generated by model/headroom.py",
        "",
        f'include = "{CONFIG}"',
        "",
        "[[bench]]",
        'name    = "headroom"',
        'command = "python3 -m model.headroom bench"',
        'cell    = ["lna_core", "lna_bias", "lna_ctrl"]',
        "",
        "[[spec]]",
        'name    = "iip3_headroom"',
        'figure  = "headroom.iip3_dbm"',
        'unit    = "dBm"',
        "stretch = true",
        f'about   = "IIP3 on the transistors at {LEVELS_DBM[0]:g} dBm in each tone, no limit"',
        "",
    ]))
    subprocess.run(["signoff", "validate", str(GENERATED)], check=True)


def read_results(folder):
    path = folder / "spec" / "headroom" / CORNER / RESULTS
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    offsets = ("none", *(device.name for device in DEVICES), *dict(BIAS_CASES), "sink")
    expected = {(offset, dbm) for dbm in LEVELS_DBM for offset in offsets}
    found = {(row["offset"], float(row["tone_dbm"])) for row in rows}
    if found != expected:
        raise RuntimeError(f"{path} does not hold every case")
    return rows


def record():
    generated_config()
    results = {}
    start = time.time()
    for view in VIEWS:
        out = OUT / view
        option = ["--schematic"] if view == "schematic" else []
        subprocess.run(["signoff", "sim", str(GENERATED), "headroom", "--corner", CORNER, *option,
                        "-j", "1", "--out", str(out)], check=True)
        results[view] = read_results(out)
    minutes = (time.time() - start) / 60
    DOC.write_text("\n".join(document(results, minutes)))
    print(f"wrote {DOC}")
    return 0


def case_row(rows, offset, dbm):
    return next(row for row in rows if row["offset"] == offset and float(row["tone_dbm"]) == dbm)


def document(results, minutes):
    level, small = LEVELS_DBM
    lines = [
        ".. Generated by model/headroom.py (make headroom); do not edit.",
        "",
        "Core devices under two tones at ss_cold",
        "=======================================",
        "",
        f"Every figure below was run on commit {twotone.commit()} by make headroom in {minutes:.1f} "
        f"minutes at {CORNER}, in full mode, once on the schematic of every block and once with the "
        "extracted core and the schematic bias and control. Each run is the two-tone of make twotone "
        f"at {bench.F_TONES[0] / 1e6:g} and {bench.F_TONES[1] / 1e6:g} MHz, recorded over "
        f"{SPAN * 1e9:.0f} ns after {SETTLE * 1e9:.0f} ns of settling and read by meas/intercept.py "
        "as the lesser of the lower and upper products. The IIP3 is referred to the available power "
        "of the 50 ohm source. The extracted core renumbers its devices, so each device is found "
        "there by its gate and drain nets.",
        "",
        "1. Margins at the tones' peaks",
        "==============================",
        "",
        "The kit's Vds, Vdsat and drain current of each core device are saved over the record, and "
        "the margin is the difference of the first two (magnitudes for the PMOS devices). The table "
        "gives each device's margin at the operating point and its least value over the window, in "
        "mV, for both levels in each tone.",
        "",
    ]
    rows = []
    for device in DEVICES:
        cells = [device.name]
        for view in VIEWS:
            found = [device_row(results[view], "none", dbm, device.name) for dbm in LEVELS_DBM]
            cells += [f"{float(found[0]['margin_dc_mv']):.1f}"]
            cells += [f"{float(row['margin_least_mv']):.1f}" for row in found]
        rows.append(tuple(cells))
    header = ("Device",) + tuple(f"{view.capitalize()}, {what}" for view in VIEWS
                                 for what in ("DC", *(f"{dbm:g} dBm" for dbm in LEVELS_DBM)))
    lines += twotone.table(header, rows)

    lines += [
        "2. Drain currents under the tones",
        "=================================",
        "",
        f"The table gives each device's drain current at the operating point and its least and "
        f"greatest value over the window with {level:g} dBm in each tone, in mA.",
        "",
    ]
    rows = []
    for device in DEVICES:
        cells = [device.name]
        for view in VIEWS:
            row = device_row(results[view], "none", level, device.name)
            cells += [f"{float(row[key]):.3f}" for key in ("ids_dc_ma", "ids_least_ma", "ids_most_ma")]
        rows.append(tuple(cells))
    header = ("Device",) + tuple(f"{view.capitalize()}, {what}" for view in VIEWS
                                 for what in ("DC", "least", "greatest"))
    lines += twotone.table(header, rows)

    labels = {"none": "none (as drawn)", "sink": f"{SINK * 1e6:.0f} uA drawn from rfout"}
    labels.update((device.name, f"{device.name} drain") for device in DEVICES)
    labels.update((net, f"{net} raised {volts * 1e3:.0f} mV") for net, volts in BIAS_CASES)
    lines += [
        "3. Drain offsets and bias changes",
        "=================================",
        "",
        f"Each core device in turn has its drain moved {OFFSET * 1e3:.0f} mV away from its source by "
        "a DC source in series, in a copy of the netlist. The tones see the source as a short, so "
        "the moved device gains headroom while the small-signal network stays as it was, but the "
        "device's own current changes with its output conductance, and the currents of the other "
        "devices at rfout with it. Three bias changes are run the same way: vb3 raised at the end "
        "of R3, which lifts M3's gate and rfout, vcas raised at the gates of M2b and of both "
        "replica cascodes, which lifts z2 while the replica still sets I2 through vb2, and a DC "
        f"sink of {SINK * 1e6:.0f} uA from rfout to vss, which adds to M3's current. The tables "
        "give the IIP3 at both levels in each tone (dBm), the gain from the available voltage to "
        f"the loaded output at {small:g} dBm (dB), rfout's operating point (mV), and M3's current "
        f"at the operating point and its least value with {level:g} dBm in each tone (mA).",
        "",
    ]
    for view in VIEWS:
        header = ("Change", f"IIP3, {level:g} dBm", f"IIP3, {small:g} dBm", "Gain", "rfout",
                  "I3", "I3, least")
        rows = []
        for offset in ("none", *(device.name for device in DEVICES), *dict(BIAS_CASES), "sink"):
            upper, lower = case_row(results[view], offset, level), case_row(results[view], offset, small)
            follower = device_row(results[view], offset, level, "M3")
            rows.append((labels[offset], f"{float(upper['iip3_dbm']):.2f}", f"{float(lower['iip3_dbm']):.2f}",
                         f"{float(lower['gain_db']):.2f}", f"{float(lower['rfout_dc_mv']):.1f}",
                         f"{float(follower['ids_dc_ma']):.3f}", f"{float(follower['ids_least_ma']):.3f}"))
        lines += [f"The table gives the {view} view.", ""] + twotone.table(header, rows)
    return lines


def device_row(rows, offset, dbm, name):
    return next(row for row in rows if row["offset"] == offset and float(row["tone_dbm"]) == dbm
                and row["device"] == name)


def main():
    parser = argparse.ArgumentParser(description="core margins under two tones")
    parser.add_argument("mode", choices=("bench", "record"))
    mode = parser.parse_args().mode
    return run_bench() if mode == "bench" else record()


if __name__ == "__main__":
    sys.exit(main())
