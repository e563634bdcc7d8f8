import argparse
import csv
import fnmatch
import math
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

# values.csv says schematic for every row of a models configuration, so each bench's source is
# kept here. The lna is the one drawn block, and every bench that holds it simulates its extraction.
SOURCES = {
    "chain": "extracted layout",
    "lna_sp": "extracted layout",
    "lna_ac": "extracted layout",
    "lna_noise": "extracted layout",
    "lna_kick": "extracted layout",
    "trim": "extracted layout",
    "lna_match": "extracted layout",
    "tia_loop": "schematic",
    "tia_start": "schematic",
    "model": "model",
}
DRAWN_CELL = "lna"

TYPICAL = "tt"
HEADER = ["row", "where", "value", "unit", "netlist"]
OUTPUT = Path("doc/datasheet_figures.rst")


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    configuration: str
    name: str
    bench: str
    unit: str
    minimum: float | None
    maximum: float | None
    corners: list
    every_corner: bool
    samples: int
    stretch: bool

    @property
    def source(self):
        return SOURCES[self.bench]

    @property
    def bounded(self):
        return self.minimum is not None or self.maximum is not None

    def margin(self, value):
        bounds = [(1, self.minimum), (-1, self.maximum)]
        return min((sign * (value - bar) for sign, bar in bounds if bar is not None), default=0)

    @property
    def limit(self):
        if self.minimum is not None and self.maximum is not None:
            text = f"{self.minimum:g} to {self.maximum:g}"
        elif self.minimum is not None:
            text = f"at least {self.minimum:g}"
        elif self.maximum is not None:
            text = f"at most {self.maximum:g}"
        else:
            text = "none"
        if not self.every_corner:
            text += " at " + ", ".join(self.corners)
        return text + " (stretch)" * self.stretch


@dataclass
class Value:
    row: str
    corner: str
    sample: int | None
    number: float
    unit: str

    @property
    def where(self):
        return self.corner + f" sample {self.sample}" * (self.sample is not None)


@dataclass
class Figure:
    row: Row
    values: list

    @property
    def measured(self):
        return bool(self.values)

    @property
    def worst(self):
        return min(self.values, key=lambda value: self.row.margin(value.number))

    @property
    def typical(self):
        found = [value for value in self.values if value.corner == TYPICAL]
        if not found:
            return None
        return min(found, key=lambda value: self.row.margin(value.number)).number

    @property
    def status(self):
        if not self.values:
            return "not measured, listed as pending"
        if not self.row.bounded:
            return "measured"
        return "met" if self.row.margin(self.worst.number) >= 0 else "missed"


# configurations

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def gather(path, seen=()):
    """The tables of a configuration, its included files first, as signoff reads them."""
    if path in seen:
        raise DatasheetError(f"{path} includes itself")
    table = read_toml(path)
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    parts = []
    for name in included:
        parts += gather(Path(name), (*seen, path))
    return parts + [table]


def drawn_cells(parts):
    cells = set()
    for part in parts:
        library = part.get("library", {})
        if library.get("layout"):
            cells.update(library.get("cells", []))
        cells.update(cell["name"] for cell in part.get("cell", []) if cell.get("layout"))
    return cells


def read_rows(configuration, path):
    parts = gather(path)
    corners = [corner["name"] for part in parts for corner in part.get("corner", [])]
    if TYPICAL not in corners:
        raise DatasheetError(f"{path}: no corner {TYPICAL}")
    drawn = drawn_cells(parts)

    rows = []
    for entry in (spec for part in parts for spec in part.get("spec", [])):
        name = entry.get("name", "")
        where = f"{path}: row {name!r}"
        bench, _, quantity = entry.get("figure", "").rpartition(".")
        if not (name and bench and quantity):
            raise DatasheetError(f"{where} needs a name and a figure BENCH.NAME")
        if name in (row.name for row in rows):
            raise DatasheetError(f"{where} is written twice")
        if bench not in SOURCES:
            raise DatasheetError(f"{where}: bench {bench} has no source in the datasheet's table")
        if SOURCES[bench] == "extracted layout" and DRAWN_CELL not in drawn:
            raise DatasheetError(f"{where}: bench {bench} is listed as extracted, but {DRAWN_CELL} has no layout here")
        if entry.get("min") is None and entry.get("max") is None and not entry.get("stretch"):
            raise DatasheetError(f"{where} has no limit")

        samples = entry.get("samples", 0)
        chosen = entry.get("corners") or ([TYPICAL] if samples else corners)
        if unknown := [corner for corner in chosen if corner not in corners]:
            raise DatasheetError(f"{where} names unknown corners {', '.join(unknown)}")
        rows.append(Row(configuration, name, bench, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        list(chosen), sorted(chosen) == sorted(corners), samples, entry.get("stretch", False)))
    return rows


# values

def read_values(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(HEADER)}")

    values = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise DatasheetError(f"{path}, line {number}: {len(line)} fields, not {len(HEADER)}")
        name, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: {name} has the value {text!r}, not a finite number")
        place = re.fullmatch(r"(\w+)(?: sample ([1-9]\d*))?", where)
        if not place:
            raise DatasheetError(f"{path}, line {number}: {name} is at {where!r}, neither a corner nor a sample")
        sample = int(place[2]) if place[2] else None
        values.append(Value(name, place[1], sample, value, unit))
    return values


def match(rows, values, path, pending):
    known = {row.name for row in rows}
    if unknown := sorted({value.row for value in values} - known):
        raise DatasheetError(f"{path}: rows {', '.join(unknown)} are in no row of the configuration")

    figures = []
    for row in rows:
        found = [value for value in values if value.row == row.name]
        if not found:
            if not any(fnmatch.fnmatchcase(f"{row.configuration}:spec:{row.name}", key) for key in pending):
                raise DatasheetError(f"{path}: row {row.name} has no value")
            figures.append(Figure(row, []))
            continue

        if units := sorted({value.unit for value in found} - {row.unit}):
            raise DatasheetError(f"{path}: row {row.name} is in {', '.join(units)}, not {row.unit}")
        samples = range(1, row.samples + 1) if row.samples else [None]
        expected = [(corner, sample) for corner in row.corners for sample in samples]
        places = [(value.corner, value.sample) for value in found]
        if len(set(places)) != len(places):
            raise DatasheetError(f"{path}: row {row.name} has two values at one place")
        missing = [place for place in expected if place not in places]
        extra = [place for place in places if place not in expected]
        if missing or extra:
            words = [f"{len(missing)} missing" * bool(missing), f"{len(extra)} not expected" * bool(extra)]
            first = (missing or extra)[0]
            shown = first[0] + f" sample {first[1]}" * (first[1] is not None)
            raise DatasheetError(f"{path}: row {row.name} has {' and '.join(filter(None, words))} places, first {shown}")
        figures.append(Figure(row, found))
    return figures


def read_pending(path):
    if path is None:
        return []
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return [line.split()[0] for line in path.read_text().splitlines() if line.strip()]


def collect(value_paths, signoff, pending_path=None):
    configurations = sorted(path.stem for path in signoff.glob("*.toml") if not path.name.endswith(".limits.toml"))
    named = {}
    for path in value_paths:
        if path.name != "values.csv" or path.parent.name != "spec":
            raise DatasheetError(f"{path}: not a spec/values.csv of a sign-off run")
        configuration = path.parent.parent.name
        if configuration not in configurations:
            raise DatasheetError(f"{path}: no configuration {configuration} in {signoff}")
        if configuration in named:
            raise DatasheetError(f"{path}: a second values file for {configuration}")
        named[configuration] = path
    if missing := [name for name in configurations if name not in named]:
        raise DatasheetError(f"no values file for {', '.join(missing)}")

    pending = read_pending(pending_path)
    figures = []
    for path in value_paths:
        configuration = path.parent.parent.name
        rows = read_rows(configuration, signoff / f"{configuration}.toml")
        figures += match(rows, read_values(path), path, pending)
    return figures


# table

def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:#.3g}"


def cells(figure):
    row = figure.row
    name = f"``{row.name}``" + f", {row.samples} samples a corner" * bool(row.samples)
    source = row.source if row.bench == row.source else f"{row.source} ({row.bench})"
    if not figure.measured:
        return [name, row.limit, "", "", "", "", row.unit, source, figure.status]
    numbers = [value.number for value in figure.values]
    typical = "not run" if figure.typical is None else number(figure.typical)
    worst = figure.worst.where if row.bounded else ""
    return [name, row.limit, number(min(numbers)), typical, number(max(numbers)), worst, row.unit, source, figure.status]


def render(figures, command, run):
    lines = [
        f".. Generated by {command} from {run}. Do not edit.",
        "",
        f"Figures from {run}.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    header = ["Row", "Limit", "Min", "Typ (tt)", "Max", "Worst at", "Unit", "Source", "Status"]
    for entries in [header] + [cells(figure) for figure in figures]:
        lines.append(f"   * - {entries[0]}")
        lines += [f"     - {entry}".rstrip() for entry in entries[1:]]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.datasheet")
    parser.add_argument("values", nargs="+", type=Path, help="spec/values.csv of each configuration's sign-off run")
    parser.add_argument("run", help="the run that wrote them, as the table names it")
    parser.add_argument("--pending", type=Path, help="let the rows listed in this file stand as not measured")
    parser.add_argument("--signoff", type=Path, default=Path("signoff"), help="folder of the configurations")
    parser.add_argument("--out", type=Path, default=OUTPUT)
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)

    try:
        if not options.run.strip() or options.run.endswith(".csv"):
            raise DatasheetError("the last argument names the run, for example 'make test at commit abc1234'")
        figures = collect(options.values, options.signoff, options.pending)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    command = shlex.join(["python3", "-m", "coquina.datasheet", *arguments])
    options.out.write_text(render(figures, command, options.run.strip()))
    print(f"datasheet: {len(figures)} rows written to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
