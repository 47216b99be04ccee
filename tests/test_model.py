import math
import re
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, model, run, spectrum  # noqa: E402
from meas.wrdata import read  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"
FREQ = np.linspace(1.5e9, 2.4e9, 91)


# linear fits

def test_shunt_fit_returns_its_own_elements():
    admittance = model.shunt_admittance(FREQ, 2e-3, 1.7e-12, 4.1e-9)
    g, c, l = model.fit_shunt(FREQ, admittance)
    assert (g, c, l) == pytest.approx((2e-3, 1.7e-12, 4.1e-9), rel=1e-6)


def test_shunt_fit_takes_the_conductance_at_f0():
    # loss growing with frequency, as a coil's series resistance gives
    conductance = 2e-3 * (model.F0 / FREQ) ** 2
    admittance = model.shunt_admittance(FREQ, 0, 1.7e-12, 4.1e-9) + conductance
    assert model.fit_shunt(FREQ, admittance)[0] == pytest.approx(2e-3, rel=1e-3)


def test_shunt_fit_refuses_a_plain_capacitor():
    with pytest.raises(MeasurementError, match="no parallel LC"):
        model.fit_shunt(FREQ, 1j * 2 * np.pi * FREQ * 40e-15)


def test_shunt_fit_needs_f0_in_its_band():
    admittance = model.shunt_admittance(FREQ, 2e-3, 1.7e-12, 4.1e-9)
    with pytest.raises(MeasurementError, match="outside"):
        model.fit_shunt(FREQ, admittance, band=(2.0e9, 2.4e9))


def test_transconductance_from_gain_and_load():
    side = model.shunt_admittance(FREQ, 1.5e-3, 1.7e-12, 4.1e-9)
    gain = 0.021 / side
    assert model.fit_transconductance(FREQ, gain, side) == pytest.approx(0.021, rel=1e-9)


def test_transconductance_refuses_an_inverted_output():
    side = model.shunt_admittance(FREQ, 1.5e-3, 1.7e-12, 4.1e-9)
    with pytest.raises(MeasurementError, match="phase"):
        model.fit_transconductance(FREQ, -0.021 / side, side)


def test_q_cell_growth_of_a_square_law_cell():
    assert model.q_cell_growth(0.4e-3, 0.4e-3 * math.sqrt(7 / 4)) == pytest.approx(0.5)


def test_q_cell_growth_of_a_linear_cell():
    assert model.q_cell_growth(0.4e-3, 0.7e-3) == pytest.approx(1.0)


@pytest.mark.parametrize("gx4, gx7", [(0.0, 0.5e-3), (0.4e-3, -0.1e-3)])
def test_q_cell_growth_needs_a_working_cell(gx4, gx7):
    with pytest.raises(MeasurementError, match="no conductance"):
        model.q_cell_growth(gx4, gx7)


# noise fit: excess noise factor linear in the two densities

SERIES = {50: 3.0e17, 100: 1.6e17}
SHUNT = {50: 1.2e22, 100: 2.6e22}


def excess(sv, si):
    return {r: SERIES[r] * sv + SHUNT[r] * si for r in SERIES}


def test_noise_fit_returns_both_densities():
    assert model.fit_noise(excess(2e-18, 1e-23), SERIES, SHUNT) == pytest.approx((2e-18, 1e-23))


@pytest.mark.parametrize("sv, si", [(2e-18, 0.0), (0.0, 1e-23)])
def test_noise_fit_with_one_source_alone(sv, si):
    assert model.fit_noise(excess(sv, si), SERIES, SHUNT) == pytest.approx((sv, si), abs=1e-30)


@pytest.mark.parametrize("sv, si", [(2e-18, -2e-24), (-1e-19, 1e-23)])
def test_noise_fit_falls_back_to_one_source_at_50_ohm(sv, si):
    # the exact pair would need a negative density; 50 ohm is still met exactly
    target = excess(sv, si)
    fitted = model.fit_noise(target, SERIES, SHUNT)
    assert min(fitted) == 0 and max(fitted) > 0
    assert SERIES[50] * fitted[0] + SHUNT[50] * fitted[1] == pytest.approx(target[50])


def test_noise_fit_refuses_negative_excess():
    with pytest.raises(MeasurementError, match="negative"):
        model.fit_noise({50: -0.1, 100: -0.2}, SERIES, SHUNT)


def test_noise_fit_needs_two_resistances():
    with pytest.raises(MeasurementError, match="two source"):
        model.fit_noise({50: 0.5}, SERIES, SHUNT)


# limit fit: IM3 phasors add, a tanh's grow as 1/limit^2

QUIET = np.array([2e-6 + 1e-6j, -1.5e-6 + 0.5e-6j])
UNIT = np.array([-3e-7 + 4e-7j, 2e-7 - 3e-7j])


def products(limit):
    return QUIET + UNIT / limit ** 2


def test_limit_fit_returns_the_limit():
    assert model.fit_limit(products(0.45), QUIET, products(0.3), 0.3) == pytest.approx(0.45)


def test_limit_fit_against_the_fixture_alone():
    # with no IM3 of the fixture's own the answer is the same
    fitted = model.fit_limit(UNIT / 0.45 ** 2, 0 * QUIET, UNIT / 0.3 ** 2, 0.3)
    assert fitted == pytest.approx(0.45)


def test_limit_fit_where_the_tanh_cancels_the_fixture():
    # a tanh opposing the fixture's IM3 lowers the products before it raises them
    quiet = -UNIT / 0.5 ** 2
    target = quiet + UNIT / 0.2 ** 2
    assert model.fit_limit(target, quiet, quiet + UNIT / 0.3 ** 2, 0.3) == pytest.approx(0.2)


def test_limit_fit_meets_the_power_where_the_phase_differs():
    # the tanh's products turned by 30 degrees: no limit meets the phasors, 0.45 V meets their power
    target = UNIT / 0.45 ** 2 * np.exp(0.5236j)
    assert model.fit_limit(target, 0 * QUIET, UNIT / 0.3 ** 2, 0.3) == pytest.approx(0.45)


def test_limit_fit_meets_the_larger_product():
    # the upper product grows faster than the tanh would make it, and the larger one is met
    target = products(0.45) * np.array([1.0, 1.3])
    fitted = model.fit_limit(target, QUIET, products(0.3), 0.3)
    side = int(np.argmax(np.abs(target)))
    assert abs(products(fitted)[side]) == pytest.approx(abs(target[side]))


def test_limit_fit_leaves_a_needless_tanh_linear():
    assert model.fit_limit(QUIET - UNIT, QUIET, products(0.3), 0.3) == model.LINEAR_LIMIT


def test_limit_fit_refuses_a_tanh_without_effect():
    with pytest.raises(MeasurementError, match="no IM3"):
        model.fit_limit(products(0.45), QUIET, QUIET, 0.3)


# codes

def test_fit_codes_are_the_linear_bench_codes():
    deck = (ROOT / "bench/model/linear.sp").read_text()
    loop = next(line.split() for line in deck.splitlines() if line.startswith("foreach fit_code"))
    assert tuple(int(code) for code in loop[2:]) == model.FIT_CODES


def test_held_out_code_is_in_no_part_of_the_fit():
    assert model.HELD_OUT_CODE not in model.FIT_CODES
    assert 0 < model.HELD_OUT_CODE < 8


# parameters

PARAMETERS = model.Parameters(gin=0.02, cin=0.5e-12, lin=13.2e-9, gm=0.02, vp=0.25, rp=500,
                              cp=1.6e-12, lp=4.12e-9, gx4=0.8e-3, nx=0.5, vx4=0.2)


def test_resonance_and_loaded_q():
    f0 = 1 / (2 * math.pi * math.sqrt(4.12e-9 * 1.6e-12))
    assert PARAMETERS.resonance() == pytest.approx(f0)
    assert PARAMETERS.loaded_q() == pytest.approx(1 / (1.2e-3 * 2 * math.pi * f0 * 4.12e-9))


def test_loaded_q_refuses_an_oscillator():
    with pytest.raises(MeasurementError, match="whole tank loss"):
        model.Parameters(**{**PARAMETERS.__dict__, "gx4": 2.5e-3}).loaded_q()


def test_card_names_every_parameter():
    card = PARAMETERS.card()
    assert card.startswith(".model pirqtank_fit pirqtank ")
    assert "gx4=0.0008" in card and "sv=0" in card and "lp=4.12e-09" in card


# the Verilog-A model itself

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    subprocess.run(["openvaf", str(ROOT / "model/pirqtank.va"), "-o", str(folder / "pirqtank.osdi")],
                   check=True, capture_output=True)
    return folder / "pirqtank.osdi"


def simulate(deck, folder, osdi):
    shutil.copy(CASES / deck, folder)
    run.spiceinit(folder, [osdi])
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, HOME=str(folder)))
    assert result.returncode == 0, result.stdout + result.stderr


def test_model_gain_at_resonance(compiled, tmp_path):
    # code 4 pins: the tank's 500 ohm less the Q-cell's 0.8 mS is 833 ohm a side
    simulate("ac.sp", tmp_path, compiled)
    data = read(tmp_path / "ac.txt", ("frequency",), ("vout",))
    assert abs(data["vout"][1]) == pytest.approx(0.02 / (1 / 500 - 0.8e-3), rel=0.01)


def test_model_series_noise_is_input_referred(compiled, tmp_path):
    simulate("ac.sp", tmp_path, compiled)
    data = read(tmp_path / "noise.txt", ("frequency", "inoise"))
    assert data["inoise"][1] == pytest.approx(math.sqrt(4e-18), rel=0.01)


def test_model_pair_intercept(compiled, tmp_path):
    # a tanh of limit vp is a cubic with IM3 over fundamental of (a / 2 vp)^2
    simulate("twotone.sp", tmp_path, compiled)
    data = read(tmp_path / "twotone.txt", ("time", "vout"))
    fundamental = abs(spectrum.tone(data["time"], data["vout"], 1.95e9, 30e-9, 130e-9))
    im3 = abs(spectrum.tone(data["time"], data["vout"], 1.93e9, 30e-9, 130e-9))
    assert 20 * math.log10(im3 / fundamental) == pytest.approx(20 * math.log10((0.01 / 0.5) ** 2),
                                                               abs=0.1)


# tune bank

def test_tune_default_is_the_fixture_default():
    text = (ROOT / "bench/fixture.spice").read_text()
    assert re.search(r"^\.param tune_code=(\d+)$", text, re.M).group(1) == str(model.TUNE_DEFAULT)


def test_tune_capacitances_from_peaks():
    inductance = 4e-9
    steps = [20e-15, 40e-15, 80e-15, 160e-15]
    base = 1.2e-12

    def peak(code):
        extra = sum(step for bit, step in enumerate(steps) if code >> bit & 1)
        return 1 / (2 * math.pi * math.sqrt(inductance * (base + extra)))

    found = model.tune_capacitances({code: peak(code) for code in range(16)}, inductance)
    assert found == pytest.approx(steps, rel=1e-9)


def test_tune_capacitances_refuse_a_dead_bit():
    peaks = {0: 2.3e9, 1: 2.25e9, 2: 2.3e9, 4: 2.1e9, 8: 1.9e9}
    with pytest.raises(MeasurementError, match="adds no capacitance"):
        model.tune_capacitances(peaks, 4e-9)


def test_best_gains_take_the_largest_code():
    freq = np.array([1.8e9, 2.0e9, 2.2e9])
    curves = {0: (freq, np.array([10.0, 15.0, 20.0])), 1: (freq, np.array([20.0, 15.0, 10.0]))}
    assert model.best_gains(curves, [1.8e9, 1.9e9, 2.2e9]) == pytest.approx([20.0, 17.5, 20.0])
