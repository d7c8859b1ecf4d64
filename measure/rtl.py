"""Defaults of the bank's RTL"""

import os
import re

from measure.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Each of these modules carries its own default of the latency, and the
# columns of the column bench and the routed bank take it from there.
SOURCES = ("rtl/bank.sv", "rtl/column.sv", "rtl/cosim.sv")


def defaults(text, source):
    found = {}
    for name in ("LATENCY_8X", "LATENCY_1X"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise MeasureError(f"{source}: no {name} default")
        found[name] = int(match.group(1))
    return found


def latencies(root=ROOT):
    """LATENCY_8X and LATENCY_1X as rtl/bank.sv sets them, which the column and the d_cosim top must repeat."""
    found = {}
    for source in SOURCES:
        with open(os.path.join(root, source)) as handle:
            found[source] = defaults(handle.read(), source)
    first = found[SOURCES[0]]
    for source, values in found.items():
        if values != first:
            raise MeasureError(f"{source} sets {values}, {SOURCES[0]} sets {first}")
    return first
