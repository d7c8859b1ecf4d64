"""Decisions and delay of the comparator alone"""

import os

from measure import wave


def settled(time, ramp, column, az):
    """Moment the column has made 99 % of its fall, taken before the ramp starts.

    The fall is read where the ramp has risen 1 mV since az opened, because the
    decision kicks the column back through C1 later on.
    """
    opened = wave.crossing(time, az, max(az) / 2, rising=False)
    start = wave.crossing(time, ramp - wave.at(time, ramp, opened), 1e-3, rising=True, after=opened)
    fall = wave.at(time, column, opened) - column
    step = wave.at(time, fall, start)
    if step < 1e-3:
        raise wave.MeasureError("column does not fall before the ramp starts")
    return wave.crossing(time, fall, 0.99 * step, rising=True, after=opened)


def decisions(time, ramp, column, out, az):
    """Edges of out after the column settles.

    A clean decision is one rising edge and no falling edge. An output that is
    already high when the column has settled made its decision too early and
    counts as none.
    """
    start = settled(time, ramp, column, az)
    level = max(az) / 2
    if wave.at(time, out, start) > level:
        return 0
    rises = [moment for moment in wave.crossings(time, out, level, rising=True) if moment > start]
    falls = [moment for moment in wave.crossings(time, out, level, rising=False) if moment > start]
    return len(rises) + len(falls) if falls else len(rises)


def delay(time, ramp, column, out, az):
    """Time from the ramp's rise matching the column's fall to out rising, both taken from az opening."""
    opened = wave.crossing(time, az, max(az) / 2, rising=False)
    start = settled(time, ramp, column, az)
    rise = ramp - wave.at(time, ramp, opened)
    fall = wave.at(time, column, opened) - column
    equal = wave.crossing(time, rise - fall, 0.0, rising=True, after=start)
    decision = wave.crossing(time, out, max(az) / 2, rising=True, after=start)
    return decision - equal


def measure():
    table = wave.load(os.path.join(wave.run_dir(), "alone.txt"), ["ramp", "az", "col", "out"])
    count = decisions(table["time"], table["ramp"], table["col"], table["out"], table["az"])
    wave.emit("decisions", count)
    if count == 1:
        wave.emit("delay_ns", delay(table["time"], table["ramp"], table["col"], table["out"], table["az"]) * 1e9)


if __name__ == "__main__":
    wave.main(measure)
