"""Hold bench figures"""
import numpy as np
import pytest

from conftest import DAMAGES, damage_waves, write_waves
from lyncor.analysis import hold

VDD = 3.3
PERIOD = 100e-9


def waves(cycles=4, step=0.5e-9):
    """Clean run: CLK high from 5 ns for half a period, latch set in cycle 0."""
    time = np.arange(0, cycles * PERIOD + 5e-9, step)
    phase = (time - 5e-9) % PERIOD
    clk = np.where((time >= 5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    set_pulse = np.where((time >= 6e-9) & (time < 55e-9), VDD, 0.0)
    q = np.where(time < 6e-9, VDD, 0.0)
    qb = np.full_like(time, VDD)
    return {
        "time": time, "v(clk)": clk, "v(t)": qb.copy(),
        "v(xdut.s)": set_pulse, "v(xdut.r)": np.zeros_like(time),
        "v(xdut.q)": q, "v(xdut.qb)": qb,
    }


def between(w, start, end):
    return (w["time"] >= start) & (w["time"] < end)


def test_clean_run():
    result = hold.figures(waves(), VDD)
    assert result == {"cycles": 4, "flips": 0, "droop_mv": 0.0, "both_high": 0}


def test_flip_in_precharge_counts():
    w = waves()
    # latch falls over to the other state at 170 ns, in precharge of cycle 1
    late = w["time"] >= 170e-9
    w["v(xdut.q)"][late] = VDD
    w["v(xdut.qb)"][late] = 0.0
    assert hold.figures(w, VDD)["flips"] == 1


def test_change_in_evaluation_is_not_a_flip():
    w = waves()
    # a new decision at 210 ns, while CLK is high
    late = w["time"] >= 210e-9
    w["v(xdut.q)"][late] = VDD
    w["v(xdut.qb)"][late] = 0.0
    assert hold.figures(w, VDD)["flips"] == 0


def test_power_up_state_is_not_counted():
    w = waves()
    # both nodes high before the first evaluation, then an early glitch
    early = between(w, 1e-9, 3e-9)
    w["v(xdut.qb)"][early] = 0.0
    w["v(xdut.s)"][early] = VDD
    w["v(xdut.r)"][early] = VDD
    result = hold.figures(w, VDD)
    assert result["flips"] == 0
    assert result["both_high"] == 0


def test_both_high_counts_cycles():
    w = waves()
    overlap = between(w, 20e-9, 21e-9) | between(w, 30e-9, 31e-9) | between(w, 320e-9, 321e-9)
    w["v(xdut.r)"][overlap] = VDD
    w["v(xdut.s)"][overlap] = VDD
    assert hold.figures(w, VDD)["both_high"] == 2


def test_s_and_r_high_apart_is_not_both_high():
    w = waves()
    w["v(xdut.r)"][between(w, 106e-9, 150e-9)] = VDD
    assert hold.figures(w, VDD)["both_high"] == 0


@pytest.mark.parametrize("order", [(3e-3, 7e-3), (7e-3, 3e-3)])
def test_droop_takes_the_largest(order):
    # Q rises linearly through two precharges by the given amounts
    w = waves()
    for cycle, amount in zip((1, 2), order):
        fall = cycle * PERIOD + 55e-9
        window = between(w, fall, fall + 50e-9)
        w["v(xdut.q)"][window] = amount * (w["time"][window] - fall) / 50e-9
    # measured from 5 ns after the fall, so 45 of the 50 ns count
    assert hold.figures(w, VDD)["droop_mv"] == pytest.approx(0.9 * 7.0, rel=0.02)


@pytest.mark.parametrize("node", ["v(xdut.q)", "v(xdut.qb)"])
def test_droop_on_either_node(node):
    w = waves()
    window = between(w, 170e-9, 205e-9)
    w[node][window] -= 2e-3 if node == "v(xdut.qb)" else -2e-3
    assert hold.figures(w, VDD)["droop_mv"] == pytest.approx(2.0, rel=1e-6)


def test_clock_feedthrough_is_not_droop():
    w = waves()
    # Q kicked up from the sample where CLK has risen for cycle 2
    w["v(xdut.q)"][between(w, 205e-9, 206e-9)] = 0.4
    assert hold.figures(w, VDD)["droop_mv"] == 0.0


def test_kick_just_before_the_edge_is_droop():
    w = waves()
    w["v(xdut.q)"][between(w, 203e-9, 205e-9)] = 0.4
    assert hold.figures(w, VDD)["droop_mv"] == pytest.approx(400.0)


def test_no_clock_fails():
    w = waves()
    w["v(clk)"][:] = 0.0
    with pytest.raises(hold.HoldError):
        hold.figures(w, VDD)


def write(path, w, header=None):
    return write_waves(path, w, hold.COLUMNS, header)


def test_file_round_trip(tmp_path):
    path = write(tmp_path / "hold.txt", waves())
    assert hold.figures(hold.load(path), VDD)["cycles"] == 4


@pytest.mark.parametrize("damage", DAMAGES)
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "hold.txt", waves())
    damage_waves(path, damage, "v(xdut.s)", "v(xdut.x)", 2)
    with pytest.raises(hold.HoldError):
        hold.load(path)


def test_repeated_time_point_is_kept(tmp_path):
    path = write(tmp_path / "hold.txt", waves())
    lines = path.read_text().splitlines()
    lines.insert(6, lines[6])
    path.write_text("\n".join(lines) + "\n")
    assert hold.figures(hold.load(path), VDD)["cycles"] == 4


def test_main_fails_without_vdd(tmp_path, monkeypatch):
    path = write(tmp_path / "hold.txt", waves())
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert hold.main([str(path), "--cycles", "4"]) == 1


@pytest.mark.parametrize("expected", [3, 5])
def test_main_fails_on_a_short_or_long_run(tmp_path, monkeypatch, expected):
    path = write(tmp_path / "hold.txt", waves())
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert hold.main([str(path), "--cycles", str(expected)]) == 1


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    path = write(tmp_path / "hold.txt", waves())
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert hold.main([str(path), "--cycles", "4"]) == 0
    assert "flips = 0" in capsys.readouterr().out
