"""Shared test helpers"""
import os
import subprocess
from pathlib import Path

import numpy as np

from lyncor.studies.offset_study import KIT, run_deck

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


def write_waves(path, waves, columns, header=None, digits=6):
    """A wrdata file of the given columns, under another header if one is given."""
    rows = np.column_stack([waves[name] for name in columns])
    text = "\n".join(" ".join(f"{value:.{digits}e}" for value in row) for row in rows)
    path.write_text(" ".join(header or columns) + "\n" + text + "\n")
    return path


DAMAGES = ["missing", "empty", "header", "word", "short row", "nan", "time"]


def damage_waves(path, damage, column, wrong_column, field):
    """Spoil a wrdata file in one of the ways of DAMAGES."""
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "header":
        path.write_text(lines[0].replace(column, wrong_column) + "\n" + "\n".join(lines[1:]))
    elif damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[field], "oops", 1)
        path.write_text("\n".join(lines))
    elif damage == "short row":
        lines[5] = " ".join(lines[5].split()[:-1])
        path.write_text("\n".join(lines))
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[field], "nan", 1)
        path.write_text("\n".join(lines))
    elif damage == "time":
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines))
    else:
        raise ValueError(f"no damage named {damage}")
