# ----------------------------------------------------------------------------
# number_rows.py      Reader of headerless ngspice wrdata files
# ----------------------------------------------------------------------------
"""Rows of a wrdata file written without vector names, checked before use."""

import math
import os


class DataError(Exception):
    pass


def read_rows(path, columns):
    """Rows of COLUMNS finite numbers, at least three, whose first column (the
    sweep) is positive and rising."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            try:
                values = [float(field) for field in line.split()]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number row: {line.strip()}")
            if len(values) != columns:
                raise DataError(f"{path}:{number}: {len(values)} columns, {columns} expected")
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}:{number}: value not finite")
            rows.append(values)
    if len(rows) < 3:
        raise DataError(f"{path}: {len(rows)} rows, at least 3 expected")
    sweep = [row[0] for row in rows]
    if sweep[0] <= 0 or any(b <= a for a, b in zip(sweep, sweep[1:])):
        raise DataError(f"{path}: frequencies not positive and rising")
    return rows
