# ============================================================================
# bench.py  --  model fit from block runs, then the model's figures
# ============================================================================

import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from meas import intercept, noise_figure
from meas.wrdata import MeasureError, column_indices, complex_column, real_column, read_table
from model import fit

# ----------------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------------

ROOT       = Path(__file__).resolve().parent.parent
OSDI       = ROOT / "build" / "model" / "kerf_lna.osdi"
TOP        = ROOT / "cells" / "kerf_lna.spice"

# bench conditions, as in benches/board.inc and benches/noise.sp
RS         = 50.0
C_BLOCK    = "100p"
C_PAD      = "200f"
R_LOAD     = 2e3
C_LOAD     = 250e-15

F_BAND     = (300e6, 960e6)
F_CHECK    = 868e6
F_TONES    = (866e6, 870e6)
NOISE_STEP = 4e6

# two tones, -30 dBm available in each
# The coupling networks settle with time constants up to about 45 ns, and a
# tone modulated by a settling bias spreads into the third-order bins 4 MHz
# away, so the record starts 200 ns after the tones.
# A 20 ps step costs half as much as 10 ps and moves the IIP3 by at most
# 0.02 dB in full mode and 0.03 dB in listen mode at tt, ss_cold and ss_hot.
TWO_EMF    = 20.0e-3
TWO_SETTLE = 200e-9
TWO_SPAN   = 250e-9
TWO_STEP   = "20p"

# ranges of the fits
F_PORT     = (100e6, 2e9)
F_GAIN     = (10e6, 3e9)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open|failed", re.I | re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# ngspice and its tables
# ----------------------------------------------------------------------------

def run_spice(folder, name, text):
    deck = folder / f"{name}.cir"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = ERROR_LINE.search(log)
    if result.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit {result.returncode}"
        raise BenchError(f"ngspice {name}: {reason} (see {name}.log)")


def columns(path, *names):
    """Named columns of a wrdata table; a complex vector comes back complex."""
    keys, data = read_table(path)
    found = []
    for name in names:
        if len(column_indices(path, keys, name)) == 2:
            found.append(complex_column(path, keys, data, name))
        else:
            found.append(real_column(path, keys, data, name))
    return found


# ----------------------------------------------------------------------------
# Devices under test
# ----------------------------------------------------------------------------

def top_level():
    """The kerf_lna subcircuit alone: its children come from the sign-off netlist."""
    lines = [line for line in TOP.read_text().split("\n") if not line.lower().startswith(".include")]
    return "\n".join(lines)


def transistors(header, netlist, listen=False):
    """The macro enabled, in full mode or with lp high in listen mode."""
    lp_level = "{vdd}" if listen else "0"
    return f""".include {header}
.include {netlist}
{top_level()}
VDD   vdd   0     {{vdd}}
XDUT  rfin  rfout pd  fs  lp  vdd  0  kerf_lna
VPD   pd    0     0
VFS   fs    0     0
VLP   lp    0     {lp_level}
""", ""


# The model's products sit about 60 dB below its tones, under ngspice's default
# tolerances, and the model alone is cheap to solve tightly.
def model(card):
    return f""".include {card}
.option reltol=1e-7 vntol=1e-10 abstol=1e-15
NDUT  rfin  rfout 0     kerf_fit
""", f"pre_osdi {OSDI}\n"


def board(source):
    return f"""{source}
CBLK  src   pad   {C_BLOCK}
CPAD  pad   0     {C_PAD}
VAM   pad   rfin  0
RLOAD rfout 0     {R_LOAD:g} noisy=0
CLOAD rfout 0     {C_LOAD:g}
"""


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

WRITE = "set wr_singlescale\nset wr_vecnames\n"


def noise_points():
    return int(round((F_BAND[1] - F_BAND[0]) / NOISE_STEP)) + 1


def small_signal(dut, prefix):
    circuit, init = dut
    points = noise_points()
    low, high = 2 * F_TONES[0] - F_TONES[1], 2 * F_TONES[1] - F_TONES[0]
    source = (f"RS    port  src   {RS:g} noisy=0\n"
              "VIN   port  0     dc 0 ac 1\n"
              "IOUT  0     rfout dc 0 ac 0")
    return f"""kerf-lna model fit, small-signal runs
{circuit}{board(source)}
.control
{init}op
let v_in_dc = v(rfin)
let v_out_dc = v(rfout)
{WRITE}wrdata {prefix}op.dat v_in_dc v_out_dc

* noise first, so that its plot is noise1
noise v(rfout) vin lin {points} {F_BAND[0]:g} {F_BAND[1]:g} 1
setplot noise1
wrdata {prefix}noise.dat inoise_spectrum

* gain, input admittance and S11, driven from the source
ac dec 20 10meg 5g
let y_in = i(vam)/v(rfin)
let a_v = v(rfout)/v(rfin)
let s11 = 2*v(src)-1
wrdata {prefix}ac_in.dat y_in a_v s11

* pin to output at the lower product, the check frequency and the upper product
ac lin 3 {low:g} {high:g}
let a_v = v(rfout)/v(rfin)
wrdata {prefix}ac_products.dat a_v

* source to pin, on the noise grid
ac lin {points} {F_BAND[0]:g} {F_BAND[1]:g}
let h_s = v(rfin)
wrdata {prefix}ac_source.dat h_s

* output admittance, loaded, driven at rfout
alter vin ac = 0
alter iout ac = 1
ac dec 20 10meg 5g
let z_total = v(rfout)
wrdata {prefix}ac_out.dat z_total
.endc
.end
"""


def two_tone(dut, prefix):
    circuit, init = dut
    source = (f"RS    port  src   {RS:g}\n"
              f"VT1   port  mid   dc 0 sin(0 {TWO_EMF:g} {F_TONES[0]:g})\n"
              f"VT2   mid   0     dc 0 sin(0 {TWO_EMF:g} {F_TONES[1]:g})")
    return f"""kerf-lna model fit, two tones
{circuit}{board(source)}
.control
{init}tran {TWO_STEP} {TWO_SETTLE + TWO_SPAN:g} 0 {TWO_STEP}
linearize v(port) v(rfin) v(rfout)
{WRITE}wrdata {prefix}two.dat v(port) v(rfin) v(rfout)
.endc
.end
"""


def simulate(folder, dut, prefix):
    run_spice(folder, f"{prefix}small", small_signal(dut, prefix))
    run_spice(folder, f"{prefix}two", two_tone(dut, prefix))


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

@dataclass
class Card:
    r_in:     float
    c_in:     float
    v_in_dc:  float
    r_out:    float
    c_out:    float
    v_out_dc: float
    a_v0:     float
    f_hp:     float
    f_p:      float
    k3:       float
    e_w:      float
    e_lo:     float
    e_hi:     float

    def text(self):
        body = "\n".join(f"+ {name:<9}= {value:.6e}" for name, value in asdict(self).items())
        return f".model kerf_fit kerf_lna\n{body}\n"


def load_admittance(frequency):
    return 1 / R_LOAD + 2j * np.pi * frequency * C_LOAD


def third_order(folder, prefix):
    """k3 at the pin from the products of the two tones, each referred through the pin-to-output gain."""
    time, v_pin, v_out = columns(folder / f"{prefix}two.dat", "time", "rfin", "rfout")
    stop = time[-1]
    f_1, f_2 = F_TONES
    listed = [f_1, f_2, 2 * f_1 - f_2, 2 * f_2 - f_1]
    others = intercept.other_products(f_1, f_2)
    pin = intercept.tone_amplitudes(time, v_pin, listed, stop - TWO_SPAN, stop, others)
    out = intercept.tone_amplitudes(time, v_out, listed, stop - TWO_SPAN, stop, others)
    frequency, a_v = columns(folder / f"{prefix}ac_products.dat", "frequency", "a_v")
    if not np.allclose(frequency[[0, -1]], listed[2:]):
        raise BenchError("the AC run at the products missed them")

    # x^3 of two tones holds 3/4 P1^2 conj(P2) at 2f1 - f2
    low = out[2] / a_v[0] / (0.75 * pin[0] ** 2 * np.conj(pin[1]))
    high = out[3] / a_v[-1] / (0.75 * pin[1] ** 2 * np.conj(pin[0]))
    worst = max((low, high), key=abs)
    return np.sign(worst.real) * abs(worst), abs(low), abs(high), np.degrees(np.angle(worst))


def fit_runs(folder, prefix=""):
    v_in_dc, v_out_dc = (value[0] for value in columns(folder / f"{prefix}op.dat", "v_in_dc", "v_out_dc"))

    frequency, y_in, a_v = columns(folder / f"{prefix}ac_in.dat", "frequency", "y_in", "a_v")
    frequency_out, z_total = columns(folder / f"{prefix}ac_out.dat", "frequency", "z_total")
    if not np.allclose(frequency, frequency_out):
        raise BenchError("the two AC runs have different grids")
    y_out = 1 / z_total - load_admittance(frequency)

    r_in, c_in = fit.shunt_rc(frequency, y_in, *F_PORT)
    r_out, c_out = fit.shunt_rc(frequency, y_out, *F_PORT)

    # open-circuit gain behind the fitted output admittance
    y_out_fit = 1 / r_out + 2j * np.pi * frequency * c_out
    open_gain = a_v * (y_out_fit + load_admittance(frequency)) * r_out
    gain, gain_rms = fit.fit_gain(frequency, open_gain, *F_GAIN)

    # noise at the pin, which the model's own source path then refers to the source
    noise_frequency, inoise = noise_figure.read_noise(folder / f"{prefix}noise.dat")
    source_frequency, h_s = columns(folder / f"{prefix}ac_source.dat", "frequency", "h_s")
    if not np.allclose(noise_frequency, source_frequency):
        raise BenchError("the noise and source-to-pin grids differ")
    noise, noise_rms = fit.fit_noise(noise_frequency, inoise ** 2 * np.abs(h_s) ** 2)

    k3, k3_low, k3_high, k3_phase = third_order(folder, prefix)

    # The model's output level is set so that the mixer load sees the transistors' level.
    card = Card(r_in, c_in, v_in_dc, r_out, c_out, v_out_dc * (1 + r_out / R_LOAD),
                gain.a_v0, gain.f_hp, gain.f_p, k3, noise.e_w, noise.e_lo, noise.e_hi)
    quality = dict(gain_rms=gain_rms, noise_rms=noise_rms, k3_low=k3_low, k3_high=k3_high, k3_phase=k3_phase)
    return card, quality


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def worst_db_error(frequency, model_values, transistor_values):
    band = (frequency >= F_BAND[0]) & (frequency <= F_BAND[1])
    return float(np.max(np.abs(20 * np.log10(np.abs(model_values[band]) / np.abs(transistor_values[band])))))


def nf_check(path):
    frequency, inoise = noise_figure.read_noise(path)
    return noise_figure.nf_at(frequency, noise_figure.noise_figure_db(inoise, RS), F_CHECK)


def compare(folder, prefix=""):
    frequency, a_v, s11 = columns(folder / f"{prefix}ac_in.dat", "frequency", "a_v", "s11")
    model_frequency, a_v_model, s11_model = columns(folder / f"{prefix}model_ac_in.dat", "frequency", "a_v", "s11")
    if not np.allclose(frequency, model_frequency):
        raise BenchError("model and transistor AC grids differ")

    nf_transistors = nf_check(folder / f"{prefix}noise.dat")
    nf_model = nf_check(folder / f"{prefix}model_noise.dat")

    time, v_source, v_out = columns(folder / f"{prefix}model_two.dat", "time", "port", "rfout")
    stop = time[-1]
    result = intercept.input_intercept(time, v_source, v_out, *F_TONES, stop - TWO_SPAN, stop)

    return dict(iip3_dbm=intercept.available_dbm(result.worst, RS),
                nf_error_db=abs(nf_model - nf_transistors),
                gain_error_db=worst_db_error(frequency, a_v_model, a_v),
                s11_error_db=worst_db_error(frequency, s11_model, s11),
                nf_db=nf_transistors,
                nf_model_db=nf_model)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def signoff_run():
    """Run folder, header and netlist of a command bench, which signoff passes in the environment."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if name not in os.environ]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run the bench through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]


# file prefix and figure prefix of each mode; the specification's rows read full mode
MODES = (("", "", False), ("listen_", "listen_", True))


def fit_mode(folder, header, netlist, prefix, listen):
    """Fit one mode's card from its transistor runs, then run the model on it."""
    simulate(folder, transistors(header, netlist, listen), prefix)
    card, quality = fit_runs(folder, prefix)
    card_path = folder / f"kerf_lna_{prefix}fit.mod"
    card_path.write_text(card.text())
    simulate(folder, model(card_path), f"{prefix}model_")
    return card, card_path, quality, compare(folder, prefix)


def report(mode, card, card_path, quality, figures, figure_prefix):
    output_pole = 1 / (2 * np.pi * card.r_out * card.c_out)
    print(f"{mode} mode, fitted card in {card_path.name}: high-pass {card.f_hp / 1e6:.2f} MHz, "
          f"pole {card.f_p / 1e9:.2f} GHz, output pole {output_pole / 1e9:.2f} GHz, "
          f"gain fit rms {quality['gain_rms']:.4f}, noise fit rms {quality['noise_rms']:.4f}")
    print(f"{mode} mode, k3 {card.k3:.3f} per V^2 from the worse product (lower {quality['k3_low']:.3f}, "
          f"upper {quality['k3_high']:.3f}), {quality['k3_phase']:.1f} degrees from real")
    for name, value in figures.items():
        print(f"{figure_prefix}{name} = {value:.4f}")


def main():
    try:
        folder, header, netlist = signoff_run()
        if not OSDI.is_file():
            raise BenchError(f"{OSDI} is missing; run make model")
        results = [(figure_prefix, listen, fit_mode(folder, header, netlist, prefix, listen))
                   for prefix, figure_prefix, listen in MODES]
    except (BenchError, fit.FitError, MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for figure_prefix, listen, (card, card_path, quality, figures) in results:
        report("listen" if listen else "full", card, card_path, quality, figures, figure_prefix)
    return 0


if __name__ == "__main__":
    sys.exit(main())
