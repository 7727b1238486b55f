import re
from pathlib import Path

import numpy as np

FAILURE_LINE = re.compile(r"^[ \t]*(error|fatal)\b|\baborted\b", re.IGNORECASE | re.MULTILINE)


class MeasureError(ValueError):
    pass


def check_log(text, name):
    """Fails on any error that ngspice reported in a run's output."""
    found = FAILURE_LINE.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].split("\n", 1)[0].strip()
        raise MeasureError(f"{name}: ngspice reported '{line}'")


def read_table(path, columns):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    header = [name.lower() for name in lines[0]]
    if any(len(row) != len(header) for row in lines[1:]):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: a row is not numbers ({error})") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not a number")
    table = {}
    for column in columns:
        if column.lower() not in header:
            raise MeasureError(f"{path}: no column {column}")
        table[column] = data[:, header.index(column.lower())]
    return table
