"""Gate cells, back end and clock buffer layouts"""
import tomllib
from pathlib import Path

import pya
import pytest

from conftest import run_layout

ROOT = Path(__file__).resolve().parents[1]
GATE_SIZES = ROOT / "lyncor" / "design" / "gates.toml"
CLOCK_SIZES = ROOT / "lyncor" / "design" / "clock_buffer.toml"
PORTS = {
    "gate_inv": ["A", "Y"],
    "gate_nand2": ["A", "B", "Y"],
    "gate_nor2": ["A", "B", "Y"],
    "gate_nor4": ["A", "B", "C", "D", "Y"],
    "gate_xor2": ["A", "B", "Y"],
    "gate_maj3": ["A", "B", "C", "Y"],
    "gate_outbuf": ["A", "Y"],
}
METAL1 = (8, 25)
METAL2 = (10, 25)
METAL4 = (50, 25)
ACTIV = (1, 0)
DIGIBND = (16, 0)


def read(path):
    layout = pya.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def labels(path, layer):
    layout, top = read(path)
    return {shape.text.string for shape in top.shapes(layout.layer(*layer)).each() if shape.is_text()}


def extent(path, layer):
    layout, top = read(path)
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)


def encloses(outer, inner):
    return (outer.left <= inner.left and outer.bottom <= inner.bottom and outer.right >= inner.right
            and outer.top >= inner.top)


def write_sizes(folder, table):
    lines = []
    for name, devices in table.items():
        for key, size in devices.items():
            if "fingers" in size:
                lines.append(f"[{name}.{key}]")
                lines += [f"{field} = {value}" for field, value in size.items()]
            else:
                for inner, inner_size in size.items():
                    lines.append(f"[{name}.{key}.{inner}]")
                    lines += [f"{field} = {value}" for field, value in inner_size.items()]
    path = Path(folder) / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    return path


def gate_table():
    with open(GATE_SIZES, "rb") as file:
        return tomllib.load(file)


# the gate cells

@pytest.mark.parametrize("name", list(PORTS))
def test_gate_labels_every_port_and_both_rails(tmp_path, name):
    output = tmp_path / f"{name}.gds"
    code, _ = run_layout("gates.py", name, output)
    assert code == 0
    print(f"{name}: Metal2 labels {sorted(labels(output, METAL2))}")
    assert labels(output, METAL2) == set(PORTS[name])
    assert labels(output, METAL1) == {"VDDD", "VSSD"}


def test_gates_share_one_height(tmp_path):
    heights = set()
    for name in PORTS:
        output = tmp_path / f"{name}.gds"
        assert run_layout("gates.py", name, output)[0] == 0
        heights.add(round(extent(output, ACTIV).height(), 3))
    print(f"Activ heights: {heights}")
    assert len(heights) == 1


def test_gate_row_labels_each_copy(tmp_path):
    output = tmp_path / "gate_row.gds"
    assert run_layout("gates.py", "gate_row", output)[0] == 0
    expected = {f"{port}{2 * index + copy}" for index, ports in enumerate(PORTS.values())
                for copy in (0, 1) for port in ports}
    assert labels(output, METAL2) == expected


def test_gate_refuses_a_finger_wider_than_the_cell(tmp_path):
    table = {"gate_inv": {"n": {"w": 1.2, "l": 0.45, "fingers": 1}, "p": {"w": 2.0, "l": 0.45, "fingers": 1}}}
    code, output = run_layout("gates.py", "gate_inv", tmp_path / "gate_inv.gds", write_sizes(tmp_path, table))
    assert code != 0 and "wider than the cell" in output


def test_gate_takes_a_finger_just_inside_the_cell(tmp_path):
    table = {"gate_inv": {"n": {"w": 2.0, "l": 0.45, "fingers": 2}, "p": {"w": 4.0, "l": 0.45, "fingers": 2}}}
    code, _ = run_layout("gates.py", "gate_inv", tmp_path / "gate_inv.gds", write_sizes(tmp_path, table))
    assert code == 0


def test_gate_refuses_another_length(tmp_path):
    table = {"gate_inv": {"n": {"w": 1.0, "l": 0.5, "fingers": 1}, "p": {"w": 2.0, "l": 0.45, "fingers": 1}}}
    code, output = run_layout("gates.py", "gate_inv", tmp_path / "gate_inv.gds", write_sizes(tmp_path, table))
    assert code != 0 and "l = 0.45" in output


def test_gate_refuses_a_sizes_file_without_its_table(tmp_path):
    table = {"gate_inv": gate_table()["gate_inv"]}
    code, output = run_layout("gates.py", "gate_nor4", tmp_path / "gate_nor4.gds", write_sizes(tmp_path, table))
    assert code != 0 and "gate_nor4" in output


def test_gate_refuses_a_garbled_sizes_file(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[gate_inv.n\nw = 1.0\n")
    code, _ = run_layout("gates.py", "gate_inv", tmp_path / "gate_inv.gds", path)
    assert code != 0


# back end and clock buffer

def test_backend_labels_ports_under_the_digital_box(tmp_path):
    output = tmp_path / "backend.gds"
    assert run_layout("backend.py", "backend", output)[0] == 0
    expected = {f"T{k}" for k in range(1, 16)} | {f"D{bit}" for bit in range(4)}
    assert labels(output, METAL4) == expected
    assert labels(output, METAL2) == {"VDDD", "VSSD"}
    box = extent(output, DIGIBND)
    assert encloses(box, extent(output, ACTIV)) and encloses(box, extent(output, (50, 0)))


def test_clock_buffer_refuses_an_odd_stage_count(tmp_path):
    with open(CLOCK_SIZES, "rb") as file:
        stages = tomllib.load(file)["clock_buffer"]["stage"]
    lines = []
    for stage in stages[:1]:
        lines.append("[[clock_buffer.stage]]")
        lines += [f"{kind} = {{ w = {size['w']}, l = {size['l']}, fingers = {size['fingers']} }}"
                  for kind, size in stage.items()]
    path = tmp_path / "sizes.toml"
    path.write_text("\n".join(lines) + "\n")
    code, output = run_layout("clock_buffer.py", "clock_buffer", tmp_path / "clock_buffer.gds", path)
    assert code != 0 and "even number" in output


def test_clock_buffer_labels_its_ports(tmp_path):
    output = tmp_path / "clock_buffer.gds"
    assert run_layout("clock_buffer.py", "clock_buffer", output)[0] == 0
    assert labels(output, METAL2) == {"CLK", "SLICE_CLK"}
    assert encloses(extent(output, DIGIBND), extent(output, ACTIV))
