"""Column and bias disturbed by a step on vdda"""

import os

import numpy as np

from measure import column, wave

# Take the levels before the step this long ahead of it, clear of its edge.
BEFORE = 2e-9


def stepped_window(windows, moment):
    """The convert that holds the step."""
    inside = [window for window in windows if window[0] < moment < window[1]]
    if len(inside) != 1:
        raise wave.MeasureError(f"the step at {moment:g} s lies in {len(inside)} converts, expected 1")
    return inside[0]


def disturbance(time, value, moment, end):
    """Largest departure from the level just before the moment, up to end, in V."""
    level = wave.at(time, value, moment - BEFORE)
    after = (time >= moment) & (time <= end)
    if np.count_nonzero(after) < 2:
        raise wave.MeasureError(f"too few points between {moment:g} and {end:g} s")
    departure = value[after] - level
    return float(departure[np.argmax(np.abs(departure))])


def ramp_departure(time, ramp, start, moment, meeting):
    """Ramp at the meeting less the line fitted to it before the step, in V."""
    fitted = (time >= start + 0.1 * (moment - start)) & (time <= moment - BEFORE)
    if np.count_nonzero(fitted) < 3:
        raise wave.MeasureError("too few ramp points before the step")
    slope, offset = np.polyfit(time[fitted] - moment, ramp[fitted], 1)
    return wave.at(time, ramp, meeting) - (slope * (meeting - moment) + offset)


def step_figures(data, bias, codes):
    """vbn's peak, the column's peak, the column and ramp shifts where they meet, and the stepped conversion."""
    time = data["time"]
    moment = wave.crossing(bias["time"], bias["mark"], 0.5, rising=True)
    window = stepped_window(column.conversions(data), moment)
    result = column.convert_figures(data, codes, window)

    # Time the column's shift at the moment the ramp meets it
    sampled = [fall for fall in wave.crossings(time, data["az"], 0.5 * float(np.max(data["az"])), rising=False)
               if fall < window[0]][-1]
    meeting, _ = column.decision_moment(time, data["ramp"], data["column"], sampled, window[0])
    if meeting < moment:
        raise wave.MeasureError(f"the ramp meets the column at {meeting:g} s, before the step")
    shift = wave.at(time, data["column"], meeting) - wave.at(time, data["column"], moment - BEFORE)
    return {
        "vbn_peak": disturbance(bias["time"], bias["vbn"], moment, window[1]),
        "column_peak": disturbance(time, data["column"], moment, meeting),
        "column_shift": shift,
        "ramp_shift": ramp_departure(time, data["ramp"], window[0], moment, meeting),
        "vdda_step": wave.at(bias["time"], bias["vdda"], window[1]) - wave.at(bias["time"], bias["vdda"], moment - BEFORE),
        "result": result,
    }


def measure():
    folder = wave.run_dir()
    data, codes = column.load_conversions(folder)
    bias = wave.load(os.path.join(folder, "bias.txt"), ["vdda", "vbn", "mark"])
    if not np.array_equal(bias["time"], data["time"]):
        raise wave.MeasureError("bias and column tables have different time steps")

    figures = step_figures(data, bias, codes)
    result = figures["result"]
    print(f"vdda stepped by {figures['vdda_step'] * 1e3:.2f} mV; conversion with the step: code {result['code']} "
          f"expected {result['expected']:.2f}, lsb {result['lsb_mv']:.3f} mV")
    wave.emit("vbn_peak_mv", figures["vbn_peak"] * 1e3)
    wave.emit("column_peak_mv", figures["column_peak"] * 1e3)
    wave.emit("column_shift_mv", figures["column_shift"] * 1e3)
    wave.emit("ramp_shift_mv", figures["ramp_shift"] * 1e3)
    wave.emit("code", result["code"])
    wave.emit("expected_counts", result["expected"])
    wave.emit("code_error_counts", result["error"])


if __name__ == "__main__":
    wave.main(measure)
