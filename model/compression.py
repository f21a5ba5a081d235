# ============================================================================
# compression.py  --  single-tone input 1 dB compression of the transistors
# ============================================================================

import argparse
import csv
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
OUT       = Path("build/compression")
GENERATED = OUT / "kerf_lna_compression.toml"
DOC       = Path("doc/compression.rst")
LEVELS    = "levels.csv"

CORNERS   = ("tt", "ss_cold", "ss_hot")

F_TONE    = bench.F_CHECK
HARMONICS = (2 * F_TONE, 3 * F_TONE)

# available power of the tone, 1 dB steps over the compression region
LEVELS_DBM = (-40.0, -30.0, -24.0, -20.0, *(float(dbm) for dbm in range(-18, -4)))

# ngspice runs at once, each on one thread in its own folder
WORKERS   = 2

# The coupling networks settle with time constants up to about 45 ns and the
# output bias moves with the tone, so the record starts 300 ns after the tone.
# The window holds whole periods, so its mean is the bias level.
SETTLE    = 300e-9
PERIODS   = 87
SPAN      = PERIODS / F_TONE
STEP      = "10p"

COMPRESSION_DB = 1.0
LENGTH_SLACK   = 1e-3


def level_name(dbm):
    return f"tone_{-dbm:g}dBm"


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

@dataclass
class Level:
    emf:       float
    gain_db:   float
    dc_shift:  float
    drift_db:  float
    drift_dc:  float


@dataclass
class Compression:
    gain_small_db: float
    gain_peak_db:  float
    peak_dbm:      float
    p1db_dbm:      float
    dc_shift:      float


def window_mean(time, signal, start, stop):
    """Mean of the piecewise-linear record from start to stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.sum(np.diff(grid) * (values[1:] + values[:-1]) / 2) / (stop - start))


def tone(time, signal, start, stop):
    return intercept.tone_amplitudes(time, signal, [F_TONE], start, stop, HARMONICS)[0]


def gain_db(time, v_source, v_out, start, stop):
    emf = abs(tone(time, v_source, start, stop))
    if emf < intercept.MIN_TONE:
        raise MeasureError(f"no tone at {F_TONE:.6g} Hz in the source")
    out = abs(tone(time, v_out, start, stop))
    if out < intercept.MIN_TONE:
        raise MeasureError(f"no tone at {F_TONE:.6g} Hz in the output")
    return emf, float(20 * np.log10(out / (emf / 2)))


# Gain from the source's available voltage (half its EMF) to the output, and
# the output's mean against its value at the start, where the tone is still
# zero and the transient begins from the operating point.
def read_level(time, v_source, v_out, settle=SETTLE, periods=PERIODS):
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or (np.diff(time) < 0).any():
        raise MeasureError("time is not a rising record")
    if time[0] != 0.0:
        raise MeasureError(f"the record starts at {time[0]:.6g} s, not at the operating point")
    span = periods / F_TONE
    stop = time[-1]
    if stop < (settle + span) * (1 - LENGTH_SLACK):
        raise MeasureError(f"the record ends at {stop * 1e9:.6g} ns, short of the "
                           f"{(settle + span) * 1e9:.6g} ns that settling and the window need")
    start = stop - span
    emf, gain = gain_db(time, v_source, v_out, start, stop)
    shift = window_mean(time, v_out, start, stop) - v_out[0]

    # halves of the window, to show that the tone has settled
    half = (periods // 2) / F_TONE
    first = gain_db(time, v_source, v_out, start, start + half)[1]
    last = gain_db(time, v_source, v_out, stop - half, stop)[1]
    dc_first = window_mean(time, v_out, start, start + half)
    dc_last = window_mean(time, v_out, stop - half, stop)
    return Level(emf, gain, shift, last - first, dc_last - dc_first)


def interpolate(x_low, y_low, x_high, y_high, y):
    return x_low + (x_high - x_low) * (y - y_low) / (y_high - y_low)


# The small-signal gain is the gain at the lowest level. The input P1dB is
# interpolated linearly in dB between the last level above the 1 dB line and
# the first level on or below it, and the DC shift is interpolated there too.
def compression(levels_dbm, gains_db, dc_shifts):
    rows = sorted(zip(levels_dbm, gains_db, dc_shifts))
    if len(rows) < 2:
        raise MeasureError("a sweep needs two levels or more")
    levels = [row[0] for row in rows]
    if len(set(levels)) != len(levels):
        raise MeasureError("a level is listed twice")
    if not all(np.isfinite(value) for row in rows for value in row):
        raise MeasureError("a level holds a value that is not finite")

    small = rows[0][1]
    line = small - COMPRESSION_DB
    for index in range(1, len(rows)):
        if rows[index][1] <= line:
            (p_low, g_low, d_low), (p_high, g_high, d_high) = rows[index - 1], rows[index]
            p1db = interpolate(p_low, g_low, p_high, g_high, line)
            shift = d_low + (d_high - d_low) * (p1db - p_low) / (p_high - p_low)
            break
    else:
        raise MeasureError(f"the gain never falls {COMPRESSION_DB:g} dB below its small-signal "
                           f"{small:.3f} dB up to {levels[-1]:g} dBm")

    below = [row for row in rows if row[0] <= p1db]
    peak = max(below, key=lambda row: row[1])
    return Compression(small, peak[1], peak[0], p1db, shift)


# ----------------------------------------------------------------------------
# Bench: one tone on the transistors at each level
# ----------------------------------------------------------------------------

def deck(header, netlist, dbm, listen=False):
    emf = twotone.tone_emf(dbm)
    source = (f"RS    port  src   {bench.RS:g}\n"
              f"VT    port  0     dc 0 sin(0 {emf:g} {F_TONE:g})")
    circuit, _ = bench.transistors(header, netlist, listen)
    return f"""one tone on the transistors, {dbm:g} dBm available
{circuit}{bench.board(source)}
.control
tran {STEP} {SETTLE + SPAN:.6g} 0 {STEP}
linearize v(port) v(rfout)
{bench.WRITE}wrdata compression.dat v(port) v(rfout)
.endc
.end
"""


def run_level(folder, header, netlist, dbm, listen):
    own = folder / level_name(dbm)
    own.mkdir(parents=True, exist_ok=True)
    bench.run_spice(own, "compression", deck(header, netlist, dbm, listen))
    time_, v_source, v_out = bench.columns(own / "compression.dat", "time", "port", "rfout")
    return read_level(time_, v_source, v_out)


def write_levels(path, found):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("tone_dbm", "gain_db", "dc_shift_mv", "drift_db", "drift_mv"))
        for dbm, level in zip(LEVELS_DBM, found):
            writer.writerow((f"{dbm:g}", f"{level.gain_db:.4f}", f"{level.dc_shift * 1e3:.3f}",
                             f"{level.drift_db:.4f}", f"{level.drift_dc * 1e3:.3f}"))


def run_bench(listen):
    try:
        folder, header, netlist = bench.signoff_run()
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(run_level, folder, header, netlist, dbm, listen) for dbm in LEVELS_DBM]
            found = [job.result() for job in jobs]
        write_levels(folder / LEVELS, found)
        result = compression(LEVELS_DBM, [level.gain_db for level in found],
                             [level.dc_shift for level in found])
    except Exception as error:
        print(f"compression: {error}", file=sys.stderr)
        return 1

    for dbm, level in zip(LEVELS_DBM, found):
        print(f"{dbm:g} dBm available: gain {level.gain_db:.3f} dB, rfout shifted {level.dc_shift * 1e3:.2f} mV")
    print(f"gain_small_db = {result.gain_small_db:.4f}")
    print(f"gain_peak_db = {result.gain_peak_db:.4f}")
    print(f"p1db_dbm = {result.p1db_dbm:.4f}")
    print(f"dc_shift_mv = {result.dc_shift * 1e3:.4f}")
    print(f"drift_db = {max(abs(level.drift_db) for level in found):.4f}")
    return 0


# ----------------------------------------------------------------------------
# Record: tt, ss_cold and ss_hot in full mode, tt in listen mode
# ----------------------------------------------------------------------------

BENCHES = (("compression", ""), ("listen_compression", " --listen"))
FIGURES = (("gain_small_db", "dB", "gain at the lowest level"),
           ("gain_peak_db", "dB", "highest gain below the compression point"),
           ("p1db_dbm", "dBm", "input 1 dB compression point, available power"),
           ("dc_shift_mv", "mV", "rfout's mean shift at the compression point"),
           ("drift_db", "dB", "worst gain change between the window's halves"))


def generated_config():
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["# Generated by model/compression.py", "", f'include = "{CONFIG}"', ""]
    for name, option in BENCHES:
        lines += ["[[bench]]",
                  f'name    = "{name}"',
                  f'command = "python3 -m model.compression bench{option}"',
                  'cell    = ["lna_core", "lna_bias", "lna_ctrl"]',
                  ""]
    for name, mode in ((BENCHES[0][0], "full mode"), (BENCHES[1][0], "listen mode")):
        for figure, unit, about in FIGURES:
            lines += ["[[spec]]",
                      f'name    = "{name}_{figure}"',
                      f'figure  = "{name}.{figure}"',
                      f'unit    = "{unit}"',
                      "stretch = true",
                      f'about   = "{about}, 868 MHz, {mode}, no limit"',
                      ""]
    GENERATED.write_text("\n".join(lines))
    subprocess.run(["signoff", "validate", str(GENERATED)], check=True)


def levels(folder, bench_name, corner):
    path = folder / "spec" / bench_name / corner / LEVELS
    if not path.is_file():
        raise RuntimeError(f"{path} was not written")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    found = {float(row["tone_dbm"]): row for row in rows}
    if set(found) != set(LEVELS_DBM):
        raise RuntimeError(f"{path} holds levels {sorted(found)}, not {list(LEVELS_DBM)}")
    return [{key: float(value) for key, value in found[dbm].items()} for dbm in LEVELS_DBM]


def runs():
    """Corner, bench and label of each record run."""
    found = [(corner, BENCHES[0][0], f"{corner}, full") for corner in CORNERS]
    return found + [("tt", BENCHES[1][0], "tt, listen")]


def record():
    generated_config()
    results = {}
    start = time.time()
    for corner in CORNERS:
        names = [name for where, name, _ in runs() if where == corner]
        out = OUT / corner
        subprocess.run(["signoff", "sim", str(GENERATED), *names, "--corner", corner,
                        "-j", "1", "--out", str(out)], check=True)
        for name in names:
            found = levels(out, name, corner)
            result = compression(LEVELS_DBM, [row["gain_db"] for row in found],
                                 [row["dc_shift_mv"] / 1e3 for row in found])
            results[(corner, name)] = (found, result)
    minutes = (time.time() - start) / 60
    DOC.write_text("\n".join(document(results, minutes)))
    print(f"wrote {DOC}")
    return 0


def views():
    # the blocks that the main configuration takes from their layout
    import tomllib
    cells = tomllib.loads(Path("signoff/kerf_lna.toml").read_text()).get("cell", [])
    drawn = [cell["name"] for cell in cells if cell.get("layout")]
    others = [cell["name"] for cell in cells if not cell.get("layout")]
    text = ", ".join(drawn) + " taken from their extractions with the fingers joined"
    return text + (" and " + ", ".join(others) + " from their schematics" if others else "")


def document(results, minutes):
    labels = {(corner, name): label for corner, name, label in runs()}
    drift = max(abs(row["drift_db"]) for found, _ in results.values() for row in found)
    drift_mv = max(abs(row["drift_mv"]) for found, _ in results.values() for row in found)
    lines = [
        ".. Generated by model/compression.py (make compression); do not edit.",
        "",
        "Input 1 dB compression of the transistors",
        "=========================================",
        "",
        f"Every figure below was run on commit {twotone.commit()} by make compression in "
        f"{minutes:.1f} minutes, with {views()}. "
        f"A single tone at {F_TONE / 1e6:g} MHz drives the macro from the 50 ohm source through "
        "the board of the other benches, into the 2 kohm and 250 fF mixer load. Each level is a "
        f"transient of its own, recorded over {PERIODS} whole periods after "
        f"{SETTLE * 1e9:.0f} ns of settling. The tone at the source and at rfout is read by "
        "meas/intercept.py, with the second and third harmonics fitted alongside.",
        "",
        "1. Figures",
        "==========",
        "",
        "The gain is taken from the available voltage of the source (half its EMF) to the "
        "loaded output, and the levels are the available power of the source. The small-signal "
        "gain is the gain at the lowest level. The input P1dB is interpolated linearly in dB "
        "between the two levels on either side of the line 1 dB below the small-signal gain, "
        "and the shift of rfout's mean from its operating point is interpolated at the same "
        "level. The peak is the highest gain at any level below the P1dB. The table gives the "
        "figures of each corner and mode.",
        "",
    ]
    header = ("Corner, mode", "Small-signal (dB)", "Peak (dB)", "Peak at (dBm)",
              "Input P1dB (dBm)", "rfout shift at P1dB (mV)")
    rows = [(labels[key], f"{result.gain_small_db:.2f}", f"{result.gain_peak_db:.2f}",
             f"{result.peak_dbm:g}", f"{result.p1db_dbm:.2f}", f"{result.dc_shift * 1e3:.1f}")
            for key, (_, result) in results.items()]
    lines += twotone.table(header, rows)

    shown = (-30.0, -20.0, -15.0, -12.0, -10.0, -8.0, -5.0)
    lines += [
        "2. Gain against level",
        "=====================",
        "",
        "The table gives the gain in dB at some of the levels, in dBm available.",
        "",
    ]
    header = ("Corner, mode",) + tuple(f"{dbm:g}" for dbm in shown)
    rows = [(labels[key], *(f"{found[LEVELS_DBM.index(dbm)]['gain_db']:.2f}" for dbm in shown))
            for key, (found, _) in results.items()]
    lines += twotone.table(header, rows)
    lines += [
        f"The gain read over the first and the last {PERIODS // 2} periods of each window differs "
        f"by {drift:.3f} dB at most, and rfout's mean by {drift_mv:.2f} mV, over every level in "
        "the record. Every level of the sweep is in build/compression/CORNER/spec/BENCH/CORNER/"
        f"{LEVELS}.",
        "",
    ]
    return lines


def main():
    parser = argparse.ArgumentParser(description="transistor input 1 dB compression")
    parser.add_argument("mode", choices=("bench", "record"))
    parser.add_argument("--listen", action="store_true", help="lp high in the bench")
    arguments = parser.parse_args()
    return run_bench(arguments.listen) if arguments.mode == "bench" else record()


if __name__ == "__main__":
    sys.exit(main())
