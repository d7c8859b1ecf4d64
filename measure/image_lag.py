"""Image lag of the soft reset"""

import os

import numpy as np

from measure import column, wave

# frames in the deck's order
FRAMES = ["dark after pd", "dark after dark", "bright", "dark after bright"]
AFTER_DARK = 1
BRIGHT = 2
AFTER_BRIGHT = 3

# a lit frame below half scale, or a dark one above a quarter, means a garbled run
BRIGHT_LEAST = 64
DARK_MOST = 32

# A switch counts as open with its gate within 10 % of the rail, and rst as
# falling once it has lost 2 % of its high level.
SWITCH_FRACTION = 0.1
RESET_DROP = 0.02
RESET_PHASE = 0.5e-6


def release_margin(table, sampled):
    """Time from the auto-zero switches being open to rst starting to fall, in seconds."""
    time = table["time"]
    since = sampled - RESET_PHASE
    high = float(np.max(table["vddc"]))
    azp_open = wave.crossing(time, table["azp"], SWITCH_FRACTION * high, rising=False, after=since)
    azb_open = wave.crossing(time, table["azb"], (1 - SWITCH_FRACTION) * high, rising=True, after=since)
    window = (time >= since) & (time <= sampled)
    if np.count_nonzero(window) < 2:
        raise wave.MeasureError(f"too few points before az opens at {sampled:g} s")
    reset_high = float(np.max(table["rst"][window]))
    if reset_high < 0.5 * float(np.max(table["vdda"])):
        raise wave.MeasureError(f"rst is not high before az opens at {sampled:g} s")
    reset_fall = wave.crossing(time, table["rst"], (1 - RESET_DROP) * reset_high, rising=False, after=since)
    return reset_fall - max(azp_open, azb_open)


def creep(table, sampled, span=100e-9):
    """Rise of the photodiode over the span before az opens, in V/s."""
    time = table["time"]
    return (wave.at(time, table["pd"], sampled) - wave.at(time, table["pd"], sampled - span)) / span


def auto_zero_moment(data, start):
    """Last moment az falls before a convert starts."""
    high = 0.5 * float(np.max(data["az"]))
    falls = [moment for moment in wave.crossings(data["time"], data["az"], high, rising=False) if moment < start]
    if not falls:
        raise wave.MeasureError(f"no auto-zero before the convert at {start:g} s")
    return falls[-1]


def lag(results):
    """Code and fall of the dark frame after the bright one, less those after the dark one."""
    if len(results) != len(FRAMES):
        raise wave.MeasureError(f"{len(results)} conversions, expected {len(FRAMES)}")
    if results[BRIGHT]["expected"] < BRIGHT_LEAST:
        raise wave.MeasureError(f"bright frame at {results[BRIGHT]['expected']:.1f} counts, below half scale")
    for index, result in enumerate(results):
        if index != BRIGHT and result["expected"] > DARK_MOST:
            raise wave.MeasureError(f"dark frame {index + 1} at {result['expected']:.1f} counts")
    after_dark, after_bright = results[AFTER_DARK], results[AFTER_BRIGHT]
    counts = after_bright["code"] - after_dark["code"]
    fall_mv = after_bright["expected"] * after_bright["lsb_mv"] - after_dark["expected"] * after_dark["lsb_mv"]
    return counts, fall_mv


def measure():
    folder = wave.run_dir()
    data, codes = column.load_conversions(folder)
    release = wave.load(os.path.join(folder, "release.txt"), ["vddc", "vdda", "rst", "pd", "azp", "azb"])
    if not np.array_equal(release["time"], data["time"]):
        raise wave.MeasureError("release and column tables have different time steps")

    # Judge every conversion as the column bench does
    windows = column.conversions(data)
    results = [column.convert_figures(data, codes, window) for window in windows]
    margins = []
    for number, (window, result) in enumerate(zip(windows, results), 1):
        sampled = auto_zero_moment(data, window[0])
        margins.append(release_margin(release, sampled))
        name = FRAMES[number - 1] if number <= len(FRAMES) else "extra"
        print(f"conversion {number} ({name}): code {result['code']} expected {result['expected']:.2f} "
              f"fall {result['expected'] * result['lsb_mv']:.2f} mV, photodiode creeping "
              f"{creep(release, sampled) * 1e-3:.2f} mV/us as az opens, rst falls {margins[-1] * 1e9:.2f} ns "
              f"after the switches open")

    counts, fall_mv = lag(results)
    wave.emit("lag_counts", counts)
    wave.emit("lag_mv", fall_mv)
    for result in results:
        wave.emit("code_error_counts", result["error"])
    wave.emit("release_margin_ns", min(margins) * 1e9)


if __name__ == "__main__":
    wave.main(measure)
