"""Hold bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis.waves import WaveError, crossings, load as load_waves

COLUMNS = ("time", "v(clk)", "v(t)", "v(xdut.s)", "v(xdut.r)", "v(xdut.q)", "v(xdut.qb)")

# Droop is measured from this long after the falling clock edge, so that
# the S and R edges have passed.
DROOP_DELAY = 5e-9

# Precharge ends where CLK starts to rise, at this fraction of VDD, so that
# the next evaluation's clock feedthrough is not taken for droop.
CLOCK_LOW = 0.1


class HoldError(WaveError):
    pass


def load(path):
    return load_waves(path, COLUMNS, exact=True, error=HoldError)


def figures(waves, vdd):
    time = waves["time"]
    half = vdd / 2
    rises = crossings(time, waves["v(clk)"], half, rising=True)
    falls = crossings(time, waves["v(clk)"], half, rising=False)
    starts_rising = crossings(time, waves["v(clk)"], CLOCK_LOW * vdd, rising=True)
    if len(rises) == 0:
        raise HoldError("the clock never rises")

    # cycles start at each rising edge; the first evaluation opens the count
    starts = list(rises)
    ends = list(rises[1:]) + [time[-1] + 1]
    state = waves["v(xdut.qb)"] > waves["v(xdut.q)"]
    both = (waves["v(xdut.s)"] > half) & (waves["v(xdut.r)"] > half)

    flips = 0
    droop = 0.0
    both_high = 0
    precharges = 0
    for start, end in zip(starts, ends):
        inside = (time >= start) & (time < end)
        if np.any(both & inside):
            both_high += 1

        # precharge part of the cycle
        fall = falls[(falls > start) & (falls < end)]
        if len(fall) == 0:
            continue
        precharges += 1
        next_rise = starts_rising[starts_rising > fall[0]]
        stop = next_rise[0] if len(next_rise) else end
        window = (time >= fall[0]) & (time < stop)
        held = state[window]
        flips += int(np.count_nonzero(held[1:] != held[:-1]))

        # droop of both latch nodes
        settled = (time >= fall[0] + DROOP_DELAY) & (time < stop)
        if np.count_nonzero(settled) < 2:
            continue
        for node in ("v(xdut.q)", "v(xdut.qb)"):
            values = waves[node][settled]
            droop = max(droop, float(np.max(np.abs(values - values[0]))))
    if precharges == 0:
        raise HoldError("no precharge after the first evaluation")
    return {
        "cycles": len(starts),
        "flips": flips,
        "droop_mv": 1000 * droop,
        "both_high": both_high,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold bench figures")
    parser.add_argument("waves", nargs="?", help="wrdata file, by default hold.txt in $SIGNOFF_DIR")
    parser.add_argument("--cycles", type=int, required=True, help="rising edges the bench runs")
    args = parser.parse_args(argv)
    path = Path(args.waves) if args.waves else Path(os.environ.get("SIGNOFF_DIR", ".")) / "hold.txt"
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        result = figures(load(path), vdd)
        # a run cut short still writes what it has
        if result["cycles"] != args.cycles:
            raise HoldError(f"{result['cycles']} rising edges, expected {args.cycles}")
    except (HoldError, KeyError, ValueError) as error:
        print(f"hold: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
