"""Reading of the tables that ngspice's wrdata writes."""

import math
from pathlib import Path

import numpy as np


class DataError(Exception):
    """A bench's output that can't be measured."""


def read_wrdata(path, names):
    """Columns of a wrdata file as {name: array}, with the scale as "time" (or "frequency").

    wrdata writes the scale before every vector, so a file of n vectors has 2n columns
    (3n for complex data, which is read as magnitude and phase elsewhere).
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file; the deck did not write it")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise DataError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
    if not rows:
        raise DataError(f"{path}: holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise DataError(f"{path}: rows of different lengths")
    if width != 2 * len(names):
        raise DataError(f"{path}: {width} columns, where {len(names)} vectors need {2 * len(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: holds a value that is not finite")
    columns = {"scale": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


def figure(name, value):
    """One line as signoff and the datasheet read it."""
    if not math.isfinite(value):
        raise DataError(f"{name} is not a finite number")
    return f"{name} = {value:.6g}"
