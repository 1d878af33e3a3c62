"""Back-end bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis import backend_model, backend_vectors
from lyncor.analysis.waves import WaveError, interpolated_crossings, load as load_waves, logic_level as level

INPUTS = tuple(f"v(t{k})" for k in range(1, backend_model.BITS + 1))
OUTPUTS = tuple(f"v(d{bit})" for bit in range(4))
COLUMNS = ("time", *INPUTS, *OUTPUTS)

# Levels are read this long before the next window's input edge starts.
LEAD = 0.1e-9


class BackendError(WaveError):
    pass


def load(path):
    return load_waves(path, COLUMNS, exact=True, error=BackendError)


def figures(waves, vdd, vectors, window):
    """Errors and settling times of a run of the given (name, T1..T15) vectors, one per window."""
    time = waves["time"]
    count = len(vectors)
    if time[0] > 0 or time[-1] < count * window - LEAD:
        raise BackendError(f"the run covers {time[0]:.4g} s to {time[-1]:.4g} s, not {count} windows of {window:.4g} s")
    if time[-1] > (count + 0.5) * window:
        raise BackendError(f"the run lasts {time[-1]:.4g} s, longer than {count} windows of {window:.4g} s")

    # judge the settled code of each window
    errors = 0
    for index, (name, expected) in enumerate(vectors):
        moment = (index + 1) * window - LEAD
        applied = tuple(level(float(np.interp(moment, time, waves[column])), vdd) for column in INPUTS)
        if applied != tuple(expected):
            raise BackendError(f"window {index} holds T = {applied}, not {name}")
        got = [level(float(np.interp(moment, time, waves[column])), vdd) for column in OUTPUTS]
        if None in got or got != backend_model.output_bits(applied):
            errors += 1

    # input changes: the first T crossing in each window
    half = vdd / 2
    inputs = np.sort(np.concatenate([interpolated_crossings(time, waves[column], half, rising)
                                     for column in INPUTS for rising in (True, False)]))
    changes = []
    for index in range(count):
        inside = inputs[(inputs >= index * window) & (inputs < (index + 1) * window)]
        if len(inside):
            changes.append(inside[0])
    if not changes:
        raise BackendError("no T input ever changes")

    # settling from each change to the next
    outputs = np.sort(np.concatenate([interpolated_crossings(time, waves[column], half, rising)
                                      for column in OUTPUTS for rising in (True, False)]))
    slowest = 0.0
    shortest = None
    ends = [*changes[1:], np.inf]
    for start, end in zip(changes, ends):
        moved = outputs[(outputs >= start) & (outputs < end)]
        if len(moved):
            slowest = max(slowest, moved[-1] - start)
            shortest = moved[0] - start if shortest is None else min(shortest, moved[0] - start)
    if shortest is None:
        raise BackendError("no D output ever crosses VDD/2")
    return {
        "vectors": count,
        "errors": errors,
        "t_backend_ns": float(1e9 * slowest),
        "t_backend_min_ns": float(1e9 * shortest),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="back-end bench figures")
    parser.add_argument("waves", nargs="?", help="wrdata file, by default backend.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = Path(args.waves) if args.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / "backend.txt"
    vectors = backend_vectors.sequence()
    print(f"backend: reading {path}, {len(vectors)} windows of {backend_vectors.WINDOW_NS} ns", file=sys.stderr)
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(load(path), vdd, vectors, backend_vectors.WINDOW_NS * 1e-9)
    except (BackendError, KeyError, ValueError) as error:
        print(f"backend: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
