"""Offset and hysteresis over a seeded mismatch run"""

import argparse
import glob
import math
import os
import re
import sys

FIGURES = ("offset_mv", "hysteresis_mv")
LINE = re.compile(r"^(\w+) = (\S+)$")


class SummaryError(Exception):
    pass


def read_sample(path):
    """Both figures of one sample from its post.log, each printed exactly once."""
    if not os.path.isfile(path):
        raise SummaryError(f"{path}: no such log")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if not match or match.group(1) not in FIGURES:
                continue
            name, text = match.groups()
            if name in found:
                raise SummaryError(f"{path}: {name} printed twice")
            try:
                value = float(text)
            except ValueError:
                raise SummaryError(f"{path}: {name} is not a number: {text}")
            if not math.isfinite(value):
                raise SummaryError(f"{path}: {name} is not finite")
            found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SummaryError(f"{path}: no {', '.join(missing)}")
    return found


def collect(folder, corner):
    """Figures of every sample under a run folder, in sample order."""
    pattern = os.path.join(folder, "spec", "cmp_offset", f"{corner}_sample_*")
    samples = []
    for path in glob.glob(pattern):
        number = path.rsplit("_", 1)[1]
        if not number.isdigit():
            raise SummaryError(f"{path}: not a sample folder")
        samples.append((int(number), read_sample(os.path.join(path, "post.log"))))
    if not samples:
        raise SummaryError(f"no samples under {pattern}")
    samples.sort()
    numbers = [number for number, _ in samples]
    if numbers != list(range(1, len(numbers) + 1)):
        raise SummaryError(f"samples missing: found {numbers[0]} to {numbers[-1]} with gaps")
    return samples


def spread(values):
    """Mean and sample standard deviation."""
    mean = sum(values) / len(values)
    if len(values) < 2:
        return mean, 0.0
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def summary(samples):
    offsets = [figures["offset_mv"] for _, figures in samples]
    hystereses = [figures["hysteresis_mv"] for _, figures in samples]
    mean, sigma = spread(offsets)
    worst_number, worst = max(((number, figures["offset_mv"]) for number, figures in samples),
                              key=lambda pair: abs(pair[1]))
    hysteresis_mean, hysteresis_sigma = spread(hystereses)
    return {
        "samples": len(samples),
        "offset_mean_mv": mean,
        "offset_sigma_mv": sigma,
        "offset_low_mv": mean - 3 * sigma,
        "offset_high_mv": mean + 3 * sigma,
        "worst_offset_mv": worst,
        "worst_sample": worst_number,
        "hysteresis_min_mv": min(hystereses),
        "hysteresis_max_mv": max(hystereses),
        "hysteresis_mean_mv": hysteresis_mean,
        "hysteresis_sigma_mv": hysteresis_sigma,
        "hysteresis_not_positive": sum(value <= 0 for value in hystereses),
    }


def table(result, corner):
    rows = [
        ("samples", f"{result['samples']}"),
        ("offset mean", f"{result['offset_mean_mv']:.3f} mV"),
        ("offset sigma", f"{result['offset_sigma_mv']:.3f} mV"),
        ("mean minus and plus 3 sigma",
         f"{result['offset_low_mv']:.3f} to {result['offset_high_mv']:.3f} mV"),
        ("worst sample", f"{result['worst_offset_mv']:.3f} mV (sample {result['worst_sample']})"),
        ("hysteresis", f"{result['hysteresis_min_mv']:.3f} to {result['hysteresis_max_mv']:.3f} mV"),
        ("hysteresis mean and sigma",
         f"{result['hysteresis_mean_mv']:.3f} mV, {result['hysteresis_sigma_mv']:.3f} mV"),
        ("samples without hysteresis", f"{result['hysteresis_not_positive']}"),
    ]
    lines = [f"| cmp_offset at {corner} | value |", "| --- | --- |"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, help="number of samples the run must hold")
    arguments = parser.parse_args()
    try:
        print(f"reading samples under {arguments.folder}", file=sys.stderr)
        samples = collect(arguments.folder, arguments.corner)
        if arguments.samples is not None and len(samples) != arguments.samples:
            raise SummaryError(f"expected {arguments.samples} samples, found {len(samples)}")
        print(table(summary(samples), arguments.corner))
    except SummaryError as error:
        print(f"mc summary error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
