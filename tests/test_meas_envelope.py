import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import signals  # noqa: E402
from meas import MeasurementError, envelope  # noqa: E402

FREQ = 1.96e9
KICK_END = 1e-9


def adaptive_grid(t_stop):
    return signals.adaptive_grid(t_stop, 25e-12, seed=3, spread=0.6)


def ringing(time, amplitude):
    """Ringing after the kick, with the kick itself as a large pulse before KICK_END."""
    after = np.clip(time - KICK_END, 0, None)
    v = amplitude(after) * np.sin(2 * np.pi * FREQ * after + 0.3)
    return np.where(time < KICK_END, 0.5 * np.sin(np.pi * time / KICK_END), v)


def decaying(halving):
    return lambda after: 0.05 * np.exp(-after * math.log(2) / halving)


@pytest.mark.parametrize("halving", [0.5e-9, 2e-9, 4.5e-9])
def test_known_halving(halving):
    time = adaptive_grid(KICK_END + 12 * halving)
    v = ringing(time, decaying(halving))
    assert envelope.halving_ns(time, v, KICK_END) == pytest.approx(halving * 1e9, rel=0.01)


def test_halving_with_offset():
    time = adaptive_grid(30e-9)
    v = ringing(time, decaying(2e-9)) + 0.004
    assert envelope.halving_ns(time, v, KICK_END) == pytest.approx(2.0, rel=0.01)


def test_halving_with_numerical_floor():
    # Decays far below the floor, then only noise is left to the end of the record.
    time = adaptive_grid(60e-9)
    noise = 1e-8 * np.random.default_rng(4).standard_normal(time.size)
    v = ringing(time, decaying(1e-9)) + noise
    assert envelope.halving_ns(time, v, KICK_END) == pytest.approx(1.0, rel=0.01)


@pytest.mark.parametrize("amplitude, reason", [
    (lambda after: 0.001 * np.exp(after * math.log(2) / 3e-9), "grows or holds"),
    (lambda after: np.full(after.shape, 0.05), "grows or holds|halvings between"),
    (lambda after: 0.05 * np.exp(-after * math.log(2) / 1e-9) + 2e-4, "last third"),
    (lambda after: 0.05 * np.exp(-after * math.log(2) / 1e-9)
     + 1e-6 * np.exp(after * math.log(2) / 3e-9), "last third"),
    (decaying(8e-9), "halvings between"),
])
def test_no_figure(amplitude, reason):
    time = adaptive_grid(25e-9)
    result = envelope.decay(time, ringing(time, amplitude), KICK_END)
    assert result.halving_ns is None
    assert result.reason
    assert envelope.halving_ns(time, ringing(time, amplitude), KICK_END) is None
    assert any(part in result.reason for part in reason.split("|"))


def test_too_few_half_cycles():
    time = adaptive_grid(KICK_END + 1.2e-9)
    assert envelope.halving_ns(time, ringing(time, decaying(0.2e-9)), KICK_END) is None


def test_start_after_record_raises():
    time = adaptive_grid(10e-9)
    with pytest.raises(MeasurementError, match="after t_start"):
        envelope.halving_ns(time, ringing(time, decaying(1e-9)), 11e-9)


def test_unequal_lengths_raise():
    time = adaptive_grid(10e-9)
    with pytest.raises(MeasurementError, match="points"):
        envelope.halving_ns(time, np.zeros(time.size - 1), KICK_END)
