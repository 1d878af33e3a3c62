"""Decision time study against the waveform"""
import numpy as np
import pytest

from conftest import run_ngspice
from lyncor.studies.offset_study import corners, printed
from lyncor.netlist import write
from lyncor.studies import decision_time


def slice_deck(dv, record=False):
    netlist = write.render("adc_slice", write.load_sizes("adc_slice"))
    text = decision_time.deck(netlist, corners()["tt"], 1.65, dv)
    if record:
        text = text.replace(".endc", "wrdata waves.txt v(clk) v(t)\n.endc")
    return text


@pytest.mark.parametrize("dv", [2e-3, -2e-3], ids=["rising", "falling"])
def test_measure_matches_the_waveform(tmp_path, dv):
    output = run_ngspice(slice_deck(dv, record=True), tmp_path / "run")
    measured = printed(output, "decision_ns")
    data = np.loadtxt(tmp_path / "run" / "waves.txt")
    time, clk, t = data[:, 0], data[:, 1], data[:, 3]
    half = 1.65

    # second rising clock edge, then the first crossing of T after it
    edges = np.flatnonzero((clk[:-1] < half) & (clk[1:] >= half))
    start = np.interp(half, clk[edges[1]:edges[1] + 2], time[edges[1]:edges[1] + 2])
    rising = dv > 0
    after = np.flatnonzero(time > start)
    crossing = [index for index in after[:-1] if (t[index] < half <= t[index + 1]) == rising
                and (t[index] > half >= t[index + 1]) != rising]
    stop = np.interp(half, t[crossing[0]:crossing[0] + 2][::1 if rising else -1],
                     time[crossing[0]:crossing[0] + 2][::1 if rising else -1])
    print(f"dv {dv * 1e3:g} mV: measured {measured} ns, waveform {(stop - start) * 1e9:.3f} ns")
    assert measured == pytest.approx((stop - start) * 1e9, abs=0.05)
    assert 0.5 < measured < 20


def test_no_flip_gives_no_figure(tmp_path):
    # both cycles decide the same way when the step is zero, so T never changes
    output = run_ngspice(slice_deck(0.0), tmp_path / "run")
    print(output[-400:])
    assert printed(output, "decision_ns") is None
