"""Kickback figures"""
import numpy as np
import pytest

from conftest import run_ngspice
from lyncor.analysis import kickback
from lyncor.analysis.waves import load

VDD = 3.3
PERIOD = 100e-9
STEP = 0.05e-9


def clock_waves(cycles=3):
    """CLK rising at 5 ns + k * 100 ns through VDD/2 at the edge, taps flat."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time - 5e-9) % PERIOD
    clk = np.where((time >= 5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    flat = np.full_like(time, 1.5)
    return {"time": time, "clk": clk, "tap1": flat.copy(), "tap2": flat.copy(), "vin": flat.copy(),
            "s": np.zeros_like(time), "r": np.zeros_like(time)}


def edge(cycle):
    return 5e-9 + cycle * PERIOD


def after(waves, moment):
    return waves["time"] >= moment


def test_settle_reads_the_residue_before_the_edge():
    waves = clock_waves()
    # a 50 mV kick that has decayed to 10 mV just before the second edge
    kicked = after(waves, edge(0)) & ~after(waves, edge(1) - 0.5e-9)
    waves["tap1"][kicked] += 0.050
    waves["tap1"][after(waves, edge(1) - 5e-9) & ~after(waves, edge(1) + 1e-9)] = 1.510
    assert kickback.settle_lsb(waves, ["tap1", "tap2"], "clk", VDD) == pytest.approx(0.010 / 0.125, rel=1e-3)


def test_kick_after_the_edge_is_not_a_settling_error():
    waves = clock_waves()
    for cycle in (1, 2):
        waves["tap2"][after(waves, edge(cycle)) & ~after(waves, edge(cycle) + 20e-9)] -= 0.080
    assert kickback.settle_lsb(waves, ["tap1", "tap2"], "clk", VDD) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("errors", [(0.004, 0.012), (0.012, 0.004)])
def test_settle_takes_the_worst_tap(errors):
    waves = clock_waves()
    for tap, error in zip(("tap1", "tap2"), errors):
        waves[tap][after(waves, edge(0) + 10e-9)] -= error
    assert kickback.settle_lsb(waves, ["tap1", "tap2"], "clk", VDD) == pytest.approx(0.012 / 0.125, rel=1e-3)


def test_settle_needs_two_edges():
    waves = clock_waves(cycles=1)
    with pytest.raises(kickback.KickbackError):
        kickback.settle_lsb(waves, ["tap1"], "clk", VDD)


def test_settle_fails_on_a_missing_tap():
    with pytest.raises(kickback.KickbackError):
        kickback.settle_lsb(clock_waves(), ["tap1", "tap9"], "clk", VDD)


def decide(waves, node, cycle, delay):
    waves[node][after(waves, edge(cycle) + delay) & ~after(waves, edge(cycle) + 50e-9)] = VDD


def test_vin_error_is_the_change_up_to_the_decision():
    waves = clock_waves()
    for cycle in (1, 2):
        # tap kicked down by 20 mV at the edge, then 60 mV more after the decision
        start = edge(cycle)
        waves["tap1"][after(waves, start) & ~after(waves, start + 30e-9)] -= 0.020
        waves["tap1"][after(waves, start + 5e-9) & ~after(waves, start + 30e-9)] -= 0.060
        decide(waves, "s", cycle, 2e-9)
    figure = kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD)
    assert figure == pytest.approx(0.020 / 0.125, rel=1e-3)


@pytest.mark.parametrize("kicks", [(0.010, -0.030), (-0.030, 0.010)])
def test_vin_error_takes_the_worst_edge(kicks):
    waves = clock_waves(cycles=3)
    for cycle, kick in zip((1, 2), kicks):
        waves["vin"][after(waves, edge(cycle)) & ~after(waves, edge(cycle) + 10e-9)] += kick
        decide(waves, "r", cycle, 3e-9)
    assert kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD) == pytest.approx(0.24, rel=1e-3)


def test_vin_error_leaves_out_the_first_edge():
    waves = clock_waves()
    waves["vin"][after(waves, edge(0)) & ~after(waves, edge(0) + 10e-9)] -= 0.100
    for cycle in (0, 1, 2):
        decide(waves, "s", cycle, 2e-9)
    assert kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD) == 0.0


def test_vin_error_fails_when_the_comparator_does_not_decide():
    waves = clock_waves()
    decide(waves, "s", 1, 2e-9)
    with pytest.raises(kickback.KickbackError):
        kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD)


def test_vin_error_fails_on_a_missing_node():
    waves = clock_waves()
    del waves["r"]
    with pytest.raises(kickback.KickbackError):
        kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD)


CHARGE_DECK = """* kickback figures against charge on capacitors
* VIN holds 15 pF and the tap 1 pF. At each edge 0.6 ns after CLK, VIN
* loses 15 x 20 fC and the tap 1.2 x 20 fC, so VIN - tap changes by
* -20 mV + 24 mV = +4 mV (0.032 LSB) before S rises 3 ns after the edge.
* Both nodes recover with a time constant of 1 us, about 0.3 % in that time.
VCLK clk 0 PULSE(0 3.3 5n 0.2n 0.2n 49.8n 100n)
VS s 0 PULSE(0 3.3 8n 0.2n 0.2n 20n 100n)
VR r 0 0
VSRC src 0 1.5
RVIN src vin 66.7k
CVIN vin 0 15p
RTAP src tap 1Meg
CTAP tap 0 1p
IVIN vin 0 PULSE(0 1.5m 5.6n 0.1n 0.1n 0.1n 100n)
ITAP tap 0 PULSE(0 0.12m 5.6n 0.1n 0.1n 0.1n 100n)
.control
set wr_vecnames
set wr_singlescale
tran 0.02n 300n
wrdata charge.txt v(clk) v(s) v(r) v(vin) v(tap)
.endc
.end
"""


def test_vin_error_matches_the_charge_on_the_capacitors(tmp_path):
    run_ngspice(CHARGE_DECK, tmp_path / "run")
    waves = load(tmp_path / "run" / "charge.txt", ["v(clk)", "v(s)", "v(r)", "v(vin)", "v(tap)"])
    figure = kickback.vin_error_lsb(waves, "v(vin)", "v(tap)", "v(s)", "v(r)", "v(clk)", 3.3)
    assert figure == pytest.approx(0.032, rel=0.03)


@pytest.mark.parametrize("residues", [(0.004, -0.010), (-0.010, 0.004)])
def test_input_error_counts_the_residue_before_the_edge(residues):
    waves = clock_waves()
    for cycle, residue in zip((1, 2), residues):
        # residue from 10 ns before the edge, then a kick of 5 mV up to the decision
        start = edge(cycle)
        waves["tap1"][after(waves, start - 10e-9) & ~after(waves, start + 20e-9)] -= residue
        waves["tap1"][after(waves, start) & ~after(waves, start + 20e-9)] -= 0.005
        decide(waves, "s", cycle, 2e-9)
    # VIN - tap at the decision is 1.5 V - 1.5 V + residue + 5 mV, against 0 undisturbed
    error = kickback.input_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD, static=0.0)
    assert error == pytest.approx(0.009 / 0.125, rel=1e-3)
    assert kickback.vin_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD) == pytest.approx(0.04, rel=1e-3)


def test_input_error_is_taken_from_the_static_difference():
    waves = clock_waves()
    waves["vin"] += 0.001
    for cycle in (1, 2):
        decide(waves, "r", cycle, 2e-9)
    assert kickback.input_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD, static=0.001) == pytest.approx(0.0)
    assert kickback.input_error_lsb(waves, "vin", "tap1", "s", "r", "clk", VDD, static=0.0) == pytest.approx(0.008)
