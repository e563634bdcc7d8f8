import math
from pathlib import Path

import numpy as np
import pytest

from coquina import rf, sweeps
from coquina.wrdata import DataError, read_wrdata
import postfiles

CASES = Path(__file__).parent / "cases"

LO = 5.000e9
SETTLE = 60e-9
VCM = 0.28


def emf_of(dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))


def uneven_time(stop, fine=2e-12, coarse=5e-12, period=37e-9):
    """Steps that switch between fine and coarse on a period unrelated to
    the tones, so that an unweighted fit is biased."""
    steps = np.where(np.sin(2 * np.pi * np.arange(0, stop, fine) / period) > 0, fine, coarse)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_parameters(path, parameters):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in parameters.items()))


# one tone

def sweep_parameters(lo=LO, fif=10e6, dbm=-45.0, window=100e-9):
    return {"lo_hz": lo, "rf_hz": lo + fif, "level_dbm": dbm, "settle_s": SETTLE, "window_s": window}


def sweep_record(parameters, gain=50.0, port_ratio=0.5, harmonic=0.3, lo_leak=0.003):
    """Output of `gain` times the port amplitude at the IF, with an IF
    harmonic and LO leakage that the fit must ignore."""
    lo, rf_hz, window = parameters["lo_hz"], parameters["rf_hz"], parameters["window_s"]
    fif = rf_hz - lo
    time = uneven_time(parameters["settle_s"] + window)
    emf = emf_of(parameters["level_dbm"])
    port = port_ratio * emf
    output = (gain * port * (np.cos(2 * np.pi * fif * time + 0.4) + harmonic * np.cos(4 * np.pi * fif * time))
              + lo_leak * np.cos(2 * np.pi * lo * time))
    return {
        "time": time,
        "source": emf * np.cos(2 * np.pi * rf_hz * time + 0.2),
        "rf": 0.002 + port * np.cos(2 * np.pi * rf_hz * time + 0.9),
        "outp": VCM + output / 2,
        "outn": VCM - output / 2,
    }


@pytest.mark.parametrize("lo, fif, window", [
    (4.90e9, 10e6, 100e-9),
    (5.10e9, 10e6, 100e-9),
    (5.00e9, 2.5e6, 400e-9),
    (5.00e9, 40e6, 100e-9),
])
def test_sweep_gain(lo, fif, window):
    parameters = sweep_parameters(lo=lo, fif=fif, window=window)
    figures = sweeps.measure_sweep(sweep_record(parameters), parameters)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(50), abs=0.01)
    assert figures["emf_gain_db"] == pytest.approx(20 * math.log10(25), abs=0.01)
    assert figures["level_dbm"] == pytest.approx(-45, abs=0.005)
    assert figures["lo_ghz"] == pytest.approx(lo / 1e9)
    assert figures["if_mhz"] == pytest.approx(fif / 1e6)


def test_sweep_gain_follows_port_not_emf():
    parameters = sweep_parameters()
    figures = sweeps.measure_sweep(sweep_record(parameters, gain=40, port_ratio=0.8), parameters)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(40), abs=0.01)
    assert figures["emf_gain_db"] == pytest.approx(20 * math.log10(32), abs=0.01)


def test_sweep_level_must_match_deck():
    parameters = sweep_parameters()
    data = sweep_record(parameters)
    data["source"] = data["source"] * 2
    with pytest.raises(DataError, match="asked"):
        sweeps.measure_sweep(data, parameters)


def test_sweep_window_of_part_periods():
    parameters = sweep_parameters(fif=7e6)
    with pytest.raises(DataError, match="whole"):
        sweeps.measure_sweep(sweep_record(parameters), parameters)


def test_sweep_window_beyond_record():
    parameters = sweep_parameters()
    data = sweep_record(parameters)
    parameters["window_s"] = 200e-9
    with pytest.raises(DataError, match="cover"):
        sweeps.measure_sweep(data, parameters)


def test_sweep_rf_below_lo():
    parameters = sweep_parameters(fif=-10e6)
    with pytest.raises(DataError, match="above"):
        sweeps.measure_sweep(sweep_record(sweep_parameters()), parameters)


@pytest.mark.parametrize("name", ["source", "rf", "outp", "outn"])
def test_sweep_missing_vector(name):
    parameters = sweep_parameters()
    data = sweep_record(parameters)
    del data[name]
    with pytest.raises(DataError, match=name):
        sweeps.measure_sweep(data, parameters)


def test_sweep_value_not_finite():
    parameters = sweep_parameters()
    data = sweep_record(parameters)
    data["outn"][1000] = np.nan
    with pytest.raises(DataError):
        sweeps.measure_sweep(data, parameters)


# two tones

def twotone_parameters(f1=5.010e9, f2=5.012e9, dbm=-45.0):
    return {"lo_hz": LO, "f1_hz": f1, "f2_hz": f2, "level_dbm": dbm, "settle_s": SETTLE, "window_s": 500e-9}


def cubic_components(low, high, a1, a3):
    """Output tones of y = a1 x + a3 x^3 for x = low cos(w1 t) + high cos(w2 t),
    by offset in multiples of (w1, w2)."""
    return {
        (1, 0): a1 * low + a3 * (0.75 * low ** 3 + 1.5 * low * high ** 2),
        (0, 1): a1 * high + a3 * (0.75 * high ** 3 + 1.5 * high * low ** 2),
        (2, -1): 0.75 * a3 * low ** 2 * high,
        (-1, 2): 0.75 * a3 * low * high ** 2,
        (3, 0): 0.25 * a3 * low ** 3,
        (0, 3): 0.25 * a3 * high ** 3,
        (2, 1): 0.75 * a3 * low ** 2 * high,
        (1, 2): 0.75 * a3 * low * high ** 2,
    }


def twotone_record(parameters, iip3_dbm=-12.0, a1=30.0, response=None, low_dbm=None, high_dbm=None):
    """A cubic of the two EMF tones at the IF, each output tone scaled by
    response(IF) so that products can differ from the cubic's. The cubic
    alone has its intercept at iip3_dbm available."""
    response = response or (lambda frequency: 1.0)
    f_low, f_high = sorted((parameters["f1_hz"], parameters["f2_hz"]))
    if_low, if_high = f_low - LO, f_high - LO
    low = emf_of(parameters["level_dbm"] if low_dbm is None else low_dbm)
    high = emf_of(parameters["level_dbm"] if high_dbm is None else high_dbm)
    a3 = -4 / 3 * a1 / emf_of(iip3_dbm) ** 2

    time = uneven_time(parameters["settle_s"] + parameters["window_s"])
    output = np.zeros_like(time)
    for (m, n), amplitude in cubic_components(low, high, a1, a3).items():
        frequency = m * if_low + n * if_high
        output += response(frequency) * amplitude * np.cos(2 * np.pi * frequency * time + 0.1 * m - 0.3 * n)
    output += 0.004 * np.cos(2 * np.pi * LO * time)
    source = low * np.cos(2 * np.pi * f_low * time) + high * np.cos(2 * np.pi * f_high * time + 1.1)
    return {
        "time": time,
        "source": source,
        "rf": 0.5 * source,
        "outp": VCM + output / 2,
        "outn": VCM - output / 2,
    }


def measured_intercept(iip3_dbm, level_dbm):
    """What the cubic's tones give: its own fundamentals fall by a factor
    1 - 3 (A / A_IP3)^2 at equal tones of EMF amplitude A."""
    return iip3_dbm + 10 * math.log10(1 - 3 * 10 ** ((level_dbm - iip3_dbm) / 10))


@pytest.mark.parametrize("iip3", [-20.0, -12.0, -5.0])
def test_twotone_known_intercept(iip3):
    parameters = twotone_parameters()
    figures = sweeps.measure_twotone(twotone_record(parameters, iip3_dbm=iip3), parameters)
    assert figures["iip3_low_dbm"] == pytest.approx(measured_intercept(iip3, -45), abs=0.005)
    assert figures["iip3_high_dbm"] == pytest.approx(measured_intercept(iip3, -45), abs=0.005)
    assert figures["level_dbm"] == pytest.approx(-45, abs=0.005)
    compressed = 1 - 3 * 10 ** ((-45 - iip3) / 10)
    assert figures["gain_low_db"] == pytest.approx(20 * math.log10(60 * compressed), abs=0.005)


def test_twotone_tones_in_either_order():
    forward = twotone_parameters()
    backward = twotone_parameters(f1=5.012e9, f2=5.010e9)
    record = twotone_record(forward)
    assert sweeps.measure_twotone(record, backward) == pytest.approx(sweeps.measure_twotone(record, forward))


@pytest.mark.parametrize("attenuated, low_shift, high_shift", [
    (8e6, 3, 0), (14e6, 0, 3), (10e6, -3, 0), (12e6, 0, -3),
])
def test_twotone_pairs_each_product_with_its_nearer_tone(attenuated, low_shift, high_shift):
    """Halving one output tone moves only the intercept that uses it, by 3 dB."""
    parameters = twotone_parameters()
    record = twotone_record(parameters, response=lambda frequency: 0.5 if abs(frequency - attenuated) < 1 else 1.0)
    figures = sweeps.measure_twotone(record, parameters)
    expected = measured_intercept(-12, -45)
    shift = 10 * math.log10(2)
    assert figures["iip3_low_dbm"] == pytest.approx(expected + low_shift / 3 * shift, abs=0.01)
    assert figures["iip3_high_dbm"] == pytest.approx(expected + high_shift / 3 * shift, abs=0.01)


def test_twotone_intercept_of_unequal_tones():
    """With tone levels P1 and P2 both products give the cubic's intercept,
    which a pairing with the other tone's fundamental would miss by 3 dB."""
    figures = {}
    for low_dbm, high_dbm in ((-48.0, -42.0), (-42.0, -48.0)):
        parameters = twotone_parameters()
        record = twotone_record(parameters, low_dbm=low_dbm, high_dbm=high_dbm)
        tones = [5.010e9, 5.012e9]
        clipped, (source, output) = sweeps.chain.window(record["time"], record["source"],
                                                        record["outp"] - record["outn"],
                                                        start=SETTLE, stop=SETTLE + 500e-9)
        emf_low, emf_high = sweeps.fit_tones(clipped, source, tones)
        product_low, fundamental_low, fundamental_high, product_high = sweeps.fit_tones(
            clipped, output, [8e6, 10e6, 12e6, 14e6])
        levels = (rf.available_dbm(emf_low), rf.available_dbm(emf_high))
        assert levels == pytest.approx((low_dbm, high_dbm), abs=0.005)
        figures[low_dbm] = (sweeps.intercept_dbm(*levels, fundamental_low, product_low),
                            sweeps.intercept_dbm(*levels, fundamental_high, product_high))
    for pair in figures.values():
        assert pair == pytest.approx((-12, -12), abs=0.03)


def test_twotone_unequal_levels_rejected():
    parameters = twotone_parameters()
    with pytest.raises(DataError, match="tone"):
        sweeps.measure_twotone(twotone_record(parameters, high_dbm=-44.0), parameters)


def test_twotone_without_products():
    parameters = twotone_parameters()
    record = twotone_record(parameters, response=lambda frequency: 0.0 if frequency in (8e6, 14e6) else 1.0)
    with pytest.raises(DataError, match="product"):
        sweeps.measure_twotone(record, parameters)


def test_twotone_window_of_part_periods():
    parameters = twotone_parameters(f2=5.0125e9)
    with pytest.raises(DataError, match="whole"):
        sweeps.measure_twotone(twotone_record(twotone_parameters()), parameters)


@pytest.mark.parametrize("f1, f2", [(5.010e9, 5.010e9), (4.990e9, 5.012e9), (5.010e9, 5.030e9)])
def test_twotone_plan_rejects(f1, f2):
    with pytest.raises(DataError):
        sweeps.twotone_plan(LO, f1, f2)


def test_twotone_plan():
    plan = sweeps.twotone_plan(LO, 5.012e9, 5.010e9)
    assert (plan["product_low"], plan["if_low"], plan["if_high"], plan["product_high"]) == pytest.approx(
        (8e6, 10e6, 12e6, 14e6))


# across levels

def twotone_run(level, iip3_low, iip3_high, gain=30.0, slope=3.0):
    fundamental = level + gain
    return {
        "level_dbm": level,
        "fundamental_low_dbv": fundamental,
        "fundamental_high_dbv": fundamental,
        "product_low_dbv": fundamental - 2 * (iip3_low - level),
        "product_high_dbv": fundamental - 2 * (iip3_high - level) + (slope - 3) * (level + 45),
        "iip3_low_dbm": iip3_low,
        "iip3_high_dbm": iip3_high,
    }


@pytest.mark.parametrize("low, high, product", [(-12.0, -11.0, "low"), (-11.0, -12.0, "high")])
def test_twotone_summary_takes_lower_product(low, high, product):
    runs = [twotone_run(-39, low + 0.5, high + 0.5), twotone_run(-45, low, high)]
    summary = sweeps.twotone_summary(runs)
    assert summary["iip3_dbm"] == pytest.approx(-12)
    assert summary["product"] == product
    assert summary["level_dbm"] == -45
    assert summary["within"]


def test_twotone_summary_slopes():
    runs = [twotone_run(-45, -12, -12), twotone_run(-39, -12, -12)]
    slopes = sweeps.twotone_summary(runs)["slopes"]
    assert slopes["product_low"] == pytest.approx(3)
    assert slopes["product_high"] == pytest.approx(3)
    assert slopes["fundamental_low"] == pytest.approx(1)


@pytest.mark.parametrize("slope", [2.5, 3.5])
def test_twotone_summary_flags_slope(slope):
    runs = [twotone_run(-45, -12, -12, slope=slope), twotone_run(-39, -12, -12, slope=slope)]
    summary = sweeps.twotone_summary(runs)
    assert summary["slopes"]["product_high"] == pytest.approx(slope)
    assert not summary["within"]


def test_twotone_summary_needs_two_levels():
    with pytest.raises(DataError):
        sweeps.twotone_summary([twotone_run(-45, -12, -12)])
    with pytest.raises(DataError):
        sweeps.twotone_summary([twotone_run(-45, -12, -12), twotone_run(-44.5, -12, -12)])


def compression_runs(drops, levels=(-50.0, -40.0, -30.0, -25.0, -20.0)):
    return [{"lo_ghz": 5.0, "if_mhz": 10.0, "level_dbm": level, "emf_gain_db": 29.0 - drop, "gain_db": 35.0 - drop}
            for level, drop in zip(levels, drops)]


@pytest.mark.parametrize("order", [1, -1])
def test_compression_point(order):
    runs = compression_runs([0.0, 0.1, 0.4, 1.6, 3.0])[::order]
    point, small, drops = sweeps.compression(runs)
    assert point == pytest.approx(-27.5)
    assert small == pytest.approx(29.0)


def test_compression_after_expansion():
    point, _, _ = sweeps.compression(compression_runs([0.0, -0.3, -0.2, 0.5, 1.5]))
    assert point == pytest.approx(-22.5)


def test_compression_takes_first_crossing():
    point, _, _ = sweeps.compression(compression_runs([0.0, 2.0, 0.5, 1.5, 3.0]))
    assert point == pytest.approx(-45.0)


def test_compression_not_reached():
    with pytest.raises(DataError, match="above"):
        sweeps.compression(compression_runs([0.0, 0.1, 0.2, 0.4, 0.9]))


def test_compression_needs_one_lo():
    runs = compression_runs([0.0, 0.1, 0.4, 1.6, 3.0])
    runs[2]["lo_ghz"] = 5.05
    with pytest.raises(DataError, match="lo_ghz"):
        sweeps.compression(runs)


def test_compression_needs_three_levels():
    with pytest.raises(DataError):
        sweeps.compression(compression_runs([0.0, 1.5]))


# lna at every code

F_AC = np.linspace(4.5e9, 5.5e9, 201)


def code_sweeps(reflections, resonances, peak_db=17.0):
    sweeps_by_code = {}
    for code in sweeps.CODES:
        source = np.full(F_AC.shape, 1.0 + 0j)
        port = source * (1 + reflections[code]) / 2
        gain = 10 ** (peak_db / 20) / (1 + 1j * (F_AC - resonances[code]) / 420e6)
        sweeps_by_code[code] = {"frequency": F_AC, "source": source, "port": port,
                                "tank_p": port * gain / 2, "tank_n": -port * gain / 2}
    return sweeps_by_code


RESONANCES = {code: 5.24e9 - 0.075e9 * code for code in sweeps.CODES}


@pytest.mark.parametrize("worst", [0, 7])
def test_codes_worst_reflection(worst):
    reflections = {code: 0.05 for code in sweeps.CODES}
    reflections[worst] = 0.1
    reflections[7 - worst] = 0.08
    figures = sweeps.measure_codes(code_sweeps(reflections, RESONANCES))
    assert figures["s11_db"] == pytest.approx(-20, abs=1e-6)
    assert figures[f"code{worst}_s11_db"] == pytest.approx(-20, abs=1e-6)
    assert figures[f"code{7 - worst}_s11_db"] == pytest.approx(20 * math.log10(0.08), abs=1e-6)


def test_codes_gain_and_resonance():
    figures = sweeps.measure_codes(code_sweeps({code: 0.05 for code in sweeps.CODES}, RESONANCES))
    for code in sweeps.CODES:
        detuned = lambda f: 17 - 10 * math.log10(1 + ((f - RESONANCES[code]) / 420e6) ** 2)
        assert figures[f"code{code}_gain_5p00_db"] == pytest.approx(detuned(5.00e9), abs=1e-6)
        assert figures[f"code{code}_gain_5p01_db"] == pytest.approx(detuned(5.01e9), abs=1e-6)
        assert figures[f"code{code}_resonance_ghz"] == pytest.approx(RESONANCES[code] / 1e9, abs=1e-3)


def test_codes_missing_code():
    data = code_sweeps({code: 0.05 for code in sweeps.CODES}, RESONANCES)
    del data[5]
    with pytest.raises(DataError, match="5"):
        sweeps.measure_codes(data)


def test_codes_missing_point():
    data = code_sweeps({code: 0.05 for code in sweeps.CODES}, RESONANCES)
    keep = np.abs(F_AC - 5.01e9) > 1e6
    data[2] = {name: values[keep] for name, values in data[2].items()}
    with pytest.raises(DataError, match="5.01"):
        sweeps.measure_codes(data)


def test_codes_resonance_off_the_sweep():
    resonances = dict(RESONANCES)
    resonances[0] = 5.8e9
    with pytest.raises(DataError, match="edge"):
        sweeps.measure_codes(code_sweeps({code: 0.05 for code in sweeps.CODES}, resonances))


# parameters and files

def test_parameters_read(tmp_path):
    write_parameters(tmp_path / "p.txt", sweep_parameters(lo=4.95e9))
    values = sweeps.read_parameters(tmp_path / "p.txt", sweeps.SWEEP_PARAMETERS)
    assert values["lo_hz"] == 4.95e9
    assert values["rf_hz"] == 4.96e9


@pytest.mark.parametrize("name", ["sweep_params_garbled.txt", "sweep_params_twice.txt",
                                  "sweep_params_short.txt", "sweep_params_nan.txt"])
def test_parameters_garbled(name):
    with pytest.raises(DataError):
        sweeps.read_parameters(CASES / name, sweeps.SWEEP_PARAMETERS)


def test_parameters_missing_file(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        sweeps.read_parameters(tmp_path / "sweep_params.txt", sweeps.SWEEP_PARAMETERS)


def test_told_parameters():
    derived = {"lo": 4.95e9, "dbm": -45.0}
    sweeps.check_told({"SIGNOFF_LO": "4950000000.0", "SIGNOFF_CORNER": "tt"}, derived)
    with pytest.raises(DataError, match="asked"):
        sweeps.check_told({"SIGNOFF_LO": "5000000000.0"}, derived)
    with pytest.raises(DataError, match="number"):
        sweeps.check_told({"SIGNOFF_DBM": "-45dBm"}, derived)


def test_garbled_record():
    with pytest.raises(DataError):
        sweeps.measure_sweep(read_wrdata(CASES / "sweep_garbled.dat"), sweep_parameters())


def test_asked_values():
    assert sweeps.asked_values("lo=4.9e9,5.1e9") == ("lo", [4.9e9, 5.1e9])
    for text in ("lo", "lo=", "lo=4.9e9,,5.1e9", "lo=4.9e9,4.9e9", "=4.9e9"):
        with pytest.raises(DataError):
            sweeps.asked_values(text)


def test_match_runs():
    runs = [{"lo_ghz": 5.1}, {"lo_ghz": 4.9}]
    assert sweeps.match_runs(runs, "lo_ghz", [4.9e9, 5.1e9], scale=1e9) == [{"lo_ghz": 4.9}, {"lo_ghz": 5.1}]
    with pytest.raises(DataError):
        sweeps.match_runs(runs, "lo_ghz", [4.9e9, 5.0e9, 5.1e9], scale=1e9)
    with pytest.raises(DataError):
        sweeps.match_runs(runs + [{"lo_ghz": 5.0}], "lo_ghz", [4.9e9, 5.1e9], scale=1e9)
    with pytest.raises(DataError):
        sweeps.match_runs(runs + [{"lo_ghz": 4.9}], "lo_ghz", [4.9e9, 5.1e9], scale=1e9)


# noise shares

def test_noise_shares():
    shares = sweeps.read_noise_shares(CASES / "model_noise_good.csv")
    assert shares == {"lna": 52.5, "gm_switch": 30.0, "tia": 17.5}


@pytest.mark.parametrize("name", ["model_noise_header.csv", "model_noise_part.csv", "model_noise_sum.csv",
                                  "model_noise_garbled.csv", "model_noise_twice.csv"])
def test_noise_shares_garbled(name):
    with pytest.raises(DataError):
        sweeps.read_noise_shares(CASES / name)


def test_noise_shares_missing(tmp_path):
    with pytest.raises(DataError, match="model"):
        sweeps.read_noise_shares(tmp_path / "model_noise.csv")


# posts and reports

def write_record(path, data):
    postfiles.write_wrdata(path, data)


def sweep_run(folder, parameters, **options):
    folder.mkdir(parents=True)
    write_parameters(folder / "sweep_params.txt", parameters)
    write_record(folder / "sweep.dat", sweep_record(parameters, **options))


def test_post_prints_figures(tmp_path):
    sweep_run(tmp_path / "run", sweep_parameters(lo=4.95e9))
    result = postfiles.run_post("coquina.sweeps", tmp_path / "run", "sweep")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(33.98, abs=0.01)
    assert float(printed["lo_ghz"]) == pytest.approx(4.95)


def test_post_without_parameters(tmp_path):
    sweep_run(tmp_path / "run", sweep_parameters())
    (tmp_path / "run" / "sweep_params.txt").unlink()
    result = postfiles.run_post("coquina.sweeps", tmp_path / "run", "sweep")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sweep_params.txt" in result.stderr


def test_post_twotone(tmp_path):
    parameters = twotone_parameters(dbm=-39.0)
    write_parameters(tmp_path / "twotone_params.txt", parameters)
    write_record(tmp_path / "twotone.dat", twotone_record(parameters, iip3_dbm=-15.0))
    result = postfiles.run_post("coquina.sweeps", tmp_path, "twotone")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["iip3_low_dbm"]) == pytest.approx(measured_intercept(-15, -39), abs=0.005)
    assert float(printed["iip3_high_dbm"]) == pytest.approx(measured_intercept(-15, -39), abs=0.005)


def spec_folder(out, bench, name):
    return out / "spec" / bench / name


def test_report_compression(tmp_path):
    out = tmp_path / "compression"
    drops = {-55.0: 0.0, -45.0: 0.1, -35.0: 0.6, -25.0: 1.4}
    for level, drop in drops.items():
        sweep_run(spec_folder(out, "sweep", f"tt_dbm_{level}"), sweep_parameters(dbm=level),
                  gain=50 * 10 ** (-drop / 20))
    result = postfiles.run_post("coquina.sweeps", tmp_path, "report", "compression", str(out),
                                "dbm=-55,-45,-35,-25")
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["p1db_dbm"]) == pytest.approx(-30, abs=0.05)
    rows = sweeps.read_csv(tmp_path / "compression.csv", ("level_dbm", "compression_db"))
    assert [round(row["compression_db"], 2) for row in rows] == [0.0, 0.1, 0.6, 1.4]


def test_report_missing_run(tmp_path):
    out = tmp_path / "band"
    for lo in (4.9e9, 5.0e9):
        sweep_run(spec_folder(out, "sweep", f"tt_lo_{lo}"), sweep_parameters(lo=lo))
    result = postfiles.run_post("coquina.sweeps", tmp_path, "report", "band", str(out), "lo=4.9e9,5.0e9,5.1e9")
    assert result.returncode != 0
    assert "5.1e+09" in result.stderr or "5.1" in result.stderr
    assert not (tmp_path / "band.csv").exists()


def test_report_failed_run(tmp_path):
    out = tmp_path / "band"
    sweep_run(spec_folder(out, "sweep", "tt_lo_4.9e9"), sweep_parameters(lo=4.9e9))
    spec_folder(out, "sweep", "tt_lo_5.0e9").mkdir(parents=True)
    result = postfiles.run_post("coquina.sweeps", tmp_path, "report", "band", str(out), "lo=4.9e9,5.0e9")
    assert result.returncode != 0
    assert "tt_lo_5.0e9" in result.stderr


def test_report_twotone_flags_slope(tmp_path):
    out = tmp_path / "twotone"
    for level in (-45.0, -39.0):
        parameters = twotone_parameters(dbm=level)
        folder = spec_folder(out, "twotone", f"tt_dbm_{level}")
        folder.mkdir(parents=True)
        write_parameters(folder / "twotone_params.txt", parameters)
        # an intercept that moves with the level is a slope of 2 dB per dB
        write_record(folder / "twotone.dat", twotone_record(parameters, iip3_dbm=-12.0 + (level + 45) / 2))
    result = postfiles.run_post("coquina.sweeps", tmp_path, "report", "twotone", str(out), "dbm=-45,-39")
    assert result.returncode != 0
    assert "does not rise" in result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["slope_product_low"]) == pytest.approx(2, abs=0.02)
    assert float(printed["iip3_dbm"]) == pytest.approx(-12, abs=0.05)
