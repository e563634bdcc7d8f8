import math
import re

import numpy as np
import pytest

from coquina import trim
from coquina.wrdata import DataError
import postfiles

FREQ = np.linspace(4.0e9, 6.0e9, 201)
STEP_HZ = 70e6
HALF_BANDWIDTH = 420e6


def tank(f0, peak=10.0, half_bandwidth=HALF_BANDWIDTH):
    return peak / np.sqrt(1 + ((FREQ - f0) / half_bandwidth) ** 2)


def linear_array(best, offset_hz=5e6, falling=True):
    """Resonance per code, one step apart, with `best` nearest 5.0 GHz.
    With falling set, capacitance rises with the code."""
    sign = 1 if falling else -1
    return {code: trim.F_CENTER + offset_hz + sign * STEP_HZ * (best - code) for code in trim.CODES}


def sweeps_from(resonances, peaks=None):
    peaks = peaks or {}
    return {code: (FREQ.copy(), tank(f0, peaks.get(code, 10.0))) for code, f0 in resonances.items()}


# known best code

@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("best", [0, 3, 5, 7])
def test_known_best_code(best, falling):
    result = trim.search(sweeps_from(linear_array(best, falling=falling)))
    assert result.code == best
    assert result.offset_pct == pytest.approx(0.1, abs=0.005)
    assert result.step_pct == pytest.approx(1.4, abs=0.01)
    assert result.offset_steps == pytest.approx(0.1 / 1.4, abs=0.005)
    assert result.flatness_db < 0.3


def test_flatness_of_known_detuning():
    resonances = linear_array(3, offset_hz=0)
    result = trim.search(sweeps_from(resonances))
    ratio = 1 + (100e6 / HALF_BANDWIDTH) ** 2
    assert result.flatness_db == pytest.approx(10 * np.log10(ratio), abs=1e-6)


def test_offset_below_and_above():
    below = trim.search(sweeps_from(linear_array(4, offset_hz=-20e6)))
    above = trim.search(sweeps_from(linear_array(4, offset_hz=20e6)))
    assert below.code == above.code == 4
    assert below.offset_pct == pytest.approx(0.4, abs=0.005)
    assert above.offset_pct == pytest.approx(0.4, abs=0.005)


def test_uneven_steps_use_local_step():
    resonances = {code: 5.3e9 - 60e6 * code - 4e6 * code ** 2 for code in trim.CODES}
    result = trim.search(sweeps_from(resonances))
    assert result.code == 4
    moves = [resonances[3] - resonances[4], resonances[4] - resonances[5]]
    assert result.step_pct == pytest.approx(100 * np.mean(moves) / 5e9, abs=0.01)


def test_out_of_range_reads_many_steps():
    resonances = {code: 5.6e9 - STEP_HZ * code for code in trim.CODES}
    result = trim.search(sweeps_from(resonances))
    assert result.code == 7
    assert result.offset_steps == pytest.approx(110 / 70, abs=0.01)


# ties

def tied_pair():
    # 5.0 GHz lies halfway between codes 3 and 4, so both are equally flat
    return linear_array(3, offset_hz=STEP_HZ / 2)


@pytest.mark.parametrize("louder, quieter", [(3, 4), (4, 3)])
def test_tie_goes_to_higher_center_gain(louder, quieter):
    peaks = {louder: 10.5, quieter: 10.0}
    table = [trim.code_gain(code, *sweep) for code, sweep in sweeps_from(tied_pair(), peaks).items()]
    assert table[louder].deviation_db == pytest.approx(table[quieter].deviation_db, abs=1e-9)
    assert trim.search(sweeps_from(tied_pair(), peaks)).code == louder


@pytest.mark.parametrize("falling", [True, False])
def test_equal_tie_goes_to_lower_code(falling):
    resonances = linear_array(3, offset_hz=STEP_HZ / 2 if falling else -STEP_HZ / 2, falling=falling)
    assert trim.search(sweeps_from(resonances)).code == 3


def test_pick_in_any_listing_order():
    table = [trim.CodeGain(code, 0.9, 1.0, 0.9) for code in trim.CODES]
    table[2] = trim.CodeGain(2, 0.99, 1.0, 0.99)
    table[6] = trim.CodeGain(6, 1.98, 2.0, 1.98)
    assert trim.pick_code(table) == 6
    assert trim.pick_code(list(reversed(table))) == 6

    table[6] = trim.CodeGain(6, 0.99, 1.0, 0.99)
    assert trim.pick_code(table) == 2
    assert trim.pick_code(list(reversed(table))) == 2


# missing or bad sweeps

@pytest.mark.parametrize("target", [4.9e9, 5.0e9, 5.1e9])
def test_sweep_missing_a_point(target):
    sweeps = sweeps_from(linear_array(3))
    freq, gain = sweeps[2]
    keep = np.abs(freq - target) > 1e6
    sweeps[2] = (freq[keep], gain[keep])
    with pytest.raises(DataError, match="no point"):
        trim.search(sweeps)


def test_sweep_missing_a_code():
    sweeps = sweeps_from(linear_array(3))
    del sweeps[5]
    with pytest.raises(DataError):
        trim.search(sweeps)


def test_gain_not_finite():
    sweeps = sweeps_from(linear_array(3))
    sweeps[6][1][100] = np.nan
    with pytest.raises(DataError):
        trim.search(sweeps)


def test_dead_array_has_no_step():
    resonances = {code: 5.01e9 for code in trim.CODES}
    with pytest.raises(DataError, match="does not move"):
        trim.search(sweeps_from(resonances))


def test_peak_at_sweep_edge():
    resonances = {code: 6.5e9 - STEP_HZ * code for code in trim.CODES}
    with pytest.raises(DataError, match="edge"):
        trim.search(sweeps_from(resonances))


# deck and simulation

def test_deck_steps_through_every_code():
    deck = trim.deck_text("header.spice", "cells.spice")
    blocks = deck.split("reset")[:-1]
    assert len(blocks) == 8
    for code, block in enumerate(blocks):
        assert re.findall(r"alterparam code=(\d)", block) == [str(code)]
    assert deck.count("wrdata") == 8
    assert "static_rx.inc" in deck


@pytest.mark.parametrize("bench", ["static_rx.inc", "lna_match.sp"])
def test_static_trim_pins_take_the_code_msb_first(bench):
    """Each pin's driver is a fraction of the IP's own supply, vdd less vss."""
    text = (trim.ROOT / "benches" / bench).read_text()
    pins = dict(re.findall(r"^etrim(\d) trim\1_source vss vdd vss \{(.*)\}$", text, re.MULTILINE))
    assert sorted(pins) == ["0", "1", "2"]
    for code in range(8):
        for bit, expression in pins.items():
            share = eval(expression, {"floor": math.floor, "code": code})
            assert share == (code >> int(bit) & 1)


@pytest.mark.parametrize("script", [
    "echo 'Error: unknown subckt'; exit 1\n",
    "echo 'Error: no such vector v(xdut.lna_outp)'\n",
    "echo 'doAnalyses: TRAN:  Timestep too small'\n",
    "exit 0\n",
])
def test_failed_simulation_exits_nonzero(tmp_path, monkeypatch, capsys, script):
    postfiles.fake_ngspice(tmp_path, monkeypatch, script)
    assert trim.main() != 0
    assert "=" not in capsys.readouterr().out


def test_simulation_read_back(tmp_path, monkeypatch, capsys):
    lines = ["for code in 0 1 2 3 4 5 6 7; do", "  echo ' frequency gain' > trim_code$code.dat"]
    script = "\n".join(lines) + "\n"
    resonances = linear_array(5)
    for code, f0 in resonances.items():
        rows = "\\n".join(f" {f:.10e} {g:.10e}" for f, g in zip(FREQ, tank(f0)))
        script += f"  [ $code = {code} ] && printf '{rows}\\n' >> trim_code$code.dat\n"
    script += "done\nexit 0\n"
    postfiles.fake_ngspice(tmp_path, monkeypatch, script)
    assert trim.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert int(figures["code"]) == 5
    assert float(figures["offset_steps"]) == pytest.approx(0.1 / 1.4, abs=0.005)
