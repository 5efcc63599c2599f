import math
import re
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def canonical(name):
    # ngspice keeps a vector name as the deck spelled it, and names are case-insensitive
    name = name.strip().lower()
    branch = re.fullmatch(r"(.+)#branch", name)
    if branch:
        return f"i({branch.group(1)})"
    return name


def _column_index(header, name):
    matches = [index for index, column in enumerate(header) if canonical(column) == canonical(name)]
    if not matches:
        raise MeasureError(f"no column {name}; the file has {' '.join(header)}")
    if len(matches) > 1:
        raise MeasureError(f"{len(matches)} columns match {name}: {' '.join(header[index] for index in matches)}")
    return matches[0]


def read(path, names):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if header[0].lower() != "time":
        raise MeasureError(f"{path}: first column is {header[0]}, not time (wrdata of a transient with wr_vecnames)")
    if [column.lower() for column in header].count("time") > 1:
        raise MeasureError(f"{path}: more than one time column (wrdata without wr_singlescale)")
    body = lines[1:]
    if len(body) < 2:
        raise MeasureError(f"{path}: {len(body)} data lines, too short for a waveform")

    # parse
    for number, line in enumerate(body, start=2):
        fields = len(line.split())
        if fields != len(header):
            raise MeasureError(f"{path}:{number}: {fields} fields, the header has {len(header)}")
    try:
        table = np.array(" ".join(body).split(), dtype=float).reshape(len(body), len(header))
    except ValueError:
        for number, line in enumerate(body, start=2):
            for field in line.split():
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric value {field!r}") from None
        raise
    bad = np.argwhere(~np.isfinite(table))
    if bad.size:
        row, column = bad[0]
        raise MeasureError(f"{path}:{row + 2}: {header[column]} is {table[row, column]}")

    # ngspice can print two time points closer than its printed digits as
    # one time; keep the later of them
    later = np.append(np.diff(table[:, 0]) != 0, True)
    rows = np.flatnonzero(later) + 2
    table = table[later]
    time = table[:, 0]
    steps = np.flatnonzero(np.diff(time) <= 0)
    if steps.size:
        row = steps[0] + 1
        raise MeasureError(f"{path}:{rows[row]}: time {time[row]:.7e} does not increase after {time[row - 1]:.7e}")

    columns = {"time": time}
    for name in names:
        columns[name] = table[:, _column_index(header, name)]
    return columns


def write(path, columns):
    names = list(columns)
    table = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as output:
        output.write(" " + "".join(f"{name:<14} " for name in names) + "\n")
        for row in table:
            output.write("".join(f"{value: .7e}  " for value in row) + "\n")


def supply(values, name):
    value = float(np.median(values))
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"{name} sits at {value:.4g} V")
    return value
