import subprocess
import sys
from pathlib import Path

import pytest

from coquina import antenna
from coquina.antenna import ReportError

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).resolve().parents[1]


def run_reader(cell, report):
    return subprocess.run([sys.executable, "-m", "coquina.antenna", cell, str(report)], cwd=ROOT,
                          capture_output=True, text=True)


# known reports

def test_clean_report_has_no_violation():
    assert antenna.read_report(CASES / "antenna_clean.xml", "lna") == {}


def test_two_rules_counted_apart():
    found = antenna.read_report(CASES / "antenna_two_rules.xml", "lna")
    assert sorted(found) == ["Ant.b_TopMetal1", "Ant.b_TopMetal2"]
    assert found["Ant.b_TopMetal1"].count == 3
    assert found["Ant.b_TopMetal2"].count == 2


def test_worst_ratio_in_either_order():
    found = antenna.read_report(CASES / "antenna_two_rules.xml", "lna")
    assert found["Ant.b_TopMetal1"].worst_ratio() == pytest.approx(315.75)
    assert found["Ant.b_TopMetal2"].worst_ratio() == pytest.approx(330.0)


def test_summary_lines():
    found = antenna.read_report(CASES / "antenna_two_rules.xml", "lna")
    assert antenna.summary("lna", found) == [
        "lna: Ant.b_TopMetal1, 3 violations, cumulative ratio up to 315.8",
        "lna: Ant.b_TopMetal2, 2 violations, cumulative ratio up to 330.0",
    ]
    assert antenna.summary("lna", {}) == ["lna: no antenna violation"]


def test_category_path():
    assert antenna.category_path("'Ant.b_TopMetal1'", "here") == ("Ant.b_TopMetal1",)
    assert antenna.category_path("'group'.'Ant.a'", "here") == ("group", "Ant.a")
    with pytest.raises(ReportError):
        antenna.category_path("", "here")


# reports that must fail

@pytest.mark.parametrize("case, message", [
    ("antenna_missing.xml", "no such file"),
    ("antenna_empty.xml", "empty report"),
    ("antenna_garbled.xml", "not a report database"),
    ("antenna_undeclared.xml", "not declared"),
    ("antenna_bad_number.xml", "not a number"),
])
def test_bad_report_fails(case, message):
    with pytest.raises(ReportError, match=message):
        antenna.read_report(CASES / case, "lna")


def test_report_of_another_cell_fails():
    with pytest.raises(ReportError, match="not gm"):
        antenna.read_report(CASES / "antenna_clean.xml", "gm")


# command line

def test_command_passes_a_clean_report():
    result = run_reader("lna", CASES / "antenna_clean.xml")
    assert result.returncode == 0
    assert result.stdout.strip() == "lna: no antenna violation"


def test_command_fails_on_violations():
    result = run_reader("lna", CASES / "antenna_two_rules.xml")
    assert result.returncode == 1
    assert "Ant.b_TopMetal1, 3 violations" in result.stdout
    assert "Ant.b_TopMetal2, 2 violations" in result.stdout


@pytest.mark.parametrize("case", ["antenna_missing.xml", "antenna_garbled.xml"])
def test_command_fails_on_a_bad_report(case):
    result = run_reader("lna", CASES / case)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "antenna: lna:" in result.stderr
