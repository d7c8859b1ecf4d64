"""Comparator noise referred to the column"""

import math
import os

import numpy as np

from measure import wave

BOLTZMANN = 1.380649e-23
DECISION_TIME = 12e-6
RAMP_CAPACITANCE = 5.4e-12
RAMP_TO_COLUMN = 1.0


def band_noise(frequency, density, low):
    """RMS of a noise density (V/sqrt(Hz)) integrated from low to the end of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise wave.MeasureError("frequency not rising")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise wave.MeasureError("noise density negative or not finite")
    if not frequency[0] <= low < frequency[-1]:
        raise wave.MeasureError(f"band start {low:g} Hz outside the sweep")
    grid = np.concatenate(([low], frequency[frequency > low]))
    power = np.interp(grid, frequency, density ** 2)
    return math.sqrt(float(np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)))


def column_referred(frequency, input_density, output_density, low):
    """Output noise over the band from low, referred to the column by the largest gain in the band.

    Referring the output and not integrating the input density keeps the
    stages beyond the preamplifier's pole from counting noise that the
    decision never sees.
    """
    frequency = np.asarray(frequency, dtype=float)
    input_density = np.asarray(input_density, dtype=float)
    if np.any(input_density <= 0) or not np.all(np.isfinite(input_density)):
        raise wave.MeasureError("input noise density not positive")
    gain = np.asarray(output_density, dtype=float) / input_density
    band = frequency >= low
    if not np.any(band):
        raise wave.MeasureError("no point in the band")
    return band_noise(frequency, output_density, low) / float(np.max(gain[band]))


def capacitance(frequency, impedance):
    """Capacitance from the magnitude of a node's impedance to a test current."""
    values = 1 / (2 * math.pi * np.asarray(frequency) * np.asarray(impedance))
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise wave.MeasureError("capacitance not positive")
    if np.ptp(values) > 0.05 * np.median(values):
        raise wave.MeasureError("node impedance is not capacitive over the test band")
    return float(np.median(values))


def budget(preamplifier, cap_x, cap_y, share, kelvin):
    """Parts and total at the column in V rms; share is the column's gain to x (C1 over the total)."""
    if not 0 < share < 1:
        raise wave.MeasureError(f"column share {share:g} outside 0 to 1")
    if kelvin <= 0:
        raise wave.MeasureError("temperature not above 0 K")
    thermal = BOLTZMANN * kelvin
    parts = {
        "preamp": preamplifier,
        "ktc_x": math.sqrt(thermal / cap_x) / share,
        "ktc_y": math.sqrt(thermal / cap_y) / share,
        "ramp": math.sqrt(2 * thermal / RAMP_CAPACITANCE) * RAMP_TO_COLUMN,
    }
    parts["column"] = math.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def corner_kelvin():
    value = os.environ.get("SIGNOFF_TEMP")
    if value is None:
        raise wave.MeasureError("SIGNOFF_TEMP is not set")
    try:
        return float(value) + 273.15
    except ValueError:
        raise wave.MeasureError(f"SIGNOFF_TEMP is not a number: {value}")


def measure():
    directory = wave.run_dir()
    kelvin = corner_kelvin()

    # check the held operating point
    hold = wave.load(os.path.join(directory, "hold.txt"), ["held"])["held"]
    if len(hold) != 2 or abs(hold[0]) > 1e-3 or abs(hold[1]) > 5e-3:
        raise wave.MeasureError("held operating point is not the az one")

    # integrate the column-referred density from the az corner
    spectrum = wave.load(os.path.join(directory, "noise_spectrum.txt"), ["inoise", "onoise"])
    low = 1 / (2 * math.pi * DECISION_TIME)
    preamplifier = column_referred(spectrum["time"], spectrum["inoise"], spectrum["onoise"], low)

    # read the capacitances at x and y
    share = wave.load(os.path.join(directory, "share.txt"), ["share"])
    cap_x = wave.load(os.path.join(directory, "cap_x.txt"), ["z"])
    cap_y = wave.load(os.path.join(directory, "cap_y.txt"), ["z"])
    parts = budget(
        preamplifier,
        capacitance(cap_x["time"], cap_x["z"]),
        capacitance(cap_y["time"], cap_y["z"]),
        float(np.median(share["share"])),
        kelvin,
    )
    wave.emit("cap_x_ff", capacitance(cap_x["time"], cap_x["z"]) * 1e15)
    wave.emit("cap_y_ff", capacitance(cap_y["time"], cap_y["z"]) * 1e15)
    for name, value in parts.items():
        wave.emit(f"{name}_uv", value * 1e6)


if __name__ == "__main__":
    wave.main(measure)
