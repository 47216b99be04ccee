#!/usr/bin/env python3
"""Datasheet curves of pirqtank from the bench files of a sign-off run on the extracted core."""

import argparse
import csv
import io
import math
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
from matplotlib import pyplot  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasurementError, post, rf, spectrum  # noqa: E402
from meas.wrdata import read  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
COLORS = {"tt": "black", "ss_hot": "tab:orange", "ff_cold": "tab:blue", "ss_cold": "tab:purple"}
LIMIT_COLOR = "tab:red"
CODES = range(8)
CODE = 4
F0 = rf.F0
GAIN_SPAN = (1.5e9, 2.4e9)
NF_SPAN = (1.71e9, 2.21e9)
S11_BAND = (1.8e9, 2.1e9)
TUNE_CODES = range(16)
TUNE_SPAN = (1.6e9, 2.5e9)
RECEIVE_BAND = (1.805e9, 2.2e9)
EXTRACTED = "* pirqtank_core, extracted by"
TABLE_TOLERANCE_DB = 0.1
SIDE_TOLERANCE_DB = 0.01
SIZE = (5, 3.5)
DPI = 100


class Run:
    """The bench folders of a run, as signoff run or signoff sim leaves them.

    signoff run puts every bench under RUN/spec, while signoff sim puts each bench under its
    own RUN.sim.BENCH/spec. The whole run is taken where it holds the bench.
    """

    def __init__(self, folder):
        self.folder = Path(folder)
        self.checked = set()

    def spec(self, bench):
        places = [self.folder / "spec", self.folder.with_name(f"{self.folder.name}.sim.{bench}") / "spec"]
        for place in places:
            if (place / bench).is_dir():
                return place
        raise MeasurementError(
            f"no {bench} runs in {places[0] / bench} or {places[1] / bench}")

    def corner(self, bench, corner):
        folder = self.spec(bench) / bench / corner
        if not folder.is_dir():
            raise MeasurementError(f"{folder}: no such run folder")
        if folder in self.checked:
            return folder

        # The titles say extracted core, so a run on the schematic is refused.
        cells = folder / "cells.spice"
        try:
            text = cells.read_text()
        except OSError:
            raise MeasurementError(f"{cells}: cannot read the run's netlist") from None
        if not any(line.startswith(EXTRACTED) for line in text.splitlines()):
            raise MeasurementError(f"{cells}: the run did not simulate the extracted core")
        print(f"read {cells}")
        self.checked.add(folder)
        return folder

    def data(self, bench, corner, name, real_names, complex_names=()):
        path = self.corner(bench, corner) / name
        vectors = read(path, real_names, complex_names)
        print(f"read {path}")
        return vectors

    def table_value(self, bench, row, where):
        path = self.spec(bench) / "values.csv"
        try:
            with open(path, newline="") as stream:
                lines = list(csv.DictReader(stream))
        except OSError:
            raise MeasurementError(f"{path}: cannot read the run's figures") from None
        values = [line.get("value") for line in lines if line.get("row") == row and line.get("where") == where]
        if len(values) != 1:
            raise MeasurementError(f"{path}: no single {row} row at {where}")
        try:
            value = float(values[0])
        except (TypeError, ValueError):
            raise MeasurementError(f"{path}: {row} at {where} is {values[0]!r}, not a number") from None
        print(f"read {path}")
        return value


@dataclass
class Settings:
    s11_max_db: float
    nf_max_db: float
    tones: argparse.Namespace


def read_settings(config):
    """Limits of the s11 and nf rows and the iip3 bench's tones, from the sign-off configuration."""
    try:
        bench_config = tomllib.loads(Path(config).read_text())
        limits_path = ROOT / bench_config["include"]
        limits = tomllib.loads(limits_path.read_text())
        rows = {row["name"]: row for row in limits["spec"]}
        iip3 = next(bench for bench in bench_config["bench"] if bench["name"] == "iip3")
        words = shlex.split(iip3["post"])
        tones = post._parser().parse_args(words[words.index("meas.post") + 1:])
        settings = Settings(rows["s11"]["max"], rows["nf"]["max"], tones)
    except (OSError, tomllib.TOMLDecodeError, KeyError, StopIteration, ValueError) as error:
        raise MeasurementError(f"{config}: cannot take the limits and tones: {error!r}") from None
    print(f"read {config}")
    print(f"read {limits_path}")
    return settings


def _cover(freq, span, what):
    if freq[0] > span[0] or freq[-1] < span[1]:
        raise MeasurementError(
            f"{what} sweeps {freq[0] / 1e9:g} to {freq[-1] / 1e9:g} GHz, "
            f"the curve needs {span[0] / 1e9:g} to {span[1] / 1e9:g} GHz")


# gain, match and trim

def gain_curve(freq, vout, vin):
    """Voltage gain in dB at every sweep point."""
    return np.array([rf.gain_db(freq, vout, vin, f0=f) for f in freq])


def nf_curve(freq, inoise):
    """Noise figure in dB at every sweep point."""
    return np.array([rf.nf_db(freq, inoise, f0=f) for f in freq])


@dataclass
class Sweep:
    freq: np.ndarray
    gain_db: np.ndarray
    s11_db: np.ndarray


def load_ac(run):
    """Code 4 sweeps and the gain at 1.96 GHz for every code, by corner."""
    sweeps = {}
    code_gains = {}
    for corner in CORNERS:
        gains = []
        for code in CODES:
            name = "ac.txt" if code == CODE else f"ac_code{code}.txt"
            data = run.data("ac", corner, name, ("frequency",), ("vin", "vout", "zin"))
            freq, vin, vout = data["frequency"], data["vin"], data["vout"]
            gains.append(rf.gain_db(freq, vout, vin, f0=F0))
            if code == CODE:
                _cover(freq, GAIN_SPAN, f"ac at {corner}")
                sweeps[corner] = Sweep(freq, gain_curve(freq, vout, vin), rf.s11_db(freq, data["zin"]))
        code_gains[corner] = np.array(gains)
    return sweeps, code_gains


def load_tune(run):
    """Gain in dB at every tune code at tt, Q code 4."""
    tuned = {}
    for code in TUNE_CODES:
        data = run.data("band", "tt", f"band_ac{code}.txt", ("frequency",), ("vin", "vout", "zin"))
        _cover(data["frequency"], TUNE_SPAN, f"band at tune code {code}")
        tuned[code] = (data["frequency"], gain_curve(data["frequency"], data["vout"], data["vin"]))
    return tuned


def load_noise(run):
    curves = {}
    for corner in CORNERS:
        data = run.data("noise", corner, "noise.txt", ("frequency", "inoise"))
        _cover(data["frequency"], NF_SPAN, f"noise at {corner}")
        curves[corner] = (data["frequency"], nf_curve(data["frequency"], data["inoise"]))
    return curves


# two tones

@dataclass
class TwoTone:
    pin_dbm: tuple
    fundamental_dbv: tuple
    im3_dbv: tuple
    fundamental_hz: float
    im3_hz: float
    iip3_dbm: float
    slope: float


def _levels_dbv(records, frequency, window):
    """Output tone at frequency in dBV (peak), in each record."""
    levels = []
    for record in records:
        amplitude = abs(spectrum.tone(record["time"], record["vout"], frequency, *window))
        if amplitude == 0:
            raise MeasurementError(f"no tone at {frequency:g} Hz in the two-tone run")
        levels.append(20 * math.log10(amplitude))
    return tuple(levels)


def load_two_tone(run, tones):
    """Tone levels at tt on the side that sets the IIP3, checked against the run's table."""
    levels = ((tones.pin_dbm, "iip3.txt"), (tones.pin_low_dbm, "iip3_low.txt"))
    records = [run.data("iip3", "tt", name, ("time", "vout")) for _, name in levels]
    window = (tones.t_start, tones.t_stop)
    intercepts = [spectrum.iip3_dbm(record["time"], record["vout"], tones.f1, tones.f2, pin, *window)
                  for (pin, _), record in zip(levels, records)]
    slope = spectrum.im3_slope(tones.pin_dbm, intercepts[0], tones.pin_low_dbm, intercepts[1])
    if slope.reason:
        raise MeasurementError(f"iip3 at tt: {slope.reason}")

    # Each side pairs a tone with its nearer IM3 product, and iip3_dbm keeps the lower side.
    sides = []
    for fundamental, product in ((tones.f1, 2 * tones.f1 - tones.f2), (tones.f2, 2 * tones.f2 - tones.f1)):
        sides.append((fundamental, product, _levels_dbv(records, fundamental, window),
                      _levels_dbv(records, product, window)))
    fundamental_hz, im3_hz, fundamental_dbv, im3_dbv = min(sides, key=lambda side: side[2][0] - side[3][0])
    crossing = tones.pin_dbm + (fundamental_dbv[0] - im3_dbv[0]) / 2
    if abs(crossing - intercepts[0]) > SIDE_TOLERANCE_DB:
        raise MeasurementError(
            f"iip3 at tt: the tone levels meet at {crossing:.3f} dBm, iip3_dbm gives {intercepts[0]:.3f} dBm")

    table = run.table_value("iip3", "iip3", "tt")
    if abs(table - intercepts[0]) > TABLE_TOLERANCE_DB:
        raise MeasurementError(
            f"iip3 at tt: {intercepts[0]:.3f} dBm from the records, {table:g} dBm in the run's table")
    print(f"iip3 at tt: {intercepts[0]:.3f} dBm, {table:g} dBm in the run's table")
    return TwoTone((tones.pin_dbm, tones.pin_low_dbm), fundamental_dbv, im3_dbv,
                   fundamental_hz, im3_hz, intercepts[0], slope.db_per_db)


# pictures

def _figure(title, height=SIZE[1], rows=1):
    figure, axes = pyplot.subplots(rows, 1, figsize=(SIZE[0], height), sharex=True, layout="constrained")
    figure.suptitle(title, fontsize=10)
    return figure, axes


def _corner_legend(figure):
    figure.legend(loc="outside lower center", ncol=len(CORNERS), fontsize=8, frameon=False)


def _save(figure, path):
    # A palette of 256 colours keeps a picture at about a third of its RGBA size, with no visible loss.
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    Image.open(buffer).convert("RGB").quantize(256).save(path, optimize=True)
    print(f"wrote {path}")


def _mark_f0(axes):
    axes.axvline(F0 / 1e9, color="0.6", linestyle=":", linewidth=1)


def draw_gain_s11(sweeps, s11_max_db, path):
    figure, (gain_axes, s11_axes) = _figure(f"Gain and input match at code {CODE}, extracted core", 4.5, 2)
    for corner, sweep in sweeps.items():
        gain_axes.plot(sweep.freq / 1e9, sweep.gain_db, color=COLORS[corner], label=corner)
        s11_axes.plot(sweep.freq / 1e9, sweep.s11_db, color=COLORS[corner])
    for axes in (gain_axes, s11_axes):
        _mark_f0(axes)
        axes.grid(alpha=0.3)
    s11_axes.text(F0 / 1e9, 0.03, " 1.96 GHz", transform=s11_axes.get_xaxis_transform(), fontsize=8, color="0.4")

    low, high = (f / 1e9 for f in S11_BAND)
    s11_axes.axvspan(low, high, color="0.92", zorder=0)
    s11_axes.hlines(s11_max_db, low, high, color=LIMIT_COLOR, linestyle="--")
    s11_axes.text(high, s11_max_db, f" {s11_max_db:g} dB limit", va="center", fontsize=8, color=LIMIT_COLOR)

    gain_axes.set_ylabel("Voltage gain (dB)")
    s11_axes.set_ylabel("S11 (dB)")
    s11_axes.set_xlabel("Frequency (GHz)")
    s11_axes.set_xlim(GAIN_SPAN[0] / 1e9, GAIN_SPAN[1] / 1e9)
    _corner_legend(figure)
    _save(figure, path)


def draw_nf(curves, nf_max_db, path):
    figure, axes = _figure(f"Noise figure at code {CODE}, extracted core")
    for corner, (freq, nf) in curves.items():
        axes.plot(freq / 1e9, nf, color=COLORS[corner], label=corner)
    axes.axhline(nf_max_db, color=LIMIT_COLOR, linestyle="--")
    axes.text(NF_SPAN[0] / 1e9, nf_max_db, f" {nf_max_db:g} dB limit", va="bottom", fontsize=8, color=LIMIT_COLOR)
    _mark_f0(axes)
    axes.set_xlim(NF_SPAN[0] / 1e9, NF_SPAN[1] / 1e9)
    axes.set_ylim(0, nf_max_db + 1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Noise figure (dB)")
    axes.grid(alpha=0.3)
    _corner_legend(figure)
    _save(figure, path)


def draw_gain_code(code_gains, path):
    figure, axes = _figure("Gain at 1.96 GHz against the Q-cell trim code, extracted core")
    for corner, gains in code_gains.items():
        axes.plot(list(CODES), gains, color=COLORS[corner], marker="o", markersize=4, label=corner)
    axes.set_xticks(list(CODES))
    axes.set_xlabel("DAC code")
    axes.set_ylabel("Voltage gain (dB)")
    axes.grid(alpha=0.3)
    _corner_legend(figure)
    _save(figure, path)


def draw_tune(tuned, path):
    figure, axes = _figure(f"Gain at every tune code, tt and Q code {CODE}, extracted core")
    palette = matplotlib.colormaps["viridis"]
    for code, (freq, gain) in tuned.items():
        axes.plot(freq / 1e9, gain, color=palette(code / (len(TUNE_CODES) - 1)), linewidth=1)
    low, high = (f / 1e9 for f in RECEIVE_BAND)
    axes.axvspan(low, high, color="0.92", zorder=0)
    axes.text(low, 0.03, " receive band", transform=axes.get_xaxis_transform(), fontsize=8, color="0.4")
    scale = matplotlib.cm.ScalarMappable(cmap=palette, norm=matplotlib.colors.Normalize(0, len(TUNE_CODES) - 1))
    figure.colorbar(scale, ax=axes, label="tune code", ticks=[0, 5, 10, 15])
    axes.set_xlim(TUNE_SPAN[0] / 1e9, TUNE_SPAN[1] / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Voltage gain (dB)")
    axes.grid(alpha=0.3)
    _save(figure, path)


def draw_im3(two_tone, path):
    figure, axes = _figure(f"Two tones at tt, IM3 slope {two_tone.slope:.2f}, extracted core")
    high = two_tone.pin_dbm[0]
    start = min(two_tone.pin_dbm) - 10
    stop = two_tone.iip3_dbm + 5
    span = np.array([start, stop])

    # lines through the points at the rated tone level, to their crossing
    lines = [(two_tone.fundamental_dbv, 1, "tab:blue", f"fundamental, {two_tone.fundamental_hz / 1e9:g} GHz"),
             (two_tone.im3_dbv, 3, "tab:orange", f"IM3, {two_tone.im3_hz / 1e9:g} GHz")]
    for levels, slope, color, label in lines:
        axes.plot(span, levels[0] + slope * (span - high), color=color, linestyle="--", linewidth=1,
                  label=f"{label}, {slope} dB/dB")
        axes.plot(two_tone.pin_dbm, levels, color=color, marker="o", linestyle="none")

    output_ip3 = two_tone.fundamental_dbv[0] + two_tone.iip3_dbm - high
    axes.axvline(two_tone.iip3_dbm, color="0.5", linestyle=":", linewidth=1)
    axes.plot([two_tone.iip3_dbm], [output_ip3], color="black", marker="x")
    axes.text(two_tone.iip3_dbm, 0.04, f"IIP3 {two_tone.iip3_dbm:.2f} dBm ", transform=axes.get_xaxis_transform(),
              rotation=90, ha="right", va="bottom", fontsize=8)
    axes.set_xlim(start, stop)
    axes.set_xlabel("Available input power per tone (dBm)")
    axes.set_ylabel("Differential output tone (dBV, peak)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    _save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Draw the datasheet curves from a sign-off run folder such as build/signoff/pirqtank, "
                    "or from the RUN.sim.BENCH folders that signoff sim leaves beside it.")
    parser.add_argument("run", type=Path, help="run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "curves", help="folder for the PNG files")
    parser.add_argument("--config", type=Path, default=ROOT / "signoff" / "pirqtank.toml",
                        help="sign-off configuration with the limits and the iip3 tones")
    options = parser.parse_args(argv)

    # Every file is read and checked before the first picture is drawn.
    try:
        settings = read_settings(options.config)
        run = Run(options.run)
        sweeps, code_gains = load_ac(run)
        noise = load_noise(run)
        two_tone = load_two_tone(run, settings.tones)
        tuned = load_tune(run)
    except MeasurementError as error:
        print(f"curves: error: {error}", file=sys.stderr)
        return 1

    options.out.mkdir(parents=True, exist_ok=True)
    draw_gain_s11(sweeps, settings.s11_max_db, options.out / "gain_s11.png")
    draw_nf(noise, settings.nf_max_db, options.out / "nf.png")
    draw_gain_code(code_gains, options.out / "gain_code.png")
    draw_im3(two_tone, options.out / "im3.png")
    draw_tune(tuned, options.out / "tune.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
