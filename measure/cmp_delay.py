"""Comparator delay and its spread over the column levels"""

import os

import numpy as np

from measure import wave

LEVELS = 5

# the 1x conversion ends and the 8x one begins when the ramp is reset at 18.5 us
SLOPE_WINDOWS = (("1x", 0.0, 18.5e-6), ("8x", 18.5e-6, None))


def delay(time, ramp, column, out, az, start=None, stop=None):
    """Time from the ramp's rise matching the column's fall to out crossing half its swing."""
    return decision_timing(time, ramp, column, out, az, start, stop)[0]


def decision_timing(time, ramp, column, out, az, start=None, stop=None):
    """Delay as delay() gives it, and the moment at which the rise matched the fall.

    Both changes are taken from the values at the moment az opened after start.
    Only the run after az opens counts, because the column dips while the
    bias starts, and a decision must come before stop.
    """
    opened = wave.crossing(time, az, max(az) / 2, rising=False, after=start)
    if stop is not None and opened >= stop:
        raise wave.MeasureError("az does not open inside the window")
    end = time[-1] if stop is None else stop
    inside = (time >= opened) & (time <= end)
    rise = ramp - wave.at(time, ramp, opened)
    fall = np.where(inside, wave.at(time, column, opened) - column, 0.0)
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
    if decision > end:
        raise wave.MeasureError("no decision inside the window")
    return decision - equal, equal


def spread(delays):
    """Largest minus smallest delay."""
    if len(delays) < 2:
        raise wave.MeasureError("fewer than two delays")
    return max(delays) - min(delays)


def slope_delays(folder):
    """Each slope's delays at the five levels, in seconds, from a run folder."""
    names = ["ramp", "az"] + [f"{kind}{index}" for index in range(1, LEVELS + 1) for kind in ("col", "out")]
    table = wave.load(os.path.join(folder, "delay.txt"), names)
    found = {}
    for slope, start, stop in SLOPE_WINDOWS:
        found[slope] = [delay(table["time"], table["ramp"], table[f"col{index}"], table[f"out{index}"], table["az"],
                              start, stop) for index in range(1, LEVELS + 1)]
    return found


def measure():
    for slope, delays in slope_delays(wave.run_dir()).items():
        print(f"{slope} delays: " + " ".join(f"{value * 1e9:.2f}" for value in delays) + " ns")
        wave.emit(f"delay_{slope}_ns", float(np.mean(delays)) * 1e9)
        if slope == "1x":
            wave.emit("spread_ns", spread(delays) * 1e9)
        else:
            wave.emit("spread_8x_ns", spread(delays) * 1e9)


if __name__ == "__main__":
    wave.main(measure)
