"""Column power at typical"""

import os
import shutil
import subprocess

import numpy as np

from measure import column, wave
from measure.logic_power import COLUMNS, ROOT, logic_uw

RESET_PHASE = 1.0e-6
ROW_PIXELS = 640
OTHER_BLOCKS = ["pixel3t", "lvlshift", "rowdriver", "colsink", "colbias", "ramp"]

# Supplies as the harness names them. The first three feed everything and read
# the current that their loads draw as negative. The others are 0 V sources
# in front of the bank's shared blocks and the row's drivers, reading positive.
SUPPLIES = ["vdda", "vddc", "vdd"]
SHARED = {"bank_vdda": "vdda", "bank_vddc": "vddc", "row_vdda": "vdda", "row_vddc": "vddc"}

# Photocurrents during the first 1.8 us of integrate: a level near code 413 of
# the 1x range, and one near code 900, where the comparator waits longest for
# the ramp.
LEVELS = {"middle": 3.5e-9, "bright": 8.2e-9}
CODE_BITS = 10

DECK = """dipslope column power, one 1x conversion
.include {header}
.include {netlist}
{blocks}
.include {root}/ip/column.spice
.param slope8x=0
.param tpd=0.3u
.param clock_pulses=0
{harness}
Vrst rst_n 0 PWL(0 0 0.1u 0 {{0.1u+1n}} {{vdd}})
Vpd pd_logic 0 PWL(0 {{vdd}} {{tpd}} {{vdd}} {{tpd+1n}} 0)
Vstart start 0 PWL(0 0 0.4u 0 {{0.4u+1n}} {{vdd}} 0.45u {{vdd}} {{0.45u+1n}} 0)
Iph pd 0 PWL(0 0 9.7u 0 9.72u {photocurrent} 11.5u {photocurrent} 11.52u 0)
.tran 1n 23u uic
.control
save az_in valid @Vdda[i] @Vddc[i] @Vdd[i] @Vbank_vdda[i] @Vbank_vddc[i] @Vrow_vdda[i] @Vrow_vddc[i]
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
run
wrdata {level}.txt az_in valid @Vdda[i] @Vddc[i] @Vdd[i] @Vbank_vdda[i] @Vbank_vddc[i] @Vrow_vdda[i] @Vrow_vddc[i]
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9
.endc
.end
"""


def deck_text(header, netlist, level, photocurrent):
    harness = ""
    for name in ("harness.spice", "logic.spice"):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            harness += handle.read().replace("$ROOT", ROOT)
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise wave.MeasureError("PDK_ROOT is not set")
    # The netlist that signoff passes holds the comparator alone, so the other
    # blocks and the kit's boundary cells come from their own files.
    blocks = [f".include {ROOT}/ip/{name}.spice" for name in OTHER_BLOCKS]
    blocks.append(f".include {pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    return DECK.format(header=header, netlist=netlist, root=ROOT, harness=harness, blocks="\n".join(blocks),
                       level=level, photocurrent=f"{photocurrent:.4g}")


def conversion_window(table):
    """From the start of the reset phase to valid, for the last conversion in the table."""
    time = table["time"]
    high = 0.5 * float(np.max(table["az"]))
    if high <= 0:
        raise wave.MeasureError("az never rises")
    sampled = wave.crossings(time, table["az"], high, rising=False)
    if not sampled:
        raise wave.MeasureError("az never falls")
    start = sampled[-1] - RESET_PHASE
    stop = wave.crossing(time, table["valid"], high, rising=True, after=sampled[-1])
    return start, stop


def average_current(table, name, window):
    """Mean of one current column over the window."""
    time = table["time"]
    start, stop = window
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise wave.MeasureError("power window holds fewer than three points")
    return float(np.trapezoid(table[name][inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def average_power(table, volts, window):
    """Mean power of every supply and of every shared block's entry over the window, in microwatts."""
    powers = {}
    for name in SUPPLIES:
        # ngspice gives a source's current into its positive node, so a load reads negative
        powers[name] = -average_current(table, name, window) * volts[name] * 1e6
    for name, supply in SHARED.items():
        powers[name] = average_current(table, name, window) * volts[supply] * 1e6
    return powers


def split(powers):
    """The column's own analog power, and its share of the bank's and the row's blocks, in microwatts."""
    bank = powers["bank_vdda"] + powers["bank_vddc"]
    row = powers["row_vdda"] + powers["row_vddc"]
    for name, value in powers.items():
        if value < 0:
            raise wave.MeasureError(f"{name} delivers {-value:.3g} uW into the supply")
    for supply in ("vdda", "vddc"):
        if powers[f"bank_{supply}"] + powers[f"row_{supply}"] > powers[supply]:
            raise wave.MeasureError(f"the bank and the row draw more from {supply} than the whole supply gives")
    own = sum(powers[name] for name in SUPPLIES) - bank - row
    return {"own": own, "bank": bank, "row": row, "shared": bank / COLUMNS + row / ROW_PIXELS}


def code_at_valid(table, window):
    """The code that the logic shows once valid has risen at the end of the window."""
    moment = column.data_time_after(table["time"], table["valid"], window[1])
    high = 0.5 * float(np.max(table["valid"]))
    bits = [wave.at(table["time"], table[f"c{bit}"], moment) > high for bit in range(CODE_BITS)]
    return column.read_code(bits, False, False)[0]


def worst_level(figures):
    """Name of the level with the highest column power."""
    if not figures:
        raise wave.MeasureError("no level was converted")
    return max(figures, key=lambda level: figures[level])


def simulate(folder, header, netlist):
    """Start one ngspice run a level."""
    runs = {}
    for level, photocurrent in LEVELS.items():
        deck = os.path.join(folder, f"{level}.sp")
        with open(deck, "w") as handle:
            handle.write(deck_text(header, netlist, level, photocurrent))
        log = open(os.path.join(folder, f"{level}.log"), "w")
        runs[level] = (subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT), log)
    return runs


def finish(folder, runs):
    """Wait for every run, and fail on any that failed."""
    failed = []
    for level, (simulation, log) in runs.items():
        status = simulation.wait()
        log.close()
        with open(os.path.join(folder, f"{level}.log")) as handle:
            if status != 0 or "Error" in handle.read():
                failed.append(level)
    if failed:
        raise wave.MeasureError(f"ngspice failed at {', '.join(failed)}, see its log")


def level_figures(folder, level, volts):
    """Code and power parts of one level's conversion."""
    names = ["az", "valid"] + SUPPLIES + list(SHARED) + [f"c{bit}" for bit in range(CODE_BITS)]
    table = wave.load(os.path.join(folder, f"{level}.txt"), names)
    window = conversion_window(table)
    parts = split(average_power(table, volts, window))
    parts["code"] = code_at_valid(table, window)
    return parts


def measure():
    folder = wave.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wave.MeasureError("SIGNOFF_HEADER or SIGNOFF_NETLIST is not set")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    vdda = float(os.environ.get("SIGNOFF_VDDA", "nan"))
    if not (vdd > 0 and vdda > 0):
        raise wave.MeasureError("corner supplies SIGNOFF_VDD and SIGNOFF_VDDA are not set")
    if shutil.which("ngspice") is None:
        raise wave.MeasureError("ngspice not found")

    # Run the column on transistors at each level while the flow builds the bank's logic
    print(f"power: simulating one 1x conversion of the column at {len(LEVELS)} levels", flush=True)
    runs = simulate(folder, header, netlist)
    try:
        logic = logic_uw(folder)["share_uw"]
    except BaseException:
        for simulation, log in runs.values():
            simulation.kill()
            simulation.wait()
            log.close()
        raise
    finish(folder, runs)

    volts = {"vdda": vdda, "vddc": vdd, "vdd": vdd}
    levels = {level: level_figures(folder, level, volts) for level in LEVELS}
    for level, parts in levels.items():
        parts["column"] = parts["own"] + parts["shared"] + logic
        print(f"power: {level} level, {LEVELS[level] * 1e9:.1f} nA, code {parts['code']}, "
              f"column {parts['column']:.2f} uW", flush=True)
    parts = levels["middle"]
    print(f"power: analog from the transistors, ramp excluded; the bank's bias and level shifters "
          f"({parts['bank']:.2f} uW) shared by {COLUMNS} columns, the row's shifters and drivers "
          f"({parts['row']:.2f} uW) by {ROW_PIXELS} pixels; logic from the stock flow's routed bank with its "
          f"clock tree and parasitics, a sixteenth of it for one column")
    wave.emit("own_uw", parts["own"])
    wave.emit("shared_uw", parts["shared"])
    wave.emit("bank_uw", parts["bank"])
    wave.emit("row_uw", parts["row"])
    wave.emit("logic_uw", logic)
    wave.emit("column_uw", parts["column"])
    wave.emit("code", parts["code"])
    wave.emit("bright_code", levels["bright"]["code"])
    wave.emit("bright_own_uw", levels["bright"]["own"])
    wave.emit("bright_column_uw", levels["bright"]["column"])
    wave.emit("worst_column_uw", levels[worst_level({level: figures["column"] for level, figures in levels.items()})]["column"])


if __name__ == "__main__":
    wave.main(measure)
