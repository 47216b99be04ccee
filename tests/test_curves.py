import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import curves  # noqa: E402
from signals import adaptive_grid  # noqa: E402
from test_meas_post import write_wrdata  # noqa: E402

CASES = Path(__file__).parent / "cases" / "meas"
BOLTZMANN = 1.380649e-23
PICTURES = ("gain_s11.png", "nf.png", "gain_code.png", "im3.png", "tune.png")
EXTRACTED = "* The cells of bench {bench}\n* pirqtank_core, extracted by Magic\n"

# two tones through a1 x + a3 x^3, 10 mV a tone at -40 dBm
LINEAR, CUBIC = 10.0, -265.0
TONE_40_DBM = 0.01


def set_gain_db(corner, code):
    return 20 + curves.CORNERS.index(corner) + 0.25 * code


def tank(freq):
    return 1 / (1 + 3j * (freq / 1.96e9 - 1.96e9 / freq))


def set_factor(freq):
    """Noise factor falling from 2.5 to 1.5 across the noise sweep."""
    return 2.5 - (freq - 1.71e9) / 0.5e9


def tone_amplitude(pin_dbm):
    return TONE_40_DBM * 10 ** ((pin_dbm + 40) / 20)


def cubic_iip3(pin_dbm):
    amplitude = tone_amplitude(pin_dbm)
    fundamental = LINEAR * amplitude + 9 / 4 * CUBIC * amplitude**3
    im3 = 3 / 4 * abs(CUBIC) * amplitude**3
    return pin_dbm + 10 * np.log10(abs(fundamental) / im3)


@pytest.fixture(scope="module")
def tones():
    return curves.read_settings(ROOT / "signoff" / "pirqtank.toml").tones


def corner_folder(run, bench, corner, layout):
    if layout == "run":
        spec = run / "spec"
    else:
        spec = run.with_name(f"{run.name}.sim.{bench}") / "spec"
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED.format(bench=bench))
    return folder


def write_run(run, tones, layout="run", iip3_in_table=None):
    """A run at every corner with the gains, noise factors and two-tone IIP3 set above."""
    freq = np.arange(1.5e9, 2.4e9 + 1, 10e6)
    vin = np.full(freq.size, 0.2 + 0.1j)
    zin = np.full(freq.size, 75 + 0j)
    noise_freq = np.linspace(1.71e9, 2.21e9, 51)
    inoise = np.sqrt(4 * BOLTZMANN * 290 * 50 * set_factor(noise_freq))
    for corner in curves.CORNERS:
        folder = corner_folder(run, "ac", corner, layout)
        for code in curves.CODES:
            name = "ac.txt" if code == curves.CODE else f"ac_code{code}.txt"
            vout = 10 ** (set_gain_db(corner, code) / 20) * tank(freq) * vin
            write_wrdata(folder / name, {"frequency": freq, "vin": vin, "vout": vout, "zin": zin})
        folder = corner_folder(run, "noise", corner, layout)
        write_wrdata(folder / "noise.txt", {"frequency": noise_freq, "inoise": inoise})

    folder = corner_folder(run, "band", "tt", layout)
    band_freq = np.arange(1.6e9, 2.5e9 + 1, 10e6)
    band_vin = np.full(band_freq.size, 0.1 + 0j)
    for code in curves.TUNE_CODES:
        centre = 2.3e9 - code * 38e6
        vout = 10 * band_vin / (1 + 3j * (band_freq / centre - centre / band_freq))
        write_wrdata(folder / f"band_ac{code}.txt",
                     {"frequency": band_freq, "vin": band_vin, "vout": vout, "zin": np.full(band_freq.size, 50 + 0j)})

    folder = corner_folder(run, "iip3", "tt", layout)
    time = adaptive_grid(tones.t_stop, 10e-12, seed=3)
    for pin, name in ((tones.pin_dbm, "iip3.txt"), (tones.pin_low_dbm, "iip3_low.txt")):
        x = tone_amplitude(pin) * (np.cos(2 * np.pi * tones.f1 * time) + np.cos(2 * np.pi * tones.f2 * time))
        write_wrdata(folder / name, {"time": time, "vout": LINEAR * x + CUBIC * x**3})
    value = cubic_iip3(tones.pin_dbm) if iip3_in_table is None else iip3_in_table
    (folder.parents[1] / "values.csv").write_text(
        f"row,where,value,unit,netlist\niip3,tt,{value:.6g},dBm,configured\n"
        f"iip3,tt_sample_3,{value - 1:.6g},dBm,configured\n")
    return run


@pytest.fixture
def run(tmp_path, tones):
    return write_run(tmp_path / "signoff" / "pirqtank", tones)


def draw(run, tmp_path, capsys):
    out = tmp_path / "curves"
    status = curves.main([str(run), "--out", str(out)])
    return status, out, capsys.readouterr()


# known answers

def test_gain_curve_reads_back_the_set_gain(run):
    sweeps, code_gains = curves.load_ac(curves.Run(run))
    for corner in curves.CORNERS:
        sweep = sweeps[corner]
        at_f0 = np.interp(curves.F0, sweep.freq, sweep.gain_db)
        assert at_f0 == pytest.approx(set_gain_db(corner, curves.CODE), abs=1e-6)
        expected = set_gain_db(corner, curves.CODE) + 20 * np.log10(abs(tank(sweep.freq)))
        assert sweep.gain_db == pytest.approx(expected, abs=1e-6)
        assert sweep.s11_db == pytest.approx(np.full(sweep.freq.size, 20 * np.log10(25 / 125)), abs=1e-9)
        expected = [set_gain_db(corner, code) for code in curves.CODES]
        assert code_gains[corner] == pytest.approx(expected, abs=1e-6)


def test_noise_figure_at_every_point(run):
    for freq, nf in curves.load_noise(curves.Run(run)).values():
        assert nf == pytest.approx(10 * np.log10(set_factor(freq)), abs=1e-6)


def test_two_tone_intercept(run, tones):
    two_tone = curves.load_two_tone(curves.Run(run), tones)
    assert two_tone.iip3_dbm == pytest.approx(cubic_iip3(tones.pin_dbm), abs=0.01)
    assert two_tone.slope == pytest.approx(3, abs=0.05)
    assert two_tone.pin_dbm == (tones.pin_dbm, tones.pin_low_dbm)

    # The 1 and 3 dB/dB lines through the rated points cross at the intercept.
    high = tones.pin_dbm
    fundamental, im3 = two_tone.fundamental_dbv[0], two_tone.im3_dbv[0]
    assert high + (fundamental - im3) / 2 == pytest.approx(two_tone.iip3_dbm, abs=0.01)
    assert two_tone.im3_dbv[0] - two_tone.im3_dbv[1] == pytest.approx(3 * (high - tones.pin_low_dbm), abs=0.1)


# the whole script

@pytest.mark.parametrize("layout", ["run", "sim"])
def test_draws_five_small_pictures(tmp_path, tones, capsys, layout):
    run = write_run(tmp_path / "signoff" / "pirqtank", tones, layout)

    # A mismatch sample beside a corner is never read.
    sample = corner_folder(run, "noise", "tt_sample_3", layout)
    (sample / "noise.txt").write_text("garbled\n")

    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 0, captured.err
    for name in PICTURES:
        assert 0 < (out / name).stat().st_size < 60_000
        assert f"wrote {out / name}" in captured.out
    assert "ss_cold/ac_code7.txt" in captured.out
    assert "tt/iip3_low.txt" in captured.out
    assert "tt_sample_3" not in captured.out


# files that must stop the script

@pytest.mark.parametrize("name", ["ac/ss_cold/ac_code5.txt", "ac/tt/ac.txt", "noise/ff_cold/noise.txt",
                                  "iip3/tt/iip3_low.txt", "iip3/tt/cells.spice", "values.csv"])
def test_missing_file_fails(run, tmp_path, capsys, name):
    (run / "spec" / name).unlink()
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert captured.err.startswith("curves: error:")
    assert Path(name).name in captured.err
    assert not out.exists()


@pytest.mark.parametrize("case", ["empty.txt", "short_row.txt", "non_numeric.txt", "nan_value.txt",
                                  "header_only.txt", "no_header.txt"])
def test_garbled_file_fails(run, tmp_path, capsys, case):
    target = run / "spec" / "noise" / "ss_hot" / "noise.txt"
    shutil.copy(CASES / case, target)
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert f"curves: error: {target}" in captured.err
    assert not out.exists()


def test_missing_corner_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "spec" / "ac" / "ff_cold")
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert "ac/ff_cold: no such run folder" in captured.err


def test_missing_bench_fails(run, tmp_path, capsys):
    shutil.rmtree(run / "spec" / "iip3")
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert "no iip3 runs in" in captured.err


def test_schematic_run_fails(run, tmp_path, capsys):
    (run / "spec" / "ac" / "tt" / "cells.spice").write_text("* The cells of bench ac\n.subckt pirqtank_core\n")
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert "did not simulate the extracted core" in captured.err


def test_short_noise_sweep_fails(run, tmp_path, capsys):
    freq = np.linspace(1.8e9, 2.21e9, 42)
    write_wrdata(run / "spec" / "noise" / "tt" / "noise.txt",
                 {"frequency": freq, "inoise": np.full(freq.size, 2e-9)})
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert "noise at tt sweeps 1.8 to 2.21 GHz" in captured.err


def test_table_disagreement_fails(tmp_path, tones, capsys):
    run = write_run(tmp_path / "signoff" / "pirqtank", tones, iip3_in_table=cubic_iip3(tones.pin_dbm) + 0.3)
    status, out, captured = draw(run, tmp_path, capsys)
    assert status == 1
    assert "in the run's table" in captured.err
