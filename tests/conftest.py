"""Shared test helpers"""
import os
import subprocess
from pathlib import Path

from lyncor.analysis.offset_study import KIT, run_deck

ROOT = Path(__file__).resolve().parents[1]
KLAYOUT_PATH = KIT / "libs.tech" / "klayout"


def run_ngspice(deck_text, folder):
    """Run one ngspice deck in a new folder with the kit's OSDI models, return its output."""
    return run_deck(deck_text, Path(folder))


def figure(output, name):
    """Values printed as 'name = number' in ngspice output."""
    values = []
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            values.append(float(fields[1]))
    return values


def run_layout(script, name, output, sizes=None):
    """Run a layout script under klayout; returns its exit code and output."""
    command = ["klayout", "-zz", "-r", str(ROOT / "lyncor" / "layout" / script), "-rd", f"cell={name}",
               "-rd", f"output={output}"]
    if sizes:
        command += ["-rd", f"sizes={sizes}"]
    # Give each run its own TMPDIR, because the kit's PCell library writes fixed file names there as it loads.
    environment = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(Path(output).parent))
    result = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=300)
    print(result.stdout + result.stderr)
    return result.returncode, result.stdout + result.stderr
