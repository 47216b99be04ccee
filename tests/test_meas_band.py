import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, band  # noqa: E402
from test_meas_post import figures, write_wrdata  # noqa: E402
from meas import post  # noqa: E402

BOLTZMANN = 1.380649e-23
FREQ = np.arange(1.6e9, 2.5e9 + 1, 5e6)


def tank(f0, gain, q=12):
    """A parallel tank's response, gain at f0 in linear units."""
    return gain / (1 + 1j * q * (FREQ / f0 - f0 / FREQ))


def curves_of(centres, gain=10):
    return {code: band.gain_curve(FREQ, tank(f0, gain), np.ones(FREQ.size)) for code, f0 in centres.items()}


# pure functions

def test_best_code_at_each_frequency():
    curves = curves_of({0: 2.2e9, 1: 2.0e9, 2: 1.8e9})
    assert band.best(curves, 2.19e9)[0] == 0
    assert band.best(curves, 2.0e9) == (1, pytest.approx(20, abs=1e-3))
    assert band.best(curves, 1.81e9)[0] == 2


def test_best_outside_sweep_raises():
    with pytest.raises(MeasurementError, match="outside the sweep"):
        band.best(curves_of({0: 2.0e9}), 2.6e9)


def test_falls():
    assert band.falls({0: 2.2e9, 1: 2.1e9, 2: 2.0e9}) == 1
    assert band.falls({0: 2.2e9, 1: 2.0e9, 2: 2.05e9}) == 0


def test_step_between_close_peaks_is_small():
    # Peaks 20 MHz apart with a Q of 12 leave a dip of a few hundredths of a dB.
    centres = {code: 2.2e9 - code * 20e6 for code in range(21)}
    curves = curves_of(centres)
    levels = {code: 20.0 for code in centres}
    assert band.worst_step_db(curves, levels) < 0.1


def test_step_across_a_gap():
    # A missing 160 MHz of peaks leaves the band between them far below either peak.
    centres = {0: 2.3e9, 1: 2.14e9, 2: 1.98e9, 3: 1.82e9, 4: 1.7e9}
    curves = curves_of(centres)
    levels = {code: 20.0 for code in centres}
    assert band.worst_step_db(curves, levels) > 1


def test_cancellation_from_peaks():
    # a quarter of the loss cancelled raises the gain by 4/3
    assert band.cancellation(20.0, 20.0 + 20 * np.log10(4 / 3)) == pytest.approx(0.25)


# the post-processor

@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def write_band(folder, step=38e6, skip=None):
    vin = np.full(FREQ.size, 0.1 + 0.0j)
    noise_freq = np.linspace(1.65e9, 2.4e9, 31)
    for code in range(16):
        if code == skip:
            continue
        f0 = 2.3e9 - code * step
        zin = np.full(FREQ.size, 55.0 + 5j)
        write_wrdata(folder / f"band_ac{code}.txt",
                     {"frequency": FREQ, "vin": vin, "vout": vin * tank(f0, 10), "zin": zin})
        # a noise factor of 2 everywhere
        inoise = np.full(noise_freq.size, np.sqrt(2 * 4 * BOLTZMANN * 290 * 50))
        write_wrdata(folder / f"band_noise{code}.txt", {"frequency": noise_freq, "inoise": inoise})
        for qcode, gain in ((0, 8), (7, 10)):
            write_wrdata(folder / f"band_q{qcode}_{code}.txt",
                         {"frequency": FREQ, "vin": vin, "vout": vin * tank(f0, gain)})


def test_band(run_dir, capsys):
    write_band(run_dir)
    assert post.main(["band"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["peak_ghz_t0"] == pytest.approx(2.3, abs=1e-3)
    assert found["peak_ghz_t15"] == pytest.approx(2.3 - 15 * 0.038, abs=1e-3)
    assert found["tune_falls"] == 1
    assert found["band_gain_196_db"] > 19
    assert found["band_nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-3)
    assert found["band_s11_max_db"] == pytest.approx(20 * np.log10(abs((55 + 5j - 50) / (105 + 5j))), abs=1e-3)
    assert found["cancellation_max"] == pytest.approx(0.2, abs=1e-3)
    assert found["tune_step_db"] < 1


def test_band_missing_code_fails(run_dir, capsys):
    write_band(run_dir, skip=9)
    assert post.main(["band"]) == 1
    assert "band_ac9.txt" in capsys.readouterr().err


def test_band_peak_off_the_sweep_fails(run_dir, capsys):
    # codes that tune below the sweep leave their peak at its end
    write_band(run_dir, step=70e6)
    assert post.main(["band"]) == 1
    assert "end of the sweep" in capsys.readouterr().err
