import json

import klayout.db as db
import pytest

from coquina import wide_space
from coquina.wide_space import LayoutError, Rule

DBU = 0.001
RULE = Rule(space=5.0, width=5.0, run=50.0)


def region(*boxes):
    return db.Region([db.DBox(*corners).to_itype(DBU) for corners in boxes]).merged()


def slot(gap, length, stripe):
    metal = region((0, 0, 2 * stripe + gap, length + 6))
    return metal - region((stripe, 3, stripe + gap, 3 + length))


def count(metal):
    return len(wide_space.violations(metal, RULE, DBU))


def write(path, cell="lna", boxes=((0, 0, 10, 60), (12, 0, 22, 60)), layer=(134, 0)):
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell)
    for corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    layout.write(str(path))
    return path


def garbled(path):
    path.write_text("not a layout")
    return path


# spaces inside one polygon

def test_closed_slot_between_wide_stripes():
    found = wide_space.violations(slot(2.0, 60.0, 10.0), RULE, DBU)
    assert len(found) == 1
    centre = found[0].bbox().center()
    assert centre.x == pytest.approx(11.0)
    assert centre.y == pytest.approx(33.0)


@pytest.mark.parametrize("gap, flagged", [(2.0, 1), (2.6, 1), (4.9, 1), (5.0, 0), (10.0, 0)])
def test_slot_width_against_the_space(gap, flagged):
    assert count(slot(gap, 60.0, 10.0)) == flagged


@pytest.mark.parametrize("length, flagged", [(26.0, 0), (49.0, 0), (50.0, 0), (51.0, 1), (100.0, 1)])
def test_slot_length_against_the_run(length, flagged):
    assert count(slot(2.0, length, 10.0)) == flagged


@pytest.mark.parametrize("stripe, flagged", [(2.6, 0), (4.0, 0), (6.0, 1), (9.0, 1)])
def test_stripe_width_against_the_width(stripe, flagged):
    assert count(slot(2.0, 60.0, stripe)) == flagged


def test_slot_cut_by_a_bridge():
    metal = slot(2.0, 97.0, 10.0) + region((10, 50, 12, 53))
    assert count(metal.merged()) == 0


# spaces between polygons

@pytest.mark.parametrize("boxes", [
    ((0, 0, 10, 60), (12, 0, 14, 60)),
    ((0, 0, 2, 60), (4, 0, 14, 60)),
])
def test_wide_beside_narrow_in_either_order(boxes):
    assert count(region(*boxes)) == 1


def test_narrow_beside_narrow():
    assert count(region((0, 0, 4, 60), (6, 0, 10, 60))) == 0


def test_run_is_the_overlap_of_the_two_lines():
    assert count(region((0, 0, 10, 60), (12, 20, 22, 80))) == 0
    assert count(region((0, 0, 10, 60), (12, 5, 22, 65))) == 1


def test_width_measured_on_the_part_beside_the_space():
    # a 4 um line that widens to 10 um only beyond the run
    metal = region((0, 0, 4, 60), (0, 60, 10, 70), (6, 0, 10, 60))
    assert count(metal) == 0


# the kit's rule

def test_kit_rule():
    assert wide_space.kit_rule() == Rule(space=5.0, width=5.0, run=50.0)


def test_kit_rule_without_a_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(LayoutError, match="PDK_ROOT"):
        wide_space.kit_rule()
    with pytest.raises(LayoutError, match="no such file"):
        wide_space.kit_rule(str(tmp_path))


def test_kit_rule_garbled(tmp_path):
    path = tmp_path / wide_space.KIT_RULES
    path.parent.mkdir(parents=True)
    path.write_text(json.dumps({"drc_rules": {"TM2_bR": 5.0, "TM2_bR_w": 5.0}}))
    with pytest.raises(LayoutError, match="TM2_bR_cr"):
        wide_space.kit_rule(str(tmp_path))
    path.write_text("{ not json")
    with pytest.raises(LayoutError):
        wide_space.kit_rule(str(tmp_path))


# layouts

def test_read_metal(tmp_path):
    metal, dbu = wide_space.read_metal(write(tmp_path / "cell.gds"), "lna")
    assert dbu == pytest.approx(DBU)
    assert metal.count() == 2
    assert count(metal) == 1


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such file"),
    (lambda path: garbled(path), "not a readable layout"),
    (lambda path: write(path, cell="other"), "no cell lna"),
    (lambda path: write(path, layer=(126, 0)), "no TopMetal2"),
])
def test_read_metal_fails(tmp_path, make, message):
    with pytest.raises(LayoutError, match=message):
        wide_space.read_metal(make(tmp_path / "cell.gds"), "lna")


def test_main(tmp_path, capsys):
    assert wide_space.main(["lna", str(write(tmp_path / "bad.gds"))]) == 1
    assert capsys.readouterr().out.strip() == "lna: TM2.bR, 1 violation at (11.000, 30.000)"
    clean = write(tmp_path / "clean.gds", boxes=((0, 0, 10, 60), (15, 0, 25, 60)))
    assert wide_space.main(["lna", str(clean)]) == 0
    assert capsys.readouterr().out.strip() == "lna: no TM2.bR violation"
    assert wide_space.main(["lna", str(tmp_path / "missing.gds")]) == 1
    assert "no such file" in capsys.readouterr().err
