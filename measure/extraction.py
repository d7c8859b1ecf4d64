"""Extracted comparator beside its schematic"""

import os

import numpy as np

from measure import cmp_delay, cmp_offset, model, wave

SCHEMATIC = ["ip/colsink.spice", "ip/lvlshift.spice", "ip/colbias.spice", "ip/ramp.spice", "ip/comparator.spice"]
DECKS = {"offset": "benches/cmp_offset.sp", "delay": "benches/cmp_delay.sp"}


def schematic_netlist(folder):
    """One include file with the schematics of every block that the two decks use."""
    path = os.path.join(folder, "schematic.spice")
    with open(path, "w") as handle:
        for name in SCHEMATIC:
            source = os.path.join(model.ROOT, name)
            if not os.path.isfile(source):
                raise wave.MeasureError(f"{name} is missing")
            with open(source) as block:
                handle.write(block.read() + "\n")
    return path


def offset_of(folder):
    return cmp_offset.folder_figures(folder)[0]


def delay_8x_of(folder):
    return float(np.mean(cmp_delay.slope_delays(folder)["8x"])) * 1e9


def difference(extracted, schematic):
    """Extracted less schematic; both must be finite."""
    for name, value in (("extracted", extracted), ("schematic", schematic)):
        if value is None or value != value:
            raise wave.MeasureError(f"no {name} value")
    return extracted - schematic


def measure():
    folder = wave.run_dir()
    header, netlist, cells = model.environment()
    netlists = {"extracted": netlist, "schematic": schematic_netlist(folder)}

    # Run the four decks at once, one thread each
    runs = {}
    try:
        for source, path in netlists.items():
            for bench, deck in DECKS.items():
                runs[source, bench] = model.Run(f"{bench}_{source}", deck, folder, (header, path, cells))
        folders = {key: run.wait() for key, run in runs.items()}
    finally:
        for run in runs.values():
            run.stop()

    offsets = {source: offset_of(folders[source, "offset"]) for source in netlists}
    delays = {source: delay_8x_of(folders[source, "delay"]) for source in netlists}
    print("extraction: offset is the rising trip less the az level, no mismatch, column-referred; "
          "delay is the mean of five levels at 8x")
    for source in netlists:
        wave.emit(f"offset_{source}_mv", offsets[source])
        wave.emit(f"delay_8x_{source}_ns", delays[source])
    wave.emit("offset_difference_mv", difference(offsets["extracted"], offsets["schematic"]))
    wave.emit("delay_8x_difference_ns", difference(delays["extracted"], delays["schematic"]))


if __name__ == "__main__":
    wave.main(measure)
