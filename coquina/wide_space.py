import argparse
import json
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

TOP_METAL2 = (134, 0)
RULE_NAME = "TM2.bR"
KIT_RULES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"


class LayoutError(ValueError):
    pass


@dataclass(frozen=True)
class Rule:
    space: float
    width: float
    run: float


def kit_rule(pdk_root=None):
    """TM2.bR from the kit's DRC table: the space beside a line wider than width, over a run longer than run."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutError("PDK_ROOT is not set")
    path = Path(root) / KIT_RULES
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    try:
        rules = json.loads(path.read_text())["drc_rules"]
        return Rule(float(rules["TM2_bR"]), float(rules["TM2_bR_w"]), float(rules["TM2_bR_cr"]))
    except (ValueError, KeyError, TypeError) as error:
        raise LayoutError(f"{path}: no TM2_bR, TM2_bR_w and TM2_bR_cr ({error})") from None


def violations(metal, rule, dbu):
    """Edge pairs closer than rule.space over a run longer than rule.run, where the metal behind at least one
    edge is rule.width across. Spaces inside one polygon count, such as a closed slot between stripes."""
    metal = metal.merged()
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    edges = metal.edges()
    wide_edges = edges & wide
    narrow_edges = edges - wide_edges
    space, run = round(rule.space / dbu), round(rule.run / dbu) + 1
    found = wide_edges.space_check(space, False, db.Metrics.Projection, None, run, None)
    found += wide_edges.separation_check(narrow_edges, space, False, db.Metrics.Projection, None, run, None)
    return [pair.to_dtype(dbu) for pair in found.each()]


def read_metal(path, cell):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: not a readable layout ({error})") from None
    if not layout.has_cell(cell):
        raise LayoutError(f"{path}: no cell {cell}")
    index = layout.find_layer(*TOP_METAL2)
    # the region is copied out flat, because one that still reads the layout comes back empty once it is gone
    metal = db.Region() if index is None else db.Region(layout.cell(cell).begin_shapes_rec(index)).merged()
    if metal.is_empty():
        raise LayoutError(f"{path}: no TopMetal2 ({TOP_METAL2[0]}/{TOP_METAL2[1]}) in cell {cell}")
    return metal, layout.dbu


def summary(cell, found):
    if not found:
        return [f"{cell}: no {RULE_NAME} violation"]
    places = ", ".join(f"({pair.bbox().center().x:.3f}, {pair.bbox().center().y:.3f})" for pair in found)
    return [f"{cell}: {RULE_NAME}, {len(found)} violation{'s' if len(found) != 1 else ''} at {places}"]


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.wide_space",
                                     description="the kit's TM2.bR on a drawn cell, spaces inside one polygon included")
    parser.add_argument("cell")
    parser.add_argument("layout")
    arguments = parser.parse_args(argv)
    try:
        rule = kit_rule()
        metal, dbu = read_metal(arguments.layout, arguments.cell)
    except LayoutError as error:
        print(f"wide_space: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    found = violations(metal, rule, dbu)
    print("\n".join(summary(arguments.cell, found)))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
