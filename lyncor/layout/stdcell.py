# Gate cell template

import dataclasses

import pya

from primitives import (
    ACTIV, GATE_PAD_START, METAL1, METAL1_WIDTH, METAL2, METAL2_WIDTH, METAL_MIN_AREA, NWELL, STRIP_INSET,
    THICKGATEOX, VIA_METAL1_HALF, VIA_REACH, Mos, activ_width, box, extend_strip, gate_contact, label, place_mos, snap, tap, via1,
)

GAP = 0.3
EDGE = GAP / 2
N_WIDTH = 1.0
P_WIDTH = 2.0
LENGTH = 0.45

# rows from the cell's bottom edge, in um
PTAP_HEIGHT = 0.5
PTAP_PSD = 0.03
PSD_TO_NGATE = 0.42
N_Y = snap(PTAP_HEIGHT + PTAP_PSD + PSD_TO_NGATE)
N_TOP = N_Y + N_WIDTH

# Metal2 tracks of the channel, above the NMOS gate pads
TRACKS = 6
TRACK_PITCH = 0.5
FIRST_TRACK = snap(N_TOP + 0.85)
TRACK_Y = [snap(FIRST_TRACK + index * TRACK_PITCH) for index in range(TRACKS)]

# NW.c1 and NW.e1 keep NWell 0.62 from NMOS Activ and around PMOS Activ and the tie.
NWELL_MARGIN = 0.62
P_Y = snap(max(N_TOP + 2 * NWELL_MARGIN, TRACK_Y[-1] + 0.55))
P_TOP = P_Y + P_WIDTH

# The nBuLay that ntap1 draws reaches 0.24 past its Activ and must stay 0.5 from P+ Activ (NBL.f).
NTAP_GAP = 0.8
NTAP_Y = snap(P_TOP + NTAP_GAP)
NTAP_HEIGHT = 1.0
# Keep the tie off the top edge, because two ties that abut there put their contacts too close (Cnt.b).
HEIGHT = snap(NTAP_Y + NTAP_HEIGHT + EDGE)

JOIN_WIDTH = 2 * VIA_METAL1_HALF
BRIDGE_HEIGHT = 0.3
SUPPLIES = ("VDDD", "VSSD")
METAL2_SPACE = 0.21
TRACK_HALF_LENGTH = METAL_MIN_AREA / METAL2_WIDTH / 2
THICKGATEOX_MARGIN = 0.62


@dataclasses.dataclass
class Column:
    """One NMOS and one PMOS finger on a common gate net; a side may be empty."""

    gate: str
    n: tuple = None
    p: tuple = None
    n_size: dict = None
    p_size: dict = None


@dataclasses.dataclass
class Pin:
    """A port's Metal2 segment in cell coordinates."""

    net: str
    y: float
    left: float
    right: float


def fingers(gate, n_nets, p_nets, n_size, p_size):
    """Columns of a device pair drawn as fingers, every other one turned so that outputs meet."""
    count = max(n_size["fingers"], p_size["fingers"])
    columns = []
    for index in range(count):
        def turn(nets):
            return nets if index % 2 == 0 else (nets[1], nets[0])
        n = turn(n_nets) if index < n_size["fingers"] else None
        p = turn(p_nets) if index < p_size["fingers"] else None
        columns.append(Column(gate, n, p, n_size, p_size))
    return columns


def finger_size(size, kind):
    w = size["w"] / size["fingers"]
    limit = N_WIDTH if kind == "n" else P_WIDTH
    if w > limit + 1e-9:
        raise ValueError(f"a {kind} finger of {w:.3f} um is wider than the cell's {limit} um")
    if abs(size["l"] - LENGTH) > 1e-9:
        raise ValueError(f"the gate cells are drawn with l = {LENGTH} um, not {size['l']}")
    return w


class GateCell:
    """Columns of single-finger devices between a VSSD rail below and a VDDD rail above.

    Gates join NMOS to PMOS in Metal1 straight across the channel; every other net runs on a
    Metal2 track of the channel, reached by Metal1 from strips and gate lines. Neighbouring
    strips of one net in a row are bridged in Metal1 instead.
    """

    def __init__(self, layout, name, columns, ports, labels=True):
        self.layout = layout
        self.name = name
        self.cell = layout.create_cell(name)
        self.columns = columns
        self.ports = ports
        self.pins = {}
        self.pitch = activ_width(layout, "n", N_WIDTH, LENGTH) + GAP
        self.width = snap(len(columns) * self.pitch)
        self.devices = []
        self.draw(labels)

    def draw(self, labels):
        cell = self.cell

        # place the devices
        for index, column in enumerate(self.columns):
            x = snap(EDGE + index * self.pitch)
            for kind, nets, size, y in (("n", column.n, column.n_size, N_Y), ("p", column.p, column.p_size, P_Y)):
                if nets is None:
                    continue
                w = finger_size(size, kind)
                device = Mos(f"{kind}{index}", kind, w, size["l"], column.gate, nets[0], nets[1], x, y)
                place_mos(cell, device)
                if abs(device.width + GAP - self.pitch) > 1e-6:
                    raise ValueError("every column must have the same Activ width")
                device.column = index
                self.devices.append(device)

        # tie supplies to the rails
        for device in self.devices:
            for side, net in device.sides():
                if net in SUPPLIES:
                    if (net == "VSSD") != (device.kind == "n"):
                        raise ValueError(f"{device.name} has {net} on an {device.kind}MOS strip")
                    extend_strip(cell, device, side, PTAP_HEIGHT / 2 if net == "VSSD" else NTAP_Y + NTAP_HEIGHT / 2)

        # contact and join the gates
        gate_x = []
        for index, column in enumerate(self.columns):
            x = snap(EDGE + index * self.pitch + self.pitch / 2 - GAP / 2)
            for device in self.devices:
                if device.column == index:
                    gate_contact(cell, device, 1 if device.kind == "n" else -1, via=False)
            box(cell, METAL1, x - JOIN_WIDTH / 2, N_TOP + GATE_PAD_START, x + JOIN_WIDTH / 2, P_Y - GATE_PAD_START)
            gate_x.append(x)

        # bridge neighbouring strips of one net
        joined = self.bridge()

        # group the pins of each net
        strips = self.strips()
        parent = {}

        def find(item):
            while parent.setdefault(item, item) != item:
                item = parent[item]
            return item

        def union(first, second):
            parent[find(first)] = find(second)

        nets = {}
        for index, column in enumerate(self.columns):
            nets.setdefault(column.gate, []).append(("g", gate_x[index]))
        for x, (n_net, p_net) in strips.items():
            for kind, net in (("n", n_net), ("p", p_net)):
                if net and net not in SUPPLIES:
                    nets.setdefault(net, []).append((kind, x))
            if n_net and n_net == p_net and n_net not in SUPPLIES:
                union((n_net, "n", x), (n_net, "p", x))
        for net, kind, x0, x1 in joined:
            union((net, kind, x0), (net, kind, x1))

        # pick one pin a group, a line across the channel where there is one
        rank = {"g": 0, "n": 2, "p": 2}
        routed = {}
        for net, items in nets.items():
            groups = {}
            for kind, x in items:
                root = find((net, kind, x))
                through = kind == "g" or strips.get(x, (None, None))[0] == strips.get(x, (None, None))[1]
                choice = (rank[kind] - (1 if through and kind != "g" else 0), x, "through" if through else kind)
                if root not in groups or choice < groups[root]:
                    groups[root] = choice
            if len(groups) > 1 or net in self.ports:
                routed[net] = [(x, kind) for _, x, kind in sorted(groups.values(), key=lambda choice: choice[1])]
        missing = [port for port in self.ports if port not in routed and port not in SUPPLIES]
        if missing:
            raise ValueError(f"{self.name} has no pin for {', '.join(missing)}")

        # join through strips across the channel
        for x, (n_net, p_net) in strips.items():
            if n_net and n_net == p_net and n_net not in SUPPLIES:
                box(cell, METAL1, x - METAL1_WIDTH / 2, N_TOP - 0.01, x + METAL1_WIDTH / 2, P_Y + 0.01)

        # assign and draw tracks
        tracks = self.assign(routed)
        for net, points in routed.items():
            y = TRACK_Y[tracks[net]]
            for x, kind in points:
                if kind == "n":
                    box(cell, METAL1, x - METAL1_WIDTH / 2, N_TOP - 0.01, x + METAL1_WIDTH / 2, y)
                elif kind == "p":
                    box(cell, METAL1, x - METAL1_WIDTH / 2, y, x + METAL1_WIDTH / 2, P_Y + 0.01)
                via1(cell, x, y)
            left, right = self.span(points)
            box(cell, METAL2, left, y - METAL2_WIDTH / 2, right, y + METAL2_WIDTH / 2)
            if net in self.ports:
                self.pins[net] = Pin(net, y, left, right)

        # draw rails, ties and wells
        tap(cell, "p", 0.0, 0.0, self.width, PTAP_HEIGHT)
        box(cell, METAL1, 0.0, 0.0, self.width, PTAP_HEIGHT)
        tap(cell, "n", 0.0, NTAP_Y, self.width, NTAP_HEIGHT)
        box(cell, METAL1, 0.0, NTAP_Y, self.width, HEIGHT)
        box(cell, NWELL, -NWELL_MARGIN, P_Y - NWELL_MARGIN, self.width + NWELL_MARGIN, HEIGHT + NWELL_MARGIN)

        # Cover the whole cell in thick oxide, so that abutting cells leave no gap under TGO.e.
        box(cell, THICKGATEOX, -THICKGATEOX_MARGIN, -THICKGATEOX_MARGIN, self.width + THICKGATEOX_MARGIN,
            HEIGHT + THICKGATEOX_MARGIN)

        # label ports
        if labels:
            for pin in self.pins.values():
                label(cell, METAL2, pin.net, (pin.left + pin.right) / 2, pin.y)
            label(cell, METAL1, "VSSD", self.width / 2, PTAP_HEIGHT / 2)
            label(cell, METAL1, "VDDD", self.width / 2, NTAP_Y + NTAP_HEIGHT / 2)

    def strips(self):
        """Nets of the NMOS and PMOS strips at each strip x."""
        found = {}
        for device in self.devices:
            for side, net in device.sides():
                x = device.strip(side)
                entry = found.setdefault(x, [None, None])
                entry[0 if device.kind == "n" else 1] = net
        return found

    def bridge(self):
        """Join neighbouring strips of one signal net in a row; returns the joins."""
        joined = []
        for kind in ("n", "p"):
            row = sorted((device for device in self.devices if device.kind == kind), key=lambda device: device.x)
            for left, right in zip(row, row[1:]):
                if right.column != left.column + 1 or left.right != right.left or left.right in SUPPLIES:
                    continue
                x0, x1 = left.strip("right"), right.strip("left")
                y = left.y if kind == "n" else left.top - BRIDGE_HEIGHT
                box(self.cell, METAL1, x0 - METAL1_WIDTH / 2, y, x1 + METAL1_WIDTH / 2, y + BRIDGE_HEIGHT)
                joined.append((left.right, kind, x0, x1))
        return joined

    def span(self, points):
        """Metal2 extent of a track over its vias, stretched to the minimum area inside the cell."""
        xs = [x for x, _ in points]
        left, right = min(xs) - VIA_REACH, max(xs) + VIA_REACH
        middle = (left + right) / 2
        if right - left < 2 * TRACK_HALF_LENGTH:
            left, right = middle - TRACK_HALF_LENGTH, middle + TRACK_HALF_LENGTH
        inner = METAL2_SPACE / 2
        if left < inner:
            left, right = inner, inner + (right - left)
        if right > self.width - inner:
            left, right = left - (right - (self.width - inner)), self.width - inner
        if left < inner:
            raise ValueError(f"{self.name} is too narrow for a Metal2 track")
        return snap(left), snap(right)

    def assign(self, routed):
        """Tracks from the bottom: a net reached from an NMOS strip lies below one reached from a PMOS strip at that x."""
        below = {net: set() for net in routed}
        for net, points in routed.items():
            for other, other_points in routed.items():
                if other == net:
                    continue
                for x, kind in points:
                    if kind == "n" and any(abs(x - ox) < 1e-6 and okind == "p" for ox, okind in other_points):
                        below[other].add(net)

        tracks = {}
        remaining = dict(below)
        while remaining:
            ready = [net for net, nets in remaining.items() if nets <= set(tracks)]
            if not ready:
                raise ValueError(f"{self.name}: the channel's vertical constraints form a loop")
            ready.sort(key=lambda net: (self.span(routed[net])[0], net))
            for net in ready:
                lowest = max((tracks[other] + 1 for other in below[net]), default=0)
                left, right = self.span(routed[net])
                for track in range(lowest, TRACKS):
                    clash = any(tracks[other] == track and not (right + METAL2_SPACE <= self.span(routed[other])[0]
                                                                or self.span(routed[other])[1] + METAL2_SPACE <= left)
                                for other in tracks)
                    if not clash:
                        tracks[net] = track
                        break
                else:
                    raise ValueError(f"{self.name} needs more than {TRACKS} channel tracks")
                del remaining[net]
        return tracks
