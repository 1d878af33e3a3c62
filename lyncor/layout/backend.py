# backend layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    DIGIBND, METAL1, METAL2, METAL2_WIDTH, METAL3, METAL4, METAL_MIN_AREA, TEXT_PURPOSE, VIA2, VIA3, VIA_HALF, VIA_REACH, box,
    label, load_sizes, new_cell, snap, via1, write_flat,
)
from gates import build_gate  # noqa: E402
from stdcell import HEIGHT, NTAP_HEIGHT, PTAP_HEIGHT  # noqa: E402

SIZES = Path(__file__).resolve().parents[1] / "design" / "gates.toml"

WIRE_WIDTH = 0.2
WIRE_SPACE = 0.21
WIRE_PITCH = WIRE_WIDTH + WIRE_SPACE
LEVEL_PITCH = 0.5
SEARCH_STEP = 0.05
MIN_LENGTH = METAL_MIN_AREA / WIRE_WIDTH

# supply straps left of the rows
STRAP_VSSD = -2.5
STRAP_VDDD = -1.2
RAIL_REACH = {"VSSD": -2.9, "VDDD": -1.6}


def instances():
    """Rows of (instance, gate, port nets), bottom row first."""
    def thermometer(k):
        return "VDDD" if k == 0 else "VSSD" if k == 16 else f"T{k}"

    majority = [(f"MAJ{k}", "gate_maj3", {"A": thermometer(k - 1), "B": thermometer(k), "C": thermometer(k + 1),
                                          "Y": f"C{k}"}) for k in range(1, 16)]
    one_hot = [(f"XOR{k}", "gate_xor2", {"A": f"C{k}", "B": f"C{k + 1}" if k < 15 else "VSSD", "Y": f"H{k}"})
               for k in range(1, 16)]
    encoder = []
    for bit in range(4):
        ones = [k for k in range(1, 16) if k >> bit & 1]
        for half, indices in (("A", ones[:4]), ("B", ones[4:])):
            encoder.append((f"NOR{bit}{half}", "gate_nor4",
                            dict(zip("ABCD", (f"H{k}" for k in indices)), Y=f"G{bit}{half}")))
        encoder.append((f"NAND{bit}", "gate_nand2", {"A": f"G{bit}A", "B": f"G{bit}B", "Y": f"E{bit}"}))
        encoder.append((f"BUF{bit}", "gate_outbuf", {"A": f"E{bit}", "Y": f"D{bit}"}))
    return [majority, one_hot, encoder]


def rail_y(row, net):
    """Centre of a row's rail; odd rows are mirrored, so that neighbouring rows share rails."""
    low = PTAP_HEIGHT / 2 if net == "VSSD" else HEIGHT - NTAP_HEIGHT / 2
    return row * HEIGHT + (HEIGHT - low if row % 2 else low)


def place(layout, top, sizes):
    """Place the gate rows; returns pins as (net, y, left, right) and each row's width."""
    cells = {}
    pins = []
    widths = []
    for row, members in enumerate(instances()):
        x = 0.0
        for name, kind, nets in members:
            if kind not in cells:
                cells[kind] = build_gate(layout, kind, sizes, f"{kind}_placed", labels=False)
            gate = cells[kind]
            if row % 2:
                transform = pya.DTrans(pya.DTrans.M0, pya.DVector(x, (row + 1) * HEIGHT))
            else:
                transform = pya.DTrans(pya.DVector(x, row * HEIGHT))
            top.insert(pya.DCellInstArray(gate.cell.cell_index(), transform))
            for port, pin in gate.pins.items():
                y = (row + 1) * HEIGHT - pin.y if row % 2 else row * HEIGHT + pin.y
                pins.append({"net": nets[port], "y": snap(y), "left": x + pin.left, "right": x + pin.right,
                             "row": row, "instance": name})
            x = snap(x + gate.width)
        widths.append(x)
    return pins, widths


def assign_levels(pins, height):
    """One Metal4 level a net, nearest the mean of its pins, clear of other nets on that level."""
    levels = [snap(LEVEL_PITCH + index * LEVEL_PITCH) for index in range(int((height - LEVEL_PITCH) / LEVEL_PITCH))]
    nets = {}
    for pin in pins:
        if pin["net"] not in ("VDDD", "VSSD"):
            nets.setdefault(pin["net"], []).append(pin)
    taken = {level: [] for level in levels}
    chosen = {}
    order = sorted(nets, key=lambda net: -(max(p["right"] for p in nets[net]) - min(p["left"] for p in nets[net])))
    for net in order:
        members = nets[net]
        left = min(pin["left"] for pin in members)
        right = max(pin["right"] for pin in members)
        wanted = sum(pin["y"] for pin in members) / len(members)
        for level in sorted(levels, key=lambda level: (abs(level - wanted), level)):
            if all(right + WIRE_SPACE <= other_left or other_right + WIRE_SPACE <= left
                   for other_left, other_right in taken[level]):
                taken[level].append((left, right))
                chosen[net] = level
                break
        else:
            raise ValueError(f"no Metal4 level is free for {net}")
    return chosen


def assign_drops(pins, ends):
    """A Metal3 drop x for each pin, within its Metal2 segment and clear of every other drop it overlaps."""
    placed = []
    order = sorted(range(len(pins)), key=lambda index: pins[index]["right"] - pins[index]["left"])
    for index in order:
        pin = pins[index]
        end = ends[index]
        low, high = min(pin["y"], end), max(pin["y"], end)
        if high - low < MIN_LENGTH - 2 * VIA_REACH:
            middle = (low + high) / 2
            low, high = middle - (MIN_LENGTH / 2 - VIA_REACH), middle + (MIN_LENGTH / 2 - VIA_REACH)
        first, last = pin["left"] + VIA_REACH, pin["right"] - VIA_REACH
        middle = (first + last) / 2
        steps = int((last - first) / 2 / SEARCH_STEP) + 1
        candidates = [snap(middle + sign * step * SEARCH_STEP) for step in range(steps) for sign in (1, -1)]
        for x in candidates:
            if not first - 1e-6 <= x <= last + 1e-6:
                continue
            clear = all(abs(x - other_x) >= WIRE_PITCH - 1e-6
                        or high + VIA_REACH + WIRE_SPACE <= other_low - VIA_REACH
                        or other_high + VIA_REACH + WIRE_SPACE <= low - VIA_REACH
                        for other_x, other_low, other_high in placed)
            if clear:
                placed.append((x, low, high))
                pin["x"] = x
                pin["span"] = (low, high)
                break
        else:
            raise ValueError(f"no room for the drop of {pin['net']} at {pin['instance']}")


def via(cell, layer, x, y):
    box(cell, layer, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def build(layout, top, sizes):
    pins, widths = place(layout, top, sizes)
    rows = len(widths)
    height = rows * HEIGHT

    # pick levels and drops
    levels = assign_levels(pins, height)
    ends = []
    for pin in pins:
        if pin["net"] in levels:
            ends.append(levels[pin["net"]])
        else:
            rails = [rail_y(row, pin["net"]) for row in range(rows) if row in (pin["row"] - 1, pin["row"], pin["row"] + 1)]
            ends.append(min(rails, key=lambda y: abs(y - pin["y"])))
    assign_drops(pins, ends)
    print(f"backend: {len(pins)} pins on {len(levels)} nets, {len(set(levels.values()))} Metal4 levels")

    # draw drops
    for pin, end in zip(pins, ends):
        x, (low, high) = pin["x"], pin["span"]
        box(top, METAL3, x - WIRE_WIDTH / 2, low - VIA_REACH, x + WIRE_WIDTH / 2, high + VIA_REACH)
        via(top, VIA2, x, pin["y"])
        if pin["net"] in levels:
            via(top, VIA3, x, end)
        else:
            via(top, VIA2, x, end)
            box(top, METAL2, x - MIN_LENGTH / 2, end - METAL2_WIDTH / 2, x + MIN_LENGTH / 2, end + METAL2_WIDTH / 2)
            via1(top, x, end)

    # draw Metal4 levels
    for net, level in levels.items():
        xs = [pin["x"] for pin in pins if pin["net"] == net]
        left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
        if right - left < MIN_LENGTH:
            middle = (left + right) / 2
            left, right = middle - MIN_LENGTH / 2, middle + MIN_LENGTH / 2
        box(top, METAL4, left, level - WIRE_WIDTH / 2, right, level + WIRE_WIDTH / 2)
        if net[0] in "TD":
            top.shapes(layout.layer(METAL4[0], TEXT_PURPOSE)).insert(pya.DText(net, snap(left + VIA_REACH), level))

    # strap the rails together left of the rows
    for net, strap in (("VSSD", STRAP_VSSD), ("VDDD", STRAP_VDDD)):
        ys = []
        for y in sorted(rail_y(row, net) for row in range(rows)):
            if ys and y - ys[-1] < HEIGHT / 2:
                ys[-1] = snap((ys[-1] + y) / 2)
            else:
                ys.append(y)
        for y in ys:
            shared = any(abs(rail_y(row, net) - y) > 0.01 for row in range(rows)
                         if abs(rail_y(row, net) - y) < HEIGHT / 2)
            half = (PTAP_HEIGHT if net == "VSSD" else NTAP_HEIGHT) * (1 if shared else 0.5)
            box(top, METAL1, RAIL_REACH[net], y - half, 0.0, y + half)
            via1(top, strap, y)
        box(top, METAL2, strap - WIRE_WIDTH, ys[0] - VIA_REACH, strap + WIRE_WIDTH, ys[-1] + VIA_REACH)
        label(top, METAL2, net, strap, (ys[0] + ys[-1]) / 2)

    # mark the digital half
    extent = top.dbbox()
    box(top, DIGIBND, extent.left, extent.bottom, extent.right, extent.top)


def main():
    name = globals().get("cell") or "backend"
    output = globals().get("output") or f"build/gds/{name}.gds"
    sizes = load_sizes(globals().get("sizes") or SIZES)
    layout, top = new_cell(name)
    build(layout, top, sizes)
    write_flat(layout, top, output)


if __name__ == "__main__":
    main()
