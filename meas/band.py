"""Figures of the tune bank: the best tune code at each band frequency and the steps between codes."""

import numpy as np

from meas import MeasurementError, rf
from meas.arrays import interpolate, sweep

# receive band points at which the amplifier is judged with its best tune code
BAND = (1.805e9, 1.88e9, 1.96e9, 2.11e9, 2.17e9, 2.2e9)
# the band edge to edge, for the step between neighbouring peaks
GRID = np.linspace(1.805e9, 2.2e9, 80)


def gain_curve(freq, vout, vin):
    """Gain in dB at every sweep point."""
    freq, (vout, vin) = sweep(freq, {"vout": vout, "vin": vin})
    if np.any(vin == 0) or np.any(vout == 0):
        raise MeasurementError("vin or vout is zero at some sweep point")
    return freq, 20 * np.log10(np.abs(vout / vin))


def best(curves, f):
    """Tune code with the largest gain at f, and that gain; curves maps code to (freq, gain_db)."""
    gains = {}
    for code, (freq, level) in curves.items():
        rf.require_inside(freq, f, "band frequency")
        gains[code] = float(interpolate(freq, level, f))
    code = max(gains, key=gains.get)
    return code, gains[code]


def falls(peaks):
    """1 when the peak frequency falls at every step of the code, else 0; peaks maps code to Hz."""
    codes = sorted(peaks)
    return int(all(peaks[high] < peaks[low] for low, high in zip(codes, codes[1:])))


def worst_step_db(curves, levels, grid=GRID):
    """Largest drop, over the band, of the best code's gain below that code's own peak level."""
    worst = 0.0
    for f in grid:
        code, gain = best(curves, f)
        worst = max(worst, levels[code] - gain)
    return worst


def cancellation(peak_off_db, peak_on_db):
    """Q-cell cancellation x from the peak gains with the cell off and on, x = 1 - G_off/G_on."""
    return float(1 - 10 ** ((peak_off_db - peak_on_db) / 20))
