# tap_cap layout

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from moscap import extent, fill, finger_plan  # noqa: E402
from primitives import write_sized  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "tap_cap.toml"

# The cells stack beside the ladder at its 18 um tap pitch.
MAX_HEIGHT = 17.0


def build(layout, top, size):
    fingers, w = finger_plan(size["area"], size["l"], size["max_finger_width"])
    width, height = extent(fingers, w, size["l"])
    if height > MAX_HEIGHT + 1e-9:
        raise ValueError(f"{top.name} would be {height:.2f} um tall, more than {MAX_HEIGHT} um")

    # fill the cell and check it against the netlist's plan
    drawn = fill(top, width, height, size["l"], size["max_finger_width"])
    if (drawn.rows, drawn.fingers, drawn.w) != (1, fingers, w):
        raise ValueError(f"{top.name}: the filler drew {drawn.rows} x {drawn.fingers} fingers of {drawn.w} um, "
                         f"the netlist has 1 x {fingers} of {w} um")
    print(f"{top.name}: gate area {drawn.gate_area:.1f} um2 of {size['area']:.1f} um2 asked")
    return drawn


write_sized(build, globals(), "tap_cap", SIZES)
