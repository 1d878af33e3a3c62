"""CPU-minutes of a signoff run, by bench and group"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path


def span_minutes(folder):
    """Minutes from the first file of a run folder being written to the last."""
    times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(times) < 2:
        raise ValueError(f"{folder}: fewer than two files")
    return (max(times) - min(times)) / 60


def group_of(bench, folder, groups):
    """The first group whose pattern matches 'bench/folder', or the bench's name."""
    key = f"{bench}/{folder}"
    for name, pattern in groups:
        if re.search(pattern, key):
            return name
    return bench


def tally(root, groups):
    """Runs and CPU-minutes of each group, over every run folder under root/*/.

    A deck's run folder holds run.log, a command bench's command.log.
    """
    runs, minutes = defaultdict(int), defaultdict(float)
    folders = [folder for folder in sorted(root.glob("*/*"))
               if folder.is_dir() and ((folder / "run.log").exists() or (folder / "command.log").exists())]
    if not folders:
        raise ValueError(f"{root}: no run folders")
    for folder in folders:
        name = group_of(folder.parent.name, folder.name, groups)
        runs[name] += 1
        minutes[name] += span_minutes(folder)
    return runs, minutes


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the run folders of a signoff run")
    parser.add_argument("root", type=Path, help="a spec folder, for example build/signoff/flash_adc-short/spec")
    parser.add_argument("--group", action="append", default=[], metavar="NAME=REGEX",
                        help="runs whose bench/folder matches REGEX count as NAME; the first match wins")
    args = parser.parse_args(argv)
    groups = []
    for entry in args.group:
        name, equals, pattern = entry.partition("=")
        if not equals:
            print(f"error: --group {entry} is not NAME=REGEX")
            return 2
        groups.append((name, pattern))

    try:
        runs, minutes = tally(args.root, groups)
    except ValueError as error:
        print(f"error: {error}")
        return 1
    for name in sorted(runs):
        print(f"{name}: {runs[name]} runs, {minutes[name]:.2f} CPU-minutes")
    print(f"total: {sum(runs.values())} runs, {sum(minutes.values()):.2f} CPU-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
