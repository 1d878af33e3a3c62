"""Shared test fixtures"""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def run_ngspice(deck_text, folder, name="run.sp", timeout=600):
    """Run one ngspice deck in folder with the kit's OSDI models, return stdout."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = Path(folder)
    shutil.copy(KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    deck = folder / name
    deck.write_text(deck_text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=folder, env=environment,
        capture_output=True, text=True, timeout=timeout,
    )
    return result.stdout + result.stderr


def figure(output, name):
    """Values printed as 'name = number' in ngspice output."""
    values = []
    for line in output.splitlines():
        fields = line.split("=")
        if len(fields) == 2 and fields[0].strip() == name:
            values.append(float(fields[1]))
    return values
