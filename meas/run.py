"""ngspice runs for the command benches, on the core and corner that signoff hands over."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from meas import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
CORE_INCLUDE = re.compile(r"^\.include\s+\$ROOT/netlist/pirqtank(?:_wb)?_core\.spice\s*$", re.I)
TOP_INCLUDE = re.compile(r"^\.include\s+\$ROOT/netlist/pirqtank\.spice\s*$", re.I)
FAILED = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|timestep too small", re.I | re.M)
PRINTED = re.compile(r"^\s*([A-Za-z_][\w.()#,\[\]]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


@dataclass
class Corner:
    name: str
    folder: Path
    header: Path
    netlist: Path
    temp: float
    vdd: float


def corner(environ=None):
    """The corner of this run, from the SIGNOFF_* variables."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
             "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {' '.join(missing)} (run under signoff)")
    paths = [Path(environ[name]).resolve() for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")]
    for path in paths:
        if not path.exists():
            raise MeasurementError(f"{path}: no such file or folder")
    try:
        temp, vdd = float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise MeasurementError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers") from None
    return Corner(environ["SIGNOFF_CORNER"], *paths, temp, vdd)


def spiceinit(folder, osdi=()):
    """Write the .spiceinit of a run folder: the kit's compiled models and our own."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = [kit / name for name in KIT_OSDI] + [Path(path).resolve() for path in osdi]
    for model in models:
        if not model.exists():
            raise MeasurementError(f"{model}: compiled model not found")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {model}" for model in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def bench_deck(bench, run, params=None, amplifier=None):
    """A bench deck on this corner's core, or on the amplifier text given in its place.

    The corner's header comes first and the core's include gives way to the corner's
    netlist. With amplifier set, the top level's include goes as well and that text (a
    pirqtank subcircuit) stands in.
    Each entry of params replaces the deck's own .param line of that name.
    """
    path = ROOT / bench
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot read: {error}") from None
    if not lines:
        raise MeasurementError(f"{path}: empty deck")
    has_core = any(CORE_INCLUDE.match(line) for line in lines)
    if amplifier is not None and not has_core:
        raise MeasurementError(f"{path}: no amplifier for the model to stand in for")

    body = []
    for line in lines[1:]:
        if CORE_INCLUDE.match(line) or (amplifier is not None and TOP_INCLUDE.match(line)):
            continue
        body.append(line.replace("$ROOT", str(ROOT)))

    for name, value in (params or {}).items():
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=.*$", re.I)
        hits = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(hits) != 1:
            raise MeasurementError(f"{path}: {len(hits)} .param lines for {name}")
        body[hits[0]] = f".param {name}={value}"

    cells = [f".include {run.header}"]
    if has_core:
        cells += [f".include {run.netlist}"] if amplifier is None else [amplifier.rstrip()]
    return "\n".join([lines[0]] + cells + body) + "\n"


def simulate(deck, folder, name):
    """Run a deck in batch mode in folder and return its log; any ngspice error raises."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True,
                            text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise MeasurementError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def printed(log, names):
    """Values that a run printed as name = number, for every one of names."""
    found = {match.group(1).lower(): float(match.group(2)) for match in PRINTED.finditer(log)}
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasurementError(f"not printed: {' '.join(missing)}")
    return {name: found[name.lower()] for name in names}
