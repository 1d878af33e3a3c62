# clock_buffer layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import DIGIBND, box, load_table, new_cell, write_flat  # noqa: E402
from stdcell import GateCell, fingers  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "clock_buffer.toml"


def columns(stages):
    """Fingers of every stage, left to right; each stage drives the next one's gates."""
    if len(stages) % 2:
        raise ValueError(f"the clock buffer must invert an even number of times, not {len(stages)}")
    result = []
    for index, stage in enumerate(stages):
        gate = "CLK" if index == 0 else f"stage{index}"
        output = "SLICE_CLK" if index == len(stages) - 1 else f"stage{index + 1}"
        result += fingers(gate, ("VSSD", output), ("VDDD", output), stage["n"], stage["p"])
    return result


def main():
    name = globals().get("cell") or "clock_buffer"
    output = globals().get("output") or f"build/gds/{name}.gds"
    stages = load_table(globals().get("sizes") or SIZES, "clock_buffer")["stage"]
    layout, top = new_cell(name)
    buffer = GateCell(layout, f"{name}_drawn", columns(stages), ["CLK", "SLICE_CLK"])
    top.copy_tree(buffer.cell)

    # mark the digital half
    extent = top.dbbox()
    box(top, DIGIBND, extent.left, extent.bottom, extent.right, extent.top)
    print(f"{name}: {len(stages)} stages in {len(buffer.columns)} columns")
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
