"""Parasitic balance report"""
import pytest

from lyncor.studies import balance

NETLIST = """* test
.subckt adc_slice VIN VREF
C0 out_vin__a1 VSSD 1.5f
C1 out_ref VSSD__label2 {right}
C2 OUT_VIN qb 2e-16
C3 out_vin__x out_vin__y 9f
.ends
"""


def write(tmp_path, text):
    path = tmp_path / "extracted.spice"
    path.write_text(text)
    return path


def test_totals_and_couplings(tmp_path):
    table = balance.couplings(write(tmp_path, NETLIST.format(right="1.2e-15")))
    lines = balance.report(table, pairs=[("out_vin", "out_ref")])
    # pieces of one net fold together and never count against themselves
    assert lines[0] == "out_vin/out_ref: total 1.700 / 1.200 fF, difference +0.500 fF"
    assert "  to qb             0.200 /   0.000 fF" in lines
    assert "  to vssd           1.500 /   1.200 fF" in lines


@pytest.mark.parametrize("right, sign", [("1.2f", "+0.500"), ("2.2f", "-0.500")])
def test_difference_sign_in_both_orders(tmp_path, right, sign):
    table = balance.couplings(write(tmp_path, NETLIST.format(right=right)))
    assert sign in balance.report(table, pairs=[("out_vin", "out_ref")])[0]


@pytest.mark.parametrize("value, farads", [("2p", 2e-12), ("3.5fF", 3.5e-15), ("4e-18", 4e-18), ("7a", 7e-18)])
def test_units(tmp_path, value, farads):
    table = balance.couplings(write(tmp_path, f"C1 a b {value}\n"))
    assert table[("a", "b")] == pytest.approx(farads)


@pytest.mark.parametrize("text", ["C1 a b\n", "C1 a b lots\n", "* no capacitors\nX1 a b c d sg13_hv_nmos\n", ""])
def test_garbled_netlist_fails(tmp_path, text):
    with pytest.raises(balance.BalanceError):
        balance.couplings(write(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    assert balance.main([str(tmp_path / "none.spice")]) == 1
