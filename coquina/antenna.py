import argparse
import re
import sys
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

from coquina.wrdata import DataError, number


class ReportError(ValueError):
    pass


# the deck's cumulative ratio behind a rule, by the layer that ends the rule's name
CUMULATIVE = {
    "Metal1": "m1_ratio", "Metal2": "sum_m1_m2", "Metal3": "sum_m1_m3", "Metal4": "sum_m1_m4",
    "Metal5": "sum_m1_m5", "TopMetal1": "sum_m1_tm1", "TopMetal2": "sum_m1_tm2",
    "Via1": "sum_v1", "Via2": "sum_v1_v2", "Via3": "sum_v1_v3", "Via4": "sum_v1_v4",
    "TopVia1": "sum_v1_tv1", "TopVia2": "sum_v1_tv2",
}

TAGGED = re.compile(r"\[#(\w+)\]\s*(\w+):\s*(.*)")
SEGMENT = re.compile(r"'((?:[^'\\]|\\.)*)'|([^.']+)")


@dataclass
class Violations:
    rule: str
    count: int = 0
    ratios: list = field(default_factory=list)

    def worst_ratio(self):
        return max(self.ratios) if self.ratios else None


def category_path(text, where):
    text = (text or "").strip()
    if not text:
        raise ReportError(f"{where}: item without a category")
    segments, position = [], 0
    while position < len(text):
        match = SEGMENT.match(text, position)
        if not match:
            raise ReportError(f"{where}: unreadable category {text!r}")
        segments.append(match.group(1) if match.group(1) is not None else match.group(2))
        position = match.end()
        if position < len(text):
            if text[position] != ".":
                raise ReportError(f"{where}: unreadable category {text!r}")
            position += 1
    return tuple(segments)


def declared_categories(parent, prefix=()):
    found = set()
    for category in parent.findall("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReportError("a category without a name")
        path = prefix + (name,)
        found.add(path)
        inner = category.find("categories")
        if inner is not None:
            found |= declared_categories(inner, path)
    return found


def item_values(item, where):
    values = {}
    for value in item.iter("value"):
        match = TAGGED.fullmatch((value.text or "").strip())
        if not match:
            continue
        tag, kind, text = match.groups()
        if kind != "float":
            continue
        try:
            values[tag] = number(text, f"{where}: value {tag}")
        except DataError as error:
            raise ReportError(str(error)) from None
    return values


def read_report(path, cell):
    """Violations by rule in a KLayout report database that the kit's antenna
    deck wrote for cell. A clean report gives an empty dict."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ReportError(f"{path}: empty report")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: not a report database (root {root.tag})")
    top = (root.findtext("top-cell") or "").strip()
    if top != cell:
        raise ReportError(f"{path}: report of cell {top or 'none'}, not {cell}")
    categories, items = root.find("categories"), root.find("items")
    if categories is None or items is None:
        raise ReportError(f"{path}: no categories or items section")

    declared = declared_categories(categories)
    found = {}
    for number, item in enumerate(items.findall("item"), 1):
        where = f"{path}: item {number}"
        rule = category_path(item.findtext("category"), where)
        if rule not in declared:
            raise ReportError(f"{where}: category {'.'.join(rule)} is not declared")
        name = ".".join(rule)
        entry = found.setdefault(name, Violations(name))
        entry.count += 1
        values = item_values(item, where)
        tag = CUMULATIVE.get(name.rsplit("_", 1)[-1])
        if tag in values:
            entry.ratios.append(values[tag])
    return found


def summary(cell, found):
    if not found:
        return [f"{cell}: no antenna violation"]
    lines = []
    for name in sorted(found):
        entry = found[name]
        line = f"{cell}: {name}, {entry.count} violation{'s' if entry.count != 1 else ''}"
        if entry.worst_ratio() is not None:
            line += f", cumulative ratio up to {entry.worst_ratio():.1f}"
        lines.append(line)
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.antenna",
                                     description="violations by rule in the kit's antenna report of a drawn cell")
    parser.add_argument("cell")
    parser.add_argument("report")
    arguments = parser.parse_args(argv)
    try:
        found = read_report(arguments.report, arguments.cell)
    except ReportError as error:
        print(f"antenna: {arguments.cell}: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(arguments.cell, found)))
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
