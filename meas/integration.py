"""The integration page, written from the runs of make integration."""

import argparse
import datetime
import re
import subprocess
import sys
from pathlib import Path

from meas import MeasurementError
from meas.run import ROOT, printed

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CODES = range(8)
RUNS = ("sparam_tt", "sparam_ff_cold", "dc", "wake", "codes")
CORE_SOURCES = ("xschem", "netlist", "layout")
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)(?:_code_(?P<code>[0-9]+)(?:\.0)?)?$")
NO_FIGURE = re.compile(r"^(?P<bench>\w+): no figure: (?P<name>\w+), (?P<reason>.*)$", re.M)

PINS = (("vdd", "vdd_v"), ("in_p", "in_p_v"), ("in_n", "in_n_v"), ("out_p", "out_p_v"),
        ("out_n", "out_n_v"), ("iref", "iref_v"), ("d2", "d2_v"), ("d1", "d1_v"), ("d0", "d0_v"),
        ("vb (inner)", "vb_v"), ("vcas (inner)", "vcas_v"), ("tail (inner)", "tail_v"))


def bench_folder(run, bench, corner, code=None):
    """Folder of one bench run at a corner, and at a code where the run swept it."""
    found = []
    for folder in sorted((Path(run) / "spec" / bench).glob("*")):
        match = RUN_FOLDER.match(folder.name)
        if match and match["corner"] == corner and (match["code"] is None) == (code is None) \
                and (code is None or int(match["code"]) == code):
            found.append(folder)
    if len(found) != 1:
        what = corner if code is None else f"{corner} at code {code}"
        raise MeasurementError(f"{run}: {len(found)} runs of {bench} at {what}")
    return found[0]


def figures(folder, names):
    """Figures printed by a bench run, from the deck's log and its post's.

    A figure that the post reported as missing comes back as the post's reason.
    """
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).exists()]
    if not logs:
        raise MeasurementError(f"{folder}: no run.log or post.log")
    text = "\n".join(log.read_text() for log in logs)
    reasons = {match["name"]: match["reason"] for match in NO_FIGURE.finditer(text)}
    try:
        values = printed(text, [name for name in names if name not in reasons])
    except MeasurementError as error:
        raise MeasurementError(f"{folder}: {error}") from None
    return {name: values.get(name, f"no figure ({reasons.get(name)})") for name in names}


def command(run):
    """The command line that made a run, and the day it finished."""
    path = Path(run) / "command"
    if not path.exists():
        raise MeasurementError(f"{path}: not found, the run did not finish")
    day = datetime.date.fromtimestamp(path.stat().st_mtime)
    return path.read_text().strip(), day


def revision(root=ROOT):
    """Short commit of the tree, and the core's sources that differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *CORE_SOURCES], cwd=root,
                                 check=True, capture_output=True, text=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"git: {error}") from None
    return commit, [line[3:] for line in changed if line.strip()]


def cell(value, digits):
    return value if isinstance(value, str) else f"{value:.{digits}f}"


def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    return lines + ["| " + " | ".join(row) + " |" for row in rows]


def page(folder, root=ROOT):
    folder = Path(folder)
    commands = {run: command(folder / run) for run in RUNS}
    commit, changed = revision(root)

    ports = {}
    for run, corner, code in (("sparam_tt", "tt", None), ("sparam_ff_cold", "ff_cold", 7)):
        ports[run] = figures(bench_folder(folder / run, "sparam", corner, code),
                             ("s11_db", "s12_db", "s21_db", "s22_db", "zout_re_ohm", "zout_im_ohm",
                              "mu_min", "mu_min_ghz", "mu_min_loaded", "mu_min_loaded_ghz"))
    levels = {corner: figures(bench_folder(folder / "dc", "dc", corner),
                              ("idd_ma", "idd_ramp_ma", *(name for _, name in PINS)))
              for corner in CORNERS}
    standby = {corner: figures(bench_folder(folder / "wake", "wake", corner),
                               ("idd_standby_ua", "idd_awake_ma", "wake_us"))
               for corner in CORNERS}
    codes = {}
    for code in CODES:
        codes[code] = figures(bench_folder(folder / "codes", "ac", "tt", code), ("gain_db", "s11_max_db"))
        codes[code].update(figures(bench_folder(folder / "codes", "noise", "tt", code), ("nf_db",)))
        codes[code].update(figures(bench_folder(folder / "codes", "iip3", "tt", code), ("iip3_dbm",)))

    typical, fast = ports["sparam_tt"], ports["sparam_ff_cold"]
    worst = min((typical["mu_min"], "tt at code 4"), (fast["mu_min"], "ff_cold at code 7"),
                key=lambda pair: pair[0])
    if worst[0] > 1:
        stability = ("mu stays above 1 from 0.1 to 10 GHz in both runs, so the differential "
                     "two-port is unconditionally stable with or without the mixer load.")
    else:
        stability = (f"mu falls below 1 (least {worst[0]:.3f}, at {worst[1]}), so the differential "
                     "two-port is not unconditionally stable over the whole sweep. Note that the "
                     "load coils' model holds its series resistance at the 1.96 GHz value, so above "
                     "the band the coils lose less than a real coil and the Q-cell's negative "
                     "conductance at the output is less damped than it will be.")
    reactance = "inductive" if typical["zout_im_ohm"] > 0 else "capacitive"
    source = (f"commit {commit}" if not changed else
              f"commit {commit} with uncommitted changes to {', '.join(changed)}")

    lines = [
        "# Integration figures",
        "",
        "These are the figures that a receiver needs around pirqtank, measured on the core "
        "extracted from its layout by Magic (capacitance only) with its coils and the bench "
        f"fixture. The core was built from {source}. `make integration` makes every run below "
        "and writes this page (meas/integration.py), so the page is refreshed by running it "
        "again. Code 4 unless stated.",
        "",
        "## Ports and stability",
        "",
        "The two-port is the amplifier with its coils between two 50 ohm ports, each through an "
        "ideal 1:2 balun (100 ohm differential at the pins), solved by ngspice's `sp` analysis. "
        "The mixer load is left off the outputs, so the output impedance is the amplifier's own "
        f"at out_p and out_n, and it is {reactance} at 1.96 GHz at tt because the tank is tuned "
        "with the mixer's gates in place. The stability factor mu (Edwards-Sinsky) is taken from 0.1 to "
        "10 GHz in 10 MHz steps, alone and again with the fixture's mixer load on the outputs. "
        "S21 is small because the amplifier is built to drive the mixer's gates, not 100 ohm. "
        "Its voltage gain into the mixer load is in the last table.",
        "",
        *_table(("figure", "tt, code 4", "ff_cold, code 7", "unit"), [
            ("S12 at 1.96 GHz", cell(typical["s12_db"], 1), cell(fast["s12_db"], 1), "dB"),
            ("S21 at 1.96 GHz", cell(typical["s21_db"], 2), cell(fast["s21_db"], 2), "dB"),
            ("S11 at 1.96 GHz", cell(typical["s11_db"], 1), cell(fast["s11_db"], 1), "dB"),
            ("S22 at 1.96 GHz", cell(typical["s22_db"], 2), cell(fast["s22_db"], 2), "dB"),
            ("output impedance, real", cell(typical["zout_re_ohm"], 0), cell(fast["zout_re_ohm"], 0),
             "ohm"),
            ("output impedance, imaginary", cell(typical["zout_im_ohm"], 0),
             cell(fast["zout_im_ohm"], 0), "ohm"),
            ("least mu", cell(typical["mu_min"], 3), cell(fast["mu_min"], 3), ""),
            ("where", cell(typical["mu_min_ghz"], 2), cell(fast["mu_min_ghz"], 2), "GHz"),
            ("least mu with the mixer load", cell(typical["mu_min_loaded"], 3),
             cell(fast["mu_min_loaded"], 3), ""),
            ("where", cell(typical["mu_min_loaded_ghz"], 2), cell(fast["mu_min_loaded_ghz"], 2),
             "GHz"),
        ]),
        "",
        f"From the runs `sparam_tt` and `sparam_ff_cold`. {stability}",
        "",
        "## Supply current",
        "",
        "The supply current is taken from an operating point, and again at the end of a 4 us "
        "transient after a 100 ns supply ramp, because a failed operating point can leave the "
        "bias loop off without an error.",
        "",
        *_table(("corner", "operating point (mA)", "after the ramp (mA)"),
                [(corner, cell(levels[corner]["idd_ma"], 3), cell(levels[corner]["idd_ramp_ma"], 3))
                 for corner in CORNERS]),
        "",
        "From the run `dc`.",
        "",
        "## Standby and wake-up",
        "",
        "In standby the reference is cut (its 20 uA source and its 1 Mohm both) and the code is 0. "
        "The reference then steps on in 1 ns, and the wake-up time runs from the step reaching 90% "
        "until the supply current stays within 5% of its final value.",
        "",
        *_table(("corner", "standby (uA)", "awake, code 0 (mA)", "wake-up (us)"),
                [(corner, cell(standby[corner]["idd_standby_ua"], 3),
                  cell(standby[corner]["idd_awake_ma"], 3), cell(standby[corner]["wake_us"], 3))
                 for corner in CORNERS]),
        "",
        "From the run `wake`.",
        "",
        "## DC levels",
        "",
        "Levels in volts from the operating point, in the fixture (code pins through 1 kohm, the "
        "inputs on their source coils, the outputs on their load coils).",
        "",
        *_table(("pin", *CORNERS),
                [(pin, *(cell(levels[corner][name], 3) for corner in CORNERS)) for pin, name in PINS]),
        "",
        "From the run `dc`.",
        "",
        "## Gain, noise figure and IIP3 against code",
        "",
        "At tt, from the sign-off's own ac, noise and iip3 benches at each code.",
        "",
        *_table(("code", "gain (dB)", "worst S11, 1.8 to 2.1 GHz (dB)", "noise figure (dB)",
                 "IIP3 (dBm)"),
                [(str(code), cell(codes[code]["gain_db"], 2), cell(codes[code]["s11_max_db"], 1),
                  cell(codes[code]["nf_db"], 2), cell(codes[code]["iip3_dbm"], 2))
                 for code in CODES]),
        "",
        "From the run `codes`.",
        "",
        "## Runs",
        "",
        *_table(("run", "command", "finished"),
                [(f"`{run}`", f"`{commands[run][0]}`", str(commands[run][1])) for run in RUNS]),
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.integration")
    parser.add_argument("folder", type=Path, help="build/signoff/integration, the runs' folder")
    parser.add_argument("page", type=Path, help="Markdown page to write")
    options = parser.parse_args(argv)
    try:
        text = page(options.folder)
    except MeasurementError as error:
        print(f"integration: error: {error}", file=sys.stderr)
        return 1
    options.page.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
