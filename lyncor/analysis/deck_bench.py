"""Plain deck as a command bench

Runs a deck of benches/ with signoff's header and netlist included and the
configuration's trtol written over the deck's '.options trtol=' line, then
an optional post script on the run folder. signoff cannot put a [vars]
entry into a plain deck, so the decks on the top's view run through here.
"""
import argparse
import os
import subprocess
import sys
from pathlib import Path

from lyncor.analysis.command import run_ngspice, signoff_arguments, with_trtol


class DeckError(Exception):
    pass


def deck(template, header, netlist, trtol):
    """The deck with the run's includes below its title line and its trtol."""
    lines = with_trtol(template, trtol, DeckError).splitlines()
    if not lines or not lines[0].startswith("*"):
        raise DeckError("the deck has no title line")
    head = [f".include {header}", f".include {netlist}"]
    return "\n".join(lines[:1] + head + lines[1:]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    signoff_arguments(parser)
    parser.add_argument("template", help="deck, for example benches/power.sp")
    parser.add_argument("--trtol", type=float, required=True)
    parser.add_argument("--post", help="module run on the run folder afterwards, for example lyncor.analysis.kickback_bench")
    args = parser.parse_args(argv)
    try:
        if not args.dir or not args.netlist or not args.header:
            raise DeckError("the run folder, netlist and header are all needed")
        folder = Path(args.dir)
        text = deck(Path(args.template).read_text(), Path(args.header).resolve(), Path(args.netlist).resolve(),
                    args.trtol)
        run_ngspice(folder, Path(args.template).name, text, DeckError)
    except (OSError, DeckError) as error:
        print(f"deck_bench: {error}", file=sys.stderr)
        return 1

    # read the run folder
    if args.post:
        environment = dict(os.environ, SIGNOFF_DIR=str(folder))
        done = subprocess.run([sys.executable, "-m", args.post], env=environment, text=True,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        print(done.stdout, end="")
        if done.returncode != 0:
            print(f"deck_bench: {args.post} exited with {done.returncode}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
