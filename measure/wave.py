"""Waveform tables and figures"""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


def run_dir():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise MeasureError("SIGNOFF_DIR is not set")
    return path


def load(path, names):
    """Read an ngspice wrdata table into one array per name.

    wrdata writes a scale column before every vector, so a table of n vectors
    has 2n columns. Every scale column must equal the first.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such table")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number row: {line.strip()[:60]}")
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    width = 2 * len(names)
    if any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {width} columns for {', '.join(names)}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: value not finite")
    scale = table[:, 0]
    for column in range(2, width, 2):
        if not np.array_equal(table[:, column], scale):
            raise MeasureError(f"{path}: scale columns differ")
    data = {"time": scale}
    for index, name in enumerate(names):
        data[name] = table[:, 2 * index + 1]
    return data


def crossing(time, value, level, rising=True, after=None):
    """First time the waveform crosses level in the given direction, interpolated."""
    start = 1 if after is None else max(int(np.searchsorted(time, after, side="right")), 1)
    for index in range(start, len(time)):
        before, now = value[index - 1], value[index]
        if rising and before < level <= now or not rising and before > level >= now:
            fraction = (level - before) / (now - before)
            moment = time[index - 1] + fraction * (time[index] - time[index - 1])
            if after is None or moment > after:
                return moment
    edge = "rising" if rising else "falling"
    raise MeasureError(f"no {edge} crossing of {level:g}")


def crossings(time, value, level, rising=True):
    """Every crossing of level in the given direction."""
    found = []
    after = None
    while True:
        try:
            moment = crossing(time, value, level, rising, after)
        except MeasureError:
            return found
        found.append(moment)
        after = np.nextafter(moment, math.inf)
        if after >= time[-1]:
            return found


def at(time, value, moment):
    """Waveform value at a moment inside the table."""
    if moment < time[0] or moment > time[-1]:
        raise MeasureError(f"time {moment:g} outside the table")
    return float(np.interp(moment, time, value))


def emit(name, value):
    """Print one figure the way signoff reads it; a figure that is not finite is an error."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name}: no finite value")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a measurement as a post script: errors end it with a non-zero status."""
    try:
        measure()
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
