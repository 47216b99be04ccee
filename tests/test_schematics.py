"""The typed-out schematics netlist back to their sources."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "xschem"))
import draw  # noqa: E402

LEAVES = ["cg_pair", "qcell", "dac", "bias"]


def devices(text):
    found = {}
    for line in text.splitlines():
        code = line.split(";")[0].strip()
        if not code or code[0] not in "Xx":
            continue
        words = code.split()
        params = dict(word.lower().split("=", 1) for word in words if "=" in word)
        params.pop("m", None)
        params.setdefault("b", "0") if "rsil" in words else None
        nodes = [word for word in words[1:] if "=" not in word]
        found[words[0].upper()] = (tuple(nodes), tuple(sorted(params.items())))
    return found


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


@pytest.mark.parametrize("leaf", LEAVES)
def test_committed_schematic_is_typed_out_from_source(leaf, tmp_path):
    source = ROOT / "xschem/source" / f"{leaf}.spice"
    draw.draw(source, tmp_path / f"{leaf}.sch")
    assert (tmp_path / f"{leaf}.sch").read_text() == (ROOT / "xschem" / f"{leaf}.sch").read_text()


@pytest.mark.parametrize("leaf", LEAVES)
def test_schematic_netlists_to_source_devices(leaf, tmp_path):
    source = (ROOT / "xschem/source" / f"{leaf}.spice").read_text()
    text = netlist(ROOT / "xschem" / f"{leaf}.sch", tmp_path)
    assert "IS MISSING" not in text
    ports = re.search(r"^\.subckt\s+(.*)$", source, re.M | re.I).group(1).split()
    assert re.search(r"^\.subckt\s+(.*)$", text, re.M).group(1).split() == ports
    assert devices(text) == devices(source)


def test_unknown_device_is_refused(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("* bad\n.subckt bad a b\nXQ1 a b nokit_device w=1u\n.ends\n")
    with pytest.raises(SystemExit):
        draw.parse(bad)
