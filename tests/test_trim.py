import math
import re

import numpy as np
import pytest

from coquina import trim
from coquina.wrdata import DataError
import postfiles

FREQ = np.linspace(4.0e9, 6.0e9, 201)
BAND = np.array([4.9e9, 5.0e9, 5.1e9])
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


# search of a mismatch sample, three points a code

def band_sweeps(resonances, peaks=None):
    peaks = peaks or {}
    return {code: (BAND.copy(), tank_at(BAND, f0, peaks.get(code, 10.0))) for code, f0 in resonances.items()}


@pytest.mark.parametrize("falling", [True, False])
@pytest.mark.parametrize("best", [0, 2, 6, 7])
def test_band_search_known_best_code(best, falling):
    resonances = linear_array(best, falling=falling)
    code, flatness_db, table = trim.band_search(band_sweeps(resonances))
    assert code == best
    assert code == trim.search(sweeps_from(resonances)).code
    assert flatness_db == pytest.approx(table[best].deviation_db)
    assert flatness_db < 0.3


@pytest.mark.parametrize("louder, quieter", [(3, 4), (4, 3)])
def test_band_search_tie_goes_to_higher_center_gain(louder, quieter):
    code, _, table = trim.band_search(band_sweeps(tied_pair(), {louder: 10.5, quieter: 10.0}))
    assert table[louder].deviation_db == pytest.approx(table[quieter].deviation_db, abs=1e-9)
    assert code == louder


@pytest.mark.parametrize("falling", [True, False])
def test_band_search_equal_tie_goes_to_lower_code(falling):
    resonances = linear_array(3, offset_hz=STEP_HZ / 2 if falling else -STEP_HZ / 2, falling=falling)
    assert trim.band_search(band_sweeps(resonances))[0] == 3


@pytest.mark.parametrize("target", [4.9e9, 5.0e9, 5.1e9])
def test_band_search_missing_a_point(target):
    sweeps = band_sweeps(linear_array(3))
    freq, gain = sweeps[4]
    keep = freq != target
    sweeps[4] = (np.append(freq[keep], 5.2e9), np.append(gain[keep], 1.0))
    with pytest.raises(DataError, match="no point"):
        trim.band_search(sweeps)


# balun balance

def tanks(gain, gain_db=0.0, phase_deg=0.0):
    """Tanks of a differential gain whose ratio tank_p / tank_n is
    -10^(gain_db/20) turned by phase_deg."""
    ratio = -(10 ** (gain_db / 20)) * np.exp(1j * np.radians(phase_deg))
    tank_n = gain / (ratio - 1)
    return ratio * tank_n, tank_n


def supply_balance(code, supply, gains_db, phases_deg):
    tank_p, tank_n = tanks(np.full(3, 5.0), np.array(gains_db), np.array(phases_deg))
    return trim.code_balance(code, supply, BAND, tank_p, tank_n)


def test_balance_reads_gain_and_phase():
    balances = supply_balance(3, "bond", [0.4, -0.25, 1.1], [-3.0, 6.0, 0.5])
    assert [entry.freq for entry in balances] == list(BAND)
    assert [entry.gain_db for entry in balances] == pytest.approx([0.4, 0.25, 1.1], abs=1e-9)
    assert [entry.phase_deg for entry in balances] == pytest.approx([3.0, 6.0, 0.5], abs=1e-9)


@pytest.mark.parametrize("worst_supply", ["bond", "stiff"])
@pytest.mark.parametrize("reverse", [False, True])
def test_worst_balance_over_both_supplies(worst_supply, reverse):
    other = "stiff" if worst_supply == "bond" else "bond"
    balances = (supply_balance(3, worst_supply, [0.2, -0.9, 0.3], [1.0, 2.0, -8.5])
                + supply_balance(3, other, [0.6, 0.1, -0.7], [-4.0, 3.0, 0.5])
                + supply_balance(4, worst_supply, [3.0, 3.0, 3.0], [30.0, 30.0, 30.0]))
    if reverse:
        balances.reverse()
    gain_db, phase_deg = trim.worst_balance(balances, 3)
    assert gain_db == pytest.approx(0.9, abs=1e-9)
    assert phase_deg == pytest.approx(8.5, abs=1e-9)


@pytest.mark.parametrize("gain_supply, phase_supply", [("bond", "stiff"), ("stiff", "bond")])
def test_worst_gain_and_phase_from_different_points(gain_supply, phase_supply):
    values = {gain_supply: ([0.5, 0.1, 0.1], [1.0, 1.0, 1.0]),
              phase_supply: ([0.1, 0.1, 0.1], [1.0, 6.0, 1.0])}
    balances = supply_balance(0, "bond", *values["bond"]) + supply_balance(0, "stiff", *values["stiff"])
    assert trim.worst_balance(balances, 0) == pytest.approx((0.5, 6.0), abs=1e-9)


@pytest.mark.parametrize("angle", [179.0, -179.0, 181.0, -181.0])
def test_balance_phase_wraps(angle):
    tank_n = np.full(3, 1.0 + 0j)
    tank_p = np.full(3, np.exp(1j * np.radians(angle)))
    balances = trim.code_balance(3, "bond", BAND, tank_p, tank_n)
    assert [entry.phase_deg for entry in balances] == pytest.approx([1.0] * 3, abs=1e-9)
    assert [entry.gain_db for entry in balances] == pytest.approx([0.0] * 3, abs=1e-9)


def test_balance_at_a_missing_frequency():
    tank_p, tank_n = tanks(np.full(3, 5.0))
    with pytest.raises(DataError, match="no point at 5.100"):
        trim.code_balance(3, "stiff", np.array([4.9e9, 5.0e9, 5.2e9]), tank_p, tank_n)


def test_balance_of_a_dead_tank():
    tank_p, tank_n = tanks(np.full(3, 5.0))
    tank_n[1] = 0
    with pytest.raises(DataError, match="zero"):
        trim.code_balance(3, "bond", BAND, tank_p, tank_n)


@pytest.mark.parametrize("missing", ["bond", "stiff"])
def test_worst_balance_without_a_supply(missing):
    balances = [entry for supply in trim.SUPPLIES if supply != missing
                for entry in supply_balance(5, supply, [0.1] * 3, [1.0] * 3)]
    with pytest.raises(DataError, match=f"on the {missing} supply"):
        trim.worst_balance(balances, 5)


@pytest.mark.parametrize("dropped", range(6))
def test_worst_balance_without_one_point(dropped):
    balances = supply_balance(5, "bond", [0.1] * 3, [1.0] * 3) + supply_balance(5, "stiff", [0.1] * 3, [1.0] * 3)
    del balances[dropped]
    with pytest.raises(DataError, match="no balance at code 5"):
        trim.worst_balance(balances, 5)


def test_worst_balance_at_another_code():
    balances = supply_balance(5, "bond", [0.1] * 3, [1.0] * 3) + supply_balance(5, "stiff", [0.1] * 3, [1.0] * 3)
    with pytest.raises(DataError, match="no balance at code 4"):
        trim.worst_balance(balances, 4)


def test_worst_balance_with_a_point_twice():
    balances = supply_balance(5, "bond", [0.1] * 3, [1.0] * 3) * 2 + supply_balance(5, "stiff", [0.1] * 3, [1.0] * 3)
    with pytest.raises(DataError, match="two balances"):
        trim.worst_balance(balances, 5)


# nominal run or mismatch sample

def header(name):
    return (trim.ROOT / "tests" / "cases" / name).read_text()


def test_nominal_run_and_sample():
    assert trim.is_sample("", header("trim_header_tt.spice")) is False
    assert trim.is_sample("12", header("trim_header_tt_sample.spice")) is True


@pytest.mark.parametrize("seed, name", [("12", "trim_header_tt.spice"), ("", "trim_header_tt_sample.spice")])
def test_seed_and_header_disagree(seed, name):
    with pytest.raises(DataError, match="SIGNOFF_SEED"):
        trim.is_sample(seed, header(name))


@pytest.mark.parametrize("seed, text, message", [
    (None, header("trim_header_tt.spice"), "not set"),
    ("twelve", header("trim_header_tt_sample.spice"), "not a seed"),
    ("", "", "0 times"),
    ("", header("trim_header_tt.spice").replace("cornerMOSlv", "cornerMOSxx"), "0 times"),
    ("", header("trim_header_tt.spice") * 2, "2 times"),
])
def test_run_kind_unreadable(seed, text, message):
    with pytest.raises(DataError, match=message):
        trim.is_sample(seed, text)


# deck and simulation

def deck_blocks(deck):
    return deck.split("reset")


def test_nominal_deck_sweeps_every_code_on_both_supplies():
    deck = trim.deck_text("header.spice", "cells.spice", sample=False)
    blocks = deck_blocks(deck)
    assert len(blocks) == 17
    for code, block in enumerate(blocks[:8]):
        assert re.findall(r"alterparam code=(\d)", block) == [str(code)]
    for code, block in enumerate(blocks[1:9]):
        assert trim.FULL_SWEEP in block
        assert f"wrdata trim_code{code}.dat gain tank_p tank_n" in block
    assert "alterparam bond" not in "".join(blocks[:8])
    assert re.findall(r"alterparam bond=(\d)", blocks[8]) == ["0"]
    for code, block in enumerate(blocks[9:]):
        assert trim.BAND_POINTS in block
        assert f"wrdata trim_stiff_code{code}.dat tank_p tank_n" in block
    assert "static_rx.inc" in deck
    assert "shell" not in deck


def test_sample_deck_picks_inside_its_run():
    deck = trim.deck_text("header.spice", "cells.spice", sample=True, python="/venv/bin/python3")
    blocks = deck_blocks(deck)
    assert len(blocks) == 10
    for code, block in enumerate(blocks[1:9]):
        assert trim.BAND_POINTS in block
        assert trim.FULL_SWEEP not in block
        assert f"wrdata trim_code{code}.dat gain tank_p tank_n" in block
    assert "alterparam bond" not in "".join(blocks[:8])
    last = blocks[8].splitlines()
    order = ["shell /venv/bin/python3 -m coquina.trim pick", f"load {trim.PICK_FILE}",
             "alterparam code=$picked", "alterparam bond=0"]
    assert [last.index(line) for line in order] == sorted(last.index(line) for line in order)
    assert "wrdata trim_stiff_code{$picked}.dat tank_p tank_n" in blocks[9]


def test_bond_scales_to_nothing():
    """The supply elements keep their literal bond values, and bond=0 leaves
    at most a billionth of each."""
    text = (trim.ROOT / "benches" / "static_rx.inc").read_text()
    assert re.findall(r"^\.param bond=(\S+)$", text, re.MULTILINE) == ["1"]
    elements = dict((name, (value, scale)) for name, value, scale in re.findall(
        r"^(rsupply|lsupply|lground) \S+ \S+ (\S+) scale=\{(.*)\}$", text, re.MULTILINE))
    assert {name: value for name, (value, _) in elements.items()} == \
        {"rsupply": "0.3", "lsupply": "1n", "lground": "0.1n"}
    for _, scale in elements.values():
        assert eval(scale, {"max": max, "bond": 1}) == 1
        assert 0 <= eval(scale, {"max": max, "bond": 0}) <= 1e-9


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


def write_code_files(folder, resonances, freq, stiff_freq, balance=None):
    """Bond runs on freq and stiff-supply runs on stiff_freq for each code,
    with balance[(supply, code)] = (gain_db, phase_deg), balanced elsewhere."""
    balance = balance or {}
    folder.mkdir()
    for code, f0 in resonances.items():
        for name, supply, points in ((trim.sweep_file(code), "bond", freq),
                                     (trim.stiff_file(code), "stiff", stiff_freq)):
            gain = tank_at(points, f0)
            tank_p, tank_n = tanks(gain, *balance.get((supply, code), (0.0, 0.0)))
            columns = {"frequency": points, "gain": gain} if supply == "bond" else {"frequency": points}
            columns.update(tank_p=tank_p, tank_n=tank_n)
            postfiles.write_wrdata(folder / name, columns)


def tank_at(freq, f0, peak=10.0):
    return peak / np.sqrt(1 + ((freq - f0) / HALF_BANDWIDTH) ** 2)


def figures_of(output):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in output.splitlines() if " = " in line)}


NOMINAL_BALANCE = {("bond", 5): (0.3, -2.0), ("stiff", 5): (-0.8, 4.5), ("stiff", 4): (1.5, 9.0)}


def test_simulation_read_back(tmp_path, monkeypatch, capsys):
    source = tmp_path / "source"
    write_code_files(source, linear_array(5), FREQ, BAND, NOMINAL_BALANCE)
    postfiles.fake_ngspice(tmp_path, monkeypatch, f"cp {source}/*.dat .\nexit 0\n")
    assert trim.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert int(figures["code"]) == 5
    assert figures["offset_steps"] == pytest.approx(0.1 / 1.4, abs=0.005)
    assert figures["balun_gain_db"] == pytest.approx(0.8, abs=1e-6)
    assert figures["balun_phase_deg"] == pytest.approx(4.5, abs=1e-6)


def test_nominal_without_a_stiff_run_fails(tmp_path, monkeypatch, capsys):
    source = tmp_path / "source"
    write_code_files(source, linear_array(5), FREQ, BAND)
    (source / trim.stiff_file(5)).unlink()
    postfiles.fake_ngspice(tmp_path, monkeypatch, f"cp {source}/*.dat .\nexit 0\n")
    assert trim.main() == 1
    assert "=" not in capsys.readouterr().out


# the fake runs the deck's own pick line, then writes the stiff-supply run of the code picked
SAMPLE_SCRIPT = """cp {source}/trim_code*.dat .
sed -n 's/^shell //p' "$2" | sh
code=$(sed -n '$p' {pick} | cut -f 2)
cp {source}/trim_stiff_code$code.dat .
exit 0
"""


def test_sample_searches_three_points(tmp_path, monkeypatch, capsys):
    source = tmp_path / "source"
    balance = {("bond", 2): (-0.6, 3.0), ("stiff", 2): (0.4, -7.5), ("stiff", 3): (2.0, 20.0)}
    write_code_files(source, linear_array(2), BAND, BAND, balance)
    postfiles.fake_ngspice(tmp_path, monkeypatch, SAMPLE_SCRIPT.format(source=source, pick=trim.PICK_FILE),
                           header="trim_header_tt_sample.spice", seed="7")
    assert trim.main() == 0
    figures = figures_of(capsys.readouterr().out)
    assert int(figures["code"]) == 2
    assert figures["balun_gain_db"] == pytest.approx(0.6, abs=1e-6)
    assert figures["balun_phase_deg"] == pytest.approx(7.5, abs=1e-6)
    assert "offset_steps" not in figures and "step_pct" not in figures
    f0 = linear_array(2)[2]
    deviations = [20 * np.log10(tank_at(edge, f0) / tank_at(trim.F_CENTER, f0)) for edge in trim.F_EDGES]
    assert figures["flatness_db"] == pytest.approx(max(np.abs(deviations)), abs=1e-6)


def test_sample_with_the_stiff_run_at_another_code_fails(tmp_path, monkeypatch, capsys):
    source = tmp_path / "source"
    write_code_files(source, linear_array(2), BAND, BAND)
    script = f"cp {source}/trim_code*.dat {source}/{trim.stiff_file(3)} .\nexit 0\n"
    postfiles.fake_ngspice(tmp_path, monkeypatch, script, header="trim_header_tt_sample.spice", seed="7")
    assert trim.main() == 1
    assert "=" not in capsys.readouterr().out


def test_pick_without_runs_writes_nothing(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert trim.main(["pick"]) == 1
    assert not (tmp_path / trim.PICK_FILE).exists()


def test_unknown_argument():
    assert trim.main(["search"]) == 2
