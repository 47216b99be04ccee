"""Decay of the tank ringing after a kick."""

import math
from dataclasses import dataclass

import numpy as np

from meas import MeasurementError
from meas.arrays import record, tail_mean

MINIMUM_HALVINGS = 3
TAIL_HALVINGS = 0.5
MINIMUM_PEAKS = 6
FLOOR = 1e-3
SETTLED_SHARE = 0.2


@dataclass
class Decay:
    halving_ns: float | None
    reason: str
    halvings: float
    peaks: int
    largest: float | None = None


def halving_ns(t, v, t_start):
    """Envelope halving time in ns, or None when the ringing does not keep decaying."""
    return decay(t, v, t_start).halving_ns


def decay(t, v, t_start):
    time, (values,) = record(t, {"v": v})
    after = time >= t_start
    if np.count_nonzero(after) < 4:
        raise MeasurementError(f"record has fewer than 4 points after t_start = {t_start:g} s")
    time, values = time[after], values[after]

    # The ringing is taken about the settled level because a mismatched pair
    # leaves a differential offset that would hide the late zero crossings.
    offset = tail_mean(time, values, SETTLED_SHARE)
    peak_times, levels = _half_cycle_peaks(time, values - offset)
    largest = float(levels.max()) if levels.size else None
    if peak_times.size < MINIMUM_PEAKS:
        return Decay(None, f"{peak_times.size} half cycles after t_start, "
                     f"{MINIMUM_PEAKS} needed", 0.0, peak_times.size, largest)

    # Peaks below a thousandth of the largest are numerical noise and are dropped.
    last = np.flatnonzero(levels >= FLOOR * levels.max())[-1]
    peak_times, levels = peak_times[:last + 1], levels[:last + 1]
    count = peak_times.size
    if count < MINIMUM_PEAKS:
        return Decay(None, f"{count} half cycles above the floor, {MINIMUM_PEAKS} needed",
                     0.0, count, largest)

    rate = _rate(peak_times, levels)
    halvings = float(rate * (peak_times[-1] - peak_times[0]) / math.log(2))
    if rate <= 0:
        return Decay(None, "the ringing grows or holds its amplitude", halvings, count, largest)
    if halvings < MINIMUM_HALVINGS:
        return Decay(None, f"{halvings:.2f} halvings between the first and last peak, "
                     f"{MINIMUM_HALVINGS} needed", halvings, count, largest)

    # A decay that stops into a limit cycle shows as a flat tail.
    tail = slice(count - math.ceil(count / 3), count)
    tail_halvings = _rate(peak_times[tail], levels[tail]) * float(
        peak_times[tail][-1] - peak_times[tail][0]) / math.log(2)
    if tail_halvings < TAIL_HALVINGS:
        return Decay(None, f"the last third of the peaks falls by only {tail_halvings:.2f} "
                     f"halvings and the ringing does not keep decaying", halvings, count, largest)
    return Decay(math.log(2) / rate * 1e9, "", halvings, count, largest)


def _rate(times, levels):
    """Decay rate in 1/s from a least-squares line through ln(level)."""
    slope = np.polyfit(times - times[0], np.log(levels), 1)[0]
    return -float(slope)


def _half_cycle_peaks(time, values):
    """Largest |v| in every complete half cycle between zero crossings."""
    positive = values >= 0
    crossings = np.flatnonzero(positive[1:] != positive[:-1])
    peak_times = []
    levels = []
    for first, last in zip(crossings[:-1] + 1, crossings[1:] + 1):
        magnitude = np.abs(values[first:last])
        index = first + int(np.argmax(magnitude))
        peak_time, level = time[index], abs(values[index])

        # parabola through the top sample and its neighbors
        if first < index < last - 1:
            around = slice(index - 1, index + 2)
            scale = time[index + 1] - time[index - 1]
            x = (time[around] - time[index]) / scale
            a, b, c = np.polyfit(x, np.abs(values[around]), 2)
            vertex = -b / (2 * a) if a < 0 else None
            if vertex is not None and x[0] <= vertex <= x[2]:
                peak_time = time[index] + vertex * scale
                level = c - b * b / (4 * a)
        peak_times.append(peak_time)
        levels.append(level)
    return np.array(peak_times), np.array(levels)


# kick on a broadband output, where the response may not ring at all

QUARTER = 0.25


@dataclass
class Fall:
    halving_ns: float | None
    reason: str
    largest: float


def fall(t, v, t_start):
    """Time in ns from the largest excursion after t_start until every later one is below half.

    Works on ringing and on an overdamped return alike, since it follows the largest excursion
    still to come rather than the peaks of half cycles. The record must show the response
    falling to a quarter, so that a held or growing response gives no figure.
    """
    time, (values,) = record(t, {"v": v})
    after = time >= t_start
    if np.count_nonzero(after) < 4:
        raise MeasurementError(f"record has fewer than 4 points after t_start = {t_start:g} s")
    time, values = time[after], values[after]

    excursion = np.abs(values - tail_mean(time, values, SETTLED_SHARE))
    largest = float(excursion.max())
    if largest == 0:
        raise MeasurementError("no response after t_start")
    to_come = np.maximum.accumulate(excursion[::-1])[::-1]
    last = time >= time[-1] - SETTLED_SHARE * (time[-1] - time[0])
    if excursion[last].max() > QUARTER * largest:
        return Fall(None, "the response does not fall to a quarter by the end of the record",
                    largest)
    peak = int(np.argmax(excursion))
    below = peak + int(np.argmax(to_come[peak:] <= 0.5 * largest))
    return Fall(float((time[below] - time[peak]) * 1e9), "", largest)
