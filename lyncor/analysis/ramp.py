"""ramp bench: code histogram, linearity and output timing of the ADC top

A command bench of flash_adc. It writes benches/ramp.sp into $SIGNOFF_DIR
with the samples a code and the ramp's ends from the configuration's
[vars], runs it in ngspice, and reads the codes (codes.txt) and the
waveforms of CLK, VIN and D[3:0] (ramp.txt) that the deck wrote. It prints

    dnl_lsb          largest |DNL| of codes 1 to 14, each code's hits against their mean
    inl_lsb          largest |INL| at transitions 1 to 15, terminal-based
    offset_lsb       transition 1 against 0.775 V, from the sampled VIN
    gain_error_lsb   transitions 1 to 15 apart, less 14 LSB
    t_valid_ns       rising CLK at VDD/2 to the last crossing of VDD/2 by any
                     D bit before the next rising edge, worst conversion
    t_hold_ns        rising CLK to the first such crossing, shortest conversion
    code_reversals   counted conversions whose code is below the one before,
                     which the histogram cannot see (bits in the wrong order
                     give every code its share of hits)
    t_valid_measured_ns, t_valid_same_ns
                     the deck's ngspice measure of t_valid for the first
                     conversion to reach code 8, and this script's figure for
                     that conversion; the run fails where they differ by more
                     than SAME_NS

Conversion 0 only sets the latches and is not counted. A crossing after the
next rising edge is counted to the next conversion.
"""
import argparse
import os
import sys
from pathlib import Path

import numpy as np

from lyncor.analysis.command import run_ngspice, signoff_arguments, with_trtol
from lyncor.analysis.waves import WaveError, interpolated_crossings, load

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ramp.sp"
VREFN, VREFP = 0.65, 2.65
LSB = (VREFP - VREFN) / 16
CODES = 16
PERIOD = 100e-9
COLUMNS = ["v(clk)", "v(vin)", "v(d3)", "v(d2)", "v(d1)", "v(d0)"]
BITS = ["v(d3)", "v(d2)", "v(d1)", "v(d0)"]
WAVES = "ramp.txt"
CODE_FILE = "codes.txt"
MEASURED = "measured.txt"
SAME_NS = 0.05


class RampError(WaveError):
    pass


def samples(per_code, low, high):
    """Counted conversions of a ramp, as the deck counts them."""
    return int(np.floor((high - low) / (LSB / per_code) + 0.5))


def check_ramp(per_code, low, high):
    """The release ramp runs one LSB past each end of full scale, and no further."""
    if per_code < 1 or not VREFN - LSB - 1e-9 <= low < high <= VREFP + LSB + 1e-9:
        raise RampError(f"no ramp of {per_code} a code from {low} V to {high} V")


def deck(template, header, netlist, per_code, low, high, trtol=1):
    """The bench deck with the run's includes, its trtol and its ramp in place of the template's lines."""
    lines = with_trtol(template, trtol, RampError).splitlines()
    ramp = [index for index, line in enumerate(lines) if line.startswith(".param per_code=")]
    if len(ramp) != 1:
        raise RampError(f"the deck has {len(ramp)} lines '.param per_code=', one expected")
    lines[ramp[0]] = f".param per_code={per_code:g} vlow={low:.6g} vhigh={high:.6g}"
    head = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def read_codes(path, count):
    """Rows (conversion, source, vin, code) of conversions 0 to count, in order."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: no code file")
    lines = path.read_text().split("\n")
    if not lines or lines[0].split() != ["conversion", "source", "vin", "code"]:
        raise RampError(f"{path}: no header line")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        try:
            if len(fields) != 4:
                raise ValueError
            conversion, source, vin, code = int(fields[0]), float(fields[1]), float(fields[2]), float(fields[3])
        except ValueError:
            raise RampError(f"{path}:{number}: cannot read {line!r}") from None
        if code != int(code) or not 0 <= code < CODES or not np.isfinite(vin) or conversion != len(rows):
            raise RampError(f"{path}:{number}: conversion {fields[0]}, code {fields[3]} out of place")
        rows.append((conversion, source, vin, int(code)))
    if len(rows) != count + 1:
        raise RampError(f"{path}: {len(rows)} conversions, {count + 1} expected; the run stopped early")
    return rows


def histogram(codes):
    hits = np.zeros(CODES, dtype=int)
    for code in codes:
        hits[code] += 1
    return hits


def linearity(hits):
    """DNL of codes 1 to 14 and INL at transitions 1 to 15, both in LSB."""
    if hits[0] == 0 or hits[CODES - 1] == 0:
        raise RampError("the ramp does not reach past both end transitions (no hits in code 0 or 15)")
    inner = hits[1:CODES - 1].astype(float)
    mean = inner.mean()
    if mean == 0:
        raise RampError("codes 1 to 14 have no hits")
    dnl = inner / mean - 1
    # transition k lies sum(dnl[1..k-1]) from its ideal place, and the sum of all is zero
    inl = np.concatenate([[0.0], np.cumsum(dnl)])
    return dnl, inl


def reversals(codes):
    return sum(later < earlier for earlier, later in zip(codes, codes[1:]))


def transitions(rows):
    """Transitions 1 and 15 from the sampled VIN, halfway between the last sample below and the next."""
    counted = rows[1:]
    vin = np.array([row[2] for row in counted])
    codes = np.array([row[3] for row in counted])
    levels = {}
    for k in (1, CODES - 1):
        below = int(np.count_nonzero(codes < k))
        if below == 0 or below == len(codes):
            raise RampError(f"transition {k} lies outside the ramp")
        levels[k] = (vin[below - 1] + vin[below]) / 2
    return levels[1], levels[CODES - 1]


def timing(waves, vdd, count):
    """Per counted conversion: (first, last) crossing of VDD/2 by any D bit after its rising CLK, or None."""
    time = waves["time"]
    half = vdd / 2
    edges = interpolated_crossings(time, waves["v(clk)"], half, rising=True)
    if len(edges) < count + 1:
        raise RampError(f"{len(edges)} rising CLK edges, {count + 1} expected")
    crossings = np.sort(np.concatenate([
        interpolated_crossings(time, waves[bit], half, rising=rising) for bit in BITS for rising in (True, False)]))
    result = []
    for n in range(1, count + 1):
        end = edges[n + 1] if n + 1 < len(edges) else time[-1]
        inside = crossings[(crossings >= edges[n]) & (crossings < end)]
        result.append((inside[0] - edges[n], inside[-1] - edges[n]) if len(inside) else None)
    return edges, result


def read_measured(path):
    """The deck's (conversion, edge, last crossing) of its t_valid measure."""
    path = Path(path)
    if not path.is_file():
        raise RampError(f"{path}: the deck wrote no t_valid measure")
    fields = path.read_text().split()
    try:
        if len(fields) != 3:
            raise ValueError
        conversion, start, last = int(float(fields[0])), float(fields[1]), float(fields[2])
    except ValueError:
        raise RampError(f"{path}: cannot read {' '.join(fields)!r}") from None
    if last <= start:
        raise RampError(f"{path}: no D bit crossed in conversion {conversion}")
    return conversion, start, last


def figures(rows, waves, measured, vdd):
    count = len(rows) - 1
    hits = histogram(row[3] for row in rows[1:])
    dnl, inl = linearity(hits)
    first, last = transitions(rows)
    edges, crossing = timing(waves, vdd, count)
    settled = [pair for pair in crossing if pair is not None]
    if not settled:
        raise RampError("no D bit changed in any conversion")
    conversion, _, measured_last = measured
    if not 1 <= conversion <= count or crossing[conversion - 1] is None:
        raise RampError(f"the deck measured conversion {conversion}, where this script finds no crossing")
    values = {
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "offset_lsb": (first - (VREFN + LSB)) / LSB,
        "gain_error_lsb": (last - first) / LSB - (CODES - 2),
        "code_reversals": reversals([row[3] for row in rows[1:]]),
        "t_valid_ns": max(pair[1] for pair in settled) * 1e9,
        "t_hold_ns": min(pair[0] for pair in settled) * 1e9,
        "t_valid_measured_ns": (measured_last - edges[conversion]) * 1e9,
        "t_valid_same_ns": crossing[conversion - 1][1] * 1e9,
        "conversions": count,
    }
    if abs(values["t_valid_measured_ns"] - values["t_valid_same_ns"]) > SAME_NS:
        raise RampError(f"conversion {conversion}: t_valid {values['t_valid_same_ns']:.3f} ns here, "
                        f"{values['t_valid_measured_ns']:.3f} ns by the deck's measure")
    for code in range(CODES):
        values[f"hits_{code}"] = int(hits[code])
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    signoff_arguments(parser)
    parser.add_argument("--per-code", type=int, required=True)
    parser.add_argument("--low", type=float, required=True)
    parser.add_argument("--high", type=float, required=True)
    parser.add_argument("--fclk", type=float, default=float(os.environ.get("SIGNOFF_FCLK") or 1 / PERIOD))
    parser.add_argument("--trtol", type=float, required=True)
    parser.add_argument("--template", default=str(DECK))
    parser.add_argument("--read", action="store_true", help="only read the files that a run left in --dir")
    args = parser.parse_args(argv)
    try:
        if not args.dir or args.vdd <= 0:
            raise RampError("the run folder and supply are both needed")
        if abs(args.fclk * PERIOD - 1) > 1e-9:
            raise RampError(f"the bench runs at {1 / PERIOD:g} Hz, not at fclk = {args.fclk:g}")
        check_ramp(args.per_code, args.low, args.high)
        folder = Path(args.dir)
        count = samples(args.per_code, args.low, args.high)
        if not args.read:
            if not args.netlist or not args.header:
                raise RampError("the netlist and header are both needed")
            text = deck(Path(args.template).read_text(), Path(args.header).resolve(),
                        Path(args.netlist).resolve(), args.per_code, args.low, args.high, args.trtol)
            for name in (WAVES, CODE_FILE, MEASURED):
                (folder / name).unlink(missing_ok=True)
            run_ngspice(folder, "ramp.sp", text, RampError)
        rows = read_codes(folder / CODE_FILE, count)
        waves = load(folder / WAVES, COLUMNS, exact=False, error=RampError)
        values = figures(rows, waves, read_measured(folder / MEASURED), args.vdd)
    except (OSError, WaveError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
