"""Checks shared by the figure functions."""

import numpy as np

from meas import MeasurementError


def vector(values, name, complex_allowed=False):
    array = np.asarray(values)
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional")
    if np.iscomplexobj(array):
        if not complex_allowed:
            raise MeasurementError(f"{name} must be real")
    else:
        array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} has non-finite values")
    return array


def sweep(freq, vectors, minimum=2):
    """Frequency scale and the vectors on it, checked for length and order."""
    freq = vector(freq, "frequency")
    checked = [vector(values, name, complex_allowed=True) for name, values in vectors.items()]
    for name, values in zip(vectors, checked):
        if values.shape != freq.shape:
            raise MeasurementError(f"{name} has {values.size} points, frequency has {freq.size}")
    if freq.size < minimum:
        raise MeasurementError(f"sweep has {freq.size} points, needs at least {minimum}")
    if np.any(np.diff(freq) <= 0):
        raise MeasurementError("frequency must increase strictly")
    return freq, checked


def record(time, vectors, minimum=3):
    """Time scale and the real vectors on it, with repeated time points dropped.

    Where ngspice writes the same time twice, the later point is kept.
    """
    time = vector(time, "time")
    checked = [vector(values, name) for name, values in vectors.items()]
    for name, values in zip(vectors, checked):
        if values.shape != time.shape:
            raise MeasurementError(f"{name} has {values.size} points, time has {time.size}")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasurementError("time must not decrease")
    keep = np.append(step > 0, True)
    time = time[keep]
    checked = [values[keep] for values in checked]
    if time.size < minimum:
        raise MeasurementError(f"record has {time.size} distinct time points, needs at least {minimum}")
    return time, checked


def window(time, t_start, t_stop):
    """Check that [t_start, t_stop] is a non-empty span inside the record."""
    if not (np.isfinite(t_start) and np.isfinite(t_stop)):
        raise MeasurementError("window limits must be finite")
    if t_stop <= t_start:
        raise MeasurementError(f"window stop {t_stop:g} s is not after its start {t_start:g} s")
    slack = 1e-9 * (time[-1] - time[0])
    if t_start < time[0] - slack or t_stop > time[-1] + slack:
        raise MeasurementError(
            f"window {t_start:g} s to {t_stop:g} s is outside the record "
            f"{time[0]:g} s to {time[-1]:g} s")


def interpolate(scale, values, at):
    """Linear interpolation of real or complex values; at must lie inside scale."""
    if np.iscomplexobj(values):
        return np.interp(at, scale, values.real) + 1j * np.interp(at, scale, values.imag)
    return np.interp(at, scale, values)


def tail_mean(time, values, share):
    """Time-weighted mean over the last share of the record."""
    tail = time >= time[-1] - share * (time[-1] - time[0])
    if np.count_nonzero(tail) < 2:
        return float(values[-1])
    return float(np.trapezoid(values[tail], time[tail]) / (time[-1] - time[tail][0]))
