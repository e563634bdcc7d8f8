import math
from pathlib import Path

import numpy as np
import pytest

from coquina import model
from coquina.wrdata import DataError
import postfiles

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

KT_300 = model.BOLTZMANN * 300.0


# R2: the balun LNA's noise factor at 198 ohm tanks, gm1 (1 + A) = 1/Rs

@pytest.mark.parametrize("ratio, expected", [(1, 2.505), (2, 1.879)])
def test_balun_noise_factor_known_answers(ratio, expected):
    rs = model.SOURCE_OHMS
    factor = model.balun_noise_factor(1 / rs, ratio / rs, 198.0, 198.0 / ratio)
    assert factor == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("gamma", [1.0, 2.0])
def test_balun_noise_factor_cancels_the_cg_noise_when_balanced(gamma):
    """Balanced, F = 1 + gamma/n + Rs (1 + 1/n)/RL1 holds no CG term."""
    rs = model.SOURCE_OHMS
    factor = model.balun_noise_factor(1 / rs, 2 / rs, 198.0, 99.0, gamma)
    assert factor == pytest.approx(1 + gamma / 2 + rs * 1.5 / 198.0, rel=1e-12)
    unbalanced = model.balun_noise_factor(1 / rs, 2 / rs, 198.0, 150.0, gamma)
    assert unbalanced > factor


# R7: gm = 15 mS a device, Rf about 600 ohm, Cp about 0.2 pF and 3 nV/rtHz of
# TIA noise give 3.3 nV/rtHz at the gm input by eq. (8). The review names no
# gamma; 4/3 gives 3.32 nV/rtHz.

def ideal_tia_noise(feedback_ohms, switched_ohms, amplifier_noise):
    """Input noise current of an ideal TIA with Rf on each side and Rp
    across its inputs, as eq. (7) raises the amplifier's noise."""
    output = 8 * KT_300 * feedback_ohms + (1 + 2 * feedback_ohms / switched_ohms) ** 2 * amplifier_noise ** 2
    return math.sqrt(output) / (2 * feedback_ohms)


def test_mixer_noise_of_the_review_case():
    gm, gamma, feedback_ohms = 15e-3, 4 / 3, 600.0
    switched_ohms = model.switched_capacitor_ohms(0.2e-12)
    gm_noise = math.sqrt(2 * KT_300 * gamma * gm)
    baseband = ideal_tia_noise(feedback_ohms, switched_ohms, 3e-9)
    density = model.mixer_noise_density(gm_noise, baseband, gm / 2)
    assert density == pytest.approx(3.3e-9, abs=0.05e-9)


def test_mixer_noise_without_gm_stage_or_cp():
    """The review's 0.94 nV/rtHz from Rf and the TIA alone."""
    baseband = ideal_tia_noise(600.0, math.inf, 3e-9)
    assert model.mixer_noise_density(0.0, baseband, 7.5e-3) == pytest.approx(0.94e-9, abs=0.01e-9)


def test_switched_capacitor_resistance():
    assert model.switched_capacitor_ohms(0.2e-12) == pytest.approx(500.0)
    with pytest.raises(DataError):
        model.switched_capacitor_ohms(0.0)


def test_broadband_noise_folds_from_every_odd_harmonic():
    """Square-wave commutation passes white noise whole (Parseval), so the gm
    term is pi^2/8 above its conversion at the fundamental alone."""
    gm_noise, transconductance = 10e-12, 5e-3
    density = model.mixer_noise_density(gm_noise, 0.0, transconductance)
    assert density == pytest.approx(gm_noise / (2 / math.pi * transconductance), rel=1e-12)
    fundamental_only = math.sqrt(2) * gm_noise / transconductance
    assert (density / fundamental_only) ** 2 == pytest.approx(math.pi ** 2 / 8, rel=1e-12)


def test_dsb_cascade_counts_the_mixer_noise_once():
    source = 4 * model.BOLTZMANN * model.T0 * model.SOURCE_OHMS
    assert model.dsb_noise_factor(2.0, 4.0, 0.0) == pytest.approx(2.0)
    density = 3e-9
    expected = 2.0 + density ** 2 / (2 * source) / 16.0
    assert model.dsb_noise_factor(2.0, 4.0, density) == pytest.approx(expected, rel=1e-12)


def test_mixer_noise_rejects_bad_inputs():
    with pytest.raises(DataError):
        model.mixer_noise_density(1e-12, 1e-12, 0.0)
    with pytest.raises(DataError):
        model.mixer_noise_density(math.nan, 1e-12, 1e-3)
    with pytest.raises(DataError):
        model.mixer_noise_density(1e-12, -1e-12, 1e-3)


# R20: the gain cascade uses the port, the noise cascade the EMF

def test_emf_and_port_references_differ_with_a_mismatch():
    reflection = 0.25 + 0.1j
    point = {"emf": 1.0 + 0j, "port": (1 + reflection) / 2, "tank_p": 2.0 + 1.0j, "tank_n": -1.9 - 1.0j}
    port_gain, emf_gain = model.lna_gains(point)
    tank = abs(3.9 + 2.0j)
    assert port_gain == pytest.approx(tank / abs((1 + reflection) / 2))
    assert emf_gain == pytest.approx(tank)
    assert 20 * math.log10(port_gain / emf_gain) == pytest.approx(-20 * math.log10(abs(1 + reflection) / 2))

    by_emf = model.dsb_noise_factor(2.0, emf_gain, 4e-9)
    by_port = model.dsb_noise_factor(2.0, port_gain, 4e-9)
    assert by_emf > by_port


def test_lna_gains_need_a_drive():
    with pytest.raises(DataError):
        model.lna_gains({"emf": 1.0, "port": 0.0, "tank_p": 1.0, "tank_n": -1.0})


# R21: Cp as Im(Y)/omega

def test_capacitance_of_known_admittance():
    omega = 2 * math.pi * model.F_LO
    admittance = 2e-3 + 1j * omega * 300e-15
    assert model.capacitance(admittance, model.F_LO) == pytest.approx(300e-15, rel=1e-12)
    with pytest.raises(DataError):
        model.capacitance(2e-3 - 1j * 1e-3, model.F_LO)


def write_cp(folder, capacitance_p, capacitance_n, conductance=2e-3):
    omega = 2 * math.pi * model.F_LO
    for name, vector, value in (("model_cp_p.dat", "node_p", capacitance_p),
                                ("model_cp_n.dat", "node_n", capacitance_n)):
        voltage = 1 / (conductance + 1j * omega * value)
        postfiles.write_wrdata(folder / name, {"frequency": [model.F_LO], vector: np.array([voltage])})


def test_cp_block_of_known_capacitance(tmp_path):
    write_cp(tmp_path, 300e-15, 320e-15)
    assert model.cp_block(tmp_path) == pytest.approx(310e-15, rel=1e-6)
    write_cp(tmp_path, 320e-15, 300e-15)
    assert model.cp_block(tmp_path) == pytest.approx(310e-15, rel=1e-6)


def test_cp_block_missing_or_garbled(tmp_path):
    with pytest.raises(DataError):
        model.cp_block(tmp_path)
    write_cp(tmp_path, 300e-15, 300e-15)
    (tmp_path / "model_cp_n.dat").write_text(" frequency node_n node_n\n 5e9 1.0 abc\n")
    with pytest.raises(DataError):
        model.cp_block(tmp_path)


# gm3 fits

VOLTAGE = np.linspace(0.52, 0.64, 49)


def test_fit_of_known_cubic():
    middle = 0.58
    offset = VOLTAGE - middle
    current = 1e-3 + 0.02 * offset + 0.3 * offset ** 2 - 0.5 * offset ** 3 + 2.0 * offset ** 5
    first, third = model.taylor_coefficients(VOLTAGE, current)
    assert first == pytest.approx(0.02, rel=1e-6)
    assert third == pytest.approx(-0.5, rel=1e-6)
    assert model.intercept_amplitude(first, third) == pytest.approx(math.sqrt(4 / 3 * 0.02 / 0.5), rel=1e-6)


def test_fit_keeps_the_sign_and_scale_of_the_cubic():
    offset = VOLTAGE - 0.58
    first, third = model.taylor_coefficients(VOLTAGE, 0.02 * offset + 1.0 * offset ** 3)
    assert third == pytest.approx(1.0, rel=1e-6)
    _, doubled = model.taylor_coefficients(VOLTAGE, 0.02 * offset + 2.0 * offset ** 3)
    assert doubled == pytest.approx(2.0, rel=1e-6)
    assert model.intercept_amplitude(first, doubled) == pytest.approx(
        model.intercept_amplitude(first, third) / math.sqrt(2), rel=1e-6)


def test_fit_rejects_bad_sweeps():
    current = 0.02 * (VOLTAGE - 0.58)
    with pytest.raises(DataError):
        model.taylor_coefficients(VOLTAGE[::-1], current)
    with pytest.raises(DataError):
        model.taylor_coefficients(VOLTAGE[:5], current[:5])
    broken = current.copy()
    broken[10] = math.nan
    with pytest.raises(DataError):
        model.taylor_coefficients(VOLTAGE, broken)
    with pytest.raises(DataError):
        model.intercept_amplitude(-0.02, 0.5)


# cascades

def test_friis_in_both_orders():
    first, second = (2.0, 10.0), (5.0, 100.0)
    assert model.friis([first, second]) == pytest.approx(2.0 + 4.0 / 10.0)
    assert model.friis([second, first]) == pytest.approx(5.0 + 1.0 / 100.0)
    with pytest.raises(DataError):
        model.friis([(0.5, 10.0)])


def test_intercept_rule_in_both_orders():
    first, second = (1.0, 10.0), (2.0, 3.0)
    assert model.intercept_rule([first, second]) == pytest.approx(1 / math.sqrt(1 + 100 / 4))
    assert model.intercept_rule([second, first]) == pytest.approx(1 / math.sqrt(1 / 4 + 9))
    with pytest.raises(DataError):
        model.intercept_rule([])


def test_parallel_devices_weighted_by_share_in_either_listing():
    strong, weak = (1.0, 2.0, 0.75), (0.5, 1.0, 0.25)
    expected = 1 / math.sqrt(0.75 * 4 + 0.25 * 4)
    assert model.parallel_intercept([strong, weak]) == pytest.approx(expected)
    assert model.parallel_intercept([weak, strong]) == pytest.approx(expected)
    with pytest.raises(DataError):
        model.parallel_intercept([(1.0, 2.0, 0.0)])


def test_available_power_of_known_amplitude():
    assert model.available_dbm(0.1, 0.5) == pytest.approx(-10.0, abs=1e-9)
    assert model.available_dbm(0.1, 1.0) == pytest.approx(-10.0 - 20 * math.log10(2), abs=1e-9)


# resonance

def test_resonance_fit_of_known_tank():
    freq = np.linspace(3e9, 7e9, 401)
    f0, q, peak = 5.003e9, 6.0, 8.0
    gain = np.array([model.resonator_gain(f, f0, peak, q) for f in freq])
    fitted_f0, fitted_peak, fitted_q = model.resonance_fit(freq, gain)
    assert fitted_f0 == pytest.approx(f0, rel=2e-4)
    assert fitted_peak == pytest.approx(peak, rel=1e-3)
    assert fitted_q == pytest.approx(q, rel=1e-2)


def test_resonance_fit_needs_both_half_power_points():
    freq = np.linspace(4.9e9, 5.1e9, 21)
    gain = np.array([model.resonator_gain(f, 5.0e9, 8.0, 6.0) for f in freq])
    with pytest.raises(DataError):
        model.resonance_fit(freq, gain)


# noise of .noise runs

def test_device_noise_sums_each_element_once():
    elements = model.device_noise(model.read_printed(CASES / "model_noise_print.txt"))
    assert set(elements) == {"n.xdut.xgm.xm1.nsg13_lv_nmos", "n.xdut.xgm.xrbp.nr1",
                             "n.xdut.xquad.xm1.nsg13_lv_nmos", "n.xdut.xtia.xamp.xm1.nsg13_lv_pmos", "rrf"}
    assert model.block_density(elements, "xdut.xgm") == pytest.approx(3e-10)
    assert model.block_density(elements, "xdut.xtia") == pytest.approx(3.2e-10)
    with pytest.raises(DataError):
        model.block_density(elements, "xdut.xbias")


def test_garbled_noise_print_fails():
    with pytest.raises(DataError):
        model.read_printed(CASES / "model_noise_print_garbled.txt")
    with pytest.raises(DataError):
        model.read_printed(CASES / "no_such_file.txt")


def test_noise_print_missing_an_element_fails():
    with pytest.raises(DataError):
        model.device_noise(model.read_printed(CASES / "model_noise_print_short.txt"))


# netlists

LNA_TEXT = """
* extracted fingers, drain and source either way
.subckt lna rfin lna_outp lna_outn ib_lna trim2 trim1 trim0 vdd vss
X0 vss g2 x2 vss sg13_lv_nmos w=5u l=0.13u
X1 x2 g2 vss vss sg13_lv_nmos w=5u
+ l=0.13u
X2 x1 g1 rfin vss sg13_lv_nmos w=4u l=0.13u ; cg finger
X3 lna_outn g4 x2 vss sg13_lv_nmos w=5u l=0.13u
X4 x2 g2 vss vdd sg13_lv_nmos w=5u l=0.13u
.ends lna
"""


def test_device_fingers_in_either_orientation():
    lines = model.subcircuit_lines(LNA_TEXT.replace("X4 x2 g2 vss vdd", "X4 x9 g2 vss vss"), "lna")
    cs = next(device for device in model.DEVICES if device.name == "cs")
    fingers = model.device_fingers(lines, cs)
    assert [words[0] for words in fingers] == ["X0", "X1"]
    assert "l=0.13u" in fingers[1]


def test_device_finger_with_bulk_off_vss_fails():
    cs = next(device for device in model.DEVICES if device.name == "cs")
    with pytest.raises(DataError):
        model.device_fingers(model.subcircuit_lines(LNA_TEXT, "lna"), cs)


def test_missing_subcircuit_or_device_fails():
    with pytest.raises(DataError):
        model.subcircuit_lines(LNA_TEXT, "gm")
    with pytest.raises(DataError):
        model.subcircuit_lines(LNA_TEXT.replace(".ends lna", ""), "lna")
    gm = next(device for device in model.DEVICES if device.name == "gm_p")
    with pytest.raises(DataError):
        model.device_fingers(model.subcircuit_lines(LNA_TEXT, "lna"), gm)


def test_sensed_rx_puts_a_source_in_each_rf_pin_of_the_quad():
    text = (ROOT / "spice" / "rx.spice").read_text()
    sensed = model.sensed_rx(text)
    assert "xquad quad_rfp quad_rfn if_p if_n" in sensed
    assert "vsense_p gm_outp quad_rfp 0" in sensed and "vsense_n gm_outn quad_rfn 0" in sensed
    with pytest.raises(DataError):
        model.sensed_rx(text.replace("xquad gm_outp gm_outn", "xquad gm_outn gm_outp"))


def test_chain_deck_is_the_chain_bench():
    deck = model.chain_deck("header.spice", "cells.spice")
    bench = (ROOT / "benches" / "chain.sp").read_text()
    assert deck.splitlines()[0] == bench.splitlines()[0]
    assert f'.include "{ROOT / "spice" / "rx.spice"}"' in deck
    assert "tran 10p 160n 0 5p" in deck and "wrdata chain.dat" in deck


# the command

@pytest.mark.parametrize("script", [
    "echo 'Error: unknown subckt'; exit 1\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n",
    "exit 0\n",
])
def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys, script):
    run_dir = postfiles.fake_ngspice(tmp_path, monkeypatch, script, LNA_TEXT)
    assert model.main() != 0
    assert "=" not in capsys.readouterr().out
    assert not (run_dir / "model_noise.csv").exists()


def test_missing_environment_exits_nonzero(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert model.main() != 0
    assert "SIGNOFF_NETLIST" in capsys.readouterr().err
