"""Comparator delay and its spread over the column levels"""

import os

import numpy as np

from measure import wave

LEVELS = 5


def delay(time, ramp, column, out, az):
    """Time from the ramp's rise matching the column's fall to out crossing half its swing.

    Both changes are taken from the values at the moment az opened. Only the
    run after az opens counts, because the column dips while the bias starts.
    """
    opened = wave.crossing(time, az, max(az) / 2, rising=False)
    rise = ramp - wave.at(time, ramp, opened)
    fall = wave.at(time, column, opened) - column
    fall = np.where(time >= opened, fall, 0.0)
    if max(fall) < 1e-3:
        raise wave.MeasureError("column never falls")
    settled = time[int(np.argmax(fall >= 0.99 * max(fall)))]
    high = max(out)
    if high < 0.1:
        raise wave.MeasureError("out never rises")
    if wave.at(time, out, settled) > high / 2:
        raise wave.MeasureError("out already high when the column settles")
    equal = wave.crossing(time, rise - fall, 0.0, rising=True, after=settled)
    decision = wave.crossing(time, out, high / 2, rising=True, after=settled)
    return decision - equal


def spread(delays):
    """Largest minus smallest delay."""
    if len(delays) < 2:
        raise wave.MeasureError("fewer than two delays")
    return max(delays) - min(delays)


def measure():
    names = ["ramp", "az"] + [f"{kind}{index}" for index in range(1, LEVELS + 1) for kind in ("col", "out")]
    table = wave.load(os.path.join(wave.run_dir(), "delay.txt"), names)
    delays = []
    for index in range(1, LEVELS + 1):
        value = delay(table["time"], table["ramp"], table[f"col{index}"], table[f"out{index}"], table["az"])
        wave.emit("delay_ns", value * 1e9)
        delays.append(value)
    wave.emit("spread_ns", spread(delays) * 1e9)


if __name__ == "__main__":
    wave.main(measure)
