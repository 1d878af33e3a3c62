"""Bisection offset against a slow ramp of the same sample"""
import numpy as np
import pytest

from conftest import KIT, ROOT, figure, run_ngspice
from lyncor.netlist import write

# tt sample whose bisection offset is about -11 mV, so that a factor of two
# or a swapped sign stands far outside the tolerance
SEED = 1
MODELS = KIT / "libs.tech" / "ngspice" / "models"
HEADER = f"""
.lib {MODELS}/cornerMOShv.lib mos_tt_mismatch
.option seed={SEED}
.temp 27
.param vdd=3.3
"""


def deck(path):
    title, body = path.read_text().split("\n", 1)
    netlist = write.render("adc_slice", write.load_sizes("adc_slice"))
    return f"{title}\n{HEADER}\n{netlist}\n{body}"


def ramp_offset(folder):
    table = np.loadtxt(folder / "ramp.txt", skiprows=1)
    time, clk, level, vin, vref = table.T
    rises = np.nonzero((clk[:-1] < 1.65) & (clk[1:] >= 1.65))[0] + 1
    decisions = []
    for index in rises:
        settled = np.searchsorted(time, time[index] + 45e-9)
        if settled >= len(time):
            break
        decisions.append((vin[index] - vref[index], level[settled] > 1.65))
    difference = np.array([d for d, _ in decisions])
    high = np.array([h for _, h in decisions])

    # T must switch once, from low to high
    assert not high[0] and high[-1], "the ramp does not cross the trip point"
    first = int(np.argmax(high))
    assert np.all(high[first:]) and not np.any(high[:first]), "T switches more than once"
    return 500 * (difference[first - 1] + difference[first])


def test_bisection_matches_ramp(tmp_path):
    bisect_folder = tmp_path / "bisect"
    ramp_folder = tmp_path / "ramp"

    print("running the bisection")
    output = run_ngspice(deck(ROOT / "benches" / "offset.sp"), bisect_folder)
    found = figure(output, "offset_mv")
    assert len(found) == 1, output[-2000:]

    print("running the ramp")
    output = run_ngspice(deck(ROOT / "tests" / "cases" / "offset_ramp.sp"), ramp_folder)
    assert (ramp_folder / "ramp.txt").is_file(), output[-2000:]
    ramped = ramp_offset(ramp_folder)

    print(f"bisection {found[0]:.3f} mV, ramp {ramped:.3f} mV")
    assert abs(found[0]) > 1.0
    assert found[0] == pytest.approx(ramped, abs=0.25)
