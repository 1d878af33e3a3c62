"""Resistor network solve and the return_path bench, against hand calculations"""
import pytest

from lyncor.analysis import return_path
from lyncor.analysis.network import Netlist, NetlistError, Network, value


def network(*resistors):
    return Network([(a, b, ohms) for a, b, ohms in resistors])


def test_series():
    net = network(("a", "m", 2.0), ("m", "b", 3.0))
    assert net.resistance(["a"], ["b"]) == pytest.approx(5.0, rel=1e-9)


def test_parallel():
    net = network(("a", "b", 2.0), ("a", "b", 3.0))
    assert net.resistance(["a"], ["b"]) == pytest.approx(1.2, rel=1e-9)


def test_bridge():
    # A-C 1, A-D 2, C-B 3, D-B 4, C-D 5: by the bridge formula
    # (R1 R2 (R3+R4) + R3 R4 (R1+R2) + R5 (R1+R3)(R2+R4)) / ((R1+R2)(R3+R4) + R5 (R1+R2+R3+R4)) = 170 / 71
    net = network(("A", "C", 1.0), ("A", "D", 2.0), ("C", "B", 3.0), ("D", "B", 4.0), ("C", "D", 5.0))
    assert net.resistance(["A"], ["B"]) == pytest.approx(170 / 71, rel=1e-9)
    assert net.resistance(["B"], ["A"]) == pytest.approx(170 / 71, rel=1e-9)


def test_joined_ends():
    # two sources of 2 and 6 ohm to one sink: joined, 1.5 ohm
    net = network(("s1", "t", 2.0), ("s2", "t", 6.0), ("t", "u", 1.0))
    assert net.resistance(["s1", "s2"], ["t"]) == pytest.approx(1.5, rel=1e-9)
    # joined sinks: s1 to t and u, where u hangs off t
    assert net.resistance(["s1"], ["t", "u"]) == pytest.approx(2.0, rel=1e-9)


def test_no_path_fails():
    net = network(("a", "b", 1.0), ("c", "d", 1.0))
    with pytest.raises(NetlistError, match="no resistive path"):
        net.resistance(["a"], ["d"])


def test_unknown_node_fails():
    with pytest.raises(NetlistError, match="has no resistor"):
        network(("a", "b", 1.0)).resistance(["a"], ["z"])


@pytest.mark.parametrize("text, number", [("55m", 0.055), ("1.5k", 1500.0), ("3e-3", 0.003), ("2meg", 2e6), ("r=12", 12.0)])
def test_values(text, number):
    assert value(text.split("=")[-1]) == pytest.approx(number)


def adc(plates=(0.30, 0.30), taps=2, extra=""):
    """A small top in the netlist's form: reservoir units, tap capacitors and the slices' input pairs."""
    lines = [".subckt top VIN VSSA VDDD VSSD"]
    for n, ohms in enumerate(plates):
        lines.append(f"X{n} VIN__p{n} VSSA__p{n} cap_cmim l=70u w=70u")
        lines.append(f"Rp{n} VSSA__p{n} VSSA {ohms}")
        lines.append(f"Rv{n} VIN__p{n} VIN 0.5")
    for k in range(1, taps + 1):
        lines.append(f"Xc{k} VSSA__c{k} tap{k}__c VSSA__c{k} VSSA__b{k} sg13_hv_nmos w=14u l=1u")
        lines.append(f"Rc{k} VSSA__c{k} VSSA 0.2")
        lines.append(f"Rb{k} VSSA__b{k} VSSA 20")
        lines.append(f"Rt{k} tap{k}__c tap{k} 4")
        lines.append(f"Rg{k} tap{k} tap{k}__g 30")
        lines.append(f"Rvg{k} VIN VIN__g{k} {10 + k}")
        lines.append(f"Xi{k} xslice{k}_dv VIN__g{k} xslice{k}_tail VSSD sg13_hv_nmos w=4u l=1u")
        lines.append(f"Xr{k} xslice{k}_dr tap{k}__g xslice{k}_tail VSSD sg13_hv_nmos w=4u l=1u")
        lines.append(f"Cw{k} tap{k} VSSA 1e-15")
    lines.append(extra)
    lines.append(".ends top")
    return "\n".join(lines) + "\n"


def test_return_path_by_hand():
    values = return_path.figures(adc(), taps=2)
    # each plate: 0.3 ohm to VSSA, then to the joined tap terminals: 0.2 || 0.2 || 20 || 20 ohm
    grounds = 1 / (2 / 0.2 + 2 / 20)
    assert values["return_ohm"] == pytest.approx(0.3 + grounds, rel=1e-9)
    # top plates joined (0.5 || 0.5), then VIN to slice k's gate 10 + k
    assert values["vin_path_ohm_1"] == pytest.approx(0.25 + 11, rel=1e-9)
    assert values["vin_path_ohm_2"] == pytest.approx(0.25 + 12, rel=1e-9)
    assert values["tap_path_ohm_2"] == pytest.approx(34.0, rel=1e-9)


@pytest.mark.parametrize("plates", [(0.30, 0.95), (0.95, 0.30)])
def test_return_path_takes_the_worse_plate(plates):
    values = return_path.figures(adc(plates), taps=2)
    grounds = 1 / (2 / 0.2 + 2 / 20)
    assert values["return_ohm"] == pytest.approx(0.95 + grounds, rel=1e-9)
    assert sorted([values["return_ohm_unit_1"], values["return_ohm_unit_2"]]) == pytest.approx(
        [0.30 + grounds, 0.95 + grounds], rel=1e-9)


def test_return_just_past_one_ohm_prints_past_it(tmp_path, capsys):
    grounds = 1 / (2 / 0.2 + 2 / 20)
    path = tmp_path / "top.spice"
    path.write_text(adc((1.002 - grounds, 0.3)))
    assert return_path.main([str(path), "--taps", "2"]) == 0
    assert "return_ohm = 1.002" in capsys.readouterr().out


def test_missing_tap_capacitor_fails(tmp_path, capsys):
    path = tmp_path / "top.spice"
    path.write_text(adc(taps=2))
    assert return_path.main([str(path), "--taps", "3"]) == 1
    assert "no tap capacitor on tap3" in capsys.readouterr().err


def test_plate_without_a_path_fails():
    text = adc().replace("Rp1 VSSA__p1 VSSA 0.3\n", "")
    with pytest.raises(NetlistError):
        return_path.figures(text, taps=2)


def test_missing_reservoir_fails():
    text = adc().replace("cap_cmim", "cap_other")
    with pytest.raises(NetlistError, match="no cap_cmim"):
        return_path.figures(text, taps=2)


@pytest.mark.parametrize("damage", ["value", "short", "no ends", "stranger", "empty"])
def test_garbled_netlist_fails(tmp_path, capsys, damage):
    text = adc()
    if damage == "value":
        text = text.replace("Rc1 VSSA__c1 VSSA 0.2", "Rc1 VSSA__c1 VSSA oops")
    elif damage == "short":
        text = text.replace("Rc1 VSSA__c1 VSSA 0.2", "Rc1 VSSA__c1")
    elif damage == "no ends":
        text = text.replace(".ends top", "")
    elif damage == "stranger":
        text = text.replace(".ends top", "V1 VIN 0 1\n.ends top")
    else:
        text = ""
    path = tmp_path / "top.spice"
    path.write_text(text)
    assert return_path.main([str(path), "--taps", "2"]) == 1
    assert capsys.readouterr().err.startswith("return_path:")


def test_missing_file_fails(tmp_path):
    assert return_path.main([str(tmp_path / "none.spice")]) == 1


def test_netlist_reads_continuations_and_comments():
    netlist = Netlist("* title\n.subckt t a b\nR1 a\n+ b 5\nX1 a b\n+ cap_cmim w=1u\n.ends t\n")
    assert netlist.resistors == [("a", "b", 5.0)]
    assert netlist.devices("cap_cmim")[0][1] == ["a", "b"]
