"""Defaults of the bank's RTL"""

import os
import re

from measure.wave import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def latencies():
    """LATENCY_8X and LATENCY_1X as rtl/bank.sv sets them."""
    with open(os.path.join(ROOT, "rtl", "bank.sv")) as handle:
        text = handle.read()
    found = {}
    for name in ("LATENCY_8X", "LATENCY_1X"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise MeasureError(f"rtl/bank.sv: no {name} default")
        found[name] = int(match.group(1))
    return found
