"""Power bench on the stand-in"""
import math
import re

import pytest

from conftest import ROOT, figure, run_ngspice

BENCH = ROOT / "benches" / "power.sp"
STAND_IN = ROOT / "tests" / "cases" / "flash_adc_stand_in.sp"
FIGURES = ("idd_ua", "energy_pj", "vdda_ua", "vddd_ua", "vrefp_ua", "code_errors")
TRAN = "tran 0.5n $&tstop 0 2n"
INSTANCE = "XDUT vin vrefp vrefn clk"
SAVE = ".save i(vdda) i(vddd) i(vrefp) v(vin) v(d3) v(d2) v(d1) v(d0)"
FAILED = re.compile(r"power: conversion (\d+) vin (\S+) reads (\d+) ideal (\d+)$")

# hand calculation of the stand-in at 3.3 V and 10 MS/s
VDD = 3.3
PERIOD = 100e-9
VREFP_UA = 2.0 / 20e3 * 1e6
VDDD_UA = 258e-15 * VDD / PERIOD * 1e6
ENERGY_PJ = (2.65 * VREFP_UA * 1e-6 * PERIOD + 258e-15 * VDD ** 2) * 1e12

# The stand-in draws nothing from VDDA, so a bench-only 33 kOhm load there
# shows that VDDA is counted: 100 uA and 3.3 V x 100 uA x 100 ns = 33 pJ.
VDDA_LOAD = "RLOAD vdda 0 33k"
VDDA_UA = VDD / 33e3 * 1e6
VDDA_PJ = VDD * VDDA_UA * 1e-6 * PERIOD * 1e12


def bench(tmp_path, body, stand_in=STAND_IN):
    # put the supply, fclk and the stand-in under the title
    title, rest = BENCH.read_text().split("\n", 1)
    text = f"{title}\n.param vdd={VDD} fclk={1 / PERIOD:g}\n.include {stand_in}\n{body(rest)}"
    output = run_ngspice(text, tmp_path / "run")
    print(output[-600:])
    return {name: figure(output, name) for name in FIGURES}, output


def unchanged(rest):
    return rest


def with_load(rest):
    assert rest.count(INSTANCE) == 1
    return rest.replace(INSTANCE, f"{VDDA_LOAD}\n{INSTANCE}")


def stand_in_copy(tmp_path, old, new):
    """A copy of the stand-in with one piece of text replaced, written into tmp_path."""
    text = STAND_IN.read_text()
    assert text.count(old) == 1, old
    path = tmp_path / "flash_adc_changed.sp"
    path.write_text(text.replace(old, new))
    return path


def delayed(tmp_path, delay_ns):
    """A copy of the stand-in whose D bits follow the code through ideal delays in place of their RCs."""
    text = STAND_IN.read_text()
    for n in range(4):
        found = re.findall(rf"^RBIT{n} bit{n} D{n} \S+\nCBIT{n} D{n} VSSD \S+\n", text, re.M)
        assert len(found) == 1, f"RC of D{n}"

        # Drive a matched 50 Ohm line and double its far end onto the bit.
        line = (f"RSEND{n} bit{n} near{n} 50\n"
                f"TDELAY{n} near{n} VSSD far{n} VSSD Z0=50 TD={delay_ns}n\n"
                f"RFAR{n} far{n} VSSD 50\n"
                f"BDELAY{n} D{n} VSSD V = 2 * v(far{n}, VSSD)\n")
        text = text.replace(found[0], line)
    path = tmp_path / "flash_adc_delayed.sp"
    path.write_text(text)
    return path


def failed_conversions(output):
    """{conversion: (vin, code read, ideal code)} of the deck's lines for failing conversions."""
    failed = {}
    for line in output.splitlines():
        if line.startswith("power: conversion"):
            match = FAILED.match(line.strip())
            assert match, f"unread line: {line}"
            failed[int(match[1])] = (float(match[2]), int(match[3]), int(match[4]))
    return failed


@pytest.mark.parametrize("loaded", [False, True])
def test_figures_match_the_hand_calculation(tmp_path, loaded):
    found, _ = bench(tmp_path, with_load if loaded else unchanged)
    vdda = VDDA_UA if loaded else 0.0
    expected = {
        "idd_ua": VREFP_UA + VDDD_UA + vdda,
        "energy_pj": ENERGY_PJ + (VDDA_PJ if loaded else 0.0),
        "vdda_ua": vdda,
        "vddd_ua": VDDD_UA,
        "vrefp_ua": VREFP_UA,
        "code_errors": 0,
    }

    # compare each figure with its hand value
    for name, value in expected.items():
        print(f"{name}: printed {found[name]}, hand {value:.4f}")
        assert len(found[name]) == 1
        assert found[name][0] == pytest.approx(value, rel=0.02, abs=1e-3)


def test_run_cut_short_prints_no_figure(tmp_path):
    def short(rest):
        assert rest.count(TRAN) == 1
        return rest.replace(TRAN, "tran 0.5n 1u 0 2n")

    found, output = bench(tmp_path, short)
    print(f"figures of the short run: {found}")
    assert all(values == [] for values in found.values())
    assert "stopped at" in output


# The check reads the code 1 ns before the next rising edge, so a D bit that
# settles in the last ns of the period fails as well as one that settles
# after the next edge. The stand-in's bits step within the 1 ns CLK edge, up
# to about 0.5 ns after its 50 % point, so 98 ns leaves them settled about
# 0.5 ns before the read point. With a delay of a period or more, conversion
# 0 reads code 0 of the uncounted conversion before it, which is also its own.
@pytest.mark.parametrize("delay_ns, errors", [(98, 0), (99.5, 15), (100.5, 15)])
def test_late_d_bits_count_as_code_errors(tmp_path, delay_ns, errors):
    found, output = bench(tmp_path, unchanged, delayed(tmp_path, delay_ns))
    failed = failed_conversions(output)
    print(f"delay {delay_ns} ns: code_errors {found['code_errors']}, failing conversions {sorted(failed)}")
    assert found["code_errors"] == [errors]
    assert len(failed) == errors
    assert sorted(failed) == list(range(16 - errors, 16))


# D1 inverted is wrong in every code. D1 stuck low is wrong in the codes with
# bit 1 set, 2, 3, 6, 7, 10, 11, 14 and 15.
BBIT1 = "BBIT1 bit1 VSSD V = 2 * half * (floor(v(code) / 2) - 2 * floor(v(code) / 4))"
D1_FAULTS = {
    "inverted": ("BBIT1 bit1 VSSD V = 2 * half * (1 - floor(v(code) / 2) + 2 * floor(v(code) / 4))", 16),
    "stuck low": ("BBIT1 bit1 VSSD V = 0", 8),
}


@pytest.mark.parametrize("fault", D1_FAULTS)
def test_one_wrong_bit_gives_the_counted_errors(tmp_path, fault):
    line, errors = D1_FAULTS[fault]
    found, output = bench(tmp_path, unchanged, stand_in_copy(tmp_path, BBIT1, line))
    print(f"D1 {fault}: code_errors {found['code_errors']}, hand count {errors}")
    assert found["code_errors"] == [errors]
    assert len(failed_conversions(output)) == errors


def test_failing_conversions_match_a_second_calculation(tmp_path):
    found, output = bench(tmp_path, unchanged, stand_in_copy(tmp_path, BBIT1, D1_FAULTS["stuck low"][0]))
    failed = failed_conversions(output)

    # recompute the codes from the deck's own references
    deck = BENCH.read_text()
    vrefp = float(re.search(r"^\.param vrefp=(\S+)", deck, re.M)[1])
    vrefn = float(re.search(r"\bvrefn=(\S+)", deck)[1])
    lsb = (vrefp - vrefn) / 16
    centres = [vrefn + (k + 0.5) * lsb for k in range(16)]
    assert centres[0] == pytest.approx(0.7125)
    ideal = [min(15, max(0, math.floor((centre - vrefn) / lsb))) for centre in centres]
    read = [code & ~2 for code in ideal]
    expected = {k: (read[k], ideal[k]) for k in range(16) if read[k] != ideal[k]}

    # compare each failing conversion, the last one read at 1704.5 ns included
    for k, (vin, code, deck_ideal) in sorted(failed.items()):
        print(f"conversion {k}: vin {vin:.4f} centre {centres[k]:.4f}, deck {code} of {deck_ideal}, "
              f"second calculation {expected.get(k)}")
        assert abs(vin - centres[k]) < lsb / 2
        assert math.floor((vin - vrefn) / lsb) == deck_ideal
    assert {k: (code, deck_ideal) for k, (_, code, deck_ideal) in failed.items()} == expected
    assert 15 in expected
    assert found["code_errors"] == [len(expected)]


@pytest.mark.parametrize("node", ["vin", "d0"])
def test_unsaved_wave_prints_no_code_errors(tmp_path, node):
    def unsaved(rest):
        assert rest.count(SAVE) == 1
        return rest.replace(SAVE, SAVE.replace(f" v({node})", ""))

    found, output = bench(tmp_path, unsaved)
    print(f"figures without v({node}): {found}")
    assert found["code_errors"] == []
    assert len(found["idd_ua"]) == 1
    assert f"v({node}) is not in the saved waves" in output
