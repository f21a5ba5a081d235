#!/usr/bin/env python3
# ============================================================================
# crossings.py  --  crossing and hot mismatch runs, written as rst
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

ROOT     = Path(__file__).resolve().parents[1]
CONFIG   = "signoff/kerf_lna.toml"
LIMITS   = "signoff/kerf_lna.limits.toml"
OUT      = Path("build/crossings")
BENCHES  = ("ac", "noise", "sp")
ROWS     = ("gain", "s11", "nf", "stability")
DOCS     = ("doc/crossings.rst", "doc/mismatch_hot.rst")
VIEWS    = {"schematic": "Schematic", "extracted": "Extracted layout"}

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
    "ac":    ("cx_pf",),
    "sp":    ("gm1_ms", "rfout_dc", "idd_ma"),
    "noise": ("i3_ma",),
}
SAMPLE_EXTRAS = ("nf_300_db", "nf_960_db", "i3_ma")

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(\s+at=\s*\S+)?$")
SEED   = re.compile(r"^\.option\s+seed=(\d+)\b", re.MULTILINE)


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


def read_corner(folder, corner, abouts):
    """One table row from the ac, noise and sp runs at one corner."""
    spec = Path(folder) / "spec"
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

    result["missed"] = [row for row in ROWS if not row_status(verdict, row, spec)]
    result["limits"] = {row: verdict[row][0] for row in ROWS}
    netlists = {netlist for row in ROWS for _, _, netlist in values[row]}
    if len(netlists) != 1:
        raise RunError(f"{spec}: rows ran on several netlists {sorted(netlists)}")
    result["netlist"] = netlists.pop()
    return result


def read_samples(folder, corner, abouts):
    """Each mismatch sample of the noise bench at one corner, and the run without."""
    spec = Path(folder) / "spec"
    values = judged(spec)
    verdict = verdicts(spec, abouts)

    samples = []
    for where, nf, netlist in values.get("nf_mismatch", []):
        number_text = where.removeprefix(f"{corner} sample ")
        if not number_text.isdigit():
            raise RunError(f"{spec}/values.csv: unparsed place {where}")
        run = spec / "noise" / f"{corner}_sample_{number_text}"
        deck = (run / "run.sp").read_text()
        seed = SEED.search(deck)
        if not seed or "_mismatch" not in deck:
            raise RunError(f"{run}/run.sp: no seed or no mismatch models")
        sample = {"sample": int(number_text), "seed": int(seed.group(1)), "nf": nf, "netlist": netlist}
        sample.update(printed(run / "run.log", SAMPLE_EXTRAS))
        samples.append(sample)
    if len(samples) != 10:
        raise RunError(f"{spec}: {len(samples)} mismatch samples, not 10")

    nominal = {"nf": only(values, "nf", corner, 1, spec)[0]}
    nominal.update(printed(spec / "noise" / corner / "run.log", SAMPLE_EXTRAS))
    met = row_status(verdict, "nf_mismatch", spec)
    return sorted(samples, key=lambda sample: sample["sample"]), nominal, (verdict["nf_mismatch"][0], met)


# ----------------------------------------------------------------------------
# Configurations and runs
# ----------------------------------------------------------------------------

def corner_lines(name, process, vdd, temp, passives):
    lines = ["[[corner]]", f'name    = "{name}"', f'process = "{process}"',
             f"vdd     = {vdd:.2f}", f"temp    = {temp}"]
    if passives:
        lines += [f'{key:<7} = "{passives}"' for key in ("res", "cap", "hbt")]
    return lines + [""]


def crossing_config():
    """The main configuration with the crossings added to its corners."""
    # Rows such as power are set at tt alone, so the CI corners must stay defined.
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / "kerf_lna_crossings.toml"
    lines = ["# Generated by tools/crossings.py", "", f'include = "{CONFIG}"', ""]
    for crossing in CROSSINGS:
        lines += corner_lines(*crossing)
    path.write_text("\n".join(lines))
    run(["signoff", "validate", str(path)])
    return str(path)


def layout_state():
    """None when every listed layout exists, else the reason the extracted view can't run."""
    cells = tomllib.loads(Path(CONFIG).read_text()).get("cell", [])
    drawn = [cell for cell in cells if cell.get("layout")]
    if not drawn:
        return f"{CONFIG} gives no cell a layout yet"
    for cell in drawn:
        if not glob.glob(os.path.expandvars(cell["layout"])):
            return f"the layout of {cell['name']} ({cell['layout']}) is not built"
    return None


def run(command):
    print("+", " ".join(command), flush=True)
    result = subprocess.run(command)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} exited with {result.returncode}")


def sim_command(config, benches, corner, view, out, samples=None):
    command = ["signoff", "sim", config, *benches, "--corner", corner, "-j", "2", "--out", str(out)]
    command += ["--samples", str(samples)] if samples is not None else []
    return command + (["--schematic"] if view == "schematic" else [])


def ci_corners():
    return tomllib.loads(Path(LIMITS).read_text())["corner"]


def check_netlist(netlist, view, where):
    if (netlist == "schematic") != (view == "schematic"):
        raise RunError(f"{where}: signoff ran the {netlist} netlist for the {view} view")


def abouts():
    specs = tomllib.loads(Path(LIMITS).read_text())["spec"]
    return {spec["about"]: spec["name"] for spec in specs}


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


def crossing_rows(results):
    judged_rows, operating_rows = [], []
    for name, result in results:
        judged_rows.append([name, f"{result['gain_least']:.2f}", f"{result['gain_greatest']:.2f}",
                            f"{result['s11']:.2f}", f"{result['nf']:.2f}", f"{result['k']:.2f}",
                            ", ".join(result["missed"]) or "none"])
        operating_rows.append([name, f"{result['cx_pf']:.3f}", f"{result['gm1_ms']:.1f}",
                               f"{result['rfout_dc']:.3f}", f"{result['idd_ma']:.2f}",
                               f"{result['i3_ma']:.2f}"])
    return judged_rows, operating_rows


def worst_sentence(results):
    def worst(text, key, chooser):
        name, result = chooser(results, key=lambda item: item[1][key])
        return text.format(f"{result[key]:.2f}", name)

    parts = [worst("the least gain is {} dB ({})", "gain_least", min),
             worst("the greatest gain {} dB ({})", "gain_greatest", max),
             worst("the worst S11 {} dB ({})", "s11", max),
             worst("the worst NF {} dB ({})", "nf", max),
             worst("the least K {} ({})", "k", min)]
    return f"Over all {len(results)} corners {', '.join(parts[:-1])} and {parts[-1]}."


def write_crossings(views, results, limits, commands, seconds, state, made_on):
    label = "+".join(views)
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
        "are run once at each crossing, and at each CI corner for comparison. Both sets are listed below, "
        "where the passives are the res, cap and hbt spread.")
    lines += table(["Corner", "Set", "Process", "VDD (V)", "Temp (C)", "Passives"], corners)
    lines += paragraph("The rows judged at each corner and their limits are given below.")
    lines += table(["Row", "Figure", "Limit"], [[row, figure, limits[row]] for row, figure in figures])

    lines += heading("2. Runs")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make crossings VIEW={label}) on {made_on}. "
        f"The runs took {seconds:.0f} s of wall time on two cores. Every corner is run with the command "
        f"below, from a configuration made in build/ that includes {CONFIG} and adds the crossings to its "
        "corners. The CI corners stay in it, because rows such as power are set at tt alone.")
    lines += literal(commands)
    lines += paragraph(
        "Gain, S11, NF and K are the values that signoff judged (spec/values.csv), and whether a row is met "
        "is signoff's status (spec/table.md). Cx, gm1, the rfout DC level, the supply current and the "
        "follower current I3 are read from the run logs as the benches print them.")

    for index, view in enumerate(VIEWS, start=3):
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        judged_rows, operating_rows = crossing_rows(results[view])
        lines += paragraph(
            f"The judged figures at each corner, from the {results[view][0][1]['netlist']} netlist, are "
            "given below. Gain is the least and greatest from 300 to 960 MHz, S11 and NF are the worst in "
            "that band, and K is the least from 10 MHz to 10 GHz.")
        lines += table(["Corner", "Gain min (dB)", "Gain max (dB)", "S11 (dB)", "NF (dB)", "K min",
                        "Rows missed"], judged_rows)
        lines += paragraph(worst_sentence(results[view]))
        lines += paragraph("The input capacitance at 960 MHz and the operating point from the same runs "
                           "are given below.")
        lines += table(["Corner", "Cx (pF)", "gm1 (mS)", "rfout DC (V)", "IDD (mA)", "I3 (mA)"],
                       operating_rows)

    Path(DOCS[0]).write_text("\n".join(lines).rstrip() + "\n")


def write_mismatch(views, results, commands, seconds, state, made_on):
    label = "+".join(views)
    figures = (("NF worst (dB)", "nf"), ("NF 300 MHz (dB)", "nf_300_db"), ("NF 960 MHz (dB)", "nf_960_db"),
               ("I3 (mA)", "i3_ma"))

    lines = title("kerf-lna mismatch at ss_hot", "mismatch-hot", label)
    lines += heading("1. Runs")
    lines += paragraph(
        "CI samples mismatch ten times at tt on the noise figure, with fixed seeds, because I3 and the "
        "cancellation ratio depend on matching. The same ten samples are run once outside CI at ss_hot "
        "(ss, 1.08 V, 85 C, wcs passives), where the noise figure has the least margin.")
    lines += paragraph(
        f"This document is generated by tools/crossings.py (make mismatch-hot VIEW={label}) on "
        f"{made_on}. The runs took {seconds:.0f} s of wall time on two cores, with the command below, "
        "which runs the samples of the nf_mismatch row at ss_hot in place of tt.")
    lines += literal(commands)
    lines += paragraph(
        "The worst NF in band of each sample is the value that signoff judged (spec/values.csv). NF at 300 "
        "and 960 MHz and I3 are read from each sample's run log, and the seed from its deck.")

    for index, view in enumerate(VIEWS, start=2):
        lines += heading(f"{index}. {VIEWS[view]}")
        if view not in views:
            lines += not_run(view, label, state)
            continue
        samples, nominal, (limit, met) = results[view]
        rows = [[str(sample["sample"]), str(sample["seed"])] + [f"{sample[key]:.3f}" for _, key in figures]
                for sample in samples]
        rows.append(["nominal", ""] + [f"{nominal[key]:.3f}" for _, key in figures])
        lines += paragraph(
            f"The noise figure and follower current of each sample, from the {samples[0]['netlist']} "
            "netlist, are given below. The last line is the ss_hot run without mismatch.")
        lines += table(["Sample", "Seed"] + [name for name, _ in figures], rows)

        spread = []
        for name, key in figures:
            values = [sample[key] for sample in samples]
            summary = (min(values), max(values), statistics.mean(values), statistics.stdev(values))
            spread.append([name] + [f"{value:.3f}" for value in summary])
        lines += paragraph("The spread over the ten samples is given below. Sigma is the sample standard "
                           "deviation.")
        lines += table(["Figure", "Min", "Max", "Mean", "Sigma"], spread)

        worst = max(samples, key=lambda sample: sample["nf"])
        lines += paragraph(
            f"The worst sample, {worst['sample']}, gives {worst['nf']:.3f} dB against the nf_mismatch "
            f"limit ({limit}), which is {'met' if met else 'missed'} at ss_hot.")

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
    made_on, start = provenance(), time.monotonic()
    config = crossing_config()
    rows = abouts()
    names = [corner["name"] for corner in ci_corners()] + [crossing[0] for crossing in CROSSINGS]

    results, commands, limits = {}, [], None
    for view in views:
        results[view] = []
        commands.append(sim_command(config, BENCHES, "CORNER", view, OUT / view / "CORNER", samples=0))
        for name in names:
            run(sim_command(config, BENCHES, name, view, OUT / view / name, samples=0))
            result = read_corner(OUT / view / name, name, rows)
            check_netlist(result["netlist"], view, name)
            if limits not in (None, result["limits"]):
                raise RunError(f"{name}: limits differ from the other corners")
            limits = result["limits"]
            results[view].append((name, result))
    write_crossings(views, results, limits, commands, time.monotonic() - start, state, made_on)


def mismatch_hot(choice):
    views, state = chosen_views(choice)
    made_on, start = provenance(), time.monotonic()
    rows = abouts()

    results, commands = {}, []
    for view in views:
        out = Path("build/mismatch_hot") / view
        commands.append(sim_command(CONFIG, ["noise"], "ss_hot", view, out))
        run(commands[-1])
        results[view] = read_samples(out, "ss_hot", rows)
        for sample in results[view][0]:
            check_netlist(sample["netlist"], view, f"sample {sample['sample']}")
    write_mismatch(views, results, commands, time.monotonic() - start, state, made_on)


def main():
    parser = argparse.ArgumentParser(description="Crossing and ss_hot mismatch runs outside CI")
    parser.add_argument("target", choices=["crossings", "mismatch-hot"])
    parser.add_argument("--view", choices=[*VIEWS, "both"], default="both")
    args = parser.parse_args()
    os.chdir(ROOT)
    try:
        (crossings if args.target == "crossings" else mismatch_hot)(args.view)
    except (RunError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings.py: {error}")


if __name__ == "__main__":
    main()
