"""Figures of one testbench run, printed as name = value lines."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from meas import MeasurementError, band, envelope, rf, settle, spectrum, twoport, wake
from meas.arrays import record, window
from meas.wrdata import read


def _magnitude(freq, ratio):
    return 10 ** (rf.gain_db(freq, ratio, np.ones(freq.size)) / 20)


def _ac(data, options):
    freq, vin, vout, zin = (data[name] for name in ("frequency", "vin", "vout", "zin"))
    peak = rf.peak_frequency(freq, vout, vin)
    results = [
        ("gain_db", rf.gain_db(freq, vout, vin), ""),
        ("s11_max_db", rf.s11_max_db(freq, zin), ""),
        ("peak_ghz", None if peak is None else peak / 1e9,
         "peak_ghz, the gain is largest at an end of the sweep"),
        ("coupling_gain", _magnitude(freq, data["coupling"]), ""),
        ("degeneration", np.mean([_magnitude(freq, data[f"degeneration_{side}"]) for side in "pn"]),
         ""),
    ]

    # the same sweep at the ends of the code range
    end_gains = []
    for code in (0, 7):
        ends = read(options.folder / f"ac_code{code}.txt", ("frequency",), ("vin", "vout", "zin"))
        end_gains.append(rf.gain_db(ends["frequency"], ends["vout"], ends["vin"]))
        results.append((f"gain_db_code{code}", end_gains[-1], ""))
        results.append((f"s11_max_db_code{code}", rf.s11_max_db(ends["frequency"], ends["zin"]), ""))
    results.append(("gain_span_db", end_gains[1] - end_gains[0], ""))
    return results


def _noise(data, options):
    return [("nf_db", rf.nf_db(data["frequency"], data["inoise"]), "")]


# the wideband variant's band
WIDE_LO = 0.8e9
WIDE_HI = 6e9
WIDE_TRIM_AT = 2e9


def _wide_ac(data, options):
    freq, vin, vout, zin = (data[name] for name in ("frequency", "vin", "vout", "zin"))
    coupling = np.abs(data["coupling"][(freq >= WIDE_LO) & (freq <= WIDE_HI)])
    if coupling.size == 0:
        raise MeasurementError("no sweep point in the band for the coupling gain")
    pads = read(options.folder / "ac_pads.txt", ("frequency",), ("zin",))
    results = [
        ("gain_min_db", rf.gain_min_db(freq, vout, vin, WIDE_LO, WIDE_HI), ""),
        ("gain_2g_db", rf.gain_db(freq, vout, vin, 2e9), ""),
        ("gain_6g_db", rf.gain_db(freq, vout, vin, 6e9), ""),
        ("s11_max_db", rf.s11_max_db(freq, zin, WIDE_LO, WIDE_HI), ""),
        ("s11_pads_max_db", rf.s11_max_db(pads["frequency"], pads["zin"], WIDE_LO, WIDE_HI), ""),
        ("coupling_min", float(np.min(coupling)), ""),
    ]

    # the trim at the ends of the code range
    end_gains = []
    for code in (0, 7):
        ends = read(options.folder / f"ac_code{code}.txt", ("frequency",), ("vin", "vout", "zin"))
        end_gains.append(rf.gain_db(ends["frequency"], ends["vout"], ends["vin"], WIDE_TRIM_AT))
        results.append((f"gain_min_db_code{code}",
                        rf.gain_min_db(ends["frequency"], ends["vout"], ends["vin"], WIDE_LO, WIDE_HI), ""))
        results.append((f"s11_max_db_code{code}",
                        rf.s11_max_db(ends["frequency"], ends["zin"], WIDE_LO, WIDE_HI), ""))
    results.append(("gain_span_db", end_gains[1] - end_gains[0], ""))
    return results


def _wide_noise(data, options):
    freq, inoise = data["frequency"], data["inoise"]
    return [("nf_max_db", rf.nf_max_db(freq, inoise, WIDE_LO, WIDE_HI), ""),
            ("nf_2g_db", rf.nf_db(freq, inoise, 2e9), "")]


def _iip3(data, options):
    if not options.pin_low_dbm < options.pin_dbm:
        raise MeasurementError(f"--pin-low-dbm {options.pin_low_dbm:g} must be below "
                               f"--pin-dbm {options.pin_dbm:g}")
    low = read(options.folder / "iip3_low.txt", ("time", "vout"))
    intercepts = [spectrum.iip3_dbm(run["time"], run["vout"], options.f1, options.f2, pin,
                                    options.t_start, options.t_stop)
                  for run, pin in ((data, options.pin_dbm), (low, options.pin_low_dbm))]

    # the figure stands only where IM3 still grows 3 dB per dB
    slope = spectrum.im3_slope(options.pin_dbm, intercepts[0], options.pin_low_dbm, intercepts[1])
    return [("iip3_dbm", None if slope.reason else intercepts[0], f"iip3_dbm, {slope.reason}"),
            ("iip3_low_dbm", intercepts[1], ""),
            ("im3_slope", slope.db_per_db, "")]


TUNE_CODES = range(16)


def _peak_or_fail(freq, vout, vin, what):
    found = rf.peak(freq, vout, vin)
    if found is None:
        raise MeasurementError(f"{what}: the gain is largest at an end of the sweep")
    return found


def _band(data, options):
    folder = options.folder
    curves, peaks, levels, matches, noises = {}, {}, {}, {}, {}
    results = []
    for code in TUNE_CODES:
        ac = read(folder / f"band_ac{code}.txt", ("frequency",), ("vin", "vout", "zin"))
        noise = read(folder / f"band_noise{code}.txt", ("frequency", "inoise"))
        curves[code] = band.gain_curve(ac["frequency"], ac["vout"], ac["vin"])
        matches[code] = (ac["frequency"], rf.s11_db(ac["frequency"], ac["zin"]))
        noises[code] = (noise["frequency"], noise["inoise"])
        peaks[code], levels[code] = _peak_or_fail(ac["frequency"], ac["vout"], ac["vin"],
                                                  f"tune code {code}")

        # the cell's cancellation at Q code 7 against the cell off
        ends = [read(folder / f"band_q{qcode}_{code}.txt", ("frequency",), ("vin", "vout"))
                for qcode in (0, 7)]
        off, on = (_peak_or_fail(end["frequency"], end["vout"], end["vin"],
                                 f"tune code {code}, Q code {qcode}")[1]
                   for end, qcode in zip(ends, (0, 7)))
        results += [(f"peak_ghz_t{code}", peaks[code] / 1e9, ""),
                    (f"peak_gain_db_t{code}", levels[code], ""),
                    (f"cancellation_t{code}", band.cancellation(off, on), "")]
        freq, inoise = noises[code]
        if freq[0] <= peaks[code] <= freq[-1]:
            results.append((f"nf_peak_db_t{code}", rf.nf_db(freq, inoise, peaks[code]), ""))

    # each band point with its best code
    gains, figures, losses = [], [], []
    for f in band.BAND:
        code, gain = band.best(curves, f)
        gains.append(gain)
        figures.append(rf.nf_db(*noises[code], f))
        losses.append(float(np.interp(f, *matches[code])))
    gain_196 = band.best(curves, rf.F0)[1]
    cancellations = [value for name, value, _ in results if name.startswith("cancellation_t")]
    return results + [("band_gain_min_db", min(gains), ""),
                      ("band_gain_196_db", gain_196, ""),
                      ("band_nf_max_db", max(figures), ""),
                      ("band_s11_max_db", max(losses), ""),
                      ("tune_falls", band.falls(peaks), ""),
                      ("tune_step_db", band.worst_step_db(curves, levels), ""),
                      ("cancellation_max", max(cancellations), "")]


P1DB_RECORD = re.compile(r"^p1db_(.*)\.txt$")


def _p1db(data, options):
    # one record a level, named by its available power in dBm
    levels = {}
    for path in sorted(options.folder.glob("p1db_*.txt")):
        name = P1DB_RECORD.match(path.name).group(1)
        try:
            pin = float(name)
        except ValueError:
            raise MeasurementError(f"{path.name}: {name!r} is no level in dBm") from None
        levels[pin] = read(path, ("time", "vin", "vout"))
    if len(levels) != options.levels:
        raise MeasurementError(f"{len(levels)} level records (p1db_*.txt), the sweep has "
                               f"{options.levels}")

    gains = [spectrum.tran_gain_db(run["time"], run["vin"], run["vout"], options.f0,
                                   options.t_start, options.t_stop) for run in levels.values()]
    result = spectrum.compression_dbm(list(levels), gains)
    return [("p1db_dbm", result.pin_dbm, f"p1db_dbm, {result.reason}"),
            ("gain_small_signal_db", result.small_signal_db, ""),
            ("largest_drop_db", result.largest_drop_db, "")]


def _kick(data, options):
    result = envelope.decay(data["time"], data["vout"], options.t_start)
    peak = None if result.largest is None else result.largest * 1e3
    return [("halving_ns", result.halving_ns, f"halving_ns, {result.reason}"),
            ("kick_peak_mv", peak, "kick_peak_mv, no ringing after the kick")]


def _decay(data, options):
    result = envelope.fall(data["time"], data["vout"], options.t_start)
    return [("halving_ns", result.halving_ns, f"halving_ns, {result.reason}"),
            ("kick_peak_mv", result.largest * 1e3, "")]


def _tran(data, options):
    time = data["time"]
    gain = spectrum.tran_gain_db(time, data["vin"], data["vout"], options.f0,
                                 options.t_start, options.t_stop)
    power = settle.power_mw(time, data["vdd"], data["idd"], options.t_start, options.t_stop)
    return [("gain_db", gain, ""), ("power_mw", power, "")]


def _startup(data, options):
    result = settle.settling(data["time"], data["vdd"], data["idd"], options.min_current)
    return [("settle_us", result.settle_us, f"settle_us, {result.reason}")]


def _latch(data, options):
    if options.codes < 1:
        raise MeasurementError(f"--codes {options.codes} must be at least 1")

    # one record a Q code, from the forced split through its release
    names = sorted(path.name for path in options.folder.glob("latch_code*.txt"))
    expected = sorted(f"latch_code{code}.txt" for code in range(options.codes))
    if names != expected:
        raise MeasurementError(f"records {', '.join(names) or 'none'} where the bench makes "
                               f"latch_code0.txt to latch_code{options.codes - 1}.txt")
    results = []
    for code in range(options.codes):
        name = f"latch_code{code}.txt"
        run = read(options.folder / name, ("time", "vout"))
        time, (vout,) = record(run["time"], {"vout": run["vout"]})
        window(time, options.t_start, time[-1])

        # A split that never took would pass as balanced.
        forced = float(np.max(np.abs(vout[time < options.t_start])))
        if forced < options.split_mv / 2e3:
            raise MeasurementError(f"{name}: the outputs reach only {forced * 1e3:.3g} mV apart "
                                   f"before {options.t_start:g} s, under half the forced "
                                   f"{options.split_mv:g} mV")
        final = vout[time >= options.t_start]
        if final.size < 2:
            raise MeasurementError(f"{name}: fewer than 2 points after {options.t_start:g} s")
        results.append((f"latch_mv_code{code}", float(np.max(np.abs(final))) * 1e3, ""))
    largest, worst = max((value, code) for code, (_, value, _) in enumerate(results))
    return results + [("latch_mv", largest, ""), ("latch_code", worst, "")]


S_NAMES = ("s11", "s12", "s21", "s22")


def _sparam(data, options):
    freq = data["frequency"]
    s = {name: twoport.at(freq, data[name], options.f0) for name in S_NAMES}
    zout = twoport.impedance(s["s22"], options.z0)
    results = [(f"{name}_db", twoport.db(s[name]), "") for name in S_NAMES]
    results += [("zout_re_ohm", zout.real, ""), ("zout_im_ohm", zout.imag, "")]

    # stability alone and with the mixer load
    loaded = read(options.folder / "sparam_loaded.txt", ("frequency",), S_NAMES)
    for suffix, run in (("", data), ("_loaded", loaded)):
        least, where = twoport.least_mu(run["frequency"], *(run[name] for name in S_NAMES),
                                        options.f_lo, options.f_hi)
        results += [(f"mu_min{suffix}", least, ""), (f"mu_min{suffix}_ghz", where / 1e9, "")]
    return results


STABILITY_RUN = re.compile(r"^mu_t(\d+)_q(\d+)_m([01])\.txt$")


def _stability(data, options):
    # one record a tune code, Q code and mixer load
    found = []
    for path in sorted(options.folder.glob("mu_t*_q*_m*.txt")):
        match = STABILITY_RUN.match(path.name)
        if not match:
            raise MeasurementError(f"{path.name}: not a record of the stability bench")
        run = read(path, ("frequency",), S_NAMES)
        least, where = twoport.least_mu(run["frequency"], *(run[name] for name in S_NAMES),
                                        options.f_lo, options.f_hi)
        found.append((least, where, *map(int, match.groups())))
    if len(found) != options.runs:
        raise MeasurementError(f"{len(found)} records (mu_t*_q*_m*.txt), the bench makes {options.runs}")
    least, where, tune, qcode, load = min(found)
    return [("mu_min", least, ""), ("mu_min_ghz", where / 1e9, ""), ("mu_min_tune_code", tune, ""),
            ("mu_min_code", qcode, ""), ("mu_min_mixer", load, "")]


def _wake(data, options):
    time, enable, idd = data["time"], data["enable"], data["idd"]
    standby = wake.standby_current(time, enable, idd)
    result = wake.wake(time, enable, idd, options.min_current)
    return [("idd_standby_ua", standby * 1e6, ""),
            ("idd_awake_ma", result.final_current * 1e3, ""),
            ("wake_us", result.settle_us, f"wake_us, {result.reason}")]


# bench: (figures, real vectors, complex vectors); None where the bench reads its own records
BENCHES = {
    "ac": (_ac, ("frequency",), ("vin", "vout", "zin", "coupling", "degeneration_p",
                                  "degeneration_n")),
    "noise": (_noise, ("frequency", "inoise"), ()),
    "wide_ac": (_wide_ac, ("frequency",), ("vin", "vout", "zin", "coupling")),
    "wide_noise": (_wide_noise, ("frequency", "inoise"), ()),
    "band": (_band, None, None),
    "iip3": (_iip3, ("time", "vout"), ()),
    "p1db": (_p1db, None, None),
    "kick": (_kick, ("time", "vout"), ()),
    "decay": (_decay, ("time", "vout"), ()),
    "tran": (_tran, ("time", "vin", "vout", "vdd", "idd"), ()),
    "startup": (_startup, ("time", "vdd", "idd"), ()),
    "latch": (_latch, None, None),
    "sparam": (_sparam, ("frequency",), S_NAMES),
    "wake": (_wake, ("time", "enable", "idd"), ()),
    "stability": (_stability, None, None),
}


def _parser():
    parser = argparse.ArgumentParser(
        prog="python3 -m meas.post",
        description="Read $SIGNOFF_DIR/BENCH.txt and print the bench's figures.")
    benches = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    benches.add_parser("ac")
    benches.add_parser("noise")
    benches.add_parser("wide_ac")
    benches.add_parser("wide_noise")
    benches.add_parser("band")

    iip3 = benches.add_parser("iip3")
    iip3.add_argument("--f1", type=float, default=1.95e9, help="lower tone in Hz")
    iip3.add_argument("--f2", type=float, default=1.97e9, help="upper tone in Hz")
    iip3.add_argument("--pin-dbm", type=float, required=True,
                      help="available power of each tone in iip3.txt, in dBm")
    iip3.add_argument("--pin-low-dbm", type=float, required=True,
                      help="the same in iip3_low.txt, the lower level for the IM3 slope")
    iip3.add_argument("--t-start", type=float, required=True, help="window start in s")
    iip3.add_argument("--t-stop", type=float, required=True, help="window stop in s")

    p1db = benches.add_parser("p1db")
    p1db.add_argument("--levels", type=int, required=True,
                      help="number of tone levels, each in p1db_LEVEL.txt with LEVEL in dBm")
    p1db.add_argument("--f0", type=float, default=rf.F0, help="tone frequency in Hz")
    p1db.add_argument("--t-start", type=float, required=True, help="window start in s")
    p1db.add_argument("--t-stop", type=float, required=True, help="window stop in s")

    kick = benches.add_parser("kick")
    kick.add_argument("--t-start", type=float, required=True, help="end of the kick in s")

    decay = benches.add_parser("decay")
    decay.add_argument("--t-start", type=float, required=True, help="end of the kick in s")

    tran = benches.add_parser("tran")
    tran.add_argument("--f0", type=float, default=rf.F0, help="tone frequency in Hz")
    tran.add_argument("--t-start", type=float, required=True, help="window start in s")
    tran.add_argument("--t-stop", type=float, required=True, help="window stop in s")

    startup = benches.add_parser("startup")
    startup.add_argument("--min-current", type=float, required=True,
                         help="final supply current in A below which the circuit is dead")

    latch = benches.add_parser("latch")
    latch.add_argument("--codes", type=int, required=True,
                       help="number of Q codes, each in latch_codeCODE.txt from code 0")
    latch.add_argument("--t-start", type=float, required=True,
                       help="start in s of the final window, after the release has settled")
    latch.add_argument("--split-mv", type=float, required=True,
                       help="forced split of the outputs in mV, which each record must show")

    sparam = benches.add_parser("sparam")
    sparam.add_argument("--f0", type=float, default=rf.F0, help="frequency of the S-parameters in Hz")
    sparam.add_argument("--z0", type=float, required=True,
                        help="differential reference at the pins in ohm, the port's through its balun")
    sparam.add_argument("--f-lo", type=float, required=True, help="lowest frequency for mu in Hz")
    sparam.add_argument("--f-hi", type=float, required=True, help="highest frequency for mu in Hz")

    stability = benches.add_parser("stability")
    stability.add_argument("--f-lo", type=float, required=True, help="lowest frequency for mu in Hz")
    stability.add_argument("--f-hi", type=float, required=True, help="highest frequency for mu in Hz")
    stability.add_argument("--runs", type=int, required=True,
                           help="number of records, one a tune code, Q code and mixer load")

    wake_up = benches.add_parser("wake")
    wake_up.add_argument("--min-current", type=float, required=True,
                         help="final supply current in A below which the circuit is dead")
    return parser


def main(argv=None):
    options = _parser().parse_args(argv)
    bench = options.bench
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{bench}: error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    figures, real_names, complex_names = BENCHES[bench]
    options.folder = Path(folder)
    try:
        data = None if real_names is None else read(Path(folder) / f"{bench}.txt", real_names,
                                                     complex_names)
        results = figures(data, options)
    except MeasurementError as error:
        print(f"{bench}: error: {error}", file=sys.stderr)
        return 1

    for name, value, reason in results:
        if value is None:
            print(f"{bench}: no figure: {reason}")
        else:
            print(f"{name} = {np.format_float_positional(value, precision=6, fractional=False, trim='-')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
