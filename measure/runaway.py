"""Comparator stress when the ramp is left running"""

import os
import sys

import numpy as np

from measure import column, wave

SHIFTERS = ["rst", "sel", "ramp_run", "en", "slope8x"]
SETTLED_RAMP = 5e-3
LOST_SUPPLY = 0.05


def comparator_peaks(table):
    """Peak x, peak y and the worst lv gate stress of the comparator's input and switch devices."""
    table = dict(table)
    table["vss"] = np.zeros_like(table["time"])
    gate = max(column.worst_gate(table, column.COMPARATOR_INPUTS), column.worst_gate(table, column.COMPARATOR_SWITCHES))
    return float(np.max(table["x"])), float(np.max(table["y"])), gate


def emit_peaks(table):
    """Print the comparator's peaks and their worst as lv_stress_v."""
    peak_x, peak_y, gate = comparator_peaks(table)
    wave.emit("peak_x_v", peak_x)
    wave.emit("peak_y_v", peak_y)
    wave.emit("stress_gate_cmp_v", gate)
    wave.emit("lv_stress_v", max(peak_x, peak_y, gate))


def check_stopped(run, ramp, time):
    """The case only counts if ramp_run is still high at the end and the ramp has reached its stop."""
    if run[-1] < 0.5 * float(np.max(run)) or float(np.max(run)) <= 0:
        raise wave.MeasureError("ramp_run is not high at the end of the run, so the clock did not stop in convert")
    last = time >= time[-1] - 1e-6
    if np.count_nonzero(last) < 3:
        raise wave.MeasureError("too few points in the last microsecond")
    rise = float(ramp[last][-1] - ramp[last][0])
    if rise > SETTLED_RAMP:
        raise wave.MeasureError(f"ramp still rises {rise * 1e3:.1f} mV in the last microsecond")
    return float(ramp[-1])


def supply_moments(supplies):
    """Moment the core supply first rises, and moment it is lost after being up."""
    time, core = supplies["time"], supplies["vddc"]
    high = float(np.max(core))
    if high <= 0.5:
        raise wave.MeasureError("the core supply never comes up")
    rise = wave.crossing(time, core, 0.1 * high, rising=True)
    if float(supplies["vdda"][np.searchsorted(time, rise)]) < 0.9 * float(np.max(supplies["vdda"])):
        raise wave.MeasureError("vdda is not up before the core supply")
    if core[-1] > LOST_SUPPLY:
        raise wave.MeasureError("the core supply is not lost at the end of the run")
    lost = wave.crossing(time, core, LOST_SUPPLY, rising=False, after=rise)
    return rise, lost


def shifter_levels(shifters, moment):
    """Highest level shifter output at a moment."""
    return max(wave.at(shifters["time"], shifters[name], moment) for name in SHIFTERS)


def measure_clock(folder):
    runaway = wave.load(os.path.join(folder, "runaway.txt"), ["ramp", "ramp_run", "run_in"])
    table = wave.load(os.path.join(folder, "comparator.txt"), column.COMPARATOR_NODES)
    stop = check_stopped(runaway["ramp_run"], runaway["ramp"], runaway["time"])
    wave.emit("ramp_stop_v", stop)
    emit_peaks(table)


def measure_vdd(folder):
    supplies = wave.load(os.path.join(folder, "supplies.txt"), ["vdda", "vddc", "ramp"])
    shifters = wave.load(os.path.join(folder, "shifters.txt"), SHIFTERS)
    table = wave.load(os.path.join(folder, "comparator.txt"), column.COMPARATOR_NODES)
    rise, lost = supply_moments(supplies)
    wave.emit("shifter_high_v", shifter_levels(shifters, rise))
    wave.emit("shifter_high_v", shifter_levels(shifters, shifters["time"][-1]))
    print(f"core supply up at {rise * 1e6:.2f} us, lost at {lost * 1e6:.2f} us")
    emit_peaks(table)


CASES = {"clock": measure_clock, "vdd": measure_vdd}


def measure():
    if len(sys.argv) != 2 or sys.argv[1] not in CASES:
        raise wave.MeasureError(f"name one case: {', '.join(CASES)}")
    CASES[sys.argv[1]](wave.run_dir())


if __name__ == "__main__":
    wave.main(measure)
