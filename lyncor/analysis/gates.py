"""Gate truth-table figures"""
import argparse
import itertools
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis.waves import WaveError, load as load_waves, logic_level as level

INPUTS = ("v(a)", "v(b)", "v(c)", "v(d)")

# cell: (output column, inputs, function)
GATES = {
    "gate_inv": ("v(y_inv)", 1, lambda a: not a),
    "gate_nand2": ("v(y_nand2)", 2, lambda a, b: not (a and b)),
    "gate_nor2": ("v(y_nor2)", 2, lambda a, b: not (a or b)),
    "gate_xor2": ("v(y_xor2)", 2, lambda a, b: a != b),
    "gate_maj3": ("v(y_maj3)", 3, lambda a, b, c: a + b + c >= 2),
    "gate_nor4": ("v(y_nor4)", 4, lambda a, b, c, d: not (a or b or c or d)),
    "gate_outbuf": ("v(y_outbuf)", 1, lambda a: a),
}
COLUMNS = ("time", *INPUTS, *(output for output, _, _ in GATES.values()))

# Outputs are read this long before the next input edge starts.
LEAD = 0.1e-9


class GatesError(WaveError):
    pass


def load(path):
    return load_waves(path, COLUMNS, exact=True, error=GatesError)


def figures(waves, vdd, vectors, hold):
    time = waves["time"]
    if time[0] > 0 or time[-1] < vectors * hold - LEAD:
        raise GatesError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not {vectors} vectors of {hold:.4g} s")
    if time[-1] > (vectors + 0.5) * hold:
        raise GatesError(f"the run lasts {time[-1]:.4g} s, longer than {vectors} vectors of {hold:.4g} s")

    # sample at the end of each vector
    errors = 0
    seen = {name: set() for name in GATES}
    for vector in range(vectors):
        moment = (vector + 1) * hold - LEAD
        bits = []
        for name in INPUTS:
            bit = level(float(np.interp(moment, time, waves[name])), vdd)
            if bit is None:
                raise GatesError(f"input {name} is between the rails at {moment:.4g} s")
            bits.append(bit)

        # judge each gate
        for name, (output, count, function) in GATES.items():
            applied = tuple(bits[:count])
            seen[name].add(applied)
            got = level(float(np.interp(moment, time, waves[output])), vdd)
            if got is None or got != bool(function(*applied)):
                errors += 1

    # every gate needs its whole table
    for name, (_, count, _) in GATES.items():
        missing = set(itertools.product((False, True), repeat=count)) - seen[name]
        if missing:
            raise GatesError(f"{name} never saw {len(missing)} of its {2 ** count} input vectors")
    return {"vectors": vectors, "errors": errors}


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate truth-table figures")
    parser.add_argument("waves", nargs="?", help="wrdata file, by default gates.txt in $SIGNOFF_DIR")
    parser.add_argument("--vectors", type=int, required=True, help="input vectors the bench applies")
    parser.add_argument("--hold-ns", type=float, required=True, help="time each vector is held")
    args = parser.parse_args(argv)
    path = Path(args.waves) if args.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / "gates.txt"
    print(f"gates: reading {path}", file=sys.stderr)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(load(path), vdd, args.vectors, args.hold_ns * 1e-9)
    except (GatesError, KeyError, ValueError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
