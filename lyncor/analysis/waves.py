"""Waveform files of the benches"""
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


# A level counts as logic only within this fraction of VDD from a rail.
RAIL = 0.1


def logic_level(value, vdd):
    """True or False within RAIL of a rail, else None."""
    if value >= (1 - RAIL) * vdd:
        return True
    if value <= RAIL * vdd:
        return False
    return None


def load(path, columns, exact=False, error=WaveError):
    """Columns of a wrdata file written with wr_vecnames and wr_singlescale, by name."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise error(f"{path}: empty")

    # check header
    header = lines[0].split()
    if exact and tuple(header) != tuple(columns):
        raise error(f"{path}: columns {header}, expected {list(columns)}")
    missing = [name for name in columns if name not in header]
    if missing or len(set(header)) != len(header):
        raise error(f"{path}: columns {header} lack {missing} or repeat a name")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise error(f"{path}:{number}: {len(fields)} fields")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise error(f"{path}:{number}: not a number") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise error(f"{path}: too few rows or a value that is not finite")
    # ngspice writes a breakpoint's time twice, so equal times are kept
    if np.any(np.diff(data[:, 0]) < 0):
        raise error(f"{path}: time goes backwards")
    return {name: data[:, index] for index, name in enumerate(header)}


def crossing_indices(signal, level, rising):
    """Indices of the samples just before each crossing of a level."""
    above = signal > level
    if rising:
        return np.nonzero(~above[:-1] & above[1:])[0]
    return np.nonzero(above[:-1] & ~above[1:])[0]


def crossings(time, signal, level, rising):
    """Times of the samples just after each crossing of a level."""
    return time[crossing_indices(signal, level, rising) + 1]


def interpolated_crossings(time, signal, level, rising):
    """Times of each crossing of a level, interpolated between samples."""
    index = crossing_indices(signal, level, rising)
    before, after = signal[index], signal[index + 1]
    span = time[index + 1] - time[index]
    return time[index] + span * (level - before) / (after - before)
