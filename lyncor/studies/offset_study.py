"""Schematic offset Monte Carlo of adc_slice"""
import argparse
import os
import statistics
import subprocess
import sys
import tempfile
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.netlist import write

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
LIMITS = ROOT / "signoff" / "flash_adc.limits.toml"


def corners():
    with open(LIMITS, "rb") as handle:
        return {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}


def corner_at(name, temp=None, vdd=None):
    """A corner of the specification, with its temperature or supply replaced where given."""
    corner = dict(corners()[name])
    corner.update({key: value for key, value in (("temp", temp), ("vdd", vdd)) if value is not None})
    return corner


def deck(netlist, corner, vcm, seed):
    title, body = (ROOT / "benches" / "offset.sp").read_text().split("\n", 1)
    head, end = body.rsplit(".end", 1)
    header = "\n".join([
        f".lib {MODELS}/cornerMOShv.lib mos_{corner['process']}_mismatch",
        f".option seed={seed}",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ])
    return f"{title}\n{header}\n{netlist}\n{head}.param vcm={vcm}\n.end{end}"


def run_deck(text, folder):
    folder.mkdir(parents=True)
    init = (KIT / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (folder / ".spiceinit").write_text(init + "set num_threads=1\n")
    (folder / "run.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=600)
    return result.stdout


def printed(output, figure):
    """The one value printed as 'figure = number', or None."""
    values = []
    for line in output.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() == figure:
            try:
                values.append(float(value))
            except ValueError:
                return None
    return values[0] if len(values) == 1 else None


def run(text, folder):
    return printed(run_deck(text, folder), "offset_mv")


def main(argv=None):
    parser = argparse.ArgumentParser(description="offset Monte Carlo of adc_slice sizings")
    parser.add_argument("sizes", nargs="*", default=[str(write.DESIGN / "adc_slice.toml")])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vcm", default="0.775,1.65,2.525")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--temp", type=float, help="temperature in place of the corner's")
    parser.add_argument("--vdd", type=float, help="supply in place of the corner's")
    args = parser.parse_args(argv)
    corner = corner_at(args.corner, args.temp, args.vdd)
    levels = [float(value) for value in args.vcm.split(",")]

    where = args.corner
    if args.temp is not None or args.vdd is not None:
        where += f", {corner['temp']:g} °C, {corner['vdd']:g} V"
    print(f"| Sizing | Corner | vcm (V) | Mean (mV) | Sigma (mV) | Mean ± 3 sigma (mV) |")
    print(f"|---|---|---|---|---|---|")
    failed = 0
    with tempfile.TemporaryDirectory() as scratch:
        for sizes_path in args.sizes:
            with open(sizes_path, "rb") as handle:
                netlist = write.render("adc_slice", tomllib.load(handle))
            label = Path(sizes_path).stem
            for vcm in levels:
                # one ngspice run a sample, seeds 1 to N
                jobs = {}
                with ThreadPoolExecutor(args.jobs) as pool:
                    for seed in range(1, args.samples + 1):
                        folder = Path(scratch) / f"{label}_{vcm}_{seed}"
                        jobs[seed] = pool.submit(run, deck(netlist, corner, vcm, seed), folder)
                offsets = [job.result() for job in jobs.values()]
                missing = offsets.count(None)
                if missing:
                    failed += missing
                    print(f"| {label} | {where} | {vcm} | {missing} runs gave no offset | | |")
                    continue
                mean = statistics.fmean(offsets)
                sigma = statistics.stdev(offsets)
                print(f"| {label} | {where} | {vcm} | {mean:.2f} | {sigma:.2f} "
                      f"| {mean - 3 * sigma:.1f} to {mean + 3 * sigma:.1f} |", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
