import math
import sys
from dataclasses import replace
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasurementError, calc, netlist  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "calc"
K = calc.BOLTZMANN
T0 = calc.T0
GS = calc.GS


def plain_stage(gamma_over_alpha):
    """A plain common-gate half at match with every other noise source left out."""
    return calc.Half(coupling=0, gm=GS, gmb=0, gds=0, cgg=100e-15,
                     sid=4 * K * T0 * gamma_over_alpha * GS, gm_x=0, gmb_x=0, gds_x=0, sid_x=0,
                     rb=math.inf, cc=700e-15, cn=20e-15, gp=1e-6, gps=0)


def typical_half(**changes):
    half = calc.Half(coupling=0.86, gm=13.8e-3, gmb=1.6e-3, gds=0.5e-3, cgg=60e-15,
                     sid=4 * K * 300 * 0.9 * 13.8e-3, gm_x=0.47e-3, gmb_x=80e-6, gds_x=20e-6,
                     sid_x=4 * K * 300 * 0.9 * 0.47e-3, rb=7.2e3, cc=700e-15, cn=22e-15,
                     gp=calc.parallel_loss(4e-9, 10), gps=calc.parallel_loss(12e-9, 10))
    return replace(half, **changes)


def loaded_half(**changes):
    """gds Z_L of 0.25 at match: gm 12 mS, gmb and gds 0.5 mS, A = 1, a 500 ohm tank."""
    values = dict(coupling=1.0, gm=12e-3, gmb=0.5e-3, gds=0.5e-3, sid=4 * K * T0 * 12e-3,
                  gp=2.5e-3, gm_x=0.5e-3, gds_x=0, gps=0)
    return typical_half(**{**values, **changes})


# terms

def test_plain_stage_at_match_gives_one_plus_gamma_alpha():
    half = plain_stage(1.3)
    terms = calc.stage_terms(half, T0)
    assert terms["f_pair"] == pytest.approx(1.3, rel=1e-9)
    assert terms["f_rb"] == terms["f_qcell"] == terms["f_coil"] == terms["f_rs"] == 0
    assert terms["f_tank"] == pytest.approx(4 * 1e-6 / GS, rel=1e-9)
    results = calc.figures([half, half], T0, 3.0)
    assert results["f_calc"] == pytest.approx(2.3 + 4 * 1e-6 / GS, rel=1e-9)
    assert results["nf_plain_db"] == pytest.approx(results["nf_calc_db"], rel=1e-9)
    assert results["plain_scale"] == pytest.approx(1, rel=1e-9)


def test_output_term_at_match_is_four_times_the_noise_over_gs():
    gp = 2e-3
    assert calc.output_term(4 * K * T0 * gp, GS) == pytest.approx(4 * gp / GS, rel=1e-9)
    assert calc.output_term(4 * K * T0 * gp, GS / 2) == pytest.approx(9 * gp / GS, rel=1e-9)


def test_pair_term_counts_coupling_body_and_output_conductance():
    g = calc.conductance(10e-3, 1e-3, 0.5e-3, 0.8)
    assert g == pytest.approx(19.5e-3, rel=1e-9)
    sid = 4 * K * T0 * 10e-3
    assert calc.pair_term(sid, g) == pytest.approx(10e-3 * GS / 19.5e-3**2, rel=1e-9)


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


def test_cascode_load_with_the_tank_behind_it():
    # (1 + 5 mS x 500 ohm) / (50 + 5 + 5 mS) = 3.5 / 60 mS
    assert calc.drain_load(500, 50e-3, 5e-3, 5e-3) == pytest.approx(58.3333, rel=1e-5)
    assert calc.drain_load(0, 50e-3, 5e-3, 5e-3) == pytest.approx(1 / 60e-3, rel=1e-9)
    assert calc.drain_load(500) == 500


# Q-cell degeneration

def q_cell_short_circuit(gm, gmb, gds, rs, drain=0.0, channel=0.0, resistor=0.0):
    """Current out of one half's output, drain held at drain volts, by KCL at the source node.

    channel is a noise current from drain to source, resistor one from tail into the source.
    """
    # id = gm (vg - vs) - gmb vs + gds (vd - vs) + channel, vg = -vd; vs = rs (id + resistor)
    source = rs * ((gds - gm) * drain + channel + resistor) / (1 + (gm + gmb + gds) * rs)
    return (gds - gm) * drain - (gm + gmb + gds) * source + channel


def test_degeneration_by_hand():
    # (1 + 0.15 + 0.05) mS x 1 kohm = 1.2, so N = 2.2
    n = calc.degeneration(1e-3, 0.15e-3, 0.05e-3, 1e3)
    assert n == pytest.approx(2.2, rel=1e-12)
    channel, resistor = calc.qcell_noise(1e-22, 1e-3, 0.15e-3, 0.05e-3, 1e3, 300)
    # densities are far below approx's default absolute tolerance
    assert channel == pytest.approx(1e-22 / 4.84, rel=1e-12, abs=0)
    assert resistor == pytest.approx(4 * K * 300 / 1e3 * (1.2 / 2.2)**2, rel=1e-12, abs=0)


@pytest.mark.parametrize("rs", [350.0, 830.0, 4e3])
def test_degeneration_against_the_half_circuit(rs):
    gm, gmb, gds = 0.69e-3, 0.12e-3, 0.03e-3
    n = calc.degeneration(gm, gmb, gds, rs)
    admittance = q_cell_short_circuit(gm, gmb, gds, rs, drain=1.0)
    assert admittance == pytest.approx(-(gm - gds) / n, rel=1e-12)

    sid = 4 * K * 300 * gm
    channel, resistor = calc.qcell_noise(sid, gm, gmb, gds, rs, 300)
    assert channel == pytest.approx(sid * q_cell_short_circuit(gm, gmb, gds, rs, channel=1.0)**2,
                                    rel=1e-12, abs=0)
    assert resistor == pytest.approx(
        4 * K * 300 / rs * q_cell_short_circuit(gm, gmb, gds, rs, resistor=1.0)**2, rel=1e-12, abs=0)


def test_without_degeneration_the_q_cell_terms_are_undegenerated():
    half = typical_half()
    assert half.rs == 0
    terms = calc.stage_terms(half, 300)
    g = calc.conductance(half.gm, half.gmb, half.gds, half.coupling)
    assert terms["f_qcell"] == calc.output_term(half.sid_x, g, GS, half.gps)
    assert terms["f_rs"] == 0
    load, _ = calc.loads(half)
    assert load == 1 / (half.gp - half.gm_x + half.gds_x)
    results = calc.figures([half, half], 300, 2.5)
    assert results["qcell_n"] == 1 and results["rs_kohm"] == 0


def test_degenerated_q_cell_terms():
    # N = 1 + (1 + 0.15 + 0.05) mS x 1 kohm = 2.2
    half = typical_half(gm_x=1e-3, gmb_x=0.15e-3, gds_x=0.05e-3, sid_x=4 * K * 300 * 1e-3, rs=1e3)
    terms = calc.stage_terms(half, 300)
    g = calc.conductance(half.gm, half.gmb, half.gds, half.coupling)
    assert terms["f_qcell"] == pytest.approx(
        calc.output_term(4 * K * 300 * 1e-3, g, GS, half.gps) / 4.84, rel=1e-12)
    assert terms["f_rs"] == pytest.approx(
        calc.output_term(4 * K * 300 / 1e3, g, GS, half.gps) * 1.44 / 4.84, rel=1e-12)
    results = calc.figures([half, half], 300, 2.5)
    assert results["qcell_n"] == pytest.approx(2.2, rel=1e-12)
    assert results["rs_kohm"] == pytest.approx(1, rel=1e-12)
    assert results["gm_x_ms"] == pytest.approx(1, rel=1e-12)
    assert results["f_calc"] == pytest.approx(1 + sum(terms.values()), rel=1e-12)


def test_degeneration_divides_the_q_cell_conductance_on_the_tank():
    # 0.5 + 0.1 mS into 5/3 kohm gives N = 2, so 2.5 - 0.5 / 2 leaves 2.25 mS
    half = loaded_half(gmb_x=0.1e-3, rs=1e3 / 0.6)
    assert calc.figures([half, half], 300, 2.5)["zl_ohm"] == pytest.approx(1 / 2.25e-3, rel=1e-12)
    assert calc.figures([loaded_half(), loaded_half()], 300, 2.5)["zl_ohm"] == pytest.approx(500)

    # a Q-cell that would cancel the tank alone keeps gp - gm_x/N + gds_x/N > 0 with N = 4
    cancelling = typical_half(gm_x=5e-3, gmb_x=0.7e-3, gds_x=0.3e-3, rs=500)
    load, _ = calc.loads(cancelling)
    assert load == pytest.approx(1 / (cancelling.gp - 5e-3 / 4 + 0.3e-3 / 4), rel=1e-12)


# share ratio

@pytest.mark.parametrize("cascode", [{}, {"gm_c": 50e-3, "gmb_c": 5e-3, "gds_c": 5e-3}],
                         ids=["tank", "cascode"])
def test_share_without_gds_at_match_is_one_plus_chi_over_one_plus_a_plus_chi(cascode):
    # A = 0.85, chi = 0.15 and gm (1 + A + chi) = 20 mS
    half = typical_half(coupling=0.85, gm=10e-3, gmb=1.5e-3, gds=0, gps=0, **cascode)
    results = calc.figures([half, half], 300, 2.5)
    assert results["share_ratio"] == pytest.approx(1.15 / 2.0, rel=1e-12)
    assert results["share_ratio_no_gds"] == pytest.approx(1.15 / 2.0, rel=1e-12)
    assert results["plain_scale"] == pytest.approx(20 / 11.5, rel=1e-12)
    assert results["gin_ms"] == pytest.approx(20, rel=1e-12)


def test_share_with_gds_into_a_quarter_of_its_load():
    # G' = 12 x 2 + 0.5 + 0.5 = 25 mS and gds Z_L = 0.5 mS x 500 ohm = 0.25,
    # so Gin = 25 / 1.25 = 20 mS, a match.
    # plain: gm + gmb + gds = 13 mS, gs gds Z_L = 20 mS x 0.25 = 5 mS, scale = 20 / (13 - 5) = 2.5,
    # and its Gin = 2.5 x 13 / (1 + 2.5 x 0.25) = 32.5 / 1.625 = 20 mS.
    # pair terms go as scale / (scale G')^2: ratio = 2.5 x 13^2 / 25^2 = 422.5 / 625 = 0.676,
    # where (1 + chi)/(1 + A + chi) = 12.5 / 24.5 = 0.510.
    half = loaded_half()
    assert calc.plain_scale(12e-3, 0.5e-3, 0.5e-3, 500) == pytest.approx(2.5, rel=1e-12)
    results = calc.figures([half, half], 300, 2.5)
    assert results["zl_ohm"] == pytest.approx(500, rel=1e-12)
    assert results["gds_zl"] == pytest.approx(0.25, rel=1e-12)
    assert results["gin_ms"] == pytest.approx(20, rel=1e-12)
    assert results["plain_scale"] == pytest.approx(2.5, rel=1e-12)
    assert results["share_ratio"] == pytest.approx(0.676, rel=1e-12)
    assert results["share_ratio_no_gds"] == pytest.approx(12.5 / 24.5, rel=1e-12)
    assert results["f_pair"] == pytest.approx(12e-3 * GS / 25e-3**2, rel=1e-12)
    assert results["f_pair_plain"] == pytest.approx(12e-3 * GS / (2.5 * 13e-3**2), rel=1e-12)


def test_plain_stage_leaves_out_the_bias_resistors():
    built, plain, _ = calc.half_figures(loaded_half(), 300)
    assert built["f_rb"] > 0 and plain["f_rb"] == 0
    assert plain["f_coil"] == built["f_coil"]
    # the wider plain stage is the larger input conductance with the output shorted
    assert plain["f_tank"] < built["f_tank"]


def test_plain_stage_beyond_its_load_fails():
    with pytest.raises(MeasurementError, match="no plain common-gate stage"):
        calc.plain_scale(10e-3, 1e-3, 2e-3, 1e3)
    with pytest.raises(MeasurementError, match="no plain common-gate stage"):
        calc.plain_scale(10e-3, 1e-3, 0.5e-3, 50, GS, gps=GS)


# the source coil beside the source

def test_source_coil_takes_its_part_of_the_match_and_of_each_division():
    # gps = 1 mS beside gs = 20 mS, so a plain stage of 19 mS matches, and its channel noise
    # divides against 21 mS: the pair term is 1.3 x 21^2 / (20 x 19) = 1.509
    half = replace(plain_stage(1.3), gm=19e-3, sid=4 * K * T0 * 1.3 * 19e-3, gps=1e-3)
    assert calc.plain_scale(19e-3, 0, 0, 100.0, GS, 1e-3) == pytest.approx(1, rel=1e-12)
    terms = calc.stage_terms(half, T0)
    assert terms["f_pair"] == pytest.approx(1.3 * 21**2 / (20 * 19), rel=1e-12)
    assert terms["f_coil"] == pytest.approx(0.05, rel=1e-12)
    assert terms["f_tank"] == pytest.approx(1e-6 * 40e-3**2 / (GS * 19e-3**2), rel=1e-12)
    results = calc.figures([half, half], T0, 3.0)
    assert results["plain_scale"] == pytest.approx(1, rel=1e-12)
    assert results["share_ratio"] == pytest.approx(1, rel=1e-12)


def test_share_without_gds_beside_the_source_coil():
    # built at gm (1 + A + chi) = 19 mS with 1 mS of coil: still (1 + chi) / (1 + A + chi)
    half = typical_half(coupling=0.85, gm=9.5e-3, gmb=1.425e-3, gds=0, gps=1e-3)
    results = calc.figures([half, half], 300, 2.5)
    assert results["share_ratio"] == pytest.approx(1.15 / 2.0, rel=1e-12)
    assert results["plain_scale"] == pytest.approx(19 / 10.925, rel=1e-12)


# the tank off its peak

@pytest.mark.parametrize("load", [70 - 20j, 60 + 25j, 400 - 300j], ids=["above", "below", "far"])
def test_plain_stage_meets_its_conductance_off_the_tank_peak(load):
    gm, gmb, gds, gps = 10e-3, 1.2e-3, 0.7e-3, 0.67e-3
    scale = calc.plain_scale(gm, gmb, gds, load, GS, gps)
    g = scale * (gm + gmb + gds)
    assert (g / (1 + scale * gds * load)).real == pytest.approx(GS - gps, rel=1e-12)

    # the width that grows from zero: no narrower stage reaches the conductance
    narrower = [fraction * scale for fraction in (0.25, 0.5, 0.75, 0.99)]
    assert all((each * (gm + gmb + gds) / (1 + each * gds * load)).real < GS - gps
               for each in narrower)


def test_plain_width_at_the_tank_peak_is_the_closed_form():
    gm, gmb, gds, gps, load = 10e-3, 1.2e-3, 0.7e-3, 0.67e-3, 80.0
    target = GS - gps
    assert calc.plain_scale(gm, gmb, gds, load, GS, gps) == pytest.approx(
        target / (gm + gmb + gds - target * gds * load), rel=1e-12)
    assert calc.plain_scale(gm, gmb, gds, complex(load), GS, gps) == pytest.approx(
        calc.plain_scale(gm, gmb, gds, load, GS, gps), rel=1e-12)


def test_simulated_tank_moves_only_the_plain_width():
    z_tank = complex(280, -290)
    half = typical_half(gm_c=17e-3, gmb_c=1.4e-3, gds_c=1.25e-3, z_tank=z_tank)
    load, _ = calc.loads(half)
    assert load == calc.drain_load(z_tank, 17e-3, 1.4e-3, 1.25e-3)
    assert calc.stage_terms(half, 300) == calc.stage_terms(replace(half, z_tank=None), 300)

    results = calc.figures([half, half], 300, 2.5)
    at_peak = calc.figures([replace(half, z_tank=None)] * 2, 300, 2.5)
    assert results["tank_real_ohm"] == 280 and results["tank_imag_ohm"] == -290
    assert results["zl_ohm"] == pytest.approx(load.real, rel=1e-12)
    g = calc.conductance(half.gm, half.gmb, half.gds, half.coupling)
    assert results["gin_ms"] == pytest.approx(1e3 * (g / (1 + half.gds * load)).real, rel=1e-12)
    assert results["plain_scale"] != pytest.approx(at_peak["plain_scale"], rel=1e-3)
    assert results["f_pair"] == at_peak["f_pair"]


@pytest.mark.parametrize("worse_first", [True, False], ids=["p_worse", "n_worse"])
def test_worst_half_is_printed(worse_first):
    worse, better = typical_half(coupling=0.7, gds=0, gps=0), typical_half(coupling=0.9, gds=0, gps=0)
    halves = [worse, better] if worse_first else [better, worse]
    results = calc.figures(halves, 300, 2.5)
    # without gds the ratio is gs (gm + gmb) / G'^2
    gm, gmb = worse.gm, worse.gmb
    assert results["share_ratio"] == pytest.approx(GS * (gm + gmb) / (1.7 * gm + gmb)**2, rel=1e-9)
    assert results["a_coupling"] == pytest.approx(0.8, rel=1e-9)


def test_error_against_the_bench():
    half = typical_half()
    factor = 1 + sum(calc.stage_terms(half, 300).values())
    results = calc.figures([half, half], 300, 10 * math.log10(factor * 1.05))
    assert results["f_calc"] == pytest.approx(factor, rel=1e-9)
    assert results["error_pct"] == pytest.approx(100 * 0.05 / 1.05, rel=1e-6)


def test_q_cell_cancelling_the_tank_fails():
    half = typical_half(gm_x=5e-3)
    with pytest.raises(MeasurementError, match="cancels the whole tank loss"):
        calc.figures([half, half], 300, 2.5)


@pytest.mark.parametrize("changes", [{"gm": math.nan}, {"gds": -1e-3}, {"sid": 0.0}, {"rb": "7k"},
                                     {"z_tank": complex(-5, 300)}, {"z_tank": "600"}],
                         ids=["nan", "negative", "silent", "text", "tank_without_loss", "tank_text"])
def test_garbled_device_values_fail(changes):
    half = typical_half(**changes)
    with pytest.raises(MeasurementError):
        calc.figures([half, half], 300, 2.5)


# simulated share

def test_simulated_share_against_the_calculated():
    results = calc.simulated_share(0.66, 0.3, 0.5, -42.0)
    assert results["share_sim"] == pytest.approx(0.6, rel=1e-12)
    assert results["share_agreement_pct"] == pytest.approx(10, rel=1e-9)
    assert calc.simulated_share(0.54, 0.3, 0.5, -42.0)["share_agreement_pct"] == pytest.approx(10, rel=1e-9)
    assert results["plain_s11_db"] == -42.0


def test_plain_stage_short_of_its_match_gives_no_share():
    results = calc.simulated_share(0.6, 0.3, 0.5, -29.0)
    assert "share_sim" not in results and "share_agreement_pct" not in results
    assert results["plain_s11_db"] == -29.0


def test_silent_pair_gives_no_share():
    with pytest.raises(MeasurementError, match="pair's part"):
        calc.simulated_share(0.6, 0.3, 0.0, -42.0)


# the wideband core's resistor load and bias devices

def test_resistive_load_by_hand():
    # 100 ohm to the tap, where 200 ohm meets 100 ohm: 100 + 66.7 ohm, so 6 mS
    assert calc.resistive_load(100, 100, 200, 0) == pytest.approx(6e-3, rel=1e-12)
    # a coil of j100 ohm behind RLT: the tap sees 1/200 + 1/(100 + j100) = 0.01 - j0.005 S
    tap = 1 / complex(0.01, -0.005)
    assert calc.resistive_load(100, 100, 200, 100j) == pytest.approx(1 / (100 + tap), rel=1e-12)


@pytest.mark.parametrize("values", [(0, 50, 8e3), (230, math.nan, 8e3), (230, 50, -1.0)],
                         ids=["no_rlb", "nan_rlt", "negative_rm"])
def test_resistive_load_without_a_resistor_fails(values):
    with pytest.raises(MeasurementError, match="the load reads"):
        calc.resistive_load(*values, 7 + 75j)


def test_coil_loss_is_set_where_its_q_holds():
    # coil.spice gives 6 nH its q of 10 at 1.96 GHz, so at 2 GHz R stays 7.389 ohm
    z = calc.coil_impedance(6e-9, 10, 2e9, 1.96e9)
    assert z.real == pytest.approx(2 * math.pi * 1.96e9 * 6e-9 / 10, rel=1e-12)
    assert z.imag == pytest.approx(2 * math.pi * 2e9 * 6e-9, rel=1e-12)
    assert calc.parallel_loss(4e-9, 10, calc.F0, calc.F0) == calc.parallel_loss(4e-9, 10)
    assert netlist.coil_q_frequency((ROOT / "netlist/coil.spice").read_text()) == 1.96e9


def test_coil_loss_in_another_form_fails():
    text = (ROOT / "netlist/coil.spice").read_text().replace("{6.283185307*1.96e9*l/q}", "7.4")
    with pytest.raises(MeasurementError, match="cannot read the loss"):
        netlist.coil_q_frequency(text)


def test_load_conductance_of_the_wideband_half():
    # the coil is 7.389 + j75.398 ohm at 2 GHz, so RLT and coil beside RM make 57.676 + j74.322
    # ohm at the tap, 287.676 + j74.322 ohm with RLB, and 3.2586 mS of real part
    measured = {"rlb1": 230.0, "rlt1": 50.0, "rm1": 8e3}
    coil = (6e-9, 10.0)
    gp = calc.load_conductance(netlist.WIDEBAND, "p", measured, {"peak_p": coil}, 1.96e9)
    assert gp == pytest.approx(3.2586e-3, rel=1e-4)


def test_bias_device_term_goes_with_the_frequency():
    # the gate node's impedance falls as 1/f, so the term as 1/f^2
    half = typical_half(rb=800e3)
    at_two = calc.stage_terms(replace(half, frequency=2 * calc.F0), 300)
    assert at_two["f_rb"] == pytest.approx(calc.stage_terms(half, 300)["f_rb"] / 4, rel=1e-12)
    with pytest.raises(MeasurementError, match="no frequency"):
        calc.figures([replace(half, frequency=0.0)] * 2, 300, 2.5)


def test_wideband_roles_are_found_by_their_nets():
    text = (CASES / "wideband.spice").read_text()
    devices = netlist.find_devices(text, "wideband.spice", netlist.WIDEBAND)
    assert not {"mc1", "mc2", "rs1", "rs2", "cn1", "cn2"} & devices.keys()
    m1, mx2 = devices["m1"], devices["mx2"]
    assert (m1.drain, m1.gate, m1.source, m1.fingers) == ("out_p", "xpair.gate_p", "in_p", 8)
    assert (mx2.drain, mx2.gate, mx2.source) == ("out_n", "xqcell.gx_n", "tail")
    assert (devices["rb1"].model, devices["rb1"].ends) == ("sg13_lv_pmos", ("xpair.gate_p", "vb"))
    assert [each.name for each in devices["rb2"].instances] == ["xpair.xmb2"]
    assert devices["rlb2"].ends == ("out_n", "tap_n")
    assert devices["rlt1"].ends == ("tap_p", "peak_p")
    assert devices["rm1"].ends == ("tap_p", "xqcell.lev")
    assert {"vdd", "peak_p", "xqcell.lev", "xqcell.gx_p"} <= netlist.bias_nets(devices)

    # the plain stage: its fingers found again on the flat text, an inductor on each input
    plain = netlist.plain_core(text, 3, 0.5, "wideband.spice", netlist.WIDEBAND)
    assert "lplain_shunt1 in_p plain_block1 8e-08" in plain.splitlines()
    assert "xpair_xcc1 xpair_gate_p vss cap_cmim w=28.6u l=28.6u m=1" in plain.splitlines()
    vectors = netlist.finger_vectors(plain, "plain", netlist.WIDEBAND)
    assert len(vectors) == 8 and "onoise_n.xfix.xdut.xcore.xplain_m2_2.nsg13_lv_nmos" in vectors


@pytest.mark.parametrize("old, new, reason", [
    ("XRM2 tap_n lev vss rsil", "XRM2 tap_n vss vss rsil", "no RM2, a rsil from tap_n to xqcell.lev"),
    ("XMB1 gate_p vss vb vdd sg13_lv_pmos", "XMB1 gate_p vb vss rsil",
     "no RB1, a sg13_lv_pmos from xpair.gate_p to vb"),
    ("XMX1 out_p gx_p tail", "XMX1 out_p out_n tail", "no MX1"),
    ("XRLT1 peak_p tap_p vss rsil w=2u", "XRLT1 peak_p tap_p vss rsil w=2u=", "cannot parse"),
], ids=["no_rm2", "rsil_bias", "q_cell_gate_on_the_output", "garbled"])
def test_broken_wideband_netlist_fails(old, new, reason):
    text = (CASES / "wideband.spice").read_text()
    assert old in text
    with pytest.raises(MeasurementError, match=reason):
        netlist.find_devices(text.replace(old, new), "wideband.spice", netlist.WIDEBAND)


def test_plain_stage_with_a_shunt_cap_of_its_own_fails():
    text = (CASES / "wideband.spice").read_text().replace(
        "XMSINK", "XCS1 in_p vss cap_cmim w=6u l=6u m=1\nXMSINK")
    with pytest.raises(MeasurementError, match="no input shunt cap of its own"):
        netlist.plain_core(text, 2, 1.0, "wideband.spice", netlist.WIDEBAND)


def test_wideband_coils_by_their_nets():
    found = netlist.coils((ROOT / "netlist/pirqtank_wb.spice").read_text(),
                          (ROOT / "netlist/coil.spice").read_text(), "pirqtank_wb.spice",
                          netlist.WIDEBAND)
    assert found["peak_n"] == pytest.approx((6.5e-9, 10))
    assert found["in_p"] == pytest.approx((40e-9, 10))
    with pytest.raises(MeasurementError, match="no subcircuit pirqtank_wb"):
        netlist.coils((ROOT / "netlist/pirqtank.spice").read_text(),
                      (ROOT / "netlist/coil.spice").read_text(), "pirqtank.spice", netlist.WIDEBAND)


def test_bias_device_copy_holds_its_body(tmp_path, monkeypatch):
    devices = netlist.find_devices((CASES / "wideband.spice").read_text(), "wideband.spice",
                                   netlist.WIDEBAND)
    decks = []

    def simulate(deck, folder, name):
        decks.append(deck)
        return "value = 8.4e+05\n"

    monkeypatch.setattr(netlist.run, "simulate", simulate)
    corner = netlist.run.Corner("tt", tmp_path, tmp_path / "tt.spice", tmp_path / "core.spice", 27, 1.2)
    voltages = {"xpair.gate_p": 0.742, "vb": 0.742, "vdd": 1.2}
    assert netlist.passive("rb1", devices["rb1"], voltages, corner, 2e9) == 8.4e5
    lines = decks[0].splitlines()
    assert "vheld0 held0 0 1.2" in lines
    assert "xrb1_0 first 0 second held0 sg13_lv_pmos w=0.15u l=5u ng=1 m=1" in lines
    assert any(line.startswith("dc vfirst") for line in lines)

    with pytest.raises(MeasurementError, match="no operating point for vdd"):
        netlist.passive("rb1", devices["rb1"], {"xpair.gate_p": 0.742, "vb": 0.742}, corner, 2e9)


# command

NAMES = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP",
         "SIGNOFF_VDD")


def test_missing_variables_fail(monkeypatch, capsys):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    assert calc.main([]) != 0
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
    assert calc.main([]) != 0
    error = capsys.readouterr().err
    assert "cells.spice" in error and len(error.strip().splitlines()) == 1


def test_unknown_cell_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        calc.main(["--cell", "pirqtank_wb"])
    assert stop.value.code != 0
    assert "invalid choice" in capsys.readouterr().err


def test_wideband_cell_without_its_variables_fails(monkeypatch, capsys):
    for name in NAMES:
        monkeypatch.delenv(name, raising=False)
    assert calc.main(["--cell", "pirqtank_wb_core"]) != 0
    assert "not set" in capsys.readouterr().err
