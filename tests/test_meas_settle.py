import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from signals import adaptive_grid  # noqa: E402
from meas import MeasurementError, settle  # noqa: E402

CURRENT = 4e-3
TAU = 0.25e-6
ON = 0.8e-6


TIME = adaptive_grid(6e-6, 10e-9, seed=5)
VDD = 1.2 * np.clip(TIME / 1e-6, 0, 1)
AFTER = np.clip(TIME - ON, 0, None)
RISING = np.where(TIME > ON, CURRENT * (1 - np.exp(-AFTER / TAU)), 0.0)
FALLING = np.where(TIME > ON, CURRENT * (1 + 0.5 * np.exp(-AFTER / TAU)), 0.0)


# settling

@pytest.mark.parametrize("idd, expected", [
    (RISING, ON + TAU * math.log(20) - 0.9e-6),
    (FALLING, ON + TAU * math.log(10) - 0.9e-6),
])
def test_known_settling(idd, expected):
    assert settle.settle_us(TIME, VDD, idd, 1e-4) == pytest.approx(expected * 1e6, abs=0.002)


def test_settled_before_supply_is_up():
    idd = np.full(TIME.size, CURRENT)
    assert settle.settle_us(TIME, VDD, idd, 1e-4) == 0.0


@pytest.mark.parametrize("min_current, settles", [(1e-3, True), (10e-3, False)])
def test_minimum_current(min_current, settles):
    result = settle.settling(TIME, VDD, RISING, min_current)
    assert result.final_current == pytest.approx(CURRENT, rel=1e-6)
    assert (result.settle_us is not None) == settles
    if not settles:
        assert "below" in result.reason


def test_dead_circuit_gives_none():
    idd = np.full(TIME.size, 1e-9)
    assert settle.settle_us(TIME, VDD, idd, 1e-6) is None


def test_unsettled_at_end_gives_none():
    idd = CURRENT * np.exp(TIME / 1e-6)
    result = settle.settling(TIME, VDD, idd, 1e-6)
    assert result.settle_us is None
    assert "end of the record" in result.reason


def test_unequal_lengths_raise():
    with pytest.raises(MeasurementError, match="points"):
        settle.settle_us(TIME, VDD[:-1], RISING, 1e-4)


def test_decreasing_time_raises():
    time = TIME.copy()
    time[10], time[11] = time[11], time[10]
    with pytest.raises(MeasurementError, match="decrease"):
        settle.settle_us(time, VDD, RISING, 1e-4)


# power

def test_power_is_mean_of_product():
    # In-phase ripple adds 0.1 V * 1 mA / 2 to the 6 mW of the mean values.
    time = adaptive_grid(1.1e-6, 1e-9, seed=5)
    phase = 2 * np.pi * 20e6 * time
    vdd = 1.2 + 0.1 * np.sin(phase)
    idd = 5e-3 + 1e-3 * np.sin(phase)
    assert settle.power_mw(time, vdd, idd, 0.1e-6, 1.1e-6) == pytest.approx(6.05, abs=1e-3)


def test_power_window_edges_between_samples():
    time = np.array([0.0, 0.3e-6, 0.7e-6, 1.0e-6])
    idd = np.array([0.0, 3e-3, 7e-3, 10e-3])
    vdd = np.full(4, 1.0)
    assert settle.power_mw(time, vdd, idd, 0.1e-6, 0.9e-6) == pytest.approx(5.0, abs=1e-9)


def test_power_window_outside_record_raises():
    with pytest.raises(MeasurementError, match="outside the record"):
        settle.power_mw(TIME, VDD, RISING, 5e-6, 7e-6)
