import tomllib
from pathlib import Path

import pytest

from coquina import rc
from coquina.wrdata import DataError

ROOT = Path(__file__).resolve().parents[1]

CONFIG = """\
kind = "analog"

[[cell]]
name = "bias"
parasitics = "c"

[[cell]]
name = "lna"   # the drawn core
layout = "build/gds/lna.gds"

[[bench]]
name = "lna_match"
"""


def cells(text):
    return {entry["name"]: entry for entry in tomllib.loads(text)["cell"]}


def test_cell_gets_resistance():
    result = cells(rc.with_resistance(CONFIG, "lna"))
    assert result["lna"] == {"name": "lna", "layout": "build/gds/lna.gds", "parasitics": "rc"}
    assert result["bias"]["parasitics"] == "c"


def test_cell_is_added_where_missing():
    result = cells(rc.with_resistance(CONFIG, "gm"))
    assert result["gm"] == {"name": "gm", "parasitics": "rc"}
    assert "parasitics" not in result["lna"]


def test_earlier_parasitics_are_replaced():
    text = CONFIG.replace('layout = "build/gds/lna.gds"', 'parasitics = "c"\nlayout = "build/gds/lna.gds"')
    result = rc.with_resistance(text, "lna")
    assert cells(result)["lna"]["parasitics"] == "rc"
    assert result.count("parasitics") == 2


def test_cell_listed_twice():
    with pytest.raises(DataError, match="listed twice"):
        rc.with_resistance(CONFIG.replace('name = "bias"', 'name = "lna"'), "lna")


CONFIGURATIONS = [path for path in sorted((ROOT / "signoff").glob("*.toml")) if not path.name.endswith(".limits.toml")]


@pytest.mark.parametrize("config", CONFIGURATIONS, ids=lambda path: path.name)
def test_project_configurations(config):
    result = tomllib.loads(rc.with_resistance(config.read_text(), "lna", config.name))
    assert [entry for entry in result["cell"] if entry["name"] == "lna"][0]["parasitics"] == "rc"


def write_post(out, bench, corner, text):
    folder = out / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(text)


def test_compare(tmp_path):
    write_post(tmp_path / "c", "lna_ac", "tt", "tank_db = 17.61\nimbalance_db = 0.06\n")
    write_post(tmp_path / "rc", "lna_ac", "tt", "tank_db = 8.92\nimbalance_db = 2.39\n")
    rows = rc.compare(["tt"], [(tmp_path / "c", tmp_path / "rc", ["lna_ac"])])
    assert rows == [("lna_ac.tank_db", "tt", 17.61, 8.92), ("lna_ac.imbalance_db", "tt", 0.06, 2.39)]


def test_compare_fails_on_a_missing_run(tmp_path):
    write_post(tmp_path / "c", "lna_ac", "tt", "tank_db = 17.61\n")
    with pytest.raises(DataError, match="no such file"):
        rc.compare(["tt"], [(tmp_path / "c", tmp_path / "rc", ["lna_ac"])])


def test_compare_fails_on_other_figures(tmp_path):
    write_post(tmp_path / "c", "lna_ac", "tt", "tank_db = 17.61\n")
    write_post(tmp_path / "rc", "lna_ac", "tt", "gain_db = 8.92\n")
    with pytest.raises(DataError, match="figures"):
        rc.compare(["tt"], [(tmp_path / "c", tmp_path / "rc", ["lna_ac"])])
