"""Datasheet plots.

Generates doc/column_tt.png from a run folder of the column bench at tt and 8x, and
doc/ramp_inl_tt.png from a run folder of the ramp bench at tt, both with the extracted comparator:
    python3 doc/plots.py --column <folder> --ramp <folder>
"""

import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import wave  # noqa: E402
from measure.ramp import pulses, residual  # noqa: E402


def column_plot(folder, output):
    data = wave.load(os.path.join(folder, "column.txt"), ["ramp", "column", "az", "run", "decision", "slope"])
    time = data["time"] * 1e6
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True, height_ratios=[3, 1])
    top.plot(time, data["column"], label="column")
    top.plot(time, data["ramp"], label="ramp")
    top.set_ylabel("V")
    top.legend(loc="center right")
    top.grid(alpha=0.3)
    bottom.plot(time, data["az"], label="az")
    bottom.plot(time, data["run"] + 1.4, label="ramp_run")
    bottom.plot(time, data["decision"] + 2.8, label="comparator out")
    bottom.set_yticks([])
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper left", fontsize=7, ncol=3)
    figure.suptitle("Three conversions at 8x, typical corner, extracted comparator")
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def ramp_plot(folder, output):
    data = wave.load(os.path.join(folder, "ramp.txt"), ["ramp", "run", "fast"])
    start, end = pulses(data["time"], data["run"])[0]
    grid, deviation, _ = residual(data["time"], data["ramp"], start, end)
    figure, axis = plt.subplots(figsize=(7, 3))
    axis.plot((grid - grid[0]) * 1e6, deviation * 1e3)
    axis.axhline(0.49, color="grey", linestyle="--")
    axis.axhline(-0.49, color="grey", linestyle="--")
    axis.set_xlabel("time from 10 % of the swing (us)")
    axis.set_ylabel("deviation from best-fit line (mV)")
    axis.set_title("Ramp at 1x, 10 to 90 % of its swing, tt, extracted comparators")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    print(f"plots: wrote {output}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--column", help="run folder of the column bench")
    parser.add_argument("--ramp", help="run folder of the ramp bench")
    arguments = parser.parse_args()
    here = os.path.dirname(os.path.abspath(__file__))
    try:
        if arguments.column:
            column_plot(arguments.column, os.path.join(here, "column_tt.png"))
        if arguments.ramp:
            ramp_plot(arguments.ramp, os.path.join(here, "ramp_inl_tt.png"))
    except wave.MeasureError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
