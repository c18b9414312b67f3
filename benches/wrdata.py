"""ngspice wrdata tables"""

from pathlib import Path

import numpy as np


class ParseError(Exception):
    pass


def read_table(path, needed):
    """Read a wrdata file with a header row of vector names into named columns.

    A name that repeats in the next column is a complex vector, real part first.
    """
    path = Path(path)
    if not path.is_file():
        raise ParseError(f"{path} is missing")
    rows = [line.split() for line in path.read_text(errors="replace").splitlines()
            if line.strip() and not line.lstrip().startswith("#")]
    if len(rows) < 2:
        raise ParseError(f"{path} holds no data rows")
    header, body = rows[0], rows[1:]
    if any(len(row) != len(header) for row in body):
        raise ParseError(f"{path} has rows of unequal length")
    try:
        values = np.array(body, dtype=float)
    except ValueError:
        raise ParseError(f"{path} holds a value that is not a number") from None
    return named_columns(path, header, values, needed)


def named_columns(path, header, values, needed):
    """Name the columns of numeric rows after their header, and fail on a value not finite or a column missing."""
    if not np.all(np.isfinite(values)):
        raise ParseError(f"{path} holds a value that is not finite")

    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = values[:, index] + 1j * values[:, index + 1]
            index += 2
        else:
            columns[name] = values[:, index]
            index += 1
    missing = [name for name in needed if name not in columns]
    if missing:
        raise ParseError(f"{path} lacks the columns {' '.join(missing)}")
    return columns
