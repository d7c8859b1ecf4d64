"""Bank flow run"""

import json
import os
import re
import shutil
import subprocess
import sys
import time

FLOW = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(FLOW)
COLUMNS = 16
CORNERS = ("slow", "fast")
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "gating_checks", "latch_checks", "unchecked")
BANK_PORTS = "clk, rst_n, start, pd, slope8x, decision, rst_in, sel_in, az, ramp_run, en, " \
             "slope8x_out, count, convert, code, valid, overflow, underflow"
USAGE = "usage: python3 flow/run.py FOLDER"


class FlowError(Exception):
    pass


def write_bank16(path):
    """Write the structural top that joins one bank and 16 columns."""
    lines = [
        "// Bank of 16 columns, written by flow/run.py",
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


def flow_folder(run, kind):
    """One of the flow's folders (results, reports, logs) under the run folder."""
    return os.path.join(run, kind, "ihp-sg13g2", "bank16", "base")


def make(run, target, log, **variables):
    """Run one target of the flow's Makefile on the bank, into the run folder."""
    command = ["make", "-C", os.environ["FLOW_HOME"], f"DESIGN_CONFIG={FLOW}/config.mk",
               f"WORK_HOME={run}", "FLOW_VARIANT=base", "NUM_CORES=1", target]
    command += [f"{name}={value}" for name, value in variables.items()]
    env = dict(os.environ, FLOW_RUN=run, TMPDIR="/tmp")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        with open(log) as handle:
            tail = handle.read().strip().splitlines()[-5:]
        raise FlowError(f"make {target} failed, see {log}: " + " | ".join(tail))


def route_violations(run):
    """Violations in the detailed router's report, which must agree with its last count in the log."""
    report = os.path.join(flow_folder(run, "reports"), "5_route_drc.rpt")
    log = os.path.join(flow_folder(run, "logs"), "5_2_route.log")
    for path in (report, log):
        if not os.path.isfile(path):
            raise FlowError(f"{path} missing")
    with open(report) as handle:
        listed = sum(1 for line in handle if line.startswith("violation type:"))
    with open(log) as handle:
        counts = re.findall(r"Number of violations = (\d+)\.", handle.read())
    if not counts:
        raise FlowError(f"{log}: no count of violations")
    if int(counts[-1]) != listed:
        raise FlowError(f"router's last count {counts[-1]} differs from the {listed} in its report")
    return listed


def cells_and_area(run):
    """Standard cells and their area from the flow's final metrics, fillers left out."""
    path = os.path.join(flow_folder(run, "logs"), "6_report.json")
    if not os.path.isfile(path):
        raise FlowError(f"{path} missing")
    with open(path) as handle:
        metrics = json.load(handle)
    try:
        return (int(metrics["finish__design__instance__count__stdcell"]),
                float(metrics["finish__design__instance__area__stdcell"]))
    except KeyError as error:
        raise FlowError(f"{path}: no {error}")


def timing(run, corner):
    """Worst slack and the counts of checks at one corner, from flow/report.tcl."""
    log = os.path.join(run, f"timing_{corner}.log")
    make(run, "run", log, RUN_SCRIPT=os.path.join(FLOW, "report.tcl"),
         RUN_LOG_NAME_STEM=f"timing_{corner}", FLOW_CORNER=corner)
    found = {}
    with open(log) as handle:
        for line in handle:
            if line.startswith("timing: "):
                fields = line.split()
                if len(fields) != 3 or fields[1] not in TIMING_KEYS or fields[1] in found:
                    raise FlowError(f"{log}: unexpected line {line.strip()}")
                found[fields[1]] = fields[2]
    missing = [key for key in TIMING_KEYS if key not in found]
    if missing:
        raise FlowError(f"{log}: no {', '.join(missing)}")
    return [f"{key} {found[key]}" for key in TIMING_KEYS]


def main():
    if len(sys.argv) != 2:
        raise FlowError(USAGE)
    if not os.environ.get("FLOW_HOME") or not os.environ.get("PDK_ROOT"):
        raise FlowError("FLOW_HOME and PDK_ROOT must be set")
    run = os.path.abspath(sys.argv[1])
    os.makedirs(run, exist_ok=True)

    # Clear an earlier run, which make would otherwise take as up to date
    for kind in ("objects", "results", "reports", "logs"):
        shutil.rmtree(os.path.join(run, kind), ignore_errors=True)
    for name in ("flow_report.txt", "timing_slow.log", "timing_fast.log"):
        if os.path.exists(os.path.join(run, name)):
            os.remove(os.path.join(run, name))
    write_bank16(os.path.join(run, "bank16.v"))

    # Run synthesis to the final report
    print(f"flow: ORFS on bank16 into {run}", flush=True)
    started = time.time()
    make(run, "finish", os.path.join(run, "flow.log"))
    lines = [f"flow: bank16 in {run}", f"wall_s {time.time() - started:.0f}",
             f"route_violations {route_violations(run)}"]
    cells, area = cells_and_area(run)
    lines += [f"cells {cells}", f"area_um2 {area:.1f}"]

    # Time each corner in its own session
    for corner in CORNERS:
        print(f"flow: timing at the {corner} corner", flush=True)
        lines += [f"corner {corner}"] + timing(run, corner)

    with open(os.path.join(run, "flow_report.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow error: {error}", file=sys.stderr)
        sys.exit(1)
