# MOS-cap filler

import dataclasses
import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL2_WIDTH, THICKGATEOX, VIA1, VIA_SIZE, box, label, snap, tap, um,
)

FINGER_GRID = 0.01

# nmosHV PCell: Activ past the outer contacts, contacts, contact to gate (Cnt.c, Cnt.a, Cnt.f)
CONT_ACTIV_ENCLOSURE = 0.07
CONT_SIZE = 0.16
CONT_SPACE = 0.18
CONT_TO_GATE = 0.11
STRIP_SIZE = CONT_SIZE + 2 * CONT_ACTIV_ENCLOSURE
FINGER_OVERHEAD = CONT_SIZE + 2 * CONT_TO_GATE
MIN_FINGER_WIDTH = 0.3
MIN_LENGTH = 0.45

# Thick oxide around everything, as in the slice; pSD of the tie stays 0.4 from the gates (pSD.j1).
THICKGATEOX_MARGIN = 0.62
PTAP_LENGTH = 0.5
PTAP_TO_ACTIV = 0.45

# gate bar, outward from the Activ edge
GATE_BAR_START = 0.18
GATE_BAR_END = 0.48
GATE_CONT_START = 0.25
STRAP_START = 0.20
STRAP_END = 0.46
STRAP_INSET = 0.07
CONT_ENDCAP = 0.05
SHARED_GATE_GAP = 0.66
STRAP_VIA_PITCH = 5.0
STRAP_VIA_INSET = 0.2
STRAP_METAL2_OVERHANG = 0.02


@dataclasses.dataclass
class Fill:
    rows: int
    fingers: int
    w: float
    l: float
    width: float
    height: float

    @property
    def devices(self):
        return self.rows * self.fingers

    @property
    def gate_area(self):
        return self.devices * self.w * self.l


def finger_plan(area, l, max_finger_width):
    """Fingers and finger width of one row that draw the gate area, w on the 10 nm grid."""
    if area <= 0 or l <= 0 or max_finger_width < MIN_FINGER_WIDTH:
        raise ValueError(f"no finger plan for area {area}, l {l}, max_finger_width {max_finger_width}")
    fingers = math.ceil(area / (max_finger_width * l) - 1e-9)
    w = round(area / (fingers * l), 2)
    return fingers, w


def tap_cap_pins(area, l, max_finger_width):
    """Centre height of the gate strap and right end of the ptap rail of a one-row fill."""
    fingers, w = finger_plan(area, l, max_finger_width)
    row_y = THICKGATEOX_MARGIN + PTAP_LENGTH + PTAP_TO_ACTIV
    return round(snap(row_y + w + (STRAP_START + STRAP_END) / 2), 3), round(snap(THICKGATEOX_MARGIN + activ_width(fingers, l)), 3)


def activ_width(fingers, l):
    return STRIP_SIZE + fingers * (l + FINGER_OVERHEAD)


def row_gaps(rows):
    """Gaps between neighbouring rows: rows r and r + 1 share a gate bar when r is even, a ptap when r is odd."""
    return [SHARED_GATE_GAP if index % 2 == 0 else 2 * PTAP_TO_ACTIV + PTAP_LENGTH for index in range(rows - 1)]


def overhead(rows):
    """Height of a fill that is not Activ of its rows."""
    ends = 2 * THICKGATEOX_MARGIN + PTAP_LENGTH + PTAP_TO_ACTIV
    if rows % 2 == 0:
        ends += PTAP_TO_ACTIV + PTAP_LENGTH
    return ends + sum(row_gaps(rows))


def extent(fingers, w, l, rows=1):
    """Width and height of a fill with the given rows and fingers."""
    return (round(snap(activ_width(fingers, l) + 2 * THICKGATEOX_MARGIN), 3), round(snap(overhead(rows) + rows * w), 3))


def plan(width, height, l, max_finger_width):
    """Rows, fingers and finger width that fit the rectangle, with as few rows as the widest finger allows."""
    if l < MIN_LENGTH:
        raise ValueError(f"sg13_hv_nmos needs l of at least {MIN_LENGTH} um, not {l} um")
    fingers = math.floor((width - 2 * THICKGATEOX_MARGIN - STRIP_SIZE) / (l + FINGER_OVERHEAD) + 1e-9)
    rows = 1
    while True:
        w = math.floor((height - overhead(rows)) / rows / FINGER_GRID + 1e-6) * FINGER_GRID
        if w <= max_finger_width + 1e-9 or w < MIN_FINGER_WIDTH:
            break
        rows += 1
    w = round(w, 2)
    if fingers < 1 or w < MIN_FINGER_WIDTH:
        raise ValueError(f"a {width} x {height} um rectangle holds no sg13_hv_nmos of l = {l} um")
    return Fill(rows, fingers, w, l, *extent(fingers, w, l, rows))


def place_row(cell, fingers, w, l, x, y):
    """Multi-finger nmosHV with its Activ's lower left corner at (x, y); returns its strips and gates in x."""
    layout = cell.layout()
    pcell = layout.create_cell("nmosHV", "SG13_dev", {"w": um(fingers * w), "l": um(l), "ng": str(fingers)})
    drawn = pya.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().width() * layout.dbu
    if abs(drawn - activ_width(fingers, l)) > 0.001:
        raise ValueError(f"nmosHV draws {drawn:.3f} um of Activ, the filler expects {activ_width(fingers, l):.3f} um")
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(snap(x), snap(y))))

    # read strips and gates
    def spans(layer):
        region = pya.Region(pcell.begin_shapes_rec(layout.layer(*layer))).merged()
        return sorted((polygon.bbox().left * layout.dbu + x, polygon.bbox().right * layout.dbu + x)
                      for polygon in region.each())
    return spans(METAL1), spans(GATPOLY)


def gate_bar(cell, gates, edge, direction):
    """Poly bar over the gate ends past one Activ edge, contacted along a Metal1 strap; returns the strap."""
    left, right = gates[0][0], gates[-1][1]
    box(cell, GATPOLY, left, edge + direction * GATE_BAR_START, right, edge + direction * GATE_BAR_END)
    strap_left, strap_right = left + STRAP_INSET, right - STRAP_INSET
    strap = box(cell, METAL1, strap_left, edge + direction * STRAP_START, strap_right, edge + direction * STRAP_END)

    # contact the bar along the strap
    near = edge + direction * GATE_CONT_START
    far = near + direction * CONT_SIZE
    inner = strap_right - strap_left - 2 * CONT_ENDCAP
    count = math.floor((inner + CONT_SPACE) / (CONT_SIZE + CONT_SPACE) + 1e-9)
    start = strap_left + (strap_right - strap_left - count * CONT_SIZE - (count - 1) * CONT_SPACE) / 2
    for index in range(count):
        x = start + index * (CONT_SIZE + CONT_SPACE)
        box(cell, CONT, x, near, x + CONT_SIZE, far)
    return strap


def fill(cell, width, height, l, max_finger_width=14.8, gate_net="TAP", ground_net="VSSA"):
    """Fill the rectangle (0, 0) to (width, height) with sg13_hv_nmos gate capacitors.

    Gates go to gate_net, sources, drains and bulk to ground_net through ptap rails. Rows
    alternate in orientation, so that two rows share either a gate bar or a ptap rail.
    """
    shape = plan(width, height, l, max_finger_width)
    left = THICKGATEOX_MARGIN
    row_width = activ_width(shape.fingers, l)

    # stack ptaps and rows
    y = THICKGATEOX_MARGIN
    ptaps = [y]
    y += PTAP_LENGTH + PTAP_TO_ACTIV
    rows = []
    for index in range(shape.rows):
        rows.append(snap(y))
        y += shape.w
        if index < shape.rows - 1:
            y += row_gaps(shape.rows)[index]
            if index % 2:
                ptaps.append(snap(y - PTAP_TO_ACTIV - PTAP_LENGTH))
    if shape.rows % 2 == 0:
        ptaps.append(snap(y + PTAP_TO_ACTIV))

    # tie the substrate
    for ptap_y in ptaps:
        tap(cell, "p", left, ptap_y, row_width, PTAP_LENGTH)
        box(cell, METAL1, left, ptap_y, left + row_width, ptap_y + PTAP_LENGTH)

    # place rows and gate bars
    straps = []
    outer = []
    for index, row_y in enumerate(rows):
        strips, gates = place_row(cell, shape.fingers, shape.w, l, left, row_y)
        up = index % 2 == 0
        if up:
            straps.append(gate_bar(cell, gates, row_y + shape.w, 1))

        # carry every strip to its ptap rail
        rail = row_y - PTAP_TO_ACTIV if up else row_y + shape.w + PTAP_TO_ACTIV
        for strip_left, strip_right in strips:
            box(cell, METAL1, strip_left, rail, strip_right, row_y if up else row_y + shape.w)
        outer.append((strips[0], strips[-1]))

    # Run the outer strips past each shared gate bar, which stops short of them, to join the ground of both rows.
    for index in range(0, shape.rows - 1, 2):
        for strip_left, strip_right in outer[index]:
            box(cell, METAL1, strip_left, rows[index] + shape.w, strip_right, rows[index + 1])

    # join gate straps in Metal2
    if len(straps) > 1:
        low, high = straps[0].left + STRAP_VIA_INSET, straps[0].right - STRAP_VIA_INSET
        count = max(2, math.floor((high - low) / STRAP_VIA_PITCH) + 1)
        for step in range(count):
            x = snap(low + (high - low) * step / (count - 1))
            for strap in straps:
                middle = (strap.bottom + strap.top) / 2
                box(cell, VIA1, x - VIA_SIZE / 2, middle - VIA_SIZE / 2, x + VIA_SIZE / 2, middle + VIA_SIZE / 2)
            box(cell, METAL2, x - METAL2_WIDTH / 2, straps[0].bottom - STRAP_METAL2_OVERHANG, x + METAL2_WIDTH / 2,
                straps[-1].top + STRAP_METAL2_OVERHANG)

    # cover in thick oxide and label
    top = y if shape.rows % 2 else ptaps[-1] + PTAP_LENGTH
    box(cell, THICKGATEOX, 0.0, 0.0, 2 * THICKGATEOX_MARGIN + row_width, top + THICKGATEOX_MARGIN)
    label(cell, METAL1, gate_net, (straps[0].left + straps[0].right) / 2, (straps[0].bottom + straps[0].top) / 2)
    label(cell, METAL1, ground_net, left + row_width / 2, ptaps[0] + PTAP_LENGTH / 2)
    print(f"moscap: {shape.rows} x {shape.fingers} fingers of w = {shape.w:.2f} um, l = {l:.2f} um, "
          f"gate area {shape.gate_area:.1f} um2")
    return shape
