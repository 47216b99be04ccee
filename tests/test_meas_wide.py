import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from meas import MeasurementError, post, rf  # noqa: E402
from test_meas_post import figures, run_dir, write_wrdata  # noqa: E402,F401

BOLTZMANN = 1.380649e-23
FREQ = np.linspace(0.5e9, 7e9, 14)


# band minimum of the gain

def test_gain_min_of_known_curve():
    vin = np.full(FREQ.size, 0.2 + 0.1j)
    vout = 5 * vin
    vout[FREQ == 4e9] = 2 * vin[0]
    assert rf.gain_min_db(FREQ, vout, vin, 0.8e9, 6e9) == pytest.approx(20 * math.log10(2))
    assert rf.gain_min_db(FREQ, vin, vout, 0.8e9, 6e9) == pytest.approx(20 * math.log10(0.2))


@pytest.mark.parametrize("low_first", [True, False])
def test_gain_min_picks_the_worst_of_two(low_first):
    vin = np.ones(FREQ.size, complex)
    vout = np.full(FREQ.size, 6 + 0j)
    first, second = (3, 4) if low_first else (4, 3)
    vout[FREQ == 2e9] = first
    vout[FREQ == 5e9] = second
    assert rf.gain_min_db(FREQ, vout, vin, 0.8e9, 6e9) == pytest.approx(20 * math.log10(3))


def test_gain_min_ignores_points_outside_and_interpolates_edges():
    # 1 outside the band at 0.5 GHz, 10 from 1 GHz up: the edge at 0.8 GHz reads 6.4
    freq = np.array([0.5e9, 1e9, 3e9, 6.5e9])
    vout = np.array([1, 10, 10, 10], complex)
    assert rf.gain_min_db(freq, vout, np.ones(4), 0.8e9, 6e9) == pytest.approx(20 * math.log10(6.4))


@pytest.mark.parametrize("low, high", [(0.4e9, 6e9), (0.8e9, 7.5e9), (6e9, 0.8e9)])
def test_gain_min_band_not_covered_raises(low, high):
    with pytest.raises(MeasurementError):
        rf.gain_min_db(FREQ, np.ones(FREQ.size, complex), np.ones(FREQ.size), low, high)


# band maximum of the noise figure

def density(factor):
    return np.sqrt(np.asarray(factor) * 4 * BOLTZMANN * 290 * 50)


def test_nf_max_of_known_factors():
    factors = np.full(FREQ.size, 2.0)
    factors[FREQ == 1e9] = 3.0
    assert rf.nf_max_db(FREQ, density(factors), 0.8e9, 6e9) == pytest.approx(10 * math.log10(3))

    # 9 at 0.5 GHz, outside the band, still pulls the 0.8 GHz edge up to 5.4
    factors[0] = 9.0
    assert rf.nf_max_db(FREQ, density(factors), 0.8e9, 6e9) == pytest.approx(10 * math.log10(5.4))


@pytest.mark.parametrize("order", [(2.5, 4.0), (4.0, 2.5)])
def test_nf_max_picks_the_worst_of_two(order):
    factors = np.full(FREQ.size, 2.0)
    factors[FREQ == 2e9], factors[FREQ == 5e9] = order
    assert rf.nf_max_db(FREQ, density(factors), 0.8e9, 6e9) == pytest.approx(10 * math.log10(4))


@pytest.mark.parametrize("inoise", [np.zeros(FREQ.size), density(np.full(FREQ.size, 0.5))])
def test_nf_max_bad_density_raises(inoise):
    with pytest.raises(MeasurementError):
        rf.nf_max_db(FREQ, inoise, 0.8e9, 6e9)


# the wideband benches' figures

def write_wide_ac(folder, pads=True):
    freq = np.linspace(0.5e9, 7e9, 66)
    vin = np.full(freq.size, 0.1 + 0.02j)
    gain = 6 / (1 + 1j * freq / 12e9)
    write_wrdata(folder / "wide_ac.txt", {"frequency": freq, "vin": vin, "vout": gain * vin,
                                          "zin": np.full(freq.size, 75 + 0j),
                                          "coupling": -0.9 + 0.05j * freq / 6e9})
    for code, scale in ((0, 0.5), (7, 1.5)):
        write_wrdata(folder / f"ac_code{code}.txt",
                     {"frequency": freq, "vin": vin, "vout": scale * gain * vin,
                      "zin": np.full(freq.size, 50 + 0j)})
    if pads:
        write_wrdata(folder / "ac_pads.txt", {"frequency": freq, "zin": np.full(freq.size, 100 + 0j)})


def test_wide_ac(run_dir, capsys):
    write_wide_ac(run_dir)
    assert post.main(["wide_ac"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_min_db"] == pytest.approx(20 * math.log10(6 / abs(1 + 0.5j)), abs=1e-3)
    assert values["gain_2g_db"] == pytest.approx(20 * math.log10(6 / abs(1 + 1j / 6)), abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(25 / 125), abs=1e-3)
    assert values["s11_pads_max_db"] == pytest.approx(20 * math.log10(50 / 150), abs=1e-3)
    assert values["coupling_min"] == pytest.approx(0.9, abs=1e-3)
    assert values["gain_span_db"] == pytest.approx(20 * math.log10(3), abs=1e-3)


def test_wide_ac_without_pad_sweep_fails(run_dir, capsys):
    write_wide_ac(run_dir, pads=False)
    assert post.main(["wide_ac"]) == 1
    assert "ac_pads.txt" in capsys.readouterr().err


def test_wide_noise(run_dir, capsys):
    freq = np.linspace(0.7e9, 6.5e9, 30)
    factors = 2 + (freq < 1e9)
    write_wrdata(run_dir / "wide_noise.txt", {"frequency": freq, "inoise": density(factors)})
    assert post.main(["wide_noise"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["nf_max_db"] == pytest.approx(10 * math.log10(3), abs=1e-4)
    assert values["nf_2g_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


# return after a kick

from meas import envelope  # noqa: E402

TIME = np.linspace(0, 20e-9, 20001)


def test_fall_of_an_exponential():
    # 5 mV falling with a 0.5 ns time constant from 2 ns halves in 0.5 ln 2 ns
    values = np.where(TIME < 2e-9, 0.0, 5e-3 * np.exp(-(TIME - 2e-9) / 0.5e-9))
    result = envelope.fall(TIME, values, 2e-9)
    assert result.halving_ns == pytest.approx(0.5 * math.log(2), abs=2e-3)
    assert result.largest == pytest.approx(5e-3, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_fall_of_ringing_follows_its_envelope(sign):
    # a 3 GHz ringing whose envelope halves every 1 ns, on a 40 mV settled level
    values = 0.04 + sign * 2e-3 * np.exp(-TIME * math.log(2) / 1e-9) * np.cos(2 * math.pi * 3e9 * TIME)
    result = envelope.fall(TIME, values, 0.0)
    assert result.halving_ns == pytest.approx(1.0, abs=0.2)


def test_fall_of_growing_ringing_gives_no_figure():
    values = 1e-3 * np.exp(TIME / 5e-9) * np.sin(2 * math.pi * 3e9 * TIME)
    assert envelope.fall(TIME, values, 0.0).halving_ns is None


def test_fall_without_response_fails():
    with pytest.raises(MeasurementError):
        envelope.fall(TIME, np.zeros(TIME.size), 2e-9)


def test_decay_post(run_dir, capsys):
    values = np.where(TIME < 2e-9, 0.0, 4e-3 * np.exp(-(TIME - 2e-9) / 1e-9))
    write_wrdata(run_dir / "decay.txt", {"time": TIME, "vout": values})
    assert post.main(["decay", "--t-start", "2e-9"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["halving_ns"] == pytest.approx(math.log(2), abs=2e-3)
    assert values["kick_peak_mv"] == pytest.approx(4.0, rel=1e-3)


def test_decay_post_garbled_record_fails(run_dir, capsys):
    (run_dir / "decay.txt").write_text(" time vout\n 1e-9\n")
    assert post.main(["decay", "--t-start", "2e-9"]) == 1
