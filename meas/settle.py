"""Supply current settling after the start-up ramp, and supply power."""

from dataclasses import dataclass

import numpy as np

from meas import MeasurementError
from meas.arrays import record, tail_mean, window

FINAL_SHARE = 0.05
SUPPLY_THRESHOLD = 0.9
BAND = 0.05


@dataclass
class Settling:
    settle_us: float | None
    reason: str
    final_current: float


def settle_us(t, vdd, idd, min_current):
    """Time in us from vdd reaching 90% until idd stays within 5% of its final value."""
    return settling(t, vdd, idd, min_current).settle_us


def settling(t, vdd, idd, min_current):
    time, (vdd, idd) = record(t, {"vdd": vdd, "idd": idd})
    final_vdd = tail_mean(time, vdd, FINAL_SHARE)
    final_idd = tail_mean(time, idd, FINAL_SHARE)
    if final_idd < min_current:
        return Settling(None, f"final supply current {final_idd:.3g} A is below "
                        f"{min_current:.3g} A", final_idd)
    if final_vdd <= 0:
        raise MeasurementError(f"final supply voltage {final_vdd:.3g} V is not positive")

    # supply reaching 90%
    reached = np.flatnonzero(vdd >= SUPPLY_THRESHOLD * final_vdd)
    if reached.size == 0:
        raise MeasurementError("vdd never reaches 90% of its final value")
    start = _crossing(time, vdd, reached[0], SUPPLY_THRESHOLD * final_vdd)

    # last exit from the current band
    band = BAND * abs(final_idd)
    outside = np.flatnonzero(np.abs(idd - final_idd) > band)
    if outside.size == 0:
        return Settling(0.0, "", final_idd)
    last = outside[-1]
    if last == time.size - 1:
        return Settling(None, "idd is outside the 5% band at the end of the record", final_idd)
    edge = final_idd + band * np.sign(idd[last] - final_idd)
    leaves = _crossing(time, idd, last + 1, edge)
    return Settling(max(0.0, leaves - start) * 1e6, "", final_idd)


def power_mw(t, vdd, idd, t_start, t_stop):
    """Mean supply power over [t_start, t_stop] in mW."""
    time, (vdd, idd) = record(t, {"vdd": vdd, "idd": idd})
    window(time, t_start, t_stop)
    inside = (time > t_start) & (time < t_stop)
    grid = np.concatenate([[t_start], time[inside], [t_stop]])
    power = np.interp(grid, time, vdd) * np.interp(grid, time, idd)
    return float(np.trapezoid(power, grid) / (t_stop - t_start) * 1e3)


def _crossing(time, values, index, level):
    """Time where values cross level between samples index - 1 and index."""
    if index == 0:
        return float(time[0])
    before, after = values[index - 1], values[index]
    if after == before:
        return float(time[index])
    share = (level - before) / (after - before)
    return float(time[index - 1] + np.clip(share, 0, 1) * (time[index] - time[index - 1]))
