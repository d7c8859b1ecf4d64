# Mirrored net pairs of the extracted comparator

import argparse
import sys

NETLIST = "build/extracted/comparator.spice"
CELL = "comparator"
PAIRS = [("x", "y"), ("d1", "d2"), ("v1", "v2"), ("o1", "o2"), ("z1", "z2")]
LIMIT = 5.0

# Printed but not judged: the y side's switches are twice as wide as the x side's,
# so m2 carries more device metal than m1 however the two are routed
RECORDED = [("m1", "m2")]

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class PairError(Exception):
    pass


def farads(text):
    lowered = text.lower()
    for suffix in ("meg", "f", "p", "n", "u", "m", "k", "g"):
        if lowered.endswith(suffix) and lowered != suffix:
            return float(lowered[:-len(suffix)]) * SCALES[suffix]
    return float(lowered)


def wiring(path, cell=CELL):
    """Sum of the parasitic capacitors on each net of one subcircuit, in farads."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise PairError(f"{path}: {error.strerror}")
    totals = {}
    nets = set()
    inside = False
    ended = False
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        tokens = text.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if len(tokens) > 1 and tokens[1] == cell:
                inside = True
                nets.update(tokens[2:])
            continue
        if not inside:
            continue
        if head == ".ends":
            ended = True
            break
        where = f"{path}:{number}"
        if head.startswith("c"):
            # A parasitic capacitor has two nets and a plain value
            if len(tokens) != 4:
                raise PairError(f"{where}: unreadable capacitor '{text}'")
            try:
                value = farads(tokens[3])
            except ValueError:
                raise PairError(f"{where}: unreadable value in '{text}'")
            if value < 0:
                raise PairError(f"{where}: negative capacitance in '{text}'")
            for net in tokens[1:3]:
                totals[net] = totals.get(net, 0.0) + value
                nets.add(net)
        elif head[0] in "xrmdq":
            # Devices name their nets too, so that a net with no wiring still counts as present
            nets.update(token for token in tokens[1:] if "=" not in token)
        else:
            raise PairError(f"{where}: unexpected line '{text}'")
    if not inside:
        raise PairError(f"{path}: no subcircuit {cell}")
    if not ended:
        raise PairError(f"{path}: subcircuit {cell} has no .ends")
    return totals, nets


def compare(totals, nets, pairs=PAIRS, limit=LIMIT):
    """Each pair's capacitances in fF and their difference in % of the larger; returns rows and misses."""
    rows = []
    misses = []
    for first, second in pairs:
        missing = [net for net in (first, second) if net not in nets]
        if missing:
            misses.append(f"{first}/{second}: net {' and '.join(missing)} not in the netlist")
            continue
        a = totals.get(first, 0.0) * 1e15
        b = totals.get(second, 0.0) * 1e15
        larger = max(a, b)
        if larger <= 0:
            misses.append(f"{first}/{second}: no wiring capacitance on either net")
            continue
        difference = abs(a - b) / larger * 100
        rows.append((first, second, a, b, difference))
        if difference > limit:
            misses.append(f"{first}/{second}: {difference:.1f} % apart (limit {limit:g} %)")
    return rows, misses


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of the mirrored net pairs")
    parser.add_argument("netlist", nargs="?", default=NETLIST)
    parser.add_argument("--cell", default=CELL)
    arguments = parser.parse_args()
    try:
        totals, nets = wiring(arguments.netlist, arguments.cell)
    except PairError as error:
        print(f"pairs error: {error}", file=sys.stderr)
        sys.exit(2)
    rows, misses = compare(totals, nets)
    recorded, recorded_misses = compare(totals, nets, RECORDED, float("inf"))
    misses += recorded_misses
    print(f"reading {arguments.netlist}")
    for first, second, a, b, difference in rows:
        verdict = "ok" if difference <= LIMIT else "FAIL"
        print(f"{first:>3} {a:7.2f} fF  {second:>3} {b:7.2f} fF  {difference:5.1f} % {verdict}")
    for first, second, a, b, difference in recorded:
        print(f"{first:>3} {a:7.2f} fF  {second:>3} {b:7.2f} fF  {difference:5.1f} % recorded, not judged")
    if misses:
        for miss in misses:
            print(f"FAIL {miss}")
        sys.exit(1)
    print(f"all judged pairs within {LIMIT:g} %")


if __name__ == "__main__":
    main()
