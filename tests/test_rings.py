"""Guard-ring generators and the guard-ring check"""
import subprocess
import sys

import pya
import pytest

from conftest import run_layout
from lyncor.checks import rings as check
from lyncor.layout import rings
from lyncor.layout.primitives import ACTIV, CONT, CONT_SIZE, GATPOLY, METAL1, NWELL, PSD

SIZES = rings.load_sizes(rings.SIZES)
GRID = 0.005
EXPECT = {"ring_pplus": ["pplus=1", "nwell=0"], "ring_nwell": ["pplus=0", "nwell=1"], "ring_double": ["pplus=1", "nwell=1"]}


def build(tmp_path, name, *edits):
    """Draw a ring cell, apply each edit to its rings, and write it to tmp_path."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    drawn = {ring.kind: ring for ring in rings.draw(cell, name, SIZES)}
    for edit in edits:
        edit(cell, drawn)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(path, name, expect, capsys):
    """Exit code and printed lines of the check run in-process."""
    arguments = [str(path), "--cell", name]
    for item in expect:
        arguments += ["--expect", item]
    code = check.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines), file=sys.stderr)
    return code, lines


def faults(lines):
    counts = [line for line in lines if line.startswith("faults = ")]
    assert len(counts) == 1, lines
    return int(counts[0].split("=")[1])


def erase(cell, layer, area):
    """Remove a layer's shapes inside a box, cutting those that cross its edge."""
    shapes = cell.shapes(cell.layout().layer(*layer))
    kept = pya.Region(shapes) - pya.Region(area.to_itype(cell.layout().dbu))
    shapes.clear()
    shapes.insert(kept)


def gap(kind, layer):
    """A cut one grid step wide across the bottom side of a ring, through one layer."""
    def edit(cell, drawn):
        ring = drawn[kind]
        x = ring.hole.center().x
        margin = ring.outer.bottom - ring.extent.bottom
        erase(cell, layer, pya.DBox(x, ring.extent.bottom - 0.1, x + GRID, ring.hole.bottom + margin))
    return edit


def band(ring, side):
    """A side of a ring's Activ, without the corner squares."""
    outer, hole = ring.outer, ring.hole
    return {
        "bottom": pya.DBox(hole.left, outer.bottom, hole.right, hole.bottom),
        "top": pya.DBox(hole.left, hole.top, hole.right, outer.top),
        "left": pya.DBox(outer.left, hole.bottom, hole.left, hole.top),
        "right": pya.DBox(hole.right, hole.bottom, outer.right, hole.top),
    }[side]


def bare(kind, side, layer=CONT):
    def edit(cell, drawn):
        erase(cell, layer, band(drawn[kind], side))
    return edit


def unlabel(cell, drawn):
    cell.shapes(cell.layout().layer(METAL1[0], 25)).clear()


def single_contact(kind, overhang):
    """Leave the bottom side one contact at the Activ's outer edge, pushed out by overhang."""
    def edit(cell, drawn):
        ring = drawn[kind]
        bare(kind, "bottom")(cell, drawn)
        x = ring.hole.center().x
        bottom = ring.outer.bottom - overhang
        shapes = cell.shapes(cell.layout().layer(*CONT))
        shapes.insert(pya.DBox(x, bottom, x + CONT_SIZE, bottom + CONT_SIZE))
        cell.shapes(cell.layout().layer(*METAL1)).insert(pya.DBox(x, bottom, x + CONT_SIZE, bottom + CONT_SIZE))
    return edit


@pytest.mark.parametrize("name", list(EXPECT))
def test_good_rings(tmp_path, capsys, name):
    code, lines = run(build(tmp_path, name), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 0
    assert sum("contacted on all four sides" in line for line in lines) == sum(int(item[-1]) for item in EXPECT[name])


@pytest.mark.parametrize("name, kind, layer", [
    ("ring_pplus", "pplus", ACTIV), ("ring_pplus", "pplus", PSD), ("ring_nwell", "nwell", NWELL),
    ("ring_nwell", "nwell", ACTIV), ("ring_double", "pplus", PSD), ("ring_double", "nwell", NWELL),
])
def test_gap_of_one_grid_step(tmp_path, capsys, name, kind, layer):
    code, lines = run(build(tmp_path, name, gap(kind, layer)), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 1
    assert any(f"{kind} rings not found closed" in line for line in lines)


@pytest.mark.parametrize("kind", ["pplus", "nwell"])
@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_uncontacted_side(tmp_path, capsys, kind, side):
    name = f"ring_{kind}"
    code, lines = run(build(tmp_path, name, bare(kind, side)), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 1
    assert any(f"no contact on the {side} side" in line for line in lines)


def test_contacts_without_metal1(tmp_path, capsys):
    code, lines = run(build(tmp_path, "ring_pplus", bare("pplus", "left", METAL1)), "ring_pplus", EXPECT["ring_pplus"], capsys)
    assert faults(lines) == 1


@pytest.mark.parametrize("overhang, count", [(0.0, 0), (GRID, 1)])
def test_contact_just_inside_and_just_past_the_activ(tmp_path, capsys, overhang, count):
    path = build(tmp_path, "ring_pplus", single_contact("pplus", overhang))
    code, lines = run(path, "ring_pplus", EXPECT["ring_pplus"], capsys)
    assert faults(lines) == count


def test_gate_over_the_ring_is_no_tie(tmp_path, capsys):
    def gate(cell, drawn):
        ring = drawn["pplus"]
        x = ring.hole.center().x
        cell.shapes(cell.layout().layer(*GATPOLY)).insert(pya.DBox(x, ring.outer.bottom - 0.2, x + 0.5, ring.hole.bottom + 0.2))
    code, lines = run(build(tmp_path, "ring_pplus", gate), "ring_pplus", EXPECT["ring_pplus"], capsys)
    assert faults(lines) == 1


def test_two_faults_in_one_layout(tmp_path, capsys):
    path = build(tmp_path, "ring_double", bare("pplus", "right"), gap("nwell", NWELL))
    code, lines = run(path, "ring_double", EXPECT["ring_double"], capsys)
    assert faults(lines) == 2


def test_expected_ring_missing(tmp_path, capsys):
    code, lines = run(build(tmp_path, "ring_pplus"), "ring_pplus", ["pplus=1", "nwell=1"], capsys)
    assert code == 0
    assert faults(lines) == 1


def test_one_ring_short_of_either_kind(tmp_path, capsys):
    path = build(tmp_path, "ring_double")
    for expect in (["pplus=2", "nwell=1"], ["pplus=1", "nwell=2"]):
        assert faults(run(path, "ring_double", expect, capsys)[1]) == 1


def cannot_run(arguments):
    """Run the check as signoff does; it must fail without a faults line."""
    result = subprocess.run([sys.executable, "-m", "lyncor.checks.rings", *arguments], capture_output=True, text=True)
    print(result.stdout, result.stderr)
    assert result.returncode != 0
    assert "faults" not in result.stdout


def test_missing_gds(tmp_path):
    cannot_run([str(tmp_path / "none.gds"), "--cell", "ring_pplus", "--expect", "pplus=1"])


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes([0x5a, 0x03, 0xf1, 0x00, 0x9c, 0x47, 0x11, 0xe0, 0x2b, 0x7d]))
    cannot_run([str(path), "--cell", "ring_pplus", "--expect", "pplus=1"])


def test_missing_cell(tmp_path):
    cannot_run([str(build(tmp_path, "ring_pplus")), "--cell", "ring_nwell", "--expect", "pplus=1"])


@pytest.mark.parametrize("expect", [[], ["pplus"], ["pplus=one"], ["ptap=1"], ["pplus=-1"], ["pplus=1", "pplus=1"]])
def test_missing_or_malformed_expect(tmp_path, expect):
    arguments = [str(build(tmp_path, "ring_pplus")), "--cell", "ring_pplus"]
    for item in expect:
        arguments += ["--expect", item]
    cannot_run(arguments)


@pytest.mark.parametrize("name, expect", [("ring_pplus", "pplus=0"), ("ring_double", "nwell=0")])
def test_more_rings_than_expected(tmp_path, name, expect):
    cannot_run([str(build(tmp_path, name)), "--cell", name, "--expect", expect])


def test_command_line_on_a_good_ring(tmp_path):
    path = build(tmp_path, "ring_double")
    result = subprocess.run([sys.executable, "-m", "lyncor.checks.rings", str(path), "--cell", "ring_double",
                             "--expect", "pplus=1", "--expect", "nwell=1"], capture_output=True, text=True)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "faults = 0"


@pytest.mark.parametrize("name", list(EXPECT))
def test_ring_cells_with_their_enclosed_device(tmp_path, capsys, name):
    print(f"drawing {name} with its device")
    output = tmp_path / f"{name}.gds"
    code, text = run_layout("rings.py", name, output)
    assert code == 0, text
    code, lines = run(output, name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 0



def netlist(tmp_path, name, ports, continued=False):
    """A netlist holding one subcircuit of the given ports."""
    words = " ".join(ports)
    line = f".subckt {name} A\n+ {words}\n" if continued else f".subckt {name} {words}\n"
    path = tmp_path / f"{name}.spice"
    path.write_text(f"* test netlist\n{line}R1 A B 1k\n.ends {name}\n")
    return path


def run_with_netlist(path, name, expect, netlist_path, capsys):
    arguments = [str(path), "--cell", name, "--netlist", str(netlist_path)]
    for item in expect:
        arguments += ["--expect", item]
    code = check.main(arguments)
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines), file=sys.stderr)
    return code, lines


@pytest.mark.parametrize("continued", [False, True])
def test_rings_on_ports_of_the_netlist(tmp_path, capsys, continued):
    path = build(tmp_path, "ring_double")
    ports = netlist(tmp_path, "ring_double", ["VSSA", "VDDA", "RES"], continued)
    code, lines = run_with_netlist(path, "ring_double", EXPECT["ring_double"], ports, capsys)
    assert code == 0
    assert faults(lines) == 0


@pytest.mark.parametrize("ports, missing", [(["VDDA", "RES"], "VSSA"), (["VSSA", "RES"], "VDDA")])
def test_ring_net_that_is_no_port(tmp_path, capsys, ports, missing):
    path = build(tmp_path, "ring_double")
    code, lines = run_with_netlist(path, "ring_double", EXPECT["ring_double"], netlist(tmp_path, "ring_double", ports),
                                   capsys)
    assert code == 0
    assert faults(lines) == 1
    assert any(f"labelled {missing}" in line for line in lines)


def test_unlabelled_ring_with_a_netlist(tmp_path, capsys):
    path = build(tmp_path, "ring_pplus", unlabel)
    code, lines = run_with_netlist(path, "ring_pplus", EXPECT["ring_pplus"], netlist(tmp_path, "ring_pplus", ["VSSA"]),
                                   capsys)
    assert faults(lines) == 1
    assert any("with no net" in line for line in lines)


def test_missing_netlist(tmp_path, capsys):
    path = build(tmp_path, "ring_pplus")
    code, _ = run_with_netlist(path, "ring_pplus", EXPECT["ring_pplus"], tmp_path / "none.spice", capsys)
    assert code == 1


def test_netlist_without_the_cell(tmp_path, capsys):
    path = build(tmp_path, "ring_pplus")
    other = netlist(tmp_path, "ring_nwell", ["VSSA"])
    code, _ = run_with_netlist(path, "ring_pplus", EXPECT["ring_pplus"], other, capsys)
    assert code == 1


def test_garbled_netlist(tmp_path, capsys):
    path = build(tmp_path, "ring_pplus")
    garbled = tmp_path / "garbled.spice"
    garbled.write_bytes(bytes(range(256)) * 4)
    code, _ = run_with_netlist(path, "ring_pplus", EXPECT["ring_pplus"], garbled, capsys)
    assert code == 1


def corner(kind, overlap=None):
    """Remove the lower left corner square of a ring's Activ; with overlap, put it back moved up and right by it."""
    def edit(cell, drawn):
        ring = drawn[kind]
        square = pya.DBox(ring.outer.left, ring.outer.bottom, ring.hole.left, ring.hole.bottom)
        erase(cell, ACTIV, square)
        if overlap is not None:
            cell.shapes(cell.layout().layer(*ACTIV)).insert(square.moved(overlap, overlap))
    return edit


@pytest.mark.parametrize("kind", ["pplus", "nwell"])
def test_arms_touching_at_a_corner_are_open(tmp_path, capsys, kind):
    print(f"{kind} ring without its lower left corner square")
    name = f"ring_{kind}"
    code, lines = run(build(tmp_path, name, corner(kind)), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 1
    assert any(f"{kind} rings not found closed" in line for line in lines)


@pytest.mark.parametrize("kind", ["pplus", "nwell"])
def test_corner_square_over_both_arms_by_one_grid_step(tmp_path, capsys, kind):
    print(f"{kind} ring with its corner square overlapping each arm by {GRID} um")
    name = f"ring_{kind}"
    code, lines = run(build(tmp_path, name, corner(kind, GRID)), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == 0
    assert any("contacted on all four sides" in line for line in lines)


def activ_neck(kind, width):
    """Narrow a ring's Activ to width over 1 um of its bottom side, along the hole."""
    def edit(cell, drawn):
        ring = drawn[kind]
        x = ring.hole.left + 5
        erase(cell, ACTIV, pya.DBox(x, ring.extent.bottom - 0.1, x + 1, ring.hole.bottom - width))
    return edit


def well_neck(width):
    """Narrow the n-well ring's NWell to width over 1 um of its bottom side, round its Activ cut down to 0.3 um."""
    def edit(cell, drawn):
        ring = drawn["nwell"]
        x = ring.hole.left + 5
        low = ring.hole.bottom - 0.5
        erase(cell, ACTIV, pya.DBox(x, ring.extent.bottom - 0.1, x + 1, ring.hole.bottom - 0.3))
        erase(cell, NWELL, pya.DBox(x, ring.extent.bottom - 0.1, x + 1, low))
        erase(cell, NWELL, pya.DBox(x, low + width, x + 1, ring.hole.bottom + 1))
    return edit


@pytest.mark.parametrize("kind, layer, width, count", [
    ("pplus", ACTIV, 0.01, 1), ("pplus", ACTIV, 0.15, 0), ("pplus", ACTIV, 0.15 - GRID, 1),
    ("nwell", ACTIV, 0.15 - GRID, 1), ("nwell", NWELL, 0.62, 0), ("nwell", NWELL, 0.62 - GRID, 1),
])
def test_neck(tmp_path, capsys, kind, layer, width, count):
    print(f"{kind} ring with its {'Activ' if layer == ACTIV else 'NWell'} narrowed to {width:.3f} um")
    name = f"ring_{kind}"
    edit = activ_neck(kind, width) if layer == ACTIV else well_neck(width)
    code, lines = run(build(tmp_path, name, edit), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == count
    rule = "Act.a" if layer == ACTIV else "NW.a"
    assert any(f"({rule})" in line for line in lines) == bool(count)


def island(kind, joined):
    """Cut the Metal1 of a ring's left side off near both ends; when joined, strap it across the hole to the right."""
    def edit(cell, drawn):
        ring = drawn[kind]
        hole, outer = ring.hole, ring.outer
        for y in (hole.bottom + 0.05, hole.top - 0.1):
            erase(cell, METAL1, pya.DBox(outer.left - 0.1, y, hole.left + 0.1, y + 0.05))
        if joined:
            y = hole.center().y
            strap = pya.DBox(hole.left - 0.1, y - 0.08, hole.right + 0.1, y + 0.08)
            cell.shapes(cell.layout().layer(*METAL1)).insert(strap)
    return edit


@pytest.mark.parametrize("kind, joined, labelled, count", [
    ("pplus", False, True, 1), ("nwell", False, True, 1), ("pplus", True, True, 0), ("pplus", False, False, 1),
])
def test_contacts_on_a_metal1_island(tmp_path, capsys, kind, joined, labelled, count):
    print(f"{kind} ring whose left side's Metal1 is cut off, {'joined' if joined else 'not joined'} across the hole, "
          f"{'labelled' if labelled else 'unlabelled'}")
    name = f"ring_{kind}"
    edits = [island(kind, joined)] + ([] if labelled else [unlabel])
    code, lines = run(build(tmp_path, name, *edits), name, EXPECT[name], capsys)
    assert code == 0
    assert faults(lines) == count
    assert any("no contact on the left side" in line for line in lines) == bool(count)


L_HOLE = [pya.DBox(0, 0, 20, 10), pya.DBox(0, 10, 10, 20)]
L_WIDTH = 0.5

# contact rows of the L ring: start, end, across, horizontal
L_ROWS = {
    "bottom side": (0.18, 19.82, -0.25, True),
    "right side at x = 20.000": (0.18, 9.82, 20.25, False),
    "top side at y = 10.000": (10.68, 19.82, 10.25, True),
    "right side at x = 10.000": (10.68, 19.82, 10.25, False),
    "top side at y = 20.000": (0.18, 9.82, 20.25, True),
    "left side": (0.18, 19.82, -0.25, False),
}


def l_ring(tmp_path, bare_side=None):
    """A p+ ring 0.5 um wide round an L-shaped hole, contacted on every side but bare_side."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_l")
    units = 1 / layout.dbu
    hole = pya.Region([area.to_itype(layout.dbu) for area in L_HOLE])
    outer = pya.Region([area.enlarged(L_WIDTH, L_WIDTH).to_itype(layout.dbu) for area in L_HOLE])
    ring = outer - hole
    cell.shapes(layout.layer(*ACTIV)).insert(ring)
    cell.shapes(layout.layer(*METAL1)).insert(ring)
    cell.shapes(layout.layer(*PSD)).insert(outer.sized(round(0.03 * units)) - hole.sized(round(-0.03 * units)))
    for side, (start, end, across, horizontal) in L_ROWS.items():
        if side != bare_side:
            rings.contact_row(cell, start, end, across, SIZES["contact_pitch"], horizontal)
    cell.shapes(layout.layer(METAL1[0], 25)).insert(pya.DText("VSSA", 10, -0.25))
    path = tmp_path / "ring_l.gds"
    layout.write(str(path))
    return path


def test_l_shaped_ring(tmp_path, capsys):
    print("p+ ring round an L-shaped hole, contacted on all six sides")
    code, lines = run(l_ring(tmp_path), "ring_l", ["pplus=1"], capsys)
    assert code == 0
    assert faults(lines) == 0
    assert any("contacted on all six sides" in line for line in lines)


@pytest.mark.parametrize("side", list(L_ROWS))
def test_l_shaped_ring_with_a_bare_side(tmp_path, capsys, side):
    print(f"p+ ring round an L-shaped hole without contacts on its {side}")
    code, lines = run(l_ring(tmp_path, side), "ring_l", ["pplus=1"], capsys)
    assert code == 0
    assert faults(lines) == 1
    assert any(line.endswith(f"no contact on the {side}") for line in lines)


def ntap_ring(tmp_path, edits=()):
    """An n+ tap ring of the n-well ring's width in one solid NWell, as round a PMOS."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring_ntap")
    width, height = SIZES["inner"]
    hole = pya.DBox(0, 0, width, height)
    nwell = SIZES["nwell"]
    outer = rings.tie_frame(cell, hole, nwell["width"], SIZES["contact_pitch"], "VDDA")
    drawn = {"ntap": rings.Ring("ntap", "VDDA", hole, outer, rings.grown(outer, nwell["well_margin"]))}
    cell.shapes(layout.layer(*NWELL)).insert(drawn["ntap"].extent)
    for edit in edits:
        edit(cell, drawn)
    path = tmp_path / "ring_ntap.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("expect, count", [(["ntap=1"], 0), (["ntap=1", "nwell=1"], 1), (["nwell=0", "pplus=0"], 0)])
def test_ntap_ring_in_a_solid_well(tmp_path, capsys, expect, count):
    print(f"n+ ring in a solid NWell, expecting {' '.join(expect)}")
    code, lines = run(ntap_ring(tmp_path), "ring_ntap", expect, capsys)
    assert code == 0
    assert faults(lines) == count
    judged = any("ntap ring 1" in line and "contacted on all four sides" in line for line in lines)
    assert judged == ("ntap=1" in expect)


@pytest.mark.parametrize("edit", [gap("ntap", ACTIV), corner("ntap"), bare("ntap", "top")],
                         ids=["gap", "corner", "bare"])
def test_faulty_ntap_ring(tmp_path, capsys, edit):
    print("n+ ring in a solid NWell with one fault")
    code, lines = run(ntap_ring(tmp_path, [edit]), "ring_ntap", ["ntap=1"], capsys)
    assert code == 0
    assert faults(lines) == 1


def test_nwell_ring_is_no_ntap_ring(tmp_path, capsys):
    print("n-well ring expected as an n+ tap ring")
    code, lines = run(build(tmp_path, "ring_nwell"), "ring_nwell", ["ntap=1", "nwell=1"], capsys)
    assert faults(lines) == 1
    assert any("1 of 1 ntap rings not found closed" in line for line in lines)
