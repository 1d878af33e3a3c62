"""Timestep stops of the ramp bench by trtol

Runs the ramp deck in short segments on one extracted netlist, at each
corner and trtol asked, and counts the rising CLK edges crossed and the
runs that stopped with "timestep too small". A stop ends its segment, so the
edges of a stopped segment are counted up to the stop. Each segment writes
its codes, so that the codes of two trtol values can be compared sample by
sample.
"""
import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lyncor.analysis import ramp

STOP = re.compile(r"timestep too small; time = ([0-9.eE+-]+)", re.IGNORECASE)
DELAY = 5e-9
EDGE = 1e-9


class CountError(Exception):
    pass


def segments(count, per_code, low, high):
    """Ramp ends of count equal segments that together span low to high."""
    width = (high - low) / count
    return [(round(low + index * width, 6), round(low + (index + 1) * width, 6), per_code) for index in range(count)]


def edges_before(seconds):
    """Rising CLK edges whose 50 % point lies before a time in the run."""
    if seconds < DELAY + EDGE / 2:
        return 0
    return int((seconds - DELAY - EDGE / 2) / ramp.PERIOD) + 1


def outcome(log, returncode, edges):
    """Edges crossed and whether the run stopped, from its log."""
    found = STOP.search(log)
    if found:
        return edges_before(float(found.group(1))), True
    if returncode != 0 or "aborted" in log.lower():
        raise CountError(f"ngspice exited with {returncode} and no timestep stop")
    return edges, False


def run(folder, text, spiceinit):
    """Run ramp.sp in folder with one thread; return its log, exit code and CPU seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ramp.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spiceinit))
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "ramp.sp"], cwd=folder, env=environment,
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    return (folder / "run.log").read_text(), os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def job(out, corner, header, netlist, spiceinit, trtol, segment, index):
    """One segment: its edges crossed, its stop and its CPU seconds."""
    low, high, per_code = segment
    folder = out / corner / f"trtol_{trtol:g}" / f"segment_{index}"
    record = folder / "result.json"
    if record.is_file():
        return json.loads(record.read_text())

    # write the deck and run it
    text = ramp.deck(ramp.DECK.read_text(), header, netlist, per_code, low, high, trtol)
    edges = ramp.samples(per_code, low, high) + 1
    log, returncode, seconds = run(folder, text, spiceinit)
    crossed, stopped = outcome(log, returncode, edges)
    result = {"corner": corner, "trtol": trtol, "segment": index, "low": low, "high": high, "edges": edges,
              "crossed": crossed, "stopped": stopped, "cpu_s": round(seconds, 1)}
    record.write_text(json.dumps(result) + "\n")
    print(f"{corner} trtol {trtol:g} segment {index}: {crossed} of {edges} edges, "
          f"{'stopped' if stopped else 'ran through'}, {seconds:.0f} CPU-s", flush=True)
    return result


def code_changes(out, corner, trtol, reference, pieces):
    """Samples of the segments that ran through at both trtol values, and how many of them read another code."""
    compared = changed = 0
    for index, (low, high, per_code) in enumerate(pieces):
        folders = [out / corner / f"trtol_{value:g}" / f"segment_{index}" for value in (trtol, reference)]
        records = [json.loads((folder / "result.json").read_text()) for folder in folders]
        if any(record["stopped"] for record in records):
            continue
        count = ramp.samples(per_code, low, high)
        rows = [ramp.read_codes(folder / ramp.CODE_FILE, count)[1:] for folder in folders]
        compared += len(rows[0])
        changed += sum(a[3] != b[3] for a, b in zip(*rows))
    return compared, changed


def table(results):
    """Markdown rows: edges crossed, stops and CPU seconds a conversion, by corner and trtol."""
    keys = sorted({(result["corner"], result["trtol"]) for result in results})
    lines = ["| Corner | trtol | Edges crossed | Stops | CPU-s an edge |", "|---|---|---|---|---|"]
    for corner, trtol in keys:
        chosen = [result for result in results if (result["corner"], result["trtol"]) == (corner, trtol)]
        crossed = sum(result["crossed"] for result in chosen)
        stops = sum(result["stopped"] for result in chosen)
        whole = [result for result in chosen if not result["stopped"]]
        rate = sum(result["cpu_s"] for result in whole) / max(1, sum(result["edges"] for result in whole))
        lines.append(f"| {corner} | {trtol:g} | {crossed} | {stops} | {rate:.2f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--netlist", type=Path, required=True, help="extracted flash_adc netlist")
    parser.add_argument("--header", action="append", required=True, help="CORNER=header.spice of a signoff run")
    parser.add_argument("--spiceinit", type=Path, required=True, help="folder of signoff's .spiceinit")
    parser.add_argument("--trtol", type=float, nargs="+", required=True)
    parser.add_argument("--segments", type=int, default=8)
    parser.add_argument("--per-code", type=int, default=56)
    parser.add_argument("--low", type=float, default=0.525)
    parser.add_argument("--high", type=float, default=2.775)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("--out", type=Path, default=Path("build/stop_count"))
    parser.add_argument("--compare", type=float, help="trtol whose codes the others are compared with")
    args = parser.parse_args(argv)

    try:
        headers = dict(entry.split("=", 1) for entry in args.header)
        for path in [args.netlist, *map(Path, headers.values())]:
            if not Path(path).is_file():
                raise CountError(f"{path}: no such file")
        ramp.check_ramp(args.per_code, args.low, args.high)
        pieces = segments(args.segments, args.per_code, args.low, args.high)

        # Run the larger trtol first, because its stops decide the choice.
        work = [(corner, Path(header).resolve(), trtol, segment, index)
                for trtol in sorted(args.trtol, reverse=True)
                for index, segment in enumerate(pieces)
                for corner, header in headers.items()]
        print(f"{len(work)} segments of {ramp.samples(args.per_code, *pieces[0][:2]) + 1} edges, "
              f"{args.jobs} at a time", flush=True)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: job(args.out.resolve(), item[0], item[1], args.netlist.resolve(),
                                                     args.spiceinit.resolve(), item[2], item[3], item[4]), work))
    except (ValueError, OSError, CountError, ramp.RampError) as error:
        print(f"stop_count: {error}", file=sys.stderr)
        return 1
    print(table(results))

    # compare codes sample by sample
    if args.compare is not None:
        try:
            for corner in headers:
                for trtol in args.trtol:
                    if trtol != args.compare:
                        compared, changed = code_changes(args.out.resolve(), corner, trtol, args.compare, pieces)
                        print(f"{corner}: trtol {trtol:g} against {args.compare:g}, {changed} of {compared} "
                              "samples read another code")
        except (OSError, ValueError, ramp.RampError) as error:
            print(f"stop_count: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
