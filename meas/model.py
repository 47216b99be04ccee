"""Fit of the Verilog-A model to the extracted transistors at one corner, and both side by side.

The transistors run in the benches' own fixture at codes 0, 4 and 7. The input and output
admittances and the gain give the linear parameters, the noise at two source resistances
gives the noise sources, and the two-tone runs at codes 0 and 4 give the pair's and the
Q-cell's limits. The model then runs in the same decks, and at code 1, which no part of the
fit reads, its gain is compared with the transistors'.
"""

import math
import sys
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from meas import MeasurementError, rf, run, spectrum
from meas.band import BAND
from meas.wrdata import read

F0 = rf.F0
FIT_BAND = (1.8e9, 2.1e9)
INPUT_BAND = (1.5e9, 2.4e9)

# Codes that each part of the fit reads. The model's Q-cell law is written about code 4, and
# bench/model/linear.sp runs exactly the three fit codes.
TANK_CODE = 0          # tank loss with the Q-cell off; the pair's limit
REFERENCE_CODE = 4     # input, gm, tank reactance, the Q-cell's conductance and limit, noise
GROWTH_CODE = 7        # the Q-cell's growth against code
FIT_CODES = (TANK_CODE, REFERENCE_CODE, GROWTH_CODE)
HELD_OUT_CODE = 1      # read by no part of the fit
SOURCE_RESISTANCES = (50, 100)
OSDI = run.ROOT / "build/pirqtank.osdi"

# the tran bench's window, and the iip3 bench's tones and window
TONE_WINDOW = (20e-9, 45e-9)
TONES = (1.95e9, 1.97e9)
PIN_DBM, PIN_LOW_DBM = -40, -45
WINDOW = (30e-9, 130e-9)
# The fit's two-tone runs take a 10 ps step, transistors and model alike, so the fit stays
# consistent. At ss_cold, code 0 the 5 ps step of the iip3 bench leaves its lower IM3 product
# under the spectrum's floor, and 5 ps took 10 to 12 minutes a corner against about 6 at 10 ps.
FIT_STEP = "10p"
IM3_FREQUENCIES = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])

# The fixture's default tune code, at which every other part of the fit runs. Each bit's
# capacitance comes from the peaks of the codes with that bit alone against code 0.
TUNE_DEFAULT = 7
TUNE_BITS = 4
TUNE_CODES = range(2 ** TUNE_BITS)

# limit voltage of the runs that find each tanh's own IM3, and of a tanh left out
TRIAL_LIMIT = 0.3
LINEAR_LIMIT = 1e3

WRAPPER = """\
.subckt pirqtank vdd vss in_p in_n out_p out_n iref d2 d1 d0 t3 t2 t1 t0
nmodel in_p in_n out_p out_n d2 d1 d0 t3 t2 t1 t0 vdd vss pirqtank_fit
* the reference pin sinks its current near the bias diode's voltage
riref iref vss 25k
.ends pirqtank
"""


@dataclass(frozen=True)
class Parameters:
    gin: float
    cin: float
    lin: float
    gm: float
    vp: float
    rp: float
    cp: float
    lp: float
    gx4: float
    nx: float
    vx4: float
    sv: float = 0.0
    si: float = 0.0
    ct0: float = 0.0
    ct1: float = 0.0
    ct2: float = 0.0
    ct3: float = 0.0
    tdefault: int = TUNE_DEFAULT

    def card(self):
        values = " ".join(f"{field.name}={getattr(self, field.name):.6g}" for field in fields(self))
        return f".model pirqtank_fit pirqtank {values}\n"

    def amplifier(self):
        return self.card() + WRAPPER

    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.lp * self.cp))

    def loaded_q(self):
        """Q of the tank with the Q-cell at code 4, mixer load left out."""
        conductance = 1 / self.rp - self.gx4
        if conductance <= 0:
            raise MeasurementError("the Q-cell cancels the whole tank loss at code 4")
        return 1 / (conductance * 2 * math.pi * self.resonance() * self.lp)


# linear fits

def _band(freq, band, *vectors):
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < 3 or not band[0] <= F0 <= band[1]:
        raise MeasurementError(f"fewer than 3 sweep points from {band[0]:g} to {band[1]:g} Hz, "
                               f"or {F0:g} Hz outside")
    return (freq[inside],) + tuple(vector[inside] for vector in vectors)


def fit_shunt(freq, admittance, band=FIT_BAND):
    """Parallel G, C and L: G as at f0, C and L that match the susceptance over the band.

    The coils' loss grows with frequency, so G is taken where the gain is judged.
    """
    freq, admittance = _band(np.asarray(freq, float), band, np.asarray(admittance, complex))
    omega0, ratio = 2 * np.pi * F0, freq / F0
    (capacitive, inductive), *_ = np.linalg.lstsq(
        np.column_stack([ratio, -1 / ratio]), admittance.imag, rcond=None)
    capacitance, inverse_inductance = capacitive / omega0, inductive * omega0
    if capacitance <= 0 or inverse_inductance <= 0:
        raise MeasurementError(
            f"the admittance is no parallel LC over the band (C {capacitance:.3g} F, "
            f"1/L {inverse_inductance:.3g} 1/H)")
    conductance = float(np.interp(F0, freq, admittance.real))
    return conductance, float(capacitance), float(1 / inverse_inductance)


def shunt_admittance(freq, conductance, capacitance, inductance):
    omega = 2 * np.pi * np.asarray(freq, float)
    return conductance + 1j * omega * capacitance + 1 / (1j * omega * inductance)


def fit_transconductance(freq, gain, side_admittance):
    """Pair transconductance from the gain and the whole admittance on each output."""
    freq, gain, side_admittance = _band(np.asarray(freq, float), FIT_BAND,
                                        np.asarray(gain, complex),
                                        np.asarray(side_admittance, complex))
    current = gain * side_admittance
    if np.mean(current.real) <= 0:
        raise MeasurementError("the output is not in phase with the input")
    return float(np.mean(np.abs(current)))


def q_cell_growth(gx4, gx7):
    """Exponent of the Q-cell's conductance against code, from the reference and growth codes."""
    if not gx4 > 0 or not gx7 > 0:
        raise MeasurementError(f"the Q-cell adds no conductance (code {REFERENCE_CODE}: "
                               f"{gx4:.3g} S, code {GROWTH_CODE}: {gx7:.3g} S)")
    return min(max(math.log(gx7 / gx4) / math.log(GROWTH_CODE / REFERENCE_CODE), 0.0), 2.0)


def tune_capacitances(peaks, inductance):
    """Capacitance a side that each tune bit adds, from the peak frequencies of code 0 and the
    single-bit codes with the tank inductance."""
    def capacitance(code):
        if code not in peaks:
            raise MeasurementError(f"no peak at tune code {code}")
        return 1 / ((2 * math.pi * peaks[code]) ** 2 * inductance)

    steps = [capacitance(1 << bit) - capacitance(0) for bit in range(TUNE_BITS)]
    if min(steps) <= 0:
        raise MeasurementError(f"a tune bit adds no capacitance ({', '.join(f'{c:.3g}' for c in steps)} F)")
    return steps


def best_gains(curves, frequencies):
    """Largest gain in dB over the tune codes at each frequency; curves maps code to (freq, gain)."""
    return [max(float(np.interp(f, freq, gain)) for freq, gain in curves.values()) for f in frequencies]


def fit_noise(excess, series_excess, shunt_excess, reference=50):
    """Series and shunt noise densities that give the transistors' excess noise factor.

    Each argument maps a source resistance to the excess noise factor: the transistors'
    over the noiseless model's, and the model's for a unit series and a unit shunt density.
    Where both densities would not come out positive, because the transistors' two sources
    are correlated, one source alone meets the reference resistance exactly and the one
    closer at the other resistance is kept.
    """
    resistances = sorted(excess)
    if len(resistances) != 2 or reference not in excess:
        raise MeasurementError(f"the noise fit needs two source resistances, one of {reference} ohm")
    matrix = np.array([[series_excess[r], shunt_excess[r]] for r in resistances])
    target = np.array([excess[r] for r in resistances])
    solution = np.linalg.solve(matrix, target)
    if np.all(solution >= 0):
        return float(solution[0]), float(solution[1])

    row = resistances.index(reference)
    best = None
    for column in (0, 1):
        scale = target[row] / matrix[row, column]
        if scale < 0:
            continue
        miss = abs(float(matrix[1 - row, column] * scale - target[1 - row]))
        if best is None or miss < best[0]:
            best = (miss, column, float(scale))
    if best is None:
        raise MeasurementError("the transistors' excess noise is negative")
    densities = [0.0, 0.0]
    densities[best[1]] = best[2]
    return tuple(densities)


# runs

def _workdir(folder, name, osdi=()):
    path = Path(folder) / name
    path.mkdir(exist_ok=True)
    run.spiceinit(path, osdi)
    return path


def _linear(corner, folder, amplifier=None):
    """Gain, side input admittance and side output impedance data at each fit code."""
    deck = run.bench_deck("bench/model/linear.sp", corner, amplifier=amplifier)
    log = run.simulate(deck, folder, "linear")
    results = {}
    for code in FIT_CODES:
        gain = read(folder / f"gain_code{code}.txt", ("frequency",), ("vin", "vout", "iin"))
        output = read(folder / f"output_code{code}.txt", ("frequency",), ("vout",))
        if not np.array_equal(gain["frequency"], output["frequency"]):
            raise MeasurementError(f"code {code}: gain and output sweeps differ")
        results[code] = {
            "frequency": gain["frequency"],
            "gain": gain["vout"] / gain["vin"],
            "vin": gain["vin"],
            "vout": gain["vout"],
            "input": 2 * gain["iin"] / gain["vin"],
            "output": 2 / output["vout"],
        }
    return results, log


def _tune(corner, folder, amplifier=None):
    """Gain curve in dB and its peak at every tune code."""
    deck = run.bench_deck("bench/model/tune.sp", corner, amplifier=amplifier)
    run.simulate(deck, folder, "tune")
    curves, peaks = {}, {}
    for code in TUNE_CODES:
        data = read(folder / f"tune{code}.txt", ("frequency",), ("vin", "vout"))
        found = rf.peak(data["frequency"], data["vout"], data["vin"])
        if found is None:
            raise MeasurementError(f"tune code {code}: the gain is largest at an end of the sweep")
        peaks[code] = found[0]
        curves[code] = (data["frequency"], 20 * np.log10(np.abs(data["vout"] / data["vin"])))
    return curves, peaks


def _mixer_load(corner, folder, vout):
    deck = run.bench_deck("bench/model/load.sp", corner, params={"vout": f"{vout:.6g}"})
    run.simulate(deck, folder, "load")
    load = read(folder / "load.txt", ("frequency",), ("yload",))
    return load["frequency"], load["yload"]


def _noise_factor(corner, folder, code, resistance, amplifier=None):
    deck = run.bench_deck("bench/noise.sp", corner, amplifier=amplifier,
                          params={"code": code, "rsource": resistance})
    run.simulate(deck, folder, f"noise_code{code}_r{resistance}")
    data = read(folder / "noise.txt", ("frequency", "inoise"))
    return 10 ** (rf.nf_db(data["frequency"], data["inoise"], F0, resistance) / 10)


def _tone_gain_db(corner, folder, code, amplifier=None):
    """Gain of the tran bench's -40 dBm tone."""
    deck = run.bench_deck("bench/tran.sp", corner, amplifier=amplifier, params={"code": code})
    run.simulate(deck, folder, f"tran_code{code}")
    data = read(folder / "tran.txt", ("time", "vin", "vout"))
    return spectrum.tran_gain_db(data["time"], data["vin"], data["vout"], F0, *TONE_WINDOW)


class Unreadable(MeasurementError):
    """A two-tone run whose products cannot be read, as in a circuit with almost no gain."""


def _products(corner, folder, code, amplifier=None):
    """Run the two-tone bench and return its IM3 phasors at -40 dBm a tone."""
    deck = run.bench_deck("bench/iip3.sp", corner, amplifier=amplifier,
                          params={"code": code, "maxstep": FIT_STEP})
    run.simulate(deck, folder, f"iip3_code{code}")
    data = read(folder / "iip3.txt", ("time", "vout"))
    return np.array([spectrum.tone(data["time"], data["vout"], frequency, *WINDOW)
                     for frequency in IM3_FREQUENCIES])


def _two_tone(corner, folder, code, amplifier=None):
    """IIP3 at -40 dBm a tone, the IM3 slope against the run 5 dB lower, and both IM3 phasors."""
    products = _products(corner, folder, code, amplifier)
    intercepts = []
    try:
        for name, pin in (("iip3.txt", PIN_DBM), ("iip3_low.txt", PIN_LOW_DBM)):
            data = read(folder / name, ("time", "vout"))
            intercepts.append(spectrum.iip3_dbm(data["time"], data["vout"], *TONES, pin, *WINDOW))
        slope = spectrum.im3_slope(PIN_DBM, intercepts[0], PIN_LOW_DBM, intercepts[1])
    except MeasurementError as error:
        raise Unreadable(f"code {code}: {error}") from None
    return intercepts[0], slope.db_per_db, products


def fit_limit(target, quiet, trial, trial_limit=TRIAL_LIMIT):
    """Limit voltage of a tanh whose IM3 turns the quiet run's products into the target's.

    IM3 products add as phasors at these levels, and a tanh's grow as 1/limit^2, so the
    trial run (the tanh at trial_limit) gives its products for a unit of 1/limit^2. The
    fixture's mixer load has IM3 of its own, which the quiet run (no tanh) holds. Where the
    best phasor fit over both products wants no compression, the tanh is left linear.
    Otherwise the larger product, which sets the IIP3, is met in size on the branch nearest
    that fit, or as nearly as the phases allow.
    """
    target, quiet, trial = (np.asarray(value, complex) for value in (target, quiet, trial))
    unit = (trial - quiet) * trial_limit ** 2
    size = float(np.sum(np.abs(unit) ** 2))
    if size == 0:
        raise MeasurementError("the tanh adds no IM3")
    best = float(np.sum(((target - quiet) * np.conj(unit)).real)) / size
    if best <= 0:
        return LINEAR_LIMIT

    # |quiet + x unit| equal to |target| for the larger product, a quadratic in x
    side = int(np.argmax(np.abs(target)))
    square = abs(unit[side]) ** 2
    linear = 2 * (quiet[side] * np.conj(unit[side])).real
    constant = abs(quiet[side]) ** 2 - abs(target[side]) ** 2
    discriminant = linear ** 2 - 4 * square * constant
    if discriminant >= 0:
        roots = [(-linear + sign * math.sqrt(discriminant)) / (2 * square) for sign in (1, -1)]
    else:
        roots = [-linear / (2 * square)]
    roots = [root for root in roots if root > 0]
    inverse_square = min(roots, key=lambda root: abs(root - best)) if roots else best
    return min(1 / math.sqrt(inverse_square), LINEAR_LIMIT)


def _gain_db(data):
    return rf.gain_db(data["frequency"], data["vout"], data["vin"], F0)


def _fit_linear(linear, load):
    reference = linear[REFERENCE_CODE]
    frequency = reference["frequency"]
    gin, cin, lin = fit_shunt(frequency, reference["input"], INPUT_BAND)
    outputs = {code: fit_shunt(frequency, linear[code]["output"] - load) for code in FIT_CODES}
    tank = outputs[TANK_CODE][0]
    _, cp, lp = outputs[REFERENCE_CODE]
    gx4 = tank - outputs[REFERENCE_CODE][0]
    gx7 = tank - outputs[GROWTH_CODE][0]
    side = shunt_admittance(frequency, *outputs[REFERENCE_CODE]) + load
    gm = fit_transconductance(frequency, reference["gain"], side)
    return Parameters(gin=gin, cin=cin, lin=lin, gm=gm, vp=LINEAR_LIMIT, rp=1 / tank, cp=cp,
                      lp=lp, gx4=gx4, nx=q_cell_growth(gx4, gx7), vx4=LINEAR_LIMIT)


def _fit_noise(corner, folder, parameters, noise):
    def model_noise(trial, resistance):
        return _noise_factor(corner, folder, REFERENCE_CODE, resistance, trial.amplifier())

    quiet = {r: model_noise(parameters, r) for r in SOURCE_RESISTANCES}
    unit_series, unit_shunt = 1e-18, 1e-23
    series = {r: (model_noise(replace(parameters, sv=unit_series), r) - quiet[r]) / unit_series
              for r in SOURCE_RESISTANCES}
    shunt = {r: (model_noise(replace(parameters, si=unit_shunt), r) - quiet[r]) / unit_shunt
             for r in SOURCE_RESISTANCES}
    sv, si = fit_noise({r: noise[r] - quiet[r] for r in SOURCE_RESISTANCES}, series, shunt)
    return replace(parameters, sv=sv, si=si)


def _fit_limits(corner, folder, parameters, iip3):
    """The pair's limit from the tank code, then the Q-cell's from the reference code."""
    def products(code, vp, vx4):
        return _products(corner, folder, code, replace(parameters, vp=vp, vx4=vx4).amplifier())

    off = LINEAR_LIMIT
    vp = fit_limit(iip3[TANK_CODE][2], products(TANK_CODE, off, off),
                   products(TANK_CODE, TRIAL_LIMIT, off))
    quiet = products(REFERENCE_CODE, vp, off)
    vx4 = fit_limit(iip3[REFERENCE_CODE][2], quiet, products(REFERENCE_CODE, vp, TRIAL_LIMIT))
    return replace(parameters, vp=vp, vx4=vx4)


def main():
    corner = run.corner()
    if not OSDI.exists():
        raise MeasurementError(f"{OSDI}: compiled model not found (make model)")
    folder = corner.folder

    # transistors
    transistors = _workdir(folder, "transistors")
    linear, log = _linear(corner, transistors)
    vout_dc = run.printed(log, ["vout_dc_code4"])["vout_dc_code4"]
    load_freq, load = _mixer_load(corner, transistors, vout_dc)
    for code in FIT_CODES:
        if not np.array_equal(load_freq, linear[code]["frequency"]):
            raise MeasurementError("the mixer load and the amplifier sweeps differ")
    noise = {r: _noise_factor(corner, transistors, REFERENCE_CODE, r) for r in SOURCE_RESISTANCES}
    tune_curves, tune_peaks = _tune(corner, transistors)

    # linear fit, and the model's small-signal figures, which its limits do not touch
    fitting = _workdir(folder, "fit", [OSDI])
    model = _workdir(folder, "model", [OSDI])
    parameters = _fit_noise(corner, fitting, _fit_linear(linear, load), noise)
    parameters = replace(parameters, **dict(zip(("ct0", "ct1", "ct2", "ct3"),
                                                tune_capacitances(tune_peaks, parameters.lp))))
    model_linear, _ = _linear(corner, model, parameters.amplifier())
    figures = []
    for code in FIT_CODES:
        suffix = "" if code == REFERENCE_CODE else f"_code{code}"
        model_gain, transistor_gain = _gain_db(model_linear[code]), _gain_db(linear[code])
        model_noise = _noise_factor(corner, model, code, 50, parameters.amplifier())
        figures += [
            (f"gain_error_db{suffix}", abs(model_gain - transistor_gain)),
            (f"model_gain_db{suffix}", model_gain),
            (f"transistor_gain_db{suffix}", transistor_gain),
            (f"model_nf_db{suffix}", 10 * math.log10(model_noise)),
        ]

    # each band point with its best tune code, model against transistors
    model_curves, _ = _tune(corner, model, parameters.amplifier())
    model_band = best_gains(model_curves, BAND)
    transistor_band = best_gains(tune_curves, BAND)
    figures += [("band_error_db", max(abs(m - t) for m, t in zip(model_band, transistor_band)))]
    figures += [(f"model_band_gain_db_{f / 1e6:.0f}", gain) for f, gain in zip(BAND, model_band)]
    figures += [(f"transistor_band_gain_db_{f / 1e6:.0f}", gain)
                for f, gain in zip(BAND, transistor_band)]

    # the held-out code, through the tran bench's tone since the linear bench runs the fit codes
    model_gain = _tone_gain_db(corner, model, HELD_OUT_CODE, parameters.amplifier())
    transistor_gain = _tone_gain_db(corner, transistors, HELD_OUT_CODE)
    figures += [
        ("heldout_code", HELD_OUT_CODE),
        ("gain_error_heldout_db", abs(model_gain - transistor_gain)),
        ("model_gain_heldout_db", model_gain),
        ("transistor_gain_heldout_db", transistor_gain),
    ]

    # Limits from the two-tone runs. A circuit with almost no gain leaves its IM3 in the
    # simulation's floor, and model_limits_fitted = 0 then says that the model stayed linear.
    try:
        iip3 = {code: _two_tone(corner, transistors, code) for code in FIT_CODES}
        parameters = _fit_limits(corner, fitting, parameters, iip3)
        for code in FIT_CODES:
            suffix = "" if code == REFERENCE_CODE else f"_code{code}"
            # The fitted model can be so linear at a code that its own IM3 sits in the floor;
            # the fit read the transistors there, so only this comparison is left out.
            figures += [(f"transistor_iip3_dbm{suffix}", iip3[code][0]),
                        (f"transistor_im3_slope{suffix}", iip3[code][1])]
            try:
                model_iip3 = _two_tone(corner, model, code, parameters.amplifier())[0]
            except Unreadable as error:
                print(f"model: no IIP3 comparison at code {code}, the model's run is unreadable: "
                      f"{error}", file=sys.stderr)
                continue
            figures += [(f"model_iip3_dbm{suffix}", model_iip3),
                        (f"iip3_difference_db{suffix}", model_iip3 - iip3[code][0])]
        figures.insert(0, ("model_limits_fitted", 1))
    except Unreadable as error:
        print(f"model: limits not fitted, two-tone run unreadable at {error}", file=sys.stderr)
        parameters = replace(parameters, vp=LINEAR_LIMIT, vx4=LINEAR_LIMIT)
        figures = [(name, value) for name, value in figures if "iip3" not in name]
        figures.insert(0, ("model_limits_fitted", 0))
    (folder / "pirqtank_fit.spice").write_text(
        f"* pirqtank model fitted at {corner.name}, written by meas.model\n" + parameters.card())

    figures += [
        ("transistor_nf_db", 10 * math.log10(noise[50])),
        ("model_noise_sources", (parameters.sv > 0) + (parameters.si > 0)),
        ("model_f0_ghz", parameters.resonance() / 1e9),
        ("model_q", parameters.loaded_q()),
        ("model_gm_ms", parameters.gm * 1e3),
        ("model_gx4_ms", parameters.gx4 * 1e3),
        ("model_vp_mv", parameters.vp * 1e3),
        ("model_vx4_mv", parameters.vx4 * 1e3),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
