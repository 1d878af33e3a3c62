# Router test cells

import math
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    GATE_PAD_END, GATE_PAD_START, GATE_VIA_CENTER, METAL1, METAL5, THICKGATEOX, TOPMETAL1, VIA_METAL1_HALF, Mos,
    activ_width, box, extend_strip, gate_contact, label, load_sizes, new_cell, place_mos, snap, tap, um, write_flat,
)
from router import PITCH, TOP_PAD, TOP_VIA_PAD, WIRE, Router, run, stack  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "router_cells.toml"

# placement in um: gate to gate along a row, grid origin to the first gate,
# gate track to gate track across the channel, Activ to the rail's Metal1,
# and the first Activ to the strap that joins the rails
DEVICE_PITCH = 2.5
EDGE = 3.0
STRAP_GAP = 2.0
CHANNEL = 6.0
RAIL_GAP = 0.75
RAIL_HEIGHT = 0.6
TAP_LENGTH = 0.5

# PCell geometry: the Metal1 strips lie on the Activ, and ThickGateOx reaches past it
STRIP_HALF = 0.08
OXIDE_SIDE = 0.27
OXIDE_END = 0.52

# cap_cmim: Metal5 past the MIM (MIM.c), and the gaps to the rows and to the TopMetal1 stack
PLATE_MARGIN = 0.6
CAP_GAP = 3.0
STACK_GAP = 2.0


def on_grid(value):
    """Nearest router track at or above value."""
    return snap(math.ceil(value / PITCH - 1e-6) * PITCH)


def gate_pin(top, device, direction):
    """Gate contact whose pad reaches one track away from the drain; returns the pad as a pin."""
    via_x = device.gate_x - PITCH
    gate_contact(top, device, direction, via_x=via_x, via=False)
    edge = device.edge(direction)
    near, far = sorted((edge + direction * GATE_PAD_START, edge + direction * GATE_PAD_END))
    return (METAL1, pya.DBox(via_x - VIA_METAL1_HALF, near, device.gate_x + VIA_METAL1_HALF, far))


def drain_pin(top, device, direction, track):
    """Drain strip carried past the gate end to the next track out; returns it as a pin."""
    end = track + direction * WIRE / 2
    extend_strip(top, device, "right", end)
    x = device.strip("right")
    low, high = sorted((end, device.edge(-direction)))
    return (METAL1, pya.DBox(x - STRIP_HALF, low, x + STRIP_HALF, high))


def rail(top, left, right, y):
    """VSSA rail of Metal1 on a substrate tie."""
    tap(top, "p", left, y - TAP_LENGTH / 2, right - left, TAP_LENGTH)
    box(top, METAL1, left, y - RAIL_HEIGHT / 2, right, y + RAIL_HEIGHT / 2)


def place_rows(top, size, wiring):
    """Two rows of devices facing each other across the routing channel; returns the pins of each net.

    The gate pads and drain ends of both rows lie on tracks at the channel's edges, and the sources
    run outwards to a VSSA rail behind each row.
    """
    nets, w, l = size["nets"], size["w"], size["l"]
    group = len(wiring["top_drain"])
    if nets % group:
        raise ValueError(f"{top.name}: {nets} nets do not fill groups of {group}")

    # put the gate pads of both rows on tracks
    bottom_gate_row = on_grid(RAIL_HEIGHT + RAIL_GAP + w + GATE_VIA_CENTER)
    top_gate_row = snap(bottom_gate_row + CHANNEL)
    bottom_y = snap(bottom_gate_row - GATE_VIA_CENTER - w)
    bottom_rail = snap(bottom_y - RAIL_GAP - RAIL_HEIGHT / 2)
    top_y = snap(top_gate_row + GATE_VIA_CENTER)
    top_rail = snap(top_y + w + RAIL_GAP + RAIL_HEIGHT / 2)

    # place devices, gates and drains into the channel, sources out to the rails
    activ = activ_width(top.layout(), "n", w, l)
    pins = {f"NET{index}": [] for index in range(nets)}
    devices = []
    for index in range(nets):
        base, slot = index - index % group, index % group
        gate_x = EDGE + index * DEVICE_PITCH
        top_device = Mos(f"TOP{index}", "n", w, l, f"NET{index}", "VSSA", f"NET{base + wiring['top_drain'][slot]}")
        bottom_device = Mos(f"BOTTOM{index}", "n", w, l, f"NET{base + wiring['bottom_gate'][slot]}", "VSSA",
                            f"NET{index}")
        for device, y, direction, gate_row, rail_y in ((top_device, top_y, -1, top_gate_row, top_rail),
                                                       (bottom_device, bottom_y, 1, bottom_gate_row, bottom_rail)):
            device.y = y
            device.x = snap(gate_x - activ / 2)
            place_mos(top, device)
            extend_strip(top, device, "left", rail_y)
            pins[device.gate].append(gate_pin(top, device, direction))
            pins[device.right].append(drain_pin(top, device, direction, gate_row + direction * PITCH))
            devices.append(device)

    # check that the pins sit on tracks
    first = devices[0]
    if abs(first.strip("right") - first.gate_x - PITCH) > 1e-6:
        raise ValueError(f"{top.name}: at l = {l} um the drain strip is off the router's tracks")

    # draw both rails and join them at the left end
    left = min(device.x for device in devices)
    right = max(device.right_edge for device in devices)
    for rail_y in (bottom_rail, top_rail):
        rail(top, left, right, rail_y)
    strap = snap(left - STRAP_GAP)
    box(top, METAL1, strap - RAIL_HEIGHT / 2, bottom_rail - RAIL_HEIGHT / 2, left, bottom_rail + RAIL_HEIGHT / 2)
    box(top, METAL1, strap - RAIL_HEIGHT / 2, top_rail - RAIL_HEIGHT / 2, left, top_rail + RAIL_HEIGHT / 2)
    box(top, METAL1, strap - RAIL_HEIGHT / 2, bottom_rail, strap + RAIL_HEIGHT / 2, top_rail)
    label(top, METAL1, "VSSA", left + RAIL_HEIGHT, bottom_rail)

    # cover both rows and their ties in one ThickGateOx box
    box(top, THICKGATEOX, left - OXIDE_SIDE, bottom_rail - RAIL_HEIGHT / 2 - OXIDE_END, right + OXIDE_SIDE,
        top_rail + RAIL_HEIGHT / 2 + OXIDE_END)

    # label each net on its top gate pad
    for device in devices[::2]:
        label(top, METAL1, device.gate, device.gate_x, top_gate_row)
    extent = pya.DBox(0, 0, right + EDGE, on_grid(top_rail + RAIL_HEIGHT))
    return pins, devices, extent


def place_capacitor(top, size, pins, extent):
    """cap_cmim beside the rows, its plates joined to two nets; returns the grown extent."""
    layout = top.layout()
    cmim = size["cmim"]
    pcell = layout.create_cell("cmim", "SG13_dev", {"w": um(cmim["w"]), "l": um(cmim["l"])})

    # Place the MIM right of the stack point, with a track through the middle of the Metal5 margin below it.
    stack_x = on_grid(extent.right + CAP_GAP)
    x = snap(stack_x + STACK_GAP + PLATE_MARGIN)
    y = snap(on_grid(extent.center().y - cmim["l"] / 2) + PLATE_MARGIN / 2)
    top.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))

    # lead PLUS out on TopMetal1 to a stack down to Metal5 beside the plate
    stack_y = on_grid(y + cmim["l"] / 2)
    run(top, TOPMETAL1, stack_x, stack_y, x + cmim["w"] / 2, stack_y, TOP_PAD)
    stack(top, stack_x, stack_y, METAL5, TOPMETAL1)
    half = TOP_VIA_PAD / 2
    plus = pya.DBox(stack_x - half, stack_y - half, stack_x + half, stack_y + half)
    pins[f"NET{cmim['plus']}"].append((METAL5, plus))

    # join MINUS through the Metal5 margin under the MIM
    margin = pya.DBox(x - PLATE_MARGIN, y - PLATE_MARGIN, x + cmim["w"] + PLATE_MARGIN, y)
    pins[f"NET{cmim['minus']}"].append((METAL5, margin))
    print(f"{top.name}: cap_cmim {cmim['w']} x {cmim['l']} um, PLUS on NET{cmim['plus']}, "
          f"MINUS on NET{cmim['minus']}")
    top_edge = max(extent.top, on_grid(y + cmim["l"] + PLATE_MARGIN + 1.0))
    return pya.DBox(extent.left, min(extent.bottom, on_grid(y - 2 * PLATE_MARGIN - 1.0)),
                    on_grid(x + cmim["w"] + PLATE_MARGIN + 1.0), top_edge)


def build(top, size, wiring):
    pins, devices, extent = place_rows(top, size, wiring)
    if "cmim" in size:
        extent = place_capacitor(top, size, pins, extent)
    print(f"{top.name}: {len(devices)} devices, routing area {extent.width():.1f} x {extent.height():.1f} um")

    # route every net, then draw them all
    router = Router(top, extent)
    for net, net_pins in pins.items():
        router.route(net, net_pins)
    drawn = router.draw()
    shapes = sum(len(net_shapes) for _, net_shapes in drawn)
    print(f"{top.name}: routed {len(drawn)} nets with {shapes} wire shapes")


def main():
    name = globals().get("cell") or "router_4"
    output = globals().get("output") or f"build/gds/{name}.gds"
    path = globals().get("sizes") or SIZES
    sizes = load_sizes(path)
    if name not in sizes:
        raise ValueError(f"{Path(path).name} has no table [{name}]")
    layout, top = new_cell(name)
    build(top, sizes[name], sizes)

    # flatten and write the GDS
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
