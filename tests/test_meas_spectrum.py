import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from signals import adaptive_grid  # noqa: E402
from meas import MeasurementError, spectrum  # noqa: E402

F1 = 1.95e9
F2 = 1.97e9
T_START = 10e-9
T_STOP = 110e-9


TIME = adaptive_grid(120e-9, 16e-12, seed=1)


def cosine(amplitude, frequency, phase=0.0):
    return amplitude * np.cos(2 * np.pi * frequency * TIME + phase)


# single tones

def test_tone_amplitude_and_phase():
    v = cosine(0.3, 2e9, 0.7) + cosine(0.05, 4e9, -1.0) + 0.01
    assert spectrum.tone(TIME, v, 2e9, 10e-9, 60e-9) == pytest.approx(0.3 * np.exp(0.7j), abs=1e-5)
    assert spectrum.tone(TIME, v, 4e9, 10e-9, 60e-9) == pytest.approx(0.05 * np.exp(-1j), abs=1e-5)


def test_tone_window_not_whole_periods_raises():
    v = cosine(0.3, 2e9)
    with pytest.raises(MeasurementError, match="not a whole number"):
        spectrum.tone(TIME, v, 2e9, 10e-9, 60.1e-9)


def test_tone_window_outside_record_raises():
    v = cosine(0.3, 2e9)
    with pytest.raises(MeasurementError, match="outside the record"):
        spectrum.tone(TIME, v, 2e9, 80e-9, 130e-9)


def test_tone_short_input_raises():
    with pytest.raises(MeasurementError, match="has 3 points"):
        spectrum.tone(TIME, np.zeros(3), 2e9, 10e-9, 60e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_tran_gain(order):
    vin = cosine(0.01, 1.96e9)
    vout = cosine(0.08, 1.96e9, 1.9) + cosine(0.02, 3.92e9)
    pair = (vin, vout)[::order]
    gain = spectrum.tran_gain_db(TIME, *pair, 1.96e9, 20e-9, 70e-9)
    assert gain == pytest.approx(order * 20 * np.log10(8), abs=1e-4)


# two tones

def two_tone(amplitude, linear, cubic, fifth=0.0):
    x = cosine(amplitude, F1) + cosine(amplitude, F2)
    return linear * x + cubic * x**3 + fifth * x**5


def test_iip3_of_cubic():
    amplitude, linear, cubic = 0.01, 10.0, -40.0
    vout = two_tone(amplitude, linear, cubic)

    # fundamental and IM3 amplitudes of a1 x + a3 x^3 for two equal tones
    fundamental = linear * amplitude + 9 / 4 * cubic * amplitude**3
    im3 = 3 / 4 * abs(cubic) * amplitude**3
    expected = -30 + 10 * np.log10(abs(fundamental) / im3)
    assert expected == pytest.approx(5.225, abs=1e-3)
    assert spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_STOP) == pytest.approx(expected, abs=0.01)


def test_iip3_scales_with_input_power():
    vout = two_tone(0.01, 10.0, -40.0)
    first = spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_STOP)
    second = spectrum.iip3_dbm(TIME, vout, F1, F2, -20, T_START, T_STOP)
    assert second - first == pytest.approx(10, abs=1e-9)


@pytest.mark.parametrize("im3_low, im3_high, expected", [
    (1e-4, 4e-4, -30 + 10 * np.log10(0.2 / 4e-4)),
    (4e-4, 1e-4, -30 + 10 * np.log10(0.1 / 4e-4)),
])
def test_iip3_takes_the_worse_side(im3_low, im3_high, expected):
    # Unequal fundamentals (0.1 V at f1, 0.2 V at f2) catch a side mix-up.
    vout = (cosine(0.1, F1, 0.4) + cosine(0.2, F2, -2.0)
            + cosine(im3_low, 2 * F1 - F2, 1.0) + cosine(im3_high, 2 * F2 - F1, 2.5))
    assert spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_STOP) == pytest.approx(expected, abs=1e-3)


def test_iip3_of_linear_signal_raises():
    vout = two_tone(0.01, 10.0, 0.0)
    with pytest.raises(MeasurementError, match="above the floor"):
        spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_STOP)


def test_iip3_buried_in_noise_raises():
    noise = 1e-5 * np.random.default_rng(2).standard_normal(TIME.size)
    vout = two_tone(0.01, 10.0, -0.4) + noise
    with pytest.raises(MeasurementError, match="above the floor"):
        spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_STOP)


def test_iip3_window_not_coherent_raises():
    # 50 ns holds 97.5 periods of 1.95 GHz
    vout = two_tone(0.01, 10.0, -40.0)
    with pytest.raises(MeasurementError, match="not a whole number"):
        spectrum.iip3_dbm(TIME, vout, F1, F2, -30, T_START, T_START + 50e-9)


def test_iip3_window_without_floor_bins_raises():
    vout = two_tone(0.01, 10.0, -40.0)
    with pytest.raises(MeasurementError, match="two periods of the tone spacing"):
        spectrum.iip3_dbm(TIME, vout, 1.94e9, 1.96e9, -30, T_START, T_START + 50e-9)


# IM3 slope

LINEAR, CUBIC, FIFTH = 10.0, -40.0, 3e4


def tone_amplitude(pin_dbm):
    """10 mV a tone at -30 dBm, as in the two-tone tests above."""
    return 0.01 * 10 ** ((pin_dbm + 30) / 20)


def fifth_order_iip3(pin_dbm):
    # fundamental and IM3 amplitudes of a1 x + a3 x^3 + a5 x^5 for two equal tones
    amplitude = tone_amplitude(pin_dbm)
    fundamental = LINEAR * amplitude + 9 / 4 * CUBIC * amplitude**3 + 25 / 4 * FIFTH * amplitude**5
    im3 = abs(3 / 4 * CUBIC * amplitude**3 + 25 / 8 * FIFTH * amplitude**5)
    return pin_dbm + 10 * np.log10(abs(fundamental) / im3)


def measured_iip3(pin_dbm, label_dbm=None):
    vout = two_tone(tone_amplitude(pin_dbm), LINEAR, CUBIC, FIFTH)
    label = pin_dbm if label_dbm is None else label_dbm
    return spectrum.iip3_dbm(TIME, vout, F1, F2, label, T_START, T_STOP)


@pytest.mark.parametrize("high, low, holds", [(-30, -35, False), (-35, -40, True), (-40, -45, True)])
def test_im3_slope_of_fifth_order(high, low, holds):
    # The fifth-order term lifts the IIP3 by 1.2 dB between -35 and -30 dBm (slope 2.53).
    expected = 3 - 2 * (fifth_order_iip3(high) - fifth_order_iip3(low)) / (high - low)
    figures = {pin: measured_iip3(pin) for pin in (high, low)}
    for first, second in ((high, low), (low, high)):
        slope = spectrum.im3_slope(first, figures[first], second, figures[second])
        assert slope.db_per_db == pytest.approx(expected, abs=0.01)
        assert (slope.reason == "") == holds
    if not holds:
        assert slope.reason == "IM3 grows 2.53 dB per dB between -35 and -30 dBm, not 3 within 0.2"


def test_im3_slope_of_pure_cubic():
    figures = [spectrum.iip3_dbm(TIME, two_tone(tone_amplitude(pin), LINEAR, CUBIC), F1, F2, pin,
                                 T_START, T_STOP) for pin in (-30, -35)]
    slope = spectrum.im3_slope(-30, figures[0], -35, figures[1])
    assert slope.db_per_db == pytest.approx(3, abs=0.01)
    assert slope.reason == ""


def test_im3_slope_of_swapped_runs_refuses():
    # The -45 dBm record read as the -40 dBm run and the other way round.
    slope = spectrum.im3_slope(-40, measured_iip3(-45, label_dbm=-40),
                               -45, measured_iip3(-40, label_dbm=-45))
    assert slope.db_per_db == pytest.approx(-1, abs=0.05)
    assert "not 3 within 0.2" in slope.reason


@pytest.mark.parametrize("slope_error, holds", [(0.19, True), (-0.19, True), (0.21, False), (-0.21, False)])
def test_im3_slope_tolerance(slope_error, holds):
    # IIP3 = pin + (fundamental - IM3) / 2, so IM3 slope 3 + e moves it by -e / 2 per dB
    slope = spectrum.im3_slope(-40, -5 - slope_error * 2.5, -45, -5.0)
    assert slope.db_per_db == pytest.approx(3 + slope_error, abs=1e-9)
    assert (slope.reason == "") == holds


def test_im3_slope_of_one_level_raises():
    with pytest.raises(MeasurementError, match="both runs are at -40 dBm"):
        spectrum.im3_slope(-40, -5.0, -40, -5.1)


def test_im3_slope_of_nan_raises():
    with pytest.raises(MeasurementError, match="must be finite"):
        spectrum.im3_slope(-40, float("nan"), -45, -5.0)


# 1 dB compression

def cubic_gain_db(pin_dbm, linear, cubic):
    """Gain of linear x + cubic x^3 for a tone of vin = EMF / 2, EMF that of pin_dbm from 50 ohm."""
    vin = np.sqrt(0.4 * 10 ** (np.asarray(pin_dbm) / 10)) / 2
    return 20 * np.log10(np.abs(linear + 3 / 4 * cubic * vin**2))


def cubic_compression_dbm(linear, cubic):
    vin = np.sqrt(4 * linear * (1 - 10 ** (-1 / 20)) / (3 * -cubic))
    return 10 * np.log10((2 * vin) ** 2 / 0.4)


LEVELS = np.concatenate([[-40], np.arange(-30, 1)])


@pytest.mark.parametrize("order", [1, -1])
def test_compression_of_cubic(order):
    # 1 dB steps on a convex curve leave the interpolation about 0.02 dB early
    expected = cubic_compression_dbm(10.0, -400.0)
    assert expected == pytest.approx(-14.41, abs=0.01)
    pins = LEVELS[::order]
    result = spectrum.compression_dbm(pins, cubic_gain_db(pins, 10.0, -400.0))
    assert result.pin_dbm == pytest.approx(expected, abs=0.05)
    assert result.small_signal_db == pytest.approx(cubic_gain_db(-40, 10.0, -400.0), abs=1e-9)
    assert result.reason == ""


def test_compression_scales_with_cubic():
    # a cubic twice as strong compresses 3 dB lower
    first = spectrum.compression_dbm(LEVELS, cubic_gain_db(LEVELS, 10.0, -400.0)).pin_dbm
    second = spectrum.compression_dbm(LEVELS, cubic_gain_db(LEVELS, 10.0, -800.0)).pin_dbm
    assert first - second == pytest.approx(10 * np.log10(2), abs=0.05)


def test_compression_after_expansion():
    # gain rising 0.5 dB before it falls; the drop counts from the lowest level
    pins = np.array([-40.0, -20, -15, -10, -5])
    gains = np.array([20.0, 20.3, 20.5, 19.5, 18.0])
    result = spectrum.compression_dbm(pins, gains)
    assert result.pin_dbm == pytest.approx(-10 + 5 / 3, abs=1e-9)
    assert result.largest_drop_db == pytest.approx(2.0)


def test_expansion_has_no_compression_point():
    result = spectrum.compression_dbm(LEVELS, cubic_gain_db(LEVELS, 10.0, 400.0))
    assert result.pin_dbm is None
    assert result.reason.startswith("the gain fell only ")
    assert result.reason.endswith(" dB up to 0 dBm")


@pytest.mark.parametrize("pins, gains, message", [
    ([-40, -30], [20.0, 19.0], "at least 3 levels"),
    ([-40, -30, -30], [20.0, 19.5, 18.0], "appears twice"),
    ([-40, -30, -20], [20.0, 19.5], "do not pair up"),
    ([-40, -30, -20], [20.0, float("nan"), 18.0], "must be finite"),
])
def test_compression_of_garbled_sweep_raises(pins, gains, message):
    with pytest.raises(MeasurementError, match=message):
        spectrum.compression_dbm(pins, gains)
