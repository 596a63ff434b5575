import math
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = [name.lower() for name in lines[0]]
    try:
        values = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable sample ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a sample is not a finite number")
    table = {}
    for column in columns:
        if column.lower() not in names:
            raise MeasureError(f"{path}: column {column} missing")
        table[column] = values[:, names.index(column.lower())]
    time = table.get(columns[0])
    if time is not None and np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {columns[0]} is not monotonic")
    return table


def crossings(time, signal, level, direction):
    """Times at which signal crosses level, rising (+1) or falling (-1), by linear interpolation."""
    if direction not in (1, -1):
        raise ValueError("direction is +1 or -1")
    time = np.asarray(time, dtype=float)
    above = (np.asarray(signal, dtype=float) - level) * direction > 0
    found = []
    for index in np.flatnonzero(~above[:-1] & above[1:]):
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1)
    return np.array(found)


def sample(time, signal, at):
    """Signal at the given times, by linear interpolation; a time outside the record fails."""
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the record")
    return np.interp(at, time, signal)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def emit(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")


def post(record, columns, figures, check=None):
    """The body of a bench's post step: the figures of a record in the run folder, printed one a line.

    figures(table, logic_high) returns the figures by name; check(folder), if given, runs first.
    Returns the exit status: 1 when anything needed is missing or unreadable."""
    try:
        logic_high = float(os.environ["SIGNOFF_VDDD"])
    except (KeyError, ValueError):
        print("error: SIGNOFF_VDDD is not set to a number", file=sys.stderr)
        return 1
    try:
        folder = run_folder()
        if check:
            check(folder)
        for name, value in figures(read_table(folder / record, columns), logic_high).items():
            emit(name, value)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
