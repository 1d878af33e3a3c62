"""slice_kick study: gate pieces of the input pair and its figures, on inputs built by hand"""
import numpy as np
import pytest

from lyncor.analysis.network import NetlistError
from lyncor.studies import slice_kick

VDD = 3.3
STEP = 0.02e-9

NETLIST = """.subckt adc_slice VIN VREF CLK T VDDD VSSD
X1 drain_ref VREF__a tail__x VSSD__b sg13_hv_nmos w=4u l=1u
X2 tail VIN__a drain_vin VSSD__b sg13_hv_nmos w=4u l=1u
X3 tail__y VIN__b drain_vin__z VSSD__b sg13_hv_nmos w=4u l=1u
X4 tail CLK__c VSSD VSSD sg13_hv_nmos w=0.5u l=0.45u
R1 VIN VIN__a 3
.ends adc_slice
"""


def test_gates_takes_the_pair_on_the_tail():
    assert slice_kick.gates(NETLIST) == {"VIN": ["VIN__a", "VIN__b"], "VREF": ["VREF__a"]}


def test_gates_fails_without_a_side():
    with pytest.raises(NetlistError):
        slice_kick.gates(NETLIST.replace("VREF__a tail__x", "VREF__a other"))


def waves(vcm=1.65, vin_kick=0.004, ref_kick=0.001, decide=2e-9, residue=(0.005, 0.002)):
    time = np.arange(0.0, 160e-9, STEP)
    phase = (time - 5e-9) % 100e-9
    clk = np.where((time >= 5e-9) & (phase < 50e-9), VDD, 0.0)
    vin = np.full_like(time, vcm + slice_kick.PARK)
    vref = np.full_like(time, vcm)
    second = time >= 100e-9
    vin[second] += residue[0]
    vref[second] += residue[1]
    edge = 105e-9
    after = time >= edge
    gate_vin, gate_vref = vin.copy(), vref.copy()
    gate_vin[after] -= vin_kick
    gate_vref[after] -= ref_kick
    s = np.where(time >= edge + decide, VDD, 0.0)
    return {"time": time, "v(clk)": clk, "v(vin)": vin, "v(vref)": vref, "v(xdut.s)": s,
            "v(xdut.r)": np.zeros_like(time), "gate_vin": gate_vin, "gate_vref": gate_vref}


def test_figures_by_hand():
    values = slice_kick.figures(waves(), 1.65, VDD)
    assert values["vin_residue_mv"] == pytest.approx(5.0, abs=0.01)
    assert values["ref_residue_mv"] == pytest.approx(2.0, abs=0.01)
    assert values["vin_change_mv"] == pytest.approx(-3.0, abs=0.01)
    assert values["decide_ns"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("kicks, change", [((0.001, 0.004), 3.0), ((0.004, 0.001), -3.0)])
def test_change_has_the_sense_of_vin_less_vref(kicks, change):
    assert slice_kick.figures(waves(vin_kick=kicks[0], ref_kick=kicks[1]), 1.65, VDD)["vin_change_mv"] == \
        pytest.approx(change, abs=0.01)


def test_undecided_fails():
    data = waves()
    data["v(xdut.s)"][:] = 0.0
    with pytest.raises(slice_kick.KickbackError):
        slice_kick.figures(data, 1.65, VDD)


def test_main_fails_without_its_inputs(tmp_path, capsys):
    assert slice_kick.main(["--netlist", "", "--header", "", "--dir", str(tmp_path), "--vdd", "3.3", "--vcm", "1.65"]) == 1
    assert "slice_kick:" in capsys.readouterr().err
