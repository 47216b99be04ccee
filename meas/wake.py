"""Standby supply current with the reference cut, and the wake-up once it steps on."""

import numpy as np

from meas import MeasurementError, settle
from meas.arrays import record

OFF_SHARE = 0.01


def standby_current(t, enable, idd):
    """Mean supply current, weighted by time, until the enable leaves 1% of its final value."""
    time, (enable, idd) = record(t, {"enable": enable, "idd": idd})
    final = enable[-1]
    if final <= 0:
        raise MeasurementError(f"enable ends at {final:.3g}, the reference never steps on")
    rising = np.flatnonzero(enable > OFF_SHARE * final)
    if rising[0] < 2:
        raise MeasurementError("the record starts with the reference already on")
    off = slice(0, rising[0])
    return float(np.trapezoid(idd[off], time[off]) / (time[off][-1] - time[0]))


def wake(t, enable, idd, min_current):
    """Settling in us from the enable reaching 90% until idd stays within 5% of its final value."""
    # the start-up settling, with the enable in place of the supply ramp
    return settle.settling(t, enable, idd, min_current)
