#!/usr/bin/env python3
# ============================================================================
# crossings.py  --  crossing, hot mismatch and probe runs, written as rst
# ============================================================================

import argparse
import csv
import glob
import math
import os
import re
import statistics
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parents[1]
CONFIG    = "signoff/kerf_lna.toml"
LIMITS    = "signoff/kerf_lna.limits.toml"
OUT       = Path("build/crossings")
GENERATED = OUT / "kerf_lna_crossings.toml"
ROWS      = ("gain", "s11", "nf", "stability", "coupling")
DOCS      = ("doc/crossings.rst", "doc/mismatch_hot.rst")
VIEWS     = {"schematic": "Schematic", "extracted": "Extracted layout"}

# bench and row prefix of each mode
MODES      = {"full": "", "listen": "listen_"}
MODE_NAMES = {"full": "Full mode", "listen": "Listen mode"}

# The probe bench finds devices by their schematic names, which the extracted
# netlists do not keep, so it runs in the schematic view alone.
BENCHES = {"schematic": ("ac", "noise", "sp", "probe"), "extracted": ("ac", "noise", "sp")}
PROBE_DECK = "benches/probe.sp"

# crossings that the ranges allow and CI does not run
CROSSINGS = [
    # name              process  vdd   temp  res, cap, hbt
    ("ff_hot_low_wcs",  "ff",    1.08,   85, "wcs"),
    ("ff_hot_low_bcs",  "ff",    1.08,   85, "bcs"),
    ("ss_hot_bcs",      "ss",    1.08,   85, "bcs"),
    ("ss_cold_bcs",     "ss",    1.08,  -40, "bcs"),
    ("ss_cold_high_bcs", "ss",   1.32,  -40, "bcs"),
    ("ff_cold_wcs",     "ff",    1.32,  -40, "wcs"),
    ("tt_hot_low",      "tt",    1.08,   85, None),
]

# figures printed beside the judged rows
EXTRAS = {
    "ac": ("cx_pf",),
    "sp": ("rfout_dc", "idd_ma"),
}
SAMPLE_EXTRAS = ("nf_300_db", "nf_960_db")

# probe bench figures, as (name, unit, label)
DEVICES      = [("gm1_ms", "mS", "gm1"), ("i3_ma", "mA", "I3")]
CORE_MARGINS = [("margin_m1", "V", "M1"), ("margin_m4", "V", "M4"), ("margin_m2a", "V", "M2A"),
                ("margin_m2b", "V", "M2B"), ("margin_m3", "V", "M3"), ("margin_m5", "V", "M5")]
BIAS_MARGINS = [("margin_mon", "V", "MON"), ("margin_mn2", "V", "MN2"), ("margin_moc", "V", "MOC"),
                ("margin_mo2", "V", "MO2"), ("margin_mo3", "V", "MO3")]
LEVELS       = [("vcas_dc", "V", "vcas"), ("rfout_dc", "V", "rfout"), ("x_dc", "V", "X"), ("y_dc", "V", "Y")]
SHARES       = [("share_m1_m4", "", "M1, M4"), ("share_m2a", "", "M2A"), ("share_m3", "", "M3"),
                ("share_m5", "", "M5"), ("share_rf", "", "R_F")]
STARTUP      = [("st_v", "V", "st"), ("i_ms3_ua", "uA", "MS3"), ("i_loop_ua", "uA", "MN1"),
                ("r_mls_ohm", "ohm", "XMLS")]
PROBE        = DEVICES + CORE_MARGINS + BIAS_MARGINS + LEVELS + SHARES + STARTUP
PROBE_NAMES  = tuple(name for name, _, _ in PROBE)

# Rows without a limit in the generated configuration, so that signoff runs the
# probe benches once at each corner and again on each mismatch sample.
PROBE_ROWS = {
    "i3":                 "Follower current I3, no limit, schematic only",
    "i3_mismatch":        "Follower current I3, mismatch samples, no limit, schematic only",
    "listen_i3":          "Follower current I3, listen mode, no limit, schematic only",
    "listen_i3_mismatch": "Follower current I3, listen mode, mismatch samples, no limit, schematic only",
}

FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?$")
SEED    = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)
STATUS  = re.compile(r"^(met|missed|measured)( on the schematic)?( \(stretch\))?$")

# signoff's closing line of a sim in each view. A configuration of kind models
# prints "Configured netlists" where other kinds print "Extracted netlists".
CLOSING   = "Not a sign-off"
SCHEMATIC = re.compile(r"^Not a sign-off\. Schematic of ([\w, ]+); runs in \S+$")
EXTRACTED = re.compile(r"^Not a sign-off\. (Configured|Extracted) netlists; runs in \S+$")

# netlist column of values.csv in each view
NETLISTS = {"schematic": {"schematic"}, "extracted": {"configured", "layout"}}


class RunError(Exception):
    pass


def bench_names(view, modes=MODES):
    return [MODES[mode] + bench for mode in modes for bench in BENCHES[view]]


def mode_of(row):
    return "listen" if row.startswith(MODES["listen"]) else "full"


# ----------------------------------------------------------------------------
# Parsing of one signoff sim folder
# ----------------------------------------------------------------------------

def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def printed(log, names):
    """Each named figure in a run log, printed exactly once."""
    if not log.is_file():
        raise RunError(f"{log}: no run log")
    found = {name: [] for name in names}
    for line in log.read_text().splitlines():
        name = line.split("=", 1)[0].strip()
        if name not in found:
            continue
        match = FIGURE.match(line.strip())
        value = number(match.group(2)) if match else None
        if value is None:
            raise RunError(f"{log}: unparsed line: {line.strip()}")
        found[name].append(value)
    for name, values in found.items():
        if len(values) != 1:
            raise RunError(f"{log}: {name} printed {len(values)} times, not once")
    return {name: values[0] for name, values in found.items()}


def judged(spec, view):
    """Values of each row from values.csv, as (where, value, netlist)."""
    rows = {}
    with open(spec / "values.csv", newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise RunError(f"{spec}/values.csv: unknown header {reader.fieldnames}")
        for record in reader:
            value = number(record["value"] or "")
            if value is None or None in record or None in record.values():
                raise RunError(f"{spec}/values.csv: unparsed line: {record}")
            if record["netlist"] not in NETLISTS[view]:
                raise RunError(f"{spec}/values.csv: row {record['row']} ran on the {record['netlist']} "
                               f"netlist in the {view} view")
            rows.setdefault(record["row"], []).append(
                (record["where"], value, record["netlist"]))
    return rows


def verdicts(spec, abouts):
    """Limit and status of each row, from table.md."""
    result = {}
    lines = (spec / "table.md").read_text().splitlines()
    if not lines or not lines[0].startswith("| Row | Limit |"):
        raise RunError(f"{spec}/table.md: unknown header")
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] not in abouts:
            raise RunError(f"{spec}/table.md: unparsed line: {line}")
        limit = f"{cells[1]} {cells[3]}".strip()
        result[abouts[cells[0]]] = (limit, cells[7])
    return result


def parsed_status(status, row, spec, view):
    """(word, stretch) of a status, whose form must match the view."""
    match = STATUS.match(status)
    if not match:
        raise RunError(f"{spec}: row {row} is {status}")
    if bool(match.group(2)) != (view == "schematic"):
        raise RunError(f"{spec}: row {row} is {status} in the {view} view")
    return match.group(1), bool(match.group(3))


def row_status(verdict, row, spec, view):
    if row not in verdict:
        raise RunError(f"{spec}: row {row} has no status")
    word, _ = parsed_status(verdict[row][1], row, spec, view)
    if word == "measured":
        raise RunError(f"{spec}: row {row} has no limit")
    return word == "met"


def stretch_rows(verdict, mode, spec, view):
    """Stretch rows of one mode, and those that signoff calls missed."""
    rows, missed = [], []
    for row, (_, status) in verdict.items():
        word, stretch = parsed_status(status, row, spec, view)
        if stretch and word != "measured" and mode_of(row) == mode:
            rows.append(row)
            if word == "missed":
                missed.append(row)
    return rows, missed


def missed_binding(spec, view):
    """Rows that gate and were missed, from table.md."""
    verdict = verdicts(spec, abouts())
    missed = []
    for row, (_, status) in verdict.items():
        word, stretch = parsed_status(status, row, spec, view)
        if word == "missed" and not stretch:
            missed.append(row)
    return missed


def only(values, row, where, count, spec):
    picked = [value for place, value, _ in values.get(row, []) if place == where]
    if len(picked) != count:
        raise RunError(f"{spec}: row {row} has {len(picked)} values at {where}, not {count}")
    return picked


def summary_log(folder):
    return Path(folder).with_name(Path(folder).name + ".log")


def drawn_cells():
    cells = tomllib.loads(Path(CONFIG).read_text()).get("cell", [])
    return {cell["name"]: cell.get("extracted", "") for cell in cells if cell.get("layout")}


def check_view(log, view):
    """Blocks that signoff's closing line names as run from their schematic, checked against the view."""
    if not log.is_file():
        raise RunError(f"{log}: no signoff output")
    found = [line.strip() for line in log.read_text().splitlines() if line.strip().startswith(CLOSING)]
    if len(found) != 1:
        raise RunError(f"{log}: {len(found)} closing lines name the netlists simulated, not one")
    if match := SCHEMATIC.match(found[0]):
        schematic = [name.strip() for name in match.group(1).split(",")]
    elif EXTRACTED.match(found[0]):
        schematic = []
    else:
        raise RunError(f"{log}: unparsed closing line: {found[0]}")
    wrong = [name for name in drawn_cells() if (name in schematic) != (view == "schematic")]
    if wrong:
        other = "schematic" if view == "extracted" else "extracted layout"
        raise RunError(f"{log}: {', '.join(wrong)} ran from its {other} in the {view} view")
    return schematic


def deck_seed(run):
    deck = (run / "run.sp").read_text()
    seed = SEED.search(deck)
    if not seed or "_mismatch" not in deck:
        raise RunError(f"{run}/run.sp: no seed or no mismatch models")
    return int(seed.group(1))


def least_margin(figures):
    name, _, label = min(CORE_MARGINS + BIAS_MARGINS, key=lambda item: figures[item[0]])
    return label, figures[name]


def read_corner(folder, corner, abouts, view, mode="full"):
    """One table row of one mode from the runs of one view at one corner."""
    folder = Path(folder)
    spec = folder / "spec"
    prefix = MODES[mode]
    schematic = check_view(summary_log(folder), view)
    values = judged(spec, view)
    verdict = verdicts(spec, abouts)
    names = {row: prefix + row for row in ROWS}

    gain = only(values, names["gain"], corner, 2, spec)
    result = {
        "gain_least":    min(gain),
        "gain_greatest": max(gain),
        "s11":           only(values, names["s11"], corner, 1, spec)[0],
        "nf":            only(values, names["nf"], corner, 1, spec)[0],
        "k":             only(values, names["stability"], corner, 1, spec)[0],
        "lf_drop":       only(values, names["coupling"], corner, 1, spec)[0],
    }
    for bench, extras in EXTRAS.items():
        result.update(printed(spec / (prefix + bench) / corner / "run.log", extras))
    if view == "schematic":
        result["probe"] = printed(spec / (prefix + "probe") / corner / "run.log", PROBE_NAMES)

    result["missed"] = [names[row] for row in ROWS if not row_status(verdict, names[row], spec, view)]
    result["stretch"], result["stretch_missed"] = stretch_rows(verdict, mode, spec, view)
    result["limits"] = {row: verdict[names[row]][0] for row in ROWS}
    result["schematic_cells"] = schematic
    return result


def read_samples(folder, corner, abouts, view, count, mode="full"):
    """Each mismatch sample of one mode's noise bench at one corner, and the run without."""
    folder = Path(folder)
    spec = folder / "spec"
    prefix = MODES[mode]
    row = prefix + "nf_mismatch"
    schematic = check_view(summary_log(folder), view)
    values = judged(spec, view)
    verdict = verdicts(spec, abouts)

    samples = []
    for where, nf, _ in values.get(row, []):
        number_text = where.removeprefix(f"{corner} sample ")
        if not number_text.isdigit():
            raise RunError(f"{spec}/values.csv: unparsed place {where}")
        run = spec / (prefix + "noise") / f"{corner}_sample_{number_text}"
        sample = {"sample": int(number_text), "seed": deck_seed(run), "nf": nf}
        sample.update(printed(run / "run.log", SAMPLE_EXTRAS))

        # the probe run of a sample must draw the same mismatch as its noise run
        if view == "schematic":
            probe = spec / (prefix + "probe") / f"{corner}_sample_{number_text}"
            if deck_seed(probe) != sample["seed"]:
                raise RunError(f"{probe}/run.sp: seed {deck_seed(probe)}, not {sample['seed']} as in {run}")
            sample["probe"] = printed(probe / "run.log", PROBE_NAMES)
        samples.append(sample)
    if len(samples) != count:
        raise RunError(f"{spec}: {len(samples)} mismatch samples of {row}, not {count}")

    nominal = {"nf": only(values, prefix + "nf", corner, 1, spec)[0]}
    nominal.update(printed(spec / (prefix + "noise") / corner / "run.log", SAMPLE_EXTRAS))
    if view == "schematic":
        nominal["probe"] = printed(spec / (prefix + "probe") / corner / "run.log", PROBE_NAMES)
    met = row_status(verdict, row, spec, view)
    ordered = sorted(samples, key=lambda sample: sample["sample"])
    return ordered, nominal, (verdict[row][0], met), schematic


# ----------------------------------------------------------------------------
# Configurations and runs
# ----------------------------------------------------------------------------

def corner_lines(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f'name    = "{name}"', f'process = "{process}"',
             f"vdd     = {vdd:.2f}", f"temp    = {temp}"]
    if passives:
        lines += [f'{key:<7} = "{passives}"' for key in ("res", "cap", "hbt")]
    return lines + [""]


def row_lines(name, samples):
    lines = ["[[spec]]", f'name    = "{name}"', f'figure  = "{MODES[mode_of(name)]}probe.i3_ma"',
             'unit    = "mA"']
    if samples:
        lines += [f"samples = {samples}"]
    return lines + ["stretch = true", f'about   = "{PROBE_ROWS[name]}"', ""]


def config_specs(path=CONFIG):
    """Every [[spec]] of a configuration and of the files it includes."""
    data = tomllib.loads(Path(path).read_text())
    included = data.get("include", [])
    specs = []
    for name in [included] if isinstance(included, str) else included:
        specs += config_specs(name)
    return specs + data.get("spec", [])


def mismatch_count(mode="full"):
    row = MODES[mode] + "nf_mismatch"
    counts = [spec["samples"] for spec in config_specs() if spec["name"] == row]
    if len(counts) != 1:
        raise RunError(f"{CONFIG}: {len(counts)} rows named {row}, not one")
    return counts[0]


def crossing_config():
    """The main configuration with the crossings, the probe benches and their rows added."""
    # Rows such as power are set at tt alone, so the CI corners must stay defined.
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["# Generated by tools/crossings.py", "", f'include = "{CONFIG}"', ""]
    for crossing in CROSSINGS:
        lines += corner_lines(*crossing)
    for mode, prefix in MODES.items():
        deck = PROBE_DECK.replace("probe.sp", f"{prefix}probe.sp")
        lines += ["[[bench]]", f'name = "{prefix}probe"', f'deck = "{deck}"', ""]
    for mode, prefix in MODES.items():
        lines += row_lines(prefix + "i3", None) + row_lines(prefix + "i3_mismatch", mismatch_count(mode))
    GENERATED.write_text("\n".join(lines))
    run(["signoff", "validate", str(GENERATED)])
    return str(GENERATED)


def layout_state():
    """None when every listed layout exists, else the reason the extracted view can't run."""
    cells = tomllib.loads(Path(CONFIG).read_text()).get("cell", [])
    drawn = [cell for cell in cells if cell.get("layout")]
    if not drawn:
        return f"{CONFIG} gives no cell a layout yet"
    for cell in drawn:
        for key in ("layout", "extracted"):
            if cell.get(key) and not glob.glob(os.path.expandvars(cell[key])):
                return f"the {key} view of {cell['name']} ({cell[key]}) is not built (make all)"
    return None


def run(command, log=None, codes=(0,)):
    """Run a command, echoing its output, and keep that output in log."""
    print("+", " ".join(command), flush=True)
    with subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True) as process:
        output = []
        for line in process.stdout:
            sys.stdout.write(line)
            output.append(line)
    sys.stdout.flush()
    if log is not None:
        log.parent.mkdir(parents=True, exist_ok=True)
        log.write_text("".join(output))
    if process.returncode not in codes:
        raise RunError(f"{' '.join(command)} exited with {process.returncode}")
    return process.returncode


def explained(code, spec, view, command):
    """signoff sim exits with 1 for a missed row and for a failed run; only the first is read on."""
    if code == 1 and not missed_binding(spec, view):
        raise RunError(f"{' '.join(command)} exited with 1 and missed no row, so a run failed")


def simulate(command, out, view):
    code = run(command, summary_log(out), codes=(0, 1))
    explained(code, Path(out) / "spec", view, command)


def sim_command(config, benches, corner, view, out, samples=None, cores=2):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores), "--out", str(out)]
    command += ["--samples", str(samples)] if samples is not None else []
    return command + (["--schematic"] if view == "schematic" else [])


def ci_corners():
    return tomllib.loads(Path(LIMITS).read_text())["corner"]


def corner_names():
    return [corner["name"] for corner in ci_corners()] + [crossing[0] for crossing in CROSSINGS]


def abouts():
    """Row names by the words that table.md prints, for the included limits and the project's own rows."""
    result = {}
    pairs = [(spec.get("about", spec["name"]), spec["name"]) for spec in config_specs()]
    for about, name in pairs + [(about, name) for name, about in PROBE_ROWS.items()]:
        if result.get(about, name) != name:
            raise RunError(f"rows {result[about]} and {name} are both called {about}")
        result[about] = name
    return result


def provenance():
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short=12", "HEAD").strip()
    # documents and test cases are not read by the runs
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line[3:].startswith(("doc/", "tests/"))]
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}"


# ----------------------------------------------------------------------------
# Writing rst
# ----------------------------------------------------------------------------

def table(header, rows):
    widths = [max(len(row[column]) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule, ""]


def heading(text, mark="-"):
    return [text, mark * len(text), ""]


def title(text, target, views):
    return [f".. Generated by tools/crossings.py (make {target} VIEW={views}). Edits are lost.", "",
            "=" * len(text), text, "=" * len(text), ""]


def paragraph(text):
    return [text, ""]


def literal(commands):
    return ["::", "", *("    " + " ".join(command) for command in commands), ""]


def not_run(view, views, state):
    reason = state if view == "extracted" and state else f"this generation ran VIEW={views} only"
    return paragraph(f"Not run, because {reason}.")


def listing(names):
    names = list(names)
    return names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"


def source_sentence(view, schematic):
    """Which netlist each block was simulated from, as signoff's closing line names them."""
    if view == "schematic":
        return f"Every block ({', '.join(schematic)}) is simulated from its schematic (--schematic)."
    drawn = drawn_cells()
    paths = listing(f"{name} from {path}" for name, path in drawn.items())
    text = (f"Every block is simulated from its extraction, {paths}. The extractions are made by make all "
            "with Magic, capacitance only, and their fingers are joined again by tools/merge_fingers.py. "
            "The view is checked against signoff's closing line, which names no block as simulated from "
            "its schematic, and against the netlist and status that spec/values.csv and spec/table.md give "
            "for each row.")
    if schematic:
        text += f" {listing(schematic)} had no layout and ran from the schematic."
    return text


def fixed(value, digits):
    """A value to so many decimals, without a sign on a rounded zero."""
    text = f"{value:.{digits}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def judged_rows(results):
    rows = []
    for name, result in results:
        rows.append([name, f"{result['gain_least']:.2f}", f"{result['gain_greatest']:.2f}",
                     f"{result['s11']:.2f}", f"{result['nf']:.2f}", f"{result['k']:.2f}",
                     fixed(result["lf_drop"], 3), f"{result['cx_pf']:.3f}", f"{result['rfout_dc']:.3f}",
                     f"{result['idd_ma']:.2f}", ", ".join(result["missed"]) or "none"])
    return rows


def device_rows(results):
    """Rows of gm1, I3 and the core margins, and rows of the bias margins."""
    core, bias = [], []
    for name, result in results:
        probe = result["probe"]
        core.append([name, f"{probe['gm1_ms']:.1f}", f"{probe['i3_ma']:.2f}"]
                    + [f"{probe[key]:.3f}" for key, _, _ in CORE_MARGINS])
        bias.append([name] + [f"{probe[key]:.3f}" for key, _, _ in BIAS_MARGINS])
    return core, bias


# worst of each judged figure, as (key, header, chooser, digits)
WORSTS = [("gain_least", "Gain min (dB)", min, 2), ("gain_greatest", "Gain max (dB)", max, 2),
          ("s11", "S11 (dB)", max, 2), ("nf", "NF (dB)", max, 2), ("k", "K min", min, 2),
          ("lf_drop", "LF drop (dB)", max, 3)]


def worst(results, key, chooser):
    """(corner, value) of the worst corner, picked by chooser."""
    name, result = chooser(results, key=lambda item: item[1][key])
    return name, result[key]


def missed_places(results):
    places = {}
    for name, result in results:
        for row in result["missed"]:
            places.setdefault(row, []).append(name)
    return [f"{row} ({', '.join(names)})" for row, names in places.items()]


def summary_rows(results, views):
    rows = []
    for view in views:
        for mode in MODES:
            picked = [(name, result[mode]) for name, result in results[view]]
            cells = [f"{fixed(value, digits)} ({name})"
                     for key, _, chooser, digits in WORSTS for name, value in [worst(picked, key, chooser)]]
            rows.append([VIEWS[view], mode] + cells
                        + ["; ".join(missed_places(picked)) or "none"])
    return rows


def worst_sentence(results):
    def part(text, key, chooser, digits=2):
        name, value = worst(results, key, chooser)
        return text.format(fixed(value, digits), name)

    parts = [part("the least gain is {} dB ({})", "gain_least", min),
             part("the greatest gain {} dB ({})", "gain_greatest", max),
             part("the worst S11 {} dB ({})", "s11", max),
             part("the worst NF {} dB ({})", "nf", max),
             part("the least K {} ({})", "k", min),
             part("the greatest drop to 30 MHz {} dB ({})", "lf_drop", max, 3),
             part("the greatest Cx {} pF ({})", "cx_pf", max, 3),
             part("the least rfout DC level {} V ({})", "rfout_dc", min, 3),
             part("the greatest supply current {} mA ({})", "idd_ma", max)]
    text = f"Over all {len(results)} corners {', '.join(parts[:-1])} and {parts[-1]}."
    missed = missed_places(results)
    if missed:
        return text + f" The rows missed are {listing(missed)}."
    return text + " Every row is met at every corner."


def stretch_sentence(results):
    rows = results[0][1]["stretch"]
    places = {row: [] for row in rows}
    for name, result in results:
        for row in result["stretch_missed"]:
            places[row].append(name)
    if not rows:
        return []
    if not any(places.values()):
        return paragraph(f"The stretch rows ({', '.join(rows)}), which gate nothing, are met at every corner.")
    missed = [f"{row} is missed at {listing(names)}" for row, names in places.items() if names]
    return paragraph(f"Of the stretch rows, which gate nothing, {listing(missed)}.")


def margin_sentence(results):
    least = min(((name, *least_margin(result["probe"])) for name, result in results), key=lambda item: item[2])
    triode = [f"{label} at {name} ({result['probe'][key]:.3f} V)"
              for key, _, label in CORE_MARGINS + BIAS_MARGINS
              for name, result in results if result["probe"][key] < 0]
    text = f"The least saturation margin is {least[2]:.3f} V, of {least[1]} at {least[0]}."
    if triode:
        return text + f" A negative margin, a device in triode, is found for {', '.join(triode)}."
    return text + " No device has a negative margin at any corner."


def mode_sentence(mode):
    if mode == "full":
        return "The amplifier runs in full mode (lp low) with the ac, noise and sp benches."
    return ("The amplifier runs in listen mode (lp high), at half the current, with the listen_ac, "
            "listen_noise and listen_sp benches.")


def write_crossings(views, label, results, limits, commands, seconds, state, made_on):
    corners = [[corner["name"], "CI", corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                corner.get("res", "typical")] for corner in ci_corners()]
    corners += [[name, "crossing", process, f"{vdd:.2f}", str(temp), passives or "typical"]
                for name, process, vdd, temp, passives in CROSSINGS]
    figures = (("gain", "ac.gain_db"), ("s11", "ac.s11_db"), ("nf", "noise.nf_db"), ("stability", "sp.k_min"),
               ("coupling", "ac.lf_drop_db"))
    rows = [[MODES[mode] + row, mode, MODES[mode] + figure, limits[mode][row]]
            for mode in MODES for row, figure in figures]

    lines = title("kerf-lna corner crossings", "crossings", label)
    lines += heading("1. Corners")
    lines += paragraph(
        "kerf-lna is judged in CI at the corners of set CI below, which pair slow devices with wcs passives "
        "and fast devices with bcs passives at the extremes of supply and temperature. The specification's "
        "ranges allow further crossings, which CI does not run. The ac, noise and sp benches, the shortest, "
        "are run once at each crossing in full mode and again in listen mode, and at each CI corner for "
        "comparison, with the probe bench beside them on the schematic. Both sets are listed below, where "
        "the passives are the res, cap and hbt spread.")
    lines += table(["Corner", "Set", "Process", "VDD (V)", "Temp (C)", "Passives"], corners)
    lines += paragraph(
        "The rows judged at each corner and their limits are given below. The listen rows are the "
        f"project's own, in {CONFIG} beside the included limits.")
    lines += table(["Row", "Mode", "Figure", "Limit"], rows)

    lines += heading("2. Runs")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make crossings VIEW={label}) on {made_on}. "
        f"The runs took {seconds:.0f} s of wall time on two cores. Every corner is run with the commands "
        f"below, from a configuration made in build/ that includes {CONFIG} and adds the crossings to its "
        "corners. The CI corners stay in it, because rows such as power are set at tt alone. One command "
        "runs the benches of both modes.")
    lines += literal(commands)
    lines += paragraph(
        "Gain, S11, NF, K and the gain drop from the band's greatest to 30 MHz (LF drop) are the values that "
        "signoff judged (spec/values.csv), and whether a row is met is signoff's status (spec/table.md). "
        "Cx, the rfout DC level and the supply current are read from the run logs of the ac and sp benches "
        "of each mode.")
    lines += paragraph(
        f"gm1, the follower current I3 and the saturation margins come from the probe bench ({PROBE_DECK}) "
        "and its listen-mode copy (benches/listen_probe.sp), which read them by device name. The extracted "
        "netlists do not keep the schematic's device names, so the probe benches run in the schematic view "
        "only. They are not part of sign-off, and the generated configuration adds them with rows that have "
        "no limit. A saturation margin is the drain-source voltage less the kit's saturation voltage (vdss) "
        "at the operating point.")

    lines += heading("3. Summary")
    lines += paragraph(
        "The worst of each judged figure over every corner is given below for each view and mode, with the "
        "corner where it falls. Gain is the least and greatest from 300 to 960 MHz, S11 and NF are the worst "
        "in that band and K is the least from 10 MHz to 10 GHz.")
    lines += table(["View", "Mode"] + [header for _, header, _, _ in WORSTS] + ["Rows missed"],
                   summary_rows(results, views))

    sections = {view: index for index, view in enumerate(VIEWS, start=4)}
    for view, index in sections.items():
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        lines += paragraph(source_sentence(view, results[view][0][1]["full"]["schematic_cells"]))
        if view != "schematic":
            lines += paragraph("gm1, I3 and the saturation margins are not given for this view, because the "
                               "probe benches read them by device name. They are given for the schematic "
                               f"in section {sections['schematic']}.")
        for number, mode in enumerate(MODES, start=1):
            picked = [(name, result[mode]) for name, result in results[view]]
            lines += heading(f"{index}.{number}. {MODE_NAMES[mode]}", "~")
            lines += paragraph(
                f"{mode_sentence(mode)} The judged figures and the levels read beside them at each corner "
                "are given below. Cx is taken at 960 MHz.")
            lines += table(["Corner", "Gain min (dB)", "Gain max (dB)", "S11 (dB)", "NF (dB)", "K min",
                            "LF drop (dB)", "Cx (pF)", "rfout DC (V)", "IDD (mA)", "Rows missed"],
                           judged_rows(picked))
            lines += paragraph(worst_sentence(picked))
            lines += stretch_sentence(picked)
            if view != "schematic":
                continue
            core, bias = device_rows(picked)
            lines += paragraph("gm1, I3 and the saturation margins of the core devices, from the probe bench, "
                               "are given below.")
            lines += table(["Corner", "gm1 (mS)", "I3 (mA)"] + [f"{name} (V)" for _, _, name in CORE_MARGINS],
                           core)
            lines += paragraph("The saturation margins of the bias devices that feed the core are given below.")
            lines += table(["Corner"] + [f"{name} (V)" for _, _, name in BIAS_MARGINS], bias)
            lines += paragraph(margin_sentence(picked))

    Path(DOCS[0]).write_text("\n".join(lines).rstrip() + "\n")


def spread_of(samples, key):
    values = [key(sample) if callable(key) else sample[key] for sample in samples]
    return min(values), max(values), statistics.mean(values), statistics.stdev(values)


def mismatch_summary(results, views):
    rows = []
    for view in views:
        for mode in MODES:
            samples, nominal, (limit, met), _ = results[view][mode]
            worst_sample = max(samples, key=lambda sample: sample["nf"])
            _, _, mean, sigma = spread_of(samples, "nf")
            rows.append([VIEWS[view], mode, MODES[mode] + "nf_mismatch", limit, f"{worst_sample['nf']:.3f}",
                         str(worst_sample["sample"]), f"{mean:.3f}", f"{sigma:.3f}", f"{nominal['nf']:.3f}",
                         "met" if met else "missed"])
    return rows


def write_mismatch(views, label, results, commands, seconds, state, made_on):
    figures = (("NF worst (dB)", "nf"), ("NF 300 MHz (dB)", "nf_300_db"), ("NF 960 MHz (dB)", "nf_960_db"))
    probed = (("I3 (mA)", lambda run: run["probe"]["i3_ma"]),
              ("Least margin (V)", lambda run: least_margin(run["probe"])[1]))

    lines = title("kerf-lna mismatch at ss_hot", "mismatch-hot", label)
    lines += heading("1. Runs")
    lines += paragraph(
        "CI samples mismatch ten times at tt on the noise figure in each mode (rows nf_mismatch and "
        "listen_nf_mismatch), with fixed seeds, because I3 and the cancellation ratio depend on matching. "
        "The same ten samples of each mode are run once outside CI at ss_hot (ss, 1.08 V, 85 C, wcs "
        "passives), where the noise figure has the least margin.")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make mismatch-hot VIEW={label}) on "
        f"{made_on}. The runs took {seconds:.0f} s of wall time on two cores, with the commands below, "
        "which run the samples of both rows at ss_hot in place of tt. The configuration is the one that "
        f"make crossings generates in build/, which includes {CONFIG}.")
    lines += literal(commands)
    lines += paragraph(
        "The worst NF in band of each sample is the value that signoff judged (spec/values.csv). NF at 300 "
        "and 960 MHz are read from each sample's run log, and the seed from its deck.")
    lines += paragraph(
        f"I3 and the saturation margins are read by device name in the probe bench ({PROBE_DECK}) and its "
        "listen-mode copy (benches/listen_probe.sp), so I3 for each sample can only come from the schematic "
        "view. The generated configuration gives each probe bench a row without a limit with as many "
        "samples as the noise row of its mode, so each sample of a probe bench runs with the seed of the "
        "noise sample of the same number, which tools/crossings.py checks. The least margin is that of the "
        "device nearest to triode among M1, M4, M2A, M2B, M3, M5 and the bias devices MON, MN2, MOC, MO2 "
        "and MO3.")
    if len(views) > 1:
        lines += paragraph(
            "A seed does not give the same draw in the two views, because the extracted netlists hold the "
            "devices in another order, so the samples of the two views compare by their spread alone.")

    lines += heading("2. Summary")
    lines += paragraph(
        "The worst sample of each view and mode is given below beside the mean and sigma over the samples "
        "and the ss_hot run without mismatch (nominal). Sigma is the sample standard deviation.")
    lines += table(["View", "Mode", "Row", "Limit", "Worst (dB)", "Sample", "Mean (dB)", "Sigma (dB)",
                    "Nominal (dB)", "Status"], mismatch_summary(results, views))

    sections = {view: index for index, view in enumerate(VIEWS, start=3)}
    for view, index in sections.items():
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        lines += paragraph(source_sentence(view, results[view]["full"][3]))
        if view != "schematic":
            lines += paragraph("I3 and the saturation margins are not given for this view, because the probe "
                               "benches read them by device name. They are given for the schematic in "
                               f"section {sections['schematic']}.")
        columns = list(figures) + (list(probed) if view == "schematic" else [])

        def cells(run):
            values = [f"{run[key]:.3f}" for _, key in figures]
            if view == "schematic":
                values += [f"{read(run):.3f}" for _, read in probed] + [least_margin(run["probe"])[0]]
            return values

        for number, mode in enumerate(MODES, start=1):
            samples, nominal, (limit, met), _ = results[view][mode]
            row = MODES[mode] + "nf_mismatch"
            lines += heading(f"{index}.{number}. {MODE_NAMES[mode]}", "~")

            header = ["Sample", "Seed"] + [name for name, _ in columns] + (["Device"] if view == "schematic" else [])
            rows = [[str(sample["sample"]), str(sample["seed"])] + cells(sample) for sample in samples]
            rows.append(["nominal", ""] + cells(nominal))
            what = ("The noise figure, follower current and least saturation margin of each sample are"
                    if view == "schematic" else "The noise figure of each sample is")
            lines += paragraph(f"{what} given below for the {mode} mode ({row}). The last line is the ss_hot "
                               "run without mismatch.")
            lines += table(header, rows)

            spread = [[name] + [f"{value:.3f}" for value in spread_of(samples, key)] for name, key in columns]
            lines += paragraph("The spread over the samples is given below.")
            lines += table(["Figure", "Min", "Max", "Mean", "Sigma"], spread)

            worst_sample = max(samples, key=lambda sample: sample["nf"])
            lines += paragraph(
                f"The worst sample, {worst_sample['sample']}, gives {worst_sample['nf']:.3f} dB against the "
                f"{row} limit ({limit}), which is {'met' if met else 'missed'} at ss_hot.")
            if view != "schematic":
                continue
            triode = [sample for sample in samples if least_margin(sample["probe"])[1] < 0]
            if triode:
                which = ", ".join(f"{sample['sample']} ({least_margin(sample['probe'])[0]})" for sample in triode)
                every = len(triode) == len(samples)
                count = "Every one" if every else str(len(triode))
                verb = "leaves" if every or len(triode) == 1 else "leave"
                lines += paragraph(f"{count} of the {len(samples)} samples {verb} a device in triode, samples "
                                   f"{which}.")
            else:
                lines += paragraph("No sample leaves a device in triode.")

    Path(DOCS[1]).write_text("\n".join(lines).rstrip() + "\n")


# ----------------------------------------------------------------------------
# Targets
# ----------------------------------------------------------------------------

def chosen_views(choice):
    views = list(VIEWS) if choice == "both" else [choice]
    state = layout_state()
    if "extracted" in views and state:
        raise RunError(f"VIEW=extracted can't run, because {state}")
    return views, state


def crossings(choice):
    views, state = chosen_views(choice)
    label = choice
    made_on, start = provenance(), time.monotonic()
    config = crossing_config()
    rows = abouts()

    results, commands, limits = {}, [], {}
    for view in views:
        results[view] = []
        benches = bench_names(view)
        commands.append(sim_command(config, benches, "CORNER", view, OUT / view / "CORNER", samples=0))
        for name in corner_names():
            out = OUT / view / name
            simulate(sim_command(config, benches, name, view, out, samples=0), out, view)
            result = {}
            for mode in MODES:
                result[mode] = read_corner(out, name, rows, view, mode)
                if limits.setdefault(mode, result[mode]["limits"]) != result[mode]["limits"]:
                    raise RunError(f"{name}: limits of the {mode} mode differ from the other corners")
            results[view].append((name, result))
    write_crossings(views, label, results, limits, commands, time.monotonic() - start, state, made_on)


def mismatch_hot(choice):
    views, state = chosen_views(choice)
    label = choice
    made_on, start = provenance(), time.monotonic()
    config = crossing_config()
    rows = abouts()

    results, commands = {}, []
    for view in views:
        out = OUT / "mismatch_hot" / view
        benches = [name for name in bench_names(view) if name.endswith(("noise", "probe"))]
        commands.append(sim_command(config, benches, "ss_hot", view, out))
        simulate(commands[-1], out, view)
        results[view] = {mode: read_samples(out, "ss_hot", rows, view, mismatch_count(mode), mode)
                         for mode in MODES}
    write_mismatch(views, label, results, commands, time.monotonic() - start, state, made_on)


def probe(corner):
    config = crossing_config()
    if corner not in corner_names():
        raise RunError(f"corner {corner} is not in {config}, which has {', '.join(corner_names())}")
    out = OUT / "probe" / corner
    run(sim_command(config, ["probe"], corner, "schematic", out, samples=0, cores=1), summary_log(out))
    check_view(summary_log(out), "schematic")
    log = out / "spec" / "probe" / corner / "run.log"
    figures = printed(log, PROBE_NAMES)

    print(f"\nprobe bench at {corner}, schematic, from {log}")
    groups = (("Devices", DEVICES), ("Saturation margin, core", CORE_MARGINS),
              ("Saturation margin, bias", BIAS_MARGINS), ("Level", LEVELS),
              ("Share of F - 1 at 960 MHz", SHARES))
    for group, entries in groups:
        print(f"  {group}")
        for name, unit, label in entries:
            print(f"    {label:<10} {name:<12} {figures[name]:>9.4f} {unit}".rstrip())
    label, value = least_margin(figures)
    print(f"  least margin {value:.4f} V ({label})")


def main():
    parser = argparse.ArgumentParser(description="Crossing, ss_hot mismatch and probe runs outside CI")
    parser.add_argument("target", choices=["crossings", "mismatch-hot", "probe"])
    parser.add_argument("--view", choices=[*VIEWS, "both"], default="both")
    parser.add_argument("--corner", default="tt", help="corner of the probe run")
    args = parser.parse_args()
    os.chdir(ROOT)
    try:
        if args.target == "probe":
            probe(args.corner)
        else:
            (crossings if args.target == "crossings" else mismatch_hot)(args.view)
    except (RunError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings.py: {error}")


if __name__ == "__main__":
    main()
