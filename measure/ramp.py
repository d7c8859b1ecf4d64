"""Ramp linearity and slope"""

import os

import numpy as np

from measure.wave import MeasureError, at, crossing, crossings, emit, load, main, run_dir

FULL_SCALE = 0.5
FIT_LOW = 0.1
FIT_HIGH = 0.9
SLOPE_STEP = 8
GRID_POINTS = 2001
COMPARATORS = 16
SYNC_CYCLES = 2
CLOCK_PERIOD = 10e-9
END_WINDOW = 0.05
SETTLE_WINDOW = 1e-6
SETTLE_LIMIT = 2e-3


def mid_level(control):
    """Mid level of a control that must switch."""
    low, high = float(np.min(control)), float(np.max(control))
    if high - low < 0.5:
        raise MeasureError("ramp_run never switched")
    return 0.5 * (low + high)


def pulses(time, control):
    """Start and end of every high pulse of a control at its own mid level.

    A last pulse that is still high when the table ends is left out; held() finds it.
    """
    level = mid_level(control)
    rises = crossings(time, control, level, rising=True)
    falls = crossings(time, control, level, rising=False)
    found = []
    for start in rises:
        ends = [moment for moment in falls if moment > start]
        if ends:
            found.append((start, ends[0]))
    if not found:
        raise MeasureError("no ramp_run pulse")
    return found


def held(time, control):
    """Start of the last high pulse of a control, which must last to the end of the table."""
    level = mid_level(control)
    rises = crossings(time, control, level, rising=True)
    falls = crossings(time, control, level, rising=False)
    if not rises or falls and falls[-1] > rises[-1]:
        raise MeasureError("ramp_run is not left high at the end")
    return rises[-1]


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
    """Comparators whose output rises while the ramp runs, early enough for the synchroniser to pass it."""
    level = 0.5 * max(float(np.max(output)) for output in outputs)
    last = end - SYNC_CYCLES * CLOCK_PERIOD
    count = 0
    for output in outputs:
        before = np.interp(start, time, output)
        after = np.interp(last, time, output)
        count += before < level < after
    return count


def end_slope(time, ramp, start, end, slope):
    """Slope over the last 5 % of a run, as a fraction of the fitted slope."""
    first = end - END_WINDOW * (end - start)
    rise = np.interp(end, time, ramp) - np.interp(first, time, ramp)
    return float(rise / (end - first) / slope)


def stop(time, ramp, start):
    """Level of a ramp left running from start to the end of the table, which must have settled."""
    end = float(time[-1])
    if end - start < 2 * SETTLE_WINDOW:
        raise MeasureError(f"hold from {start:g} s is too short to settle")
    final = float(ramp[-1])
    earlier = at(time, ramp, end - SETTLE_WINDOW)
    if abs(final - earlier) > SETTLE_LIMIT:
        raise MeasureError(f"ramp still moving at the end of the hold: {earlier:.4f} to {final:.4f} V")
    if final < FULL_SCALE:
        raise MeasureError(f"held ramp stays at {final:.4f} V, below full scale")
    return final


def peak(time, waves, start):
    """Highest value of any waveform from start to the end of the table."""
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"no samples after {start:g} s")
    return max(float(np.max(wave[inside])) for wave in waves)


def measure():
    folder = run_dir()
    data = load(os.path.join(folder, "ramp.txt"), ["ramp", "run", "fast"])
    time = data["time"]

    # sort the runs by the slope control
    found = pulses(time, data["run"])
    hold = held(time, data["run"])
    fast_level = 0.5 * (float(np.min(data["fast"])) + float(np.max(data["fast"])))
    normal, steep = [], []
    for start, end in found:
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

    # still rising at the end of each convert
    emit("end_slope", end_slope(time, data["ramp"], *normal[0], slope))
    emit("end_slope", end_slope(time, data["ramp"], *steep[0], slope_fast))

    # count the comparators that decided in each run
    names = [f"out{index}" for index in range(1, COMPARATORS + 1)]
    outputs = load(os.path.join(folder, "decisions.txt"), names)
    waves = [outputs[name] for name in names]
    emit("deciding_comparators", decided(outputs["time"], waves, *normal[0]))
    emit("deciding_comparators_8x", decided(outputs["time"], waves, *steep[0]))

    # ramp left running and the summing nodes on it
    emit("stop_v", stop(time, data["ramp"], hold))
    names = [f"x{index}" for index in range(1, COMPARATORS + 1)]
    summing = load(os.path.join(folder, "summing.txt"), names)
    emit("runaway_x_v", peak(summing["time"], [summing[name] for name in names], hold))


if __name__ == "__main__":
    main(measure)
