#!/usr/bin/env python3
"""Type out an xschem leaf schematic from its SPICE source in xschem/source/."""
import re
import sys
from pathlib import Path

PINS = {
    "sg13_lv_nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "sg13_lv_pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rsil": [("P", 0, -30), ("M", 0, 30)],
    "cap_cmim": [("c0", 0, -30), ("c1", 0, 30)],
    "cparasitic": [("c0", 0, -30), ("c1", 0, 30)],
}
SYMBOLS = {
    "sg13_lv_nmos": "sg13g2_pr/sg13_lv_nmos.sym",
    "sg13_lv_pmos": "sg13g2_pr/sg13_lv_pmos.sym",
    "rsil": "sg13g2_pr/rsil.sym",
    "cap_cmim": "sg13g2_pr/cap_cmim.sym",
    "cparasitic": "sg13g2_pr/cap_cpara.sym",
}
COLUMNS = 4
PITCH_X = 520
PITCH_Y = 220


def parse(path):
    title, ports, name, devices = "", [], None, []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line:
            continue
        if line.startswith("*"):
            if not title and name is None:
                title = line.lstrip("* ").strip()
            continue
        code, _, comment = line.partition(";")
        words = code.split()
        if words[0].lower() == ".subckt":
            name, ports = words[1], words[2:]
        elif words[0].lower() == ".ends":
            break
        elif words[0][0].upper() == "X":
            model = next((w for w in words if w in PINS), None)
            if model is None:
                sys.exit(f"{path}: unknown device in: {line}")
            position = words.index(model)
            nodes = words[1:position]
            params = dict(w.split("=", 1) for w in words[position + 1:])
            devices.append((words[0][1:], model, nodes, params, comment.strip()))
        else:
            sys.exit(f"{path}: cannot read: {line}")
    if name is None or not devices:
        sys.exit(f"{path}: no subcircuit found")
    return title, name, ports, devices


def attributes(name, model, nodes, params):
    if model.startswith("sg13_lv"):
        keys = {"name": name, "l": params["l"], "w": params["w"], "ng": params.get("ng", "1"),
                "m": "1", "model": model, "spiceprefix": "X"}
    elif model == "rsil":
        keys = {"name": name, "w": params["w"], "l": params["l"], "model": model, "body": nodes[2],
                "spiceprefix": "X", "b": params.get("b", "0"), "m": "1"}
    elif model == "cap_cmim":
        keys = {"name": name, "model": model, "w": params["w"], "l": params["l"], "m": "1",
                "spiceprefix": "X"}
    else:
        keys = {"name": name, "model": model, "C": params.get("c", params.get("C")), "spiceprefix": "X"}
    return " ".join(f"{key}={value}" for key, value in keys.items())


def draw(source, target):
    title, name, ports, devices = parse(source)
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{title}}} 0 -200 0 0 0.5 0.5 {{}}")
    lines.append(f"T {{Typed out by xschem/draw.py from xschem/source/{name}.spice. Edit the source, not this file.}} 0 -150 0 0 0.3 0.3 {{}}")

    for index, port in enumerate(ports):
        lines.append(f"C {{iopin.sym}} -300 {index * 40} 0 0 {{name=p{index + 1} lab={port}}}")

    label = 0
    for index, (device, model, nodes, params, comment) in enumerate(devices):
        x = (index % COLUMNS) * PITCH_X
        y = (index // COLUMNS) * PITCH_Y
        lines.append(f"C {{{SYMBOLS[model]}}} {x} {y} 0 0 {{{attributes(device, model, nodes, params)}}}")
        for (pin, dx, dy), node in zip(PINS[model], nodes):
            label += 1
            flip = 1 if dx >= 0 else 0
            lines.append(f"C {{lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={node}}}")
        if comment:
            text = comment.replace("{", "(").replace("}", ")")
            lines.append(f"T {{{text}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")

    Path(target).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    for source in sys.argv[1:]:
        stem = Path(source).stem
        draw(source, Path(source).parent.parent / f"{stem}.sch")
