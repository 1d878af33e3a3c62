"""C-V curve of the tap capacitor"""
import argparse
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.studies.offset_study import MODELS, corners, run_deck

# gate voltages of the sweep; the taps sit at 0.65 V + k x 0.125 V
TAPS = {k: round(0.65 + 0.125 * k, 4) for k in range(1, 16)}
VOLTAGES = sorted({0.0, 0.3, 0.5, 0.6, 0.65, 0.7, 3.0, 3.3} | set(TAPS.values()))
FREQUENCY = 1e6


class CurveError(Exception):
    pass


def deck(corner, w, l):
    sweep = " ".join(f"{voltage:g}" for voltage in VOLTAGES)
    return f"""* tap capacitor C-V
.lib {MODELS}/cornerMOShv.lib mos_{corner['process']}
.temp {corner['temp']}
VG gate 0 DC 0 AC 1
XM1 0 gate 0 0 sg13_hv_nmos w={w}u l={l}u ng=1
.control
set noaskquit
foreach voltage {sweep}
  alter VG dc = $voltage
  ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
  let c = -imag(i(vg)) / (2 * pi * {FREQUENCY:g})
  echo cv $voltage $&c
end
.endc
.end
"""


def parse(output):
    """Capacitance in F by gate voltage, from the cv lines of a run."""
    curve = {}
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "cv":
            continue
        if len(fields) != 3:
            raise CurveError(f"unparsed line: {line!r}")
        try:
            voltage, capacitance = round(float(fields[1]), 4), float(fields[2])
        except ValueError:
            raise CurveError(f"unparsed line: {line!r}") from None
        curve[voltage] = capacitance
    missing = [voltage for voltage in VOLTAGES if round(voltage, 4) not in curve]
    if missing:
        raise CurveError(f"no capacitance at {missing} V")
    if any(value <= 0 for value in curve.values()):
        raise CurveError("a capacitance that is not positive")
    return curve


def areas(curves, area, target):
    """Gate area in um^2 for tap 1, tap 2 and every higher tap, each at the least capacitance over the corners.

    Taps 3 to 15 share one cell, sized at tap 3, the lowest of them.
    """
    def least(voltage):
        return min(curve[voltage] for curve in curves.values()) / area
    return {1: target / least(TAPS[1]), 2: target / least(TAPS[2]), 3: target / least(TAPS[3])}


def measure(corner, w, l, folder):
    return parse(run_deck(deck(corner, w, l), folder))


def main(argv=None):
    parser = argparse.ArgumentParser(description="C-V curve of an sg13_hv_nmos gate capacitor")
    parser.add_argument("--w", type=float, required=True, help="finger width in um")
    parser.add_argument("--l", type=float, required=True, help="gate length in um")
    parser.add_argument("--target", type=float, default=1e-12, help="tap capacitance in F")
    args = parser.parse_args(argv)
    area = args.w * args.l

    # sweep each corner
    print(f"sweeping a {args.w} / {args.l} um capacitor at {FREQUENCY:g} Hz", flush=True)
    names = list(corners())
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(len(names)) as pool:
        jobs = {name: pool.submit(measure, corners()[name], args.w, args.l, Path(scratch) / name) for name in names}
        try:
            curves = {name: job.result() for name, job in jobs.items()}
        except CurveError as error:
            print(f"moscap_cv: {error}", file=sys.stderr)
            return 1

    # print the curves in fF/um^2
    print("| V (V) | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for voltage in VOLTAGES:
        values = " | ".join(f"{curves[name][round(voltage, 4)] / area * 1e15:.3f}" for name in names)
        print(f"| {voltage:g} | {values} |")

    # size the taps
    sized = areas(curves, area, args.target)
    for tap, value in sized.items():
        label = "taps 3 to 15" if tap == 3 else f"tap {tap}"
        print(f"{label}: {value:.1f} um^2 for {args.target * 1e12:g} pF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
