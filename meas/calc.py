"""Matched noise factor of the amplifier from its simulated devices, against the noise bench."""

import argparse
import math
import sys
from dataclasses import dataclass, fields

import numpy as np

from meas import MeasurementError, netlist, rf, run

BOLTZMANN = rf.BOLTZMANN
T0 = 290.0
F0 = rf.F0
OMEGA = 2 * math.pi * F0
GS = 1 / 50

# role: the half it belongs to, by the output it drives
HALVES = {
    "p": {"input": "m1", "cascode": "mc1", "qcell": "mx1", "rs": "rs1", "rb": "rb1", "cc": "cc1",
          "cn": "cn1", "rlb": "rlb1", "rlt": "rlt1", "rm": "rm1", "coupling": "coupling"},
    "n": {"input": "m2", "cascode": "mc2", "qcell": "mx2", "rs": "rs2", "rb": "rb2", "cc": "cc2",
          "cn": "cn2", "rlb": "rlb2", "rlt": "rlt2", "rm": "rm2", "coupling": "coupling_n"},
}


# Differential half-circuit at F0, the pair's drain current taken from drain to source.
# Each term is a noise current's share of the output's short-circuit current against the
# source's, so the output's own load drops out and only the pair's drain sees a load.
# The source coil's loss gps sits on the pair's source beside gs, so a noise current through
# the pair divides against gs + gps while 4kT0 gs stays the reference, and the plain stage
# matches with gs - gps of its own.

def conductance(gm, gmb, gds, coupling):
    """Current into the pair's source per volt on it, with its drain at AC ground."""
    return gm * (1 + coupling) + gmb + gds


def input_conductance(g, gds, load):
    return g / (1 + gds * load)


def tank_impedance(gp, gm_x, gds_x):
    """Tank and Q-cell on one output at resonance; the mixer load's conductance is left out."""
    conductance_left = gp - gm_x + gds_x
    if conductance_left <= 0:
        raise MeasurementError(f"the Q-cell cancels the whole tank loss ({conductance_left:g} S left)")
    return 1 / conductance_left


def degeneration(gm_x, gmb_x, gds_x, rs):
    """N of a Q-cell device whose source reaches the tail through rs, the tail at AC ground.

    One half, channel noise i_n from drain to source, vs = rs id:
        id = gm vg + gds vd - (gm + gmb + gds) vs + i_n = (gm vg + gds vd + i_n) / N
        N = 1 + (gm + gmb + gds) rs
    The gate is on the other output, vg = -vd, so the output sees -(gm - gds) / N. With the
    outputs shorted, i_n arrives as i_n / N and the resistor's 4kT/rs as (N - 1) / N of it;
    gds belongs in N - 1 there as well, since the source's swing drives it against the held drain.
    """
    return 1 + (gm_x + gmb_x + gds_x) * rs


def qcell_noise(sid_x, gm_x, gmb_x, gds_x, rs, temp):
    """Output noise current densities of a Q-cell half: its channel's and its resistor's."""
    n = degeneration(gm_x, gmb_x, gds_x, rs)
    resistor = 4 * BOLTZMANN * temp * rs * ((gm_x + gmb_x + gds_x) / n)**2
    return sid_x / n**2, resistor


def drain_load(z_tank, gm_c=0.0, gmb_c=0.0, gds_c=0.0):
    """Impedance at the pair's drain: the tank, or the cascode's source with the tank behind it."""
    if gm_c == 0:
        return z_tank
    return (1 + gds_c * z_tank) / (gm_c + gmb_c + gds_c)


def pair_term(sid, g, gs=GS, gps=0.0):
    return sid * (gs + gps)**2 / (4 * BOLTZMANN * T0 * gs * g**2)


def output_term(s_out, g_short, gs=GS, gps=0.0):
    """Noise current density s_out at the output, against the source through the pair."""
    return s_out * (gs + gps + g_short)**2 / (4 * BOLTZMANN * T0 * gs * g_short**2)


def bias_resistor_term(gm, rb, cg, temp, g, gs=GS, gps=0.0, omega=OMEGA):
    current = 4 * BOLTZMANN * temp / rb
    return gm**2 * current / (omega * cg)**2 * (gs + gps)**2 / (4 * BOLTZMANN * T0 * gs * g**2)


def source_coil_term(gps, temp, gs=GS):
    return temp / T0 * gps / gs


def coil_impedance(inductance, q, f0=F0, f_q=None):
    """Impedance at f0 of a coil whose series resistance gives q at f_q (f0 unless given)."""
    resistance = 2 * math.pi * (f0 if f_q is None else f_q) * inductance / q
    return complex(resistance, 2 * math.pi * f0 * inductance)


def parallel_loss(inductance, q, f0=F0, f_q=None):
    """Parallel loss conductance at f0 of a coil whose series resistance gives q at f_q."""
    return (1 / coil_impedance(inductance, q, f0, f_q)).real


def resistive_load(rlb, rlt, rm, coil):
    """Admittance of the resistor load from its output, with the coil's impedance given.

    RLB runs to the tap, where RM goes to the level net (AC ground for the difference) and RLT
    goes on through the coil to vdd. Every part is at the same temperature, so the load's
    short-circuit noise is 4kT times the real part.
    """
    if not (rlb > 0 and rlt > 0 and rm > 0):
        raise MeasurementError(f"the load reads RLB {rlb:g}, RLT {rlt:g} and RM {rm:g} ohm")
    tap = 1 / rm + 1 / (rlt + coil)
    return 1 / (rlb + 1 / tap)


def gamma_alpha(sid, gm, temp):
    return sid / (4 * BOLTZMANN * temp * gm)


def plain_scale(gm, gmb, gds, load, gs=GS, gps=0.0):
    """Width of the plain stage over this device's that matches gs with the source coil beside it.

    With a = gds load, complex off the tank's peak, s g Re(1 / (1 + s a)) = gs - gps is a
    quadratic in the width s. The root taken is the one that goes to (gs - gps) / g as a goes
    to zero.
    """
    target = gs - gps
    g = gm + gmb + gds
    a = complex(gds * load)
    quadratic = g * a.real - target * abs(a)**2
    linear = g - 2 * target * a.real
    discriminant = linear**2 + 4 * quadratic * target
    denominator = linear + math.sqrt(discriminant) if discriminant >= 0 else 0.0
    if target <= 0 or denominator <= 0:
        raise MeasurementError(
            f"no plain common-gate stage matches {1 / gs:g} ohm beside {gps * 1e3:.3g} mS of "
            f"source coil with its gds into {load:.4g} ohm")
    return 2 * target / denominator


@dataclass
class Half:
    """One side of the amplifier in SI units; the Q-cell device is the one on this output.

    gm_c, gmb_c and gds_c are the cascode's, all zero where the pair's drain is the output.
    rs is the Q-cell's degeneration resistor, zero where its source is on the tail.
    gp is the load's conductance on the output, whose noise is 4kT gp. z_tank is the output's
    impedance at the frequency as simulated; without it the tank is gp and the Q-cell at
    resonance. rb is the gate bias resistor, or the resistance of the triode device in its place.
    """

    coupling: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    sid: float
    gm_x: float
    gmb_x: float
    gds_x: float
    sid_x: float
    rb: float
    cc: float
    cn: float
    gp: float
    gps: float
    gm_c: float = 0.0
    gmb_c: float = 0.0
    gds_c: float = 0.0
    rs: float = 0.0
    z_tank: complex | None = None
    frequency: float = F0


def check(half):
    for field in fields(half):
        value = getattr(half, field.name)
        if field.name == "z_tank":
            if value is not None and not (isinstance(value, (int, float, complex))
                                          and complex(value).real > 0):
                raise MeasurementError(f"z_tank = {value!r} is no tank for the calculation")
            continue
        if not isinstance(value, (int, float)) or math.isnan(value) or value < 0:
            raise MeasurementError(f"{field.name} = {value!r} is no value for the calculation")
    if half.gm == 0 or half.sid == 0 or half.rb == 0:
        raise MeasurementError("the pair has no gm, no drain noise or no bias resistor")
    if half.frequency == 0:
        raise MeasurementError("the calculation has no frequency")


def tank(half):
    """Impedance on one output at F0."""
    if half.z_tank is not None:
        return half.z_tank
    n = degeneration(half.gm_x, half.gmb_x, half.gds_x, half.rs)
    return tank_impedance(half.gp, half.gm_x / n, half.gds_x / n)


def loads(half):
    """Impedance at the pair's drain at F0 as built, and with the output shorted."""
    return (drain_load(tank(half), half.gm_c, half.gmb_c, half.gds_c),
            drain_load(0.0, half.gm_c, half.gmb_c, half.gds_c))


def stage_terms(half, temp, scale=1.0, plain=False, gs=GS):
    """Noise factor terms of the stage as built, or of the plain stage at scale times the width."""
    g = scale * conductance(half.gm, half.gmb, half.gds, 0 if plain else half.coupling)
    if g <= 0:
        raise MeasurementError(f"input conductance {g:g} S is not positive")
    _, shorted = loads(half)
    g_short = input_conductance(g, scale * half.gds, shorted)
    rb = 0.0 if plain else bias_resistor_term(half.gm, half.rb, half.cc + half.cn + half.cgg,
                                              temp, g, gs, half.gps, 2 * math.pi * half.frequency)
    channel, resistor = qcell_noise(half.sid_x, half.gm_x, half.gmb_x, half.gds_x, half.rs, temp)
    return {
        "f_pair": pair_term(scale * half.sid, g, gs, half.gps),
        "f_tank": output_term(4 * BOLTZMANN * temp * half.gp, g_short, gs, half.gps),
        "f_qcell": output_term(channel, g_short, gs, half.gps),
        "f_rb": rb,
        "f_coil": source_coil_term(half.gps, temp, gs),
        "f_rs": output_term(resistor, g_short, gs, half.gps),
    }


def half_figures(half, temp, gs=GS):
    """Both matched stages of one half: terms as built, terms of the plain stage, and its width."""
    check(half)
    load, _ = loads(half)
    scale = plain_scale(half.gm, half.gmb, half.gds, load, gs, half.gps)
    built = stage_terms(half, temp, gs=gs)
    plain = stage_terms(half, temp, scale, plain=True, gs=gs)
    g = conductance(half.gm, half.gmb, half.gds, half.coupling)
    gin = complex(input_conductance(g, half.gds, load)).real
    return built, plain, {"scale": scale, "load": load, "gin": gin}


def _mean(values):
    return float(np.mean(values))


def figures(halves, temp, nf_bench_db, gs=GS):
    """Printed figures from the two halves, temp in kelvin."""
    built, plain, stage = zip(*(half_figures(half, temp, gs) for half in halves))
    terms = {name: _mean([each[name] for each in built]) for name in built[0]}
    plain_terms = {name: _mean([each[name] for each in plain]) for name in plain[0]}
    factor = 1 + sum(terms.values())
    factor_plain = 1 + sum(plain_terms.values())
    bench = 10 ** (nf_bench_db / 10)

    # the worst half is the one whose cross-coupling gains least
    ratios = [each["f_pair"] / other["f_pair"] for each, other in zip(built, plain)]
    no_gds = [(1 + half.gmb / half.gm) / (1 + half.coupling + half.gmb / half.gm) for half in halves]

    means = {name: _mean([getattr(half, name) for half in halves])
             for name in ("coupling", "gm", "gmb", "gds", "gm_x", "rb", "rs")}
    return {
        "share_ratio": max(ratios),
        "error_pct": 100 * abs(factor - bench) / bench,
        "nf_calc_db": 10 * math.log10(factor),
        "nf_bench_db": nf_bench_db,
        "nf_plain_db": 10 * math.log10(factor_plain),
        "f_calc": factor,
        "f_bench": bench,
        **terms,
        "f_pair_plain": plain_terms["f_pair"],
        "plain_scale": _mean([each["scale"] for each in stage]),
        "gin_ms": _mean([each["gin"] for each in stage]) * 1e3,
        "zl_ohm": _mean([complex(each["load"]).real for each in stage]),
        "gds_zl": _mean([half.gds * complex(each["load"]).real for half, each in zip(halves, stage)]),
        "tank_real_ohm": _mean([complex(tank(half)).real for half in halves]),
        "tank_imag_ohm": _mean([complex(tank(half)).imag for half in halves]),
        "share_ratio_no_gds": max(no_gds),
        "a_coupling": means["coupling"],
        "gm_ms": means["gm"] * 1e3,
        "gmb_ms": means["gmb"] * 1e3,
        "gds_ms": means["gds"] * 1e3,
        "gamma_alpha": _mean([gamma_alpha(half.sid, half.gm, temp) for half in halves]),
        "gm_x_ms": means["gm_x"] * 1e3,
        "rb_kohm": means["rb"] / 1e3,
        "qcell_n": _mean([degeneration(half.gm_x, half.gmb_x, half.gds_x, half.rs)
                          for half in halves]),
        "rs_kohm": means["rs"] / 1e3,
    }


def simulated_share(share_ratio, pair_built, pair_plain, s11_db):
    """Figures of the simulated plain stage; no share where its match is short of the target."""
    results = {"plain_s11_db": s11_db, "pair_part_sim": pair_built}
    if not s11_db <= netlist.MATCH_TARGET_DB:
        return results
    if not (pair_built > 0 and pair_plain > 0):
        raise MeasurementError(f"the pair's part reads {pair_built:g} built and {pair_plain:g} plain")
    share = pair_built / pair_plain
    results.update(pair_part_plain_sim=pair_plain, share_sim=share,
                   share_agreement_pct=100 * abs(share_ratio - share) / share)
    return results


# Simulation

def load_conductance(cell, side, measured, inductors, f_q):
    """The load's conductance on one output at the cell's frequency, by the cell's load model."""
    f0 = cell.frequency
    roles = HALVES[side]
    coil = inductors[cell.sides[side]["load_coil"]]
    if cell.load == "tank":
        return parallel_loss(*coil, f0, f_q)
    if cell.load == "resistor":
        return resistive_load(measured[roles["rlb"]], measured[roles["rlt"]], measured[roles["rm"]],
                              coil_impedance(*coil, f0, f_q)).real
    raise MeasurementError(f"{cell.name}: no load model {cell.load!r}")


def calculate(corner, cell=netlist.NARROWBAND):
    run.spiceinit(corner.folder)
    try:
        text = corner.netlist.read_text()
        top = (run.ROOT / cell.top).read_text()
        coil = (run.ROOT / "netlist/coil.spice").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read a netlist: {error}") from None
    f0 = cell.frequency
    devices = netlist.find_devices(text, corner.netlist.name, cell)
    inductors = netlist.coils(top, coil, cell.top, cell)
    f_q = netlist.coil_q_frequency(coil)

    voltages, coupling, z_tank = netlist.operating_point(corner, netlist.bias_nets(devices), cell)
    nf_bench = netlist.bench_noise_figure(corner, cell)
    measured = {}
    for role, device in devices.items():
        if isinstance(device, netlist.Transistor):
            measured[role] = netlist.transistor(role, device, voltages, corner, f0)
        else:
            measured[role] = netlist.passive(role, device, voltages, corner, f0)

    halves = []
    for side, roles in HALVES.items():
        inner, qcell = measured[roles["input"]], measured[roles["qcell"]]
        cascode = measured.get(roles["cascode"], {"gm": 0.0, "gmb": 0.0, "gds": 0.0})
        halves.append(Half(
            coupling=coupling[roles["coupling"]],
            gm=inner["gm"], gmb=inner["gmb"], gds=inner["gds"], cgg=inner["cgg"], sid=inner["sid"],
            gm_x=qcell["gm"], gmb_x=qcell["gmb"], gds_x=qcell["gds"], sid_x=qcell["sid"],
            rb=measured[roles["rb"]], cc=measured[roles["cc"]], cn=measured.get(roles["cn"], 0.0),
            gp=load_conductance(cell, side, measured, inductors, f_q),
            gps=parallel_loss(*inductors[cell.sides[side]["input"]], f0, f_q),
            gm_c=cascode["gm"], gmb_c=cascode["gmb"], gds_c=cascode["gds"],
            rs=measured.get(roles["rs"], 0.0), z_tank=z_tank, frequency=f0))
    results = figures(halves, corner.temp + 273.15, nf_bench)

    # the same pair part from .noise, as built and as the plain stage re-matched
    source = corner.netlist.name
    built = netlist.pair_part(corner, netlist.flat_core(text, source, cell), "built", cell)
    fingers = devices["m1"].fingers

    steps = ["copies shunt_scale zin_re zin_im s11_db"]

    def impedance(copies, scale):
        value = netlist.port_impedance(
            corner, netlist.plain_core(text, copies, scale, source, cell), "plain", cell)
        steps.append(f"{copies} {scale:.6g} {value.real:.6g} {value.imag:.6g} "
                     f"{netlist.reflection_db(value):.2f}")
        return value

    copies, scale, s11_db = netlist.retune(impedance, fingers)
    (corner.folder / "plain_search.txt").write_text("\n".join(steps) + "\n")
    plain = netlist.pair_part(corner, netlist.plain_core(text, copies, scale, source, cell), "plain",
                              cell)
    results.update(simulated_share(results["share_ratio"], built, plain, s11_db))
    results.update(plain_scale_sim=(fingers + copies) / fingers, plain_shunt_scale=scale)
    if "share_sim" not in results:
        print(f"calc: error: the plain stage's S11 reached {s11_db:.1f} dB, short of "
              f"{netlist.MATCH_TARGET_DB:g} dB, so no simulated share is printed", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="calc", description=__doc__)
    parser.add_argument("--cell", choices=sorted(netlist.CELLS), default=netlist.CELL,
                        help="core to calculate (default %(default)s)")
    options = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        results = calculate(run.corner(), netlist.CELLS[options.cell])
    except (MeasurementError, OSError) as error:
        print(f"calc: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {np.format_float_positional(value, precision=6, fractional=False, trim='-')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
