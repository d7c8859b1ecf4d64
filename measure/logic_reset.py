"""Reset test of the logic on the RTL and on the synthesised netlist"""

import os
import re
import shutil
import subprocess

from measure.wave import MeasureError, emit, main, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TESTBENCH = "tb/tb_reset.sv"
RTL = ["rtl/bank.sv", "rtl/column.sv"]
COLUMNS = 16

# output bits of the bank and of one column
BANK_BITS = 18
COLUMN_BITS = 13

UNKNOWN = re.compile(r"^tb_reset: unknown (\S.*): (\S.*) is [xz]$")
MOMENT = re.compile(r"^tb_reset: (\S.*): (\d+) unknown$")
SUMMARY = re.compile(r"^tb_reset: summary unknown=(\d+) bits=(\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def parse_output(text, status):
    """Unknown output bits and the names of those bits from one run of the reset test.

    Each moment's count must equal the bits it named, the summary must equal
    the sum of the moments, and every moment must have surveyed the bank and
    its 16 columns.
    """
    named = {}
    moments = []
    summary = None
    finished = False
    for line in text.splitlines():
        if not line.strip():
            continue
        unknown = UNKNOWN.match(line)
        moment = MOMENT.match(line)
        total = SUMMARY.match(line)
        if summary is not None and line.startswith("tb_reset:"):
            raise MeasureError(f"line after the summary: {line.strip()[:60]}")
        if unknown:
            named.setdefault(unknown.group(1), []).append(unknown.group(2))
        elif moment:
            name = moment.group(1)
            if name in (entry[0] for entry in moments):
                raise MeasureError(f"moment '{name}' reported twice")
            moments.append((name, int(moment.group(2))))
        elif total:
            summary = (int(total.group(1)), int(total.group(2)))
        elif FINISH.match(line):
            finished = True
        else:
            raise MeasureError(f"unparsed line: {line.strip()[:60]}")

    if summary is None:
        raise MeasureError("reset test printed no summary")
    if status != 0 or not finished:
        raise MeasureError(f"reset test ended with status {status}")
    if not moments:
        raise MeasureError("reset test surveyed no moment")
    for name, count in moments:
        if len(named.get(name, [])) != count:
            raise MeasureError(f"moment '{name}' counts {count} unknown bits but names {len(named.get(name, []))}")
    stray = set(named) - {name for name, _ in moments}
    if stray:
        raise MeasureError(f"unknown bits named under no moment: {sorted(stray)[0]}")
    unknowns, bits = summary
    if unknowns != sum(count for _, count in moments):
        raise MeasureError(f"summary counts {unknowns} unknown bits, the moments do not agree")
    if bits != len(moments) * (BANK_BITS + COLUMNS * COLUMN_BITS):
        raise MeasureError(f"reset test surveyed {bits} bits in {len(moments)} moments")
    return {"unknowns": unknowns, "bits": bits, "moments": moments, "named": named}


def run(command, what, env=None):
    print(f"logic reset: {what}", flush=True)
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def compile_and_run(folder, name, sources):
    program = os.path.join(folder, f"reset_{name}.vvp")
    compiled = run(["iverilog", "-g2012", "-s", "tb_reset", "-o", program, *sources],
                   f"compile the reset test on the {name}")
    with open(os.path.join(folder, f"reset_{name}_compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not os.path.isfile(program):
        raise MeasureError(f"reset test on the {name} does not compile: " + compiled.stderr.strip()[-300:])
    result = run(["vvp", "-n", program], f"run the reset test on the {name}")
    with open(os.path.join(folder, f"reset_{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse_output(result.stdout + result.stderr, result.returncode)


def synthesise(folder):
    """Map the RTL to the kit's cells with flow/synth.tcl, into folder."""
    logic = os.path.join(folder, "logic")
    env = dict(os.environ, LOGIC_DIR=logic, TMPDIR="/tmp")
    result = run(["yosys", "-q", "-c", "flow/synth.tcl"], "synthesise the bank and the column", env)
    with open(os.path.join(folder, "synth.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"synthesis failed, see {folder}/synth.log")
    netlists = [os.path.join(logic, name) for name in ("bank.v", "column.v")]
    for netlist in netlists:
        if not os.path.isfile(netlist):
            raise MeasureError(f"{netlist} missing after synthesis")
    return netlists


def measure():
    folder = os.path.abspath(run_dir())
    for tool in ("iverilog", "vvp", "yosys"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise MeasureError("PDK_ROOT is not set")
    models = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    cells = [os.path.join(models, name) for name in ("sg13g2_stdcell.v", "sg13g2_udp.v")]
    for path in cells:
        if not os.path.isfile(path):
            raise MeasureError(f"{path} missing")

    testbench = os.path.join(ROOT, TESTBENCH)
    rtl = compile_and_run(folder, "rtl", [testbench] + [os.path.join(ROOT, name) for name in RTL])
    netlist = compile_and_run(folder, "netlist", [testbench] + synthesise(folder) + cells)

    for name, report in (("rtl", rtl), ("netlist", netlist)):
        for moment, count in report["moments"]:
            print(f"logic reset: {name}, {moment}: {count} unknown bits")
            for bit in report["named"].get(moment, []):
                print(f"logic reset: {name}, {moment}: {bit} unknown")
    emit("rtl_unknowns", rtl["unknowns"])
    emit("netlist_unknowns", netlist["unknowns"])
    emit("unknowns", rtl["unknowns"] + netlist["unknowns"])


if __name__ == "__main__":
    main(measure)
