import math
from pathlib import Path

import numpy as np
import pytest

from coquina import loop
from coquina.wrdata import DataError, read_wrdata
import postfiles
from postfiles import write_wrdata

CASES = Path(__file__).parent / "cases"


def sweep(start=1.0, stop=1e11, per_decade=50):
    return np.logspace(math.log10(start), math.log10(stop),
                       int(round(per_decade * math.log10(stop / start))) + 1)


def three_poles(frequency, dc_gain, pole):
    return dc_gain / (1 + 1j * frequency / pole) ** 3


def pole_and_delay(frequency, dc_gain, pole, delay):
    return dc_gain * np.exp(-2j * np.pi * frequency * delay) / (1 + 1j * frequency / pole)


def bisect(function, low, high, steps=200):
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if function(low) * function(middle) <= 0:
            high = middle
        else:
            low = middle
    return math.sqrt(low * high)


# phase and gain margin

def test_three_poles_at_minus_200_degrees():
    # each pole gives 200/3 degrees at unity gain
    ratio = math.tan(math.radians(200 / 3))
    dc_gain = (1 + ratio ** 2) ** 1.5
    frequency = sweep()
    figures = loop.margins(frequency, three_poles(frequency, dc_gain, 1e6))
    assert figures["pm_deg"] == pytest.approx(-20.0, abs=0.1)
    assert figures["ugf_mhz"] == pytest.approx(ratio, rel=1e-3)
    # lag of 180 degrees where each pole gives 60, at sqrt(3) times the pole
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(dc_gain / 8), abs=0.02)


def test_stable_three_poles():
    frequency = sweep()
    figures = loop.margins(frequency, three_poles(frequency, 4.0, 1e6))
    unity = math.sqrt(4.0 ** (2 / 3) - 1)
    assert figures["ugf_mhz"] == pytest.approx(unity, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(unity)), abs=0.1)
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2.0), abs=0.02)


def test_pole_and_delay():
    dc_gain, pole, delay = 400.0, 1e6, 0.25e-9
    frequency = sweep(stop=1e10)
    figures = loop.margins(frequency, pole_and_delay(frequency, dc_gain, pole, delay))
    unity = pole * math.sqrt(dc_gain ** 2 - 1)
    lag = math.degrees(math.atan(unity / pole)) + 360 * unity * delay
    assert figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 - lag, abs=0.1)

    def excess_lag(f):
        return math.degrees(math.atan(f / pole)) + 360 * f * delay - 180
    crossover = bisect(excess_lag, unity, 1e10)
    attenuation = 20 * math.log10(math.sqrt(1 + (crossover / pole) ** 2) / dc_gain)
    assert figures["gm_db"] == pytest.approx(attenuation, abs=0.05)


def test_lag_past_180_degrees_is_not_wrapped():
    # a wrapped phase would read +170 degrees here and a margin of 350
    ratio = math.tan(math.radians(190 / 3))
    frequency = sweep()
    figures = loop.margins(frequency, three_poles(frequency, (1 + ratio ** 2) ** 1.5, 1e6))
    assert figures["pm_deg"] == pytest.approx(-10.0, abs=0.1)


def crossings_loop(frequency, first_margin, second_margin):
    """Gain falls through unity at 1 MHz, comes back above at 10 MHz and
    falls again at 100 MHz, with the given margins at the first and third
    crossings; the lag passes 180 degrees above 1 GHz."""
    decade = np.log10(frequency)
    gain_db = np.interp(decade, [3, 6, 6.5, 7, 7.5, 8, 9, 11], [40, 0, -6, 0, 6, 0, -20, -60])
    lag = np.interp(decade, [3, 6, 7, 8, 9, 11],
                    [0, 180 - first_margin, 100, 180 - second_margin, 170, 270])
    return 10 ** (gain_db / 20) * np.exp(-1j * np.radians(lag))


@pytest.mark.parametrize("first, second", [(70.0, 40.0), (40.0, 70.0)])
def test_worst_of_several_crossings_in_both_orders(first, second):
    frequency = sweep()
    figures = loop.margins(frequency, crossings_loop(frequency, first, second))
    assert figures["pm_deg"] == pytest.approx(min(first, second), abs=0.5)
    assert figures["ugf_mhz"] == pytest.approx(1.0, rel=1e-2)


def test_loop_below_unity_fails():
    frequency = sweep()
    with pytest.raises(DataError, match="below unity"):
        loop.margins(frequency, 0.5 / (1 + 1j * frequency / 1e6))


def test_loop_without_unity_crossing_fails():
    frequency = sweep(stop=1e8)
    with pytest.raises(DataError, match="unity"):
        loop.margins(frequency, three_poles(frequency, 1e6, 1e9))


def test_positive_feedback_fails():
    frequency = sweep()
    with pytest.raises(DataError, match="negative feedback"):
        loop.margins(frequency, -three_poles(frequency, 4.0, 1e6))


def test_no_phase_crossover_fails():
    frequency = sweep()
    two_poles = 1e3 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 1e8))
    with pytest.raises(DataError, match="gain margin"):
        loop.margins(frequency, two_poles)


def test_loop_not_finite_fails():
    frequency = sweep()
    response = three_poles(frequency, 4.0, 1e6)
    response[20] = np.nan
    with pytest.raises(DataError):
        loop.margins(frequency, response)


def test_frequency_must_rise():
    frequency = sweep()
    frequency[[10, 11]] = frequency[[11, 10]]
    with pytest.raises(DataError):
        loop.margins(frequency, three_poles(frequency, 4.0, 1e6))


# probe runs

def network(frequency, gain, output_resistance, load_resistance, load_capacitance):
    """Admittances of an amplifier v = -gain * v(load) behind an output
    resistance, driving a parallel RC load, broken at its output. gain may
    be a function of frequency."""
    if callable(gain):
        gain = gain(frequency)
    load = 1 / load_resistance + 2j * np.pi * frequency * load_capacitance
    zero = np.zeros_like(load)
    return 1 / output_resistance + zero, gain / output_resistance + zero, zero, load


def probe_runs(y11, y12, y21, y22):
    """Driven-side voltage with 1 V in the probe, and probe current with 1 A
    injected, as ngspice would report them (current counted from the loaded
    side)."""
    total = y11 + y12 + y21 + y22
    forward_voltage = -(y12 + y22) / total
    probe_current = (y21 + y22) / total
    return forward_voltage, -probe_current


def expected_loop(frequency, gain, output_resistance, load_resistance, load_capacitance):
    if callable(gain):
        gain = gain(frequency)
    load = 1 / (1 / load_resistance + 2j * np.pi * frequency * load_capacitance)
    return gain * load / (load + output_resistance)


def test_return_ratio_of_known_network():
    frequency = sweep(stop=1e10)
    forward_voltage, ngspice_current = probe_runs(*network(frequency, 300.0, 200.0, 2e3, 1e-12))
    result = loop.return_ratio(forward_voltage, -ngspice_current)
    assert np.allclose(result, expected_loop(frequency, 300.0, 200.0, 2e3, 1e-12), rtol=1e-9)


def test_return_ratio_zeros_are_closed_loop_poles():
    # with reverse transmission, 1 + T must vanish where the joined node's admittance does
    frequency = sweep(stop=1e10)
    y11, y12, _, y22 = network(frequency, 300.0, 200.0, 2e3, 1e-12)
    y21 = 0.1 * y12 + 2j * np.pi * frequency * 5e-15
    forward_voltage, ngspice_current = probe_runs(y11, y12, y21, y22)
    result = loop.return_ratio(forward_voltage, -ngspice_current)
    assert np.allclose((1 + result) * (y11 + y22 + 2 * y21), y11 + y12 + y21 + y22, rtol=1e-9)


# Vds and Vdsat of each device, pmos signs as ngspice may print them
OPERATING_POINT = {
    "tail": (0.39, 0.19),
    "pair_p": (0.25, 0.17),
    "pair_n": (0.24, 0.17),
    "output_p": (0.28, 0.17),
    "output_n": (0.28, 0.165),
    "source_p": (-0.92, -0.19),
    "source_n": (-0.91, -0.19),
    "cmfb_tail": (0.44, 0.19),
}


def write_op(path, devices, vcm=0.28):
    lines = []
    for device, (vds, vdsat) in devices.items():
        lines += [f"{device}_vds = {vds:.6e}", f"{device}_vdsat = {vdsat:.6e}"]
    lines.append(f"vcm_level = {vcm:.6e}")
    path.write_text("\n".join(lines) + "\n")


DM = (300.0, 200.0, 2e3, 1e-12)
CM = (60.0, 200.0, 5e3, 2e-12)


def write_table(path, frequency, columns):
    write_wrdata(path, {"frequency": frequency, **columns})


def write_loop_run(run_dir, frequency, dm=DM, cm=CM):
    for mode, parameters, sign in (("dm", dm, -1), ("cm", cm, 1)):
        forward_voltage, ngspice_current = probe_runs(*network(frequency, *parameters))
        # the other node's voltage in the current run does not enter the loop gain
        other = 0.3 + 0.1j + np.zeros_like(forward_voltage)
        runs = {
            "voltage": (forward_voltage, ngspice_current * 0.7),
            "current": (other, ngspice_current),
        }
        for injection, (voltage, current) in runs.items():
            columns = {"amp_outp": voltage, "amp_outn": sign * voltage,
                       "probe_p": current, "probe_n": sign * current}
            write_table(run_dir / f"loop_{mode}_{injection}.dat", frequency, columns)

    write_op(run_dir / "loop_op.txt", OPERATING_POINT)

    transimpedance_frequency = sweep(1e6, 1e8, 20)
    difference = 700 / (1 + 1j * transimpedance_frequency / 20e6)
    write_table(run_dir / "loop_zt.dat", transimpedance_frequency,
                {"outp": 0.3 + difference / 2, "outn": 0.3 - difference / 2})


def delayed(parameters, delay):
    """The same network with a 1 MHz pole and a delay in its gain."""
    gain, *rest = parameters
    return (lambda f: gain * np.exp(-2j * np.pi * f * delay) / (1 + 1j * f / 1e6), *rest)


DM_DELAYED = delayed(DM, 0.2e-9)
CM_DELAYED = delayed(CM, 0.5e-9)


@pytest.fixture
def loop_run(tmp_path):
    write_loop_run(tmp_path, sweep(stop=1e10, per_decade=20), DM_DELAYED, CM_DELAYED)
    return tmp_path


def test_measure_loop_splits_modes(loop_run):
    frequency = sweep(stop=1e10, per_decade=20)
    figures = loop.measure_loop(loop_run)

    for prefix, parameters in (("", DM_DELAYED), ("cm_", CM_DELAYED)):
        expected = loop.margins(frequency, expected_loop(frequency, *parameters))
        assert figures[prefix + "pm_deg"] == pytest.approx(expected["pm_deg"], abs=1e-6)
        assert figures[prefix + "ugf_mhz"] == pytest.approx(expected["ugf_mhz"], rel=1e-6)
        assert figures[prefix + "gm_db"] == pytest.approx(expected["gm_db"], abs=1e-6)
    assert abs(figures["pm_deg"] - figures["cm_pm_deg"]) > 10

    assert figures["tail_headroom_mv"] == pytest.approx(200.0, abs=1e-6)
    assert figures["pair_headroom_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["output_headroom_mv"] == pytest.approx(110.0, abs=1e-6)
    assert figures["cmfb_tail_headroom_mv"] == pytest.approx(250.0, abs=1e-6)
    assert figures["headroom_mv"] == pytest.approx(70.0, abs=1e-6)
    assert figures["vcm_v"] == pytest.approx(0.28, abs=1e-9)
    assert figures["zt_ohm"] == pytest.approx(700 / math.sqrt(1.25), rel=2e-3)


def test_runs_must_share_frequencies(loop_run):
    data = read_wrdata(loop_run / "loop_cm_current.dat")
    write_table(loop_run / "loop_cm_current.dat", data["frequency"] * 1.01,
                {name: values for name, values in data.items() if name != "frequency"})
    with pytest.raises(DataError, match="frequency"):
        loop.measure_loop(loop_run)


# headroom and operating point

@pytest.mark.parametrize("first, second", [((0.25, 0.17), (0.24, 0.17)), ((0.24, 0.17), (0.25, 0.17))])
def test_headroom_worst_side_in_both_orders(first, second):
    values = {"pair_p_vds": first[0], "pair_p_vdsat": first[1],
              "pair_n_vds": second[0], "pair_n_vdsat": second[1]}
    assert loop.headroom_mv(values, ["pair_p", "pair_n"]) == pytest.approx(70.0, abs=1e-9)


def test_headroom_uses_magnitudes():
    values = {"tail_vds": -0.39, "tail_vdsat": -0.19}
    assert loop.headroom_mv(values, ["tail"]) == pytest.approx(200.0, abs=1e-9)


def test_headroom_needs_both_values():
    with pytest.raises(DataError, match="tail_vdsat"):
        loop.headroom_mv({"tail_vds": 0.39}, ["tail"])


@pytest.mark.parametrize("first, second", [("tail", "output_n"), ("output_n", "tail"),
                                           ("pair_p", "source_n"), ("source_n", "pair_p")])
def test_headroom_figure_takes_the_worst_device(tmp_path, first, second):
    # the first device is 40 mV out of triode and the second 55 mV, every other one 100 mV or more
    devices = dict(OPERATING_POINT)
    devices["pair_n"] = (0.30, 0.17)
    devices[first] = (0.24, 0.20)
    devices[second] = (-0.255, -0.20) if second.startswith("source") else (0.255, 0.20)
    write_loop_run(tmp_path, sweep(stop=1e10, per_decade=20), DM_DELAYED, CM_DELAYED)
    write_op(tmp_path / "loop_op.txt", devices)
    assert loop.measure_loop(tmp_path)["headroom_mv"] == pytest.approx(40.0, abs=1e-6)


def test_headroom_figure_ignores_the_cmfb_tail(loop_run):
    devices = dict(OPERATING_POINT, cmfb_tail=(0.21, 0.2))
    write_op(loop_run / "loop_op.txt", devices)
    figures = loop.measure_loop(loop_run)
    assert figures["cmfb_tail_headroom_mv"] == pytest.approx(10.0, abs=1e-6)
    assert figures["headroom_mv"] == pytest.approx(70.0, abs=1e-6)


@pytest.mark.parametrize("missing", ["output_n_vdsat", "source_p_vds", "vcm_level"])
def test_operating_point_entry_missing(loop_run, missing):
    path = loop_run / "loop_op.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith(missing + " ")]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError, match=missing):
        loop.measure_loop(loop_run)


def test_operating_point_entry_garbled(loop_run):
    (loop_run / "loop_op.txt").write_text((CASES / "loop_op_unit.txt").read_text())
    with pytest.raises(DataError, match="output_p_vds is not a number"):
        loop.measure_loop(loop_run)


def test_garbled_operating_point():
    with pytest.raises(DataError, match="unparsed"):
        loop.read_op(CASES / "loop_op_garbled.txt")


def test_operating_point_not_finite(tmp_path):
    path = tmp_path / "loop_op.txt"
    path.write_text("tail_vds = nan\n")
    with pytest.raises(DataError, match="finite"):
        loop.read_op(path)


# transimpedance

def test_transimpedance_of_one_pole():
    frequency = sweep(1e6, 1e8, 20)
    response = 700 / (1 + 1j * frequency / 20e6)
    assert loop.transimpedance_ohm(frequency, response) == pytest.approx(700 / math.sqrt(1.25), rel=2e-3)


def test_transimpedance_sweep_must_cover_the_if():
    frequency = sweep(2e7, 1e8, 20)
    with pytest.raises(DataError, match="misses"):
        loop.transimpedance_ohm(frequency, 700 / (1 + 1j * frequency / 20e6))


# start-up

def start_record(powerup_error=0.001, latched_error=0.002, latched_side="outp", powerup_side="outn"):
    time = np.concatenate((np.linspace(0, 1e-9, 11), np.linspace(2e-9, 2.5e-6, 2000)))
    vcm = 0.28 + 0.002 * np.exp(-time / 100e-9)
    ramp = np.clip(time / 1e-6, 0, 1)
    data = {"time": time}
    for name in ("powerup", "latched"):
        for side in ("outp", "outn"):
            data[f"{name}_{side}"] = vcm.copy()
        data[f"{name}_vcm"] = vcm
    data["powerup_outp"] = data["powerup_outp"] * ramp
    data["powerup_outn"] = data["powerup_outn"] * ramp
    data["latched_outp"] = data["latched_outp"] + 0.92 * np.exp(-time / 20e-9)
    data["latched_outn"] = data["latched_outn"] + 0.92 * np.exp(-time / 20e-9)
    data[f"powerup_{powerup_side}"] = data[f"powerup_{powerup_side}"] + powerup_error * ramp
    data[f"latched_{latched_side}"] = data[f"latched_{latched_side}"] + latched_error
    return data


def write_start(run_dir, data):
    names = list(data)
    np.savetxt(run_dir / "start.dat", np.column_stack([data[name] for name in names]),
               fmt="%.12e", header=" ".join(names), comments="")


def test_settle_known_answer(tmp_path):
    write_start(tmp_path, start_record())
    # the latched release has decayed to exp(-50) of 0.92 V at 1 us
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(2.0, abs=1e-3)


@pytest.mark.parametrize("powerup_error, latched_error", [(0.003, 0.001), (0.001, 0.003)])
def test_settle_worst_start_in_both_orders(tmp_path, powerup_error, latched_error):
    write_start(tmp_path, start_record(powerup_error, latched_error))
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(3.0, abs=1e-3)


@pytest.mark.parametrize("side", ["outp", "outn"])
def test_settle_either_side(tmp_path, side):
    write_start(tmp_path, start_record(0.0, 0.004, latched_side=side))
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(4.0, abs=1e-3)


def test_settle_catches_a_latch(tmp_path):
    data = start_record()
    data["latched_outp"] = np.full_like(data["time"], 1.19)
    data["latched_outn"] = np.full_like(data["time"], 1.19)
    write_start(tmp_path, data)
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(910.0, abs=0.1)


def test_settle_catches_late_drift(tmp_path):
    data = start_record()
    late = data["time"] > 2.2e-6
    data["powerup_outp"] = np.where(late, data["powerup_outp"] + 0.03, data["powerup_outp"])
    write_start(tmp_path, data)
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(30.0, abs=1e-3)


def test_settle_powerup_window_starts_after_the_ramp(tmp_path):
    # the power-up copy is 0.1 V off until 1.8 us, which is outside its window but not the other's
    data = start_record()
    data["powerup_outp"] = np.where(data["time"] < 1.8e-6, data["powerup_vcm"] + 0.1,
                                    data["powerup_outp"])
    write_start(tmp_path, data)
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(2.0, abs=1e-3)


def test_settle_latched_window_starts_1_us_after_release(tmp_path):
    data = start_record()
    data["latched_outn"] = np.where(data["time"] < 1.5e-6, data["latched_vcm"] + 0.05,
                                    data["latched_outn"])
    write_start(tmp_path, data)
    assert loop.measure_start(tmp_path)["settle_mv"] == pytest.approx(50.0, abs=1e-3)


def test_record_too_short_fails(tmp_path):
    data = start_record()
    keep = data["time"] < 1.5e-6
    write_start(tmp_path, {name: values[keep] for name, values in data.items()})
    with pytest.raises(DataError, match="before"):
        loop.measure_start(tmp_path)


def test_missing_trace_fails(tmp_path):
    data = start_record()
    del data["latched_vcm"]
    write_start(tmp_path, data)
    with pytest.raises(DataError, match="latched_vcm"):
        loop.measure_start(tmp_path)


@pytest.mark.parametrize("name", ["start_ragged.dat", "start_nan.dat"])
def test_garbled_start_file(tmp_path, name):
    (tmp_path / "start.dat").write_text((CASES / name).read_text())
    with pytest.raises(DataError):
        loop.measure_start(tmp_path)


# the post

def run_post(run_dir, bench):
    return postfiles.run_post("coquina.loop", run_dir, bench)


def printed(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_prints_loop_figures(loop_run):
    result = run_post(loop_run, "tia_loop")
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert sorted(figures) == sorted([
        "pm_deg", "ugf_mhz", "gm_db", "cm_pm_deg", "cm_ugf_mhz", "cm_gm_db",
        "tail_headroom_mv", "pair_headroom_mv", "output_headroom_mv", "cmfb_tail_headroom_mv",
        "headroom_mv", "vcm_v", "zt_ohm"])
    assert figures["headroom_mv"] == pytest.approx(70.0, abs=1e-3)


def test_post_prints_start_figure(tmp_path):
    write_start(tmp_path, start_record())
    result = run_post(tmp_path, "tia_start")
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"settle_mv": pytest.approx(2.0, abs=1e-3)}


@pytest.mark.parametrize("bench, missing", [("tia_loop", "loop_dm_voltage.dat"),
                                            ("tia_loop", "loop_op.txt"),
                                            ("tia_loop", "loop_zt.dat"),
                                            ("tia_start", "start.dat")])
def test_post_fails_without_a_file(loop_run, bench, missing):
    write_start(loop_run, start_record())
    (loop_run / missing).unlink()
    result = run_post(loop_run, bench)
    assert result.returncode != 0
    assert missing in result.stderr
    assert result.stdout == ""


def test_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "start.dat").write_text((CASES / "start_ragged.dat").read_text())
    result = run_post(tmp_path, "tia_start")
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_needs_a_known_bench(tmp_path):
    result = run_post(tmp_path, "tia_noise")
    assert result.returncode != 0
