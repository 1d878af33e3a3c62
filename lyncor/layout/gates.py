# Gate cell layouts

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import pya  # noqa: E402

from primitives import METAL1, METAL2, label, load_sizes, new_cell, write_flat  # noqa: E402
from stdcell import NTAP_HEIGHT, NTAP_Y, PTAP_HEIGHT, Column, GateCell, fingers  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "gates.toml"

PORTS = {
    "gate_inv": ["A", "Y"],
    "gate_nand2": ["A", "B", "Y"],
    "gate_nor2": ["A", "B", "Y"],
    "gate_nor4": ["A", "B", "C", "D", "Y"],
    "gate_xor2": ["A", "B", "Y"],
    "gate_maj3": ["A", "B", "C", "Y"],
    "gate_outbuf": ["A", "Y"],
}


def columns(name, table):
    """Columns of a gate, left to right, with the nets of each finger's left and right strip."""
    n, p = table.get("n"), table.get("p")

    def pair(gate, n_nets, p_nets):
        return Column(gate, n_nets, p_nets, n, p)

    if name == "gate_inv":
        return fingers("A", ("Y", "VSSD"), ("Y", "VDDD"), n, p)
    if name == "gate_nand2":
        return [pair("A", ("Y", "stack"), ("Y", "VDDD")), pair("B", ("stack", "VSSD"), ("VDDD", "Y"))]
    if name == "gate_nor2":
        return [pair("A", ("Y", "VSSD"), ("Y", "stack")), pair("B", ("VSSD", "Y"), ("stack", "VDDD"))]
    if name == "gate_nor4":
        return [pair("A", ("Y", "VSSD"), ("Y", "stack_a")), pair("B", ("VSSD", "Y"), ("stack_a", "stack_b")),
                pair("C", ("Y", "VSSD"), ("stack_b", "stack_c")), pair("D", ("VSSD", "Y"), ("stack_c", "VDDD"))]
    if name == "gate_xor2":
        return [pair("A", ("AN", "VSSD"), ("AN", "VDDD")),
                pair("A", ("Y", "stack_n1"), ("VDDD", "stack_p")),
                pair("B", ("stack_n1", "VSSD"), ("stack_p", "VDDD")),
                pair("B", ("VSSD", "BN"), ("VDDD", "BN")),
                pair("BN", ("VSSD", "stack_n2"), ("Y", "stack_p")),
                pair("AN", ("stack_n2", "Y"), ("stack_p", "Y"))]
    if name == "gate_maj3":
        return [pair("A", ("VSSD", "stack_n2"), ("VDDD", "stack_p2")),
                pair("C", ("stack_n2", "YN"), ("stack_p2", "YN")),
                pair("A", ("YN", "stack_n1"), ("YN", "stack_p1")),
                pair("B", ("stack_n1", "VSSD"), ("stack_p1", "VDDD")),
                pair("B", ("VSSD", "stack_n2"), ("VDDD", "stack_p2")),
                pair("YN", ("Y", "VSSD"), ("Y", "VDDD"))]
    if name == "gate_outbuf":
        first, second = table["first"], table["second"]
        return (fingers("A", ("YN", "VSSD"), ("YN", "VDDD"), first["n"], first["p"])
                + fingers("YN", ("VSSD", "Y"), ("VDDD", "Y"), second["n"], second["p"]))
    raise ValueError(f"no gate named {name}")


def build_gate(layout, kind, sizes, name=None, labels=True):
    """Draw one gate cell; returns the GateCell with its pins."""
    if kind not in sizes:
        raise ValueError(f"the sizes file has no table [{kind}]")
    return GateCell(layout, name or kind, columns(kind, sizes[kind]), PORTS[kind], labels)


def build_row(layout, top, sizes):
    """Every gate twice, as drawn and mirrored, abutting in one row; pins are numbered by instance."""
    x = 0.0
    for index in range(2 * len(PORTS)):
        kind = list(PORTS)[index // 2]
        gate = build_gate(layout, kind, sizes, f"{kind}_placed", labels=False) if index % 2 == 0 else gate
        mirrored = index % 2 == 1
        transform = pya.DTrans(pya.DTrans.M90, pya.DVector(x + gate.width, 0)) if mirrored else pya.DTrans(pya.DVector(x, 0))
        top.insert(pya.DCellInstArray(gate.cell.cell_index(), transform))
        for pin in gate.pins.values():
            middle = (pin.left + pin.right) / 2
            label(top, METAL2, f"{pin.net}{index}", x + (gate.width - middle if mirrored else middle), pin.y)
        x += gate.width
    label(top, METAL1, "VSSD", x / 2, PTAP_HEIGHT / 2)
    label(top, METAL1, "VDDD", x / 2, NTAP_Y + NTAP_HEIGHT / 2)
    print(f"gate_row: {2 * len(PORTS)} gates in {x:.2f} um")


def main():
    name = globals().get("cell") or "gate_inv"
    output = globals().get("output") or f"build/gds/{name}.gds"
    sizes = load_sizes(globals().get("sizes") or SIZES)
    layout, top = new_cell(name)
    if name == "gate_row":
        build_row(layout, top, sizes)
        write_flat(layout, top, output)
        return
    gate = build_gate(layout, name, sizes, f"{name}_drawn")
    top.copy_tree(gate.cell)
    print(f"{name}: {len(gate.columns)} columns, pins " + ", ".join(
        f"{pin.net} at y = {pin.y:.2f}" for pin in gate.pins.values()))
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
