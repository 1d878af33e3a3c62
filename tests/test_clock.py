"""Clock load and clock bench"""
import math
import re
import shutil
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT, figure, run_ngspice
from lyncor.studies import clock_load
from lyncor.studies.clock_load import LoadError

VDD = 3.3
BENCH = ROOT / "benches" / "clock.sp"
EPSILON = 8.854e-12

TOY_SLICE = """* toy slice
.subckt adc_slice VIN VREF CLK T VDDD VSSD
X0 out CLK__label5xt1 VDDD VDDD sg13_hv_pmos ad=0.17p w=0.5u l=0.4u pre_layout=0
X1 tail CLK VSSD VSSD sg13_hv_nmos ad=0.68p pd=4.68u
+ w=2u l=0.45u pre_layout=0
X2 T out VSSD VSSD sg13_hv_nmos w=1u l=0.45u pre_layout=0
Rw1 CLK CLK__label5xt1 34.3
C0 CLK VSSD 2f
C1 out CLK__label5xt1 1.5e-15
C2 CLK CLK__label5xt1 9f
C3 out VSSD 7f
.ends adc_slice
"""


def write(path, text):
    path.write_text(text)
    return path


# static sum on CLK

def test_static_sum_matches_hand_calculation(tmp_path):
    capacitors, devices = clock_load.read_netlist(write(tmp_path / "slice.spice", TOY_SLICE))

    # C0 and C1 leave CLK; C2 joins two CLK pieces and C3 never touches CLK
    assert clock_load.wiring_capacitance(capacitors) == pytest.approx(3.5e-15, rel=1e-9)

    # Cox W (L + 2 lov), lov less the extracted share; X2's gate is not on CLK
    nmos = 3.9 * EPSILON / 7.4256e-9 * 2e-6 * (0.45e-6 + 2 * 53.866e-9)
    pmos = 3.9 * EPSILON / 6.945e-9 * 0.5e-6 * (0.4e-6 + 2 * 10.71e-9)
    assert nmos == pytest.approx(5.187e-15, rel=1e-3)
    assert pmos == pytest.approx(1.0477e-15, rel=1e-3)
    assert clock_load.gate_capacitance(devices) == pytest.approx(nmos + pmos, rel=1e-6)


@pytest.mark.parametrize("text, message", [
    (TOY_SLICE.replace("C0 CLK VSSD 2f", "C0 CLK VSSD 2q"), "not a number"),
    (TOY_SLICE.replace("C0 CLK VSSD 2f", "C0 CLK VSSD"), "too short"),
    (TOY_SLICE.replace(" w=0.5u", ""), "without"),
    (TOY_SLICE.replace(".subckt", "*"), "no subcircuit"),
    ("\n".join(line for line in TOY_SLICE.splitlines() if not line.startswith("C")), "0 capacitors"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(LoadError, match=message):
        clock_load.read_netlist(write(tmp_path / "slice.spice", text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(LoadError, match="no netlist"):
        clock_load.read_netlist(tmp_path / "none.spice")


def test_no_gate_on_clk_fails(tmp_path):
    _, devices = clock_load.read_netlist(write(tmp_path / "slice.spice", TOY_SLICE.replace("CLK", "CLOCK")))
    with pytest.raises(LoadError, match="no gate"):
        clock_load.gate_capacitance(devices)


# simulated charge

def charge(tmp_path, body):
    netlist = f".subckt adc_slice VIN VREF CLK T VDDD VSSD\n{body}\n.ends\n"
    deck = clock_load.charge_deck(f".param vdd={VDD}", netlist)
    return clock_load.charge_capacitance(run_ngspice(deck, tmp_path / "run"))


def test_charge_of_linear_capacitors(tmp_path):
    rise, fall = charge(tmp_path, "C1 CLK VSSD 10f\nC2 CLK VDDD 5f")
    assert rise == pytest.approx(15e-15, rel=0.005)
    assert fall == pytest.approx(15e-15, rel=0.005)


@pytest.mark.parametrize("up, down", [(20e-15, 10e-15), (10e-15, 20e-15)])
def test_charge_keeps_each_edge_apart(tmp_path, up, down):
    rise, fall = charge(tmp_path, f"BLOAD CLK VSSD I = '{up} * max(ddt(v(CLK)), 0) + {down} * min(ddt(v(CLK)), 0)'")
    assert (rise, fall) == (pytest.approx(up, rel=0.005), pytest.approx(down, rel=0.005))


@pytest.mark.parametrize("ohms, fails", [("330meg", True), ("660meg", False)])
def test_dc_path_on_clk(tmp_path, ohms, fails):
    # 10 nA into 50 ns is 1.5 % of the charge, 5 nA 0.75 %, against a 1 % bound
    body = f"C1 CLK VSSD 10f\nR1 CLK VSSD {ohms}"
    if fails:
        with pytest.raises(LoadError, match="still flows"):
            charge(tmp_path, body)
    else:
        rise, _ = charge(tmp_path, body)
        assert rise == pytest.approx(10e-15, rel=0.02)


def test_failed_charge_run_fails(tmp_path):
    with pytest.raises(LoadError, match="printed no"):
        charge(tmp_path, "XMISSING CLK VSSD no_such_cell")


# top wiring

def test_kit_rules_and_wire_per_pitch():
    rules = clock_load.read_tech()
    assert rules["typ"][("resist", "metal2")] == pytest.approx(0.088)
    assert rules["wcs"][("resist", "metal2")] == pytest.approx(0.103)
    assert rules["bcs"][("resist", "metal2")] == pytest.approx(0.073)
    assert rules["typ"][("defaultsidewall", "metal2")] == (40.981, -0.033)
    assert rules["wcs"][("defaultareacap", "metal2")] == pytest.approx(19.561)

    # 18 um of 1 um Metal2 between neighbours at 1 um, and 14.73 um of 0.5 um Metal4 over Metal3
    wire = clock_load.wire_per_pitch(rules["typ"], {"pitch": 18.0, "branch": 14.73})
    assert wire["spine_r"] == pytest.approx(0.088 * 18, rel=1e-6)
    assert wire["spine_c"] == pytest.approx(1e-18 * 18 * (18.180 + 2 * 34.798 + 2 * 40.981 / 0.967), rel=1e-6)
    assert wire["branch_c"] == pytest.approx(1e-18 * 14.73 * (67.225 * 0.5 + 2 * 49.537), rel=1e-6)
    assert 1e15 * wire["spine_c"] == pytest.approx(3.106, abs=0.001)


def test_tech_without_a_rule_fails(tmp_path):
    text = clock_load.EXTRACT_TECH.read_text()
    broken = re.sub(r"(?m)^ defaultsidewall +allm2 metal2 .*$", "", text)
    with pytest.raises(LoadError, match="defaultsidewall"):
        clock_load.read_tech(write(tmp_path / "extract.tech", broken))
    with pytest.raises(LoadError, match="no tech file"):
        clock_load.read_tech(tmp_path / "none.tech")


def magic_wire(folder, neighbours):
    """Capacitance of a 270 um Metal2 wire of 1 um, in F, as Magic extracts it with the kit's rules."""
    folder.mkdir()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wire")
    metal2, text = layout.layer(10, 0), layout.layer(10, 25)
    for name, x in [("CLK", 0.0)] + ([("N0", -2.0), ("N1", 2.0)] if neighbours else []):
        cell.shapes(metal2).insert(db.DBox(x, 0, x + 1.0, 270.0))
        cell.shapes(text).insert(db.DText(name, x + 0.5, 0.1))
    layout.write(str(folder / "wire.gds"))
    (folder / "extract.tcl").write_text(
        "gds read wire.gds\nload wire\nselect top cell\nextract style ngspice()\nextract all\n"
        "ext2spice cthresh 0\next2spice rthresh 0\next2spice -o wire.spice\nquit -noprompt\n")
    rc = clock_load.KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "extract.tcl"], cwd=folder,
                   capture_output=True, text=True, timeout=120)
    total = 0.0
    for line in (folder / "wire.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C") and "CLK" in fields[1:3]:
            total += clock_load.spice_number(fields[3])
    return total


def test_spine_rule_against_magic(tmp_path):
    assert shutil.which("magic"), "Magic is not installed, so the rule cannot be checked"
    rules = clock_load.read_tech()["typ"]

    # a lone wire: area and fringe, as Magic has it
    lone = magic_wire(tmp_path / "lone", False)
    assert lone == pytest.approx(1e-18 * 270 * clock_load.spine_capacitance(rules, 1.0), rel=0.02)

    # between neighbours the estimate must not read low
    flanked = magic_wire(tmp_path / "flanked", True)
    estimate = 1e-18 * 270 * clock_load.spine_capacitance(rules, 1.0, 1.0)
    print(f"flanked wire: Magic {1e15 * flanked:.2f} fF, estimate {1e15 * estimate:.2f} fF")
    assert flanked < estimate < 2 * flanked


# layout geometry

def write_gds(path, labels, box):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
    for name, x, y in labels:
        cell.shapes(layout.layer(8, 25)).insert(db.DText(name, x, y))
    layout.write(str(path))
    return path


def geometry(tmp_path, taps=None, slice_height=17.0):
    taps = taps or [(f"TAP{k}", 4.75, 18.0 * k) for k in range(1, 16)]
    ladder = write_gds(tmp_path / "ladder.gds", taps, (0, 0, 6, 300))
    piece = write_gds(tmp_path / "slice.gds", [("CLK", 0.0, 10.5)], (-10.0, 0, 13.5, slice_height))
    return ladder, piece


@pytest.mark.parametrize("height", [17.0, 18.0])
def test_pitch_and_branch_from_the_layouts(tmp_path, height):
    result = clock_load.read_geometry(*geometry(tmp_path, slice_height=height))
    assert result["pitch"] == pytest.approx(18.0)
    assert result["height"] == pytest.approx(height)
    assert result["branch"] == pytest.approx(13.5 + clock_load.BRANCH_GAP)


@pytest.mark.parametrize("change, message", [
    ("off_pitch", "one pitch"), ("no_tap", "no label TAP7"), ("tall", "above the"), ("no_file", "no layout"),
])
def test_bad_layout_fails(tmp_path, change, message):
    taps = [(f"TAP{k}", 4.75, 18.0 * k + (0.01 if change == "off_pitch" and k == 9 else 0)) for k in range(1, 16)]
    if change == "no_tap":
        taps = [tap for tap in taps if tap[0] != "TAP7"]
    ladder, piece = geometry(tmp_path, taps, 18.01 if change == "tall" else 17.0)
    if change == "no_file":
        piece.unlink()
    with pytest.raises(LoadError, match=message):
        clock_load.read_geometry(ladder, piece)


@pytest.mark.parametrize("up, down", [(12, 16), (16, 12)])
def test_column_takes_the_larger_edge_and_wcs_wiring(tmp_path, capsys, up, down):
    ladder, piece = geometry(tmp_path)
    load = f"BLOAD CLK VSSD I = '{up}f * max(ddt(v(CLK)), 0) + {down}f * min(ddt(v(CLK)), 0)'"
    netlist = write(tmp_path / "stand_in.spice", TOY_SLICE.replace("C3 out VSSD 7f", "C3 out VSSD 7f\n" + load))
    status = clock_load.main(["--netlist", str(netlist), "--ladder", str(ladder), "--slice", str(piece),
                              "--corner", "tt"])
    output = capsys.readouterr().out
    assert status == 0

    # the toy's own devices and wiring load both edges alike
    rise, fall = figure(output, "clk_rise_tt_ff")[0], figure(output, "clk_fall_tt_ff")[0]
    assert fall - rise == pytest.approx(down - up, abs=0.3)
    charge = figure(output, "clk_charge_tt_ff")[0]
    assert charge == max(rise, fall)
    tap = figure(output, "tap_ff")[0]
    assert tap == pytest.approx(charge + figure(output, "wire_c_wcs_ff")[0], abs=0.01)
    assert figure(output, "column_ff")[0] == pytest.approx(15 * tap, rel=1e-3)


def test_missing_input_makes_the_script_fail(tmp_path, capsys):
    ladder, piece = geometry(tmp_path)
    status = clock_load.main(["--netlist", str(tmp_path / "none.spice"), "--ladder", str(ladder),
                              "--slice", str(piece)])
    assert status == 1
    assert "no netlist" in capsys.readouterr().err


# clock bench

def deck_parameters():
    values = {}
    for line in BENCH.read_text().splitlines():
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)=([^\s']+)", line):
                values[name] = value
    return {name: clock_load.spice_number(value) for name, value in values.items()
            if name in ("fclk", "tedge", "rwire", "cwire", "cslice")}


def stand_in(up="1k", down="1k", level=1.0, inverted=False, stuck=False):
    """Switches to a rail at VDD times level and to ground, closed at 60 % of CLK's swing."""
    rising, falling = ("VDDD CLK", "CLK VSSD") if inverted else ("CLK VSSD", "VDDD CLK")
    pull_up = "" if stuck else f"SUP top SLICE_CLK {rising} up"
    return f""".subckt clock_buffer CLK SLICE_CLK VDDD VSSD
ETOP top VSSD VDDD VSSD {level}
{pull_up}
SDOWN SLICE_CLK VSSD {falling} down
.ends
.model up sw vt={0.6 * VDD} vh=0 ron={up} roff=1e12
.model down sw vt={0.6 * VDD} vh=0 ron={down} roff=1e12
"""


def bench(tmp_path, buffer):
    title, body = BENCH.read_text().split("\n", 1)
    output = run_ngspice(f"{title}\n.param vdd={VDD}\n{buffer}\n{body}", tmp_path / "bench")
    return {name: figure(output, name) for name in ("rise_ns", "fall_ns", "edge_ns", "delay_ns")}


def elmore(drive):
    """Far-end time constant of the deck's 15 sections behind a drive resistance, in ns."""
    values = deck_parameters()
    tap = values["cslice"] + values["cwire"]
    return 1e9 * (drive * 15 * tap + values["rwire"] * tap * sum(range(1, 16)))


def test_bench_matches_hand_calculation(tmp_path):
    result = bench(tmp_path, stand_in())
    tau = elmore(1e3)

    # single pole: 10-90 % in ln 9 tau; 50 % in ln 2 tau after the switch, 0.1 edge after CLK's 50 %
    assert result["rise_ns"][0] == pytest.approx(math.log(9) * tau, rel=0.03)
    assert result["fall_ns"][0] == pytest.approx(math.log(9) * tau, rel=0.03)
    delay = math.log(2) * tau + 0.1 * 1e9 * deck_parameters()["tedge"]
    assert result["delay_ns"][0] == pytest.approx(delay, rel=0.03)


@pytest.mark.parametrize("up, down", [("1k", "2k"), ("2k", "1k")])
def test_bench_takes_the_slower_edge(tmp_path, up, down):
    result = bench(tmp_path, stand_in(up, down))
    rise, fall, edge = result["rise_ns"][0], result["fall_ns"][0], result["edge_ns"][0]
    assert max(rise, fall) / min(rise, fall) == pytest.approx(2, rel=0.05)
    assert edge == max(rise, fall)
    assert (rise > fall) == (up == "2k")


@pytest.mark.parametrize("level, printed", [(0.89, False), (0.91, True)])
def test_bench_needs_the_90_percent_level(tmp_path, level, printed):
    result = bench(tmp_path, stand_in(level=level))
    assert bool(result["edge_ns"]) == printed
    if printed:
        # from 10 % to 90 % of VDD on the way to 91 %
        assert result["rise_ns"][0] == pytest.approx(math.log(81) * elmore(1e3), rel=0.03)


@pytest.mark.parametrize("up, printed", [("85k", False), ("60k", True)])
def test_bench_needs_the_rise_within_the_high_phase(tmp_path, up, printed):
    # 90 % at about 59 ns and 42 ns after the rising edge, against 50 ns of high phase
    result = bench(tmp_path, stand_in(up=up))
    assert bool(result["edge_ns"]) == printed
    assert bool(result["delay_ns"]) == printed


@pytest.mark.parametrize("case", ["inverted", "stuck"])
def test_bench_prints_nothing_for_a_broken_buffer(tmp_path, case):
    result = bench(tmp_path, stand_in(inverted=case == "inverted", stuck=case == "stuck"))
    assert result == {"rise_ns": [], "fall_ns": [], "edge_ns": [], "delay_ns": []}
