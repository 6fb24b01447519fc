"""Readers for ngspice wrdata tables."""

import math
import os

import numpy as np

from . import MeasurementError


def read_table(path):
    """Read a table written with wr_singlescale and wr_vecnames.

    Returns (scale, columns): the scale vector and a dict of name to vector.
    A name that appears twice in a row holds the real and imaginary parts of a
    complex vector.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(token) for token in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasurementError(f"{path}: {len(names)} names but rows of other widths")
    if not np.all(np.isfinite(rows)):
        raise MeasurementError(f"{path}: a value is not finite")

    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = rows[:, index] + 1j * rows[:, index + 1]
            index += 2
        else:
            columns[name] = rows[:, index]
            index += 1
    return rows[:, 0], columns


def column(columns, name, path="table"):
    """Return one named vector, failing plainly where the bench did not write it."""
    key = name.lower()
    for found, values in columns.items():
        if found.lower() == key:
            return values
    raise MeasurementError(f"{path}: no column {name} (has {', '.join(columns)})")


def run_dir():
    """The run folder of the bench that called the script."""
    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    if not os.path.isdir(folder):
        raise MeasurementError(f"run folder {folder} is missing")
    return folder


def report(name, value, digits=4):
    """Print one figure as a name = number line."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name}: no finite value")
    print(f"{name} = {value:.{digits}g}", flush=True)
