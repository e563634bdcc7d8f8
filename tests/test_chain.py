import math
from pathlib import Path

import numpy as np
import pytest

from coquina import chain
from coquina.wrdata import DataError, read_wrdata
import postfiles

CASES = Path(__file__).parent / "cases"

NAMES = ("time", "rf", "outp", "outn", "idd", "gate_p", "gate_n", "rfp", "rfn", "ifp", "ifn", "tank_p", "tank_n")


def uneven_time(start=0.0, stop=160e-9, fine=2e-12, coarse=7e-12):
    """Fine steps while the IF is positive and coarse ones while it is
    negative, so that a plain mean of the samples is biased."""
    points = [start]
    now = start
    while now < stop:
        positive = math.sin(2 * math.pi * chain.F_IF * (now - chain.T_START)) > 0
        now = min(now + (fine if positive else coarse), stop)
        points.append(now)
    return np.array(points)


def record(time, rf_amplitude=0.01, if_amplitude=0.2, harmonic=0.006, lo_leak=0.004):
    if_phase = 2 * math.pi * chain.F_IF * (time - chain.T_START)
    lo = np.cos(2 * math.pi * chain.F_LO * time)
    vcm = 0.28

    # lo leak is modulated at the IF, so it is largest where the steps are fine
    output = (if_amplitude * np.cos(2 * math.pi * chain.F_IF * time + 1.0)
              + harmonic * np.cos(2 * 2 * math.pi * chain.F_IF * time + 0.2)
              + lo_leak * (1 + np.sin(if_phase)) * lo)
    common = 0.01 * np.cos(2 * math.pi * chain.F_IF * time)

    return {
        "time": time,
        "rf": 0.001 + rf_amplitude * np.cos(2 * math.pi * chain.F_RF * time + 0.3),
        "outp": vcm + common + output / 2,
        "outn": vcm + common - output / 2,
        "idd": 12e-3 + 3e-3 * np.sin(if_phase),
        "gate_p": 0.8 + 0.35 * lo,
        "gate_n": 0.8 - 0.35 * lo,
        "rfp": vcm + 0.02 * lo,
        "rfn": vcm - 0.02 * lo,
        "ifp": vcm + 0.001 * lo,
        "ifn": vcm - 0.001 * lo,
        "tank_p": 1.2 + 0.03 * np.cos(2 * math.pi * chain.F_RF * time),
        "tank_n": 1.2 - 0.03 * np.cos(2 * math.pi * chain.F_RF * time),
    }


def expected_purity_db(if_amplitude=0.2, harmonic=0.006, lo_leak=0.004):
    # (1 + sin)^2 cos^2 averages to 3/4 over the IF period
    residual = harmonic ** 2 / 2 + 0.75 * lo_leak ** 2
    return 10 * math.log10(if_amplitude ** 2 / 2 / residual)


def write_record(path, data):
    table = np.column_stack([data[name] for name in NAMES])
    np.savetxt(path, table, fmt="%.10e", header=" ".join(NAMES), comments="")


def run_post(run_dir):
    return postfiles.run_post("coquina.chain", run_dir)


@pytest.fixture(scope="module")
def time():
    return uneven_time()


# known answers

def test_gain_of_differential_output(time):
    figures = chain.measure(record(time))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(0.2 / 0.01), abs=0.02)


@pytest.mark.parametrize("rf_amplitude, if_amplitude", [(0.01, 0.4), (0.02, 0.2)])
def test_gain_follows_both_amplitudes(time, rf_amplitude, if_amplitude):
    figures = chain.measure(record(time, rf_amplitude=rf_amplitude, if_amplitude=if_amplitude))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(if_amplitude / rf_amplitude), abs=0.02)


def test_purity_with_known_spurs(time):
    figures = chain.measure(record(time))
    assert figures["purity_db"] == pytest.approx(expected_purity_db(), abs=0.05)


def test_purity_weights_uneven_steps(time):
    data = record(time, harmonic=0.0)
    figures = chain.measure(data)
    assert figures["purity_db"] == pytest.approx(expected_purity_db(harmonic=0.0), abs=0.05)

    # a plain mean over the samples reads more than a dB low here
    clipped_time, (output,) = chain.window(time, data["outp"] - data["outn"])
    dc, _, fitted = chain.fit_tone(clipped_time, output, chain.F_IF)
    plain = 10 * math.log10(np.mean((fitted - dc) ** 2) / np.mean((output - fitted) ** 2))
    assert abs(plain - figures["purity_db"]) > 1


def test_idd_is_time_average(time):
    figures = chain.measure(record(time))
    assert figures["idd_ma"] == pytest.approx(12.0, abs=0.01)

    inside = (time >= chain.T_START) & (time <= chain.T_STOP)
    assert abs(1e3 * np.mean(record(time)["idd"][inside]) - 12.0) > 0.5


def test_idd_must_be_positive(time):
    data = record(time)
    data["idd"] = -data["idd"]
    with pytest.raises(DataError):
        chain.measure(data)


# gate stress

def set_sample(data, index, **values):
    for name in ("gate_p", "gate_n"):
        data[name][index] = 0.8
    for name in ("rfp", "rfn", "ifp", "ifn"):
        data[name][index] = 0.28
    for name, value in values.items():
        data[name][index] = value


# each sets one sample so that exactly one voltage of one switch, or of one
# gate's pair of switches, reaches the stress, and every other stays below it

def stress_vgb_gate_p(stress):
    return {"gate_p": stress}


def stress_vgb_gate_n(stress):
    return {"gate_n": stress}


def stress_vds_rfn(stress):
    return {"rfn": 0.28 + stress}


def stress_vgd_switch2(stress):
    return {"gate_n": 1.0, "ifn": 1.0 - stress}


def stress_vgs_switch3(stress):
    return {"gate_p": 1.0, "rfn": 1.0 - stress}


def stress_negative_vgs_gate_n(stress):
    return {"gate_n": 0.28 - stress}


@pytest.mark.parametrize("first, second", [
    (stress_vgb_gate_p, stress_vds_rfn),
    (stress_vds_rfn, stress_vgb_gate_p),
    (stress_vgd_switch2, stress_vgs_switch3),
    (stress_vgs_switch3, stress_vgd_switch2),
    (stress_vgb_gate_n, stress_negative_vgs_gate_n),
    (stress_negative_vgs_gate_n, stress_vgb_gate_n),
])
def test_gate_stress_worst_in_both_orders(time, first, second):
    start_up = int(np.searchsorted(time, 1e-9))
    late = int(np.searchsorted(time, 150e-9))
    for low, high in ((1.25, 1.31), (1.31, 1.25)):
        data = record(time)
        set_sample(data, start_up, **first(low))
        set_sample(data, late, **second(high))
        assert chain.measure(data)["gate_v"] == pytest.approx(max(low, high), abs=1e-9)


def test_gate_stress_of_plain_swing(time):
    assert chain.measure(record(time))["gate_v"] == pytest.approx(1.15, abs=1e-3)


# missing or garbled input

@pytest.mark.parametrize("name", ["gate_p", "gate_n", "rfn", "ifp"])
def test_missing_column(time, name):
    data = record(time)
    del data[name]
    with pytest.raises(DataError, match=name):
        chain.measure(data)


def test_value_not_finite(time):
    data = record(time)
    data["idd"][100] = np.nan
    with pytest.raises(DataError):
        chain.measure(data)


def test_stress_not_finite_before_window(time):
    data = record(time)
    data["gate_n"][10] = np.inf
    with pytest.raises(DataError):
        chain.measure(data)


def test_window_not_covered():
    with pytest.raises(DataError, match="cover"):
        chain.measure(record(uneven_time(stop=150e-9)))


def test_record_must_start_at_zero():
    with pytest.raises(DataError, match="starts"):
        chain.measure(record(uneven_time(start=1e-9)))


def test_too_few_points():
    with pytest.raises(DataError, match="points"):
        chain.measure(record(np.linspace(0, 160e-9, 2700)))


def test_time_must_rise(time):
    data = record(time)
    data["time"] = data["time"].copy()
    data["time"][[500, 501]] = data["time"][[501, 500]]
    with pytest.raises(DataError):
        chain.measure(data)


@pytest.mark.parametrize("name", ["chain_garbled.dat", "chain_ragged.dat", "chain_nan.dat", "chain_header_only.dat"])
def test_garbled_file(name):
    with pytest.raises(DataError):
        chain.measure(read_wrdata(CASES / name))


def test_post_prints_figures(tmp_path, time):
    write_record(tmp_path / "chain.dat", record(time))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert sorted(printed) == ["gain_db", "gate_v", "idd_ma", "purity_db"]
    assert float(printed["gain_db"]) == pytest.approx(26.02, abs=0.02)


def test_post_fails_without_file(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "chain.dat" in result.stderr


def test_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "chain.dat").write_text((CASES / "chain_garbled.dat").read_text())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
