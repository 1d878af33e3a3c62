"""Plots of a ramp run"""
import argparse
import sys
from pathlib import Path

import matplotlib.pyplot as plt
import numpy as np

from lyncor.analysis import ramp


def transfer(rows, title, output):
    vin = np.array([row[2] for row in rows[1:]])
    codes = np.array([row[3] for row in rows[1:]])
    level = np.linspace(vin.min(), vin.max(), 4000)
    ideal = np.clip(np.floor((level - ramp.VREFN) / ramp.LSB), 0, ramp.CODES - 1)
    figure, axes = plt.subplots(figsize=(7, 4.5))
    axes.plot(level, ideal, color="0.6", label="ideal transfer")
    axes.plot(vin, codes, "o", markersize=3, color="tab:blue", label="code read")
    axes.set_xlabel("VIN at the sampling edge (V)")
    axes.set_ylabel("code")
    axes.set_yticks(range(ramp.CODES))
    axes.grid(alpha=0.3)
    axes.legend(loc="upper left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def linearity(rows, title, output):
    hits = ramp.histogram(row[3] for row in rows[1:])
    dnl, inl = ramp.linearity(hits)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    upper.bar(range(1, ramp.CODES - 1), dnl, color="tab:blue")
    upper.set_ylabel("DNL (LSB)")
    lower.plot(range(1, ramp.CODES), inl, "o-", color="tab:orange")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code (DNL) and transition (INL)")
    for axes in (upper, lower):
        axes.axhline(0.5, color="tab:red", linewidth=0.8)
        axes.axhline(-0.5, color="tab:red", linewidth=0.8)
        axes.set_ylim(-0.75, 0.75)
        axes.grid(alpha=0.3)
    lower.set_xticks(range(1, ramp.CODES))
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a ramp run folder holding codes.txt")
    parser.add_argument("--per-code", type=int, required=True)
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--title", required=True, help="the run, named on each plot")
    parser.add_argument("--prefix", required=True, help="output path without the ending, for example doc/ramp_tt")
    args = parser.parse_args(argv)
    try:
        rows = ramp.read_codes(Path(args.folder) / ramp.CODE_FILE, ramp.samples(args.per_code, args.low, args.high))
        print(f"read {len(rows) - 1} conversions from {args.folder}")
        transfer(rows, args.title, f"{args.prefix}_transfer.png")
        linearity(rows, args.title, f"{args.prefix}_linearity.png")
    except (OSError, ramp.RampError) as error:
        print(f"ramp_plot: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.prefix}_transfer.png and {args.prefix}_linearity.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
