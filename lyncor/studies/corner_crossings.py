"""Corner crossings of the comparator slice"""
import argparse
import csv
import re
import resource
import statistics
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from lyncor.studies.offset_study import printed

ROOT = Path(__file__).resolve().parents[2]
CONFIG = "signoff/flash_adc.toml"
LEVELS = (0.775, 1.65, 2.525)

# process, temperature and supply of each crossing, with the corner whose
# resistor and capacitor models it takes
CROSSINGS = [
    ("tt", 27, 3.0, "tt"),
    ("tt", 27, 3.6, "tt"),
    ("ss", -40, 3.0, "ss_cold"),
    ("ss", -40, 3.6, "ss_cold"),
    ("ss", 125, 3.0, "ss_cold"),
    ("ss", 125, 3.6, "ss_cold"),
    ("ff", -40, 3.0, "ff_hot"),
    ("ff", -40, 3.6, "ff_hot"),
    ("ff", 125, 3.0, "ff_hot"),
    ("ff", 125, 3.6, "ff_hot"),
]

TROUBLE = {
    "fallback": "Transient op started",
    "source_stepping": "Starting source stepping",
    "too_small": "timestep too small",
}


class StudyError(Exception):
    pass


@dataclass
class Crossing:
    process: str
    temp: float
    vdd: float
    corner: str
    offsets: dict = field(default_factory=dict)
    signoff_sigma: dict = field(default_factory=dict)
    flips: list = field(default_factory=list)
    both_high: list = field(default_factory=list)
    runs: int = 0
    failed: int = 0
    trouble: dict = field(default_factory=dict)
    cpu_minutes: float | None = None

    @property
    def name(self):
        sign = "m" if self.temp < 0 else ""
        return f"{self.process}_{sign}{abs(self.temp):g}c_{self.vdd:g}v".replace(".", "p")

    def sigma(self, vcm):
        return statistics.stdev(self.offsets[vcm])

    def mean(self, vcm):
        return statistics.fmean(self.offsets[vcm])

    def worst_3sigma(self, vcm):
        """The end of mean ± 3 sigma that lies farther from zero."""
        mean, sigma = self.mean(vcm), self.sigma(vcm)
        return max(mean - 3 * sigma, mean + 3 * sigma, key=abs)


def folder_vcm(name):
    match = re.search(r"_vcm_([0-9.]+)_", name)
    if not match:
        raise StudyError(f"run folder {name} names no vcm")
    return float(match.group(1))


def read_runs(crossing, spec):
    """Offsets, hold figures and convergence notes of one crossing's run folders."""
    offset_folders = sorted((spec / "offset").glob("*_sample_*"))
    hold_folders = sorted((spec / "hold").glob("*"))
    if not offset_folders or not hold_folders:
        raise StudyError(f"{spec}: no offset or hold runs")

    for folder in offset_folders + hold_folders:
        log = folder / "run.log"
        if not log.is_file():
            raise StudyError(f"{log}: missing")
        text = log.read_text(errors="replace")
        crossing.runs += 1
        for key, marker in TROUBLE.items():
            crossing.trouble[key] = crossing.trouble.get(key, 0) + (marker in text)
        if folder.parent.name == "offset":
            # a missing, repeated or garbled figure counts as a failed run
            value = printed(text, "offset_mv")
            if value is None:
                crossing.failed += 1
                continue
            crossing.offsets.setdefault(folder_vcm(folder.name), []).append(value)

    for vcm in LEVELS:
        if len(crossing.offsets.get(vcm, [])) < 2:
            raise StudyError(f"{spec}: fewer than two offsets at vcm = {vcm}")


def read_values(crossing, spec):
    """signoff's own sigma at each vcm and the hold figures, from values.csv."""
    path = spec / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path}: missing")
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                value = float(row["value"])
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path}: unreadable row {row}") from None
            if row["row"] == "offset_sigma":
                match = re.search(r"vcm=([0-9.]+)", row["where"])
                if not match:
                    raise StudyError(f"{path}: offset_sigma row names no vcm")
                crossing.signoff_sigma[float(match.group(1))] = value
            elif row["row"] in ("hold", "hold_mc"):
                crossing.flips.append(value)
            elif row["row"] == "both_high":
                crossing.both_high.append(value)
    if set(crossing.signoff_sigma) != set(LEVELS) or not crossing.flips or not crossing.both_high:
        raise StudyError(f"{path}: offset_sigma at every vcm, hold and both_high are not all there")

    # The sigma from the run logs must be signoff's.
    for vcm in LEVELS:
        if abs(crossing.sigma(vcm) - crossing.signoff_sigma[vcm]) > 1e-3:
            raise StudyError(f"{spec}: sigma at {vcm} V is {crossing.sigma(vcm):.4f} mV from the logs "
                             f"and {crossing.signoff_sigma[vcm]:.4f} mV in values.csv")


def simulate(crossing, samples, jobs, out):
    """One signoff sim of the offset and hold benches at a crossing."""
    command = ["signoff", "sim", CONFIG, "offset", "hold", "--corner", crossing.corner,
               "--at", f"temp={crossing.temp}", "--at", f"vdd={crossing.vdd}",
               "--samples", str(samples), "-j", str(jobs), "--out", str(out)]
    print(" ".join(command), flush=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (out.parent / f"{crossing.name}.out").write_text(result.stdout + result.stderr)
    crossing.cpu_minutes = (after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime) / 60
    if "Not a sign-off" not in result.stdout:
        raise StudyError(f"{crossing.name}: signoff sim did not finish (exit {result.returncode})")


def minutes(crossing):
    return "not measured" if crossing.cpu_minutes is None else f"{crossing.cpu_minutes:.1f}"


def table(crossings):
    """The crossing table of doc/comparator.md."""
    lines = [
        "| Process | Temperature (°C) | VDD (V) | Sigma at 0.775 / 1.65 / 2.525 V (mV) | "
        "Mean at 2.525 V (mV) | Worst end of mean ± 3 sigma (mV) | Hold flips | both_high | "
        "Runs without a figure | Transient fallbacks | CPU-minutes |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for crossing in crossings:
        sigmas = " / ".join(f"{crossing.sigma(vcm):.2f}" for vcm in LEVELS)
        worst = max((crossing.worst_3sigma(vcm) for vcm in LEVELS), key=abs)
        lines.append(
            f"| {crossing.process} | {crossing.temp:g} | {crossing.vdd:.1f} | {sigmas} "
            f"| {crossing.mean(2.525):.2f} | {worst:.1f} | {max(crossing.flips):g} "
            f"| {max(crossing.both_high):g} | {crossing.failed} of {crossing.runs} "
            f"| {crossing.trouble['fallback']} | {minutes(crossing)} |")
    return "\n".join(lines)


def worst_hot_low(crossings):
    """The hot, low-supply crossing with the largest sigma at the top tap."""
    candidates = [crossing for crossing in crossings if crossing.temp == 125 and crossing.vdd == 3.0]
    if not candidates:
        raise StudyError("no hot, low-supply crossing")
    return max(candidates, key=lambda crossing: crossing.sigma(2.525))


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset and hold of adc_slice at the corner crossings")
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--only", help="crossings to run, by name, with commas between them")
    parser.add_argument("--read", action="store_true", help="read the run folders of an earlier run")
    args = parser.parse_args(argv)

    crossings = [Crossing(*entry) for entry in CROSSINGS]
    if args.only:
        crossings = [crossing for crossing in crossings if crossing.name in args.only.split(",")]
        if not crossings:
            print(f"error: no crossing is named {args.only}")
            return 2

    try:
        for crossing in crossings:
            out = args.out / crossing.name
            if not args.read:
                simulate(crossing, args.samples, args.jobs, out)
            read_runs(crossing, out / "spec")
            read_values(crossing, out / "spec")
            print(f"{crossing.name}: sigma at 2.525 V {crossing.sigma(2.525):.2f} mV, "
                  f"{crossing.failed} runs without a figure, {minutes(crossing)} CPU-minutes", flush=True)
    except StudyError as error:
        print(f"error: {error}")
        return 1

    print()
    print(table(crossings))
    if any(crossing.temp == 125 and crossing.vdd == 3.0 for crossing in crossings):
        worst = worst_hot_low(crossings)
        print(f"\nworst hot, low-supply crossing: {worst.name} ({worst.corner} base corner)")
    return 1 if any(crossing.failed or crossing.trouble["too_small"] for crossing in crossings) else 0


if __name__ == "__main__":
    sys.exit(main())
