import os
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, post, twoport  # noqa: E402

FREQ = np.array([1e9, 2e9, 3e9])


def attenuators(levels):
    """Matched attenuators, S21 = S12 = level, whose mu is 1/level^2."""
    level = np.asarray(levels, dtype=complex)
    zero = np.zeros(level.size, dtype=complex)
    return zero, level, level, zero


# mu

def test_matched_attenuator():
    # 3 dB each way: mu = 1 / |S21|^2 = 2
    assert twoport.mu(0, 0.5 ** 0.5, 0.5 ** 0.5, 0) == pytest.approx(2.0, rel=1e-12)


def test_complex_known_answer():
    # delta = -0.2 + 0.25j and S22 - delta conj(S11) = 0.375 - 0.1j, worked by hand. Dropping the
    # conjugate gives 0.90 and a plus sign in delta gives 1.58.
    expected = 0.75 / (abs(0.375 - 0.1j) + 0.2)
    assert twoport.mu(0.5j, 0.1, 2, 0.5) == pytest.approx(expected, rel=1e-12)


def test_negative_input_resistance_is_unstable():
    assert twoport.mu(1.2, 0.01, 2, 0.1) < 0


def test_matched_unilateral_is_infinite():
    assert twoport.mu(0, 0, 3, 0) == np.inf


def test_undefined_mu_fails():
    with pytest.raises(MeasurementError, match="undefined"):
        twoport.mu(1, 0, 3, 0)


# least mu

@pytest.mark.parametrize("levels, where", [
    ([0.5, 0.9, 0.7], 2e9),
    ([0.7, 0.9, 0.5], 2e9),
    ([0.5, 0.7, 0.9], 3e9),
    ([0.9, 0.7, 0.5], 1e9),
])
def test_least_mu_picks_the_worst(levels, where):
    least, frequency = twoport.least_mu(FREQ, *attenuators(levels), 1e9, 3e9)
    assert least == pytest.approx(1 / max(levels) ** 2, rel=1e-12)
    assert frequency == where


def test_least_mu_keeps_to_the_band():
    least, frequency = twoport.least_mu(FREQ, *attenuators([0.5, 0.7, 0.9]), 1e9, 2.5e9)
    assert (least, frequency) == (pytest.approx(1 / 0.49), 2e9)


@pytest.mark.parametrize("f_lo, f_hi", [(0.5e9, 3e9), (1e9, 4e9), (2e9, 2e9)])
def test_band_outside_the_sweep_fails(f_lo, f_hi):
    with pytest.raises(MeasurementError):
        twoport.least_mu(FREQ, *attenuators([0.5, 0.7, 0.9]), f_lo, f_hi)


def test_short_vector_fails():
    s11, s12, s21, s22 = attenuators([0.5, 0.7, 0.9])
    with pytest.raises(MeasurementError, match="points"):
        twoport.least_mu(FREQ, s11, s12[:2], s21, s22, 1e9, 3e9)


# output impedance and levels

@pytest.mark.parametrize("s, expected", [(1 / 3, 200), (1j, 100j), (-1j, -100j), (-1 / 3, 50)])
def test_impedance(s, expected):
    assert twoport.impedance(s, 100) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("s, z0", [(1, 100), (0.2, 0), (0.2, -50)])
def test_impossible_impedance_fails(s, z0):
    with pytest.raises(MeasurementError):
        twoport.impedance(s, z0)


def test_at_interpolates_inside_the_sweep():
    s = np.array([0.1, 0.3 + 0.2j, 0.5])
    assert twoport.at(FREQ, s, 2.5e9) == pytest.approx(0.4 + 0.1j)
    with pytest.raises(MeasurementError, match="outside"):
        twoport.at(FREQ, s, 3.5e9)


def test_db():
    assert twoport.db(-0.1j) == pytest.approx(-20)
    with pytest.raises(MeasurementError):
        twoport.db(0)


# the sparam bench's post

def write_sparam(path, freq, s):
    names = ("s11", "s12", "s21", "s22")
    header = "frequency " + " ".join(f"{name} {name}" for name in names)
    rows = [" ".join([f"{f:.10e}"] + [f"{v.real:.10e} {v.imag:.10e}" for v in values])
            for f, *values in zip(freq, *s)]
    path.write_text("\n".join([header, *rows]) + "\n")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setitem(os.environ, "SIGNOFF_DIR", str(folder))
    status = post.main(["sparam", "--z0", "100", "--f-lo", "1e9", "--f-hi", "3e9"])
    return status, capsys.readouterr()


def test_post_prints_the_figures(tmp_path, monkeypatch, capsys):
    freq = np.array([1e9, 1.96e9, 3e9])
    _, s12, s21, _ = attenuators([0.5, 0.9, 0.7])
    s11, s22 = np.full(3, 0.1, dtype=complex), np.full(3, 1 / 3, dtype=complex)
    write_sparam(tmp_path / "sparam.txt", freq, (s11, s12, s21, s22))
    write_sparam(tmp_path / "sparam_loaded.txt", freq, attenuators([0.2, 0.4, 0.8]))
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    lines = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(lines["s12_db"]) == pytest.approx(20 * np.log10(0.9), abs=1e-5)
    assert float(lines["zout_re_ohm"]) == pytest.approx(200, rel=1e-5)
    assert float(lines["zout_im_ohm"]) == pytest.approx(0, abs=1e-6)
    assert float(lines["mu_min_loaded"]) == pytest.approx(1 / 0.64, rel=1e-5)
    assert float(lines["mu_min_loaded_ghz"]) == 3


def test_post_without_the_loaded_run_fails(tmp_path, monkeypatch, capsys):
    write_sparam(tmp_path / "sparam.txt", FREQ, [np.full(3, 0.1 + 0.1j)] * 4)
    status, output = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "sparam_loaded.txt" in output.err
