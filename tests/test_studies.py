"""Parsing of the study scripts"""
import pytest

from lyncor.analysis import inverter_trip, offset_study
from lyncor.netlist import write


@pytest.mark.parametrize("output, value", [
    ("bisect step 0\noffset_mv = -4.5\n", -4.5),
    ("offset_mv = 12.25", 12.25),
    ("offset above the search range\n", None),
    ("offset_mv = 1.0\noffset_mv = 2.0\n", None),
    ("offset_mv = garbled\n", None),
    ("", None),
])
def test_printed_offset(output, value):
    assert offset_study.printed(output, "offset_mv") == value


def test_printed_trip_of_ngspice_meas():
    assert offset_study.printed("trip                =  9.510000e-01\n", "trip") == pytest.approx(0.951)


def test_study_deck_sets_corner_and_seed():
    corner = offset_study.corners()["ss_cold"]
    text = offset_study.deck("* netlist", corner, 2.525, 7)
    assert "mos_ss_mismatch" in text
    assert ".option seed=7" in text
    assert ".temp -40" in text
    assert text.rstrip().endswith(".end")
    assert text.index(".param vcm=2.525") > text.index(".endc")


def test_study_fails_on_missing_offsets(monkeypatch, capsys):
    monkeypatch.setattr(offset_study, "run", lambda text, folder: None)
    assert offset_study.main(["--samples", "2", "--vcm", "1.65", "--jobs", "1"]) == 1
    assert "2 runs gave no offset" in capsys.readouterr().out


def test_study_statistics(monkeypatch, capsys):
    values = iter([1.0, 3.0])
    monkeypatch.setattr(offset_study, "run", lambda text, folder: next(values))
    assert offset_study.main(["--samples", "2", "--vcm", "1.65", "--jobs", "1"]) == 0
    # mean 2, sample sigma sqrt(2)
    assert "| 2.00 | 1.41 | -2.2 to 6.2 |" in capsys.readouterr().out


def test_inverter_deck_uses_the_sizes():
    sizes = write.load_sizes("adc_slice")
    text = inverter_trip.deck(sizes, offset_study.corners()["tt"])
    n = sizes["skewed_inverter"]["n"]
    assert f"w={n['w']}u l={n['l']}u" in text
