import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

from coquina import chain, rf, trim
from coquina.wrdata import DataError, print_figure, read_printed, read_wrdata, run_post


# the source's fitted level must match the deck's parameter this closely
LEVEL_TOLERANCE_DB = 0.02
PERIOD_TOLERANCE = 1e-6
RELATIVE_TOLERANCE = 1e-9

# third-order products must rise 3 dB per dB within this
SLOPE_TOLERANCE = 0.25
PRODUCT_FLOOR_DBC = -120
COMPRESSION_DB = 1.0

CODES = tuple(range(8))
F_GAIN = (5.000e9, 5.010e9)

NOISE_PARTS = ("lna", "gm_switch", "tia")
NOISE_SUM_TOLERANCE = 0.5


# inputs

def read_parameters(path, names):
    """The deck's own parameters, printed as 'name = value' lines."""
    values = {}
    for name, value in read_printed(path):
        if name in values:
            raise DataError(f"{path}: {name} written twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    return values


def check_told(told, derived, path="parameters"):
    """Every parameter that signoff set for this run (SIGNOFF_<NAME>) must be
    the one that the deck ran with, so that a default never stands in."""
    for name, value in derived.items():
        text = told.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            continue
        try:
            asked = float(text)
        except ValueError:
            raise DataError(f"SIGNOFF_{name.upper()} is '{text}', not a number") from None
        if not math.isclose(asked, value, rel_tol=RELATIVE_TOLERANCE, abs_tol=1e-12):
            raise DataError(f"{path}: {name} is {value:.10g}, but the run asked for {asked:.10g}")


def record(data, names, path="data"):
    time = chain.trace(data, "time", path)
    chain.check_time(time)
    if abs(time[0]) > chain.TIME_TOLERANCE:
        raise DataError(f"{path}: record starts at {time[0] * 1e9:.3f} ns, not at 0")
    signals = [chain.trace(data, name, path) for name in names]
    if any(signal.shape != time.shape for signal in signals):
        raise DataError(f"{path}: vectors differ in length")
    return time, signals


def check_periods(window, frequencies, path="parameters"):
    for name, frequency in frequencies.items():
        periods = window * frequency
        if abs(periods - round(periods)) > PERIOD_TOLERANCE * max(periods, 1):
            raise DataError(f"{path}: the window holds {periods:.4f} periods of {name}, not a whole number")


# tones

def fit_tones(time, signal, frequencies):
    """Amplitudes of several tones from one least-squares fit with DC,
    weighted by time as chain.fit_tone is."""
    frequencies = [float(frequency) for frequency in frequencies]
    if any(not frequency > 0 for frequency in frequencies):
        raise DataError("a tone's frequency is not positive")
    if len(set(frequencies)) != len(frequencies):
        raise DataError("two tones share a frequency")
    weights = np.sqrt(chain.trapezoid_weights(time))
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    basis = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(basis * weights[:, None], signal * weights, rcond=None)
    return [float(math.hypot(coefficients[1 + 2 * index], coefficients[2 + 2 * index]))
            for index in range(len(frequencies))]


def dbv(amplitude, what="tone"):
    if not amplitude > 0:
        raise DataError(f"no {what} at the output")
    return 20 * math.log10(amplitude)


def check_level(measured, asked, what="source"):
    if abs(measured - asked) > LEVEL_TOLERANCE_DB:
        raise DataError(f"{what} is at {measured:.3f} dBm, but the deck asked for {asked:.3f} dBm")


# one tone through the chain

SWEEP_PARAMETERS = ("lo_hz", "rf_hz", "level_dbm", "settle_s", "window_s")


def measure_sweep(data, parameters, path="data"):
    lo, rf_hz = parameters["lo_hz"], parameters["rf_hz"]
    settle, window = parameters["settle_s"], parameters["window_s"]
    fif = rf_hz - lo
    if not fif > 0:
        raise DataError(f"{path}: RF at {rf_hz / 1e9:.4f} GHz is not above the LO")
    check_periods(window, {"the IF": fif, "the RF": rf_hz, "the LO": lo}, path)

    time, signals = record(data, ("source", "rf", "outp", "outn"), path)
    clipped_time, (source, port, outp, outn) = chain.window(time, *signals, start=settle, stop=settle + window)
    (emf,) = fit_tones(clipped_time, source, [rf_hz])
    (port_amplitude,) = fit_tones(clipped_time, port, [rf_hz])
    (output,) = fit_tones(clipped_time, outp - outn, [fif])

    level = rf.available_dbm(emf)
    check_level(level, parameters["level_dbm"])
    if not port_amplitude > 0:
        raise DataError(f"{path}: no tone at the RF port")
    return {
        "lo_ghz": lo / 1e9,
        "rf_ghz": rf_hz / 1e9,
        "if_mhz": fif / 1e6,
        "level_dbm": level,
        "gain_db": dbv(output, "IF tone") - dbv(port_amplitude),
        "emf_gain_db": dbv(output, "IF tone") - dbv(emf),
    }


# two tones through the chain

TWOTONE_PARAMETERS = ("lo_hz", "f1_hz", "f2_hz", "level_dbm", "settle_s", "window_s")


def twotone_plan(lo, first, second):
    """IF frequencies of the lower and upper tones and of the products
    2 f_low - f_high and 2 f_high - f_low, whichever order the tones come in."""
    low, high = sorted((first, second))
    if low == high:
        raise DataError("the two tones share a frequency")
    if not low > lo:
        raise DataError(f"tone at {low / 1e9:.4f} GHz is not above the LO")
    if_low, if_high = low - lo, high - lo
    product_low, product_high = 2 * if_low - if_high, 2 * if_high - if_low
    if not product_low > 0:
        raise DataError("the lower third-order product folds through zero IF")
    return {"tone_low": low, "tone_high": high, "if_low": if_low, "if_high": if_high,
            "product_low": product_low, "product_high": product_high}


def intercept_dbm(level_low, level_high, fundamental, product):
    """Input intercept from one product and the fundamental of its nearer
    tone. With tone levels P1 and P2 the product 2 f1 - f2 lies
    2 IIP3 - P1 - P2 below the fundamental at f1, for unequal tones too."""
    return (level_low + level_high) / 2 + (dbv(fundamental, "fundamental") - dbv(product, "product")) / 2


def measure_twotone(data, parameters, path="data"):
    lo, settle, window = parameters["lo_hz"], parameters["settle_s"], parameters["window_s"]
    plan = twotone_plan(lo, parameters["f1_hz"], parameters["f2_hz"])
    check_periods(window, {"the LO": lo, "the lower tone": plan["tone_low"], "the upper tone": plan["tone_high"],
                           "the lower IF": plan["if_low"], "the upper IF": plan["if_high"],
                           "the lower product": plan["product_low"], "the upper product": plan["product_high"]}, path)

    time, signals = record(data, ("source", "rf", "outp", "outn"), path)
    clipped_time, (source, port, outp, outn) = chain.window(time, *signals, start=settle, stop=settle + window)
    tones = [plan["tone_low"], plan["tone_high"]]
    emf_low, emf_high = fit_tones(clipped_time, source, tones)
    port_low, port_high = fit_tones(clipped_time, port, tones)
    product_low, fundamental_low, fundamental_high, product_high = fit_tones(
        clipped_time, outp - outn, [plan["product_low"], plan["if_low"], plan["if_high"], plan["product_high"]])

    level_low, level_high = rf.available_dbm(emf_low), rf.available_dbm(emf_high)
    check_level(level_low, parameters["level_dbm"], "the lower tone")
    check_level(level_high, parameters["level_dbm"], "the upper tone")
    for side, product, fundamental in (("lower", product_low, fundamental_low),
                                       ("upper", product_high, fundamental_high)):
        if not product > fundamental * 10 ** (PRODUCT_FLOOR_DBC / 20):
            raise DataError(f"{path}: the {side} product lies below {PRODUCT_FLOOR_DBC} dBc, "
                            f"under the resolution of the run")
    return {
        "level_dbm": (level_low + level_high) / 2,
        "fundamental_low_dbv": dbv(fundamental_low, "lower fundamental"),
        "fundamental_high_dbv": dbv(fundamental_high, "upper fundamental"),
        "product_low_dbv": dbv(product_low, "lower product"),
        "product_high_dbv": dbv(product_high, "upper product"),
        "gain_low_db": dbv(fundamental_low) - dbv(port_low, "lower tone at the port"),
        "gain_high_db": dbv(fundamental_high) - dbv(port_high, "upper tone at the port"),
        "iip3_low_dbm": intercept_dbm(level_low, level_high, fundamental_low, product_low),
        "iip3_high_dbm": intercept_dbm(level_low, level_high, fundamental_high, product_high),
    }


# lna at every code

def measure_codes(sweeps):
    """Worst S11 over the band, LNA gain at 5.0 and 5.01 GHz and the tank
    resonance at each code; sweeps maps code to data."""
    missing = [code for code in CODES if code not in sweeps]
    if missing:
        raise DataError(f"no sweep for code {', '.join(map(str, missing))}")
    figures = {}
    for code in CODES:
        path = f"code {code}"
        data = sweeps[code]
        frequency = rf.real_trace(data, "frequency", path)
        port = rf.complex_trace(data, "port", path)
        tank_p = rf.complex_trace(data, "tank_p", path)
        tank_n = rf.complex_trace(data, "tank_n", path)
        if not frequency.shape == port.shape == tank_p.shape == tank_n.shape:
            raise DataError(f"{path}: vectors differ in length")
        figures[f"code{code}_s11_db"] = float(np.max(rf.band_s11_db(data, path)))
        for target in F_GAIN:
            figures[f"code{code}_gain_{target / 1e9:.2f}_db".replace(".", "p")] = rf.tank_db(
                *(rf.at_frequency(frequency, values, target, path) for values in (port, tank_p, tank_n)))
        if np.any(port == 0):
            raise DataError(f"{path}: port voltage is zero")
        figures[f"code{code}_resonance_ghz"] = trim.resonance(frequency, np.abs((tank_p - tank_n) / port)) / 1e9
    figures["s11_db"] = max(figures[f"code{code}_s11_db"] for code in CODES)
    return figures


def code_curves(sweeps):
    """Rows of code, frequency, S11 and LNA gain for the plots."""
    rows = []
    for code in CODES:
        data = sweeps[code]
        frequency = rf.real_trace(data, "frequency", f"code {code}")
        source = rf.complex_trace(data, "source", f"code {code}")
        port = rf.complex_trace(data, "port", f"code {code}")
        tank = rf.complex_trace(data, "tank_p", f"code {code}") - rf.complex_trace(data, "tank_n", f"code {code}")
        s11 = rf.s11_db(source, port)
        if np.any(port == 0) or np.any(tank == 0):
            raise DataError(f"code {code}: a port or tank voltage is zero")
        gain = 20 * np.log10(np.abs(tank / port))
        rows += [{"code": code, "frequency_ghz": f / 1e9, "s11_db": s, "gain_db": g}
                 for f, s, g in zip(frequency, s11, gain)]
    return rows


# runs of a bench

def read_sweep(run_dir):
    parameters = read_parameters(run_dir / "sweep_params.txt", SWEEP_PARAMETERS)
    return read_wrdata(run_dir / "sweep.dat"), parameters


def read_twotone(run_dir):
    parameters = read_parameters(run_dir / "twotone_params.txt", TWOTONE_PARAMETERS)
    return read_wrdata(run_dir / "twotone.dat"), parameters


def read_codes(run_dir):
    return {code: read_wrdata(run_dir / f"lna_codes_code{code}.dat") for code in CODES}


def post_sweep(run_dir, told):
    data, parameters = read_sweep(run_dir)
    check_told(told, {"lo": parameters["lo_hz"], "fif": parameters["rf_hz"] - parameters["lo_hz"],
                      "dbm": parameters["level_dbm"]}, "sweep_params.txt")
    return measure_sweep(data, parameters, "sweep.dat")


def post_twotone(run_dir, told):
    data, parameters = read_twotone(run_dir)
    check_told(told, {"lo": parameters["lo_hz"], "f1": parameters["f1_hz"], "f2": parameters["f2_hz"],
                      "dbm": parameters["level_dbm"]}, "twotone_params.txt")
    return measure_twotone(data, parameters, "twotone.dat")


BENCHES = {
    "sweep": lambda run_dir: post_sweep(run_dir, os.environ),
    "twotone": lambda run_dir: post_twotone(run_dir, os.environ),
    "lna_codes": lambda run_dir: measure_codes(read_codes(run_dir)),
}


def run_folders(out, bench):
    """Every run folder that signoff sim made for one bench under its --out."""
    parent = Path(out) / "spec" / bench
    folders = sorted(folder for folder in parent.glob("*") if folder.is_dir()) if parent.is_dir() else []
    if not folders:
        raise DataError(f"{parent}: no runs")
    return folders


def asked_values(text):
    """The values of an --at option, NAME=V1,V2,..."""
    name, equals, values = text.partition("=")
    try:
        numbers = [float(value) for value in values.split(",")]
    except ValueError:
        raise DataError(f"'{text}' is not NAME=V1,V2,...") from None
    if not equals or not name.strip() or not numbers:
        raise DataError(f"'{text}' is not NAME=V1,V2,...")
    if len(set(numbers)) != len(numbers):
        raise DataError(f"'{text}' asks for a value twice")
    return name.strip(), numbers


def match_runs(figures, key, asked, scale=1.0, tolerance=1e-3):
    """One run for each asked value, by the run's own figure `key` (in the
    asked unit after multiplying by scale), sorted by that value."""
    found = sorted(figures, key=lambda entry: entry[key])
    values = [entry[key] * scale for entry in found]
    for value in asked:
        hits = [other for other in values if math.isclose(other, value, rel_tol=1e-6, abs_tol=tolerance)]
        if len(hits) != 1:
            raise DataError(f"{len(hits)} runs at {key} = {value / scale:g}, one expected")
    if len(found) != len(asked):
        raise DataError(f"{len(found)} runs, {len(asked)} asked for")
    return found


# across runs

def compression(runs):
    """Input 1 dB compression point, in dBm available, from single-tone runs
    at one LO and IF. The small-signal gain is the gain at the lowest level,
    and the point is interpolated linearly in dB between the first level
    that is compressed by 1 dB or more and the level below it."""
    if len(runs) < 3:
        raise DataError(f"{len(runs)} levels, at least 3 needed")
    for name in ("lo_ghz", "if_mhz"):
        if len({round(entry[name], 9) for entry in runs}) != 1:
            raise DataError(f"the levels were not run at one {name}")
    ordered = sorted(runs, key=lambda entry: entry["level_dbm"])
    levels = [entry["level_dbm"] for entry in ordered]
    if any(later - earlier < 0.1 for earlier, later in zip(levels, levels[1:])):
        raise DataError("two levels lie within 0.1 dB")
    small = ordered[0]["emf_gain_db"]
    drops = [small - entry["emf_gain_db"] for entry in ordered]
    for index in range(1, len(ordered)):
        if drops[index] >= COMPRESSION_DB:
            fraction = (COMPRESSION_DB - drops[index - 1]) / (drops[index] - drops[index - 1])
            point = levels[index - 1] + fraction * (levels[index] - levels[index - 1])
            return point, small, drops
    raise DataError(f"gain falls {max(drops):.2f} dB at most, up to {levels[-1]:.1f} dBm, "
                    f"so the 1 dB point lies above the levels run")


def twotone_summary(runs):
    """Slopes of the fundamentals and products between the lowest and the
    highest level, and the single IIP3: the lower of the two products'
    intercepts at the lowest level."""
    if len(runs) < 2:
        raise DataError(f"{len(runs)} levels, at least 2 needed")
    ordered = sorted(runs, key=lambda entry: entry["level_dbm"])
    first, last = ordered[0], ordered[-1]
    step = last["level_dbm"] - first["level_dbm"]
    if step < 1:
        raise DataError(f"levels lie {step:.2f} dB apart, at least 1 dB needed")
    slopes = {name: (last[f"{name}_dbv"] - first[f"{name}_dbv"]) / step
              for name in ("fundamental_low", "fundamental_high", "product_low", "product_high")}
    within = all(abs(slopes[name] - 3) <= SLOPE_TOLERANCE for name in ("product_low", "product_high"))
    product = "low" if first["iip3_low_dbm"] <= first["iip3_high_dbm"] else "high"
    return {"iip3_dbm": first[f"iip3_{product}_dbm"], "product": product,
            "level_dbm": first["level_dbm"], "slopes": slopes, "within": within}


def read_noise_shares(path):
    """Shares of the DSB noise factor's excess noise by part, in percent,
    from the model's model_noise.csv."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file; run the model at tt first")
    with path.open(newline="") as stream:
        rows = list(csv.reader(stream))
    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows or [cell.strip() for cell in rows[0]] != ["part", "share_pct"]:
        raise DataError(f"{path}: the header is not 'part,share_pct'")
    shares = {}
    for row in rows[1:]:
        if len(row) != 2:
            raise DataError(f"{path}: row {','.join(row)} does not have two cells")
        part = row[0].strip()
        try:
            share = float(row[1])
        except ValueError:
            raise DataError(f"{path}: share of {part} is '{row[1].strip()}'") from None
        if part not in NOISE_PARTS:
            raise DataError(f"{path}: unknown part {part}")
        if part in shares:
            raise DataError(f"{path}: part {part} written twice")
        if not (math.isfinite(share) and 0 <= share <= 100):
            raise DataError(f"{path}: share of {part} is {share}")
        shares[part] = share
    missing = [part for part in NOISE_PARTS if part not in shares]
    if missing:
        raise DataError(f"{path}: no share for {', '.join(missing)}")
    total = sum(shares.values())
    if abs(total - 100) > NOISE_SUM_TOLERANCE:
        raise DataError(f"{path}: shares add up to {total:.2f} %, not 100")
    return shares


# reports

def write_csv(path, rows):
    if not rows:
        raise DataError(f"{path}: nothing to write")
    names = list(rows[0])
    with Path(path).open("w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=names, lineterminator="\n")
        writer.writeheader()
        for row in rows:
            writer.writerow({name: f"{row[name]:.6g}" if isinstance(row[name], float) else row[name]
                             for name in names})


def read_csv(path, names):
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in names):
            raise DataError(f"{path}: columns {reader.fieldnames}, {', '.join(names)} needed")
        rows = []
        for row in reader:
            try:
                entry = {name: float(row[name]) for name in names}
            except (TypeError, ValueError):
                raise DataError(f"{path}: unparsed row {row}") from None
            if not all(math.isfinite(value) for value in entry.values()):
                raise DataError(f"{path}: a value is not finite")
            rows.append(entry)
    if not rows:
        raise DataError(f"{path}: no rows")
    return rows


def measured_runs(out, bench, measure):
    figures = []
    for folder in run_folders(out, bench):
        try:
            figures.append(measure(folder))
        except DataError as error:
            raise DataError(f"{folder}: {error}") from None
    return figures


def sweep_runs(out, asked, name):
    given, values = asked_values(asked)
    if given != name:
        raise DataError(f"the runs are matched by {name}, not by {given}")
    return values, measured_runs(out, "sweep", lambda folder: post_sweep(folder, {}))


def report_band(out, asked):
    values, runs = sweep_runs(out, asked, "lo")
    runs = match_runs(runs, "lo_ghz", values, scale=1e9)
    print("LO (GHz)  RF (GHz)  level (dBm)  gain (dB)")
    for entry in runs:
        print(f"{entry['lo_ghz']:8.3f}  {entry['rf_ghz']:8.3f}  {entry['level_dbm']:11.2f}  {entry['gain_db']:9.2f}")
    report_spread("band", runs)
    return runs, []


def report_if(out, asked):
    values, runs = sweep_runs(out, asked, "fif")
    runs = match_runs(runs, "if_mhz", values, scale=1e6)
    print("IF (MHz)  RF (GHz)  level (dBm)  gain (dB)")
    for entry in runs:
        print(f"{entry['if_mhz']:8.2f}  {entry['rf_ghz']:8.3f}  {entry['level_dbm']:11.2f}  {entry['gain_db']:9.2f}")
    report_spread("if", runs)
    return runs, []


def report_spread(kind, runs):
    gains = [entry["gain_db"] for entry in runs]
    print_figure(kind, f"{kind}_gain_min_db", min(gains))
    print_figure(kind, f"{kind}_gain_max_db", max(gains))
    print_figure(kind, f"{kind}_flatness_db", max(gains) - min(gains))


def report_compression(out, asked):
    values, runs = sweep_runs(out, asked, "dbm")
    ordered = match_runs(runs, "level_dbm", values, tolerance=LEVEL_TOLERANCE_DB)
    small = ordered[0]["emf_gain_db"]
    print("level (dBm)  gain (dB)  gain from EMF (dB)  compression (dB)")
    for entry in ordered:
        entry["compression_db"] = small - entry["emf_gain_db"]
        print(f"{entry['level_dbm']:11.2f}  {entry['gain_db']:9.2f}  {entry['emf_gain_db']:18.2f}  "
              f"{entry['compression_db']:16.3f}")
    point, _, _ = compression(ordered)
    print_figure("compression", "small_signal_gain_db", ordered[0]["gain_db"])
    print_figure("compression", "p1db_dbm", point)
    return ordered, []


def report_twotone(out, asked):
    given, values = asked_values(asked)
    if given != "dbm":
        raise DataError(f"the runs are matched by dbm, not by {given}")
    runs = match_runs(measured_runs(out, "twotone", lambda folder: post_twotone(folder, {})), "level_dbm",
                      values, tolerance=LEVEL_TOLERANCE_DB)
    print("level (dBm)  fundamentals (dBV)  products (dBV)   IIP3 by lower, upper product (dBm)")
    for entry in runs:
        print(f"{entry['level_dbm']:11.2f}  {entry['fundamental_low_dbv']:8.2f} {entry['fundamental_high_dbv']:8.2f}"
              f"  {entry['product_low_dbv']:7.2f} {entry['product_high_dbv']:7.2f}"
              f"  {entry['iip3_low_dbm']:8.2f} {entry['iip3_high_dbm']:8.2f}")
    summary = twotone_summary(runs)
    for name, slope in summary["slopes"].items():
        print_figure("twotone", f"slope_{name}", slope)
    problems = []
    if summary["within"]:
        print(f"both products rise 3 +- {SLOPE_TOLERANCE} dB per dB")
    else:
        problems.append(f"a product does not rise 3 +- {SLOPE_TOLERANCE} dB per dB, so the levels are "
                        f"not in the weakly nonlinear range and the IIP3 does not hold")
    side = {"low": "lower", "high": "upper"}[summary["product"]]
    print(f"IIP3 is the {side} product's intercept at {summary['level_dbm']:.2f} dBm, "
          f"the lower of the two intercepts at the lowest level")
    print_figure("twotone", "iip3_dbm", summary["iip3_dbm"])
    return runs, problems


def report_codes(out, *asked):
    if asked:
        raise DataError("lna_codes runs once, with no values")
    (folder,) = run_folders(out, "lna_codes")
    sweeps = read_codes(folder)
    figures = measure_codes(sweeps)
    print("code  S11 worst 4.9-5.1 GHz (dB)  LNA gain 5.00, 5.01 GHz (dB)  resonance (GHz)")
    for code in CODES:
        print(f"{code:4d}  {figures[f'code{code}_s11_db']:26.2f}  {figures[f'code{code}_gain_5p00_db']:13.2f} "
              f"{figures[f'code{code}_gain_5p01_db']:6.2f}  {figures[f'code{code}_resonance_ghz']:15.4f}")
    print_figure("lna_codes", "s11_db", figures["s11_db"])
    return code_curves(sweeps), []


REPORTS = {
    "band": report_band,
    "if": report_if,
    "compression": report_compression,
    "twotone": report_twotone,
    "lna_codes": report_codes,
}


def report(argv):
    """report KIND OUT [NAME=V1,V2,...]: measures every run of one signoff
    sim under OUT, prints the result and writes OUT.csv for the plots."""
    if len(argv) not in (2, 3) or argv[0] not in REPORTS:
        print(f"usage: python3 -m coquina.sweeps report {{{','.join(REPORTS)}}} OUT [NAME=V1,V2,...]",
              file=sys.stderr)
        return 2
    kind, out = argv[0], Path(argv[1])
    csv_path = out.with_suffix(".csv")
    csv_path.unlink(missing_ok=True)
    try:
        rows, problems = REPORTS[kind](out, *argv[2:])
        write_csv(csv_path, rows)
    except DataError as error:
        print(f"{kind}: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"{kind}: {problem}", file=sys.stderr)
    return 1 if problems else 0


def main(argv):
    if argv[:1] == ["report"]:
        return report(argv[1:])
    return run_post(BENCHES, argv, "python3 -m coquina.sweeps")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
