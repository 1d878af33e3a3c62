"""Decision bench stops on shuffled netlists"""
import argparse
import os
import random
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

STOP = re.compile(r"Timestep too small; time = ([0-9.eE+-]+)")


class ShuffleError(Exception):
    pass


def shuffled(text, seed):
    """The netlist with the body of its first subcircuit in the order of seed."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.lower().startswith(".subckt")]
    if not starts:
        raise ShuffleError("the netlist holds no subcircuit")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if lines[n].lower().startswith(".ends")]
    if not ends:
        raise ShuffleError("the subcircuit has no .ends")
    body = lines[start + 1:ends[0]]
    if any(line.startswith("+") for line in body):
        raise ShuffleError("the subcircuit has continuation lines, which a shuffle would tear off")
    if seed:
        random.Random(seed).shuffle(body)
    return "\n".join(lines[:start + 1] + body + lines[ends[0]:]) + "\n"


def deck(text, cells, header, tran):
    """The bench's deck with its includes moved to the copies and its tran line replaced."""
    out, trans = [], 0
    for line in text.splitlines():
        if line.startswith(".include") and line.endswith("cells.spice"):
            line = f".include {cells}"
        elif line.startswith(".include") and line.endswith("header.spice"):
            line = f".include {header}"
        elif line.startswith("tran "):
            line, trans = tran, trans + 1
        out.append(line)
    if trans != 1:
        raise ShuffleError(f"the deck holds {trans} tran lines, 1 expected")
    return "\n".join(out) + "\n"


def outcome(log, returncode):
    """'ran through', 'stopped at T ns', or an error for anything else."""
    found = STOP.search(log)
    if found:
        return f"stopped at {float(found.group(1)) * 1e9:.2f} ns"
    if returncode != 0 or "aborted" in log:
        raise ShuffleError(f"ngspice exited with {returncode} and no timestep stop")
    return "ran through"


def run(folder, spiceinit):
    """Run decision.sp in folder with one thread; the outcome and the CPU seconds."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "decision.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return outcome((folder / "run.log").read_text(), process.returncode), usage.ru_utime + usage.ru_stime


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    parser.add_argument("--spiceinit", type=Path, required=True)
    parser.add_argument("--seeds", type=int, nargs="+", default=[0])
    parser.add_argument("--tran", action="append", required=True)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/shuffle"))
    args = parser.parse_args(argv)

    # write one folder a seed and tran line
    source = args.run_folder
    text = (source / "decision.sp").read_text()
    cells = (source / "cells.spice").read_text()
    folders = []
    for seed in args.seeds:
        netlist = args.out / f"cells_{seed}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(shuffled(cells, seed))
        for number, tran in enumerate(args.tran):
            folder = args.out / f"seed{seed}_tran{number}"
            folder.mkdir(parents=True, exist_ok=True)
            folder.joinpath("decision.sp").write_text(
                deck(text, netlist.resolve(), (source / "header.spice").resolve(), tran))
            folders.append((seed, tran, folder))

    # run them, one thread each
    def one(item):
        seed, tran, folder = item
        result, seconds = run(folder, args.spiceinit.resolve())
        print(f"seed {seed}, {tran}: {result}, {seconds:.0f} CPU-s", flush=True)
        return seed, tran, result, seconds

    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(one, folders))

    # print the table
    print("| Seed | Tran line | Outcome | CPU-s |")
    print("|---|---|---|---|")
    for seed, tran, result, seconds in results:
        print(f"| {seed} | `{tran}` | {result} | {seconds:.0f} |")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ShuffleError, OSError) as error:
        print(f"stop_shuffle: {error}", file=sys.stderr)
        sys.exit(1)
