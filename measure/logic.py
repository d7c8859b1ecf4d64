"""Logic testbench around the model"""

import os
import re
import shutil
import subprocess

from measure.wave import MeasureError, emit, main, run_dir

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ["tb/logic_parameters.sv", "model/pixel.sv", "model/ramp.sv", "model/comparator.sv",
           "model/channel.sv", "rtl/bank.sv", "rtl/column.sv", "tb/tb_logic.sv"]

CASE_START = re.compile(r"^tb_logic: case (\d+): (\S.*)$")
CASE_PASSED = re.compile(r"^tb_logic: case (\d+) passed, (\d+) checks$")
CASE_FAILED = re.compile(r"^tb_logic: case (\d+) failed (\d+) of (\d+) checks$")
FAILURE = re.compile(r"^tb_logic: FAIL at \d+\.\d ns: case (\d+): \S.*$")
SUMMARY = re.compile(r"^tb_logic: summary cases=(\d+) checks=(\d+) failures=(\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")
FATAL = re.compile(r"^FATAL: \S+:\d+: (.*)$")
FATAL_PLACE = re.compile(r"^\s+Time: \d+\s+Scope: \S+$")


def parse_output(text, status):
    """Cases, checks and failures from the testbench's output and vvp's exit status.

    The summary must agree with the case lines and the failure lines, and the
    exit status with the summary, so a truncated or altered log fails.
    """
    cases = []
    listed = {}
    messages = []
    summary = None
    finished = False
    fatal = None
    for line in text.splitlines():
        if not line.strip():
            continue
        if summary is not None and line.startswith("tb_logic:"):
            raise MeasureError(f"testbench line after the summary: {line.strip()[:60]}")
        start = CASE_START.match(line)
        passed = CASE_PASSED.match(line)
        failed = CASE_FAILED.match(line)
        failure = FAILURE.match(line)
        total = SUMMARY.match(line)
        if start:
            number = int(start.group(1))
            if cases and cases[-1]["checks"] is None:
                raise MeasureError(f"case {cases[-1]['number']} has no end line")
            if number != len(cases) + 1:
                raise MeasureError(f"case {number} out of order")
            cases.append({"number": number, "name": start.group(2), "checks": None, "failures": None})
            listed[number] = 0
        elif passed or failed:
            match = passed or failed
            number = int(match.group(1))
            if not cases or cases[-1]["number"] != number or cases[-1]["checks"] is not None:
                raise MeasureError(f"end of case {number} without its start")
            if passed:
                cases[-1]["failures"], cases[-1]["checks"] = 0, int(passed.group(2))
            else:
                cases[-1]["failures"], cases[-1]["checks"] = int(failed.group(2)), int(failed.group(3))
                if cases[-1]["failures"] == 0 or cases[-1]["failures"] > cases[-1]["checks"]:
                    raise MeasureError(f"case {number}: {cases[-1]['failures']} failures of {cases[-1]['checks']}")
        elif failure:
            number = int(failure.group(1))
            if not cases or cases[-1]["number"] != number or cases[-1]["checks"] is not None:
                raise MeasureError(f"failure outside its case: {line.strip()[:60]}")
            listed[number] += 1
            messages.append(line[len("tb_logic: "):].strip())
        elif total:
            summary = {"cases": int(total.group(1)), "checks": int(total.group(2)),
                       "failures": int(total.group(3))}
        elif FINISH.match(line):
            finished = True
        elif FATAL.match(line):
            fatal = FATAL.match(line).group(1)
        elif FATAL_PLACE.match(line) and fatal is not None:
            continue
        else:
            raise MeasureError(f"unparsed line: {line.strip()[:60]}")

    if summary is None:
        if fatal is not None:
            raise MeasureError(f"testbench stopped: {fatal[:80]}")
        raise MeasureError("testbench printed no summary")
    if not cases or cases[-1]["checks"] is None:
        raise MeasureError("last case has no end line")
    for case in cases:
        if listed[case["number"]] != case["failures"]:
            raise MeasureError(f"case {case['number']} reports {case['failures']} failures "
                               f"but lists {listed[case['number']]}")
    if summary["cases"] != len(cases):
        raise MeasureError(f"summary counts {summary['cases']} cases, the log {len(cases)}")
    if summary["checks"] != sum(case["checks"] for case in cases) or summary["checks"] == 0:
        raise MeasureError(f"summary counts {summary['checks']} checks, the cases do not agree")
    if summary["failures"] != sum(case["failures"] for case in cases):
        raise MeasureError(f"summary counts {summary['failures']} failures, the cases do not agree")

    # A clean run finishes with status 0, a failing one stops on its own count
    if summary["failures"] == 0:
        if status != 0 or not finished or fatal is not None:
            raise MeasureError(f"testbench passed its checks but ended with status {status}")
    elif status != 1 or fatal != f"tb_logic: {summary['failures']} failures":
        raise MeasureError(f"testbench ended with status {status} after {summary['failures']} failures")
    return {"cases": cases, "checks": summary["checks"], "failures": summary["failures"],
            "messages": messages}


def run(command, what, folder):
    print(f"logic: {what}", flush=True)
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def bench(folder):
    """Compile and run the testbench in folder, and return its parsed results."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise MeasureError(f"{tool} not found")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    for source in sources:
        if not os.path.isfile(source):
            raise MeasureError(f"{source} missing")
    program = os.path.join(folder, "tb_logic.vvp")
    compiled = run(["iverilog", "-g2012", "-s", "tb_logic", "-o", program, *sources],
                   "compile the testbench, the model and the RTL", folder)
    if compiled.returncode != 0:
        raise MeasureError("testbench does not compile: " + compiled.stderr.strip()[-300:])
    result = run(["vvp", "-n", program], "run the testbench", folder)
    with open(os.path.join(folder, "tb_logic.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    return parse_output(result.stdout + result.stderr, result.returncode)


def measure():
    folder = os.path.abspath(run_dir())
    report = bench(folder)
    for case in report["cases"]:
        if case["failures"] == 0:
            outcome = f"passed {case['checks']} checks"
        else:
            outcome = f"failed {case['failures']} of {case['checks']} checks"
        print(f"logic: case {case['number']} {outcome} ({case['name']})")
    for message in report["messages"]:
        print(f"logic: {message}")
    print(f"logic: {report['checks']} checks in {len(report['cases'])} cases, log in {folder}/tb_logic.log")
    emit("failures", report["failures"])


if __name__ == "__main__":
    main(measure)
