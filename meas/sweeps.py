"""Sweeps on the fitted model that are too long to run on the transistors in CI.

Reads each corner's fitted model and header from a sign-off run's model bench, sweeps gain
and IIP3 against code at every corner and the input 1 dB compression point at tt, and writes
the results, failures included, as a Markdown page.
"""

import argparse
import datetime
import math
import sys
from pathlib import Path

from meas import MeasurementError, model, run, spectrum
from meas.wrdata import read

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CODES = range(8)
TONE_WINDOW = (20e-9, 45e-9)
COMPRESSION_START_DBM = -40
COMPRESSION_STEP_DB = 1
COMPRESSION_STEPS = 45


def emf(pin_dbm):
    """Peak EMF of a tone of this available power from 50 ohm."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (pin_dbm / 10))


def _corner(run_folder, name, work):
    folder = Path(run_folder).resolve() / "spec" / "model" / name
    header, card = folder / "header.spice", folder / "pirqtank_fit.spice"
    for path in (header, card):
        if not path.exists():
            raise MeasurementError(f"{path}: not found (run the sign-off first)")
    work = Path(work).resolve() / name
    work.mkdir(parents=True, exist_ok=True)
    run.spiceinit(work, [model.OSDI])
    return run.Corner(name, work, header, header, math.nan, math.nan), card.read_text() + model.WRAPPER


def tone_gain_db(corner, amplifier, code, pin_dbm):
    deck = run.bench_deck("bench/tran.sp", corner, amplifier=amplifier,
                          params={"code": code, "amplitude": f"{emf(pin_dbm):.6g}"})
    run.simulate(deck, corner.folder, "tran")
    data = read(corner.folder / "tran.txt", ("time", "vin", "vout"))
    return spectrum.tran_gain_db(data["time"], data["vin"], data["vout"], model.F0, *TONE_WINDOW)


def compression_dbm(corner, amplifier, code=4):
    """Input power of the tone at which the gain has fallen 1 dB, stepping up until it has."""
    pins = [COMPRESSION_START_DBM]
    gains = [tone_gain_db(corner, amplifier, code, COMPRESSION_START_DBM)]
    for step in range(1, COMPRESSION_STEPS + 1):
        pins.append(COMPRESSION_START_DBM + step * COMPRESSION_STEP_DB)
        gains.append(tone_gain_db(corner, amplifier, code, pins[-1]))
        if len(pins) >= 3:
            result = spectrum.compression_dbm(pins, gains)
            if result.pin_dbm is not None:
                return result.pin_dbm
    raise MeasurementError(spectrum.compression_dbm(pins, gains).reason)


def _cell(function, *arguments):
    try:
        return f"{function(*arguments):.2f}"
    except MeasurementError as error:
        return f"failed: {error}"


def _bench_figures(run_folder, name):
    log = Path(run_folder) / "spec" / "model" / name / "command.log"
    if not log.exists():
        raise MeasurementError(f"{log}: not found")
    names = [f"{kind}_iip3_dbm{suffix}" for kind in ("model", "transistor")
             for suffix in ("_code0", "", "_code7")]
    names += ["heldout_code", "model_gain_heldout_db", "transistor_gain_heldout_db"]
    return run.printed(log.read_text(), names)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m meas.sweeps")
    parser.add_argument("run_folder", type=Path, help="build/signoff/pirqtank of a sign-off run")
    parser.add_argument("work", type=Path, help="folder for the sweep runs")
    parser.add_argument("page", type=Path, help="Markdown page to write")
    options = parser.parse_args(argv)

    gains, intercepts = {}, {}
    for name in CORNERS:
        corner, amplifier = _corner(options.run_folder, name, options.work)
        gains[name] = [_cell(tone_gain_db, corner, amplifier, code, -40) for code in CODES]
        intercepts[name] = [_cell(lambda code: model._two_tone(corner, corner.folder, code, amplifier)[0],
                                  code) for code in CODES]
        if name == "tt":
            compression = _cell(compression_dbm, corner, amplifier)
    figures = _bench_figures(options.run_folder, "tt")

    header = "| corner | " + " | ".join(f"code {code}" for code in CODES) + " |"
    rule = "|---" * (len(CODES) + 1) + "|"
    lines = [
        "# Sweeps on the model",
        "",
        f"Written by `make model-sweeps` (meas/sweeps.py) on {datetime.date.today()} from the",
        f"models that the sign-off run in `{options.run_folder}` fitted at each corner. Every figure",
        "here comes from the model, except the transistors' IIP3 in the last table, which the same",
        "sign-off run's model bench measured on the extracted core.",
        "",
        "## Gain at 1.96 GHz against code (dB, a -40 dBm tone)",
        "",
        header, rule,
        *[f"| {name} | " + " | ".join(gains[name]) + " |" for name in CORNERS],
        "",
        "## IIP3 against code (dBm, two tones of -40 dBm)",
        "",
        header, rule,
        *[f"| {name} | " + " | ".join(intercepts[name]) + " |" for name in CORNERS],
        "",
        "## Input 1 dB compression point at tt, code 4 (dBm of available power in the tone)",
        "",
        compression,
        "",
        "This is the model's own figure. Its tanh forms are fitted to the two-tone products at "
        "-40 dBm, and how they carry on up to compression is not fitted. The transistors' "
        "compression point is recorded in `doc/figures.md`.",
        "",
        "## Model against transistors at tt, two tones of -40 dBm",
        "",
        "| code | model IIP3 (dBm) | transistors' IIP3 (dBm) | difference (dB) |",
        "|---|---|---|---|",
    ]
    for code, suffix in ((0, "_code0"), (4, ""), (7, "_code7")):
        fitted, measured = figures[f"model_iip3_dbm{suffix}"], figures[f"transistor_iip3_dbm{suffix}"]
        lines.append(f"| {code} | {fitted:.2f} | {measured:.2f} | {fitted - measured:+.2f} |")
    held_out = int(figures["heldout_code"])
    model_gain, transistor_gain = (figures["model_gain_heldout_db"],
                                   figures["transistor_gain_heldout_db"])
    lines += ["", "Codes 0 and 4 are the codes that the limits are fitted at, so their difference "
              "shows only the fit's tolerance. At code 7 the Q-cell's conductance is fitted and "
              "its limit follows from the model's law, which the difference there checks.", "",
              f"At code {held_out}, which no part of the fit reads, the same run gave a gain of "
              f"{model_gain:.2f} dB on the model and {transistor_gain:.2f} dB on the transistors "
              f"(a -40 dBm tone).", ""]
    options.page.write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"sweeps: {error}", file=sys.stderr)
        sys.exit(1)
