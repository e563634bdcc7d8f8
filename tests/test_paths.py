import re
import subprocess
import sys
from pathlib import Path

import pytest

from coquina import paths
from coquina.wrdata import DataError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]

LNA = CASES / "paths_lna.spice"

# net, from, to and ohms of each path of the small lna cell, worked out by hand
EXPECTED = [
    ("rfin", "pin", "M1 sources", 2.0),
    ("rfin", "pin", "Cin bottom plate", 3.0),
    ("g1", "rppd end", "M1 gates", 57 / 39),
    ("g1", "Cc top plate", "M1 gates", 4.0),
    ("g2", "rppd end", "M2 gates", 5.0),
    ("g2", "Cin top plate", "M2 gates", 1.0),
    ("g3", "rppd end", "M3 gates", 7.0),
    ("g4", "rppd end", "M4 gates", 8.0),
    ("lna_outp", "pin", "M3 drains", 1.5),
    ("lna_outp", "pin", "fixed cap top plate", 0.5),
    ("lna_outn", "pin", "M4 drains", 1.5),
    ("lna_outn", "pin", "fixed cap top plate", 0.25),
    ("vss", "lna_outp cap bottom plate", "pin", 4.0),
    ("vdd", "lna_outn cap bottom plate", "pin", 6.0),
]


def run_paths(netlist):
    return subprocess.run([sys.executable, "-m", "coquina.paths", str(netlist)], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.fixture
def lna():
    return paths.read_netlist(LNA)


def resistance(netlist, first, second):
    return paths.effective_resistance(netlist.resistors, first, second)


# known networks

def test_series(lna):
    assert resistance(lna, {"rfin"}, {"rfin__s1"}) == pytest.approx(3.0, rel=1e-9)


def test_parallel(lna):
    assert resistance(lna, {"lna_outn"}, {"lna_outn__d"}) == pytest.approx(1.5, rel=1e-9)


def test_bridge(lna):
    assert resistance(lna, {"g1__r"}, {"g1"}) == pytest.approx(57 / 39, rel=1e-9)


def test_tied_set_shorts_what_lies_inside(lna):
    assert resistance(lna, {"g2__r"}, {"g2", "g2__f"}) == pytest.approx(5.0, rel=1e-9)


@pytest.mark.parametrize("first, second", [({"g1__r"}, {"g1"}), ({"rfin"}, {"rfin__s1", "rfin__s2"}),
                                           ({"vss__cp"}, {"vss__t2", "vss__t3"})])
def test_both_orders(lna, first, second):
    assert resistance(lna, first, second) == pytest.approx(resistance(lna, second, first), rel=1e-12)


def test_floating_ties_and_capacitors_are_left_out(lna):
    assert all("0" not in (first, second) for first, second, _ in lna.resistors)
    assert len(lna.resistors) == 36


# the lna's paths

def test_lna_paths(lna):
    found = [(net, start, end, resistance(lna, first, second))
             for net, start, end, first, second in paths.lna_paths(lna)]
    assert [row[:3] for row in found] == [row[:3] for row in EXPECTED]
    for row, expected in zip(found, EXPECTED):
        assert row[3] == pytest.approx(expected[3], rel=1e-9), row[:3]


def test_tank_with_caps_to_both_supplies():
    netlist = paths.read_netlist(CASES / "paths_lna_both_supplies.spice")
    found = {(net, start, end): resistance(netlist, first, second)
             for net, start, end, first, second in paths.lna_paths(netlist)}
    assert found[("lna_outp", "pin", "fixed cap top plate")] == pytest.approx(1 / 3, rel=1e-9)
    assert found[("vdd", "lna_outp cap bottom plate", "pin")] == pytest.approx(2.0, rel=1e-9)
    assert found[("vss", "lna_outp cap bottom plate", "pin")] == pytest.approx(4.0, rel=1e-9)
    assert found[("vdd", "lna_outn cap bottom plate", "pin")] == pytest.approx(6.0, rel=1e-9)
    assert len(found) == len(EXPECTED) + 1


def test_dummy_and_trim_switch_are_not_picked(lna):
    assert paths.terminals(lna, "sg13_lv_nmos", ("drain", "source"), "rfin", gate="g1") == {"rfin__s1", "rfin__s2"}
    assert paths.terminals(lna, "cap_cmim", ("top",), "lna_outp", bottom=paths.SUPPLIES) == {"lna_outp__c"}


def test_command_prints_every_path():
    result = run_paths(LNA)
    assert result.returncode == 0, result.stderr
    rows = result.stdout.splitlines()[2:]
    assert len(rows) == len(EXPECTED)
    for row, expected in zip(rows, EXPECTED):
        assert float(row.split()[-1]) == pytest.approx(expected[3], abs=0.006)


# failures

def test_set_that_touches_no_resistor(lna):
    with pytest.raises(DataError, match="touches no resistor"):
        resistance(lna, {"trim0"}, {"vss"})


def test_missing_net(lna):
    with pytest.raises(DataError, match="no net g7"):
        paths.terminals(lna, "sg13_lv_nmos", ("gate",), "g7")


def test_disconnected_pair(lna):
    with pytest.raises(DataError, match="no resistor path"):
        resistance(lna, {"rfin"}, {"g1"})


def test_overlapping_sets(lna):
    with pytest.raises(DataError, match="both sets"):
        resistance(lna, {"rfin", "rfin__m"}, {"rfin__m"})


def test_garbled_line():
    with pytest.raises(DataError, match="unparsed resistor"):
        paths.read_netlist(CASES / "paths_garbled.spice")


def test_resistor_to_ground():
    with pytest.raises(DataError, match="no floating-node tie"):
        paths.read_netlist(CASES / "paths_ground.spice")


@pytest.mark.parametrize("case, message", [("paths_lna_no_g4.spice", "no net g4"),
                                           ("paths_garbled.spice", "unparsed resistor"),
                                           ("paths_missing.spice", "no such file")])
def test_command_fails_without_a_number(case, message):
    result = run_paths(CASES / case)
    assert result.returncode == 1
    assert message in result.stderr
    assert not re.search(r"\d", result.stdout)
