# ladder layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import METAL1, box, label, load_sizes, new_cell, snap, tap, um, wire, write_flat  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "ladder.toml"

# rppd PCell geometry, from the body's lower left corner
PAD_NEAR = 0.13
PAD_FAR = 0.43
PAD_INSET = 0.02
PCELL_REACH = 0.61

TAP_WIDTH = 0.5
REFERENCE_WIDTH = 1.0
TIE_WIDTH = 0.5
TIE_GAP = 1.0
PIN_GAP = 1.5
PTAP_WIDTH = 0.6
PTAP_GAP = 1.0


def node(index, segments):
    if index == 0:
        return "VREFN"
    if index == segments:
        return "VREFP"
    return f"TAP{index}"


def place_segment(cell, w, l, bottom):
    """rppd PCell with its body's lower left corner at (0, bottom)."""
    resistor = cell.layout().create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l), "b": 0})
    cell.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(0, snap(bottom))))


def build(layout, top):
    table = load_sizes(SIZES)
    segments = table["segments"]
    pitch = table["pitch"]
    w, l = table["segment"]["w"], table["segment"]["l"]
    if pitch - l < 2 * PCELL_REACH + REFERENCE_WIDTH:
        raise ValueError(f"a segment of l = {l} um leaves no room for its tap at a pitch of {pitch} um")

    # centre segment k between taps k - 1 and k, the dummies as 0 and N + 1
    bottoms = [snap((index - 0.5) * pitch - l / 2) for index in range(segments + 2)]
    for bottom in bottoms:
        place_segment(top, w, l, bottom)
    print(f"ladder: {segments} segments and 2 dummies, w = {w} um, l = {l} um, pitch {pitch} um")

    # join the heads at each tap
    left, right = PAD_INSET, w - PAD_INSET
    tie_x = snap(w + TIE_GAP + TIE_WIDTH / 2)
    pin_x = snap(tie_x + TIE_WIDTH / 2 + PIN_GAP)
    for index in range(segments + 1):
        low = bottoms[index] + l + PAD_NEAR
        high = bottoms[index + 1] - PAD_NEAR
        box(top, METAL1, left, low, right, high)

    # run each tap out to its pin on the right
    for index in range(segments + 1):
        y = snap(index * pitch)
        name = node(index, segments)
        width = REFERENCE_WIDTH if index in (0, segments) else TAP_WIDTH
        box(top, METAL1, left, y - width / 2, pin_x, y + width / 2)
        label(top, METAL1, name, pin_x - width / 2, y)

    # tie the far head of each dummy back to its end tap
    far_heads = [(bottoms[0] - PAD_FAR, bottoms[0] - PAD_NEAR, 0.0),
                 (bottoms[-1] + l + PAD_NEAR, bottoms[-1] + l + PAD_FAR, segments * pitch)]
    for low, high, end in far_heads:
        box(top, METAL1, left, low, tie_x + TIE_WIDTH / 2, high)
        wire(top, METAL1, tie_x, (low + high) / 2, tie_x, end, TIE_WIDTH)

    # tie the substrate to VSSA beside the column
    ptap_x = snap(-PTAP_GAP - PTAP_WIDTH)
    ptap_bottom = snap(bottoms[0] - PCELL_REACH)
    ptap_top = snap(bottoms[-1] + l + PCELL_REACH)
    tap(top, "p", ptap_x, ptap_bottom, PTAP_WIDTH, ptap_top - ptap_bottom)
    box(top, METAL1, ptap_x, ptap_bottom, ptap_x + PTAP_WIDTH, ptap_top)
    label(top, METAL1, "VSSA", ptap_x + PTAP_WIDTH / 2, segments * pitch / 2)


def main():
    output = globals().get("output") or "build/gds/ladder.gds"
    layout, top = new_cell("ladder")
    build(layout, top)

    # flatten and write the GDS
    write_flat(layout, top, output)


main()
