"""Two-port figures from differential S-parameters: isolation, output impedance, stability."""

import numpy as np

from meas import MeasurementError
from meas.arrays import interpolate, sweep
from meas.rf import require_inside


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor; above 1 means unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(s, dtype=complex) for s in (s11, s12, s21, s22))
    delta = s11 * s22 - s12 * s21
    numerator = 1 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)

    # A matched unilateral two-port has a zero denominator and an infinite mu, which is right.
    with np.errstate(divide="ignore", invalid="ignore"):
        factor = numerator / denominator
    if np.any(np.isnan(factor)):
        raise MeasurementError("mu is undefined where |S11| is 1 and the denominator is zero")
    return factor


def least_mu(freq, s11, s12, s21, s22, f_lo, f_hi):
    """Least mu over [f_lo, f_hi] and the sweep frequency where it falls."""
    freq, (s11, s12, s21, s22) = sweep(freq, {"s11": s11, "s12": s12, "s21": s21, "s22": s22})
    if f_hi <= f_lo:
        raise MeasurementError(f"band {f_lo:g} Hz to {f_hi:g} Hz is empty")
    require_inside(freq, f_lo, "band edge")
    require_inside(freq, f_hi, "band edge")
    inside = (freq >= f_lo) & (freq <= f_hi)
    factor = mu(s11[inside], s12[inside], s21[inside], s22[inside])
    index = int(np.argmin(factor))
    return float(factor[index]), float(freq[inside][index])


def at(freq, s, f0):
    """One S-parameter at f0, interpolated between sweep points."""
    freq, (s,) = sweep(freq, {"s": s})
    require_inside(freq, f0, "f0")
    return complex(interpolate(freq, s.astype(complex), f0))


def impedance(s, z0):
    """Port impedance from its reflection against the real reference z0."""
    if z0 <= 0:
        raise MeasurementError(f"reference impedance {z0:g} ohm must be positive")
    if s == 1:
        raise MeasurementError("reflection of exactly 1 is an open port")
    return z0 * (1 + s) / (1 - s)


def db(s):
    if s == 0:
        raise MeasurementError("S-parameter is zero, no level in dB")
    return float(20 * np.log10(abs(s)))
