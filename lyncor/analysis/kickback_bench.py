"""Kickback bench figures"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis.kickback import LEAD, KickbackError, rising_edges, settle_lsb, value_at
from lyncor.analysis.waves import WaveError, interpolated_crossings, load as load_waves

PERIOD = 100e-9
DELAY = 5e-9
# the rest edge and eight toggles
EDGES = 9
# The deck stops where CLK starts to fall after the last edge.
STOP = DELAY + (EDGES - 1) * PERIOD + PERIOD / 2
TAPS = tuple(f"v(xdut.tap{k})" for k in range(1, 16))
COLUMNS = ("time", "v(clk)", "v(vin)") + TAPS
WAVES = "kickback.txt"

# A kick window opens where CLK leaves its rail by this fraction of VDD,
# so that the whole edge lies inside it.
CLOCK_LEAVE = 0.1


def load(path):
    return load_waves(path, COLUMNS, exact=True, error=KickbackError)


def peak(waves, tap, rest, start, stop):
    """Signed deviation of largest size from rest, from start to before stop."""
    time = waves["time"]
    inside = (time >= start) & (time < stop)
    if not np.any(inside):
        raise KickbackError(f"no sample of {tap} between {start:.4g} s and {stop:.4g} s")
    deviation = waves[tap][inside] - rest
    return float(deviation[np.argmax(np.abs(deviation))])


def figures(waves, vdd):
    time = waves["time"]
    if time[-1] < STOP - 1e-12:
        raise KickbackError(f"the transient stopped at {time[-1]:.4g} s, before {STOP:.4g} s")
    edges = rising_edges(waves, "v(clk)", vdd)
    if len(edges) != EDGES:
        raise KickbackError(f"{len(edges)} rising CLK edges, {EDGES} expected")

    # settling of each tap, and the worst
    settles = [settle_lsb(waves, [tap], "v(clk)", vdd) for tap in TAPS]
    worst = int(np.argmax(settles))
    values = {"settle_lsb": settle_lsb(waves, TAPS, "v(clk)", vdd), "worst_tap": worst + 1}

    # windows of the last falling and rising edges
    leave_high = interpolated_crossings(time, waves["v(clk)"], (1 - CLOCK_LEAVE) * vdd, rising=False)
    leave_low = interpolated_crossings(time, waves["v(clk)"], CLOCK_LEAVE * vdd, rising=True)
    rise = leave_low[leave_low < edges[-1]]
    if len(rise) == 0:
        raise KickbackError("the last rising edge has no start")
    fall = leave_high[leave_high < rise[-1]]
    if len(fall) == 0:
        raise KickbackError("no falling edge before the last rising edge")

    # peak kicks against the rest level
    rests = [value_at(waves, tap, edges[0] - LEAD) for tap in TAPS]
    for k, (tap, rest) in enumerate(zip(TAPS, rests), start=1):
        values[f"fall_kick_mv_{k}"] = 1e3 * peak(waves, tap, rest, fall[-1], rise[-1])
    for k, (tap, rest) in enumerate(zip(TAPS, rests), start=1):
        values[f"rise_kick_mv_{k}"] = 1e3 * peak(waves, tap, rest, rise[-1], time[-1] + 1)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="kickback bench figures")
    parser.add_argument("waves", nargs="?", help=f"wrdata file, by default {WAVES} in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    try:
        if args.waves:
            path = Path(args.waves)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / WAVES
        else:
            raise KickbackError("no waveform file given and no SIGNOFF_DIR")
        vdd = float(os.environ.get("SIGNOFF_VDD") or 0)
        if vdd <= 0:
            raise KickbackError("SIGNOFF_VDD is not set")
        fclk = float(os.environ.get("SIGNOFF_FCLK") or 1 / PERIOD)
        if abs(fclk * PERIOD - 1) > 1e-9:
            raise KickbackError(f"the bench runs at {1 / PERIOD:g} Hz, not at fclk = {fclk:g}")
        values = figures(load(path), vdd)
    except (OSError, WaveError, ValueError) as error:
        print(f"kickback: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
