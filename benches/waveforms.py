"""Reading ngspice wrdata tables, finding level crossings and printing figures, for the bench scripts."""

import re
import sys

import numpy as np


def read_table(path, columns, error=ValueError):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Every failure raises `error`: a missing file or column, a short row, a value that is
    not a finite number, or time that does not increase.
    """
    try:
        with open(path) as stream:
            names = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as reason:
        raise error(f"cannot read {path}: {reason}") from None
    missing = [name for name in columns if name not in names]
    if missing:
        raise error(f"{path} lacks {', '.join(missing)}")
    if any(len(row) != len(names) for row in rows):
        raise error(f"{path} has a row of the wrong length")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise error(f"{path} has a value that is not a number") from None
    if len(table) < 2 or not np.all(np.isfinite(table)):
        raise error(f"{path} is empty or holds nan")
    waves = {name: table[:, names.index(name)] for name in columns}
    if np.any(np.diff(waves["time"]) <= 0):
        raise error(f"{path} has time that does not increase")
    return waves


def crossings(time, signal, level, rising):
    """Times at which signal crosses level upwards (rising) or downwards, interpolated."""
    above = signal > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def log_values(text, labels, failure):
    """The number on the one line 'label = number' of a log, for each label."""
    found = {}
    for label in labels:
        match = re.findall(rf"^{re.escape(label)}\s*=\s*(\S+)\s*$", text, re.M)
        if len(match) != 1:
            raise failure(f"the log holds {len(match)} lines '{label} = ...', not one")
        try:
            found[label] = float(match[0])
        except ValueError:
            raise failure(f"the log line '{label} = {match[0]}' is not a number") from None
    return found


def report(script, measure, failure):
    """Prints the figures that measure() returns as 'name = value', or the failure and 1."""
    try:
        figures = measure()
    except failure as error:
        print(f"{script}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
