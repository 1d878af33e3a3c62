"""Parasitic balance of matched nets in an extracted netlist"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([0-9.]+(?:e[+-]?[0-9]+)?)([afpnum]?)f?$")
PAIRS = [("out_vin", "out_ref"), ("drain_vin", "drain_ref"), ("vin", "vref"), ("s", "r")]


class BalanceError(Exception):
    pass


def net(name):
    """Net of a node, folding Magic's NET__piece names and the case."""
    return name.split("__")[0].lower()


def couplings(path):
    """Capacitance in F between each pair of nets, keyed by the sorted pair."""
    path = Path(path)
    if not path.is_file():
        raise BalanceError(f"{path}: no netlist")
    table = defaultdict(float)
    found = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c"):
            continue
        if len(fields) < 4:
            raise BalanceError(f"{path}:{number}: capacitor line too short")
        match = VALUE.match(fields[3].lower())
        if not match:
            raise BalanceError(f"{path}:{number}: value {fields[3]!r}")
        value = float(match.group(1)) * SCALE[match.group(2)]
        a, b = net(fields[1]), net(fields[2])
        if a != b:
            table[tuple(sorted((a, b)))] += value
        found += 1
    if found == 0:
        raise BalanceError(f"{path}: no capacitors")
    return table


def report(table, pairs=PAIRS):
    """Lines of total and coupling capacitance of each matched pair, in fF."""
    totals = defaultdict(float)
    for (a, b), value in table.items():
        totals[a] += value
        totals[b] += value
    lines = []
    for first, second in pairs:
        lines.append(f"{first}/{second}: total {1e15 * totals[first]:.3f} / {1e15 * totals[second]:.3f} fF, "
                     f"difference {1e15 * (totals[first] - totals[second]):+.3f} fF")
        others = set()
        for a, b in table:
            if first in (a, b) or second in (a, b):
                others.update((a, b))
        others -= {first, second}
        for other in sorted(others):
            left = table.get(tuple(sorted((first, other))), 0.0)
            right = table.get(tuple(sorted((second, other))), 0.0)
            lines.append(f"  to {other:12s} {1e15 * left:7.3f} / {1e15 * right:7.3f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="parasitic balance of matched nets")
    parser.add_argument("netlist")
    args = parser.parse_args(argv)
    try:
        lines = report(couplings(args.netlist))
    except BalanceError as error:
        print(f"balance: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
