# substrate_test layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    DIGIBND, GATE_PAD_END, GATE_PAD_START, METAL1, METAL1_WIDTH, THICKGATEOX, Mos, box, extend_strip, gate_contact,
    label, load_sizes, new_cell, place_mos, resistor, snap, write_flat,
)
from rings import SIZES as RING_SIZES, grown, sized_pplus  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "substrate_test.toml"

PARTS = [("A", "VSSA"), ("D", "VSSD")]


def part(top, x, suffix, ground, sizes, ring_sizes):
    """One NMOS and one rppd in a p+ ring on the ground, the hole's lower left corner at (x, 0); returns the ring."""
    layout = top.layout()
    clearance = sizes["part"]["clearance"]

    # place the NMOS
    nmos = sizes["nmos"]
    device = place_mos(top, Mos(f"MN_{suffix}", "n", nmos["w"], nmos["l"], f"GATE_{suffix}", ground, f"DRAIN_{suffix}",
                                snap(x + clearance), snap(clearance)))
    gate_contact(top, device, 1, via=False)

    # place the rppd beside it
    pcell, extent, (low, high) = resistor(layout, sizes["rppd"]["w"], sizes["rppd"]["l"])
    resistor_x = snap(device.right_edge + sizes["part"]["device_gap"] - extent.left)
    resistor_y = snap(clearance - extent.bottom)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(resistor_x, resistor_y)))

    # draw the ring around both
    width = snap(resistor_x + extent.right + clearance - x)
    height = snap(max(device.top + GATE_PAD_END, resistor_y + extent.top) + clearance)
    ring = sized_pplus(top, pya.DBox(x, 0, x + width, height), ring_sizes, ground)

    # run the NMOS source and the low rppd terminal into the ring Metal1
    ring_middle = -ring_sizes["pplus"]["width"] / 2
    extend_strip(top, device, "left", ring_middle)
    middle = resistor_x + low.center().x
    box(top, METAL1, middle - METAL1_WIDTH / 2, ring_middle, middle + METAL1_WIDTH / 2, resistor_y + low.top)

    # label the pins
    label(top, METAL1, f"GATE_{suffix}", device.gate_x, device.top + (GATE_PAD_START + GATE_PAD_END) / 2)
    label(top, METAL1, f"DRAIN_{suffix}", device.strip("right"), device.y + device.w / 2)
    label(top, METAL1, f"RES_{suffix}", resistor_x + high.center().x, resistor_y + high.center().y)
    return ring


def build(top):
    sizes, ring_sizes = load_sizes(SIZES), load_sizes(RING_SIZES)
    margin = sizes["part"]["marker_margin"]

    # draw the analog part, then the digital part to its right
    rings = {}
    x = 0.0
    for suffix, ground in PARTS:
        ring = part(top, x, suffix, ground, sizes, ring_sizes)
        rings[ground] = ring
        x = snap(ring.extent.right + sizes["part"]["spacing"] + (ring.hole.left - ring.extent.left))

    # Cover each part, ring included, in ThickGateOx, so that the ring meets the thick-oxide rules it meets in the ADC.
    for ring in rings.values():
        area = grown(ring.extent, margin)
        box(top, THICKGATEOX, area.left, area.bottom, area.right, area.top)

    # Mark the digital part with DigiBnd (16/0), which Magic reads as DIGITALID and extracts as a substrate of its own.
    area = grown(rings["VSSD"].extent, margin)
    box(top, DIGIBND, area.left, area.bottom, area.right, area.top)
    return rings


def main():
    name = globals().get("cell") or "substrate_test"
    output = globals().get("output") or f"build/gds/{name}.gds"
    layout, top = new_cell(name)
    rings = build(top)

    for ground, ring in rings.items():
        print(f"{name}: {ground} part, ring hole {ring.hole.width():.2f} x {ring.hole.height():.2f} um")

    # flatten and write the GDS
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
