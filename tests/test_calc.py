import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, calc  # noqa: E402

CASES = Path(__file__).parent / "cases" / "calc"
K = calc.BOLTZMANN
T0 = calc.T0
GS = calc.GS


def plain_stage(gamma_over_alpha):
    """A plain common-gate half at match with every other noise source left out."""
    return calc.Half(coupling=0, gm=GS, gmb=0, gds=0, cgg=100e-15,
                     sid=4 * K * T0 * gamma_over_alpha * GS, gm_x=0, gds_x=0, sid_x=0,
                     rb=math.inf, cc=700e-15, cn=20e-15, gp=0, gps=0)


def typical_half(**changes):
    half = calc.Half(coupling=0.86, gm=13.8e-3, gmb=1.6e-3, gds=0.5e-3, cgg=60e-15,
                     sid=4 * K * 300 * 0.9 * 13.8e-3, gm_x=0.47e-3, gds_x=20e-6,
                     sid_x=4 * K * 300 * 0.9 * 0.47e-3, rb=7.2e3, cc=700e-15, cn=22e-15,
                     gp=calc.parallel_loss(4e-9, 10), gps=calc.parallel_loss(12e-9, 10))
    return replace(half, **changes)


# terms

def test_plain_stage_at_match_gives_one_plus_gamma_alpha():
    half = plain_stage(1.3)
    terms = calc.half_terms(half, T0)
    assert terms["f_pair"] == pytest.approx(1.3, rel=1e-9)
    assert terms["f_tank"] == terms["f_qcell"] == terms["f_rb"] == terms["f_coil"] == 0
    factor, _ = calc.noise_factor([half, half], T0)
    assert factor == pytest.approx(2.3, rel=1e-9)


def test_tank_term_at_match_is_four_gp_over_gs():
    gp = 2e-3
    assert calc.tank_term(gp, T0, GS) == pytest.approx(4 * gp / GS, rel=1e-9)
    assert calc.tank_term(gp, 2 * T0, GS) == pytest.approx(8 * gp / GS, rel=1e-9)


def test_pair_term_counts_coupling_body_and_output_conductance():
    g0 = calc.input_conductance(10e-3, 1e-3, 0.5e-3, 0.8)
    assert g0 == pytest.approx(19.5e-3, rel=1e-9)
    sid = 4 * K * T0 * 10e-3
    assert calc.pair_term(sid, g0) == pytest.approx(10e-3 * GS / 19.5e-3**2, rel=1e-9)


def test_qcell_term_at_match():
    gm_x = 0.5e-3
    assert calc.qcell_term(4 * K * T0 * gm_x, GS) == pytest.approx(4 * gm_x / GS, rel=1e-9)


def test_source_coil_term_scales_with_temperature():
    assert calc.source_coil_term(1e-3, 2 * T0) == pytest.approx(2 * 1e-3 / GS, rel=1e-9)


def test_bias_resistor_term_at_match():
    # noise current 4kT/RB into the gate node, gm times the gate voltage at the drain
    gm, rb, cg = GS, 5e3, 1e-12
    expected = gm**2 / rb / (calc.OMEGA * cg)**2 / GS
    assert calc.bias_resistor_term(gm, rb, cg, T0, GS) == pytest.approx(expected, rel=1e-9)


def test_parallel_loss_of_coil():
    reactance = 2 * math.pi * calc.F0 * 4e-9
    assert calc.parallel_loss(4e-9, 10) == pytest.approx(1 / (reactance * (10 + 1 / 10)), rel=1e-9)


# share ratio

def test_full_coupling_halves_the_pair_share():
    assert calc.share_ratio(1.1, 1, 0) == pytest.approx(0.5, rel=1e-9)


def test_share_ratio_with_body_effect():
    assert calc.share_ratio(0.9, 0.85, 0.2) == pytest.approx(1.2 / 2.05, rel=1e-9)
    assert calc.share_ratio(0.9, 0.85, 0.2) == pytest.approx(0.585, abs=5e-4)


def test_loaded_ratio_without_gds_at_match_is_the_share_ratio():
    gm, chi, coupling = 0.01, 0.2, 0.8
    gm = GS / (1 + coupling + chi)
    sid = 4 * K * T0 * 0.9 * gm
    loaded = calc.loaded_share_ratio(sid, gm, chi * gm, 0, coupling, 500)
    assert loaded == pytest.approx(calc.share_ratio(0.9, coupling, chi), rel=1e-9)


def test_loaded_ratio_without_a_plain_match_fails():
    with pytest.raises(MeasurementError, match="no plain common-gate stage"):
        calc.loaded_share_ratio(1e-21, 10e-3, 1e-3, 2e-3, 0.8, 1e3)


@pytest.mark.parametrize("worse_first", [True, False], ids=["p_worse", "n_worse"])
def test_worst_half_is_printed(worse_first):
    worse, better = typical_half(coupling=0.7), typical_half(coupling=0.9)
    halves = [worse, better] if worse_first else [better, worse]
    results = calc.figures(halves, 300, 2.5)
    chi = worse.gmb / worse.gm
    assert results["share_ratio"] == pytest.approx((1 + chi) / (1.7 + chi), rel=1e-9)
    assert results["share_ratio_loaded"] == pytest.approx(
        calc.loaded_share_ratio(worse.sid, worse.gm, worse.gmb, worse.gds, 0.7,
                                calc.load_impedance(worse)), rel=1e-9)
    assert results["a_coupling"] == pytest.approx(0.8, rel=1e-9)


def test_error_against_the_bench():
    half = typical_half()
    factor, _ = calc.noise_factor([half, half], 300)
    results = calc.figures([half, half], 300, 10 * math.log10(factor * 1.05))
    assert results["f_calc"] == pytest.approx(factor, rel=1e-9)
    assert results["error_pct"] == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)


def test_q_cell_cancelling_the_tank_fails():
    half = typical_half(gm_x=5e-3)
    with pytest.raises(MeasurementError, match="cancels the whole tank loss"):
        calc.figures([half, half], 300, 2.5)


# netlist search

def test_fingers_are_found_by_their_nets_and_summed():
    devices = calc.find_devices((CASES / "fingers.spice").read_text())
    m1 = devices["m1"]
    assert (m1.drain, m1.gate, m1.source) == ("out_p", "gate_p", "in_p")
    assert m1.width == pytest.approx(10e-6, rel=1e-9)
    assert m1.length == pytest.approx(0.13e-6, rel=1e-9)
    assert m1.fingers == 5
    assert devices["m2"].fingers == 2
    assert devices["mx1"].width == pytest.approx(3e-6, rel=1e-9)
    assert devices["mx1"].fingers == devices["mx2"].fingers == 2
    assert [instance.name for instance in devices["rb2"].instances] == ["x15"]
    assert [instance.name for instance in devices["cc2"].instances] == ["x16"]
    assert [instance.name for instance in devices["cn1"].instances] == ["x17"]


def test_leaves_of_a_hierarchical_netlist_are_found():
    devices = calc.find_devices((CASES / "hierarchy.spice").read_text())
    assert devices["m2"].width == pytest.approx(40e-6, rel=1e-9)
    assert devices["m2"].fingers == 20
    assert [instance.name for instance in devices["rb1"].instances] == ["xp.xrb"]
    assert [instance.nets for instance in devices["cc2"].instances] == [("gate_n", "in_p")]


@pytest.mark.parametrize("case, reason", [
    ("no_m1.spice", "no M1"),
    ("mixed_l.spice", "fingers of M1 differ in l"),
    ("garbled.spice", "cannot parse"),
])
def test_bad_netlist_fails(case, reason):
    with pytest.raises(MeasurementError, match=reason):
        calc.find_devices((CASES / case).read_text(), case)


def test_spice_numbers():
    assert calc.spice_number("21.6u") == pytest.approx(21.6e-6)
    assert calc.spice_number("1meg") == pytest.approx(1e6)
    assert calc.spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert calc.spice_number("12nH") == pytest.approx(12e-9)
    with pytest.raises(MeasurementError):
        calc.spice_number("0.1.3u")


def test_coils_of_the_top_level():
    root = Path(__file__).resolve().parents[1] / "netlist"
    found = calc.coils((root / "pirqtank.spice").read_text(), (root / "coil.spice").read_text())
    assert found["out_p"] == pytest.approx((4e-9, 10))
    assert found["in_n"] == pytest.approx((12e-9, 10))


# command

NAMES = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
         "SIGNOFF_VDD")


def test_missing_variables_fail(monkeypatch, capsys):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    assert calc.main() != 0
    error = capsys.readouterr().err
    assert "not set" in error and len(error.strip().splitlines()) == 1


def test_missing_netlist_fails(monkeypatch, capsys, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    settings = {"SIGNOFF_CORNER": "tt", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_TEMP": "27",
                "SIGNOFF_VDD": "1.2"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert calc.main() != 0
    error = capsys.readouterr().err
    assert "cells.spice" in error and len(error.strip().splitlines()) == 1
