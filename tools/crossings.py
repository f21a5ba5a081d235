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
ROWS      = ("gain", "s11", "nf", "stability")
DOCS      = ("doc/crossings.rst", "doc/mismatch_hot.rst")
VIEWS     = {"schematic": "Schematic", "extracted": "Extracted layout"}

# The probe bench finds devices by their schematic names, which the extracted
# core does not keep, so it runs in the schematic view alone.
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
# probe bench once at each corner and again on each mismatch sample.
PROBE_ROWS = {
    "i3":          "Follower current I3, no limit, schematic only",
    "i3_mismatch": "Follower current I3, mismatch samples, no limit, schematic only",
}

FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?$")
SEED    = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)
SUMMARY = re.compile(r"^Not a sign-off\. Schematic of ([\w, ]+); runs in \S+$")


class RunError(Exception):
    pass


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


def judged(spec):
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


def row_status(verdict, row, spec):
    if row not in verdict:
        raise RunError(f"{spec}: row {row} has no status")
    status = verdict[row][1]
    if not status.startswith(("met on ", "missed on ")):
        raise RunError(f"{spec}: row {row} is {status}")
    return status.startswith("met")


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
    """Blocks that signoff's output says ran from their schematic, checked against the view."""
    # values.csv and table.md call every row here schematic, because lna_bias and
    # lna_ctrl have no layout, so the view is taken from signoff's closing line.
    if not log.is_file():
        raise RunError(f"{log}: no signoff output")
    found = [SUMMARY.match(line.strip()) for line in log.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise RunError(f"{log}: {len(found)} lines name the blocks simulated, not one")
    schematic = [name.strip() for name in found[0].group(1).split(",")]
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


def read_corner(folder, corner, abouts, view):
    """One table row from the runs of one view at one corner."""
    folder = Path(folder)
    spec = folder / "spec"
    schematic = check_view(summary_log(folder), view)
    values = judged(spec)
    verdict = verdicts(spec, abouts)

    gain = only(values, "gain", corner, 2, spec)
    result = {
        "gain_least":    min(gain),
        "gain_greatest": max(gain),
        "s11":           only(values, "s11", corner, 1, spec)[0],
        "nf":            only(values, "nf", corner, 1, spec)[0],
        "k":             only(values, "stability", corner, 1, spec)[0],
    }
    for bench, names in EXTRAS.items():
        result.update(printed(spec / bench / corner / "run.log", names))
    if view == "schematic":
        result["probe"] = printed(spec / "probe" / corner / "run.log", PROBE_NAMES)

    result["missed"] = [row for row in ROWS if not row_status(verdict, row, spec)]
    result["limits"] = {row: verdict[row][0] for row in ROWS}
    result["schematic_cells"] = schematic
    return result


def read_samples(folder, corner, abouts, view, count):
    """Each mismatch sample of the noise bench at one corner, and the run without."""
    folder = Path(folder)
    spec = folder / "spec"
    schematic = check_view(summary_log(folder), view)
    values = judged(spec)
    verdict = verdicts(spec, abouts)

    samples = []
    for where, nf, _ in values.get("nf_mismatch", []):
        number_text = where.removeprefix(f"{corner} sample ")
        if not number_text.isdigit():
            raise RunError(f"{spec}/values.csv: unparsed place {where}")
        run = spec / "noise" / f"{corner}_sample_{number_text}"
        sample = {"sample": int(number_text), "seed": deck_seed(run), "nf": nf}
        sample.update(printed(run / "run.log", SAMPLE_EXTRAS))

        # the probe run of a sample must draw the same mismatch as its noise run
        if view == "schematic":
            probe = spec / "probe" / f"{corner}_sample_{number_text}"
            if deck_seed(probe) != sample["seed"]:
                raise RunError(f"{probe}/run.sp: seed {deck_seed(probe)}, not {sample['seed']} as in {run}")
            sample["probe"] = printed(probe / "run.log", PROBE_NAMES)
        samples.append(sample)
    if len(samples) != count:
        raise RunError(f"{spec}: {len(samples)} mismatch samples, not {count}")

    nominal = {"nf": only(values, "nf", corner, 1, spec)[0]}
    nominal.update(printed(spec / "noise" / corner / "run.log", SAMPLE_EXTRAS))
    if view == "schematic":
        nominal["probe"] = printed(spec / "probe" / corner / "run.log", PROBE_NAMES)
    met = row_status(verdict, "nf_mismatch", spec)
    ordered = sorted(samples, key=lambda sample: sample["sample"])
    return ordered, nominal, (verdict["nf_mismatch"][0], met), schematic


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
    lines = ["[[spec]]", f'name    = "{name}"', 'figure  = "probe.i3_ma"', 'unit    = "mA"']
    if samples:
        lines += [f"samples = {samples}"]
    return lines + ["stretch = true", f'about   = "{PROBE_ROWS[name]}"', ""]


def mismatch_count():
    return next(spec["samples"] for spec in tomllib.loads(Path(LIMITS).read_text())["spec"]
                if spec["name"] == "nf_mismatch")


def crossing_config():
    """The main configuration with the crossings, the probe bench and its rows added."""
    # Rows such as power are set at tt alone, so the CI corners must stay defined.
    OUT.mkdir(parents=True, exist_ok=True)
    lines = ["# Generated by tools/crossings.py", "", f'include = "{CONFIG}"', ""]
    for crossing in CROSSINGS:
        lines += corner_lines(*crossing)
    lines += ["[[bench]]", 'name = "probe"', f'deck = "{PROBE_DECK}"', ""]
    lines += row_lines("i3", None) + row_lines("i3_mismatch", mismatch_count())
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


def run(command, log=None):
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
    if process.returncode != 0:
        raise RunError(f"{' '.join(command)} exited with {process.returncode}")


def sim_command(config, benches, corner, view, out, samples=None, cores=2):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", str(cores), "--out", str(out)]
    command += ["--samples", str(samples)] if samples is not None else []
    return command + (["--schematic"] if view == "schematic" else [])


def ci_corners():
    return tomllib.loads(Path(LIMITS).read_text())["corner"]


def corner_names():
    return [corner["name"] for corner in ci_corners()] + [crossing[0] for crossing in CROSSINGS]


def abouts():
    specs = tomllib.loads(Path(LIMITS).read_text())["spec"]
    result = {spec["about"]: spec["name"] for spec in specs}
    result.update({about: name for name, about in PROBE_ROWS.items()})
    return result


def provenance():
    def git(*args):
        return subprocess.run(["git", *args], capture_output=True, text=True, check=True).stdout
    commit = git("rev-parse", "--short=12", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] not in DOCS]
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


def source_sentence(view, schematic):
    """Which netlist each block was simulated from, as signoff's closing line names them."""
    if view == "schematic":
        return f"Every block ({', '.join(schematic)}) is simulated from its schematic (--schematic)."
    extracted = " and ".join(f"{name} is simulated from its extraction ({path})"
                             for name, path in drawn_cells().items())
    return (f"{extracted}, and {' and '.join(schematic)} from their schematics. The extraction is made by "
            "make all with Magic, capacitance only, and its fingers are joined again by "
            "tools/merge_fingers.py. signoff's spec/values.csv and spec/table.md call these rows "
            "schematic too, because lna_bias and lna_ctrl have no layout, so the view is checked against "
            "the blocks that signoff's output names as simulated from their schematic.")


def judged_rows(results):
    rows = []
    for name, result in results:
        rows.append([name, f"{result['gain_least']:.2f}", f"{result['gain_greatest']:.2f}",
                     f"{result['s11']:.2f}", f"{result['nf']:.2f}", f"{result['k']:.2f}",
                     f"{result['cx_pf']:.3f}", f"{result['rfout_dc']:.3f}", f"{result['idd_ma']:.2f}",
                     ", ".join(result["missed"]) or "none"])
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


def worst_sentence(results):
    def worst(text, key, chooser, digits=2):
        name, result = chooser(results, key=lambda item: item[1][key])
        return text.format(f"{result[key]:.{digits}f}", name)

    parts = [worst("the least gain is {} dB ({})", "gain_least", min),
             worst("the greatest gain {} dB ({})", "gain_greatest", max),
             worst("the worst S11 {} dB ({})", "s11", max),
             worst("the worst NF {} dB ({})", "nf", max),
             worst("the least K {} ({})", "k", min),
             worst("the greatest Cx {} pF ({})", "cx_pf", max, 3),
             worst("the least rfout DC level {} V ({})", "rfout_dc", min, 3),
             worst("the greatest supply current {} mA ({})", "idd_ma", max)]
    return f"Over all {len(results)} corners {', '.join(parts[:-1])} and {parts[-1]}."


def margin_sentence(results):
    least = min(((name, *least_margin(result["probe"])) for name, result in results), key=lambda item: item[2])
    triode = [f"{label} at {name} ({result['probe'][key]:.3f} V)"
              for key, _, label in CORE_MARGINS + BIAS_MARGINS
              for name, result in results if result["probe"][key] < 0]
    text = f"The least saturation margin is {least[2]:.3f} V, of {least[1]} at {least[0]}."
    if triode:
        return text + f" A negative margin, a device in triode, is found for {', '.join(triode)}."
    return text + " No device has a negative margin at any corner."


def write_crossings(views, label, results, limits, commands, seconds, state, made_on):
    corners = [[corner["name"], "CI", corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                corner.get("res", "typical")] for corner in ci_corners()]
    corners += [[name, "crossing", process, f"{vdd:.2f}", str(temp), passives or "typical"]
                for name, process, vdd, temp, passives in CROSSINGS]
    figures = (("gain", "ac.gain_db"), ("s11", "ac.s11_db"), ("nf", "noise.nf_db"), ("stability", "sp.k_min"))

    lines = title("kerf-lna corner crossings", "crossings", label)
    lines += heading("1. Corners")
    lines += paragraph(
        "kerf-lna is judged in CI at the corners of set CI below, which pair slow devices with wcs passives "
        "and fast devices with bcs passives at the extremes of supply and temperature. The specification's "
        "ranges allow further crossings, which CI does not run. The ac, noise and sp benches, the shortest, "
        "are run once at each crossing, and at each CI corner for comparison, with the probe bench beside "
        "them on the schematic. Both sets are listed below, where the passives are the res, cap and hbt "
        "spread.")
    lines += table(["Corner", "Set", "Process", "VDD (V)", "Temp (C)", "Passives"], corners)
    lines += paragraph("The rows judged at each corner and their limits are given below.")
    lines += table(["Row", "Figure", "Limit"], [[row, figure, limits[row]] for row, figure in figures])

    lines += heading("2. Runs")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make crossings VIEW={label}) on {made_on}. "
        f"The runs took {seconds:.0f} s of wall time on two cores. Every corner is run with the commands "
        f"below, from a configuration made in build/ that includes {CONFIG} and adds the crossings to its "
        "corners. The CI corners stay in it, because rows such as power are set at tt alone.")
    lines += literal(commands)
    lines += paragraph(
        "Gain, S11, NF and K are the values that signoff judged (spec/values.csv), and whether a row is met "
        "is signoff's status (spec/table.md). Cx, the rfout DC level and the supply current are read from "
        "the run logs of the ac and sp benches.")
    lines += paragraph(
        f"gm1, the follower current I3 and the saturation margins come from the probe bench ({PROBE_DECK}), "
        "which reads them by device name. The extracted core does not keep the schematic's device names, so "
        "the probe bench runs in the schematic view only. It is not part of sign-off, and the generated "
        "configuration adds it with rows that have no limit. A saturation margin is the drain-source "
        "voltage less the kit's saturation voltage (vdss) at the operating point.")

    for index, view in enumerate(VIEWS, start=3):
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        lines += paragraph(source_sentence(view, results[view][0][1]["schematic_cells"]))
        lines += paragraph(
            "The judged figures and the levels read beside them at each corner are given below. Gain is the "
            "least and greatest from 300 to 960 MHz, S11 and NF are the worst in that band, K is the least "
            "from 10 MHz to 10 GHz, and Cx is taken at 960 MHz.")
        lines += table(["Corner", "Gain min (dB)", "Gain max (dB)", "S11 (dB)", "NF (dB)", "K min",
                        "Cx (pF)", "rfout DC (V)", "IDD (mA)", "Rows missed"], judged_rows(results[view]))
        lines += paragraph(worst_sentence(results[view]))
        if view != "schematic":
            lines += paragraph("gm1, I3 and the saturation margins are not given for this view, because the "
                               "probe bench reads them by device name. They are given for the schematic "
                               "in section 3.")
            continue
        core, bias = device_rows(results[view])
        lines += paragraph("gm1, I3 and the saturation margins of the core devices, from the probe bench, "
                           "are given below.")
        lines += table(["Corner", "gm1 (mS)", "I3 (mA)"] + [f"{name} (V)" for _, _, name in CORE_MARGINS], core)
        lines += paragraph("The saturation margins of the bias devices that feed the core are given below.")
        lines += table(["Corner"] + [f"{name} (V)" for _, _, name in BIAS_MARGINS], bias)
        lines += paragraph(margin_sentence(results[view]))

    Path(DOCS[0]).write_text("\n".join(lines).rstrip() + "\n")


def write_mismatch(views, label, results, commands, seconds, state, made_on):
    figures = (("NF worst (dB)", "nf"), ("NF 300 MHz (dB)", "nf_300_db"), ("NF 960 MHz (dB)", "nf_960_db"))
    probed = (("I3 (mA)", lambda run: run["probe"]["i3_ma"]),
              ("Least margin (V)", lambda run: least_margin(run["probe"])[1]))

    lines = title("kerf-lna mismatch at ss_hot", "mismatch-hot", label)
    lines += heading("1. Runs")
    lines += paragraph(
        "CI samples mismatch ten times at tt on the noise figure, with fixed seeds, because I3 and the "
        "cancellation ratio depend on matching. The same ten samples are run once outside CI at ss_hot "
        "(ss, 1.08 V, 85 C, wcs passives), where the noise figure has the least margin.")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make mismatch-hot VIEW={label}) on "
        f"{made_on}. The runs took {seconds:.0f} s of wall time on two cores, with the commands below, "
        "which run the samples of the nf_mismatch row at ss_hot in place of tt. The configuration is the "
        f"one that make crossings generates in build/, which includes {CONFIG}.")
    lines += literal(commands)
    lines += paragraph(
        "The worst NF in band of each sample is the value that signoff judged (spec/values.csv). NF at 300 "
        "and 960 MHz are read from each sample's run log, and the seed from its deck.")
    lines += paragraph(
        f"I3 and the saturation margins are read by device name in the probe bench ({PROBE_DECK}), so I3 "
        "for each sample can only come from the schematic view. The generated configuration gives the probe "
        "bench a row without a limit with as many samples as nf_mismatch, so each sample of the probe bench "
        "runs with the seed of the noise sample of the same number, which tools/crossings.py checks. The "
        "least margin is that of the device nearest to triode among M1, M4, M2A, M2B, M3, M5 and the bias "
        "devices MON, MN2, MOC, MO2 and MO3.")
    if len(views) > 1:
        lines += paragraph(
            "A seed does not give the same draw in the two views, because the extracted netlist holds the "
            "devices in another order, so the samples of the two views compare by their spread alone.")

    for index, view in enumerate(VIEWS, start=2):
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        samples, nominal, (limit, met), schematic = results[view]
        lines += paragraph(source_sentence(view, schematic))
        columns = list(figures) + (list(probed) if view == "schematic" else [])

        def cells(run):
            values = [f"{run[key]:.3f}" for _, key in figures]
            if view == "schematic":
                values += [f"{read(run):.3f}" for _, read in probed] + [least_margin(run["probe"])[0]]
            return values

        header = ["Sample", "Seed"] + [name for name, _ in columns] + (["Device"] if view == "schematic" else [])
        rows = [[str(sample["sample"]), str(sample["seed"])] + cells(sample) for sample in samples]
        rows.append(["nominal", ""] + cells(nominal))
        what = ("The noise figure, follower current and least saturation margin of each sample are"
                if view == "schematic" else "The noise figure of each sample is")
        lines += paragraph(f"{what} given below. The last line is the ss_hot run without mismatch.")
        lines += table(header, rows)

        spread = []
        for name, key in columns:
            values = [key(sample) if callable(key) else sample[key] for sample in samples]
            summary = (min(values), max(values), statistics.mean(values), statistics.stdev(values))
            spread.append([name] + [f"{value:.3f}" for value in summary])
        lines += paragraph("The spread over the samples is given below. Sigma is the sample standard "
                           "deviation.")
        lines += table(["Figure", "Min", "Max", "Mean", "Sigma"], spread)

        worst = max(samples, key=lambda sample: sample["nf"])
        lines += paragraph(
            f"The worst sample, {worst['sample']}, gives {worst['nf']:.3f} dB against the nf_mismatch "
            f"limit ({limit}), which is {'met' if met else 'missed'} at ss_hot.")
        if view == "schematic":
            triode = [sample for sample in samples if least_margin(sample["probe"])[1] < 0]
            if triode:
                lines += paragraph(
                    f"{len(triode)} of the {len(samples)} samples leave a device in triode, samples "
                    + ", ".join(f"{sample['sample']} ({least_margin(sample['probe'])[0]})" for sample in triode)
                    + ".")
            else:
                lines += paragraph("No sample leaves a device in triode.")
        else:
            lines += paragraph("I3 and the saturation margins are not given for this view, because the probe "
                               "bench reads them by device name. They are given for the schematic in "
                               "section 2.")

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

    results, commands, limits = {}, [], None
    for view in views:
        results[view] = []
        commands.append(sim_command(config, BENCHES[view], "CORNER", view, OUT / view / "CORNER", samples=0))
        for name in corner_names():
            out = OUT / view / name
            run(sim_command(config, BENCHES[view], name, view, out, samples=0), summary_log(out))
            result = read_corner(out, name, rows, view)
            if limits not in (None, result["limits"]):
                raise RunError(f"{name}: limits differ from the other corners")
            limits = result["limits"]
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
        out = Path("build/mismatch_hot") / view
        benches = ["noise", "probe"] if view == "schematic" else ["noise"]
        commands.append(sim_command(config, benches, "ss_hot", view, out))
        run(commands[-1], summary_log(out))
        results[view] = read_samples(out, "ss_hot", rows, view, mismatch_count())
    write_mismatch(views, label, results, commands, time.monotonic() - start, state, made_on)


def probe(corner):
    config = crossing_config()
    if corner not in corner_names():
        raise RunError(f"corner {corner} is not in {config}, which has {', '.join(corner_names())}")
    out = Path("build/probe") / corner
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
