"""Offset bisection of benches/offset.sp"""
import pytest

from conftest import ROOT, figure, run_ngspice

# Stand-in slice: T goes high when VIN exceeds VREF by the planted offset.
STAND_IN = """
.subckt adc_slice VIN VREF CLK T VDDD VSSD
BT T VSSD V = '(v(VIN) - v(VREF) {sense} {offset}) ? v(VDDD) : 0'
.ends adc_slice
"""


def bisect(tmp_path, offset, sense=">", vcm=1.65):
    deck = ROOT.joinpath("benches", "offset.sp").read_text()
    title, body = deck.split("\n", 1)
    stand_in = STAND_IN.format(offset=offset, sense=sense)
    text = f"{title}\n.param vdd=3.3\n{stand_in}\n{body}".replace(
        ".param vcm=1.65 ", f".param vcm={vcm} ")
    output = run_ngspice(text, tmp_path / "run")
    print(output[-400:])
    return figure(output, "offset_mv")


@pytest.mark.parametrize("planted", [0.005, -0.0123, 0.0361, -0.0359])
def test_finds_planted_offset(tmp_path, planted):
    found = bisect(tmp_path, planted)
    assert len(found) == 1
    assert found[0] == pytest.approx(1000 * planted, abs=0.1)


def test_inverted_slice_prints_nothing(tmp_path):
    # T falling with VIN drives the search to the lower end
    found = bisect(tmp_path, 0.01, sense="<")
    assert found == []


def test_edge_of_range(tmp_path):
    found = bisect(tmp_path, 0.099)
    assert found == [pytest.approx(99.0, abs=0.1)]


@pytest.mark.parametrize("planted", [0.101, -0.101])
def test_outside_range_prints_nothing(tmp_path, planted):
    assert bisect(tmp_path, planted) == []


@pytest.mark.parametrize("source", [
    "'(v(VIN) - v(VREF) > 0.01) ? v(VDDD) : sqrt(-1)'",
    "'v(VDDD) / ((v(VIN) - v(VREF) > 0.02) ? 1 : 0)'",
])
def test_failed_simulation_prints_nothing(tmp_path, source):
    # a run that aborts, or a T far off the rails, voids the search
    deck = ROOT.joinpath("benches", "offset.sp").read_text()
    title, body = deck.split("\n", 1)
    broken = f".subckt adc_slice VIN VREF CLK T VDDD VSSD\nBT T VSSD V = {source}\n.ends adc_slice\n"
    output = run_ngspice(f"{title}\n.param vdd=3.3\n{broken}\n{body}", tmp_path / "run")
    assert figure(output, "offset_mv") == []
    assert "simulation failed" in output


def test_undecided_output_prints_nothing(tmp_path):
    deck = ROOT.joinpath("benches", "offset.sp").read_text()
    title, body = deck.split("\n", 1)
    half_rail = ".subckt adc_slice VIN VREF CLK T VDDD VSSD\nBT T VSSD V = 'v(VDDD) / 2'\n.ends adc_slice\n"
    output = run_ngspice(f"{title}\n.param vdd=3.3\n{half_rail}\n{body}", tmp_path / "run")
    assert figure(output, "offset_mv") == []
    assert "undecided" in output
