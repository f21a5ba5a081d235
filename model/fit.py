# ============================================================================
# fit.py  --  parameter fit of the kerf-lna model
# ============================================================================

import itertools
from dataclasses import dataclass

import numpy as np


class FitError(Exception):
    pass


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def shunt_rc(frequency, admittance, f_low, f_high):
    """Resistance and capacitance of the parallel RC nearest to an admittance over a band."""
    band = (frequency >= f_low) & (frequency <= f_high)
    if band.sum() < 3:
        raise FitError(f"fewer than three points between {f_low:g} and {f_high:g} Hz")
    omega = 2 * np.pi * frequency[band]
    conductance = np.mean(admittance[band].real)
    if conductance <= 0:
        raise FitError(f"port conductance {conductance:g} S is not positive")
    capacitance = np.sum(admittance[band].imag * omega) / np.sum(omega ** 2)
    return 1.0 / conductance, max(capacitance, 0.0)


# ----------------------------------------------------------------------------
# Gain and poles
# ----------------------------------------------------------------------------

@dataclass
class Gain:
    a_v0: float
    f_hp: float
    f_p:  float

    def response(self, frequency):
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        high_pass = s / (s + 2 * np.pi * self.f_hp)
        low_pass = 1.0 / (1.0 + s / (2 * np.pi * self.f_p))
        return self.a_v0 * high_pass * low_pass


def _log_residual(model, measured):
    ratio = model / measured
    return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))


def fit_gain(frequency, gain, f_low, f_high, iterations=100):
    """Open-circuit gain with a coupling high-pass and one pole, by Levenberg-Marquardt on log error."""
    band = (frequency >= f_low) & (frequency <= f_high)
    if band.sum() < 8:
        raise FitError("fewer than eight gain points in the fit band")
    f = frequency[band]
    g = gain[band]
    if not np.all(np.isfinite(g)) or np.any(g == 0):
        raise FitError("gain record holds a zero or a non-finite point")

    # start from the mid-band value and the phase at both ends
    mid = g[np.argmin(np.abs(np.log(f / np.sqrt(f_low * f_high))))]
    lead = np.angle(g[0] / mid)
    lag = -np.angle(g[-1] / mid)
    f_hp = f[0] * np.tan(np.clip(lead, 0.01, 1.4))
    f_p = f[-1] / np.tan(np.clip(lag, 0.01, 1.4))
    sign = np.sign(mid.real) or 1.0
    p = np.log([abs(mid), f_hp, f_p])

    def unpack(p):
        return Gain(sign * np.exp(p[0]), np.exp(p[1]), np.exp(p[2]))

    def residual(p):
        return _log_residual(unpack(p).response(f), g)

    damping = 1e-3
    r = residual(p)
    cost = r @ r
    for _ in range(iterations):
        jacobian = np.empty((r.size, p.size))
        for k in range(p.size):
            step = np.zeros_like(p)
            step[k] = 1e-6
            jacobian[:, k] = (residual(p + step) - r) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        improved = False
        while damping < 1e9:
            delta = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), -gradient)
            r_trial = residual(p + delta)
            if r_trial @ r_trial < cost:
                p, r, cost = p + delta, r_trial, r_trial @ r_trial
                damping = max(damping / 3, 1e-9)
                improved = True
                break
            damping *= 4
        if not improved or np.max(np.abs(delta)) < 1e-10:
            break

    fitted = unpack(p)
    if not all(np.isfinite([fitted.a_v0, fitted.f_hp, fitted.f_p])):
        raise FitError("gain fit did not converge")
    return fitted, np.sqrt(cost / r.size)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

@dataclass
class Noise:
    e_w:  float
    e_lo: float
    e_hi: float

    def density(self, frequency):
        f = np.asarray(frequency, dtype=float)
        return self.e_w + self.e_lo / f ** 2 + self.e_hi * f ** 2


def fit_noise(frequency, density):
    """Non-negative e_w + e_lo/f^2 + e_hi*f^2 nearest to a noise density in relative error."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.size < 3 or np.any(d <= 0) or not np.all(np.isfinite(d)):
        raise FitError("noise density record is short, not positive or not finite")

    basis = np.column_stack((np.ones_like(f), 1 / f ** 2, f ** 2)) / d[:, None]
    scale = np.max(np.abs(basis), axis=0)
    best = None
    for size in (3, 2, 1):
        for columns in itertools.combinations(range(3), size):
            a = basis[:, columns] / scale[list(columns)]
            solution, *_ = np.linalg.lstsq(a, np.ones_like(f), rcond=None)
            if np.any(solution < 0):
                continue
            error = np.sum((a @ solution - 1) ** 2)
            if best is None or error < best[0]:
                coefficients = np.zeros(3)
                coefficients[list(columns)] = solution / scale[list(columns)]
                best = (error, coefficients)
    if best is None:
        raise FitError("no non-negative noise fit")
    return Noise(*best[1]), np.sqrt(best[0] / f.size)
