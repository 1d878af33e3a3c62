"""Ramp bench figures"""
import math
from pathlib import Path

import numpy as np
import pytest

from conftest import ROOT, write_waves
from lyncor.analysis import ramp, ramp_plot
from lyncor.analysis.command import run_ngspice

STAND_IN = ROOT / "tests" / "cases" / "flash_adc_stand_in.sp"
VDD = 3.3
LSB = 0.125
IDEAL = [0.65 + k * LSB for k in range(1, 16)]


def rows_for(levels, per_code=4, low=0.70, high=2.60):
    """Code file rows of an ideal ramp through an ADC with the given transition levels."""
    step = LSB / per_code
    count = ramp.samples(per_code, low, high)
    rows = []
    for n in range(count + 1):
        vin = low + (n - 0.5) * step
        rows.append((n, vin, vin, sum(vin >= level for level in levels)))
    return rows


def moved(shifts, per_code=4, low=0.70, high=2.60):
    """Rows with transitions k moved by shifts[k] volts."""
    levels = [level + shifts.get(k, 0.0) for k, level in enumerate(IDEAL, start=1)]
    return rows_for(levels, per_code, low, high)


def linearity(rows):
    hits = ramp.histogram(row[3] for row in rows[1:])
    print(f"hits {list(hits)}")
    return ramp.linearity(hits)


def write_codes(path, rows):
    lines = ["conversion source vin code"] + [f"{n} {source:.6g} {vin:.6g} {code}" for n, source, vin, code in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_ramp_reads_no_error():
    dnl, inl = linearity(rows_for(IDEAL))
    assert np.max(np.abs(dnl)) == 0.0
    assert np.max(np.abs(inl)) == 0.0


def test_missing_code_reads_minus_one():
    # transitions 5 and 6 together: code 5 gets no hit, and 13 codes share 56 hits
    dnl, _ = linearity(moved({5: LSB}))
    print(f"dnl {np.round(dnl, 4)}")
    assert dnl[4] == pytest.approx(-1.0)
    assert np.max(np.abs(dnl)) == pytest.approx(1.0)


def test_half_lsb_passes_and_more_fails():
    # H = 16: transition 4 up by half a code, so code 3 reads 24 hits and code 4 reads 8
    step = LSB / 16
    dnl, _ = linearity(moved({4: LSB / 2}, per_code=16, low=0.525, high=2.775))
    assert dnl[2] == pytest.approx(0.5) and dnl[3] == pytest.approx(-0.5)
    assert np.max(np.abs(dnl)) == pytest.approx(0.5)
    # one sample more: 25 and 7 hits
    dnl, _ = linearity(moved({4: LSB / 2 + step}, per_code=16, low=0.525, high=2.775))
    assert np.max(np.abs(dnl)) == pytest.approx(9 / 16)


@pytest.mark.parametrize("order", ["wider first", "wider last"])
def test_larger_of_two_wide_codes(order):
    # H = 16: codes 3 and 9 widened by 6 and 3 samples, or 3 and 6, by moving
    # every transition above them up. Codes 1 to 14 then hold 224 + 9 hits, a
    # mean of 233 / 14, and the wider code reads 22 / (233 / 14) - 1.
    step = LSB / 16
    widths = (6, 3) if order == "wider first" else (3, 6)
    shifts = {k: (widths[0] * step if k > 3 else 0) + (widths[1] * step if k > 9 else 0) for k in range(1, 16)}
    dnl, _ = linearity(moved(shifts, per_code=16, low=0.525, high=2.775))
    print(f"dnl {np.round(dnl, 4)}")
    assert np.max(np.abs(dnl)) == pytest.approx(22 / (233 / 14) - 1)
    assert int(np.argmax(np.abs(dnl))) + 1 == (3 if order == "wider first" else 9)


def test_inl_by_hand():
    # H = 4: transition 4 one sample up, transition 11 one sample down.
    # Codes 3 and 11 read 5 hits, codes 4 and 10 read 3, and the mean stays 4.
    # DNL is +0.25 at 3, -0.25 at 4, -0.25 at 10 and +0.25 at 11, so
    # transition 4 sits +0.25 LSB and transition 11 -0.25 LSB from its place.
    step = LSB / 4
    dnl, inl = linearity(moved({4: step, 11: -step}))
    print(f"inl {np.round(inl, 4)}")
    expected = np.zeros(15)
    expected[3] = 0.25
    expected[10] = -0.25
    assert dnl[2] == pytest.approx(0.25) and dnl[9] == pytest.approx(-0.25)
    assert inl == pytest.approx(expected)


def test_inl_bow_by_hand():
    # H = 16: transitions 5 to 11 each 2 samples up, a bow of 2/16 LSB
    step = LSB / 16
    shifts = {k: 2 * step for k in range(5, 12)}
    dnl, inl = linearity(moved(shifts, per_code=16, low=0.525, high=2.775))
    print(f"dnl {np.round(dnl, 4)} inl {np.round(inl, 4)}")
    assert np.max(np.abs(inl)) == pytest.approx(2 / 16)
    assert inl[0] == 0.0 and inl[-1] == pytest.approx(0.0, abs=1e-12)


def test_end_codes_must_have_hits():
    rows = moved({1: -0.1})
    with pytest.raises(ramp.RampError):
        linearity(rows)


def test_offset_and_gain_from_the_sampled_vin():
    # transition 1 at 0.790 V (samples at 0.778 and 0.809), transition 15 at 2.50 V (2.497 and 2.528)
    rows = moved({1: 0.015, 15: -0.025})
    first, last = ramp.transitions(rows)
    print(f"transitions {first:.5f} V and {last:.5f} V")
    assert first == pytest.approx((0.778125 + 0.809375) / 2)
    assert last == pytest.approx((2.496875 + 2.528125) / 2)


# code file

def test_code_file_round_trip(tmp_path):
    rows = rows_for(IDEAL)
    read = ramp.read_codes(write_codes(tmp_path / "codes.txt", rows), len(rows) - 1)
    assert [row[3] for row in read] == [row[3] for row in rows]


@pytest.mark.parametrize("damage", ["missing", "empty", "header", "word", "short row", "code 16",
                                    "fraction", "out of order", "stopped early"])
def test_damaged_code_file_fails(tmp_path, damage):
    rows = rows_for(IDEAL)
    path = write_codes(tmp_path / "codes.txt", rows)
    lines = path.read_text().splitlines()
    if damage == "missing":
        path.unlink()
    elif damage == "empty":
        path.write_text("")
    elif damage == "header":
        path.write_text("\n".join(lines[1:]))
    elif damage == "word":
        lines[5] = lines[5].replace(lines[5].split()[2], "oops")
        path.write_text("\n".join(lines))
    elif damage == "short row":
        lines[5] = " ".join(lines[5].split()[:3])
        path.write_text("\n".join(lines))
    elif damage == "code 16":
        lines[5] = " ".join(lines[5].split()[:3] + ["16"])
        path.write_text("\n".join(lines))
    elif damage == "fraction":
        lines[5] = " ".join(lines[5].split()[:3] + ["1.5"])
        path.write_text("\n".join(lines))
    elif damage == "out of order":
        lines[5], lines[6] = lines[6], lines[5]
        path.write_text("\n".join(lines))
    elif damage == "stopped early":
        path.write_text("\n".join(lines[:30]))
    print(f"damage {damage}")
    with pytest.raises(ramp.RampError):
        ramp.read_codes(path, len(rows) - 1)


# timing

PERIOD = 100e-9
STEP = 0.05e-9


def clock_waves(conversions):
    """CLK crossing VDD/2 at 5.5 ns + n * 100 ns, D bits low."""
    time = np.arange(0, (conversions + 1) * PERIOD, STEP)
    phase = (time - 5.5e-9) % PERIOD
    clk = np.where((time >= 5.5e-9) & (phase < PERIOD / 2), VDD, 0.0)
    waves = {"time": time, "v(clk)": clk, "v(vin)": np.full_like(time, 1.0)}
    for bit in ramp.BITS:
        waves[bit] = np.zeros_like(time)
    return waves


def switch(waves, bit, moment, high):
    waves[bit][waves["time"] >= moment] = VDD if high else 0.0


def edge(n):
    return 5.5e-9 + n * PERIOD


def test_t_valid_and_t_hold_from_the_rising_edge():
    waves = clock_waves(4)
    # conversion 1: D0 rises 12 ns and D3 rises 30 ns after the rising edge
    switch(waves, "v(d0)", edge(1) + 12e-9, True)
    switch(waves, "v(d3)", edge(1) + 30e-9, True)
    # conversion 2: D0 falls 8 ns after its rising edge, 42 ns before the falling edge would say
    switch(waves, "v(d0)", edge(2) + 8e-9, False)
    edges, crossing = ramp.timing(waves, VDD, 3)
    print(f"crossings {crossing}")
    t_valid = max(pair[1] for pair in crossing if pair) * 1e9
    t_hold = min(pair[0] for pair in crossing if pair) * 1e9
    assert t_valid == pytest.approx(30.0, abs=0.06)
    assert t_hold == pytest.approx(8.0, abs=0.06)
    assert crossing[2] is None


@pytest.mark.parametrize("order", ["later first", "later last"])
def test_t_valid_takes_the_slower_conversion(order):
    waves = clock_waves(3)
    delays = (40e-9, 25e-9) if order == "later first" else (25e-9, 40e-9)
    switch(waves, "v(d1)", edge(1) + delays[0], True)
    switch(waves, "v(d1)", edge(2) + delays[1], False)
    _, crossing = ramp.timing(waves, VDD, 2)
    assert max(pair[1] for pair in crossing) * 1e9 == pytest.approx(40.0, abs=0.06)
    assert min(pair[0] for pair in crossing) * 1e9 == pytest.approx(25.0, abs=0.06)


def test_swapped_clock_edge_changes_t_valid():
    # the same D change timed from an inverted clock reads 50 ns less
    waves = clock_waves(3)
    switch(waves, "v(d2)", edge(1) + 60e-9, True)
    _, crossing = ramp.timing(waves, VDD, 2)
    assert crossing[0][1] * 1e9 == pytest.approx(60.0, abs=0.06)
    waves["v(clk)"] = VDD - waves["v(clk)"]
    _, swapped = ramp.timing(waves, VDD, 2)
    print(f"rising edge {crossing[0]}, falling edge {swapped}")
    assert all(pair is None or abs(pair[1] * 1e9 - 60.0) > 1 for pair in swapped)


@pytest.mark.xfail(strict=True, reason="listed miss: a D crossing after the next rising edge is counted "
                   "to the next conversion, so a conversion slower than a period reads fast; the power "
                   "bench's row power_code_errors catches that case (doc/adc_top.md)")
def test_crossing_after_the_next_edge_reads_slow():
    waves = clock_waves(3)
    switch(waves, "v(d3)", edge(1) + 105e-9, True)
    _, crossing = ramp.timing(waves, VDD, 2)
    assert max(pair[1] for pair in crossing if pair) * 1e9 > 100.0


def test_timing_needs_the_clock_edges():
    waves = clock_waves(2)
    with pytest.raises(ramp.RampError):
        ramp.timing(waves, VDD, 5)


# the deck on the stand-in

def stand_in_run(folder, netlist=STAND_IN, per_code=4, low=0.70, high=2.60):
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3 fclk=1e7\n")
    text = ramp.deck(ramp.DECK.read_text(), header, netlist, per_code, low, high)
    run_ngspice(folder, "ramp.sp", text, ramp.RampError)
    return folder


def main_figures(folder, capsys, per_code=4, low=0.70, high=2.60):
    capsys.readouterr()
    status = ramp.main(["--read", "--dir", str(folder), "--vdd", "3.3", "--per-code", str(per_code),
                        "--low", str(low), "--high", str(high), "--trtol", "1"])
    printed = capsys.readouterr()
    values = {}
    for line in printed.out.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name] = float(value)
    print(printed.out + printed.err)
    return status, values


def test_stand_in_against_the_hand_calculation(tmp_path, capsys):
    folder = stand_in_run(tmp_path / "run")
    status, values = main_figures(folder, capsys)
    assert status == 0
    assert values["dnl_lsb"] == 0.0 and values["inl_lsb"] == 0.0
    # D3 follows through 20 kOhm into 1 pF plus the bench's 50 fF, D0 through 5 kOhm
    assert values["t_valid_ns"] == pytest.approx(20e3 * 1.05e-12 * math.log(2) * 1e9, abs=0.05)
    assert values["t_hold_ns"] == pytest.approx(5e3 * 1.05e-12 * math.log(2) * 1e9, abs=0.05)
    # the second measurement: ngspice's measure of the same conversion
    assert values["t_valid_measured_ns"] == pytest.approx(values["t_valid_same_ns"], abs=ramp.SAME_NS)
    # samples lie 3.1 mV above each ideal transition, so transition 1 reads half a step low
    assert values["offset_lsb"] == pytest.approx(-0.1, abs=0.01)
    assert values["gain_error_lsb"] == pytest.approx(0.0, abs=0.01)
    assert values["conversions"] == 61
    assert values["code_reversals"] == 0


def test_reversed_bits_show_as_reversals(tmp_path, capsys):
    netlist = tmp_path / "reversed.sp"
    text = STAND_IN.read_text().replace(".subckt flash_adc VIN VREFP VREFN CLK D3 D2 D1 D0",
                                        ".subckt flash_adc VIN VREFP VREFN CLK D0 D1 D2 D3")
    assert text != STAND_IN.read_text()
    netlist.write_text(text)
    folder = stand_in_run(tmp_path / "run", netlist)
    status, values = main_figures(folder, capsys)
    # every code still gets its four hits, so only the order shows the fault
    assert status == 0 and values["dnl_lsb"] == 0.0
    assert values["code_reversals"] >= 7


@pytest.mark.parametrize("codes, count", [([0, 1, 1, 2, 3], 0), ([0, 2, 1, 3], 1), ([0, 1, 3, 2, 2, 1], 2)])
def test_reversals(codes, count):
    assert ramp.reversals(codes) == count


def test_columns_are_read_by_name(tmp_path, capsys):
    folder = stand_in_run(tmp_path / "run")
    _, values = main_figures(folder, capsys)
    waves = ramp.load(folder / ramp.WAVES, ramp.COLUMNS)
    reordered = ["v(d0)", "v(vin)", "v(d2)", "v(clk)", "v(d3)", "v(d1)"]
    write_waves(folder / ramp.WAVES, waves, ["time"] + reordered, digits=9)
    _, again = main_figures(folder, capsys)
    assert again["t_valid_ns"] == pytest.approx(values["t_valid_ns"], abs=0.01)


@pytest.mark.parametrize("name", [ramp.CODE_FILE, ramp.WAVES, ramp.MEASURED])
def test_missing_file_prints_no_figure(tmp_path, capsys, name):
    folder = stand_in_run(tmp_path / "run")
    (folder / name).unlink()
    status, values = main_figures(folder, capsys)
    assert status != 0 and not values


def test_stopped_run_prints_no_figure(tmp_path, capsys):
    folder = tmp_path / "run"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(".param vdd=3.3 fclk=1e7\n")
    text = ramp.deck(ramp.DECK.read_text(), header, STAND_IN, 4, 0.70, 2.60)
    # stop the transient 30 conversions in
    text = text.replace("tran 0.5n $&tstop 0 2n", "tran 0.5n 3u 0 2n")
    run_ngspice(folder, "ramp.sp", text, ramp.RampError)
    status, values = main_figures(folder, capsys)
    assert status != 0 and not values


def test_measure_that_disagrees_fails(tmp_path, capsys):
    folder = stand_in_run(tmp_path / "run")
    conversion, start, last = (folder / ramp.MEASURED).read_text().split()
    (folder / ramp.MEASURED).write_text(f"{conversion} {start} {float(last) + 0.1e-9:.6g}\n")
    status, values = main_figures(folder, capsys)
    assert status != 0 and not values


def test_deck_needs_its_ramp_line():
    with pytest.raises(ramp.RampError):
        ramp.deck("* title\n.param vlow=1\n", Path("h"), Path("n"), 4, 0.7, 2.6)


def test_plots_of_a_run(tmp_path, capsys):
    folder = stand_in_run(tmp_path / "run")
    prefix = tmp_path / "ramp_stand_in"
    arguments = [str(folder), "--per-code", "4", "--low", "0.70", "--high", "2.60", "--title", "stand-in",
                 "--prefix", str(prefix)]
    assert ramp_plot.main(arguments) == 0
    for ending in ("_transfer.png", "_linearity.png"):
        assert Path(f"{prefix}{ending}").stat().st_size > 1000
    (folder / ramp.CODE_FILE).unlink()
    assert ramp_plot.main(arguments) != 0


@pytest.mark.parametrize("per_code, low, high", [(4, 0.70, 2.60), (16, 0.525, 2.775), (8, 0.70, 2.60)])
def test_configured_ramps_are_accepted(per_code, low, high):
    ramp.check_ramp(per_code, low, high)


@pytest.mark.parametrize("per_code, low, high", [(4, 0.524, 2.60), (4, 0.70, 2.776), (0, 0.70, 2.60),
                                                 (4, 2.60, 0.70)])
def test_ramps_past_the_limits_fail(per_code, low, high):
    with pytest.raises(ramp.RampError):
        ramp.check_ramp(per_code, low, high)
