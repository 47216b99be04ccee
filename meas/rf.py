"""Small-signal figures from the AC and noise sweeps."""

import numpy as np
import skrf

from meas import MeasurementError
from meas.arrays import interpolate, sweep

BOLTZMANN = 1.380649e-23
# the frequency at which the amplifier is judged
F0 = 1.96e9


def require_inside(freq, f, what):
    """Fail where f lies outside the sweep."""
    if not freq[0] <= f <= freq[-1]:
        raise MeasurementError(
            f"{what} {f:g} Hz lies outside the sweep {freq[0]:g} Hz to {freq[-1]:g} Hz")


def _ratio(vout, vin):
    if np.any(vin == 0):
        raise MeasurementError("vin is zero at some sweep point")
    return vout / vin


def gain_db(freq, vout, vin, f0=F0):
    freq, (vout, vin) = sweep(freq, {"vout": vout, "vin": vin})
    require_inside(freq, f0, "f0")
    ratio = interpolate(freq, _ratio(vout, vin), f0)
    if ratio == 0:
        raise MeasurementError(f"vout is zero at {f0:g} Hz")
    return float(20 * np.log10(abs(ratio)))


def _s11(zin, z0):
    return skrf.network.z2s(zin.reshape(-1, 1, 1), z0=z0)[:, 0, 0]


def _db(s):
    # An exact match gives minus infinity, which is the right answer.
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(s))


def s11_db(freq, zin, z0=50):
    freq, (zin,) = sweep(freq, {"zin": zin}, minimum=1)
    return _db(_s11(zin.astype(complex), z0))


def _band_points(freq, values, f_lo, f_hi):
    """Values at the sweep points inside the band and at both edges."""
    if f_hi <= f_lo:
        raise MeasurementError(f"band {f_lo:g} Hz to {f_hi:g} Hz is empty")
    require_inside(freq, f_lo, "band edge")
    require_inside(freq, f_hi, "band edge")
    inside = (freq > f_lo) & (freq < f_hi)
    edges = interpolate(freq, values, np.array([f_lo, f_hi]))
    return np.concatenate([values[inside], edges])


def s11_max_db(freq, zin, f_lo=1.8e9, f_hi=2.1e9, z0=50):
    freq, (zin,) = sweep(freq, {"zin": zin})
    s11 = _s11(zin.astype(complex), z0)
    return float(np.max(_db(_band_points(freq, s11, f_lo, f_hi))))


def _power_density(inoise):
    """Noise power density from the input-referred voltage density, checked."""
    if np.iscomplexobj(inoise):
        raise MeasurementError("inoise must be real")
    if np.any(inoise <= 0):
        raise MeasurementError("inoise must be positive")
    return inoise**2


def _noise_factor(density, r_source, t0):
    """Noise factor from the power density at the port EMF; a factor below 1 fails."""
    factor = density / (4 * BOLTZMANN * t0 * r_source)
    if np.min(factor) < 0.999:
        raise MeasurementError(
            f"noise factor {np.min(factor):.4f} is below 1 (source resistor noise missing, "
            f"or the source colder than {t0:g} K)")
    return factor


def nf_db(freq, inoise, f0=F0, r_source=50, t0=290):
    """Noise figure from the input-referred density at the port EMF, in V/sqrt(Hz)."""
    freq, (inoise,) = sweep(freq, {"inoise": inoise})
    density = _power_density(inoise)
    require_inside(freq, f0, "f0")

    # Interpolate the power density, which is what adds up.
    factor = _noise_factor(interpolate(freq, density, f0), r_source, t0)
    return float(10 * np.log10(factor))


def peak(freq, vout, vin):
    """Frequency and level in dB of the largest |vout/vin|, or None when it lies at the sweep edge."""
    freq, (vout, vin) = sweep(freq, {"vout": vout, "vin": vin}, minimum=3)
    magnitude = np.abs(_ratio(vout, vin))
    if np.any(magnitude == 0):
        raise MeasurementError("vout is zero at some sweep point")
    level = 20 * np.log10(magnitude)
    index = int(np.argmax(level))
    if index == 0 or index == freq.size - 1:
        return None

    # parabola through the top three points
    unit = freq[index + 1] - freq[index]
    x = (freq[index - 1:index + 2] - freq[index]) / unit
    a, b, c = np.polyfit(x, level[index - 1:index + 2], 2)
    if a >= 0:
        return float(freq[index]), float(level[index])
    offset = np.clip(-b / (2 * a), x[0], x[2])
    return float(freq[index] + offset * unit), float(a * offset**2 + b * offset + c)


def peak_frequency(freq, vout, vin):
    """Frequency of the largest |vout/vin|, or None when it lies at the sweep edge."""
    found = peak(freq, vout, vin)
    return None if found is None else found[0]


def gain_min_db(freq, vout, vin, f_lo, f_hi):
    """Lowest |vout/vin| in dB over the band."""
    freq, (vout, vin) = sweep(freq, {"vout": vout, "vin": vin})
    magnitude = _band_points(freq, np.abs(_ratio(vout, vin)), f_lo, f_hi)
    if np.any(magnitude == 0):
        raise MeasurementError("vout is zero in the band")
    return float(20 * np.log10(np.min(magnitude)))


def nf_max_db(freq, inoise, f_lo, f_hi, r_source=50, t0=290):
    """Highest noise figure over the band, from the input-referred density at the port EMF."""
    freq, (inoise,) = sweep(freq, {"inoise": inoise})
    density = _band_points(freq, _power_density(inoise), f_lo, f_hi)
    return float(10 * np.log10(np.max(_noise_factor(density, r_source, t0))))
