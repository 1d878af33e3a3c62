"""What the command benches share: signoff's inputs and one ngspice run

signoff runs a command bench with SIGNOFF_NETLIST, SIGNOFF_HEADER,
SIGNOFF_DIR and SIGNOFF_VDD set and with ngspice's start-up file (the kit's
OSDI models, one thread) in its environment.
"""
import os
import subprocess


def signoff_arguments(parser):
    """Options for signoff's inputs, defaulting to its environment."""
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD") or 0))


STOP = "timestep too small"


def with_trtol(text, trtol, error):
    """The deck with trtol written over its one '.options trtol=' line."""
    if not trtol > 0:
        raise error(f"trtol must be positive, not {trtol}")
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if line.lower().startswith(".options trtol=")]
    if len(found) != 1:
        raise error(f"the deck has {len(found)} lines '.options trtol=', one expected")
    lines[found[0]] = f".options trtol={trtol:g}"
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, text, error):
    """Write the deck into the run folder, run it, and pass ngspice's output on, so that signoff reads its errors."""
    (folder / name).write_text(text)
    done = subprocess.run(["ngspice", "-b", name], cwd=folder, text=True,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    print(done.stdout)
    if done.returncode != 0:
        raise error(f"ngspice exited with {done.returncode}")

    # A stopped transient can still leave ngspice's exit code at zero.
    if STOP in done.stdout.lower():
        raise error(f"ngspice stopped with {STOP}")
