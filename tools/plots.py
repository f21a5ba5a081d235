#!/usr/bin/env python3
# ============================================================================
# plots.py  --  writes doc/plots/kerf_lna_*.png from corner runs
# ============================================================================

import os
import re
import signal
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.ticker import NullFormatter, ScalarFormatter  # noqa: E402

from meas import mode_settle, noise_figure, twoport, wake_settle  # noqa: E402
from meas.wrdata import MeasureError, read_table, real_column  # noqa: E402
from tools import macro_corners  # noqa: E402

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

CONFIG      = "signoff/kerf_lna.toml"
LIMITS      = "signoff/kerf_lna.limits.toml"
# The sweeps run on the whole macro with wire resistance, at the five
# corners of the limits, from a configuration written under build/.
MACRO       = "signoff/kerf_lna_macro.toml"
SWEEP       = "build/plots/kerf_lna_macro_rc.toml"
RUNS        = Path("build/signoff")
LOGS        = Path("build/plots")
OUT         = Path("doc/plots")
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SWEEPS      = ("ac", "noise", "sp", "listen_ac", "listen_noise")
TRANSIENTS  = ("wake", "mode")
BAND        = (300e6, 960e6)
WIDE        = (100e6, 2e9)
INPUT_PORT  = 1
PLOTS       = {name: OUT / f"kerf_lna_{name}.png"
               for name in ("nf", "gain", "s11", "stability", "wake",
                            "listen_nf", "listen_match", "mode")}
SIZE        = (6.4, 3.6)
DPI         = 100
MAX_BYTES   = 100_000
CAPTION     = 125
MHZ_TICKS   = (10, 20, 50, 100, 200, 300, 500, 1000, 2000, 5000, 10000)

# a script's figure must repeat the bench's own within these
NF_AGREE_DB = 2e-3
K_AGREE     = 1e-4

COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGURE  = re.compile(r"^(\w+)\s*=\s*(\S+)")
SUMMARY = re.compile(r"^Not a sign-off\. (?:Schematic of ([\w, ]+)|(?:Extracted|Configured) netlists); runs in \S+$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Provenance
# ----------------------------------------------------------------------------

def git(*arguments):
    return subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True,
                          text=True, check=True).stdout


def made_on():
    commit = git("rev-parse", "--short=12", "HEAD").strip()
    written = {str(path) for path in PLOTS.values()}
    changed = [line[3:] for line in
               git("status", "--porcelain", "--untracked-files=no").splitlines()
               if line[3:] not in written]
    if changed:
        return f"commit {commit} with uncommitted changes to {', '.join(changed)}"
    return f"commit {commit}"


def drawn_cells(config=CONFIG):
    cells = tomllib.loads((ROOT / config).read_text()).get("cell", [])
    return [cell["name"] for cell in cells if cell.get("layout")]


# the specification's rows and the project's own listen-mode rows
def limits():
    specs = []
    for path in (LIMITS, CONFIG):
        specs += tomllib.loads((ROOT / path).read_text()).get("spec", [])
    return {spec["name"]: spec for spec in specs}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def config_of(bench):
    return SWEEP if bench in SWEEPS else CONFIG


def command(bench, corners):
    # the sweeps on the wire-resistance view take a minute a corner, so
    # their corners run side by side
    jobs = "4" if bench in SWEEPS else "1"
    return ["signoff", "sim", config_of(bench), bench, "--corner", ",".join(corners),
            "-j", jobs, "--samples", "0"]


def sweep_config():
    corners = macro_corners.corners_of_limits()
    text = macro_corners.config_text((ROOT / MACRO).read_text(), corners, "rc")
    (ROOT / SWEEP).parent.mkdir(parents=True, exist_ok=True)
    (ROOT / SWEEP).write_text(text.replace("tools/macro_corners.py", "tools/plots.py", 1))


# The wake and mode runs take minutes, so they go alongside the sweeps, one
# core each.
def simulate(corners, transient_corner):
    environment = dict(os.environ)
    environment["PATH"] = f"{ROOT / 'build/venv/bin'}:{environment['PATH']}"
    (ROOT / LOGS).mkdir(parents=True, exist_ok=True)

    jobs = ([(bench, [transient_corner]) for bench in TRANSIENTS]
            + [(bench, corners) for bench in SWEEPS])
    logs = {bench: ROOT / LOGS / f"{bench}.log" for bench, _ in jobs}
    started = {}
    try:
        for bench in TRANSIENTS:
            print("+", " ".join(command(bench, [transient_corner])), flush=True)
            with open(logs[bench], "w") as log:
                started[bench] = subprocess.Popen(
                    command(bench, [transient_corner]), cwd=ROOT,
                    env=environment, stdout=log, stderr=subprocess.STDOUT,
                    start_new_session=True)
        for bench, chosen in jobs[len(TRANSIENTS):]:
            print("+", " ".join(command(bench, chosen)), flush=True)
            result = subprocess.run(command(bench, chosen), cwd=ROOT,
                                    env=environment, capture_output=True,
                                    text=True)
            logs[bench].write_text(result.stdout + result.stderr)
            sys.stdout.write(result.stdout + result.stderr)
            if result.returncode != 0:
                raise PlotError(f"signoff sim {bench} exited with "
                                f"{result.returncode}")
        codes = {bench: process.wait() for bench, process in started.items()}
    except BaseException:
        # each transient run's own group, ngspice included
        for process in started.values():
            if process.poll() is None:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
        raise

    for bench, code in codes.items():
        sys.stdout.write(logs[bench].read_text())
        if code != 0:
            raise PlotError(f"signoff sim {bench} exited with {code}")
    return {bench: view(logs[bench], bench) for bench, _ in jobs}


# signoff's closing line names the blocks that ran from their schematic, or
# says that every block ran from its extraction
def view(log, bench):
    found = [SUMMARY.match(line.strip())
             for line in log.read_text().splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PlotError(f"{log}: {len(found)} lines name the blocks "
                        f"simulated, not one")
    schematic = [name.strip() for name in (found[0].group(1) or "").split(",") if name.strip()]
    if bench in SWEEPS:
        if schematic or drawn_cells(SWEEP) != ["kerf_lna"]:
            raise PlotError(f"{log}: the macro did not run from its extraction")
        return "extracted layout (whole macro with wire resistance, every finger a device)"
    drawn = drawn_cells()
    if not drawn or any(name in schematic for name in drawn):
        raise PlotError(f"{log}: a drawn block ran from its schematic "
                        f"(make extracted)")
    if not schematic:
        return f"extracted layout ({words(drawn)} from layout, fingers joined)"
    return (f"extracted layout ({words(drawn)} from layout, "
            f"{words(schematic)} from schematic)")


def words(names):
    return names[0] if len(names) == 1 else \
        f"{', '.join(names[:-1])} and {names[-1]}"


def run_folder(bench, corner):
    name = Path(config_of(bench)).stem
    folder = ROOT / RUNS / f"{name}.sim.{bench}" / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder} is missing")
    return folder


# a deck prints into run.log and a bench's post script into post.log
def printed(folder, name, log="run.log"):
    path = folder / log
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    values = [FIGURE.match(line.strip())
              for line in path.read_text().splitlines()]
    values = [float(match.group(2)) for match in values
              if match and match.group(1) == name]
    if not values:
        raise PlotError(f"{path} prints no {name}")
    return values[-1]


# ----------------------------------------------------------------------------
# Curves
# ----------------------------------------------------------------------------

def noise_curves(corners, bench="noise"):
    curves = {}
    for corner in corners:
        folder = run_folder(bench, corner)
        frequency, inoise = noise_figure.read_noise(folder / "noise_curves.dat")
        nf_db = noise_figure.noise_figure_db(inoise)
        worst = noise_figure.nf_worst(frequency, nf_db, *BAND)
        printed_db = printed(folder, "nf_db")
        if abs(worst - printed_db) > NF_AGREE_DB:
            raise PlotError(f"{bench} {corner}: the script gives {worst:.4f} dB "
                            f"and the bench {printed_db:.4f} dB")
        curves[corner] = (frequency, nf_db, worst)
    return curves


def gain_curves(corners, bench="ac"):
    curves = {}
    for corner in corners:
        folder = run_folder(bench, corner)
        path = folder / "ac_curves.dat"
        keys, data = read_table(path)
        frequency, gain_db, s11_db = (real_column(path, keys, data, name)
                                      for name in ("frequency", "av", "s11"))
        inside = (frequency >= BAND[0]) & (frequency <= BAND[1])
        curves[corner] = (frequency, gain_db, s11_db,
                          printed(folder, "s11_db"),
                          (gain_db[inside].min(), gain_db[inside].max()))
    return curves


def sp_curves(corners):
    curves = {}
    for corner in corners:
        folder = run_folder("sp", corner)
        network = twoport.TwoPort(
            *twoport.read_sparameters(folder / "sp_curves.dat"), INPUT_PORT)
        k_min = float(network.rollett_k().min())
        bench = printed(folder, "k_min")
        if abs(k_min - bench) > K_AGREE * bench:
            raise PlotError(f"sp {corner}: the script gives K {k_min:.6g} "
                            f"and the bench {bench:.6g}")
        curves[corner] = (network, k_min,
                          float(network.band(*BAND).s11_db().max()))
    return curves


def wake_record(corner):
    folder = run_folder("wake", corner)
    record = wake_settle.read_record(folder)
    release, vdd, frequency = wake_settle.read_settings(folder)
    reference = wake_settle.Reference(float("nan"), float("nan"), release,
                                      vdd, frequency)
    ready, reason = wake_settle.ready_time(record, reference)
    if ready is None:
        raise PlotError(f"wake {corner}: {reason}")
    figures = {name: printed(folder, name, "post.log")
               for name in ("gain_settle_us", "bias_settle_us", "ready_us")}
    return record, release, ready, figures


def mode_record(corner):
    folder = run_folder("mode", corner)
    traces = mode_settle.read_traces(folder)
    at, _ = mode_settle.read_settings(folder)
    figures = {name: printed(folder, name, "post.log")
               for name in ("settle_us", "full_rfout_v", "listen_rfout_v")}
    return traces, at, figures


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def new_plot(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", linewidth=0.3, color="0.85")
    axes.tick_params(labelsize=8)
    return figure, axes


def mark_band(axes):
    axes.axvspan(*(f / 1e6 for f in BAND), color="0.93", zorder=0,
                 label="300 to 960 MHz")


def mark_limits(axes, *rows):
    for row, style in rows:
        for key in ("min", "max"):
            if key in row:
                axes.axhline(row[key], color="tab:red", linewidth=0.8,
                             linestyle=style, zorder=1)


def frequency_axis(axes, low, high):
    axes.set_xscale("log")
    axes.set_xlim(low / 1e6, high / 1e6)
    axes.set_xticks([tick for tick in MHZ_TICKS
                     if low / 1e6 <= tick <= high / 1e6])
    axes.xaxis.set_major_formatter(ScalarFormatter())
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("Frequency (MHz)", fontsize=8)


def finish(figure, axes, path, caption, commit):
    legend = axes.legend(fontsize=7, loc="best", framealpha=0.9)
    for line in legend.get_lines():
        line.set_linewidth(max(line.get_linewidth(), 1.2))
    lines = textwrap.wrap(caption, CAPTION)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.3")
    figure.tight_layout(rect=(0, 0.035 * len(lines) + 0.01, 1, 1))
    note = f"Generated by tools/plots.py (make plots) from runs on {commit}"
    figure.savefig(ROOT / path, dpi=DPI,
                   metadata={"Software": None, "Comment": note})
    plt.close(figure)
    size = (ROOT / path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)")


def caption(bench, source, commit, extra=""):
    text = f"{source[0].upper()}{source[1:]}. signoff sim, {bench} bench, {commit}."
    return f"{text} {extra}".strip()


def plot_nf(curves, rows, source, commit):
    figure, axes = new_plot("Noise figure against a 50 ohm source at 290 K, "
                            "extracted layout")
    draw_nf(axes, curves)
    mark_limits(axes, (rows["nf"], "--"), (rows["nf_stretch"], ":"))
    finish(figure, axes, PLOTS["nf"],
           caption("noise", source, commit, "Limit dashed, typical stretch "
                   "goal dotted. NF from meas/noise_figure.py."), commit)


def draw_nf(axes, curves):
    for corner, (frequency, nf_db, _) in curves.items():
        axes.plot(frequency / 1e6, nf_db, color=COLOURS[corner],
                  linewidth=1.6 if corner == "tt" else 1.0, label=corner)
    axes.set_xlim(*(f / 1e6 for f in BAND))
    axes.set_xlabel("Frequency (MHz)", fontsize=8)
    axes.set_ylabel("NF (dB)", fontsize=8)


def plot_listen_nf(curves, rows, source, commit):
    figure, axes = new_plot("Noise figure in listen mode, extracted layout")
    draw_nf(axes, curves)
    mark_limits(axes, (rows["listen_nf"], "--"))
    finish(figure, axes, PLOTS["listen_nf"],
           caption("listen_noise", source, commit, "Listen-mode limit "
                   "dashed. NF from meas/noise_figure.py."), commit)


# S11 as the listen_s11 row judges it, behind the board's 100 pF DC block,
# on the left axis and gain on the right
def plot_listen_match(curves, rows, source, commit):
    figure, axes = new_plot("S11 and gain in listen mode, extracted layout")
    mark_band(axes)
    gain_axes = axes.twinx()
    for corner, (frequency, gain_db, s11_db, *_) in curves.items():
        width = 1.6 if corner == "tt" else 1.0
        axes.plot(frequency / 1e6, s11_db, color=COLOURS[corner],
                  linewidth=width, label=corner)
        gain_axes.plot(frequency / 1e6, gain_db, color=COLOURS[corner],
                       linewidth=width, linestyle=":")
    mark_limits(axes, (rows["listen_s11"], "--"))
    frequency_axis(axes, *WIDE)
    axes.set_ylabel("S11 (dB), solid", fontsize=8)
    gain_axes.set_ylabel("Gain (dB), dotted", fontsize=8)
    gain_axes.tick_params(labelsize=8)
    finish(figure, axes, PLOTS["listen_match"],
           caption("listen_ac", source, commit, "S11 solid, with its "
                   "listen-mode limit dashed; gain, rfin pin to loaded "
                   "rfout, dotted."), commit)


def plot_gain(curves, rows, source, commit):
    figure, axes = new_plot("Voltage gain, rfin to loaded rfout, extracted layout")
    mark_band(axes)
    for corner, (frequency, gain_db, *_) in curves.items():
        axes.plot(frequency / 1e6, gain_db, color=COLOURS[corner],
                  linewidth=1.6 if corner == "tt" else 1.0, label=corner)
    mark_limits(axes, (rows["gain"], "--"))
    frequency_axis(axes, *WIDE)
    axes.set_ylabel("Gain (dB)", fontsize=8)
    finish(figure, axes, PLOTS["gain"],
           caption("ac", source, commit, "Limits dashed."), commit)


# The sp bench couples its ports through 10 nF, while the ac bench, whose S11
# the specification row judges, has the board's 100 pF block, so the ac
# curve at tt is drawn as well.
def plot_s11(curves, ac_curves, rows, source, commit):
    figure, axes = new_plot("Input reflection S11, extracted layout")
    mark_band(axes)
    for corner, (network, *_) in curves.items():
        part = network.band(*WIDE)
        axes.plot(part.frequency / 1e6, part.s11_db(), color=COLOURS[corner],
                  linewidth=1.6 if corner == "tt" else 1.0, label=corner)
    frequency, _, s11_db, *_ = ac_curves["tt"]
    axes.plot(frequency / 1e6, s11_db, color="0.45", linewidth=1.0,
              linestyle="-.", label="tt, ac bench")
    mark_limits(axes, (rows["s11"], "--"), (rows["s11_stretch"], ":"))
    frequency_axis(axes, *WIDE)
    axes.set_ylabel("S11 (dB)", fontsize=8)
    finish(figure, axes, PLOTS["s11"],
           caption("sp", source, commit, "S11 from meas/twoport.py, ports "
                   "coupled through 10 nF. Dash-dot: the ac bench at tt, "
                   "behind the board's 100 pF DC block, as the s11 row "
                   "judges it. Limit dashed, stretch goal dotted."), commit)


def plot_stability(curves, rows, source, commit):
    figure, axes = new_plot("Rollett stability factor K, extracted layout")
    for corner, (network, *_) in curves.items():
        axes.plot(network.frequency / 1e6, network.rollett_k(),
                  color=COLOURS[corner],
                  linewidth=1.6 if corner == "tt" else 1.0, label=corner)
    mark_limits(axes, (rows["stability"], "--"))
    axes.set_yscale("log")
    frequency_axis(axes, network.frequency[0], network.frequency[-1])
    axes.set_ylabel("K", fontsize=8)
    finish(figure, axes, PLOTS["stability"],
           caption("sp", source, commit, "K from meas/twoport.py. "
                   "Limit dashed."), commit)


def plot_wake(record, release, ready, source, commit, corner):
    figure, axes = new_plot(f"Wake-up from power-down at {corner}, "
                            f"rfout with a -40 dBm tone, extracted layout")
    time = record.time * 1e6
    axes.plot(time, record.vout_ref, color="0.75", linewidth=0.3,
              label="enabled copy", rasterized=True)
    axes.plot(time, record.vout, color="tab:blue", linewidth=0.3,
              label="rfout", rasterized=True)
    for at, name in ((release, "release"), (release + ready, "ready")):
        axes.axvline(at * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
        axes.annotate(name, (at * 1e6, 1), xycoords=("data", "axes fraction"),
                      xytext=(3, -10), textcoords="offset points", fontsize=7,
                      color="tab:red")
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("Time (us)", fontsize=8)
    axes.set_ylabel("rfout (V)", fontsize=8)
    finish(figure, axes, PLOTS["wake"],
           caption("wake", source, commit, "The release of pd_req and the "
                   "rise of ready are marked. The enabled copy is the same "
                   "macro and board, never powered down, in the same "
                   "transient."), commit)


def plot_mode(traces, at, source, commit, corner):
    figure, axes = new_plot(f"Mode change at {corner}, rfout with a -40 dBm "
                            f"tone, extracted layout")
    time = traces["to_listen"].time * 1e6
    for name, colour in (("full", "0.75"), ("listen", "tab:orange")):
        axes.plot(time, traces[name].vout, color=colour, linewidth=0.3,
                  label=f"{name}-mode copy", rasterized=True)
    for name, colour, label in (("to_listen", "tab:blue", "full to listen"),
                                ("to_full", "tab:green", "listen to full")):
        axes.plot(time, traces[name].vout, color=colour, linewidth=0.3,
                  label=f"rfout, {label}", rasterized=True)
    axes.axvline(at * 1e6, color="tab:red", linewidth=0.8, linestyle="--")
    axes.annotate("lp changes", (at * 1e6, 1),
                  xycoords=("data", "axes fraction"), xytext=(3, -10),
                  textcoords="offset points", fontsize=7, color="tab:red")
    axes.set_xlim(time[0], time[-1])
    axes.set_xlabel("Time (us)", fontsize=8)
    axes.set_ylabel("rfout (V)", fontsize=8)
    finish(figure, axes, PLOTS["mode"],
           caption("mode", source, commit, "The copies are the same macro "
                   "and board held in each mode, in the same transient."),
           commit)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    os.chdir(ROOT)
    commit = made_on()
    print(f"Runs made on {commit}", flush=True)
    sweep_config()
    sources = simulate(CORNERS, "tt")

    rows = limits()
    noise = noise_curves(CORNERS)
    ac = gain_curves(CORNERS)
    sp = sp_curves(CORNERS)
    record, release, ready, wake = wake_record("tt")
    listen_noise = noise_curves(CORNERS, "listen_noise")
    listen_ac = gain_curves(CORNERS, "listen_ac")
    traces, change, mode = mode_record("tt")

    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    plot_nf(noise, rows, sources["noise"], commit)
    plot_gain(ac, rows, sources["ac"], commit)
    plot_s11(sp, ac, rows, sources["sp"], commit)
    plot_stability(sp, rows, sources["sp"], commit)
    plot_wake(record, release, ready, sources["wake"], commit, "tt")
    plot_listen_nf(listen_noise, rows, sources["listen_noise"], commit)
    plot_listen_match(listen_ac, rows, sources["listen_ac"], commit)
    plot_mode(traces, change, sources["mode"], commit, "tt")

    # figures read from the curves
    print()
    print(f"Figures read from the curves, {sources['ac']}, {commit}")
    print(f"{'corner':8} {'NF dB':>7} {'gain dB':>13} {'S11 ac':>7} "
          f"{'S11 sp':>7} {'K min':>7}")
    for corner in CORNERS:
        low, high = ac[corner][4]
        print(f"{corner:8} {noise[corner][2]:7.2f} {low:6.2f}..{high:5.2f} "
              f"{ac[corner][3]:7.2f} {sp[corner][2]:7.2f} "
              f"{sp[corner][1]:7.2f}")
    print(f"wake tt: ready {ready * 1e6:.3f} us after release, gain settled "
          f"{wake['gain_settle_us']:.3f} us, bias settled "
          f"{wake['bias_settle_us']:.3f} us")
    for corner in CORNERS:
        low, high = listen_ac[corner][4]
        print(f"listen {corner:8} NF {listen_noise[corner][2]:5.2f} dB, gain "
              f"{low:6.2f}..{high:5.2f} dB, S11 {listen_ac[corner][3]:7.2f} dB")
    print(f"mode tt: settled {mode['settle_us']:.3f} us, rfout "
          f"{mode['full_rfout_v']:.3f} V full, "
          f"{mode['listen_rfout_v']:.3f} V listen")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (PlotError, MeasureError, wake_settle.MeasureError,
            mode_settle.MeasureError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
