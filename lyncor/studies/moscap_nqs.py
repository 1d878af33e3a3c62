"""Channel charging time of the tap capacitors

The benches use the kit's quasi-static PSP model, which charges the whole
channel at once. The kit's non-quasi-static model (rfmode = 1) does not, so
an AC sweep of one finger with it shows the frequency f90 at which the
capacitance falls to 90 % of its value at 1 MHz. For a channel that acts as
one series RC, C(f) = C0 / (1 + (2 pi f tau)^2), which gives
tau = 1 / (3 * 2 pi f90).
"""
import argparse
import math
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.studies.offset_study import MODELS, corners, run_deck

ROOT = Path(__file__).resolve().parents[2]
SIZES = ROOT / "lyncor" / "design" / "tap_cap.toml"
START, STOP, POINTS = 1e6, 1e11, 40
FRACTION = 0.9
# each cell's lowest tap
TAP_VOLTS = {"tap_cap_1": 0.775, "tap_cap_2": 0.9, "tap_cap": 1.025}


class ChargeError(Exception):
    pass


def finger(size):
    """Finger width and length of a cell, as its template draws them."""
    fingers = math.ceil(size["area"] / (size["max_finger_width"] * size["l"]) - 1e-9)
    return round(size["area"] / (fingers * size["l"]), 2), size["l"]


def deck(corner, w, l, volts):
    return f"""* tap capacitor finger, non-quasi-static
.lib {MODELS}/cornerMOShv.lib mos_{corner['process']}
.temp {corner['temp']}
VG gate 0 DC {volts} AC 1
XM1 0 gate 0 0 sg13_hv_nmos w={w}u l={l}u ng=1 rfmode=1
.control
set noaskquit
ac dec {POINTS} {START:g} {STOP:g}
let c = -imag(i(vg)) / (2 * pi * frequency)
let index = 0
while index < length(frequency)
  let here = real(frequency[index])
  let value = c[index]
  echo nqs $&here $&value
  let index = index + 1
end
.endc
.end
"""


def parse(output):
    """Frequencies and capacitances of the nqs lines, in order."""
    points = []
    for line in output.splitlines():
        fields = line.split()
        if not fields or fields[0] != "nqs":
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            points.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise ChargeError(f"unparsed line: {line!r}") from None
    if len(points) < 2:
        raise ChargeError("no sweep in the output")
    if points[0][1] <= 0 or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ChargeError("the sweep is not a rising frequency with a positive capacitance")
    return points


def tau(points):
    """Charging time in s from the first fall of C below FRACTION of its first value."""
    level = FRACTION * points[0][1]
    for (f0, c0), (f1, c1) in zip(points, points[1:]):
        if c0 >= level > c1:
            share = (c0 - level) / (c0 - c1)
            f90 = math.exp(math.log(f0) + share * (math.log(f1) - math.log(f0)))
            return 1 / (3 * 2 * math.pi * f90)
    raise ChargeError(f"C stays above {FRACTION:.0%} of {points[0][1]:.3g} F up to {points[-1][0]:g} Hz")


def measure(corner, w, l, volts, folder):
    return tau(parse(run_deck(deck(corner, w, l, volts), folder)))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--l", type=float, help="gate length in um in place of each cell's")
    args = parser.parse_args(argv)
    with open(SIZES, "rb") as handle:
        sizes = tomllib.load(handle)

    # sweep each cell at its lowest tap and each corner
    jobs = {}
    print(f"sweeping one finger of each cell with rfmode = 1 from {START:g} to {STOP:g} Hz", flush=True)
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(4) as pool:
        for cell, size in sizes.items():
            w, l = finger(size)
            l = args.l or l
            for name, corner in corners().items():
                folder = Path(scratch) / f"{cell}_{name}"
                jobs[cell, name, w, l] = pool.submit(measure, corner, w, l, TAP_VOLTS[cell], folder)
        try:
            results = {key: job.result() for key, job in jobs.items()}
        except ChargeError as error:
            print(f"moscap_nqs: {error}", file=sys.stderr)
            return 1

    print("| Cell | Finger w / l (um) | Gate (V) | Corner | tau (ns) |")
    print("|---|---|---|---|---|")
    for (cell, name, w, l), value in results.items():
        print(f"| {cell} | {w:g} / {l:g} | {TAP_VOLTS[cell]:g} | {name} | {value * 1e9:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
