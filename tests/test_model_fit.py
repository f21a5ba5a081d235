# ============================================================================
# test_model_fit.py  --  known answers of the model fit
# ============================================================================

import dataclasses

import numpy as np
import pytest

from meas.wrdata import MeasureError
from model import bench, fit

FREQUENCY = np.logspace(7, np.log10(5e9), 80)


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def test_shunt_rc_recovers_its_values():
    admittance = 1 / 61.0 + 2j * np.pi * FREQUENCY * 0.93e-12
    r, c = fit.shunt_rc(FREQUENCY, admittance, 100e6, 2e9)
    assert r == pytest.approx(61.0, rel=1e-9)
    assert c == pytest.approx(0.93e-12, rel=1e-9)


def test_shunt_rc_refuses_a_negative_conductance():
    admittance = -1 / 61.0 + 2j * np.pi * FREQUENCY * 0.93e-12
    with pytest.raises(fit.FitError):
        fit.shunt_rc(FREQUENCY, admittance, 100e6, 2e9)


def test_shunt_rc_refuses_a_band_without_points():
    with pytest.raises(fit.FitError):
        fit.shunt_rc(FREQUENCY, np.ones_like(FREQUENCY), 6e9, 7e9)


# ----------------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("a_v0", [-6.0, 3.0])
def test_fit_gain_recovers_sign_corners_and_pole(a_v0):
    known = fit.Gain(a_v0, 4.2e6, 9.1e9)
    fitted, rms = fit.fit_gain(FREQUENCY, known.response(FREQUENCY), 10e6, 3e9)
    assert rms < 1e-6
    assert fitted.a_v0 == pytest.approx(a_v0, rel=1e-4)
    assert fitted.f_hp == pytest.approx(4.2e6, rel=1e-3)
    assert fitted.f_p == pytest.approx(9.1e9, rel=1e-3)


def test_fit_gain_refuses_a_zero_point():
    gain = fit.Gain(-6.0, 4.2e6, 9.1e9).response(FREQUENCY)
    gain[40] = 0
    with pytest.raises(fit.FitError):
        fit.fit_gain(FREQUENCY, gain, 10e6, 3e9)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_FREQUENCY = np.linspace(300e6, 960e6, 34)


def test_fit_noise_recovers_all_three_terms():
    known = fit.Noise(1.5e-19, 9e-4, 2e-38)
    fitted, rms = fit.fit_noise(NOISE_FREQUENCY, known.density(NOISE_FREQUENCY))
    assert rms < 1e-9
    assert fitted.e_w == pytest.approx(known.e_w, rel=1e-6)
    assert fitted.e_lo == pytest.approx(known.e_lo, rel=1e-6)
    assert fitted.e_hi == pytest.approx(known.e_hi, rel=1e-6)


def test_fit_noise_keeps_every_term_non_negative():
    # a density that falls faster than 1/f^2 alone would ask for a negative white term
    density = 1e-2 / NOISE_FREQUENCY ** 2.5 * 1e4
    fitted, _ = fit.fit_noise(NOISE_FREQUENCY, density)
    assert min(fitted.e_w, fitted.e_lo, fitted.e_hi) >= 0


def test_fit_noise_refuses_a_negative_density():
    density = np.full_like(NOISE_FREQUENCY, 1e-19)
    density[3] = -1e-19
    with pytest.raises(fit.FitError):
        fit.fit_noise(NOISE_FREQUENCY, density)


# ----------------------------------------------------------------------------
# The whole fit on a known model
# ----------------------------------------------------------------------------

KNOWN = bench.Card(r_in=58.0, c_in=1.1e-12, v_in_dc=0.55, r_out=40.0, c_out=0.8e-12, v_out_dc=0.5,
                   a_v0=-5.5, f_hp=5e6, f_p=8e9, k3=30.0, e_w=1.4e-19, e_lo=8e-4, e_hi=5e-39)


def fitted_from(tmp_path, card):
    if not bench.OSDI.is_file():
        pytest.fail(f"{bench.OSDI} is missing; run make model")
    card_path = tmp_path / "known.mod"
    card_path.write_text(card.text())
    bench.simulate(tmp_path, bench.model(card_path), "")
    return bench.fit_runs(tmp_path)[0]


@pytest.mark.parametrize("k3", [30.0, -30.0])
def test_fit_recovers_a_known_model(tmp_path, k3):
    known = dataclasses.replace(KNOWN, k3=k3)
    fitted = fitted_from(tmp_path, known)
    for name in ("r_in", "c_in", "r_out", "c_out", "a_v0", "f_hp", "f_p"):
        assert getattr(fitted, name) == pytest.approx(getattr(known, name), rel=0.01), name
    assert fitted.v_in_dc == pytest.approx(known.v_in_dc, abs=1e-6)
    # the fit refers the loaded output level back to the open-circuit one
    assert fitted.v_out_dc == pytest.approx(known.v_out_dc, rel=1e-3)
    assert fitted.k3 == pytest.approx(k3, rel=0.03)
    density = fit.Noise(fitted.e_w, fitted.e_lo, fitted.e_hi).density(NOISE_FREQUENCY)
    expected = fit.Noise(known.e_w, known.e_lo, known.e_hi).density(NOISE_FREQUENCY)
    assert density == pytest.approx(expected, rel=0.01)


def test_fit_fails_on_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        bench.fit_runs(tmp_path)
