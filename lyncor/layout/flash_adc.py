# flash_adc layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

import router  # noqa: E402
from moscap import tap_cap_pins  # noqa: E402
from primitives import DIGIBND, METAL1, METAL2, METAL3, METAL4, METAL5, TEXT_PURPOSE, THICKGATEOX, TOPMETAL1, box, label, \
    load_sizes, new_cell, snap, write_flat  # noqa: E402
from rings import double_ring, grown, sized_pplus  # noqa: E402

DESIGN = Path(__file__).resolve().parents[1] / "design"

# ladder taps and slices
TAPS = 15
TAP_PITCH = 18.0
SLICE_VIN = (-3.465, -0.455)
SLICE_VREF = (3.465, -0.455)
SLICE_CLK = (0.0, 10.5)
SLICE_T = pya.DBox(12.565, 6.11, 12.765, 11.995)
SLICE_VSSD = (-10.255, 4.43, 4.97)
SLICE_VDDD = (-7.695, 14.43, 15.37)

# cell pins, in each cell's own frame
LADDER_PIN_X = 2.5
CAP_TAP_LEFT = 1.03
CAP_VSSA = (0.62, 0.62, 1.12)
CAP_STRIP_LENGTH = 2.66
CUT_PITCH = 0.41
CLOCK_CLK = (2.86, 2.8)
CLOCK_SLICE_CLK_Y = 2.8
CLOCK_VSSD = (0.0, 0.5)
CLOCK_VDDD = (8.65, 9.8)
BACKEND_VSSD = (0.105, 19.745, -2.5)
BACKEND_VDDD = (9.655, 29.045, -1.2)
BACKEND_D = {bit: (16.86 + 18.59 * bit, 23.0) for bit in range(4)}

# floorplan in um
RESERVOIR_X = 0.6
LADDER_X = 75.5
CAP_X = 81.5
VIN_BUS_X = 120.5
VIN_STRAP_Y = 153.0
ANALOG_HOLE = pya.DBox(-2.5, -16.5, 122.5, 304.5)
HALF_GAP = 3.0
SLICE_X = 146.0
CLOCK_ORIGIN = (135.0, 4.0)
BACKEND_ORIGIN = (169.165, 218.0)
DIGITAL_HOLE_TOP = 289.0
DIGITAL_HOLE_BOTTOM = -2.5
DIGITAL_HOLE_RIGHT = 204.5
PIN_X = 210.0
STRAP_WIDTH = 1.0
BUS_WIDTH = 4.0
BRANCH_WIDTH = 0.6
BRANCH_DROP = 1.5
MARKER_MARGIN = 0.62
RETURN_RIGHT = 116.0
RETURN_STRAP = 12.0
RETURN_OVERLAP = 60.0
RESERVOIR_TOP = 286.4


def slice_y(k):
    return snap(k * TAP_PITCH - SLICE_VIN[1])


def copy_cell(layout, name, gds):
    """A cell of the layout holding a flat GDS's top cell, its port labels left out."""
    source = pya.Layout()
    source.read(str(gds))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == TEXT_PURPOSE:
            cell.shapes(index).clear()
    return cell


def place(top, cell, x, y, rotation=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, snap(x), snap(y))))


def strap(top, layer, x, y0, y1, width=STRAP_WIDTH):
    return router.run(top, layer, x, y0, x, y1, width)


def cap_pins():
    """TAP strap height and VSSA rail end of each tap capacitor cell, from its sizes."""
    sizes = load_sizes(DESIGN / "tap_cap.toml")
    return {kind: tap_cap_pins(size["area"], size["l"], size["max_finger_width"]) for kind, size in sizes.items()}


def analog_half(layout, top, cells):
    """Reservoir, ladder and tap capacitors, with the VIN bus, inside the double ring."""
    place(top, cells["vin_reservoir"], RESERVOIR_X, 0.0)
    place(top, cells["ladder"], LADDER_X, 0.0)
    pins = cap_pins()
    for k in range(1, TAPS + 1):
        kind = f"tap_cap_{k}" if k <= 2 else "tap_cap"
        tap_y, rail_right = pins[kind]
        y = k * TAP_PITCH
        place(top, cells[kind], CAP_X, y - tap_y)

        # join the ladder tap to its capacitor on Metal1
        box(top, METAL1, LADDER_X + 4.5, y - 0.13, CAP_X + CAP_TAP_LEFT + 0.5, y + 0.13)

        # carry each capacitor's VSSA strip to the ring
        bottom = y - tap_y + CAP_VSSA[1]
        box(top, METAL1, CAP_X + rail_right - CAP_STRIP_LENGTH, bottom, ANALOG_HOLE.right + 0.25, bottom + CAP_VSSA[2] - CAP_VSSA[1])

    # VIN bus on TopMetal1, fed from the reservoir's top plate
    strap(top, TOPMETAL1, VIN_BUS_X, TAP_PITCH - 2.0, TAPS * TAP_PITCH + 2.0, BUS_WIDTH)
    router.run(top, TOPMETAL1, RESERVOIR_X + 35.0, VIN_STRAP_Y, VIN_BUS_X, VIN_STRAP_Y, BUS_WIDTH)

    # tie the ladder's substrate strip and the reservoir's bottom plate to the ring
    box(top, METAL1, LADDER_X - 1.6, ANALOG_HOLE.bottom - 0.25, LADDER_X - 1.0, -14.0)
    box(top, METAL5, ANALOG_HOLE.left - 0.25, 0.0, RESERVOIR_X, RESERVOIR_TOP)
    for y in (20.0, 140.0, 260.0):
        router.stack(top, ANALOG_HOLE.left - 0.25, y, METAL1, METAL5)
    reservoir_return(top, pins)

    # reference and input pins, carried out over the rings
    outside = ANALOG_HOLE.top + 12.0
    router.run(top, METAL3, LADDER_X + LADDER_PIN_X, 288.0, LADDER_X + LADDER_PIN_X, outside, 1.0)
    router.stack(top, LADDER_X + LADDER_PIN_X, 288.0, METAL1, METAL3, METAL1)
    label(top, METAL3, "VREFP", LADDER_X + LADDER_PIN_X, outside - 0.5)
    router.run(top, METAL3, LADDER_X + LADDER_PIN_X + 2.0, 0.0, LADDER_X + LADDER_PIN_X + 2.0,
               ANALOG_HOLE.bottom - 12.0, 1.0)
    router.stack(top, LADDER_X + LADDER_PIN_X + 2.0, 0.0, METAL1, METAL3, METAL1)
    label(top, METAL3, "VREFN", LADDER_X + LADDER_PIN_X + 2.0, ANALOG_HOLE.bottom - 11.5)
    router.run(top, TOPMETAL1, RESERVOIR_X + 35.0, 280.0, RESERVOIR_X + 35.0, outside, 2.0)
    label(top, TOPMETAL1, "VIN", RESERVOIR_X + 35.0, outside - 1.0)

    # double ring
    sizes = load_sizes(DESIGN / "rings.toml")
    return double_ring(top, ANALOG_HOLE, sizes, "VSSA", "VDDA"), sizes


def reservoir_return(top, pins):
    """Join the reservoir's bottom plate to every tap capacitor's VSSA rail.

    The comparators' kick leaves VIN through the reservoir and each tap
    through its capacitor at the same edge, so the plates' return must share
    the capacitors' ground: any resistance of its own moves VIN against
    every tap by the kick current times that resistance. A Metal5 strap
    runs from the plate over the ladder to each capacitor, and a row of cuts
    on every level from Metal1 to Metal5 runs along the capacitor's VSSA rail
    beneath it. The straps stay below the 30 um of Metal5 that the kit
    allows without a slit (Slt.c.M5).
    """
    for k in range(1, TAPS + 1):
        kind = f"tap_cap_{k}" if k <= 2 else "tap_cap"
        tap_y, rail_right = pins[kind]
        span = rail_right - CAP_VSSA[0] - 2 * (router.CUT_ENCLOSURE + 0.05)
        columns = int((span + CUT_PITCH - 0.19) / CUT_PITCH)
        rail_y = k * TAP_PITCH - tap_y + (CAP_VSSA[1] + CAP_VSSA[2]) / 2
        centre = CAP_X + (CAP_VSSA[0] + rail_right) / 2
        router.stack(top, centre, rail_y, METAL1, METAL5, columns=columns)
        box(top, METAL5, RESERVOIR_X + RETURN_OVERLAP, rail_y - 1.0, RETURN_RIGHT, rail_y - 1.0 + RETURN_STRAP)


def digital_half(layout, top, cells, hole):
    """Slices, clock buffer and back end with their supplies inside the VSSD ring."""
    left = hole.left
    vssd_x, vddd_x = snap(left + 1.25), snap(left + 3.25)

    # slices with their rails run out to the supply straps
    for k in range(1, TAPS + 1):
        y = slice_y(k)
        place(top, cells["adc_slice"], SLICE_X, y)
        box(top, METAL1, vssd_x - 0.5, y + SLICE_VSSD[1], SLICE_X + SLICE_VSSD[0] + 0.5, y + SLICE_VSSD[2])
        box(top, METAL1, vddd_x - 0.5, y + SLICE_VDDD[1], SLICE_X + SLICE_VDDD[0] + 0.5, y + SLICE_VDDD[2])
        router.stack(top, vssd_x, y + 4.7, METAL1, METAL2, METAL1)
        router.stack(top, vddd_x, y + 14.9, METAL1, METAL2, METAL1)

    # clock buffer under the first slice
    x, y = CLOCK_ORIGIN
    place(top, cells["clock_buffer"], x, y)
    box(top, METAL1, vssd_x - 0.5, y + CLOCK_VSSD[0], x + 0.5, y + CLOCK_VSSD[1])
    box(top, METAL1, vddd_x - 0.5, y + CLOCK_VDDD[0], x + 0.5, y + CLOCK_VDDD[1])
    router.stack(top, vssd_x, y + 0.25, METAL1, METAL2, METAL1)
    router.stack(top, vddd_x, y + 9.2, METAL1, METAL2, METAL1)

    # clock spine on Metal5 over the slices' centres
    spine_bottom = y + CLOCK_SLICE_CLK_Y
    spine_top = slice_y(TAPS) + SLICE_CLK[1]
    router.stack(top, SLICE_X, spine_bottom, METAL2, METAL5, METAL2)
    router.run(top, METAL5, SLICE_X, spine_bottom, SLICE_X, spine_top, 1.0)
    for k in range(1, TAPS + 1):
        router.stack(top, SLICE_X + SLICE_CLK[0], slice_y(k) + SLICE_CLK[1], METAL3, METAL5, METAL3)

    # clock input, carried out over the ring
    clock_x, clock_y = x + CLOCK_CLK[0], y + CLOCK_CLK[1]
    outside = hole.bottom - 12.0
    router.stack(top, clock_x, clock_y, METAL2, METAL3, METAL2)
    router.run(top, METAL3, clock_x, clock_y, clock_x, outside, 1.0)
    label(top, METAL3, "CLK", clock_x, outside + 0.5)

    # back end, turned so that its inputs face the slices
    bx, by = BACKEND_ORIGIN
    place(top, cells["backend"], bx, by, 3)
    right_strap = snap(hole.right - 3.0)
    vddd_y = by - BACKEND_VDDD[2]
    box(top, METAL2, bx + BACKEND_VDDD[0], vddd_y - 0.2, right_strap, vddd_y + 0.2)
    vssd_y = by - BACKEND_VSSD[2]
    router.stack(top, bx + BACKEND_VSSD[1] - 0.5, vssd_y, METAL2, METAL3, METAL2)
    router.run(top, METAL3, bx + BACKEND_VSSD[1] - 0.5, vssd_y, hole.right + 0.25, vssd_y, 0.4)
    router.stack(top, hole.right + 0.25, vssd_y, METAL1, METAL3)

    # supply straps, VDDD joined under the clock buffer on Metal4
    strap(top, METAL2, vssd_x, hole.bottom - 0.25, hole.top + 0.25)
    strap(top, METAL2, vddd_x, hole.bottom + 1.5, slice_y(TAPS) + 15.5)
    strap(top, METAL2, right_strap, hole.bottom + 1.5, vddd_y + 0.2)
    link_y = hole.bottom + 2.0
    router.stack(top, vddd_x, link_y, METAL2, METAL4)
    router.stack(top, right_strap, link_y, METAL2, METAL4)
    router.run(top, METAL4, vddd_x, link_y, right_strap, link_y, 1.0)
    for y in (hole.bottom - 0.25, hole.top + 0.25):
        router.stack(top, vssd_x, y, METAL1, METAL2, METAL1)
    label(top, METAL2, "VDDD", vddd_x, link_y + 2.0)

    # pins of the output bits beyond the ring, on the router's tracks
    pins = {}
    for bit, (along, across) in BACKEND_D.items():
        rows = round((by - along - slice_y(1)) / router.PITCH)
        y = snap(slice_y(1) + rows * router.PITCH)
        pin = box(top, METAL3, PIN_X - 0.5, y - router.PAD_ACROSS / 2, PIN_X + 0.5, y + router.PAD_ACROSS / 2)
        label(top, METAL3, f"D{bit}", PIN_X, y)
        pins[bit] = pin
    return pins


def route_signals(top, pins):
    """Thermometer bits from the slices to the back end, and the output bits to their pins, on Metal3 and Metal4."""
    bx, by = BACKEND_ORIGIN
    area = pya.DBox(SLICE_X + SLICE_T.center().x - 2.0, slice_y(1), PIN_X + 1.0, slice_y(TAPS) + 16.0)
    grid = router.Router(top, area, (METAL3, METAL4))
    levels = backend_levels(top.layout())
    for k in range(1, TAPS + 1):
        y = slice_y(k)
        pin = SLICE_T.moved(SLICE_X, y)
        grid.route(f"T{k}", [(METAL2, pin), (METAL4, levels[f"T{k}"].moved(bx, by))])
    for bit, pin in pins.items():
        along, across = BACKEND_D[bit]
        x, y = bx + across, by - along
        grid.route(f"D{bit}", [(METAL4, pya.DBox(x - 0.1, y - 0.36, x + 0.1, y + 0.36)), (METAL3, pin)])
    grid.draw()


def backend_levels(layout):
    """Metal4 input levels of the back end, turned as placed, by net."""
    source = pya.Layout()
    source.read("build/gds/backend.gds")
    cell = source.top_cell()
    metal = pya.Region(cell.begin_shapes_rec(source.layer(*METAL4)))
    texts = cell.begin_shapes_rec(source.layer(METAL4[0], TEXT_PURPOSE))
    turn = pya.DTrans(3, False, 0, 0)
    levels = {}
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            point = shape.text.position()
            hit = metal.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1)))
            if not hit.is_empty():
                levels[shape.text.string] = turn * hit.bbox().to_dtype(source.dbu)
        texts.next()
    return levels


def markers(top, analog_rings, digital_ring):
    """ThickGateOx over each half with its rings, and DigiBnd over the digital half."""
    for extent in (analog_rings[-1].extent, digital_ring.extent):
        area = grown(extent, MARKER_MARGIN)
        box(top, THICKGATEOX, area.left, area.bottom, area.right, area.top)
    area = grown(digital_ring.extent, MARKER_MARGIN)
    box(top, DIGIBND, area.left, area.bottom, area.right, area.top)


def build(layout, top):
    names = ["vin_reservoir", "ladder", "tap_cap", "tap_cap_1", "tap_cap_2", "adc_slice", "clock_buffer", "backend"]
    cells = {name: copy_cell(layout, f"{name}_placed", f"build/gds/{name}.gds") for name in names}

    analog_rings, sizes = analog_half(layout, top, cells)
    left = snap(analog_rings[-1].extent.right + HALF_GAP + sizes["pplus"]["width"] + MARKER_MARGIN)
    hole = pya.DBox(left, DIGITAL_HOLE_BOTTOM, DIGITAL_HOLE_RIGHT, DIGITAL_HOLE_TOP)
    if SLICE_X - 10.875 < left + 4.5:
        raise ValueError(f"the slices at x = {SLICE_X} um overlap the supply straps of a ring at {left} um")
    pins = digital_half(layout, top, cells, hole)
    digital_ring = sized_pplus(top, hole, sizes, "VSSD")
    markers(top, analog_rings, digital_ring)

    # Run the taps on Metal4 and VIN on Metal3 straight across the rings to each slice. Every slice kicks VIN
    # at the same edge, so the branches are wide and the stacks hold arrays of cuts, to keep the kick that the
    # wiring adds to VIN near that of a tap. Each VIN stack sits beside its tap, off the tap's Metal4.
    for k in range(1, TAPS + 1):
        y = k * TAP_PITCH
        x = LADDER_X + LADDER_PIN_X
        router.stack(top, x, y, METAL1, METAL4, METAL1, columns=3)
        router.run(top, METAL4, x, y, SLICE_X + SLICE_VREF[0], y, BRANCH_WIDTH)
        router.stack(top, SLICE_X + SLICE_VREF[0], y, METAL2, METAL4, METAL2, columns=3)
        router.stack(top, VIN_BUS_X, y + BRANCH_DROP, METAL3, TOPMETAL1, columns=2, rows=2)
        router.run(top, METAL3, VIN_BUS_X, y + BRANCH_DROP, VIN_BUS_X, y, BRANCH_WIDTH)
        router.run(top, METAL3, VIN_BUS_X, y, SLICE_X + SLICE_VIN[0], y, BRANCH_WIDTH)
        router.stack(top, SLICE_X + SLICE_VIN[0], y, METAL2, METAL3, METAL2, columns=3)

    route_signals(top, pins)
    return analog_rings, digital_ring


def main():
    # flash_adc_rc is the same layout under another name, extracted with "rc"
    name = globals().get("cell") or "flash_adc"
    output = globals().get("output") or f"build/gds/{name}.gds"
    layout, top = new_cell(name)
    analog_rings, digital_ring = build(layout, top)
    for ring in analog_rings + [digital_ring]:
        print(f"{name}: {ring.kind} ring on {ring.net}, hole {ring.hole.width():.2f} x {ring.hole.height():.2f} um")
    extent = write_flat(layout, top, output)
    print(f"{name}: area {extent.width() * extent.height():.0f} um2")


if __name__ == "__main__":
    main()
