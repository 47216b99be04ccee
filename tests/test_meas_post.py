import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from signals import adaptive_grid  # noqa: E402
from meas import post  # noqa: E402

CASES = Path(__file__).parent / "cases" / "meas"
BOLTZMANN = 1.380649e-23


def write_wrdata(path, columns):
    """Write columns (scale first) as wrdata does, a complex vector as two columns."""
    names = []
    fields = []
    for name, values in columns.items():
        values = np.asarray(values)
        parts = [values.real, values.imag] if np.iscomplexobj(values) else [values]
        names += [name] * len(parts)
        fields += parts
    lines = ["".join(f" {name:<15}" for name in names)]
    lines += ["".join(f" {value: .8e}" for value in row) for row in np.column_stack(fields)]
    path.write_text("\n".join(lines) + "\n")


def figures(output):
    lines = [line.split(" = ") for line in output.splitlines() if " = " in line]
    return {name: float(value) for name, value in lines}


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


# ac

def write_ac(folder, centre, ends=(0, 7)):
    freq = np.arange(1.5e9, 2.5e9 + 1, 10e6)
    vin = np.full(freq.size, 0.1 - 0.05j)
    tank = 1 / (1 + 3j * (freq / centre - centre / freq))
    zin = np.full(freq.size, 75 + 0j)
    coupling = np.full(freq.size, -0.6 + 0.6j)
    # N rising with frequency on one side, flat on the other: 1.4 and 1.6 at the centre
    degeneration_p = 1.4 * freq / centre * np.exp(0.1j)
    degeneration_n = np.full(freq.size, 1.6 - 0j)
    write_wrdata(folder / "ac.txt", {"frequency": freq, "vin": vin, "vout": 10 * tank * vin,
                                     "zin": zin, "coupling": coupling,
                                     "degeneration_p": degeneration_p,
                                     "degeneration_n": degeneration_n})

    # code 0 with half the gain and 25 ohm, code 7 with twice the gain and 100 ohm
    for code, scale, resistance in ((0, 5, 25), (7, 20, 100)):
        if code in ends:
            write_wrdata(folder / f"ac_code{code}.txt",
                         {"frequency": freq, "vin": vin, "vout": scale * tank * vin,
                          "zin": np.full(freq.size, resistance + 0j)})


def test_ac(run_dir, capsys):
    write_ac(run_dir, 1.96e9)
    assert post.main(["ac"]) == 0
    values = figures(capsys.readouterr().out)
    assert values["gain_db"] == pytest.approx(20.0, abs=1e-3)
    assert values["s11_max_db"] == pytest.approx(20 * math.log10(25 / 125), abs=1e-3)
    assert values["peak_ghz"] == pytest.approx(1.96, abs=2e-3)
    assert values["coupling_gain"] == pytest.approx(0.6 * math.sqrt(2), rel=1e-6)
    assert values["degeneration"] == pytest.approx(1.5, rel=1e-5)
    assert values["gain_db_code0"] == pytest.approx(20 * math.log10(5), abs=1e-3)
    assert values["gain_db_code7"] == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert values["gain_span_db"] == pytest.approx(20 * math.log10(4), abs=1e-3)
    assert values["s11_max_db_code0"] == pytest.approx(20 * math.log10(25 / 75), abs=1e-3)
    assert values["s11_max_db_code7"] == pytest.approx(20 * math.log10(50 / 150), abs=1e-3)


@pytest.mark.parametrize("missing", [0, 7])
def test_ac_without_code_end_fails(run_dir, capsys, missing):
    write_ac(run_dir, 1.96e9, ends=tuple({0, 7} - {missing}))
    assert post.main(["ac"]) == 1
    assert f"ac_code{missing}.txt" in capsys.readouterr().err


def test_ac_peak_outside_sweep(run_dir, capsys):
    write_ac(run_dir, 2.6e9)
    assert post.main(["ac"]) == 0
    output = capsys.readouterr().out
    assert "ac: no figure: peak_ghz" in output
    assert "peak_ghz" not in figures(output)
    assert {"gain_db", "s11_max_db"} <= set(figures(output))


def test_ac_with_real_vout_fails(run_dir, capsys):
    freq = np.array([1.5e9, 2.5e9])
    write_wrdata(run_dir / "ac.txt", {"frequency": freq, "vin": np.ones(2, complex),
                                      "vout": np.ones(2), "zin": np.ones(2, complex)})
    assert post.main(["ac"]) == 1
    assert "'vout' is not complex" in capsys.readouterr().err


def test_garbled_file_fails(run_dir, capsys):
    shutil.copy(CASES / "short_row.txt", run_dir / "ac.txt")
    assert post.main(["ac"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "6 fields" in captured.err


# noise

def test_noise(run_dir, capsys):
    freq = np.array([1e9, 2e9, 3e9])
    write_wrdata(run_dir / "noise.txt", {"frequency": freq,
                                         "inoise": np.full(3, math.sqrt(4 * BOLTZMANN * 290 * 50 * 2))})
    assert post.main(["noise"]) == 0
    assert figures(capsys.readouterr().out) == {"nf_db": pytest.approx(10 * math.log10(2), abs=1e-5)}


# transients

def write_two_tone(path, pin_dbm, fifth=0.0):
    """Two tones of 10 mV at -30 dBm through 10 x - 40 x^3 + fifth x^5."""
    time = adaptive_grid(120e-9, 16e-12, seed=7)
    amplitude = 0.01 * 10 ** ((pin_dbm + 30) / 20)
    x = amplitude * (np.cos(2 * np.pi * 1.95e9 * time) + np.cos(2 * np.pi * 1.97e9 * time))
    write_wrdata(path, {"time": time, "vout": 10 * x - 40 * x**3 + fifth * x**5})


def iip3_arguments(pin_dbm, pin_low_dbm):
    return ["iip3", "--pin-dbm", str(pin_dbm), "--pin-low-dbm", str(pin_low_dbm),
            "--t-start", "10e-9", "--t-stop", "110e-9"]


def test_iip3(run_dir, capsys):
    write_two_tone(run_dir / "iip3.txt", -30)
    write_two_tone(run_dir / "iip3_low.txt", -35)
    assert post.main(iip3_arguments(-30, -35)) == 0
    values = figures(capsys.readouterr().out)
    assert values["iip3_dbm"] == pytest.approx(5.225, abs=0.01)
    assert values["iip3_low_dbm"] == pytest.approx(5.225, abs=0.01)
    assert values["im3_slope"] == pytest.approx(3, abs=0.01)


# The fifth-order term bends the IM3 slope to 2.53 between -35 and -30 dBm and to 2.96 below.
# The record's nine digits and the spline floor take about 0.03 off the lower pair.
@pytest.mark.parametrize("pin_dbm, holds", [(-30, False), (-40, True)])
def test_iip3_slope_rule(run_dir, capsys, pin_dbm, holds):
    write_two_tone(run_dir / "iip3.txt", pin_dbm, fifth=3e4)
    write_two_tone(run_dir / "iip3_low.txt", pin_dbm - 5, fifth=3e4)
    assert post.main(iip3_arguments(pin_dbm, pin_dbm - 5)) == 0
    output = capsys.readouterr().out
    values = figures(output)
    assert {"iip3_low_dbm", "im3_slope"} <= set(values)
    if holds:
        assert values["im3_slope"] == pytest.approx(2.96, abs=0.05)
        assert "iip3_dbm" in values
    else:
        assert values["im3_slope"] == pytest.approx(2.53, abs=0.02)
        assert "iip3_dbm" not in values
        assert output.startswith("iip3: no figure: iip3_dbm, IM3 grows 2.53 dB per dB")


def test_iip3_swapped_records(run_dir, capsys):
    write_two_tone(run_dir / "iip3.txt", -45)
    write_two_tone(run_dir / "iip3_low.txt", -40)
    assert post.main(iip3_arguments(-40, -45)) == 0
    output = capsys.readouterr().out
    assert "iip3_dbm" not in figures(output)
    assert figures(output)["im3_slope"] == pytest.approx(-1, abs=0.05)
    assert output.startswith("iip3: no figure: iip3_dbm, ")


def test_iip3_levels_in_wrong_order_fail(run_dir, capsys):
    write_two_tone(run_dir / "iip3.txt", -40)
    write_two_tone(run_dir / "iip3_low.txt", -45)
    assert post.main(iip3_arguments(-45, -40)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "--pin-low-dbm -40 must be below --pin-dbm -45" in captured.err


def test_iip3_without_low_record_fails(run_dir, capsys):
    write_two_tone(run_dir / "iip3.txt", -40)
    assert post.main(iip3_arguments(-40, -45)) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "iip3_low.txt: no such data file" in captured.err


def test_iip3_needs_window(run_dir):
    with pytest.raises(SystemExit) as leave:
        post.main(["iip3", "--pin-dbm", "-30", "--pin-low-dbm", "-35"])
    assert leave.value.code != 0


def test_iip3_needs_low_level(run_dir):
    with pytest.raises(SystemExit) as leave:
        post.main(["iip3", "--pin-dbm", "-40", "--t-start", "10e-9", "--t-stop", "110e-9"])
    assert leave.value.code != 0


# input 1 dB compression

P1DB_LEVELS = [-40] + list(range(-30, 1))


def write_compression(folder, cubic, levels=P1DB_LEVELS):
    """One record a level of a tone through 10 x + cubic x^3, x = EMF / 2 at the pins."""
    time = adaptive_grid(45e-9, 10e-12, seed=7)
    for pin in levels:
        vin = np.sqrt(0.4 * 10 ** (pin / 10)) / 2 * np.cos(2 * np.pi * 1.96e9 * time)
        write_wrdata(folder / f"p1db_{pin}.txt",
                     {"time": time, "vin": vin, "vout": 10 * vin + cubic * vin**3})


def p1db_arguments(levels=len(P1DB_LEVELS)):
    return ["p1db", "--levels", str(levels), "--t-start", "20e-9", "--t-stop", "45e-9"]


def test_p1db(run_dir, capsys):
    # closed form of 10 x - 400 x^3: the fundamental falls 1 dB at x^2 = 40 (1 - 10^-0.05) / 1200
    write_compression(run_dir, -400.0)
    assert post.main(p1db_arguments()) == 0
    values = figures(capsys.readouterr().out)
    vin = math.sqrt(40 * (1 - 10 ** (-1 / 20)) / 1200)
    assert values["p1db_dbm"] == pytest.approx(10 * math.log10((2 * vin) ** 2 / 0.4), abs=0.05)
    assert values["gain_small_signal_db"] == pytest.approx(20, abs=0.01)
    assert values["largest_drop_db"] > 10


def test_p1db_without_compression(run_dir, capsys):
    write_compression(run_dir, -1.0)
    assert post.main(p1db_arguments()) == 0
    output = capsys.readouterr().out
    assert "p1db_dbm" not in figures(output)
    assert output.startswith("p1db: no figure: p1db_dbm, the gain fell only 0.")
    assert figures(output)["largest_drop_db"] < 0.1


def test_p1db_missing_level_fails(run_dir, capsys):
    write_compression(run_dir, -400.0, levels=P1DB_LEVELS[:-1])
    assert post.main(p1db_arguments()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "31 level records (p1db_*.txt), the sweep has 32" in captured.err


def test_p1db_garbled_name_fails(run_dir, capsys):
    write_compression(run_dir, -400.0, levels=P1DB_LEVELS[:-1])
    shutil.copy(run_dir / "p1db_-1.txt", run_dir / "p1db_high.txt")
    assert post.main(p1db_arguments()) == 1
    assert "'high' is no level in dBm" in capsys.readouterr().err


def test_p1db_garbled_record_fails(run_dir, capsys):
    write_compression(run_dir, -400.0)
    shutil.copy(CASES / "short_row.txt", run_dir / "p1db_-20.txt")
    assert post.main(p1db_arguments()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "p1db_-20.txt" in captured.err


@pytest.mark.parametrize("sign", [-1, 1])
def test_kick(run_dir, capsys, sign):
    time = adaptive_grid(30e-9, 25e-12, seed=7)
    v = 0.01 * np.exp(sign * time * math.log(2) / 2e-9) * np.sin(2 * np.pi * 1.96e9 * time)
    write_wrdata(run_dir / "kick.txt", {"time": time, "vout": v})
    assert post.main(["kick", "--t-start", "0"]) == 0
    output = capsys.readouterr().out
    if sign < 0:
        assert figures(output) == {"halving_ns": pytest.approx(2.0, rel=0.01),
                                   "kick_peak_mv": pytest.approx(9.6, abs=0.2)}
    else:
        assert set(figures(output)) == {"kick_peak_mv"}
        assert output.startswith("kick: no figure: halving_ns, ")


def test_tran(run_dir, capsys):
    time = adaptive_grid(60e-9, 16e-12, seed=7)
    phase = 2 * np.pi * 1.96e9 * time
    write_wrdata(run_dir / "tran.txt", {
        "time": time, "vin": 0.01 * np.cos(phase), "vout": 0.08 * np.sin(phase),
        "vdd": np.full(time.size, 1.2), "idd": np.full(time.size, 5e-3)})
    assert post.main(["tran", "--t-start", "10e-9", "--t-stop", "60e-9"]) == 0
    values = figures(capsys.readouterr().out)
    assert values == {"gain_db": pytest.approx(20 * math.log10(8), abs=1e-3),
                      "power_mw": pytest.approx(6.0, abs=1e-6)}


@pytest.mark.parametrize("current", [4e-3, 1e-9])
def test_startup(run_dir, capsys, current):
    time = adaptive_grid(5e-6, 10e-9, seed=7)
    vdd = 1.2 * np.clip(time / 1e-6, 0, 1)
    after = np.clip(time - 0.9e-6, 0, None)
    idd = current * (1 - np.exp(-after / (0.6e-6 / math.log(20))))
    write_wrdata(run_dir / "startup.txt", {"time": time, "vdd": vdd, "idd": idd})
    assert post.main(["startup", "--min-current", "1e-6"]) == 0
    output = capsys.readouterr().out
    if current > 1e-6:
        assert figures(output) == {"settle_us": pytest.approx(0.6, abs=0.002)}
    else:
        assert output.startswith("startup: no figure: settle_us, final supply current")


# latch

def write_latch(folder, offsets, split=0.3, codes=None):
    """One record a code, split forced to 1.3 ns, then decaying at 0.5 ns onto an offset."""
    time = adaptive_grid(20e-9, 10e-12, seed=7)
    released = np.clip(time - 1.3e-9, 0, None)
    for code, offset in enumerate(offsets):
        if codes is None or code in codes:
            vout = offset + (split - offset) * np.exp(-released / 0.5e-9)
            write_wrdata(folder / f"latch_code{code}.txt", {"time": time, "vout": vout})


def latch_arguments(codes=8):
    return ["latch", "--codes", str(codes), "--t-start", "15e-9", "--split-mv", "300"]


def test_latch(run_dir, capsys):
    offsets = [1e-3, -2e-3, 0, 0.5e-3, 1e-3, -4e-3, 3e-3, 0]
    write_latch(run_dir, offsets)
    assert post.main(latch_arguments()) == 0
    values = figures(capsys.readouterr().out)
    assert values["latch_mv"] == pytest.approx(4.0, abs=1e-6)
    assert values["latch_code"] == 5
    for code, offset in enumerate(offsets):
        assert values[f"latch_mv_code{code}"] == pytest.approx(abs(offset) * 1e3, abs=1e-6)


@pytest.mark.parametrize("worst", [0, 7])
def test_latch_picks_worst_in_either_order(run_dir, capsys, worst):
    offsets = [2e-3] * 8
    offsets[worst] = -6e-3
    offsets[7 - worst] = 5e-3
    write_latch(run_dir, offsets)
    assert post.main(latch_arguments()) == 0
    values = figures(capsys.readouterr().out)
    assert values["latch_mv"] == pytest.approx(6.0, abs=1e-6)
    assert values["latch_code"] == worst


def test_latch_held_split(run_dir, capsys):
    write_latch(run_dir, [0] * 7 + [0.3])
    assert post.main(latch_arguments()) == 0
    values = figures(capsys.readouterr().out)
    assert values["latch_mv"] == pytest.approx(300, abs=1e-6)
    assert values["latch_code"] == 7


def test_latch_missing_code_fails(run_dir, capsys):
    write_latch(run_dir, [0] * 8, codes=set(range(8)) - {3})
    assert post.main(latch_arguments()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "where the bench makes latch_code0.txt to latch_code7.txt" in captured.err


def test_latch_garbled_record_fails(run_dir, capsys):
    write_latch(run_dir, [0] * 8)
    shutil.copy(CASES / "short_row.txt", run_dir / "latch_code2.txt")
    assert post.main(latch_arguments()) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "latch_code2.txt" in captured.err


def test_latch_without_split_fails(run_dir, capsys):
    write_latch(run_dir, [0] * 8, split=0.1)
    assert post.main(latch_arguments()) == 1
    assert "under half the forced 300 mV" in capsys.readouterr().err


def test_latch_window_past_record_fails(run_dir, capsys):
    write_latch(run_dir, [0] * 8)
    assert post.main(["latch", "--codes", "8", "--t-start", "25e-9", "--split-mv", "300"]) == 1
    assert "is not after its start 2.5e-08 s" in capsys.readouterr().err


def test_latch_without_records_fails(run_dir, capsys):
    assert post.main(latch_arguments()) == 1
    assert "records none" in capsys.readouterr().err


# errors

def test_missing_signoff_dir(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["noise"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_missing_file(run_dir, capsys):
    assert post.main(["noise"]) == 1
    assert "no such data file" in capsys.readouterr().err


# as a module from the project root

def test_module_run(tmp_path):
    freq = np.array([1e9, 3e9])
    write_wrdata(tmp_path / "noise.txt", {"frequency": freq,
                                          "inoise": np.full(2, math.sqrt(4 * BOLTZMANN * 290 * 50 * 4))})
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    good = subprocess.run([sys.executable, "-m", "meas.post", "noise"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert (good.returncode, good.stdout) == (0, "nf_db = 6.0206\n")

    (tmp_path / "noise.txt").write_text("")
    bad = subprocess.run([sys.executable, "-m", "meas.post", "noise"], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=60)
    assert bad.returncode != 0
    assert "empty file" in bad.stderr
