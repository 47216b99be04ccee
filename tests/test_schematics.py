"""Checks on the leaf schematics in xschem/."""
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
# each leaf and the core netlist that instantiates it
CORES = {"cg_pair": "pirqtank_core", "qcell": "pirqtank_core", "dac": "pirqtank_core",
         "bias": "pirqtank_core", "tune": "pirqtank_core", "wb_pair": "pirqtank_wb_core",
         "wb_qcell": "pirqtank_wb_core"}
LEAVES = list(CORES)
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rsil", "cap_cmim"}

# a size note counts as beside its device within this many xschem units, about three symbol heights
NOTE_DISTANCE = 200


def netlist(schematic, folder):
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, HOME=str(home), PDK="ihp-sg13g2",
                       PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"))
    rcfile = Path(environment["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/xschem/xschemrc"
    subprocess.run(["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
                    "--tcl", "set top_is_subckt 1; set undo_type memory",
                    "-o", str(folder), "-N", "out.spice", str(schematic)],
                   check=True, env=environment, capture_output=True)
    return (folder / "out.spice").read_text()


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    found = {}
    for leaf in LEAVES:
        folder = tmp_path_factory.mktemp(leaf)
        found[leaf] = netlist(ROOT / "xschem" / f"{leaf}.sch", folder)
    return found


def core_instances(core="pirqtank_core"):
    found = {}
    for line in (ROOT / f"netlist/{core}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Xx":
            found[words[-1]] = words[1:-1]
    return found


@pytest.mark.parametrize("leaf", LEAVES)
def test_schematic_finds_every_symbol(leaf, netlists):
    assert "IS MISSING" not in netlists[leaf]


@pytest.mark.parametrize("leaf", LEAVES)
def test_ports_in_core_instance_order(leaf, netlists):
    ports = re.search(r"^\.subckt\s+(\S+)\s+(.*)$", netlists[leaf], re.M | re.I)
    assert ports.group(1) == leaf
    assert ports.group(2).split() == core_instances(CORES[leaf])[leaf]


@pytest.mark.parametrize("leaf", LEAVES)
def test_every_device_is_a_kit_device(leaf, netlists):
    devices = [line.split() for line in netlists[leaf].splitlines()
               if line.strip() and line[0] not in "*.+"]
    assert devices
    for words in devices:
        assert words[0][0] in "Xx", words
        assert KIT_DEVICES & set(words), words


@pytest.mark.parametrize("leaf", LEAVES)
def test_size_note_beside_every_device(leaf):
    text = (ROOT / "xschem" / f"{leaf}.sch").read_text()
    devices = re.findall(r"^C \{sg13g2_pr/[^}]*\} (\S+) (\S+) \d \d \{name=(\S+)", text, re.M)
    notes = [(float(x), float(y)) for x, y in re.findall(r"^T \{.*?\} (\S+) (\S+) ", text, re.M | re.S)]
    assert devices
    for x, y, name in devices:
        nearest = min(math.hypot(float(x) - nx, float(y) - ny) for nx, ny in notes)
        assert nearest <= NOTE_DISTANCE, f"{name}: nearest note {nearest:.0f} away"
