import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import envelope, rf, spectrum  # noqa: E402
from meas.wrdata import read  # noqa: E402

CASES = Path(__file__).parent / "cases" / "meas"

# pi pad of 150 ohm shunts and a 37.5 ohm series arm, matched to 50 ohm
LOSS = 4.0
PAD_KELVIN = 378.15


def simulate(deck, folder):
    """Run one deck in batch mode inside folder; ngspice must be on PATH."""
    shutil.copy(CASES / deck, folder)
    run = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr


# Listed miss: ngspice 45 adds tnom in Celsius to the noise temperature of a resistor given an
# instance temp, so the plain temp=16.85 port reads 317 K. The noise bench uses the tnom=0 form.
KNOWN_MISS = pytest.mark.xfail(strict=True, reason="ngspice 45 puts a temp=16.85 resistor's noise at 317 K")


@pytest.mark.parametrize("deck", ["pad_noise.sp", pytest.param("pad_noise_temp.sp", marks=KNOWN_MISS)],
                         ids=["port_tnom0", "port_temp"])
def test_nf_of_hot_pad(deck, tmp_path):
    simulate(deck, tmp_path)
    data = read(tmp_path / "noise.txt", ("frequency", "inoise"))
    expected = 10 * math.log10(1 + (LOSS - 1) * PAD_KELVIN / 290)
    assert rf.nf_db(data["frequency"], data["inoise"]) == pytest.approx(expected, abs=0.05)


def test_iip3_of_cubic_on_adaptive_steps(tmp_path):
    simulate("two_tone_cubic.sp", tmp_path)
    data = read(tmp_path / "iip3.txt", ("time", "vout"))
    fundamental = 10 * 0.01 - 9 / 4 * 40 * 0.01**3
    im3 = 3 / 4 * 40 * 0.01**3
    expected = -30 + 10 * math.log10(fundamental / im3)
    figure = spectrum.iip3_dbm(data["time"], data["vout"], 1.95e9, 1.97e9, -30, 10e-9, 110e-9)
    assert figure == pytest.approx(expected, abs=0.05)


def test_halving_of_rlc_tank(tmp_path):
    simulate("kick_rlc.sp", tmp_path)
    data = read(tmp_path / "kick.txt", ("time", "vout"))
    expected = 2 * 2e3 * 2e-12 * math.log(2) * 1e9
    assert envelope.halving_ns(data["time"], data["vout"], 0.3e-9) == pytest.approx(expected, rel=0.01)


def test_growing_tank_gives_none(tmp_path):
    simulate("kick_growing.sp", tmp_path)
    data = read(tmp_path / "kick.txt", ("time", "vout"))
    result = envelope.decay(data["time"], data["vout"], 0.3e-9)
    assert result.halving_ns is None
    assert "grows" in result.reason
