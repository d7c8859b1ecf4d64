"""Auto-zero settling of y after pd falls"""

import os

import numpy as np

from measure import wave

SETTLED = 10e-6


def settling(table):
    """y at the logic's opening moment less y at the end of a long auto-zero, in mV."""
    time = table["time"]
    opening = wave.crossing(time, table["mark"], 0.5, rising=True)
    after = time >= opening
    if float(np.min(table["az"][after])) < 0.5 * float(np.max(table["az"])):
        raise wave.MeasureError("az opens before the end of the run")
    last = time >= time[-1] - 1e-6
    if np.count_nonzero(last) < 3:
        raise wave.MeasureError("too few points in the last microsecond")
    creep = float(np.ptp(table["y"][last]))
    if creep > SETTLED:
        raise wave.MeasureError(f"y still moves {creep * 1e3:.3f} mV in the last microsecond")
    return (wave.at(time, table["y"], opening) - float(table["y"][-1])) * 1e3, float(table["y"][-1])


def measure():
    table = wave.load(os.path.join(wave.run_dir(), "settling.txt"), ["az", "y", "mark"])
    error, final = settling(table)
    print(f"y settles at {final * 1e3:.3f} mV")
    wave.emit("az_settling_mv", error)


if __name__ == "__main__":
    wave.main(measure)
