# Guard rings

import dataclasses
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    ACTIV, CONT, CONT_SIZE, METAL1, METAL1_WIDTH, METAL5, NWELL, PSD, TOPMETAL1, box, label, load_sizes, new_cell, resistor,
    snap, um, write_flat,
)

SIZES = Path(__file__).resolve().parents[1] / "design" / "rings.toml"

NBULAY = (32, 0)

# rule values in um: pSD.c1, Cnt.c and Cnt.b
PSD_MARGIN = 0.03
CONT_ENCLOSURE = 0.07
CONT_SPACE = 0.18
LABEL_INSET = 0.3

CELLS = ("ring_pplus", "ring_nwell", "ring_double")


@dataclasses.dataclass
class Ring:
    """A closed tie ring: the hole and outer edge of its Activ, and the outer edge of all it draws."""

    kind: str
    net: str
    hole: pya.DBox
    outer: pya.DBox
    extent: pya.DBox


def grown(area, margin):
    return pya.DBox(area.left - margin, area.bottom - margin, area.right + margin, area.top + margin)


def frame(cell, layer, hole, width):
    """Four boxes around a hole: bottom and top run the full width, left and right fit between."""
    outer = grown(hole, width)
    box(cell, layer, outer.left, outer.bottom, outer.right, hole.bottom)
    box(cell, layer, outer.left, hole.top, outer.right, outer.top)
    box(cell, layer, outer.left, hole.bottom, hole.left, hole.top)
    box(cell, layer, hole.right, hole.bottom, outer.right, hole.top)
    return outer


def contact_row(cell, start, end, across, pitch, horizontal):
    """Contacts centred between start and end on the line across, as many as the pitch allows."""
    count = int((end - start - CONT_SIZE) / pitch + 1e-6) + 1
    first = (start + end) / 2 - (count - 1) * pitch / 2
    half = CONT_SIZE / 2
    for index in range(count):
        along = snap(first + index * pitch)
        x, y = (along, snap(across)) if horizontal else (snap(across), along)
        box(cell, CONT, x - half, y - half, x + half, y + half)


def contacts(cell, hole, width, pitch):
    """Contact rows along all four sides; the side columns stop short of the corner rows."""
    outer = grown(hole, width)
    middle = width / 2
    for across in (hole.bottom - middle, hole.top + middle):
        contact_row(cell, outer.left + CONT_ENCLOSURE, outer.right - CONT_ENCLOSURE, across, pitch, True)
    for across in (hole.left - middle, hole.right + middle):
        contact_row(cell, hole.bottom + CONT_SPACE, hole.top - CONT_SPACE, across, pitch, False)


def tie_frame(cell, hole, width, pitch, net):
    """Activ and Metal1 of one width around the hole, contacted on every side, with a label on the bottom side."""
    if width < CONT_SIZE + 2 * CONT_ENCLOSURE:
        raise ValueError(f"a ring {width} um wide holds no contact")
    outer = frame(cell, ACTIV, hole, width)
    frame(cell, METAL1, hole, width)
    contacts(cell, hole, width, pitch)
    if net:
        label(cell, METAL1, net, hole.center().x, hole.bottom - width / 2)
    return outer


def pplus_ring(cell, hole, width, pitch, net):
    """p+ substrate tie ring under pSD."""
    outer = tie_frame(cell, hole, width, pitch, net)
    frame(cell, PSD, grown(hole, -PSD_MARGIN), width + 2 * PSD_MARGIN)
    return Ring("pplus", net, hole, outer, grown(outer, PSD_MARGIN))


def nwell_ring(cell, hole, width, pitch, net, well_margin, buried_margin):
    """n+ tie ring in an NWell ring, with nBuLay under it as the kit's ntap1 draws it."""
    outer = tie_frame(cell, hole, width, pitch, net)
    frame(cell, NWELL, grown(hole, -well_margin), width + 2 * well_margin)
    frame(cell, NBULAY, grown(hole, -buried_margin), width + 2 * buried_margin)
    return Ring("nwell", net, hole, outer, grown(outer, well_margin))


def sized_pplus(cell, hole, sizes, net):
    """p+ ring of the sizes file's width and pitch."""
    return pplus_ring(cell, hole, sizes["pplus"]["width"], sizes["contact_pitch"], net)


def sized_nwell(cell, hole, sizes, net):
    """n-well ring of the sizes file's width, pitch and margins."""
    nwell = sizes["nwell"]
    return nwell_ring(cell, hole, nwell["width"], sizes["contact_pitch"], net, nwell["well_margin"], nwell["buried_margin"])


def double_ring(cell, hole, sizes, inner_net, outer_net):
    """p+ ring on inner_net inside an n-well ring on outer_net."""
    inner = sized_pplus(cell, hole, sizes, inner_net)
    well_hole = grown(inner.outer, sizes["double"]["spacing"] + sizes["nwell"]["well_margin"])
    return [inner, sized_nwell(cell, well_hole, sizes, outer_net)]


def draw(cell, name, sizes):
    """One of the ring cells around the sizes' inner area, its lower left corner at the origin."""
    width, height = sizes["inner"]
    hole = pya.DBox(0, 0, snap(width), snap(height))
    if name == "ring_pplus":
        return [sized_pplus(cell, hole, sizes, "VSSA")]
    if name == "ring_nwell":
        return [sized_nwell(cell, hole, sizes, "VDDA")]
    if name == "ring_double":
        return double_ring(cell, hole, sizes, "VSSA", "VDDA")
    raise ValueError(f"no ring cell {name}; known: {', '.join(CELLS)}")


def enclose_resistor(cell, ring, size):
    """rppd segment in the middle of a p+ ring, its lower end on the ring and its upper end on RES."""
    layout = cell.layout()
    pcell, extent, (low, high) = resistor(layout, size["w"], size["l"])
    centre = ring.hole.center()
    x = snap(centre.x - extent.center().x)
    y = snap(centre.y - extent.center().y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    middle = x + low.center().x
    box(cell, METAL1, middle - METAL1_WIDTH / 2, ring.outer.bottom, middle + METAL1_WIDTH / 2, y + low.top)
    label(cell, METAL1, "RES", x + high.center().x, y + high.center().y)


def enclose_capacitor(cell, ring, size):
    """cap_cmim in the middle of the ring, its plates on PLUS (TopMetal1) and MINUS (Metal5)."""
    layout = cell.layout()
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(size["w"]), "l": um(size["l"])})
    plate = pya.Region(pcell.begin_shapes_rec(layout.layer(*TOPMETAL1))).bbox().to_dtype(layout.dbu)
    bottom = pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL5))).bbox().to_dtype(layout.dbu)
    centre = ring.hole.center()
    x = snap(centre.x - plate.center().x)
    y = snap(centre.y - plate.center().y)
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))
    label(cell, TOPMETAL1, "PLUS", x + plate.center().x, y + plate.center().y)
    label(cell, METAL5, "MINUS", x + bottom.left + LABEL_INSET, y + bottom.bottom + LABEL_INSET)


def enclose(cell, name, rings, sizes):
    """A device inside each ring cell, so that LVS has a circuit to match."""
    if name == "ring_nwell":
        enclose_capacitor(cell, rings[0], sizes["enclosed"]["cmim"])
    else:
        enclose_resistor(cell, rings[0], sizes["enclosed"]["rppd"])


def main():
    name = globals().get("cell") or "ring_pplus"
    output = globals().get("output") or f"build/gds/{name}.gds"
    layout, top = new_cell(name)

    # draw the rings and the device inside
    sizes = load_sizes(SIZES)
    rings = draw(top, name, sizes)
    for ring in rings:
        print(f"{name}: {ring.kind} ring on {ring.net}, hole {ring.hole.width():.2f} x {ring.hole.height():.2f} um")
    enclose(top, name, rings, sizes)

    # flatten and write the GDS
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
