"""Whole-column conversion figures"""

import os

import numpy as np

from measure import wave

CLOCK_PERIOD = 10e-9
CODE_BITS = 10
SINK_SATURATION = 0.25
SUPPLY_SETTLED = 1e-3


def ramp_slope(time, ramp, start, stop):
    """Least-squares slope of the ramp between two moments, over 10 to 90 % of what it swings there."""
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise wave.MeasureError("ramp window holds fewer than three points")
    low, high = ramp[window].min(), ramp[window].max()
    swing = high - low
    if swing <= 0:
        raise wave.MeasureError("ramp does not move during convert")
    inside = window & (ramp >= low + 0.1 * swing) & (ramp <= low + 0.9 * swing)
    if np.count_nonzero(inside) < 3:
        raise wave.MeasureError("ramp has too few points between 10 and 90 %")
    slope = np.polyfit(time[inside], ramp[inside], 1)[0]
    if slope <= 0:
        raise wave.MeasureError("ramp falls during convert")
    return float(slope)


def decision_moment(time, ramp, column, sampled, after):
    """First moment after az opened at which the ramp's rise equals the column's fall."""
    ramp_zero = wave.at(time, ramp, sampled)
    column_zero = wave.at(time, column, sampled)
    balance = (ramp - ramp_zero) - (column_zero - column)
    return wave.crossing(time, balance, 0.0, rising=True, after=after), column_zero


def read_code(bits, overflow, underflow):
    """Binary code from logic levels, least significant bit first."""
    code = sum(int(bit) << index for index, bit in enumerate(bits))
    return code, bool(overflow), bool(underflow)


def conversions(data):
    """One window per conversion, from ramp_run's rise to its fall."""
    threshold = 0.5 * float(np.max(data["run"]))
    if threshold <= 0:
        raise wave.MeasureError("ramp_run never rises")
    rises = wave.crossings(data["time"], data["run"], threshold, rising=True)
    falls = wave.crossings(data["time"], data["run"], threshold, rising=False)
    windows = []
    for rise in rises:
        fall = next((moment for moment in falls if moment > rise), None)
        if fall is None:
            raise wave.MeasureError(f"convert starting at {rise:g} s never ends")
        windows.append((rise, fall))
    if not windows:
        raise wave.MeasureError("no conversion in the run")
    return windows


def convert_figures(data, codes, window):
    """Expected code, code error, decisions, drift and headroom of one conversion."""
    time = data["time"]
    start, stop = window
    high = 0.5 * float(np.max(data["az"]))
    az_falls = [moment for moment in wave.crossings(time, data["az"], high, rising=False) if moment < start]
    if not az_falls:
        raise wave.MeasureError(f"no auto-zero before the convert at {start:g} s")
    sampled = az_falls[-1]

    slope = ramp_slope(time, data["ramp"], start, stop)
    lsb = slope * CLOCK_PERIOD
    crossing, column_zero = decision_moment(time, data["ramp"], data["column"], sampled, start)
    if crossing > stop:
        raise wave.MeasureError(f"ramp never meets the column during the convert at {start:g} s")
    fall = column_zero - wave.at(time, data["column"], crossing)
    expected = fall / lsb

    decided = [moment for moment in wave.crossings(time, data["decision"], 0.5 * float(np.max(data["decision"])))
               if start <= moment <= stop]

    code_time = data_time_after(codes["time"], codes["valid"], stop)
    bits = [wave.at(codes["time"], codes[f"code{index}"], code_time) > 0.5 * codes["high"] for index in range(CODE_BITS)]
    code, overflow, underflow = read_code(bits, wave.at(codes["time"], codes["overflow"], code_time) > 0.5 * codes["high"],
                                          wave.at(codes["time"], codes["underflow"], code_time) > 0.5 * codes["high"])

    # Skip the step that the ramp's own slope couples onto the column through C2 and C1 as it starts.
    settled = start + 0.1 * (stop - start)
    drift = (wave.at(time, data["column"], settled) - wave.at(time, data["column"], stop - 2 * CLOCK_PERIOD)) / lsb
    inside = (time >= start) & (time <= stop)
    return {
        "code": code,
        "expected": expected,
        "error": code - expected,
        "decisions": len(decided),
        "drift": drift,
        "column_min": float(data["column"][inside].min()),
        "lsb_mv": lsb * 1e3,
        "overflow": overflow,
        "underflow": underflow,
    }


def data_time_after(time, valid, moment):
    """A moment shortly after valid is high following the end of convert."""
    level = 0.5 * float(np.max(valid))
    if level <= 0:
        raise wave.MeasureError("valid never rises")
    index = int(np.searchsorted(time, moment))
    for position in range(index, len(time)):
        if valid[position] > level:
            settle = time[position] + 2 * CLOCK_PERIOD
            return min(settle, time[-1])
    raise wave.MeasureError(f"valid not high after the convert ending at {moment:g} s")


def stress(table, devices):
    """Peak gate-to-terminal and drain-to-source voltage of each device."""
    peaks = {}
    for name, (gate, drain, source, bulk) in devices.items():
        gate_peak = max(float(np.max(np.abs(table[gate] - table[other]))) for other in (drain, source, bulk))
        drain_peak = float(np.max(np.abs(table[drain] - table[source])))
        peaks[name] = (gate_peak, drain_peak)
    return peaks


def supply_up(time, vdda):
    """First moment at which vdda is within SUPPLY_SETTLED of its level at the end of the run."""
    final = float(vdda[-1])
    if final < 0.5:
        raise wave.MeasureError(f"vdda is {final:g} V at the end of the run")
    reached = np.nonzero(vdda >= final - SUPPLY_SETTLED)[0]
    return float(time[reached[0]])


def overshoot(table, nodes):
    """Largest excess of the nodes over vdda once vdda is up, in volts; below vdda it is negative."""
    time = table["time"]
    after = time >= supply_up(time, table["vdda"])
    if np.count_nonzero(after) < 2:
        raise wave.MeasureError("fewer than two points after vdda is up")
    return max(float(np.max(table[node][after] - table["vdda"][after])) for node in nodes)


def slope_is_fast(data):
    """True where the bench's static slope pin is high, judged against the az swing."""
    return float(np.median(data["slope"])) > 0.5 * float(np.max(data["az"]))


# pixel devices: gate, drain, source, bulk
DEVICES = {
    "pixel_reset": ("rst", "vdda", "pd", "vss"),
    "pixel_follower": ("pd", "vdda", "follow", "vss"),
    "pixel_select": ("sel", "follow", "col_pixel", "vss"),
}

# each row line at its driver and at this column's pixel
ROW_LINES = {
    "rst": ["rst_drive", "rst"],
    "sel": ["sel_drive", "sel"],
}
ROW_NODES = ["vdda", "rst_drive", "rst", "sel_drive", "sel"]

# comparator input pair, and every auto-zero switch and dummy on x and y
COMPARATOR_INPUTS = {
    "input_x": ("x", "d1", "tail", "vss"),
    "input_y": ("y", "d2", "tail", "vss"),
}
COMPARATOR_SWITCHES = {
    "inner_n_x": ("azp", "m1", "x", "vss"),
    "inner_p_x": ("azb", "m1", "x", "vddc"),
    "inner_n_y": ("azp", "m2", "y", "vss"),
    "inner_p_y": ("azb", "m2", "y", "vddc"),
    "outer_n_x": ("azp", "z1", "m1", "vss"),
    "outer_p_x": ("azb", "z1", "m1", "vddc"),
    "outer_n_y": ("azp", "z2", "m2", "vss"),
    "outer_p_y": ("azb", "z2", "m2", "vddc"),
    "tie_x": ("azt", "m1", "tail", "vss"),
    "tie_y": ("azt", "m2", "tail", "vss"),
    "dummy_n_x": ("azb", "x", "x", "vss"),
    "dummy_p_x": ("azp", "x", "x", "vddc"),
    "dummy_n_y": ("azb", "y", "y", "vss"),
    "dummy_p_y": ("azp", "y", "y", "vddc"),
}
COMPARATOR_NODES = ["vddc", "x", "y", "d1", "d2", "tail", "m1", "m2", "z1", "z2", "azp", "azb", "azt"]


def worst_gate(table, devices):
    """Largest gate stress over a group of devices."""
    return max(gate for gate, _ in stress(table, devices).values())


def load_conversions(folder):
    """The column deck's waveform and code tables."""
    data = wave.load(os.path.join(folder, "column.txt"), ["ramp", "column", "az", "run", "decision", "slope"])
    code_names = [f"code{index}" for index in range(CODE_BITS)] + ["overflow", "underflow", "valid"]
    codes = wave.load(os.path.join(folder, "code.txt"), code_names)
    codes["high"] = max(float(np.max(codes["valid"])), 1e-3)
    return data, codes


def measure():
    folder = wave.run_dir()
    data, codes = load_conversions(folder)
    nodes = wave.load(os.path.join(folder, "stress.txt"), ["vdda", "rst", "sel", "pd", "follow", "col_pixel"])
    nodes["vss"] = np.zeros_like(nodes["time"])
    row = wave.load(os.path.join(folder, "row.txt"), ROW_NODES)
    comparator = wave.load(os.path.join(folder, "comparator.txt"), COMPARATOR_NODES)
    comparator["vss"] = np.zeros_like(comparator["time"])
    if not np.array_equal(comparator["time"], data["time"]):
        raise wave.MeasureError("comparator and column tables have different time steps")
    fast = slope_is_fast(data)

    results = [convert_figures(data, codes, window) for window in conversions(data)]
    for number, result in enumerate(results, 1):
        print(f"conversion {number}: code {result['code']} expected {result['expected']:.2f} "
              f"lsb {result['lsb_mv']:.3f} mV")
        wave.emit("code", result["code"])
        wave.emit("code_error_counts", result["error"])
        wave.emit("decisions", result["decisions"])
        # The drift row is set for the 8x slope, so the 1x run prints it under its own name.
        wave.emit("drift_counts" if fast else "drift_1x_counts", result["drift"])

    lowest = min(result["column_min"] for result in results)
    wave.emit("sink_headroom_v", lowest - SINK_SATURATION)
    for name, (gate_peak, drain_peak) in stress(nodes, DEVICES).items():
        wave.emit(f"stress_gate_{name}_v", gate_peak)
        wave.emit(f"stress_drain_{name}_v", drain_peak)
    excess = {line: overshoot(row, ends) * 1e3 for line, ends in ROW_LINES.items()}
    print("row lines above vdda at their worse end: "
          + ", ".join(f"{line} {value:.4g} mV" for line, value in excess.items()))
    for value in excess.values():
        wave.emit("overshoot_mv", value)

    wave.emit("peak_x_v", float(np.max(comparator["x"])))
    wave.emit("peak_y_v", float(np.max(comparator["y"])))
    wave.emit("stress_gate_cmp_input_v", worst_gate(comparator, COMPARATOR_INPUTS))
    wave.emit("stress_gate_cmp_switch_v", worst_gate(comparator, COMPARATOR_SWITCHES))


if __name__ == "__main__":
    wave.main(measure)
