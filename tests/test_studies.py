"""Parsing of the study scripts"""
import pytest

from lyncor.studies import inverter_trip, offset_study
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


def test_kickback_array_scales_the_capacitors():
    from lyncor.studies import kickback_study
    netlist = kickback_study.array_netlist(1.5, 30)
    lines = netlist.splitlines()
    assert sum(line.startswith("XSLICE") and line.endswith(" adc_slice") for line in lines) == 15
    assert netlist.count("XRESERVOIR VIN VSSA vin_reservoir") == 1
    # 1.5 pF at tap 3 asks 367.1 um2 at l = 4.2 um, which the template draws in 6 fingers
    assert "tap_cap: sg13_hv_nmos gate capacitor from TAP to VSSA, 6 fingers" in netlist
    # four units of 7.5 pF at 1.5 fF/um2
    assert netlist.count("cap_cmim w=70.710u l=70.710u") == 4


def test_kickback_deck_sets_the_corner():
    from lyncor.studies import kickback_study
    text = kickback_study.deck("* netlist", offset_study.corners()["ff_hot"])
    assert "mos_ff" in text and "res_bcs" in text and "cap_bcs" in text
    assert ".temp 125" in text and "VDDD vddd 0 3.6" in text
    assert text.count("alterparam vlow") == len(kickback_study.PARKED)


def test_kickback_figures_fail_on_missing_waves(tmp_path):
    from lyncor.studies import kickback_study
    assert isinstance(kickback_study.run("* empty deck\n.end\n", tmp_path / "run", 3.3), str)
