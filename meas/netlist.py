"""The core's netlist for the noise calculation: its devices found by their nets, and the decks run on it."""

import math
import re
from dataclasses import dataclass, replace

from meas import MeasurementError, rf, run
from meas.arrays import interpolate, sweep
from meas.wrdata import read

F0 = rf.F0
CELL = "pirqtank_core"
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# nets of each half of the core, by role
SIDES = {
    "p": {"gate": "gate_p", "input": "in_p", "opposite": "in_n", "output": "out_p",
          "other_output": "out_n", "qcell_gate": "out_n", "load_coil": "out_p"},
    "n": {"gate": "gate_n", "input": "in_n", "opposite": "in_p", "output": "out_n",
          "other_output": "out_p", "qcell_gate": "out_p", "load_coil": "out_n"},
}
ROLE_NUMBERS = {"p": 1, "n": 2}

TERMINALS = {NMOS: 4, PMOS: 4, "rsil": 3, "cap_cmim": 2}


@dataclass(frozen=True)
class Cell:
    """A core the calculation knows: its nets by role, its top level, its benches and frequency.

    passives maps a role to the model between two nets of a side (a role in sides, or a net
    name) and whether the core must have it. load is "tank" for an LC tank on the outputs, or
    "resistor" for the resistor chain RLB, RLT to a coil with RM from the tap. shunt_inductor
    is None where the plain stage scales the core's own input shunt caps, or the inductance
    that it adds on each input and scales in admittance.
    """

    name: str
    top: str
    top_cell: str
    ac: str
    noise: str
    noise_file: str
    frequency: float
    sides: dict
    passives: dict
    load: str = "tank"
    shunt_inductor: float | None = None


NARROWBAND = Cell(
    name=CELL, top="netlist/pirqtank.spice", top_cell="pirqtank", ac="bench/ac.sp",
    noise="bench/noise.sp", noise_file="noise.txt", frequency=F0, sides=SIDES,
    passives={"rb": ("rsil", "gate", "vb", True), "cc": ("cap_cmim", "gate", "opposite", True),
              "cn": ("cap_cmim", "gate", "other_output", False)})

# The pair's gates and the Q-cell's gates sit inside their leaves, so they keep the leaf's
# instance name in front.
WIDEBAND = Cell(
    name="pirqtank_wb_core", top="netlist/pirqtank_wb.spice", top_cell="pirqtank_wb",
    ac="bench/wb/ac.sp", noise="bench/wb/noise.sp", noise_file="wide_noise.txt",
    frequency=2e9,
    sides={
        "p": {"gate": "xpair.gate_p", "input": "in_p", "opposite": "in_n", "output": "out_p",
              "other_output": "out_n", "qcell_gate": "xqcell.gx_p", "load_coil": "peak_p",
              "tap": "tap_p", "peak": "peak_p", "level": "xqcell.lev"},
        "n": {"gate": "xpair.gate_n", "input": "in_n", "opposite": "in_p", "output": "out_n",
              "other_output": "out_p", "qcell_gate": "xqcell.gx_n", "load_coil": "peak_n",
              "tap": "tap_n", "peak": "peak_n", "level": "xqcell.lev"},
    },
    passives={"rb": (PMOS, "gate", "vb", True), "cc": ("cap_cmim", "gate", "opposite", True),
              "rlb": ("rsil", "output", "tap", True), "rlt": ("rsil", "tap", "peak", True),
              "rm": ("rsil", "tap", "level", True)},
    load="resistor", shunt_inductor=40e-9)

CELLS = {cell.name: cell for cell in (NARROWBAND, WIDEBAND)}

OPERATING_POINT = ("gm", "gmb", "gds", "cgg")

# Three 75 um squares make about 25 pF, so each pair gate sits at AC ground in the plain stage.
GATE_CAP_SIDE = "75u"
GATE_CAPS = 3

# plain stage search: counts of runs, and the match it must reach
WIDTH_STEPS = 5
SHUNT_STEPS = 5
SHUNT_FIRST_STEP = 1.25
SHUNT_RANGE = (0.02, 50.0)
SHUNT_SETTLED = 1e-3
MATCH_TARGET_DB = -30.0
MATCH_ENOUGH_DB = -45.0

# DC block under a shunt inductor of the plain stage, so the pair's sources keep their bias
SHUNT_BLOCK = "100p"


# Parsing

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


def core(text, source="netlist", cell=NARROWBAND):
    """Ports and leaf instances of the core."""
    subcircuits = parse(text, source)
    if cell.name not in subcircuits:
        raise MeasurementError(f"{source}: no subcircuit {cell.name}")
    return subcircuits[cell.name].ports, flatten(subcircuits, cell.name)


# Devices by their nets

@dataclass
class Transistor:
    model: str
    drain: str
    gate: str
    source: str
    width: float
    length: float
    fingers: int
    instances: list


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


def _transistor(role, fingers, drain, gate, source_net, where):
    lengths = [_value(finger, "l") for finger in fingers]
    if max(lengths) - min(lengths) > 1e-6 * max(lengths):
        raise MeasurementError(f"{where}: the fingers of {role.upper()} differ in l "
                               f"({min(lengths):g} to {max(lengths):g} m)")
    width = sum(_value(finger, "w") * _value(finger, "m", 1) for finger in fingers)
    count = sum(_value(finger, "ng", 1) * _value(finger, "m", 1) for finger in fingers)
    return Transistor(NMOS, drain, gate, source_net, width, lengths[0], round(count), fingers)


def _same(net, other):
    """Whether two nets are one, a hierarchical name matching its flat form."""
    return _flat_name(net) == _flat_name(other)


def _ends(leaf):
    """The two ends of a two-terminal device, or the channel of a MOS."""
    if leaf.model in (NMOS, PMOS):
        return leaf.nets[0], leaf.nets[2]
    return leaf.nets[0], leaf.nets[1]


def _between(leaves, model, first, second):
    wanted = sorted([_flat_name(first), _flat_name(second)])
    return [leaf for leaf in leaves if leaf.model == model and leaf.kind == "x"
            and sorted(_flat_name(net) for net in _ends(leaf)) == wanted]


def _channel(leaf):
    return {leaf.nets[0], leaf.nets[2]}


def _fingers(leaves, gate, end, terminal, name, where):
    """Fingers of an NMOS with its gate on gate and one channel end on end, and their other end."""
    fingers = [leaf for leaf in leaves if leaf.model == NMOS and leaf.kind == "x"
               and _same(leaf.nets[1], gate) and end in _channel(leaf) and len(_channel(leaf)) == 2]
    if not fingers:
        raise MeasurementError(f"{where}: no {name}, an {NMOS} with its gate on {gate} and its "
                               f"{terminal} on {end}")
    others = {(_channel(leaf) - {end}).pop() for leaf in fingers}
    if len(others) > 1:
        raise MeasurementError(f"{where}: the fingers of {name} end on {' and '.join(sorted(others))}")
    return fingers, others.pop()


def pair_fingers(leaves, side, where="netlist", cell=NARROWBAND):
    """Fingers of one side's input device and the net its drain ends on."""
    nets = cell.sides[side]
    return _fingers(leaves, nets["gate"], nets["input"], "source", f"M{ROLE_NUMBERS[side]}", where)


def qcell_fingers(leaves, side, where="netlist", cell=NARROWBAND):
    """Fingers of one side's Q-cell device, the net its source is on, and the rsil under it.

    The source is either tail itself, with no resistor, or a net that an rsil joins to tail.
    """
    nets = cell.sides[side]
    number = ROLE_NUMBERS[side]
    fingers, source_net = _fingers(leaves, nets["qcell_gate"], nets["output"], "drain",
                                   f"MX{number}", where)
    if source_net == "tail":
        return fingers, source_net, []

    resistors = _between(leaves, "rsil", source_net, "tail")
    if not resistors:
        raise MeasurementError(f"{where}: no RS{number}, an rsil from {source_net} to tail, where "
                               f"MX{number} has its source")
    return fingers, source_net, resistors


def bias_nets(devices):
    """Nets whose node voltages bias the copies of these devices."""
    nets = set()
    for device in devices.values():
        if isinstance(device, Transistor):
            nets |= {device.drain, device.gate, device.source}
        else:
            nets |= set(device.ends)
            nets |= {net for instance in device.instances for net in instance.nets}
    return nets


def find_devices(text, source="netlist", cell=NARROWBAND):
    """The amplifier's devices in a netlist, found by their nets, fingers summed.

    The pair's drain is whatever net its fingers end on. Where that is not the output, a
    cascode (MC1, MC2) must join it to the output. The Q-cell's sources are on tail, or each
    on its own net with a degeneration resistor (RS1, RS2) to tail. The cell's passives are
    found between their nets, and an optional one is taken where it is drawn.
    """
    _, leaves = core(text, source, cell)
    devices = {}
    for side, nets in cell.sides.items():
        number = ROLE_NUMBERS[side]
        fingers, drain = pair_fingers(leaves, side, source, cell)
        devices[f"m{number}"] = _transistor(f"m{number}", fingers, drain, nets["gate"],
                                            nets["input"], source)

        if drain != nets["output"]:
            fingers = [leaf for leaf in leaves if leaf.model == NMOS and leaf.kind == "x"
                       and _channel(leaf) == {drain, nets["output"]}]
            if not fingers:
                raise MeasurementError(f"{source}: no MC{number}, an {NMOS} from {drain} to "
                                       f"{nets['output']}")
            gates = {leaf.nets[1] for leaf in fingers}
            if len(gates) > 1:
                raise MeasurementError(f"{source}: the fingers of MC{number} have their gates on "
                                       f"{' and '.join(sorted(gates))}")
            devices[f"mc{number}"] = _transistor(f"mc{number}", fingers, nets["output"],
                                                 gates.pop(), drain, source)

        fingers, source_net, resistors = qcell_fingers(leaves, side, source, cell)
        devices[f"mx{number}"] = _transistor(f"mx{number}", fingers, nets["output"],
                                             nets["qcell_gate"], source_net, source)
        if resistors:
            devices[f"rs{number}"] = Passive("rsil", (source_net, "tail"), resistors)

        for role, (model, first, second, required) in cell.passives.items():
            first, second = nets.get(first, first), nets.get(second, second)
            found = _between(leaves, model, first, second)
            if found:
                devices[f"{role}{number}"] = Passive(model, (first, second), found)
            elif required:
                raise MeasurementError(f"{source}: no {role.upper()}{number}, a {model} from "
                                       f"{first} to {second}")
    return devices


def coils(top_text, coil_text, source="pirqtank.spice", cell=NARROWBAND):
    """Inductance and q of the load and source coils, by the net each one ends on."""
    defaults = parse(coil_text, "coil.spice").get("coil")
    if defaults is None:
        raise MeasurementError("coil.spice: no subcircuit coil")
    top = parse(top_text, source).get(cell.top_cell)
    if top is None:
        raise MeasurementError(f"{source}: no subcircuit {cell.top_cell}")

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

    wanted = {}
    for nets in cell.sides.values():
        wanted[nets["load_coil"]] = {"vdd", nets["load_coil"]}
        wanted[nets["input"]] = {nets["input"], "vss"}
    result = {}
    for net, ends in wanted.items():
        if frozenset(ends) not in found:
            raise MeasurementError(f"{source}: no coil from {' to '.join(sorted(ends))}")
        result[net] = found[frozenset(ends)]
    return result


COIL_LOSS = re.compile(r"^\{\s*6\.283185307\s*\*\s*([0-9.]+(?:e[-+]?\d+)?)\s*\*\s*l\s*/\s*q\s*\}$", re.I)


def coil_q_frequency(coil_text):
    """Frequency at which the coil's series resistor gives its q."""
    defaults = parse(coil_text, "coil.spice").get("coil")
    if defaults is None:
        raise MeasurementError("coil.spice: no subcircuit coil")
    resistors = [instance for instance in defaults.instances if instance.kind == "r"]
    if len(resistors) != 1:
        raise MeasurementError(f"coil.spice: {len(resistors)} resistors in coil, where one is its loss")
    match = COIL_LOSS.match(resistors[0].model)
    if not match:
        raise MeasurementError(f"coil.spice: cannot read the loss {resistors[0].model!r} "
                               "as 2 pi f l / q")
    return float(match.group(1))


# The core rewritten flat, as built or as the plain stage

def _flat_name(name):
    return name.replace(".", "_")


def _line(instance):
    fields = [_flat_name(instance.name)] + [_flat_name(net) for net in instance.nets]
    if instance.model:
        fields.append(instance.model)
    fields += [f"{name}={value}" for name, value in instance.params.items()]
    return " ".join(fields)


def _subcircuit(ports, leaves, cell=NARROWBAND):
    lines = [f".subckt {cell.name} {' '.join(ports)}"] + [_line(leaf) for leaf in leaves]
    return "\n".join(lines + [f".ends {cell.name}"]) + "\n"


def _number(value):
    return f"{value:.6g}"


def flat_core(text, source="netlist", cell=NARROWBAND):
    """The core as one flat subcircuit, instance names without dots."""
    ports, leaves = core(text, source, cell)
    return _subcircuit(ports, leaves, cell)


def _finger_copy(finger, name):
    """One more finger like this one; a multi-finger device gives one of its fingers."""
    count = _value(finger, "ng", 1)
    if _value(finger, "m", 1) != 1:
        raise MeasurementError(f"{finger.name}: a pair device with m= cannot be copied finger by finger")
    params = dict(finger.params)
    if count != 1:
        params = {key: value for key, value in params.items() if key not in ("ad", "as", "pd", "ps")}
        params["w"] = _number(_value(finger, "w") / count)
        params["ng"] = "1"
    return Instance("x", name, finger.nets, finger.model, params)


def plain_core(text, copies, shunt_scale, source="netlist", cell=NARROWBAND):
    """The core as the plain common-gate stage, as one flat subcircuit.

    The far end of each Cc moves to vss and a large cap holds each gate at AC ground, each
    side gets copies more fingers like its own, and the input shunt caps are scaled in area.
    A cell without shunt caps of its own gets an ideal inductor on each input instead, its
    admittance scaled.
    """
    if copies < 0 or not shunt_scale > 0:
        raise MeasurementError(f"no plain stage with {copies} copies and shunt scale {shunt_scale:g}")
    ports, leaves = core(text, source, cell)
    leaves = list(leaves)
    added = []
    for side, nets in cell.sides.items():
        number = ROLE_NUMBERS[side]
        couplings = _between(leaves, "cap_cmim", nets["gate"], nets["opposite"])
        if not couplings:
            raise MeasurementError(f"{source}: no CC{number}, a cap_cmim from {nets['gate']} "
                                   f"to {nets['opposite']}")
        shunts = _between(leaves, "cap_cmim", nets["input"], "vss")
        if cell.shunt_inductor is not None:
            if shunts:
                raise MeasurementError(f"{source}: a cap_cmim from {nets['input']} to vss, where "
                                       f"{cell.name} has no input shunt cap of its own")
            block = f"plain_block{number}"
            added += [Instance("l", f"lplain_shunt{number}", (nets["input"], block),
                               _number(cell.shunt_inductor / shunt_scale), {}),
                      Instance("c", f"cplain_block{number}", (block, "vss"), SHUNT_BLOCK, {})]
        elif not shunts:
            raise MeasurementError(f"{source}: no CS{number}, a cap_cmim from {nets['input']} to vss")
        fingers, _ = pair_fingers(leaves, side, source, cell)

        for cap in couplings:
            index = leaves.index(cap)
            nets_moved = tuple("vss" if net == nets["opposite"] else net for net in cap.nets)
            leaves[index] = replace(cap, nets=nets_moved)
        root = math.sqrt(shunt_scale)
        for cap in shunts:
            params = dict(cap.params, w=_number(_value(cap, "w") * root),
                          l=_number(_value(cap, "l") * root))
            leaves[leaves.index(cap)] = replace(cap, params=params)

        added += [Instance("x", f"xplain_gate{number}_{index}", (nets["gate"], "vss"), "cap_cmim",
                           {"w": GATE_CAP_SIDE, "l": GATE_CAP_SIDE})
                  for index in range(GATE_CAPS)]
        added += [_finger_copy(fingers[0], f"xplain_m{number}_{index}") for index in range(copies)]
    return _subcircuit(ports, leaves + added, cell)


# Decks on the bench's fixture

def probe(net):
    """The bench's name of a core net."""
    if net in ("in_p", "in_n"):
        return f"xfix.{net}"
    if net in ("out_p", "out_n", "vdd"):
        return net
    # the wideband core's peaking nodes are its ports, so the top level names them
    if net in ("peak_p", "peak_n"):
        return f"xfix.xdut.{net}"
    return f"xfix.xdut.xcore.{net}"


def _format(value):
    return f"{value:.10g}"


def bench_with_control(bench, corner, control):
    deck = run.bench_deck(bench, corner).splitlines()
    starts = [index for index, line in enumerate(deck) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise MeasurementError(f"{bench}: {len(starts)} .control lines")
    return "\n".join(deck[:starts[0]] + control + [".end"]) + "\n"


def _on_core(corner, text, name):
    """The corner with its netlist replaced by this core text, written into the run folder."""
    path = corner.folder / f"{name}_core.spice"
    path.write_text(f"* {name}: the core as rewritten by meas/netlist.py\n{text}")
    return replace(corner, netlist=path)


def operating_point(corner, nets, cell=NARROWBAND):
    """Node voltages of these core nets, and the coupling gain of each side and the tank.

    Both are taken at the cell's frequency. The tank is half the differential impedance on the
    outputs with the port terminated, so it holds whatever hangs on them, off its peak where the
    corner detunes it.
    """
    nets = sorted(set(nets) - {"vss", "0"})
    names = [f"op_{index}" for index in range(len(nets))]
    control = ["itank out_n out_p dc 0 ac 0",
               ".control", "set wr_singlescale", "set wr_vecnames", "op"]
    control += [f"let {name} = v({probe(net)})" for name, net in zip(names, nets)]
    control += [f"print {name}" for name in names]
    gates = {side: probe(each["gate"]) for side, each in cell.sides.items()}
    control += ["ac lin 121 1.5e9 2.4e9",
                f"let coupling = v({gates['p']}) / v({probe('in_n')})",
                f"let coupling_n = v({gates['n']}) / v({probe('in_p')})",
                "wrdata ac.txt coupling coupling_n"]

    # tank, driven from the outputs alone
    f0 = cell.frequency
    control += ["alter vport ac = 0", "alter itank ac = 1",
                f"ac lin 1 {_format(f0)} {_format(f0)}",
                "let tank_re = real(v(out_p, out_n)) / 2",
                "let tank_im = imag(v(out_p, out_n)) / 2",
                "print tank_re tank_im",
                ".endc"]
    log = run.simulate(bench_with_control(cell.ac, corner, control), corner.folder, "ac")
    voltages = dict(zip(nets, run.printed(log, names).values()))
    voltages["vss"] = 0.0
    parts = run.printed(log, ["tank_re", "tank_im"])
    tank = complex(parts["tank_re"], parts["tank_im"])
    if not tank.real > 0:
        raise MeasurementError(f"the outputs read {tank:.4g} ohm at {f0:g} Hz, "
                               "no loss left in the tank")

    data = read(corner.folder / "ac.txt", ("frequency",), ("coupling", "coupling_n"))
    freq, vectors = sweep(data["frequency"], {name: data[name] for name in ("coupling", "coupling_n")})
    if not freq[0] <= f0 <= freq[-1]:
        raise MeasurementError(f"ac.txt does not reach {f0:g} Hz")
    coupling = {name: float(abs(interpolate(freq, values, f0)))
                for name, values in zip(("coupling", "coupling_n"), vectors)}
    return voltages, coupling, tank


def bench_noise_figure(corner, cell=NARROWBAND):
    run.simulate(run.bench_deck(cell.noise, corner), corner.folder, "noise")
    data = read(corner.folder / cell.noise_file, ("frequency", "inoise"))
    return rf.nf_db(data["frequency"], data["inoise"], f0=cell.frequency)


def transistor(role, device, voltages, corner, f0=F0):
    """gm, gmb, gds, cgg and the drain noise density at f0 of one copy alone."""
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
              f"noise v(current) vgate lin 3 {_format(f0 - 10e6)} {_format(f0 + 10e6)}",
              "setplot noise1",
              f"wrdata {role}_noise.txt onoise_spectrum",
              ".endc", ".end"]
    log = run.simulate("\n".join(lines) + "\n", corner.folder, role)
    values = dict(zip(OPERATING_POINT, run.printed(log, vectors).values()))

    data = read(corner.folder / f"{role}_noise.txt", ("frequency", "onoise_spectrum"))
    freq, (density,) = sweep(data["frequency"], {"onoise_spectrum": data["onoise_spectrum"]})
    values["sid"] = float(interpolate(freq, density**2, f0))
    if values["gm"] <= 0 or values["sid"] <= 0:
        raise MeasurementError(f"{role.upper()} has no gm or no drain noise at its operating point")
    return values


def passive(role, device, voltages, corner, f0=F0):
    """Resistance by DC, or capacitance by AC at f0, of a copy alone.

    A MOS in triode counts as a resistor between its channel's ends; its gate and body are
    held at their own voltages.
    """
    first, second = device.ends
    nodes = {first: "first", second: "second", "vss": "0", "0": "0"}
    lines = [f"calc {role}: {role.upper()} alone at the amplifier's operating point",
             f".include {corner.header}",
             f"vfirst first 0 dc {_format(voltages[first])} ac 1",
             f"vsecond second 0 {_format(voltages[second])}"]
    held = sorted({net for instance in device.instances for net in instance.nets} - set(nodes))
    for index, net in enumerate(held):
        if net not in voltages:
            raise MeasurementError(f"{role.upper()}: no operating point for {net}")
        nodes[net] = f"held{index}"
        lines.append(f"vheld{index} held{index} 0 {_format(voltages[net])}")
    for index, instance in enumerate(device.instances):
        nets = " ".join(nodes[net] for net in instance.nets)
        params = " ".join(f"{name}={value}" for name, value in instance.params.items())
        lines.append(f"x{role}_{index} {nets} {device.model} {params}")

    lines += [".control"]
    if device.model != "cap_cmim":
        # The ends are rounded to ten digits, which can leave the span a hair short of 10 mV
        # and drop the last point, so the sweep steps by half of it and uses its ends.
        low, high = voltages[first] - 5e-3, voltages[first] + 5e-3
        lines += [f"dc vfirst {_format(low)} {_format(high)} 5m",
                  "let last = length(v(first)) - 1",
                  "let value = (v(first)[last] - v(first)[0]) / (i(vfirst)[0] - i(vfirst)[last])"]
    else:
        lines += [f"ac lin 1 {_format(f0)} {_format(f0)}",
                  f"let value = -imag(i(vfirst)) / {_format(2 * math.pi * f0)}"]
    lines += ["print value", ".endc", ".end"]
    log = run.simulate("\n".join(lines) + "\n", corner.folder, role)
    value = run.printed(log, ["value"])["value"]
    if value <= 0:
        raise MeasurementError(f"{role.upper()} reads {value:g}, not a positive value")
    return value


# The pair's part of the noise factor, from the noise analysis's per-device contributions

def finger_vectors(text, source="netlist", cell=NARROWBAND):
    """Names of the onoise vectors of every pair finger in a flat core, found by their nets."""
    _, leaves = core(text, source, cell)
    names = []
    for side in cell.sides:
        fingers, _ = pair_fingers(leaves, side, source, cell)
        names += [f"onoise_n.xfix.xdut.xcore.{finger.name}.n{finger.model}" for finger in fingers]
    return names


def pair_part_from(log, fingers):
    """Sum of the fingers' parts of the noise factor: each onoise squared over the port's."""
    values = run.printed(log, ["onoise_rport"] + fingers)
    port = values.pop("onoise_rport")
    if not port > 0 or not all(math.isfinite(value) for value in values.values()):
        raise MeasurementError(f"the noise analysis gave the port resistor {port:g} V/sqrt(Hz)")
    return sum((value / port) ** 2 for value in values.values())


def pair_part(corner, text, name, cell=NARROWBAND):
    """The pair's part of the noise factor at the cell's frequency with this flat core in the noise bench."""
    f0 = _format(cell.frequency)
    fingers = finger_vectors(text, name, cell)
    control = [".control", "op", f"noise v(out_p, out_n) vport lin 1 {f0} {f0} 1",
               "setplot noise1", "print onoise_rport"]
    control += [f"print {vector}" for vector in fingers]
    control += [".endc"]
    deck = bench_with_control(cell.noise, _on_core(corner, text, name), control)
    return pair_part_from(run.simulate(deck, corner.folder, name), fingers)


def port_impedance(corner, text, name, cell=NARROWBAND):
    """Impedance at the balun's port at the cell's frequency with this flat core in the ac bench."""
    f0 = _format(cell.frequency)
    control = [".control", "op", f"ac lin 1 {f0} {f0}",
               "let zin = v(port) / (-i(vport))", "let zin_re = real(zin)",
               "let zin_im = imag(zin)", "print zin_re zin_im", ".endc"]
    deck = bench_with_control(cell.ac, _on_core(corner, text, name), control)
    values = run.printed(run.simulate(deck, corner.folder, name), ["zin_re", "zin_im"])
    return complex(values["zin_re"], values["zin_im"])


def reflection_db(impedance, z0=50.0):
    gamma = abs((impedance - z0) / (impedance + z0))
    return -math.inf if gamma == 0 else 20 * math.log10(gamma)


def _secant(x0, y0, x1, y1, target):
    if y1 == y0:
        return None
    return x1 + (target - y1) * (x1 - x0) / (y1 - y0)


def retune(impedance, fingers, z0=50.0, width_steps=WIDTH_STEPS, shunt_steps=SHUNT_STEPS):
    """Finger copies a side and shunt cap scale that match z0 at the port, by secant steps.

    impedance(copies, scale) gives the port impedance. The width is searched first on the real
    part of the port admittance, the shunt caps then on its imaginary part; a run count is fixed
    for each. Returns copies, scale and the S11 reached in dB.
    """
    target = 1 / z0
    tried = {}

    def admittance(copies, scale):
        if (copies, scale) not in tried:
            value = impedance(copies, scale)
            if value == 0 or not math.isfinite(abs(value)):
                raise MeasurementError(f"port impedance {value} with {copies} copies")
            tried[(copies, scale)] = 1 / value
        return tried[(copies, scale)]

    widths = [0, fingers]
    for _ in range(width_steps):
        (low, high) = widths[-2:]
        guess = _secant(low, admittance(low, 1.0).real, high, admittance(high, 1.0).real, target)
        if guess is None:
            break
        guess = max(0, min(4 * fingers, round(guess)))
        if guess in widths:
            break
        widths.append(guess)
    copies = min(widths, key=lambda count: abs(admittance(count, 1.0).real - target))

    scales = [1.0, SHUNT_FIRST_STEP]
    for _ in range(shunt_steps):
        low, high = scales[-2:]
        if reflection_db(1 / admittance(copies, high), z0) <= MATCH_ENOUGH_DB:
            break
        guess = _secant(low, admittance(copies, low).imag, high, admittance(copies, high).imag, 0)
        if guess is None:
            break
        guess = min(max(guess, SHUNT_RANGE[0]), SHUNT_RANGE[1])
        if abs(guess - high) <= SHUNT_SETTLED * high:
            break
        scales.append(guess)
    scale = min(scales, key=lambda value: abs(admittance(copies, value) - target))
    return copies, scale, reflection_db(1 / admittance(copies, scale), z0)
