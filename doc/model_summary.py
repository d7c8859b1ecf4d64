"""Model histogram, INL, DNL and dynamic range at each corner"""

import argparse
import glob
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from measure import model, wave  # noqa: E402

FIGURES = ("inl_lsb", "dnl_lsb", "dr_db", "dark_rms_lsb", "ramp_slope_1x_mv_us")
CORNERS = ("tt", "ss_cold", "ff_hot")


class SummaryError(Exception):
    pass


def read_corner(folder):
    """Figures of one corner's run from its command.log, and its histogram's codes."""
    log = os.path.join(folder, "command.log")
    codes_path = os.path.join(folder, "histogram.txt")
    for path in (log, codes_path):
        if not os.path.isfile(path):
            raise SummaryError(f"{path}: missing")
    with open(log) as handle:
        figures = model.parse_figures(handle.read())
    found = {}
    for name in FIGURES:
        values = figures.get(name, [])
        if len(values) != 1:
            raise SummaryError(f"{log}: expected one {name}, found {len(values)}")
        found[name] = values[0]
    found["error_counts"] = figures.get("error_counts", [])
    with open(codes_path) as handle:
        try:
            found["codes"] = [int(line) for line in handle if line.strip()]
        except ValueError:
            raise SummaryError(f"{codes_path}: not a code a line")
    return found


def corner_folders(root):
    """The run folder of each corner under a signoff sim output."""
    folders = {}
    for path in sorted(glob.glob(os.path.join(root, "spec", "model", "*"))):
        name = os.path.basename(path)
        matches = [corner for corner in CORNERS if name == corner or name.startswith(corner + "_")]
        if len(matches) != 1:
            raise SummaryError(f"{path}: not the run of one corner")
        corner = matches[0]
        if corner in folders:
            raise SummaryError(f"two runs of {corner} under {root}")
        folders[corner] = path
    missing = [corner for corner in CORNERS if corner not in folders]
    if missing:
        raise SummaryError(f"no run of {', '.join(missing)} under {root}")
    return folders


def plot(results, output):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    for corner, result in results.items():
        dnl, inl = model.histogram_figures(result["codes"], -model.SWEEP_BELOW, model.CODES + model.SWEEP_ABOVE)
        codes = np.arange(1, len(dnl) + 1)
        top.plot(np.arange(len(inl)), inl, linewidth=0.8, label=corner)
        bottom.plot(codes, dnl, linewidth=0.5, label=corner)
    top.set_ylabel("INL (LSB)")
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code at 1x")
    top.legend(loc="upper right", fontsize=8)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.suptitle("Model ramp histogram at 1x, best-fit INL", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=75)
    print(f"model summary: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of signoff sim ... model")
    parser.add_argument("--plot", default=os.path.join(os.path.dirname(os.path.abspath(__file__)), "model_histogram.png"))
    arguments = parser.parse_args()
    try:
        results = {corner: read_corner(path) for corner, path in corner_folders(arguments.folder).items()}
        print("| corner | hits | INL (LSB) | DNL (LSB) | dark rms (LSB) | DR (dB) | model less transistors (counts) |")
        print("| --- | --- | --- | --- | --- | --- | --- |")
        for corner in CORNERS:
            result = results[corner]
            hits = len(result["codes"]) / (model.CODES + model.SWEEP_BELOW + model.SWEEP_ABOVE)
            errors = " ".join(f"{value:+.0f}" for value in result["error_counts"]) or "not run"
            print(f"| {corner} | {hits:.0f} | {result['inl_lsb']:.2f} | {result['dnl_lsb']:.2f} | "
                  f"{result['dark_rms_lsb']:.2f} | {result['dr_db']:.1f} | {errors} |")
        plot({corner: results[corner] for corner in CORNERS}, arguments.plot)
    except (SummaryError, wave.MeasureError) as error:
        print(f"model summary: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
