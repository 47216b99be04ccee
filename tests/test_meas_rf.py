import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, rf  # noqa: E402

BOLTZMANN = 1.380649e-23


# gain

def test_gain_of_known_ratio():
    freq = np.array([1.9e9, 1.95e9, 2.0e9])
    vin = np.array([0.5 + 0.5j, 0.2 - 0.1j, 1.0])
    ratio = 8 * np.exp(1j * np.array([0.3, -1.2, 2.0]))
    assert rf.gain_db(freq, ratio * vin, vin, f0=1.95e9) == pytest.approx(20 * np.log10(8), abs=1e-9)
    assert rf.gain_db(freq, vin, ratio * vin, f0=1.95e9) == pytest.approx(-20 * np.log10(8), abs=1e-9)


def test_gain_interpolates_the_complex_ratio():
    # Halfway between 10 and 10j the complex ratio is 5 + 5j, |5 + 5j| = 7.07.
    freq = np.array([1.9e9, 2.02e9])
    vin = np.ones(2, dtype=complex)
    vout = np.array([10, 10j])
    assert rf.gain_db(freq, vout, vin, f0=1.96e9) == pytest.approx(20 * np.log10(abs(5 + 5j)), abs=1e-9)


def test_gain_outside_sweep_raises():
    freq = np.array([1.0e9, 1.9e9])
    with pytest.raises(MeasurementError, match="outside the sweep"):
        rf.gain_db(freq, np.ones(2), np.ones(2))


def test_gain_with_zero_input_raises():
    freq = np.array([1.9e9, 2.0e9])
    with pytest.raises(MeasurementError, match="vin is zero"):
        rf.gain_db(freq, np.ones(2), np.array([1, 0]))


# input match

def test_s11_of_known_loads():
    freq = np.array([1.9e9, 1.95e9, 2.0e9, 2.05e9])
    s11 = rf.s11_db(freq, np.array([50, 100, 25, 50 + 50j]))
    assert s11[0] < -100
    assert s11[1] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert s11[2] == pytest.approx(20 * np.log10(1 / 3), abs=1e-9)
    assert s11[3] == pytest.approx(20 * np.log10(50 / abs(100 + 50j)), abs=1e-9)


def test_s11_reference_impedance():
    assert rf.s11_db(np.array([2e9]), np.array([100]), z0=100)[0] < -100


BAND_FREQ = np.linspace(1.7e9, 2.2e9, 11)


@pytest.mark.parametrize("bad", [2, 8])
def test_s11_max_picks_the_worst_point(bad):
    # 100 ohm at 1.8 GHz or at 2.1 GHz, 60 ohm at the other edge
    zin = np.full(BAND_FREQ.size, 50.0)
    zin[bad] = 100
    zin[10 - bad] = 60
    assert rf.s11_max_db(BAND_FREQ, zin) == pytest.approx(20 * np.log10(1 / 3), abs=1e-6)


def test_s11_max_ignores_points_outside_the_band():
    zin = np.full(BAND_FREQ.size, 60.0)
    zin[[0, 10]] = 5
    assert rf.s11_max_db(BAND_FREQ, zin) == pytest.approx(20 * np.log10(10 / 110), abs=1e-6)


def test_s11_max_interpolates_band_edges():
    # Points at 1.75 and 1.85 GHz only, so the 1.8 GHz edge lies between them.
    freq = np.array([1.75e9, 1.85e9, 2.2e9])
    zin = np.array([100, 50, 50])
    expected = 20 * np.log10(abs(0.5 * (1 / 3)))
    assert rf.s11_max_db(freq, zin) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("low, high", [(1.85e9, 2.2e9), (1.7e9, 2.05e9)])
def test_s11_max_band_not_covered_raises(low, high):
    freq = np.linspace(low, high, 8)
    with pytest.raises(MeasurementError, match="band edge"):
        rf.s11_max_db(freq, np.full(8, 50.0))


# noise figure

def test_nf_of_known_factor():
    freq = np.array([1.5e9, 1.9e9, 2.0e9, 2.5e9])
    factor = np.array([5.0, 2.0, 2.0, 7.0])
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * factor)
    assert rf.nf_db(freq, inoise) == pytest.approx(10 * np.log10(2), abs=1e-9)


def test_nf_interpolates_power_density():
    # Density squared moves linearly from F = 2 to F = 4, so F = 3 halfway.
    freq = np.array([1.9e9, 2.02e9])
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * np.array([2.0, 4.0]))
    assert rf.nf_db(freq, inoise) == pytest.approx(10 * np.log10(3), abs=1e-9)


def test_nf_source_resistance_and_temperature():
    freq = np.array([1.9e9, 2.0e9])
    inoise = np.full(2, np.sqrt(4 * BOLTZMANN * 300 * 200 * 1.5))
    assert rf.nf_db(freq, inoise, r_source=200, t0=300) == pytest.approx(10 * np.log10(1.5), abs=1e-9)


@pytest.mark.parametrize("inoise, message", [
    (np.full(2, np.sqrt(4 * BOLTZMANN * 290 * 50 * 0.5)), "below 1"),
    (np.array([1e-9, 0.0]), "positive"),
    (np.array([1e-9, -1e-9]), "positive"),
])
def test_nf_bad_density_raises(inoise, message):
    with pytest.raises(MeasurementError, match=message):
        rf.nf_db(np.array([1.9e9, 2.0e9]), inoise)


def test_nf_outside_sweep_raises():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        rf.nf_db(np.array([2.0e9, 3.0e9]), np.full(2, 1e-9))


# gain peak

def _resonance(freq, centre, quality, height=1.0):
    return height / (1 + 1j * quality * (freq / centre - centre / freq))


def test_peak_of_resonance():
    freq = np.arange(1.5e9, 2.5e9, 10e6)
    vin = np.full(freq.size, 0.5 + 0j)
    vout = 10 * _resonance(freq, 1.963e9, 4) * vin
    assert rf.peak_frequency(freq, vout, vin) == pytest.approx(1.963e9, abs=1e6)


@pytest.mark.parametrize("low, high, expected", [(1.0, 2.0, 2.3e9), (2.0, 1.0, 1.7e9)])
def test_peak_picks_the_higher_of_two(low, high, expected):
    freq = np.arange(1.5e9, 2.5e9, 10e6)
    vout = _resonance(freq, 1.7e9, 20, low) + _resonance(freq, 2.3e9, 20, high)
    assert rf.peak_frequency(freq, vout, np.ones(freq.size)) == pytest.approx(expected, abs=5e6)


def test_peak_at_sweep_edge_gives_none():
    freq = np.arange(1.5e9, 2.5e9, 10e6)
    vout = _resonance(freq, 3e9, 2)
    assert rf.peak_frequency(freq, vout, np.ones(freq.size)) is None


def test_unsorted_sweep_raises():
    with pytest.raises(MeasurementError, match="increase"):
        rf.peak_frequency(np.array([1e9, 3e9, 2e9]), np.ones(3), np.ones(3))
