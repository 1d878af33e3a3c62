"""decision bench figures, on waveforms built by hand"""
import numpy as np
import pytest

from lyncor.analysis import decision
from lyncor.analysis.decision import DELAY, LSB, PERIOD, VREFN, DecisionError

VDD = 3.3
STEP = 0.05e-9
SLICE_LAG = 0.6e-9


def ideal(level):
    return min(15, max(0, int(np.floor((level - VREFN) / LSB))))


def build(kicks=None, codes=None, gap=1e-3, stop=None, decide=3e-9, dips=None):
    """Waveforms of a clean run of the bench's plan.

    kicks maps a parked tap to (VIN-side drop, tap-side drop) from its slice
    clock edge on, dips a parked tap to a VIN-side drop only while the plates'
    current flows, and codes maps a conversion to a code read in place of the
    ideal.
    """
    plan = decision.levels()
    end = DELAY + len(plan) * PERIOD if stop is None else stop
    time = np.arange(0.0, end + STEP / 2, STEP)
    waves = {"time": time}
    phase = (time - DELAY) % PERIOD
    clk = np.where((time >= DELAY) & (phase < PERIOD / 2), VDD, 0.0)
    waves["v(clk)"] = clk
    waves["v(xdut.slice_clk)"] = np.interp(time - SLICE_LAG, time, clk)
    vin = np.full_like(time, plan[0][0])
    for n in range(1, len(plan)):
        vin[time >= decision.fast_start(n)] = plan[n][0]
    waves["v(vin)"] = vin
    digits = {bit: np.zeros_like(time) for bit in range(4)}
    for n in range(len(plan)):
        code = (codes or {}).get(n, ideal(plan[n][0]))
        settled = (time >= DELAY + n * PERIOD + 20e-9)
        for bit in range(4):
            digits[bit][settled] = VDD * ((code >> bit) & 1)
    for bit in range(4):
        waves[f"v(d{bit})"] = digits[bit]
    waves["iplates"] = np.zeros_like(time)
    for k in decision.PARKED:
        waves[f"gate_vin_{k}"] = vin.copy()
        waves[f"gate_tap_{k}"] = vin - gap
        waves[f"v(xdut.xslice{k}_s)"] = np.zeros_like(time)
        waves[f"v(xdut.xslice{k}_r)"] = np.zeros_like(time)
    for n, (level, k) in enumerate(plan):
        if k is None or n == 0:
            continue
        edge = DELAY + n * PERIOD + SLICE_LAG
        window = (time >= edge) & (time < edge + 40e-9)
        vin_drop, tap_drop = (kicks or {}).get(k, (0.0, 0.0))
        waves[f"gate_vin_{k}"][window] -= vin_drop
        waves[f"gate_tap_{k}"][window] -= tap_drop
        # the kick goes on growing after the decision, which must not count
        later = (time >= edge + decide + 2e-9) & (time < edge + 40e-9)
        waves[f"gate_vin_{k}"][later] -= 0.050
        waves[f"v(xdut.xslice{k}_s)"][(time >= edge + decide) & (time < edge + 45e-9)] = VDD
        pulse = (time >= edge + 0.4e-9) & (time < edge + 0.9e-9)
        waves["iplates"][pulse] = 1e-3 * k
        waves[f"gate_vin_{k}"][pulse] -= (dips or {}).get(k, 0.0)
    return waves, plan


def test_clean_run():
    waves, plan = build(kicks={1: (0.020, 0.005), 8: (0.010, 0.010), 15: (0.002, 0.004)})
    values = decision.figures(waves, plan, VDD)
    assert values["code_errors"] == 0
    assert values["vin_change_mv_1"] == pytest.approx(-15.0, abs=0.05)
    assert values["vin_change_mv_8"] == pytest.approx(0.0, abs=0.05)
    assert values["vin_change_mv_15"] == pytest.approx(2.0, abs=0.05)
    assert values["vin_error_lsb"] == pytest.approx(15.0 / 125.0, abs=1e-3)
    assert values["gap_mv_8"] == pytest.approx(1.0, abs=0.01)
    # the tap-side gates sit 1 mV below the parked VIN, itself PARK above the tap
    assert values["tap_shift_mv_8"] == pytest.approx(decision.PARK * 1e3 - 1.0, abs=0.01)
    assert values["decide_ns_8"] == pytest.approx(3.0, abs=0.06)
    assert values["peak_ma_15"] == pytest.approx(15.0)
    assert values["peak_ma_1"] == pytest.approx(1.0)


@pytest.mark.parametrize("kicks, worst", [({1: (0.030, 0.0), 15: (0.0, 0.010)}, 30.0),
                                          ({1: (0.0, 0.010), 15: (0.030, 0.0)}, 30.0)])
def test_vin_error_takes_the_worst_tap(kicks, worst):
    waves, plan = build(kicks=kicks)
    assert decision.figures(waves, plan, VDD)["vin_error_lsb"] == pytest.approx(worst / 125.0, abs=1e-3)


def test_a_wrong_code_counts():
    waves, plan = build(codes={3: 0, 6: 15})
    values = decision.figures(waves, plan, VDD)
    assert values["code_errors"] == 2
    assert values["code_3"] == 0


def test_parked_codes_are_not_judged():
    # VIN sits within 2 mV of the tap there, so either code is right
    waves, plan = build(codes={1: 0, 5: 7, 8: 14})
    values = decision.figures(waves, plan, VDD)
    assert values["code_errors"] == 0
    assert values["code_5"] == 7


@pytest.mark.parametrize("dip, kicks", [(0.010, (0.0, 0.0)), (-0.006, (0.004, 0.0))])
def test_drop_at_the_peak_current(dip, kicks):
    # a drop that lasts only while the plates' current flows is seen at the
    # peak and not at the decision
    waves, plan = build(dips={8: dip}, kicks={8: kicks})
    values = decision.figures(waves, plan, VDD)
    assert values["drop_mv_8"] == pytest.approx(-(dip + kicks[0]) * 1e3, abs=0.05)
    assert values["vin_change_mv_8"] == pytest.approx(-kicks[0] * 1e3, abs=0.05)
    assert values["peak_ma_8"] == pytest.approx(8.0)


def test_first_conversion_is_not_counted():
    waves, plan = build(codes={0: 9})
    assert decision.figures(waves, plan, VDD)["code_errors"] == 0


@pytest.mark.parametrize("gap, fails", [(1.9e-3, False), (2.1e-3, True), (-2.1e-3, True)])
def test_park_within_two_millivolts(gap, fails):
    waves, plan = build(gap=gap)
    if fails:
        with pytest.raises(DecisionError, match="not within"):
            decision.figures(waves, plan, VDD)
    else:
        values = decision.figures(waves, plan, VDD)
        assert values["gap_mv_1"] == pytest.approx(gap * 1e3, abs=0.01)
        # a tap below the parked VIN reads as a tap that sits low
        assert values["tap_shift_mv_1"] == pytest.approx((decision.PARK - gap) * 1e3, abs=0.01)


def test_stopped_transient_fails():
    waves, plan = build(stop=DELAY + 7.5 * PERIOD)
    with pytest.raises(DecisionError):
        decision.figures(waves, plan, VDD)


def test_no_decision_fails():
    waves, plan = build()
    waves["v(xdut.xslice8_s)"][:] = 0.0
    with pytest.raises(decision.KickbackError, match="did not decide"):
        decision.figures(waves, plan, VDD)


def test_missing_waveform_fails():
    waves, plan = build()
    del waves["gate_tap_15"]
    with pytest.raises(decision.KickbackError):
        decision.figures(waves, plan, VDD)


def test_plan_parks_and_flanks_each_tap():
    plan = decision.levels()
    assert len(plan) == 10 and plan[0] == plan[1]
    for k in decision.PARKED:
        tap = VREFN + k * LSB
        mine = sorted(level for level, _ in plan[1:] if abs(level - tap) < 0.03)
        assert mine == pytest.approx([tap - 0.025, tap + decision.PARK, tap + 0.025])


def test_fixture_windows_leave_the_edge_alone():
    # the fast path is off and the hold is held before every rising edge
    for n in range(1, 10):
        assert decision.fast_start(n) > DELAY + (n - 1) * PERIOD + PERIOD / 2
        assert DELAY + n * PERIOD - decision.FAST_BEFORE > decision.fast_start(n) + 20e-9
        assert decision.FAST_BEFORE > decision.TRACK_BEFORE > 0


def test_main_fails_without_its_inputs(tmp_path, capsys):
    assert decision.main(["--netlist", str(tmp_path / "none.spice"), "--header", "h", "--dir", str(tmp_path),
                          "--vdd", "3.3", "--read"]) == 1
    assert decision.main(["--vdd", "3.3", "--netlist", "", "--header", "", "--dir", ""]) == 1
    assert "decision:" in capsys.readouterr().err


def small_top(latches=True):
    from test_return_path import adc
    extra = "\n".join(f"R{k}s xslice{k}_s xslice{k}_s__a 1\nR{k}r xslice{k}_r xslice{k}_r__a 1" for k in decision.PARKED)
    return adc(taps=15, extra=extra if latches else "")


def test_probes_and_deck_name_the_parked_slices():
    found, units = decision.probes(small_top())
    assert found[8] == {"VIN": ["VIN__g8"], "tap": ["tap8__g"], "s": "xslice8_s", "r": "xslice8_r"}
    assert units == ["X0", "X1"]
    text, columns = decision.deck("header.spice", "cells.spice", found, units, decision.levels())
    assert "@r.xdut.x0.r1[i]" in text and "v(xdut.tap15__g)" in text
    assert columns[0] == "time" and "iplates" in columns


def test_deck_holds_the_step_to_half_a_nanosecond():
    found, units = decision.probes(small_top())
    text, _ = decision.deck("header.spice", "cells.spice", found, units, decision.levels())
    trans = [line.split() for line in text.splitlines() if line.startswith("tran ")]
    assert len(trans) == 1 and trans[0][4] == "0.5n"


def test_probes_fail_without_a_latch_node():
    with pytest.raises(decision.NetlistError, match="no node xslice1_s"):
        decision.probes(small_top(latches=False))
