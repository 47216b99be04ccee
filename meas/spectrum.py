"""Tone amplitudes from transient records on ngspice's adaptive time steps."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from meas import MeasurementError
from meas.arrays import record, window

PERIOD_TOLERANCE = 1e-3
OVERSAMPLING = 32
FLOOR_BINS = 2
FLOOR_MARGIN_DB = 20
IM3_SLOPE = 3
SLOPE_TOLERANCE = 0.2


@dataclass
class Slope:
    db_per_db: float
    reason: str


def _check_whole_periods(f, span):
    if not (np.isfinite(f) and f > 0):
        raise MeasurementError(f"tone frequency {f!r} must be positive")
    cycles = f * span
    if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_TOLERANCE:
        raise MeasurementError(
            f"window of {span:g} s holds {cycles:.5f} periods of {f:g} Hz, not a whole number")


def _resample(t, v, t_start, t_stop, f_max):
    """Uniform samples over [t_start, t_stop), end point excluded.

    A cubic spline is used because linear interpolation of the adaptive steps
    leaves an error floor near -60 dBc at 30 points a period, close to the IM3
    products.
    """
    time, (values,) = record(t, {"v": v}, minimum=4)
    window(time, t_start, t_stop)
    span = t_stop - t_start
    inside = int(np.count_nonzero((time >= t_start) & (time < t_stop)))
    count = max(inside, math.ceil(OVERSAMPLING * f_max * span))
    grid = t_start + span * np.arange(count) / count
    return grid, CubicSpline(time, values)(grid)


def _bins(grid, samples, frequencies):
    """Single-bin DFT, peak amplitudes with the phase referred to t = 0."""
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    kernel = np.exp(-2j * np.pi * np.outer(grid, frequencies))
    return 2 * (samples @ kernel) / grid.size


def tone(t, v, f, t_start, t_stop):
    """Complex peak amplitude of the component at f over a coherent window."""
    _check_whole_periods(f, t_stop - t_start)
    grid, samples = _resample(t, v, t_start, t_stop, f)
    return complex(_bins(grid, samples, f)[0])


def tran_gain_db(t, vin, vout, f0, t_start, t_stop):
    _check_whole_periods(f0, t_stop - t_start)
    grid, inputs = _resample(t, vin, t_start, t_stop, f0)
    _, outputs = _resample(t, vout, t_start, t_stop, f0)
    into = abs(_bins(grid, inputs, f0)[0])
    out = abs(_bins(grid, outputs, f0)[0])
    if into == 0 or out == 0:
        raise MeasurementError(f"no tone at {f0:g} Hz in vin or vout")
    return float(20 * np.log10(out / into))


def _floor_frequencies(f1, f2, span):
    """Bins next to each IM3 product that no in-band product falls on.

    Every in-band product of two tones lies on f1 + n (f2 - f1). Bins off that
    grid hold only the numerical floor.
    """
    spacing = abs(f2 - f1)
    step = 1 / span
    if spacing * span < 1.5:
        raise MeasurementError(
            "window must hold at least two periods of the tone spacing, to leave bins "
            "between the products for the floor")
    chosen = set()
    for product in (2 * f1 - f2, 2 * f2 - f1):
        for direction in (-1, 1):
            count = 0
            index = 1
            while count < FLOOR_BINS:
                frequency = product + direction * index * step
                index += 1
                offset = (frequency - f1) / spacing
                if abs(offset - round(offset)) * spacing > step / 2:
                    chosen.add(round(frequency * span))
                    count += 1
    return np.array(sorted(chosen)) / span


def iip3_dbm(t, vout, f1, f2, pin_dbm, t_start, t_stop):
    """Two-tone IIP3 in dBm, with pin_dbm the available power of each tone.

    Each side pairs its IM3 product with the nearer fundamental (f1 with
    2 f1 - f2), and the lower of the two sides is returned.
    """
    if f1 == f2:
        raise MeasurementError("f1 and f2 must differ")
    product1, product2 = 2 * f1 - f2, 2 * f2 - f1
    span = t_stop - t_start
    for f in (f1, f2, product1, product2):
        _check_whole_periods(f, span)
    floor_frequencies = _floor_frequencies(f1, f2, span)

    grid, samples = _resample(t, vout, t_start, t_stop, max(f1, f2, product1, product2))
    fundamental1, fundamental2, im3_1, im3_2 = np.abs(
        _bins(grid, samples, [f1, f2, product1, product2]))
    floor = float(np.sqrt(np.mean(np.abs(_bins(grid, samples, floor_frequencies)) ** 2)))

    # significance of both IM3 products
    for level, frequency in ((im3_1, product1), (im3_2, product2)):
        if not level > floor * 10 ** (FLOOR_MARGIN_DB / 20):
            raise MeasurementError(
                f"IM3 at {frequency:g} Hz ({level:.3g} V) is less than {FLOOR_MARGIN_DB} dB "
                f"above the floor ({floor:.3g} V)")
    if fundamental1 == 0 or fundamental2 == 0:
        raise MeasurementError("no fundamental in vout")

    sides = [pin_dbm + 10 * np.log10(fundamental1 / im3_1),
             pin_dbm + 10 * np.log10(fundamental2 / im3_2)]
    return float(min(sides))


def im3_slope(pin_dbm, iip3, other_pin_dbm, other_iip3):
    """Slope of IM3 against tone power in dB/dB, from the IIP3 read at two tone levels.

    The IIP3 is pin + (fundamental - IM3) / 2 in dB, so it stays put only where IM3
    grows 3 dB per dB. The reason is empty when the slope is within SLOPE_TOLERANCE of
    that, and the two levels can come in either order.
    """
    levels = (pin_dbm, iip3, other_pin_dbm, other_iip3)
    if not all(math.isfinite(level) for level in levels):
        raise MeasurementError(f"tone levels and IIP3 figures {levels} must be finite")
    if pin_dbm == other_pin_dbm:
        raise MeasurementError(f"both runs are at {pin_dbm:g} dBm, so there is no slope")

    slope = IM3_SLOPE - 2 * (iip3 - other_iip3) / (pin_dbm - other_pin_dbm)
    if abs(slope - IM3_SLOPE) <= SLOPE_TOLERANCE:
        return Slope(slope, "")
    low, high = sorted((pin_dbm, other_pin_dbm))
    return Slope(slope, f"IM3 grows {slope:.2f} dB per dB between {low:g} and {high:g} dBm, "
                 f"not {IM3_SLOPE} within {SLOPE_TOLERANCE}")


@dataclass
class Compression:
    pin_dbm: float | None
    small_signal_db: float
    largest_drop_db: float
    reason: str


def compression_dbm(pin_dbm, gain_db, drop_db=1.0):
    """Input level at which the gain has fallen drop_db below its value at the lowest level.

    The levels may come in any order. The first level, going up, whose gain lies drop_db or
    more below the lowest level's is paired with the level before it, and the crossing is
    interpolated linearly in dB. Where no level falls that far, pin_dbm is None.
    """
    if not drop_db > 0:
        raise MeasurementError(f"the drop {drop_db!r} dB must be positive")
    pins = np.asarray(pin_dbm, dtype=float)
    gains = np.asarray(gain_db, dtype=float)
    if pins.ndim != 1 or pins.shape != gains.shape:
        raise MeasurementError(f"{pins.size} levels and {gains.size} gains do not pair up")
    if pins.size < 3:
        raise MeasurementError(f"a compression sweep needs at least 3 levels, has {pins.size}")
    if not (np.all(np.isfinite(pins)) and np.all(np.isfinite(gains))):
        raise MeasurementError("levels and gains must be finite")
    order = np.argsort(pins)
    pins, gains = pins[order], gains[order]
    if np.any(np.diff(pins) == 0):
        raise MeasurementError(f"a level appears twice in {pins.tolist()}")

    drops = gains[0] - gains
    crossed = np.flatnonzero(drops >= drop_db)
    largest = float(np.max(drops))
    if crossed.size == 0:
        return Compression(None, float(gains[0]), largest,
                           f"the gain fell only {largest:.2f} dB up to {pins[-1]:g} dBm")
    index = int(crossed[0])
    share = (drop_db - drops[index - 1]) / (drops[index] - drops[index - 1])
    crossing = pins[index - 1] + share * (pins[index] - pins[index - 1])
    return Compression(float(crossing), float(gains[0]), largest, "")
