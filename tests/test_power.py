"""Power bench on the stand-in"""
import pytest

from conftest import ROOT, figure, run_ngspice

BENCH = ROOT / "benches" / "power.sp"
STAND_IN = ROOT / "tests" / "cases" / "flash_adc_stand_in.sp"
FIGURES = ("idd_ua", "energy_pj", "vdda_ua", "vddd_ua", "vrefp_ua")
TRAN = "tran 0.5n $&tstop 0 2n"
INSTANCE = "XDUT vin vrefp vrefn clk"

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


def bench(tmp_path, body):
    # put the supply, fclk and the stand-in under the title
    title, rest = BENCH.read_text().split("\n", 1)
    text = f"{title}\n.param vdd={VDD} fclk={1 / PERIOD:g}\n.include {STAND_IN}\n{body(rest)}"
    output = run_ngspice(text, tmp_path / "run")
    print(output[-600:])
    return {name: figure(output, name) for name in FIGURES}, output


def with_load(rest):
    assert rest.count(INSTANCE) == 1
    return rest.replace(INSTANCE, f"{VDDA_LOAD}\n{INSTANCE}")


@pytest.mark.parametrize("loaded", [False, True])
def test_figures_match_the_hand_calculation(tmp_path, loaded):
    found, _ = bench(tmp_path, with_load if loaded else (lambda rest: rest))
    vdda = VDDA_UA if loaded else 0.0
    expected = {
        "idd_ua": VREFP_UA + VDDD_UA + vdda,
        "energy_pj": ENERGY_PJ + (VDDA_PJ if loaded else 0.0),
        "vdda_ua": vdda,
        "vddd_ua": VDDD_UA,
        "vrefp_ua": VREFP_UA,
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
