"""Column power at typical"""

import os
import shutil
import subprocess

import numpy as np

from measure import wave
from measure.logic_power import COLUMNS, ROOT, logic_uw

RESET_PHASE = 1.0e-6
ROW_PIXELS = 640
OTHER_BLOCKS = ["pixel3t", "lvlshift", "rowdriver", "colsink", "colbias", "ramp"]

# Supplies as the harness names them. The first three feed everything and read
# the current that their loads draw as negative. The others are 0 V sources
# in front of the bank's shared blocks and the row's drivers, reading positive.
SUPPLIES = ["vdda", "vddc", "vdd"]
SHARED = {"bank_vdda": "vdda", "bank_vddc": "vddc", "row_vdda": "vdda", "row_vddc": "vddc"}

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
Iph pd 0 PWL(0 0 9.7u 0 9.72u 3.5n 11.5u 3.5n 11.52u 0)
.tran 1n 23u uic
.control
save az_in valid @Vdda[i] @Vddc[i] @Vdd[i] @Vbank_vdda[i] @Vbank_vddc[i] @Vrow_vdda[i] @Vrow_vddc[i]
run
wrdata power.txt az_in valid @Vdda[i] @Vddc[i] @Vdd[i] @Vbank_vdda[i] @Vbank_vddc[i] @Vrow_vdda[i] @Vrow_vddc[i]
.endc
.end
"""


def deck_text(header, netlist):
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
    return DECK.format(header=header, netlist=netlist, root=ROOT, harness=harness, blocks="\n".join(blocks))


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

    # Run the column on transistors while the flow builds the bank's logic
    print("power: simulating one 1x conversion of the column", flush=True)
    deck = os.path.join(folder, "power.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(header, netlist))
    with open(os.path.join(folder, "power.log"), "w") as log:
        simulation = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        try:
            logic = logic_uw(folder)["share_uw"]
        except BaseException:
            simulation.kill()
            raise
        finally:
            status = simulation.wait()
    with open(os.path.join(folder, "power.log")) as handle:
        text = handle.read()
    if status != 0 or "Error" in text:
        raise wave.MeasureError("ngspice failed, see power.log")

    table = wave.load(os.path.join(folder, "power.txt"), ["az", "valid"] + SUPPLIES + list(SHARED))
    powers = average_power(table, {"vdda": vdda, "vddc": vdd, "vdd": vdd}, conversion_window(table))
    parts = split(powers)
    print(f"power: analog from the transistors, ramp excluded; the bank's bias and level shifters "
          f"({parts['bank']:.2f} uW) shared by {COLUMNS} columns, the row's shifters and drivers "
          f"({parts['row']:.2f} uW) by {ROW_PIXELS} pixels; logic from the stock flow's routed bank with its "
          f"clock tree and parasitics, a sixteenth of it for one column")
    wave.emit("own_uw", parts["own"])
    wave.emit("shared_uw", parts["shared"])
    wave.emit("bank_uw", parts["bank"])
    wave.emit("row_uw", parts["row"])
    wave.emit("logic_uw", logic)
    wave.emit("column_uw", parts["own"] + parts["shared"] + logic)


if __name__ == "__main__":
    wave.main(measure)
