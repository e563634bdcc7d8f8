import argparse
import re
import sys
import tomllib
from pathlib import Path

from coquina.wrdata import DataError, read_printed

TABLE = re.compile(r"^\s*\[\[?\s*([A-Za-z0-9_.]+)\s*\]\]?\s*(#.*)?$")
NAME = re.compile(r"^\s*name\s*=\s*\"([^\"]*)\"\s*(#.*)?$")
PARASITICS = re.compile(r"^\s*parasitics\s*=")


def parse_toml(text, where):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DataError(f"{where}: {error}") from None


def with_resistance(text, cell, where="configuration"):
    """A configuration's text with parasitics = "rc" in the [[cell]] table of
    cell, which is added at the end where there is none. The result is
    checked against the source, so that nothing else changes."""
    source = parse_toml(text, where)
    blocks = [[]]
    for line in text.splitlines():
        if TABLE.match(line):
            blocks.append([])
        blocks[-1].append(line)

    found = False
    for block in blocks:
        if not block or block[0].split("#")[0].strip() != "[[cell]]":
            continue
        names = [match.group(1) for match in map(NAME.match, block) if match]
        if names != [cell]:
            continue
        if found:
            raise DataError(f"{where}: cell {cell} is listed twice")
        found = True
        block[:] = [line for line in block if not PARASITICS.match(line)]
        position = next(index for index, line in enumerate(block) if NAME.match(line))
        block.insert(position + 1, 'parasitics = "rc"')
    lines = [line for block in blocks for line in block]
    if not found:
        lines += ["", "[[cell]]", f'name = "{cell}"', 'parasitics = "rc"']
    result = "\n".join(lines) + "\n"

    expected = dict(source)
    cells = [dict(entry) for entry in source.get("cell", [])]
    for entry in cells:
        if entry.get("name") == cell:
            entry["parasitics"] = "rc"
    if not found:
        cells.append({"name": cell, "parasitics": "rc"})
    expected["cell"] = cells
    if parse_toml(result, where) != expected:
        raise DataError(f"{where}: the copy would differ from its source in more than the parasitics of {cell}")
    return result


def write_config(source, destination, cell):
    source, destination = Path(source), Path(destination)
    if not source.is_file():
        raise DataError(f"{source}: no such file")
    text = with_resistance(source.read_text(), cell, str(source))
    destination.parent.mkdir(parents=True, exist_ok=True)
    destination.write_text(f"# scratch copy of {source} with resistance in {cell}, written by "
                           f"python3 -m coquina.rc config\n" + text)
    print(f"wrote {destination}")


# figures with and without resistance

def figures(out, bench, corner):
    path = Path(out) / "spec" / bench / corner / "post.log"
    values = read_printed(path)
    found = dict(values)
    if len(found) != len(values):
        raise DataError(f"{path}: a figure printed twice")
    return found


def compare(corners, runs):
    """Rows of (bench.figure, corner, capacitance only, with resistance) from
    each pair of signoff sim folders and the benches run into both."""
    rows = []
    for plain, resisted, benches in runs:
        for bench in benches:
            for corner in corners:
                before = figures(plain, bench, corner)
                after = figures(resisted, bench, corner)
                if before.keys() != after.keys():
                    raise DataError(f"{bench} at {corner}: figures {', '.join(before)} against "
                                    f"{', '.join(after)}")
                rows += [(f"{bench}.{name}", corner, before[name], after[name]) for name in before]
    return rows


def print_comparison(rows):
    print(f"{'figure':<24}  {'corner':<8}  {'C only':>9}  {'R and C':>9}  {'difference':>10}")
    for figure, corner, before, after in rows:
        print(f"{figure:<24}  {corner:<8}  {before:9.3f}  {after:9.3f}  {after - before:10.3f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m coquina.rc")
    commands = parser.add_subparsers(dest="command", required=True)
    config = commands.add_parser("config", help="copy a configuration with resistance in one cell")
    config.add_argument("source")
    config.add_argument("destination")
    config.add_argument("--cell", default="lna")
    table = commands.add_parser("compare", help="print each figure with and without resistance")
    table.add_argument("--corners", required=True, help="corners, with commas between them")
    table.add_argument("--runs", nargs=3, action="append", required=True,
                       metavar=("C_OUT", "RC_OUT", "BENCHES"),
                       help="the two signoff sim folders and the benches, with commas between them")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "config":
            write_config(arguments.source, arguments.destination, arguments.cell)
        else:
            corners = [corner for corner in arguments.corners.split(",") if corner]
            runs = [(plain, resisted, [bench for bench in benches.split(",") if bench])
                    for plain, resisted, benches in arguments.runs]
            if not corners or any(not benches for _, _, benches in runs):
                raise DataError("no corner or no bench")
            print_comparison(compare(corners, runs))
    except DataError as error:
        print(f"rc: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
