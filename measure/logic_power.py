"""Logic power at typical"""

import os
import re
import shutil
import subprocess
import sys

from measure.wave import MeasureError, emit, main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COLUMNS = 16
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
INSTANCE_LINE = re.compile(rf"^\s*({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+(\S+)\s*$")
TOTAL_LINE = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+")
BANK_PORTS = "clk, rst_n, start, pd, slope8x, decision, rst_in, sel_in, az, ramp_run, en, " \
             "slope8x_out, count, convert, code, valid, overflow, underflow"


def write_bank16(path):
    """Write the structural top that joins one bank and 16 columns."""
    lines = [
        "// Bank of 16 columns, written by measure/logic_power.py",
        f"module bank16({BANK_PORTS});",
        "  input clk, rst_n, start, pd, slope8x;",
        f"  input [{COLUMNS - 1}:0] decision;",
        "  output rst_in, sel_in, az, ramp_run, en, slope8x_out, convert;",
        "  output [10:0] count;",
        f"  output [{10 * COLUMNS - 1}:0] code;",
        f"  output [{COLUMNS - 1}:0] valid, overflow, underflow;",
        "  bank bank (.clk(clk), .rst_n(rst_n), .start(start), .pd(pd), .slope8x(slope8x),"
        " .rst_in(rst_in), .sel_in(sel_in), .az(az), .ramp_run(ramp_run), .en(en),"
        " .slope8x_out(slope8x_out), .count(count), .convert(convert));",
    ]
    for index in range(COLUMNS):
        lines.append(
            f"  column column{index} (.clk(clk), .rst_n(rst_n), .decision(decision[{index}]),"
            f" .count(count), .convert(convert), .slope8x(slope8x_out),"
            f" .code(code[{10 * index + 9}:{10 * index}]), .valid(valid[{index}]),"
            f" .overflow(overflow[{index}]), .underflow(underflow[{index}]));")
    lines.append("endmodule")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def section(text, title):
    """Lines after a 'power: title' marker, up to the next marker."""
    lines = text.splitlines()
    marker = f"power: {title}"
    if marker not in (line.strip() for line in lines):
        raise MeasureError(f"report has no '{marker}' section")
    start = [line.strip() for line in lines].index(marker) + 1
    body = []
    for line in lines[start:]:
        if line.startswith("power: "):
            break
        body.append(line)
    return body


def parse_report(text):
    """Total and per-instance power in watts from the output of flow/power.tcl."""
    unannotated = re.search(r"^unannotated\s+(\d+)\s*$", text, re.MULTILINE)
    if not unannotated:
        raise MeasureError("report has no activity annotation count")
    if int(unannotated.group(1)) != 0:
        raise MeasureError(f"{unannotated.group(1)} pins have no recorded activity")

    totals = [TOTAL_LINE.match(line) for line in section(text, "whole bank")]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise MeasureError(f"expected one Total line, found {len(totals)}")
    total = float(totals[0].group(4))

    instances = {}
    for line in section(text, "by instance"):
        if not line.strip() or line.strip().startswith(("Internal", "Power", "---")):
            continue
        match = INSTANCE_LINE.match(line)
        if not match:
            raise MeasureError(f"unparsed instance line: {line.strip()[:60]}")
        name = match.group(5)
        if name in instances:
            raise MeasureError(f"instance {name} listed twice")
        parts = [float(match.group(group)) for group in range(1, 5)]
        if abs(sum(parts[:3]) - parts[3]) > 1e-3 * max(parts[3], 1e-12):
            raise MeasureError(f"{name}: parts do not add up to its total")
        instances[name] = parts[3]

    expected = {"bank"} | {f"column{index}" for index in range(COLUMNS)}
    if set(instances) != expected:
        missing = sorted(expected - set(instances))
        extra = sorted(set(instances) - expected)
        raise MeasureError(f"instances differ, missing {missing}, unexpected {extra}")

    # The top holds no cells, so its instances must account for the whole
    if abs(sum(instances.values()) - total) > 0.01 * total:
        raise MeasureError("instance powers do not add up to the total")
    return {"total": total, "instances": instances}


def shares(report):
    """Bank, mean column and the column's share, in microwatts."""
    instances = report["instances"]
    columns = [instances[f"column{index}"] * 1e6 for index in range(COLUMNS)]
    bank = instances["bank"] * 1e6
    column = sum(columns) / COLUMNS
    return {
        "bank_uw": bank,
        "column_uw": column,
        "column_min_uw": min(columns),
        "column_max_uw": max(columns),
        "share_uw": column + bank / COLUMNS,
    }


def latency_1x():
    """Default 1x latency of the bank, which the activity testbench must match."""
    with open(os.path.join(ROOT, "rtl", "bank.sv")) as handle:
        match = re.search(r"parameter\s+int\s+LATENCY_1X\s*=\s*(\d+)", handle.read())
    if not match:
        raise MeasureError("rtl/bank.sv: no LATENCY_1X default")
    return int(match.group(1))


def run(command, what, env=None):
    print(f"logic power: {what}", flush=True)
    result = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise MeasureError(f"{what} failed: " + " | ".join(tail))
    return result.stdout


def logic_uw(build_dir):
    """Logic power share of one column at tt over a 1x conversion, ideal clock."""
    for tool in ("iverilog", "vvp", "sta"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    logic = os.path.abspath(os.path.join(build_dir, "logic"))
    for name in ("bank.v", "column.v"):
        if not os.path.isfile(os.path.join(logic, name)):
            raise MeasureError(f"{logic}/{name} missing, run flow/synth.tcl first")

    write_bank16(os.path.join(logic, "bank16.v"))
    simulation = os.path.join(logic, "power.vvp")
    vcd = os.path.join(logic, "power.vcd")
    run(["iverilog", "-g2012", "-P", f"tb_power.LATENCY={latency_1x()}", "-o", simulation,
         "-s", "tb_power", "tb/tb_power.sv", os.path.join(logic, "bank16.v"),
         os.path.join(logic, "bank.v"), os.path.join(logic, "column.v"),
         os.path.join(models, "sg13g2_stdcell.v"), os.path.join(models, "sg13g2_udp.v")],
        "compile the netlist testbench")
    output = run(["vvp", "-n", simulation, f"+vcd={vcd}"], "simulate one 1x conversion")
    if "codes correct" not in output:
        raise MeasureError("netlist testbench did not confirm its codes")

    env = dict(os.environ, LOGIC_DIR=logic)
    report = run(["sta", "-no_init", "-no_splash", "-exit", "flow/power.tcl"], "report_power in OpenSTA", env)
    with open(os.path.join(logic, "power.txt"), "w") as handle:
        handle.write(report)
    return shares(parse_report(report))


def measure():
    build_dir = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build")
    result = logic_uw(build_dir)
    print("logic power: tt, ideal clock, the clock tree is not counted yet")
    emit("bank_uw", result["bank_uw"])
    emit("column_uw", result["column_uw"])
    emit("column_min_uw", result["column_min_uw"])
    emit("column_max_uw", result["column_max_uw"])
    emit("logic_uw", result["share_uw"])


if __name__ == "__main__":
    main(measure)
