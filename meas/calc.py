"""Matched noise factor of the amplifier from its simulated devices, against the noise bench."""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from meas import MeasurementError, rf, run
from meas.arrays import interpolate, sweep
from meas.wrdata import read

BOLTZMANN = rf.BOLTZMANN
T0 = 290.0
F0 = rf.F0
OMEGA = 2 * math.pi * F0
GS = 1 / 50
CELL = "pirqtank_core"

# nets of the core probed in the ac bench, by their names there
PROBES = {
    "in_p": "xfix.in_p",
    "in_n": "xfix.in_n",
    "out_p": "out_p",
    "out_n": "out_n",
    "gate_p": "xfix.xdut.xcore.gate_p",
    "gate_n": "xfix.xdut.xcore.gate_n",
    "tail": "xfix.xdut.xcore.tail",
    "vb": "xfix.xdut.xcore.vb",
}

# role: (gate, drain, source) of an sg13_lv_nmos
TRANSISTORS = {
    "m1": ("gate_p", "out_p", "in_p"),
    "m2": ("gate_n", "out_n", "in_n"),
    "mx1": ("out_n", "out_p", "tail"),
    "mx2": ("out_p", "out_n", "tail"),
}

# role: (model, one end, other end)
PASSIVES = {
    "rb1": ("rsil", "gate_p", "vb"),
    "rb2": ("rsil", "gate_n", "vb"),
    "cc1": ("cap_cmim", "gate_p", "in_n"),
    "cc2": ("cap_cmim", "gate_n", "in_p"),
    "cn1": ("cap_cmim", "gate_p", "out_n"),
    "cn2": ("cap_cmim", "gate_n", "out_p"),
}

# the roles that make up each half of the amplifier
HALVES = {
    "p": {"input": "m1", "qcell": "mx1", "rb": "rb1", "cc": "cc1", "cn": "cn1",
          "coupling": "coupling", "output": "out_p", "source": "in_p"},
    "n": {"input": "m2", "qcell": "mx2", "rb": "rb2", "cc": "cc2", "cn": "cn2",
          "coupling": "coupling_n", "output": "out_n", "source": "in_n"},
}

TERMINALS = {"sg13_lv_nmos": 4, "rsil": 3, "cap_cmim": 2}
OPERATING_POINT = ("gm", "gmb", "gds", "cgg")


# Formulas of the differential half-circuit

def input_conductance(gm, gmb, gds, coupling):
    return gm * (1 + coupling) + gmb + gds


def pair_term(sid, g0, gs=GS):
    return sid * gs / (4 * BOLTZMANN * T0 * g0**2)


def tank_term(gp, temp, g0, gs=GS):
    return 4 * BOLTZMANN * temp * gp * (gs + g0)**2 / (4 * BOLTZMANN * T0 * gs * g0**2)


def qcell_term(sid_x, g0, gs=GS):
    return sid_x * (gs + g0)**2 / (4 * BOLTZMANN * T0 * gs * g0**2)


def bias_resistor_term(gm, rb, cg, temp, g0, gs=GS, omega=OMEGA):
    current = 4 * BOLTZMANN * temp / rb
    return gm**2 * current / (omega * cg)**2 * gs / (4 * BOLTZMANN * T0 * g0**2)


def source_coil_term(gps, temp, gs=GS):
    return temp / T0 * gps / gs


def parallel_loss(inductance, q, f0=F0):
    """Parallel loss conductance of a coil whose series resistance gives q at f0."""
    reactance = 2 * math.pi * f0 * inductance
    resistance = reactance / q
    return resistance / (resistance**2 + reactance**2)


def gamma_alpha(sid, gm, temp):
    return sid / (4 * BOLTZMANN * temp * gm)


def pair_share(gamma_over_alpha, coupling, chi):
    """The pair's share of the noise factor at match."""
    return gamma_over_alpha / (1 + coupling + chi)


def share_ratio(gamma_over_alpha, coupling, chi):
    """Share with cross-coupling over that of the plain stage re-matched with grounded gates."""
    return pair_share(gamma_over_alpha, coupling, chi) / pair_share(gamma_over_alpha, 0, chi)


def plain_scale(gm, gmb, gds, load, gs=GS):
    """Size of the plain common-gate stage, against this device, that matches gs with this load."""
    margin = gm + gmb + gds - gs * gds * load
    if margin <= 0:
        raise MeasurementError(
            f"no plain common-gate stage matches {1 / gs:g} ohm with its gds into {load:.4g} ohm")
    return gs / margin


def loaded_share_ratio(sid, gm, gmb, gds, coupling, load, gs=GS):
    """Pair term with cross-coupling over that of the plain stage re-matched with the same load."""
    scale = plain_scale(gm, gmb, gds, load, gs)
    plain = sid * gs / (4 * BOLTZMANN * T0 * scale * (gm + gmb + gds)**2)
    return pair_term(sid, input_conductance(gm, gmb, gds, coupling), gs) / plain


@dataclass
class Half:
    """One side of the amplifier in SI units; the qcell device is the one on this output."""

    coupling: float
    gm: float
    gmb: float
    gds: float
    cgg: float
    sid: float
    gm_x: float
    gds_x: float
    sid_x: float
    rb: float
    cc: float
    cn: float
    gp: float
    gps: float


def half_terms(half, temp, gs=GS):
    g0 = input_conductance(half.gm, half.gmb, half.gds, half.coupling)
    if g0 <= 0:
        raise MeasurementError(f"input conductance {g0:g} S is not positive")
    return {
        "f_pair": pair_term(half.sid, g0, gs),
        "f_tank": tank_term(half.gp, temp, g0, gs),
        "f_qcell": qcell_term(half.sid_x, g0, gs),
        "f_rb": bias_resistor_term(half.gm, half.rb, half.cc + half.cn + half.cgg, temp, g0, gs),
        "f_coil": source_coil_term(half.gps, temp, gs),
    }


def load_impedance(half):
    """Tank and Q-cell on one output at resonance; the mixer load's conductance is left out."""
    conductance = half.gp - half.gm_x + half.gds_x
    if conductance <= 0:
        raise MeasurementError(f"the Q-cell cancels the whole tank loss ({conductance:g} S left)")
    return 1 / conductance


def noise_factor(halves, temp, gs=GS):
    """Noise factor and its terms, each the mean over the halves, temp in kelvin."""
    terms = [half_terms(half, temp, gs) for half in halves]
    mean_terms = {name: float(np.mean([each[name] for each in terms])) for name in terms[0]}
    return 1 + sum(mean_terms.values()), mean_terms


def figures(halves, temp, nf_bench_db, gs=GS):
    """Printed figures from the two halves, temp in kelvin."""
    factor, mean_terms = noise_factor(halves, temp, gs)
    bench = 10 ** (nf_bench_db / 10)

    # the worst half is the one whose cross-coupling gains least
    ratios, loaded, noise_ratios = [], [], []
    for half in halves:
        noise_ratios.append(gamma_alpha(half.sid, half.gm, temp))
        ratios.append(share_ratio(noise_ratios[-1], half.coupling, half.gmb / half.gm))
        loaded.append(loaded_share_ratio(half.sid, half.gm, half.gmb, half.gds, half.coupling,
                                         load_impedance(half), gs))
    means = {name: float(np.mean([getattr(half, name) for half in halves]))
             for name in ("coupling", "gm", "gmb", "gds", "gm_x", "rb")}

    return {
        "share_ratio": max(ratios),
        "error_pct": 100 * abs(factor - bench) / bench,
        "nf_calc_db": 10 * math.log10(factor),
        "nf_bench_db": nf_bench_db,
        "f_calc": factor,
        "f_bench": bench,
        **mean_terms,
        "a_coupling": means["coupling"],
        "gm_ms": means["gm"] * 1e3,
        "gmb_ms": means["gmb"] * 1e3,
        "gds_ms": means["gds"] * 1e3,
        "gamma_alpha": float(np.mean(noise_ratios)),
        "gm_x_ms": means["gm_x"] * 1e3,
        "rb_kohm": means["rb"] / 1e3,
        "share_ratio_loaded": max(loaded),
    }


# Netlist reading

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
TOKEN = re.compile(r"""([^\s=]+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)|(\S+)""")
NAME = re.compile(r"^[a-z_][\w.#\[\]<>:$/-]*$", re.I)
NET = re.compile(r"^[\w.#\[\]<>:$/!-]+$")
FEWEST_FIELDS = {"x": 3, "m": 6, "q": 5, "d": 4, "e": 5, "g": 5, "f": 4, "h": 4, "k": 4}


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{text!r} is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1)


@dataclass
class Instance:
    kind: str
    name: str
    nets: tuple
    model: str
    params: dict


@dataclass
class Subcircuit:
    ports: tuple
    params: dict
    instances: list


def _lines(text, source):
    """Logical lines with their numbers, continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError(f"{source}:{number}: continuation of nothing")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:]}")
            continue
        lines.append((number, line))
    return lines


def _tokens(line, where):
    """Positional fields and key=value parameters; nothing positional may follow a parameter."""
    fields, params = [], {}
    for match in TOKEN.finditer(line):
        if match.group(3) is None:
            params[match.group(1).lower()] = match.group(2)
        elif params or "=" in match.group(3):
            raise MeasurementError(f"{where}: cannot parse {match.group(3)!r} in {line!r}")
        else:
            fields.append(match.group(3))
    return fields, params


def _instance(fields, params, line, where):
    kind = fields[0][0].lower()
    if len(fields) < FEWEST_FIELDS.get(kind, 3):
        raise MeasurementError(f"{where}: too few fields in {line!r}")
    if kind == "x":
        nets, model = fields[1:-1], fields[-1].lower()
        if not NAME.match(model):
            raise MeasurementError(f"{where}: {model!r} is no subcircuit name in {line!r}")
        if model in TERMINALS and len(nets) != TERMINALS[model]:
            raise MeasurementError(f"{where}: {model} takes {TERMINALS[model]} nets in {line!r}")
    elif kind in "rcl":
        nets, model = fields[1:3], " ".join(fields[3:]).lower()
        if len(fields) > 3 and not (fields[3].startswith("{") or NAME.match(fields[3])):
            spice_number(fields[3])
    else:
        nets, model = fields[1:], ""
    for net in nets:
        if not NET.match(net):
            raise MeasurementError(f"{where}: {net!r} is no net name in {line!r}")
    return Instance(kind, fields[0].lower(), tuple(net.lower() for net in nets), model, params)


def parse(text, source="netlist"):
    """Subcircuits of a SPICE netlist by lower-case name; a line it cannot read raises."""
    subcircuits, current = {}, None
    for number, line in _lines(text, source):
        where = f"{source}:{number}"
        fields, params = _tokens(line, where)
        if not fields:
            raise MeasurementError(f"{where}: cannot parse {line!r}")
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None or len(fields) < 2 or not NAME.match(fields[1]):
                raise MeasurementError(f"{where}: cannot parse {line!r}")
            current = Subcircuit(tuple(net.lower() for net in fields[2:]), params, [])
            subcircuits[fields[1].lower()] = current
        elif head == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends outside a subcircuit")
            current = None
        elif head.startswith("."):
            continue
        elif NAME.match(head) and not head.startswith("_"):
            instance = _instance(fields, params, line, where)
            if current is not None:
                current.instances.append(instance)
        else:
            raise MeasurementError(f"{where}: cannot parse {line!r}")
    if current is not None:
        raise MeasurementError(f"{source}: subcircuit without .ends")
    return subcircuits


def flatten(subcircuits, name, nets=None, prefix="", depth=0):
    """Leaf instances of a subcircuit, their nets named from its ports down."""
    if depth > 20:
        raise MeasurementError(f"subcircuit {name} instantiates itself")
    cell = subcircuits[name]
    ports = dict(zip(cell.ports, nets or cell.ports))
    leaves = []
    for instance in cell.instances:
        mapped = tuple(ports.get(net, net if net == "0" else prefix + net) for net in instance.nets)
        if instance.kind == "x" and instance.model in subcircuits:
            inner = subcircuits[instance.model]
            if len(inner.ports) != len(mapped):
                raise MeasurementError(f"{prefix}{instance.name}: {len(mapped)} nets where "
                                       f"{instance.model} has {len(inner.ports)} ports")
            leaves += flatten(subcircuits, instance.model, mapped,
                              f"{prefix}{instance.name}.", depth + 1)
        else:
            leaves.append(Instance(instance.kind, prefix + instance.name, mapped, instance.model,
                                   instance.params))
    return leaves


@dataclass
class Transistor:
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int


@dataclass
class Passive:
    model: str
    ends: tuple
    instances: list


def _value(instance, name, default=None):
    if name not in instance.params:
        if default is None:
            raise MeasurementError(f"{instance.name}: no {name}")
        return default
    return spice_number(instance.params[name])


def find_devices(text, source="netlist", cell=CELL):
    """The amplifier's devices in a netlist, found by their nets, fingers summed."""
    subcircuits = parse(text, source)
    if cell not in subcircuits:
        raise MeasurementError(f"{source}: no subcircuit {cell}")
    leaves = [leaf for leaf in flatten(subcircuits, cell) if leaf.kind == "x"]

    devices = {}
    for role, (gate, drain, source_net) in TRANSISTORS.items():
        fingers = [leaf for leaf in leaves if leaf.model == "sg13_lv_nmos" and leaf.nets[1] == gate
                   and {leaf.nets[0], leaf.nets[2]} == {drain, source_net}]
        if not fingers:
            raise MeasurementError(f"{source}: no {role.upper()}, an sg13_lv_nmos with its gate "
                                   f"on {gate} between {drain} and {source_net}")
        lengths = [_value(finger, "l") for finger in fingers]
        if max(lengths) - min(lengths) > 1e-6 * max(lengths):
            raise MeasurementError(f"{source}: the fingers of {role.upper()} differ in l "
                                   f"({min(lengths):g} to {max(lengths):g} m)")
        width = sum(_value(finger, "w") * _value(finger, "m", 1) for finger in fingers)
        count = sum(_value(finger, "ng", 1) * _value(finger, "m", 1) for finger in fingers)
        devices[role] = Transistor("sg13_lv_nmos", drain, gate, source_net, width, lengths[0],
                                   round(count))

    for role, (model, first, second) in PASSIVES.items():
        found = [leaf for leaf in leaves if leaf.model == model
                 and {leaf.nets[0], leaf.nets[1]} == {first, second}]
        if not found:
            raise MeasurementError(f"{source}: no {role.upper()}, a {model} from {first} to {second}")
        devices[role] = Passive(model, (first, second), found)
    return devices


def coils(top_text, coil_text, source="pirqtank.spice"):
    """Inductance and q of the load and source coils, by the net each one ends on."""
    defaults = parse(coil_text, "coil.spice").get("coil")
    if defaults is None:
        raise MeasurementError("coil.spice: no subcircuit coil")
    top = parse(top_text, source).get("pirqtank")
    if top is None:
        raise MeasurementError(f"{source}: no subcircuit pirqtank")

    found = {}
    for instance in top.instances:
        if instance.model != "coil":
            continue
        values = []
        for name in ("l", "q"):
            text = instance.params.get(name, defaults.params.get(name))
            if text is None:
                raise MeasurementError(f"{source}: {instance.name} has no {name}")
            values.append(spice_number(text))
        found[frozenset(instance.nets)] = tuple(values)

    wanted = {"out_p": {"vdd", "out_p"}, "out_n": {"vdd", "out_n"},
              "in_p": {"in_p", "vss"}, "in_n": {"in_n", "vss"}}
    result = {}
    for net, ends in wanted.items():
        if frozenset(ends) not in found:
            raise MeasurementError(f"{source}: no coil from {' to '.join(sorted(ends))}")
        result[net] = found[frozenset(ends)]
    return result


# Simulation

def _format(value):
    return f"{value:.10g}"


def _bench_with_control(bench, corner, control):
    deck = run.bench_deck(bench, corner).splitlines()
    starts = [index for index, line in enumerate(deck) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MeasurementError(f"{bench}: {len(starts)} .control lines")
    return "\n".join(deck[:starts[0]] + control + [".end"]) + "\n"


def operating_point(corner):
    """Node voltages of the core and the coupling gain of each side at F0."""
    names = [f"op_{net}" for net in PROBES]
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"let op_{net} = v({probe})" for net, probe in PROBES.items()]
    control += [f"print {' '.join(names)}",
                "ac lin 121 1.5e9 2.4e9",
                "let coupling = v(xfix.xdut.xcore.gate_p) / v(xfix.in_n)",
                "let coupling_n = v(xfix.xdut.xcore.gate_n) / v(xfix.in_p)",
                "wrdata ac.txt coupling coupling_n",
                ".endc"]
    log = run.simulate(_bench_with_control("bench/ac.sp", corner, control), corner.folder, "ac")
    voltages = {net: value for net, value in zip(PROBES, run.printed(log, names).values())}
    voltages["vss"] = 0.0

    data = read(corner.folder / "ac.txt", ("frequency",), ("coupling", "coupling_n"))
    freq, vectors = sweep(data["frequency"], {name: data[name] for name in ("coupling", "coupling_n")})
    if not freq[0] <= F0 <= freq[-1]:
        raise MeasurementError(f"ac.txt does not reach {F0:g} Hz")
    coupling = {name: float(abs(interpolate(freq, values, F0)))
                for name, values in zip(("coupling", "coupling_n"), vectors)}
    return voltages, coupling


def bench_noise_figure(corner):
    run.simulate(run.bench_deck("bench/noise.sp", corner), corner.folder, "noise")
    data = read(corner.folder / "noise.txt", ("frequency", "inoise"))
    return rf.nf_db(data["frequency"], data["inoise"], f0=F0)


def transistor(role, device, voltages, corner):
    """gm, gmb, gds, cgg and the drain noise density at F0 of one copy alone."""
    vectors = [f"dev_{name}" for name in OPERATING_POINT]
    lines = [f"calc {role}: {role.upper()} alone at the amplifier's operating point",
             f".include {corner.header}",
             f"vdrain supply 0 {_format(voltages[device.drain])}",
             "vsense supply drain 0",
             f"vgate gate 0 dc {_format(voltages[device.gate])} ac 1",
             f"vsource source 0 {_format(voltages[device.source])}",
             f"x{role} drain gate source 0 {device.model} w={_format(device.width)} "
             f"l={_format(device.length)} ng={device.fingers}",
             # The drain current flows through vsense, so the 1 ohm CCVS reads it in V/sqrt(Hz).
             "hsense current 0 vsense 1",
             ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    lines += [f"let dev_{name} = @n.x{role}.n{device.model}[{name}]" for name in OPERATING_POINT]
    lines += [f"print {' '.join(vectors)}",
              f"noise v(current) vgate lin 3 {_format(F0 - 10e6)} {_format(F0 + 10e6)}",
              "setplot noise1",
              f"wrdata {role}_noise.txt onoise_spectrum",
              ".endc", ".end"]
    log = run.simulate("\n".join(lines) + "\n", corner.folder, role)
    values = dict(zip(OPERATING_POINT, run.printed(log, vectors).values()))

    data = read(corner.folder / f"{role}_noise.txt", ("frequency", "onoise_spectrum"))
    freq, (density,) = sweep(data["frequency"], {"onoise_spectrum": data["onoise_spectrum"]})
    values["sid"] = float(interpolate(freq, density**2, F0))
    if values["gm"] <= 0 or values["sid"] <= 0:
        raise MeasurementError(f"{role.upper()} has no gm or no drain noise at its operating point")
    return values


def passive(role, device, voltages, corner):
    """Resistance by DC, or capacitance by AC at F0, of a copy alone."""
    first, second = device.ends
    nodes = {first: "first", second: "second"}
    lines = [f"calc {role}: {role.upper()} alone at the amplifier's operating point",
             f".include {corner.header}",
             f"vfirst first 0 dc {_format(voltages[first])} ac 1",
             f"vsecond second 0 {_format(voltages[second])}"]
    for index, instance in enumerate(device.instances):
        nets = " ".join(nodes.get(net, "0") for net in instance.nets)
        params = " ".join(f"{name}={value}" for name, value in instance.params.items())
        lines.append(f"x{role}_{index} {nets} {device.model} {params}")

    lines += [".control"]
    if device.model == "rsil":
        low, high = voltages[first] - 5e-3, voltages[first] + 5e-3
        lines += [f"dc vfirst {_format(low)} {_format(high)} 10m",
                  "let value = (v(first)[1] - v(first)[0]) / (i(vfirst)[0] - i(vfirst)[1])"]
    else:
        lines += [f"ac lin 1 {_format(F0)} {_format(F0)}",
                  f"let value = -imag(i(vfirst)) / {_format(OMEGA)}"]
    lines += ["print value", ".endc", ".end"]
    log = run.simulate("\n".join(lines) + "\n", corner.folder, role)
    value = run.printed(log, ["value"])["value"]
    if value <= 0:
        raise MeasurementError(f"{role.upper()} reads {value:g}, not a positive value")
    return value


def calculate(corner):
    run.spiceinit(corner.folder)
    try:
        netlist = corner.netlist.read_text()
        top = (run.ROOT / "netlist/pirqtank.spice").read_text()
        coil = (run.ROOT / "netlist/coil.spice").read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read a netlist: {error}") from None
    devices = find_devices(netlist, corner.netlist.name)
    inductors = coils(top, coil)

    voltages, coupling = operating_point(corner)
    nf_bench = bench_noise_figure(corner)
    measured = {}
    for role, device in devices.items():
        if isinstance(device, Transistor):
            measured[role] = transistor(role, device, voltages, corner)
        else:
            measured[role] = passive(role, device, voltages, corner)

    halves = []
    for roles in HALVES.values():
        inner, qcell = measured[roles["input"]], measured[roles["qcell"]]
        halves.append(Half(
            coupling=coupling[roles["coupling"]],
            gm=inner["gm"], gmb=inner["gmb"], gds=inner["gds"], cgg=inner["cgg"], sid=inner["sid"],
            gm_x=qcell["gm"], gds_x=qcell["gds"], sid_x=qcell["sid"],
            rb=measured[roles["rb"]], cc=measured[roles["cc"]], cn=measured[roles["cn"]],
            gp=parallel_loss(*inductors[roles["output"]]),
            gps=parallel_loss(*inductors[roles["source"]])))
    return figures(halves, corner.temp + 273.15, nf_bench)


def main():
    try:
        results = calculate(run.corner())
    except (MeasurementError, OSError) as error:
        print(f"calc: error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {np.format_float_positional(value, precision=6, fractional=False, trim='-')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
