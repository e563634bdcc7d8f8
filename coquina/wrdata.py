import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class DataError(ValueError):
    pass


def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_vecnames and
    wr_singlescale, by vector name. A name written twice in a row is a
    complex vector (real, then imaginary column)."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = lines[0]

    columns = []
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns.append((name, index, True))
            index += 2
        else:
            columns.append((name, index, False))
            index += 1

    try:
        rows = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise DataError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise DataError(f"{path}: rows do not match the header's {len(header)} columns")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a value is not finite")

    data = {}
    for name, index, is_complex in columns:
        if name in data:
            raise DataError(f"{path}: vector {name} written twice")
        if is_complex:
            data[name] = rows[:, index] + 1j * rows[:, index + 1]
        else:
            data[name] = rows[:, index]
    return data


PRINTED = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DataError(f"{where} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise DataError(f"{where} is not finite ({text!r})")
    return value


def read_printed(path):
    """'name = value' lines, as ngspice's print or a figure report writes
    them, in order. Any other line is an error."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    values = []
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = PRINTED.match(line)
        if not match:
            raise DataError(f"{path}: unparsed line {line.strip()!r}")
        name, text = match.groups()
        values.append((name, number(text, f"{path}: {name}")))
    if not values:
        raise DataError(f"{path}: no values")
    return values


def column(data, name, path="data"):
    if name not in data:
        raise DataError(f"{path}: no vector {name}")
    return data[name]


def print_figure(bench, name, value):
    if not math.isfinite(value):
        raise DataError(f"{bench}.{name} is not finite")
    print(f"{name} = {value:.6g}")


def run_post(benches, argv, usage):
    """Prints the figures of one bench's post from the run folder in
    $SIGNOFF_DIR. Returns the exit status: 2 for a wrong call, 1 when the
    data cannot give every figure."""
    if len(argv) != 1 or argv[0] not in benches:
        print(f"usage: {usage} {{{','.join(benches)}}}", file=sys.stderr)
        return 2
    bench = argv[0]
    try:
        run_dir = os.environ.get("SIGNOFF_DIR")
        if not run_dir:
            raise DataError("SIGNOFF_DIR not set")
        figures = benches[bench](Path(run_dir))
        for name, value in figures.items():
            if not math.isfinite(value):
                raise DataError(f"{bench}.{name} is not finite")
        for name, value in figures.items():
            print_figure(bench, name, value)
    except DataError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    return 0
