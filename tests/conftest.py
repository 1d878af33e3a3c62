"""Shared test helpers"""
from pathlib import Path

from lyncor.analysis.offset_study import KIT, run_deck

ROOT = Path(__file__).resolve().parents[1]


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
