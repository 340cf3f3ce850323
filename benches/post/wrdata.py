# ngspice wrdata reader

import math
import os
import sys
from pathlib import Path


class DataError(Exception):
    pass


# Report a bad input and exit non-zero
def fail(script, error):
    print(f"{script}: {error}", file=sys.stderr)
    sys.exit(1)


# Locate a file of the run folder
def data_file(name):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    path = Path(folder) / name
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return path


# Read rows of exactly `columns` finite numbers
def read_rows(path, columns):
    rows = []
    with open(path, encoding="ascii", errors="replace") as stream:
        text = stream.read()

    # Refuse a cut last line, since a file that ends mid-number still parses
    if text and not text.endswith("\n"):
        raise DataError(f"{path} ends in the middle of a line")

    for number, line in enumerate(text.split("\n")[:-1], start=1):
        fields = line.split()
        if len(fields) != columns:
            raise DataError(f"{path} line {number} has {len(fields)} columns, expected {columns}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path} line {number} is not numeric: {line.strip()[:60]}") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path} line {number} holds a non-finite value")
        rows.append(values)

    if len(rows) < 2:
        raise DataError(f"{path} holds {len(rows)} rows, too few to measure")
    return rows


# Check that the sweep rises and reaches its stop, so that a cut file is caught
def check_sweep(path, axis, stop, unit, strict=False):
    for i in range(1, len(axis)):
        if axis[i] < axis[i - 1] or strict and axis[i] == axis[i - 1]:
            raise DataError(f"{path} sweep does not rise at row {i + 1}")
    if axis[-1] < stop * (1 - 1e-3):
        raise DataError(f"{path} ends at {axis[-1]:g} {unit}, short of the stop at {stop:g} {unit}")


def interpolate(x0, y0, x1, y1, x):
    if x1 == x0:
        return y0
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
