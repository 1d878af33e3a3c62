"""Tap capacitor charging time"""
import math

import pytest

from conftest import run_ngspice
from lyncor.studies import moscap_nqs


def lines(c0, seconds):
    frequencies = [10 ** (6 + index / 10) for index in range(51)]
    return "\n".join(f"nqs {f:g} {c0 / (1 + (2 * math.pi * f * seconds) ** 2):e}" for f in frequencies)


@pytest.mark.parametrize("seconds", [0.05e-9, 0.2e-9, 1e-9])
def test_tau_of_a_single_pole(seconds):
    found = moscap_nqs.tau(moscap_nqs.parse(lines(2e-13, seconds)))
    print(f"tau {seconds * 1e9:.3f} ns read as {found * 1e9:.4f} ns")
    assert found == pytest.approx(seconds, rel=0.01)


def test_series_rc_against_its_product(tmp_path):
    # 1 kOhm in series with 200 fF is a single pole of 0.2 ns
    text = moscap_nqs.deck({"process": "tt", "temp": 27}, 1, 1, 1.0)
    text = text.replace("XM1 0 gate 0 0 sg13_hv_nmos w=1u l=1u ng=1 rfmode=1", "R1 gate mid 1k\nC1 mid 0 200f")
    found = moscap_nqs.tau(moscap_nqs.parse(run_ngspice(text, tmp_path / "run")))
    print(f"series RC: tau {found * 1e9:.4f} ns against R C = 0.2 ns")
    assert found == pytest.approx(0.2e-9, rel=0.02)


def test_finger_of_the_cells():
    assert moscap_nqs.finger({"area": 367.1, "l": 4.2, "max_finger_width": 14.8}) == (14.57, 4.2)
    assert moscap_nqs.finger({"area": 400.4, "l": 2.1, "max_finger_width": 14.8}) == (14.67, 2.1)


@pytest.mark.parametrize("text", ["", "nqs 1e6 2e-13\n", "nqs 1e6 2e-13\nnqs 1e7 x\n", "nqs 1e6 2e-13\nnqs 1e5 2e-13\n",
                                  "nqs 1e6 -2e-13\nnqs 1e7 -2e-13\n"],
                         ids=["empty", "one_point", "garbled", "falling_frequency", "negative"])
def test_missing_or_garbled_sweep_fails(text):
    with pytest.raises(moscap_nqs.ChargeError):
        moscap_nqs.parse(text)


def test_no_fall_inside_the_sweep_fails():
    with pytest.raises(moscap_nqs.ChargeError):
        moscap_nqs.tau(moscap_nqs.parse(lines(2e-13, 1e-14)))
