"""Logic power at typical"""

import os
import re
import shutil
import subprocess
import sys

from measure.rtl import latencies
from measure.wave import MeasureError, emit, main, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 16
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
GROUP_LINE = re.compile(rf"^(Sequential|Combinational|Clock|Macro|Pad|Total)\s+({NUMBER})\s+({NUMBER})\s+"
                        rf"({NUMBER})\s+({NUMBER})\s+{NUMBER}%\s*$")
GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
SDF_LOADER = """// Delays of the routed bank, written by measure/logic_power.py
module sdf_load;
  initial $sdf_annotate("{sdf}", tb_power.dut);
endmodule
"""


def section(text, title):
    """Lines after a 'power: title' marker, up to the next marker."""
    lines = text.splitlines()
    marker = f"power: {title}"
    stripped = [line.strip() for line in lines]
    if marker not in stripped:
        raise MeasureError(f"report has no '{marker}' section")
    body = []
    for line in lines[stripped.index(marker) + 1:]:
        if line.startswith("power: "):
            break
        body.append(line)
    return body


def count(text, pattern, what):
    """The one number that a pattern with one group finds in the report."""
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"report has {len(found)} lines of {what}, expected one")
    return int(found[0])


def parse_report(text):
    """Power of each group and the total in watts, from the output of flow/power.tcl."""
    if count(text, r"^unannotated\s+(\d+)\s*$", "activity annotation") != 0:
        raise MeasureError("pins without recorded activity")
    if count(text, r"^Found (\d+) unannotated drivers\.\s*$", "parasitic annotation") != 0:
        raise MeasureError("drivers without parasitics")
    if count(text, r"^Found (\d+) partially unannotated drivers\.\s*$", "partial annotation") != 0:
        raise MeasureError("drivers with partial parasitics")

    groups = {}
    for line in section(text, "whole bank"):
        if not line.strip() or line.startswith(("Group", "---")) or re.match(r"^\s+(Power|[\d.]+%)", line):
            continue
        match = GROUP_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed line: {line.strip()[:60]}")
        name = match.group(1)
        if name in groups:
            raise MeasureError(f"{name} listed twice")
        parts = [float(match.group(index)) for index in range(2, 6)]
        if abs(sum(parts[:3]) - parts[3]) > 1e-3 * max(parts[3], 1e-12):
            raise MeasureError(f"{name}: parts do not add up to its total")
        groups[name] = parts[3]

    missing = [name for name in GROUPS + ("Total",) if name not in groups]
    if missing:
        raise MeasureError(f"report lacks {', '.join(missing)}")
    total = groups.pop("Total")
    if total <= 0 or abs(sum(groups.values()) - total) > 1e-3 * total:
        raise MeasureError("groups do not add up to the total")
    return {"total": total, "groups": groups}


def shares(report):
    """Whole bank, its clock network and one column's share, in microwatts."""
    total = report["total"] * 1e6
    return {
        "total_uw": total,
        "clock_uw": report["groups"]["Clock"] * 1e6,
        "share_uw": total / COLUMNS,
    }


def run(command, what, env=None, log=None):
    """Run one step; its output goes to the log, and a failure ends the bench."""
    print(f"logic power: {what}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if log:
        with open(log, "w") as handle:
            handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasureError(f"{what} failed: " + " | ".join(tail))
    return result.stdout


def plain_sdf(path):
    """Drop the header lines that Icarus can't read (supply, process and temperature)."""
    with open(path) as handle:
        lines = handle.readlines()
    kept = [line for line in lines if not re.match(r"^\s*\((VOLTAGE|PROCESS|TEMPERATURE)\s", line)]
    with open(path, "w") as handle:
        handle.writelines(kept)


def routed_power(results, power):
    """Power of the routed bank in the flow's results at tt over a 1x conversion."""
    for tool in ("openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not os.path.isfile(os.path.join(results, name)):
            raise MeasureError(f"{results}/{name} missing")
    cells = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
    os.makedirs(power, exist_ok=True)

    # Write the netlist and its delays at typical
    env = dict(os.environ, FLOW_RESULTS=results, POWER_DIR=power,
               POWER_LIBERTY=os.path.join(cells, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", "flow/power.tcl"]
    run(command, "routed netlist and SDF", dict(env, POWER_STEP="netlist"),
        os.path.join(power, "netlist.log"))
    sdf = os.path.join(power, "bank16.sdf")
    plain_sdf(sdf)
    loader = os.path.join(power, "sdf_load.v")
    with open(loader, "w") as handle:
        handle.write(SDF_LOADER.format(sdf=sdf))

    # Simulate one 1x conversion with the routed delays
    simulation = os.path.join(power, "power.vvp")
    models = os.path.join(cells, "verilog")
    latency = latencies()["LATENCY_1X"]
    run(["iverilog", "-g2012", "-gspecify", "-ginterconnect", "-P", f"tb_power.LATENCY={latency}",
         "-o", simulation, "-s", "tb_power", "-s", "sdf_load", "tb/tb_power.sv", loader,
         os.path.join(power, "bank16.v"), os.path.join(models, "sg13g2_stdcell.v"),
         os.path.join(models, "sg13g2_udp.v")], "compile the routed netlist", log=os.path.join(power, "compile.log"))
    output = run(["vvp", "-n", simulation, f"+vcd={os.path.join(power, 'power.vcd')}"],
                 "simulate one 1x conversion", log=os.path.join(power, "simulation.log"))
    if "SDF ERROR" in output:
        raise MeasureError("Icarus did not read every delay, see simulation.log")
    if "codes correct" not in output:
        raise MeasureError("netlist testbench did not confirm its codes")

    # Report power with the recorded activity
    report = run(command, "report_power in OpenROAD", dict(env, POWER_STEP="report"))
    with open(os.path.join(power, "power.txt"), "w") as handle:
        handle.write(report)
    return shares(parse_report(report))


def logic_uw(folder):
    """Logic power at tt over a 1x conversion, from the stock flow's routed bank run in the folder."""
    if shutil.which("make") is None:
        raise MeasureError("make not found")
    flow = os.path.join(os.path.abspath(folder), "flow")
    power = os.path.join(os.path.abspath(folder), "logic")
    os.makedirs(power, exist_ok=True)
    run([sys.executable, os.path.join(ROOT, "flow", "run.py"), flow], "stock flow",
        log=os.path.join(power, "flow_run.log"))
    return routed_power(os.path.join(flow, "results", "ihp-sg13g2", "bank16", "base"), power)


def measure():
    result = logic_uw(run_dir())
    print("logic power: tt, routed bank of the stock flow with its clock tree and the flow's extracted"
          " parasitics, activity of one 1x conversion simulated with the routed delays")
    emit("total_uw", result["total_uw"])
    emit("clock_uw", result["clock_uw"])
    emit("logic_uw", result["share_uw"])


if __name__ == "__main__":
    main(measure)
