# vin_reservoir layout

import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import METAL5, TOPMETAL1, box, label, snap, um, write_sized  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "vin_reservoir.toml"

# cap_cmim limits of the kit (cmim_maxC, MIM.g) and its capacitance per um2 and um
MAX_UNIT_PF = 8.0
MAX_UNIT_AREA = 5625.0
AREA_PF = 1.5e-3
PERIMETER_PF = 40e-6

# Neighbouring units' Metal5 plates, 0.6 um past the MIM (Mim.c), just touch.
MIM_GAP = 1.2
LABEL_INSET = 0.3


def layer_box(cell, layer):
    layout = cell.layout()
    return pya.Region(cell.begin_shapes_rec(layout.layer(*layer))).bbox().to_dtype(layout.dbu)


def build(layout, top, size):
    w, l, units = size["w"], size["l"], size["units"]
    if w * l > MAX_UNIT_AREA or w * l * AREA_PF > MAX_UNIT_PF:
        raise ValueError(f"a {w} x {l} um cap_cmim is larger than the kit allows")

    # place units in a near-square grid, or in the columns asked
    columns = size.get("columns") or math.ceil(math.sqrt(units))
    grid_rows = math.ceil(units / columns)
    unit = layout.create_cell("cmim", "SG13_dev", {"w": um(w), "l": um(l)})
    plate = layer_box(unit, TOPMETAL1)
    rows = []
    for index in range(units):
        row, column = divmod(index, columns)
        x, y = snap(column * (w + MIM_GAP)), snap(row * (l + MIM_GAP))
        top.insert(pya.DCellInstArray(unit.cell_index(), pya.DTrans(x, y)))
        if column == 0:
            rows.append([])
        rows[row].append(plate.moved(x, y))

    # join the bottom plates in Metal5
    bottom = layer_box(top, METAL5)
    box(top, METAL5, bottom.left, bottom.bottom, bottom.right, bottom.top)

    # join the top plates in TopMetal1, row by row and across the rows
    for plates in rows:
        box(top, TOPMETAL1, plates[0].left, plates[0].bottom, plates[-1].right, plates[-1].top)
    for lower, upper in zip(rows, rows[1:]):
        box(top, TOPMETAL1, upper[0].left, lower[0].top, upper[-1].right, upper[0].bottom)

    # label the plates
    label(top, TOPMETAL1, "VIN", rows[0][0].center().x, rows[0][0].center().y)
    label(top, METAL5, "VSSA", bottom.left + LABEL_INSET, bottom.bottom + LABEL_INSET)
    capacitance = units * (w * l * AREA_PF + 2 * (w + l) * PERIMETER_PF)
    print(f"{top.name}: {units} cap_cmim of {w} x {l} um in {grid_rows} x {columns}, {capacitance:.2f} pF")


write_sized(build, globals(), "vin_reservoir", SIZES)
