"""Comparator offset and hysteresis"""

import os

import numpy as np

from measure import wave


def trip_points(time, column, out, az):
    """Column at az opening and at the rising and falling decisions of the sweep after it."""
    high = max(az)
    if high <= 0:
        raise wave.MeasureError("az never asserted")
    opened = wave.crossing(time, az, high / 2, rising=False)
    level = max(out) / 2
    if level <= 0.1:
        raise wave.MeasureError("out never rises")

    # find the sweep's turning points after az opens
    start = int(np.searchsorted(time, opened))
    top = start + int(np.argmax(column[start:]))
    bottom = start + int(np.argmin(column[start:top + 1]))
    if not time[bottom] < time[top] < time[-1]:
        raise wave.MeasureError("column is not swept up and back after az opens")

    rise = wave.crossing(time, out, level, rising=True, after=time[bottom])
    if rise > time[top]:
        raise wave.MeasureError("no rising decision on the up sweep")
    fall = wave.crossing(time, out, level, rising=False, after=time[top])
    return wave.at(time, column, opened), wave.at(time, column, rise), wave.at(time, column, fall)


def offset_and_hysteresis(time, column, out, az):
    """Offset of the rising decision from the az level, and the width between both decisions, in mV."""
    reference, rise, fall = trip_points(time, column, out, az)
    return 1e3 * (rise - reference), 1e3 * (rise - fall)


def folder_figures(folder):
    """Offset and hysteresis of the offset bench's run in a folder, in mV."""
    table = wave.load(os.path.join(folder, "offset.txt"), ["col", "out", "az"])
    return offset_and_hysteresis(table["time"], table["col"], table["out"], table["az"])


def measure():
    offset, hysteresis = folder_figures(wave.run_dir())
    wave.emit("offset_mv", offset)
    wave.emit("hysteresis_mv", hysteresis)


if __name__ == "__main__":
    wave.main(measure)
