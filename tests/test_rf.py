import cmath
import math
from pathlib import Path

import numpy as np
import pytest

from coquina import rf
from coquina.wrdata import DataError, read_wrdata
import postfiles
from postfiles import write_wrdata

CASES = Path(__file__).parent / "cases"

K = 1.380649e-23


def run_post(bench, run_dir):
    return postfiles.run_post("coquina.rf", run_dir, bench)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# input match

def sweep(impedance, start=4.9e9, stop=5.1e9, points=21, emf=1.0):
    frequency = np.linspace(start, stop, points)
    impedance = np.broadcast_to(np.asarray(impedance, dtype=complex), frequency.shape)
    source = np.full(frequency.shape, emf, dtype=complex)
    return {"frequency": frequency, "source": source, "port": source * impedance / (impedance + 50)}


def reflection_db(impedance):
    return 20 * math.log10(abs((impedance - 50) / (impedance + 50)))


def test_s11_of_known_load():
    assert rf.worst_s11_db({code: sweep(100) for code in rf.CODES}) == pytest.approx(-9.542, abs=1e-3)


def test_s11_does_not_depend_on_emf():
    assert rf.worst_s11_db({code: sweep(40 + 10j, emf=2 - 1j) for code in rf.CODES}) == \
        pytest.approx(reflection_db(40 + 10j), abs=1e-9)


@pytest.mark.parametrize("bad_code, good_code", [(0, 7), (7, 0)])
def test_s11_worst_code_in_both_orders(bad_code, good_code):
    sweeps = {code: sweep(55) for code in rf.CODES}
    sweeps[bad_code] = sweep(80)
    sweeps[good_code] = sweep(62)
    assert rf.worst_s11_db(sweeps) == pytest.approx(reflection_db(80), abs=1e-9)


@pytest.mark.parametrize("index", [0, 10, 20])
def test_s11_worst_point_anywhere_in_band(index):
    impedance = np.full(21, 52.0, dtype=complex)
    impedance[index] = 75.0
    assert rf.worst_s11_db({code: sweep(impedance) for code in rf.CODES}) == \
        pytest.approx(reflection_db(75), abs=1e-9)


def test_s11_ignores_points_outside_band():
    impedance = np.full(41, 52.0, dtype=complex)
    impedance[0] = impedance[-1] = 200.0
    sweeps = {code: sweep(impedance, start=4.8e9, stop=5.2e9, points=41) for code in rf.CODES}
    assert rf.worst_s11_db(sweeps) == pytest.approx(reflection_db(52), abs=1e-9)


def test_s11_missing_code():
    sweeps = {code: sweep(55) for code in rf.CODES if code != 5}
    with pytest.raises(DataError, match="code 5"):
        rf.worst_s11_db(sweeps)


def test_s11_band_not_covered():
    sweeps = {code: sweep(55) for code in rf.CODES}
    sweeps[2] = sweep(55, stop=5.05e9)
    with pytest.raises(DataError, match="cover"):
        rf.worst_s11_db(sweeps)


def test_s11_needs_complex_port():
    sweeps = {code: sweep(55) for code in rf.CODES}
    sweeps[3]["port"] = sweeps[3]["port"].real
    with pytest.raises(DataError, match="complex"):
        rf.worst_s11_db(sweeps)


def test_s11_post(tmp_path):
    for code in rf.CODES:
        write_wrdata(tmp_path / f"lna_sp_code{code}.dat", sweep(70 if code == 6 else 50 + 5j))
    result = run_post("lna_sp", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"s11_db": pytest.approx(reflection_db(70), abs=1e-4)}


def test_s11_post_fails_without_a_code(tmp_path):
    for code in rf.CODES[:-1]:
        write_wrdata(tmp_path / f"lna_sp_code{code}.dat", sweep(50 + 5j))
    result = run_post("lna_sp", tmp_path)
    assert result.returncode != 0
    assert "lna_sp_code7.dat" in result.stderr


def test_s11_match_post_reads_its_own_files(tmp_path):
    for code in rf.CODES:
        write_wrdata(tmp_path / f"lna_match_code{code}.dat", sweep(75 if code == 0 else 50 + 5j))
        write_wrdata(tmp_path / f"lna_sp_code{code}.dat", sweep(50 + 5j))
    result = run_post("lna_match", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"s11_db": pytest.approx(reflection_db(75), abs=1e-4)}


def test_s11_match_post_fails_without_a_code(tmp_path):
    for code in rf.CODES[1:]:
        write_wrdata(tmp_path / f"lna_match_code{code}.dat", sweep(50 + 5j))
    result = run_post("lna_match", tmp_path)
    assert result.returncode != 0
    assert "lna_match_code0.dat" in result.stderr


def test_s11_post_fails_on_garbled_file(tmp_path):
    for code in rf.CODES:
        write_wrdata(tmp_path / f"lna_sp_code{code}.dat", sweep(50 + 5j))
    (tmp_path / "lna_sp_code4.dat").write_text((CASES / "lna_sp_garbled.dat").read_text())
    result = run_post("lna_sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# balun

def balun_record(tank_p_at_5g, tank_n_at_5g, port=0.5, tank_p_at_tank=2.0, tank_n_at_tank=-2.0):
    return {
        "frequency": np.array([5.0e9, 5.01e9, 5.02e9]),
        "port": np.full(3, port, dtype=complex),
        "tank_p": np.array([tank_p_at_5g, tank_p_at_tank, 1.0], dtype=complex),
        "tank_n": np.array([tank_n_at_5g, tank_n_at_tank, -1.0], dtype=complex),
    }


def polar(magnitude, degrees):
    return cmath.rect(magnitude, math.radians(degrees))


@pytest.mark.parametrize("name", ["lna_ac_wrap_p19_n161.dat", "lna_ac_wrap_p161_n19.dat"])
def test_balun_phase_across_the_wrap(name):
    figures = rf.measure_ac(read_wrdata(CASES / name))
    assert figures["imbalance_deg"] == pytest.approx(0, abs=1e-6)
    assert figures["imbalance_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("phase_p, phase_n", [(0, -170), (0, 170), (-170, 0), (95, -95), (-95, 95)])
def test_balun_phase_deviation_as_magnitude(phase_p, phase_n):
    figures = rf.measure_ac(balun_record(polar(1, phase_p), polar(1, phase_n)))
    assert figures["imbalance_deg"] == pytest.approx(10, abs=1e-9)


def test_balun_in_phase_outputs_read_180():
    figures = rf.measure_ac(balun_record(polar(1, 30), polar(1, 30)))
    assert figures["imbalance_deg"] == pytest.approx(180, abs=1e-9)


@pytest.mark.parametrize("tank_p, tank_n", [(2.0, -1.0), (1.0, -2.0)])
def test_balun_gain_imbalance_in_both_orders(tank_p, tank_n):
    figures = rf.measure_ac(balun_record(tank_p, tank_n))
    assert figures["imbalance_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["imbalance_deg"] == pytest.approx(0, abs=1e-9)


def test_tank_gain_at_5010_mhz():
    figures = rf.measure_ac(balun_record(7.0, -7.0, port=0.5, tank_p_at_tank=polar(2, 30),
                                         tank_n_at_tank=polar(2, -150)))
    assert figures["tank_db"] == pytest.approx(20 * math.log10(8), abs=1e-9)


def test_balun_needs_both_frequencies():
    data = balun_record(1.0, -1.0)
    data["frequency"] = np.array([5.0e9, 5.02e9, 5.03e9])
    with pytest.raises(DataError, match="5.01 GHz"):
        rf.measure_ac(data)


def test_balun_zero_output():
    with pytest.raises(DataError):
        rf.measure_ac(balun_record(0.0, -1.0))


def test_balun_post(tmp_path):
    write_wrdata(tmp_path / "lna_ac.dat", balun_record(polar(1.1, 3), polar(1.0, -172)))
    result = run_post("lna_ac", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    assert sorted(figures) == ["imbalance_db", "imbalance_deg", "tank_db"]
    assert figures["imbalance_db"] == pytest.approx(20 * math.log10(1.1), abs=1e-4)
    assert figures["imbalance_deg"] == pytest.approx(5, abs=1e-4)


def test_balun_post_fails_without_file(tmp_path):
    result = run_post("lna_ac", tmp_path)
    assert result.returncode != 0
    assert "lna_ac.dat" in result.stderr


# noise

def noise_record(factor, kelvin=300.15, gain=6.0, rppd=1e-10):
    source = 4 * K * kelvin * 50
    input_density = math.sqrt(source + (factor - 1) * 4 * K * rf.T0 * 50)
    output = input_density * gain
    return {
        "frequency": np.array([5e9]),
        "input": np.array([input_density]),
        "output": np.array([output]),
        "source": np.array([math.sqrt(source) * gain]),
        "rppd": np.array([rppd]),
    }


@pytest.mark.parametrize("factor, kelvin", [(2.0, 300.15), (1.5, 233.15), (2.0, 358.15)])
def test_noise_figure_known(factor, kelvin):
    figures = rf.measure_noise(noise_record(factor, kelvin))
    assert figures["nf_db"] == pytest.approx(10 * math.log10(factor), abs=1e-6)


def test_noise_figure_does_not_depend_on_gain():
    assert rf.measure_noise(noise_record(2.0, gain=3.0))["nf_db"] == \
        pytest.approx(rf.measure_noise(noise_record(2.0, gain=12.0))["nf_db"], abs=1e-9)


def test_noise_source_is_taken_at_circuit_temperature():
    # the same input noise at 300 K and 233 K reads differently, by the source's own part
    warm = noise_record(2.0, 300.15)
    cold = dict(warm, source=warm["source"] * math.sqrt(233.15 / 300.15))
    expected = 1 + (warm["input"][0] ** 2 - 4 * K * 233.15 * 50) / (4 * K * rf.T0 * 50)
    assert rf.measure_noise(cold)["nf_db"] == pytest.approx(10 * math.log10(expected), abs=1e-6)


def test_noise_figure_only():
    assert sorted(rf.measure_noise(noise_record(2.0))) == ["nf_db"]


def test_noise_source_must_be_the_50_ohm_source():
    data = noise_record(2.0)
    data["source"] = data["source"] * 1.3
    with pytest.raises(DataError, match="50 ohm"):
        rf.measure_noise(data)


def test_noise_source_cannot_make_all_noise():
    data = noise_record(2.0)
    data["source"] = data["output"].copy()
    with pytest.raises(DataError, match="source"):
        rf.measure_noise(data)


@pytest.mark.parametrize("value", [0.0, -1e-10])
def test_noise_silent_rppd_fails(value):
    with pytest.raises(DataError, match="rppd"):
        rf.measure_noise(noise_record(2.0, rppd=value))


def test_noise_without_rppd_vector_fails():
    data = noise_record(2.0)
    del data["rppd"]
    with pytest.raises(DataError, match="rppd"):
        rf.measure_noise(data)


def test_noise_needs_one_point():
    data = noise_record(2.0)
    data = {name: np.repeat(values, 2) for name, values in data.items()}
    with pytest.raises(DataError, match="one"):
        rf.measure_noise(data)


def test_noise_post(tmp_path):
    write_wrdata(tmp_path / "lna_noise.dat", noise_record(10 ** 0.3))
    result = run_post("lna_noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"nf_db": pytest.approx(3.0, abs=1e-4)}


@pytest.mark.parametrize("name", ["lna_noise_nan.dat", "lna_noise_old_vectors.dat"])
def test_noise_post_fails_on_bad_file(tmp_path, name):
    (tmp_path / "lna_noise.dat").write_text((CASES / name).read_text())
    result = run_post("lna_noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# noise shares on the schematic

def parts_record(m1_fraction, m2_fraction, output=4e-8):
    return {
        "frequency": np.array([5e9]),
        "output": np.array([output]),
        "m1": np.array([output * math.sqrt(m1_fraction)]),
        "m2": np.array([output * math.sqrt(m2_fraction)]),
    }


@pytest.mark.parametrize("m1_fraction, m2_fraction", [(0.02, 0.3), (0.3, 0.02)])
def test_noise_shares_known_in_both_orders(m1_fraction, m2_fraction):
    figures = rf.measure_noise_parts(parts_record(m1_fraction, m2_fraction))
    assert figures == {"m1_share_pct": pytest.approx(100 * m1_fraction, abs=1e-9),
                       "m2_share_pct": pytest.approx(100 * m2_fraction, abs=1e-9)}


def test_noise_share_is_of_power():
    # half the output density is a quarter of its power
    data = parts_record(0.1, 0.1)
    data["m2"] = data["output"] / 2
    assert rf.measure_noise_parts(data)["m2_share_pct"] == pytest.approx(25, abs=1e-9)


def test_noise_share_above_total_fails():
    data = parts_record(0.1, 0.1)
    data["m1"] = data["output"] * 1.01
    with pytest.raises(DataError, match="m1"):
        rf.measure_noise_parts(data)


@pytest.mark.parametrize("device", ["m1", "m2"])
def test_noise_silent_device_fails(device):
    data = parts_record(0.1, 0.1)
    data[device] = np.array([0.0])
    with pytest.raises(DataError, match=f"{device}: the device makes no noise"):
        rf.measure_noise_parts(data)


@pytest.mark.parametrize("device", ["m1", "m2", "output"])
def test_noise_parts_missing_vector_fails(device):
    data = parts_record(0.1, 0.1)
    del data[device]
    with pytest.raises(DataError, match=device):
        rf.measure_noise_parts(data)


def test_noise_parts_post(tmp_path):
    write_wrdata(tmp_path / "lna_noise_parts.dat", parts_record(0.04, 0.2))
    result = run_post("lna_noise_parts", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"m1_share_pct": pytest.approx(4, abs=1e-3),
                               "m2_share_pct": pytest.approx(20, abs=1e-3)}


def test_noise_parts_post_fails_on_garbled_file(tmp_path):
    (tmp_path / "lna_noise_parts.dat").write_text((CASES / "lna_noise_parts_garbled.dat").read_text())
    result = run_post("lna_noise_parts", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


# ringing after a kick

F_RING = 5.0e9
KICK_AT = 100e-12


def kick_record(amplitude, step=2e-12, stop=5.1e-9, level=1.18e-3, frequency=F_RING):
    """A kick at KICK_AT and a ring of the given amplitude, a function of the
    time after the kick."""
    time = np.arange(0, stop + step / 2, step)
    kick = np.where((time >= KICK_AT) & (time <= KICK_AT + 10e-12), 0.1, 0.0)
    after = np.clip(time - KICK_AT, 0, None)
    ring = np.where(time > KICK_AT, amplitude(after) * np.sin(2 * np.pi * frequency * after), 0.0)
    return {"time": time, "kick": kick, "tank": level + ring}


def decay(decay_db):
    tau = 3e-9 / (decay_db / (20 * math.log10(math.e)))
    return lambda after: 0.01 * np.exp(-after / tau)


@pytest.mark.parametrize("decay_db", [25.0, 60.0])
def test_ring_known_decay(decay_db):
    assert rf.measure_kick(kick_record(decay(decay_db)))["decay_db"] == pytest.approx(decay_db, abs=0.1)


def test_ring_known_decay_off_grid_frequency():
    figures = rf.measure_kick(kick_record(decay(30.0), frequency=4.73e9))
    assert figures["decay_db"] == pytest.approx(30.0, abs=0.3)


def test_ring_halving_reads_6_db():
    def amplitude(after):
        return np.where(after < 2.5e-9, 0.01, 0.005)
    assert rf.measure_kick(kick_record(amplitude))["decay_db"] == pytest.approx(6.02, abs=0.05)


def test_ring_that_does_not_decay():
    assert rf.measure_kick(kick_record(lambda after: 0.01 + 0 * after))["decay_db"] == pytest.approx(0, abs=0.05)


def test_ring_that_grows_reads_negative():
    assert rf.measure_kick(kick_record(lambda after: 1e-3 * np.exp(after / 2e-9)))["decay_db"] == \
        pytest.approx(-20 * math.log10(math.exp(1.5)), abs=0.1)


def test_ring_flat_response_fails():
    with pytest.raises(DataError, match="response"):
        rf.measure_kick(kick_record(lambda after: 0 * after))


def test_ring_gone_by_1_ns_fails():
    def amplitude(after):
        return np.where(after < 0.5e-9, 0.01, 0.0)
    with pytest.raises(DataError, match="resolution"):
        rf.measure_kick(kick_record(amplitude))


def test_ring_gone_by_4_ns_fails():
    def amplitude(after):
        return np.where(after < 3.5e-9, 0.01, 0.0)
    with pytest.raises(DataError, match="resolution"):
        rf.measure_kick(kick_record(amplitude))


def test_ring_without_kick_fails():
    data = kick_record(decay(40.0))
    data["kick"] = np.zeros_like(data["kick"])
    with pytest.raises(DataError, match="kick"):
        rf.measure_kick(data)


def test_ring_coarse_steps_fail():
    with pytest.raises(DataError, match="step"):
        rf.measure_kick(kick_record(decay(40.0), step=25e-12))


def test_ring_short_run_fails():
    with pytest.raises(DataError):
        rf.measure_kick(kick_record(decay(40.0), stop=4.2e-9))


def test_ring_post(tmp_path):
    write_wrdata(tmp_path / "lna_kick.dat", kick_record(decay(45.0)))
    result = run_post("lna_kick", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result) == {"decay_db": pytest.approx(45.0, abs=0.1)}


def test_ring_post_fails_on_ragged_file(tmp_path):
    (tmp_path / "lna_kick.dat").write_text((CASES / "lna_kick_ragged.dat").read_text())
    result = run_post("lna_kick", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""


def test_post_needs_a_known_bench(tmp_path):
    result = run_post("lna_dc", tmp_path)
    assert result.returncode != 0
