"""Ramp linearity and slope"""

import os

import numpy as np

from measure.wave import MeasureError, crossing, crossings, emit, load, main, run_dir

FULL_SCALE = 0.5
FIT_LOW = 0.1
FIT_HIGH = 0.9
SLOPE_STEP = 8
GRID_POINTS = 2001
COMPARATORS = 16


def pulses(time, control):
    """Start and end of every high pulse of a control at its own mid level."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low < 0.5:
        raise MeasureError("ramp_run never switched")
    level = 0.5 * (low + high)
    rises = crossings(time, control, level, rising=True)
    falls = crossings(time, control, level, rising=False)
    found = []
    for start in rises:
        ends = [moment for moment in falls if moment > start]
        if not ends:
            raise MeasureError(f"ramp_run rises at {start:g} s and never falls")
        found.append((start, ends[0]))
    if not found:
        raise MeasureError("no ramp_run pulse")
    return found


def residual(time, ramp, start, end):
    """Even grid over 10 to 90 % of full scale, the deviation from the least-squares line on it, and the slope.

    The window is taken on the ramp itself, from its level when the reset opens.
    A ramp that does not rise by 90 % of full scale before the reset closes is an error.
    """
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than three samples between {start:g} and {end:g} s")
    times, values = time[inside], ramp[inside]
    base = values[0]

    # find the fit window
    low = crossing(times, values, base + FIT_LOW * FULL_SCALE)
    high = crossing(times, values, base + FIT_HIGH * FULL_SCALE, after=low)

    # fit on an even grid so dense time steps do not weigh more
    grid = np.linspace(low, high, GRID_POINTS)
    samples = np.interp(grid, times, values)
    slope, offset = np.polyfit(grid - low, samples, 1)
    return grid, samples - (slope * (grid - low) + offset), float(slope)


def fit(time, ramp, start, end):
    """Slope and largest deviation from the least-squares line between 10 and 90 % of full scale."""
    _, deviation, slope = residual(time, ramp, start, end)
    return slope, float(np.max(np.abs(deviation)))


def decided(time, outputs, start, end):
    """Comparators whose output rises while the ramp runs."""
    level = 0.5 * max(float(np.max(output)) for output in outputs)
    count = 0
    for output in outputs:
        before = np.interp(start, time, output)
        after = np.interp(end, time, output)
        count += before < level < after
    return count


def measure():
    folder = run_dir()
    data = load(os.path.join(folder, "ramp.txt"), ["ramp", "run", "fast"])
    time = data["time"]

    # sort the runs by the slope control
    fast_level = 0.5 * (float(np.min(data["fast"])) + float(np.max(data["fast"])))
    normal, steep = [], []
    for start, end in pulses(time, data["run"]):
        middle = np.interp(0.5 * (start + end), time, data["fast"])
        (steep if middle > fast_level else normal).append((start, end))
    if len(normal) != 1 or len(steep) != 1:
        raise MeasureError(f"expected one 1x and one 8x run, found {len(normal)} and {len(steep)}")

    # fit both runs
    slope, inl = fit(time, data["ramp"], *normal[0])
    slope_fast, inl_fast = fit(time, data["ramp"], *steep[0])

    emit("inl_mv", inl * 1e3)
    emit("slope_ratio", slope_fast / (SLOPE_STEP * slope))
    emit("swing_time_us", FULL_SCALE / slope * 1e6)
    emit("inl_8x_mv", inl_fast * 1e3)

    # count the comparators that kicked back during the 1x run
    names = [f"out{index}" for index in range(1, COMPARATORS + 1)]
    outputs = load(os.path.join(folder, "decisions.txt"), names)
    emit("deciding_comparators", decided(outputs["time"], [outputs[name] for name in names], *normal[0]))


if __name__ == "__main__":
    main(measure)
