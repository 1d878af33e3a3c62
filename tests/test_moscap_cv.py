"""Tap capacitor C-V"""
import pytest

from conftest import run_ngspice
from lyncor.studies import moscap_cv
from lyncor.studies.offset_study import corners

# oxide of sg13_hv_nmos, toxo = 7.4256 nm in the kit's model card
COX = 3.9 * 8.854e-12 / 7.4256e-9 * 1e-12


def output(values):
    return "\n".join(f"cv {voltage:g} {values.get(voltage, 1e-14):e}" for voltage in moscap_cv.VOLTAGES)


def test_strong_inversion_matches_the_oxide(tmp_path):
    print("simulating a 10 / 2 um capacitor at tt")
    curve = moscap_cv.parse(run_ngspice(moscap_cv.deck(corners()["tt"], 10, 2), tmp_path / "run"))
    # overlap adds a few percent, poly depletion takes a few
    assert curve[3.3] / 20 == pytest.approx(COX, rel=0.05)
    assert curve[0.6] < 0.8 * curve[3.3]


def test_parse_reads_every_voltage():
    curve = moscap_cv.parse("noise\n" + output({0.775: 2e-14}))
    assert curve[0.775] == 2e-14
    assert len(curve) == len(moscap_cv.VOLTAGES)


@pytest.mark.parametrize("text", [
    "",
    "cv 0.775 2e-14\n",
    output({}).replace("cv 0.9 ", "cv 0.9 x"),
    output({}) + "\ncv 1.0\n",
    output({0.775: -1e-15}),
])
def test_parse_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(moscap_cv.CurveError):
        moscap_cv.parse(text)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_areas_take_the_least_corner(order):
    levels = {"low": 2e-15, "high": 4e-15}
    curves = {name: {voltage: levels[name] for voltage in moscap_cv.TAPS.values()} for name in order}
    sized = moscap_cv.areas(curves, 1.0, 1e-12)
    assert sized[1] == pytest.approx(500.0)


def test_areas_follow_each_tap_voltage():
    curve = {voltage: 4e-15 for voltage in moscap_cv.TAPS.values()}
    curve[0.775] = 2e-15
    curve[0.9] = 3.2e-15
    sized = moscap_cv.areas({"ss_cold": curve}, 2.0, 1e-12)
    assert sized == pytest.approx({1: 1000.0, 2: 625.0, 3: 500.0})
