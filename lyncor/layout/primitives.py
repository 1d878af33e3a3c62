# SG13G2 layout primitives

import dataclasses
import tomllib
from pathlib import Path

import pya

GRID = 0.005

# GDS layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
DIGIBND = (16, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TEXT_PURPOSE = 25

PCELLS = {"n": "nmosHV", "p": "pmosHV"}

# rule values in um
CONT_SIZE = 0.16
VIA_SIZE = 0.19
VIA_ENDCAP = 0.05
METAL1_WIDTH = 0.16
METAL1_SPACE = 0.18
METAL2_WIDTH = 0.2
METAL2_SPACE = 0.21
BUS_WIDTH = 0.3
BUS_SPACE = 0.25
METAL_MIN_AREA = 0.144
METAL3_WIDTH = 0.2
METAL3_SPACE = 0.21

# PCell geometry
STRIP_INSET = 0.15

# gate contact, outward from the Activ edge
GATE_CONT_START = 0.14
GATE_POLY_END = 0.37
GATE_PAD_START = 0.31
GATE_VIA_CENTER = 0.455
GATE_PAD_END = 0.60

# via pads
VIA_HALF = VIA_SIZE / 2
VIA_METAL1_HALF = VIA_HALF + 0.01
VIA_REACH = VIA_HALF + VIA_ENDCAP
VIA_PITCH = METAL2_WIDTH + METAL2_SPACE
TRACK_GAP = 2 * VIA_REACH + METAL3_SPACE


def new_cell(name):
    """A layout in the kit's units holding one top cell of that name."""
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def load_sizes(path):
    """All tables of a sizes file."""
    with open(path, "rb") as file:
        return tomllib.load(file)


def load_table(path, name):
    """A cell's table of a sizes file."""
    sizes = load_sizes(path)
    if name not in sizes:
        raise ValueError(f"{Path(path).name} has no table [{name}]")
    return sizes[name]


def write_flat(layout, top, output):
    """Flatten the top cell, drop every other cell and write the GDS."""
    top.flatten(-1, True)
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() != top.cell_index()]:
        layout.delete_cell(index)
    extent = top.dbbox()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    layout.write(output)
    print(f"{top.name}: wrote {extent.width():.2f} x {extent.height():.2f} um to {output}")
    return extent


def write_sized(build, script, default_name, sizes):
    """Main of a generator whose cell is drawn from one table of a sizes file.

    script is the generator's globals, where KLayout's -rd puts cell, output
    and sizes.
    """
    name = script.get("cell") or default_name
    output = script.get("output") or f"build/gds/{name}.gds"
    size = load_table(script.get("sizes") or sizes, name)
    layout, top = new_cell(name)
    build(layout, top, size)
    return write_flat(layout, top, output)


def snap(value):
    return round(value / GRID) * GRID


def um(value):
    return f"{snap(value):.3f}u"


def box(cell, layer, left, bottom, right, top):
    shape = pya.DBox(snap(min(left, right)), snap(min(bottom, top)), snap(max(left, right)), snap(max(bottom, top)))
    cell.shapes(cell.layout().layer(*layer)).insert(shape)
    return shape


def wire(cell, layer, x0, y0, x1, y1, width):
    """A horizontal or vertical wire whose square ends reach half its width past both points."""
    half = width / 2
    if abs(y1 - y0) < abs(x1 - x0):
        return box(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
    return box(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(metal[0], TEXT_PURPOSE)).insert(pya.DText(text, snap(x), snap(y)))


def via1(cell, x, y):
    """Via1 on a vertical Metal1 strip, widened around the via."""
    box(cell, VIA1, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)
    box(cell, METAL1, x - VIA_METAL1_HALF, y - VIA_REACH, x + VIA_METAL1_HALF, y + VIA_REACH)


def via2(cell, x, y):
    box(cell, VIA2, x - VIA_HALF, y - VIA_HALF, x + VIA_HALF, y + VIA_HALF)


def metal2_riser(cell, x, y0, y1):
    """Vertical Metal2 over vias centred at both ends, stretched up to the minimum area."""
    low, high = min(y0, y1), max(y0, y1)
    high = max(high, low + METAL_MIN_AREA / METAL2_WIDTH - 2 * VIA_REACH)
    return box(cell, METAL2, x - METAL2_WIDTH / 2, low - VIA_REACH, x + METAL2_WIDTH / 2, high + VIA_REACH)


def metal3_track(cell, y, x0, x1):
    """Horizontal Metal3 over vias centred at both ends, stretched about its middle to the minimum area."""
    low, high = min(x0, x1), max(x0, x1)
    shortfall = METAL_MIN_AREA / METAL3_WIDTH - 2 * VIA_REACH - (high - low)
    if shortfall > 0:
        low, high = low - shortfall / 2, high + shortfall / 2
    return box(cell, METAL3, low - VIA_REACH, y - METAL3_WIDTH / 2, high + VIA_REACH, y + METAL3_WIDTH / 2)


def stacked_via(cell, x, y):
    """Metal1 strip up to Metal3, the Metal2 pad running upwards."""
    via1(cell, x, y)
    via2(cell, x, y)
    metal2_riser(cell, x, y, y)


def tap(cell, kind, x, y, width, length):
    """Kit tie PCell (ptap1 or ntap1) with its Activ's lower left corner at (x, y)."""
    tie = cell.layout().create_cell(f"{kind}tap1", "SG13_dev", {"w": um(width), "l": um(length)})
    cell.insert(pya.DCellInstArray(tie.cell_index(), pya.DTrans(snap(x), snap(y))))


def resistor(layout, w, l):
    """rppd PCell with the extent of its pSD and its two Metal1 terminals, bottom first."""
    pcell = layout.create_cell("rppd", "SG13_dev", {"w": um(w), "l": um(l)})
    extent = pya.Region(pcell.begin_shapes_rec(layout.layer(*PSD))).bbox().to_dtype(layout.dbu)
    metal = pya.Region(pcell.begin_shapes_rec(layout.layer(*METAL1))).merged()
    terminals = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in metal.each()), key=lambda area: area.bottom)
    if len(terminals) != 2:
        raise ValueError(f"the rppd PCell drew {len(terminals)} Metal1 terminals")
    return pcell, extent, terminals


@dataclasses.dataclass
class Mos:
    """A single-finger thick-oxide MOS with the nets of its left and right strips."""

    name: str
    kind: str
    w: float
    l: float
    gate: str
    left: str
    right: str
    x: float = 0.0
    y: float = 0.0
    width: float = 0.0

    @property
    def top(self):
        return self.y + self.w

    @property
    def right_edge(self):
        return self.x + self.width

    @property
    def gate_x(self):
        return snap(self.x + self.width / 2)

    def strip(self, side):
        return snap(self.x + STRIP_INSET if side == "left" else self.x + self.width - STRIP_INSET)

    def sides(self):
        return (("left", self.left), ("right", self.right))

    def strip_of(self, net):
        return self.strip("left" if self.left == net else "right")

    def edge(self, direction):
        return self.top if direction > 0 else self.y


def activ_width(layout, kind, w, l):
    """Activ width of a single-finger device, read from the PCell."""
    pcell = layout.create_cell(PCELLS[kind], "SG13_dev", {"w": um(w), "l": um(l), "ng": "1"})
    return pya.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().width() * layout.dbu


def place_mos(cell, device):
    """Kit PCell with its Activ's lower left corner at the device's (x, y)."""
    layout = cell.layout()
    pcell = layout.create_cell(PCELLS[device.kind], "SG13_dev", {"w": um(device.w), "l": um(device.l), "ng": "1"})
    device.width = pya.Region(pcell.begin_shapes_rec(layout.layer(*ACTIV))).bbox().width() * layout.dbu
    cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(snap(device.x), snap(device.y))))
    return device


def gate_contact(cell, device, direction, via_x=None, via=True):
    """Poly head, contact and Metal1 pad past the top (+1) or bottom (-1) gate end; returns the via point.

    The PCell stops the poly 0.18 um past the Activ, too short for a contact. The via may
    sit beside the gate (via_x) to keep its Metal2 off a neighbouring riser; that part of
    the pad starts far enough out to clear the strip ends.
    """
    x = device.gate_x
    edge = device.edge(direction)
    via_x = x if via_x is None else snap(via_x)
    via_y = snap(edge + direction * GATE_VIA_CENTER)
    box(cell, GATPOLY, x - device.l / 2, edge, x + device.l / 2, edge + direction * GATE_POLY_END)
    near = edge + direction * GATE_CONT_START
    far = near + direction * CONT_SIZE
    box(cell, CONT, x - CONT_SIZE / 2, near, x + CONT_SIZE / 2, far)
    box(cell, METAL1, x - CONT_SIZE / 2, near - direction * VIA_ENDCAP, x + CONT_SIZE / 2, far + direction * VIA_ENDCAP)
    box(cell, METAL1, min(x, via_x) - VIA_METAL1_HALF, edge + direction * GATE_PAD_START,
        max(x, via_x) + VIA_METAL1_HALF, edge + direction * GATE_PAD_END)
    if via:
        box(cell, VIA1, via_x - VIA_HALF, via_y - VIA_HALF, via_x + VIA_HALF, via_y + VIA_HALF)
    return via_x, via_y


def strip_via(cell, device, net, y):
    """Via1 on the strip of a net, which must hold it with its endcaps."""
    if not device.y + VIA_REACH - 0.001 <= y <= device.top - VIA_REACH + 0.001:
        raise ValueError(f"{device.name} is too narrow for a via at y={y:.3f}")
    x = device.strip_of(net)
    via1(cell, x, y)
    return x


def extend_strip(cell, device, side, y):
    """Carry a strip's Metal1 past the Activ to y, e.g. into a supply rail."""
    x = device.strip(side)
    start = device.top if y > device.top else device.y
    box(cell, METAL1, x - METAL1_WIDTH / 2, start, x + METAL1_WIDTH / 2, y)


@dataclasses.dataclass
class CommonCentroidRow:
    devices: list
    gate_labels: dict
    tracks: dict
    drops: dict
    source_strips: list


def metal2_pad(cell, x, y):
    """Metal2 of the minimum area centred on a via."""
    half = max(VIA_REACH, METAL_MIN_AREA / METAL2_WIDTH / 2)
    return box(cell, METAL2, x - METAL2_WIDTH / 2, y - half, x + METAL2_WIDTH / 2, y + half)


def common_centroid_pair(cell, kind, w, l, fingers, prefixes, nets, y, gap, gate_direction=-1):
    """Row A B B A A B B A ... of single-finger devices about x = 0, with a shorted dummy at each end.

    nets names gate_a, gate_b, drain_a, drain_b, source and dummy. Each finger turns its drain
    strip to its neighbour of the other side, so drain strips face drain strips and source strips
    face source or dummy strips. The two gate buses trade places at x = 0, and two source tracks
    enclose the drain tracks, so that both sides see the same neighbours. Each drain is fed by a
    drop over a source strip of its own half (drain_a left, drain_b right), mirror images of each
    other, which the caller reaches from above the row.
    """
    if fingers % 2:
        raise ValueError("a common-centroid pair needs an even number of fingers")
    pattern = "ABBA" * (fingers // 2)
    width = activ_width(cell.layout(), kind, w, l)
    pitch = width + gap
    count = len(pattern) + 2
    first = -count * pitch / 2 + gap / 2

    # place fingers and dummies
    devices = []
    taken = {"A": 0, "B": 0}
    for index in range(count):
        x = snap(first + index * pitch)
        if index in (0, count - 1):
            dummy = nets["dummy"]
            device = Mos(f"{prefixes[0]}_DUMMY{min(index, 1)}", kind, w, l, dummy, dummy, dummy, x, y)
        else:
            side = pattern[index - 1]
            drain = nets[f"drain_{side.lower()}"]
            source = nets["source"]
            drain_left = index > 1 and pattern[index - 2] != side
            left, right = (drain, source) if drain_left else (source, drain)
            name = f"{prefixes[0 if side == 'A' else 1]}_{taken[side]}"
            taken[side] += 1
            device = Mos(name, kind, w, l, nets[f"gate_{side.lower()}"], left, right, x, y)
        devices.append(place_mos(cell, device))
    fingers_only = devices[1:-1]

    # route gates to the bus of their half
    edge = y if gate_direction < 0 else y + w
    near = snap(edge + gate_direction * GATE_VIA_CENTER)
    far = snap(near + gate_direction * (BUS_WIDTH + BUS_SPACE))
    levels = {(nets["gate_a"], -1): near, (nets["gate_b"], -1): far, (nets["gate_a"], 1): far, (nets["gate_b"], 1): near}
    for device in fingers_only:
        x, via_y = gate_contact(cell, device, gate_direction, via=False)
        bus = levels[(device.gate, 1 if x > 0 else -1)]
        box(cell, METAL1, x - VIA_METAL1_HALF, via_y, x + VIA_METAL1_HALF, bus + gate_direction * VIA_REACH)
        box(cell, VIA1, x - VIA_HALF, bus - VIA_HALF, x + VIA_HALF, bus + VIA_HALF)

    # Run all four half buses out to the outermost gate, so each gate net has one near and one far bus of one length.
    outer = max(abs(device.gate_x) for device in fingers_only)
    inner = snap(BUS_WIDTH / 2 + BUS_SPACE + VIA_REACH)
    for (net, half), bus in levels.items():
        start = 0.0 if net == nets["gate_a"] else inner
        box(cell, METAL2, half * (start - VIA_REACH), bus - BUS_WIDTH / 2, half * (outer + VIA_REACH), bus + BUS_WIDTH / 2)

    # cross the gate buses at x = 0, gate_a in Metal2 and gate_b in Metal3
    box(cell, METAL2, -BUS_WIDTH / 2, near, BUS_WIDTH / 2, far)
    via2(cell, -inner, far)
    via2(cell, inner, near)
    box(cell, METAL3, -inner - VIA_REACH, far - BUS_WIDTH / 2, inner + BUS_WIDTH / 2, far + BUS_WIDTH / 2)
    box(cell, METAL3, inner - BUS_WIDTH / 2, far, inner + BUS_WIDTH / 2, near + gate_direction * -VIA_REACH)
    gate_labels = {nets["gate_a"]: (-outer / 2, near), nets["gate_b"]: (outer / 2, near)}

    # short the dummies
    for device in (devices[0], devices[-1]):
        gate_contact(cell, device, gate_direction, via=False)
        box(cell, METAL1, device.strip("left") - METAL1_WIDTH / 2, edge,
            device.strip("right") + METAL1_WIDTH / 2, edge + gate_direction * GATE_PAD_END)

    # stack source, drain_a, drain_b and source tracks from the gates
    order = [nets["source"], nets["drain_a"], nets["drain_b"], nets["source"]]
    if w / (len(order) + 1) < TRACK_GAP:
        raise ValueError(f"the pair's fingers ({w} um) are too narrow for {len(order)} tracks")
    heights = [snap(edge - gate_direction * w * (index + 1) / (len(order) + 1)) for index in range(len(order))]
    tracks = {net: [] for net in order}
    for net, height in zip(order, heights):
        tracks[net].append(height)

    # pick a source strip in each half for the drain drops, and the gap at x = 0 for the source drop
    source_strips = sorted({device.strip_of(nets["source"]) for device in fingers_only}, key=abs)
    left_sources = [x for x in source_strips if x < 0]
    drop_x = left_sources[1] if len(left_sources) > 1 else left_sources[0]
    drops = {nets["drain_a"]: drop_x, nets["drain_b"]: -drop_x, nets["source"]: 0.0}
    nearer = min(tracks[nets["drain_a"]][0], tracks[nets["drain_b"]][0], key=lambda height: abs(height - edge))
    farther = max(tracks[nets["source"]], key=lambda height: abs(height - edge))
    ends = {nets["drain_a"]: nearer, nets["drain_b"]: nearer, nets["source"]: farther}

    # Carry both drain drops down to the drain track nearer the gates, so they run over their source strips equally far.
    far_edge = y + w if gate_direction < 0 else y
    spans = {}
    for net, x in drops.items():
        spans[net] = sorted((ends[net] + gate_direction * VIA_REACH, far_edge))
        box(cell, METAL2, x - METAL2_WIDTH / 2, spans[net][0], x + METAL2_WIDTH / 2, spans[net][1])
        via2(cell, x, ends[net] if net == nets["source"] else tracks[net][0])

    # route sources and drains to tracks, leaving out pads that would crowd a drop
    pad_half = max(VIA_REACH, METAL_MIN_AREA / METAL2_WIDTH / 2)
    for device in fingers_only:
        for _, net in device.sides():
            x = device.strip_of(net)
            for height in tracks[net]:
                crowded = any(abs(x - drops[other]) < VIA_PITCH and height - pad_half < spans[other][1] + METAL2_SPACE
                              and height + pad_half > spans[other][0] - METAL2_SPACE for other in drops)
                if not crowded:
                    via1(cell, x, height)
                    via2(cell, x, height)
                    metal2_pad(cell, x, height)
    low = min(device.strip("left") for device in fingers_only)
    high = max(device.strip("right") for device in fingers_only)
    for heights_of_net in tracks.values():
        for height in heights_of_net:
            metal3_track(cell, height, low, high)
    return CommonCentroidRow(devices, gate_labels, tracks, drops, source_strips)
