"""Kickback bench figures"""
import re
import tomllib

import numpy as np
import pytest

from conftest import DAMAGES, ROOT, damage_waves, figure, run_ngspice, write_waves
from lyncor.analysis import kickback_bench
from lyncor.analysis.kickback_bench import COLUMNS, DELAY, EDGES, PERIOD, STOP, TAPS

VDD = 3.3
LSB = 0.125
STEP = 0.1e-9
EDGE = 1e-9


def limit():
    with open(ROOT / "signoff" / "flash_adc.limits.toml", "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return next(row["max"] for row in rows if row["name"] == "kickback")


def rise(n):
    """Where CLK starts to rise for edge n."""
    return DELAY + n * PERIOD


def fall(n):
    return rise(n) + PERIOD / 2


def clean(stop=STOP, edges=EDGES):
    """Taps at their ideal levels, VIN toggling, CLK with 1 ns edges."""
    time = np.arange(0, stop + STEP / 2, STEP)
    corners = [(0.0, 0.0)]
    for n in range(edges):
        corners += [(rise(n), 0.0), (rise(n) + EDGE, VDD), (fall(n), VDD), (fall(n) + EDGE, 0.0)]
    corners.append((max(stop, corners[-1][0]) + 1, 0.0))
    waves = {"time": time, "v(clk)": np.interp(time, *zip(*corners))}
    cycle = np.floor((time - fall(0)) / PERIOD) + 1
    waves["v(vin)"] = np.where(cycle % 2 == 1, 2.65, 0.65)
    for k, tap in enumerate(TAPS, start=1):
        waves[tap] = np.full_like(time, 0.65 + k * LSB)
    return waves


def shift(waves, k, volts):
    """Move tap k from 10 ns after the rest edge on."""
    waves[TAPS[k - 1]][waves["time"] >= rise(0) + 10e-9] += volts


def between(waves, start, stop):
    return (waves["time"] >= start) & (waves["time"] < stop)


def run(tmp_path, capsys, monkeypatch, waves=None, columns=COLUMNS, path=None):
    # write the waves, then read them as signoff's post step does
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.delenv("SIGNOFF_FCLK", raising=False)
    if path is None:
        path = write_waves(tmp_path / "kickback.txt", waves, columns)
    status = kickback_bench.main([str(path)])
    captured = capsys.readouterr()
    print(captured.out[:400] + captured.err)
    return status, captured


@pytest.mark.parametrize("settle", [0.26, 0.24])
def test_settle_either_side_of_the_limit(tmp_path, capsys, monkeypatch, settle):
    waves = clean()
    shift(waves, 4, -settle * LSB)

    # kicks on tap 7 after the last edges, gone before the next one
    last = EDGES - 1
    waves[TAPS[6]][between(waves, fall(last - 1) + 0.5e-9, fall(last - 1) + 10e-9)] -= 0.020
    waves[TAPS[6]][between(waves, rise(last) + 0.5e-9, rise(last) + 20e-9)] += 0.015

    status, captured = run(tmp_path, capsys, monkeypatch, waves)
    assert status == 0
    found = figure(captured.out, "settle_lsb")
    print(f"settle_lsb {found} against {settle}, limit {limit()}")
    assert found == [pytest.approx(settle, rel=1e-3)]
    assert (found[0] > limit()) == (settle > limit())
    assert figure(captured.out, "worst_tap") == [4]

    # compare the recorded kicks
    kicks = {name: figure(captured.out, name)[0] for name in ("fall_kick_mv_7", "rise_kick_mv_7", "fall_kick_mv_4")}
    print(f"kicks {kicks}")
    assert kicks["fall_kick_mv_7"] == pytest.approx(-20.0, abs=1e-3)
    assert kicks["rise_kick_mv_7"] == pytest.approx(15.0, abs=1e-3)
    assert kicks["fall_kick_mv_4"] == pytest.approx(-1e3 * settle * LSB, abs=1e-3)


@pytest.mark.parametrize("errors", [(0.004, 0.012), (0.012, 0.004)])
def test_worst_tap_in_either_order(tmp_path, capsys, monkeypatch, errors):
    waves = clean()
    for k, error in zip((3, 11), errors):
        shift(waves, k, error)
    status, captured = run(tmp_path, capsys, monkeypatch, waves)
    expected = 11 if errors[1] > errors[0] else 3
    print(f"errors {errors}: worst tap {figure(captured.out, 'worst_tap')}, expected {expected}")
    assert status == 0
    assert figure(captured.out, "worst_tap") == [expected]
    assert figure(captured.out, "settle_lsb") == [pytest.approx(0.012 / LSB, rel=1e-3)]


def failed(status, captured):
    print(f"exit {status}: {captured.err.strip()}")
    return status != 0 and captured.err.strip() and "=" not in captured.out


def test_missing_file_fails(tmp_path, capsys, monkeypatch):
    assert failed(*run(tmp_path, capsys, monkeypatch, path=tmp_path / "none.txt"))


@pytest.mark.parametrize("damage", DAMAGES)
def test_damaged_file_fails(tmp_path, capsys, monkeypatch, damage):
    path = write_waves(tmp_path / "kickback.txt", clean(), COLUMNS)
    damage_waves(path, damage, "v(xdut.tap9)", "v(xdut.tap99)", 5)
    assert failed(*run(tmp_path, capsys, monkeypatch, path=path))


def test_missing_tap_fails(tmp_path, capsys, monkeypatch):
    columns = [name for name in COLUMNS if name != "v(xdut.tap9)"]
    assert failed(*run(tmp_path, capsys, monkeypatch, clean(), columns))


def test_run_cut_short_fails(tmp_path, capsys, monkeypatch):
    assert failed(*run(tmp_path, capsys, monkeypatch, clean(stop=STOP - 50e-9)))


def test_too_few_edges_fail(tmp_path, capsys, monkeypatch):
    assert failed(*run(tmp_path, capsys, monkeypatch, clean(edges=EDGES - 1)))


def test_stand_in_taps_do_not_move(tmp_path, capsys, monkeypatch):
    # rename the stand-in's ladder nodes t1 to t15 to the extracted top's tap1 to tap15
    stand_in = (ROOT / "tests" / "cases" / "flash_adc_stand_in.sp").read_text()
    stand_in = re.sub(r"\bt(\d+)\b", r"tap\1", stand_in)
    title, body = (ROOT / "benches" / "kickback.sp").read_text().split("\n", 1)
    output = run_ngspice(f"{title}\n.param vdd={VDD} fclk={1 / PERIOD:g}\n{stand_in}\n{body}", tmp_path / "run")
    print(output[-300:])

    status, captured = run(tmp_path, capsys, monkeypatch, path=tmp_path / "run" / "kickback.txt")
    found = figure(captured.out, "settle_lsb")
    print(f"settle_lsb on the stand-in {found}")
    assert status == 0
    assert found == [pytest.approx(0.0, abs=1e-3)]
