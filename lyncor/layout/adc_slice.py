# adc_slice layout

import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    ACTIV, DIGIBND, GATE_PAD_START, GATE_VIA_CENTER, METAL1, METAL1_SPACE, METAL1_WIDTH, METAL2, METAL2_WIDTH,
    METAL3, NWELL, PSD, STRIP_INSET, THICKGATEOX, TRACK_GAP, VIA_METAL1_HALF, VIA_PITCH, VIA_REACH, Mos, activ_width,
    box, common_centroid_pair, extend_strip, gate_contact, label, load_sizes, metal2_riser, metal3_track, new_cell, place_mos,
    snap, stacked_via, strip_via, tap, via1, via2, wire, write_flat,
)

SIZES = Path(__file__).resolve().parents[1] / "design" / "adc_slice.toml"

GAP = 0.3
TRACK_PITCH = 0.5
TRACK_CLEARANCE = 0.5
JOIN_WIDTH = 0.2
PMOS_VIA_HEIGHT = 0.25
RAIL_OVERHANG = 0.02
STACK_BRIDGE = 0.3
PTAP_LENGTH = 0.5
PTAP_PSD = 0.03
NTAP_LENGTH = 1.0

# Thick-oxide well and implant rules: NW.c1, NW.d1 and NW.e1 ask 0.62, pSD.j1 0.4.
NWELL_ENCLOSURE = 0.62
THICKGATEOX_MARGIN = 0.62
NWELL_TO_NACTIV = 0.62
PSD_TO_NGATE = 0.42
PSD_MARGIN_X = 0.18
PSD_MARGIN_Y = 0.4

# The nBuLay that ntap1 draws reaches 0.24 past its Activ and must stay 0.5 from P+ Activ (NBL.f).
NTAP_TO_PACTIV = 0.8

MIRROR_NETS = {"out_vin": "out_ref", "drain_vin": "drain_ref", "S": "R", "Q": "QB", "stack_q": "stack_qb"}
MIRROR_NETS.update({value: key for key, value in MIRROR_NETS.items()})
MIRROR_NAMES = {"MXNV": "MXNR", "MPDV": "MPDR", "MXPV": "MXPR", "MPOV": "MPOR", "MSN": "MRN", "MSP": "MRP",
                "MLQ1": "MLB1", "MLQ2": "MLB2", "MLPQ": "MLPB"}

# NMOS below PMOS, drains on one Metal2 riser and gates joined in Metal1
COLUMNS = [("MXNV", "MXPV"), ("MSN", "MSP"), ("MLQ1", "MLPQ"), ("MXNR", "MXPR"), ("MRN", "MRP"), ("MLB1", "MLPB"),
           ("MBN1", "MBP1"), ("MBN2", "MBP2")]
JOINED_GATES = [("MXNV", "MXPV"), ("MSN", "MSP"), ("MXNR", "MXPR"), ("MRN", "MRP"), ("MBN1", "MBP1"), ("MBN2", "MBP2")]
LATCH_STACKS = [("MLQ1", "MLQ2", "stack_q"), ("MLB1", "MLB2", "stack_qb")]
FEEDS = [("drain_vin", "MXNV", "MPDV"), ("drain_ref", "MXNR", "MPDR")]
PRECHARGE_DRAINS = [("MPOV", "MXPV", "out_vin"), ("MPOR", "MXPR", "out_ref")]
PMOS_ESCAPES = ["MPDV", "MPDR", "MPOV", "MPOR"]
LATCH_ESCAPES = ["MLPQ", "MLPB", "MBP1"]
NMOS_ESCAPES = ["MTAIL", "MLQ1", "MLB1"] + [lower for lower, upper in JOINED_GATES if upper not in LATCH_ESCAPES]

# Channel segments from the NMOS row up: track, net and the devices whose pins it joins. Each
# cross-coupled output has one track for its own half, shared in height with its mirror, and one
# across the middle; CLK runs below and above the two middle tracks so that they see alike.
# Every escape climbs as far as its mirror's, which keeps the pair of them equally long.
CHANNEL_SEGMENTS = [
    (0, "out_vin", ("MSN", "MXNV")), (0, "out_ref", ("MRN", "MXNR")), (0, "TB", ("MBN1", "MBN2")),
    (1, "S", ("MSN", "MLQ1")), (1, "R", ("MRN", "MLB1")), (1, "CLK", ("MTAIL",)),
    (2, "out_vin", ("MXNV", "MXNR")),
    (3, "out_ref", ("MXNR", "MXNV")),
    (4, "CLK", ("MPOV", "MPDV", "MTAIL", "MPDR", "MPOR")),
]
SHIELD_TRACK = 1

# The latch and the buffer input cross over the VDDD rail, above a VDDD shield: net and the columns
# and gate vias that each track joins.
LATCH_CROSSING = [("Q", ("MLQ1", "MLPB")), ("QB", ("MLPQ", "MLB1", "MBP1"))]


def single(size, name):
    if size["fingers"] != 1:
        raise ValueError(f"{name} is drawn as one finger, but the sizes give {size['fingers']}")
    return size["w"], size["l"]


def anchored(layout, name, kind, size, gate, left, right, side, x, y=0.0):
    """A device whose left or right strip lies at x."""
    w, l = single(size, name)
    width = activ_width(layout, kind, w, l)
    origin = x - STRIP_INSET if side == "left" else x - width + STRIP_INSET
    return Mos(name, kind, w, l, gate, left, right, snap(origin), y, width)


def mirrored(device):
    def net(name):
        return MIRROR_NETS.get(name, name)
    return Mos(MIRROR_NAMES[device.name], device.kind, device.w, device.l, net(device.gate), net(device.right),
               net(device.left), snap(-device.x - device.width), device.y, device.width)


def place_rows(layout, table, n_y):
    """NMOS and PMOS rows: the comparator mirrored about x = 0, the buffer to the right."""
    comparator = table["comparator"]

    # comparator core
    tail_w, tail_l = single(comparator["tail"], "MTAIL")
    tail_width = activ_width(layout, "n", tail_w, tail_l)
    tail = Mos("MTAIL", "n", tail_w, tail_l, "CLK", "VSSD", "tail", snap(-tail_width / 2), n_y, tail_width)
    precharge_width = activ_width(layout, "p", *single(comparator["precharge"], "MPDV"))
    shield_pitch = VIA_METAL1_HALF + METAL1_SPACE + METAL1_WIDTH / 2
    feed_x = snap(min(tail.strip("left") - 2 * shield_pitch, -GAP / 2 + STRIP_INSET - precharge_width))
    cross_n = anchored(layout, "MXNV", "n", comparator["cross_n"], "out_ref", "out_vin", "drain_vin", "right", feed_x, n_y)
    precharge_d = anchored(layout, "MPDV", "p", comparator["precharge"], "CLK", "drain_vin", "VDDD", "left", feed_x)
    cross_p = anchored(layout, "MXPV", "p", comparator["cross_p"], "out_ref", "VDDD", "out_vin", "right", cross_n.strip("left"))
    if cross_p.right_edge > precharge_d.x - GAP:
        raise ValueError("MXNV is too narrow to carry MXPV and MPDV above it")
    precharge_o = anchored(layout, "MPOV", "p", comparator["precharge"], "CLK", "VDDD", "out_vin", "right",
                           cross_p.x - GAP - STRIP_INSET)

    # set inverter
    skew_n, skew_p = table["skewed_inverter"]["n"], table["skewed_inverter"]["p"]
    skew_n_width = activ_width(layout, "n", *single(skew_n, "MSN"))
    skew_p_width = activ_width(layout, "p", *single(skew_p, "MSP"))
    set_x = snap(min(precharge_o.x - GAP - skew_p_width, cross_n.x - GAP - skew_n_width) + STRIP_INSET)
    set_n = anchored(layout, "MSN", "n", skew_n, "out_vin", "S", "VSSD", "left", set_x, n_y)
    set_p = anchored(layout, "MSP", "p", skew_p, "out_vin", "S", "VDDD", "left", set_x)

    # latch half
    latch_n, latch_p = table["latch"]["n"], table["latch"]["p"]
    latch_p_width = activ_width(layout, "p", *single(latch_p, "MLPQ"))
    q_x = snap(min(set_p.x - GAP - latch_p_width + STRIP_INSET, set_n.x - GAP - STRIP_INSET))
    upper = anchored(layout, "MLQ1", "n", latch_n, "S", "stack_q", "Q", "right", q_x, n_y)
    pull_up = anchored(layout, "MLPQ", "p", latch_p, "QB", "Q", "VDDD", "left", q_x)
    lower = anchored(layout, "MLQ2", "n", latch_n, "S", "VSSD", "stack_q", "right", upper.x - GAP - STRIP_INSET, n_y)

    # mirror the V half
    left_n = [cross_n, set_n, upper, lower]
    left_p = [precharge_d, cross_p, precharge_o, set_p, pull_up]
    n_row = [tail] + left_n + [mirrored(device) for device in left_n]
    p_row = left_p + [mirrored(device) for device in left_p]

    # output buffer
    buffer = table["buffer"]
    buffer_n_width = activ_width(layout, "n", *single(buffer["n"], "MBN1"))
    buffer_p_width = activ_width(layout, "p", *single(buffer["p"], "MBP1"))
    tb_x = snap(max(max(device.right_edge for device in n_row) + buffer_n_width,
                    max(device.right_edge for device in p_row) + buffer_p_width) + GAP - STRIP_INSET)
    t_x = snap(tb_x + GAP + max(buffer_n_width, buffer_p_width))
    n_row += [anchored(layout, "MBN1", "n", buffer["n"], "QB", "VSSD", "TB", "right", tb_x, n_y),
              anchored(layout, "MBN2", "n", buffer["n"], "TB", "VSSD", "T", "right", t_x, n_y)]
    p_row += [anchored(layout, "MBP1", "p", buffer["p"], "QB", "VDDD", "TB", "right", tb_x),
              anchored(layout, "MBP2", "p", buffer["p"], "TB", "VDDD", "T", "right", t_x)]
    return n_row, p_row


class Channel:
    """Metal3 tracks between the rows, reached by Metal2 risers and gate escapes."""

    def __init__(self):
        self.risers = []
        self.escapes = []

    def riser(self, net, x, device=None):
        self.risers.append((net, snap(x), device))

    def escape(self, device, direction):
        self.escapes.append({"net": device.gate, "x": device.gate_x, "device": device, "direction": direction})

    def clear_risers(self):
        """Move each escape's via sideways until its Metal2 clears the risers of other nets."""
        for escape in self.escapes:
            for net, x, _ in self.risers:
                distance = escape["x"] - x
                if net != escape["net"] and abs(distance) < VIA_PITCH:
                    escape["x"] = snap(x + (VIA_PITCH + 0.005) * (1 if distance >= 0 else -1))
            crowded = any(net != escape["net"] and abs(escape["x"] - x) < VIA_PITCH for net, x, _ in self.risers)
            if crowded or abs(escape["x"] - escape["device"].gate_x) > 0.1:
                raise ValueError(f"the gate escape of {escape['device'].name} has no room beside its risers")

    def pins(self, net, names):
        """Riser and escape points of a net on the named devices."""
        points = [x for other, x, device in self.risers if other == net and device in names]
        points += [escape["x"] for escape in self.escapes if escape["net"] == net and escape["device"].name in names]
        if not points:
            raise ValueError(f"no pin of {net} on {', '.join(names)}")
        return points

    def assign(self, segments, widened):
        """Spans of the planned segments, some widened past their pins, each checked against its track's others."""
        self.segments = []
        for track, net, names in segments:
            points = self.pins(net, names)
            low, high = widened.get((track, net), (min(points), max(points)))
            span = (min(low, *points), max(high, *points))
            self.segments.append({"track": track, "net": net, "points": points, "span": span})
        for index, segment in enumerate(self.segments):
            for other in self.segments[index + 1:]:
                if segment["track"] == other["track"] and segment["net"] != other["net"]:
                    gap = max(other["span"][0] - segment["span"][1], segment["span"][0] - other["span"][1])
                    if gap < TRACK_GAP:
                        raise ValueError(f"{segment['net']} and {other['net']} collide on channel track {segment['track']}")
        return max(segment["track"] for segment in self.segments) + 1

    def highest(self, net, x):
        """Top track that a pin of the net at x must reach."""
        return max(segment["track"] for segment in self.segments
                   if segment["net"] == net and any(abs(point - x) < 0.001 for point in segment["points"]))

    def stops(self, net, x):
        return [segment["track"] for segment in self.segments
                if segment["net"] == net and any(abs(point - x) < 0.001 for point in segment["points"])]

    def check_crossings(self):
        """Escapes from the two rows in one column must meet their tracks without overlapping."""
        ups = [escape for escape in self.escapes if escape["direction"] > 0]
        downs = [escape for escape in self.escapes if escape["direction"] < 0 and escape["device"].name in PMOS_ESCAPES]
        for up in ups:
            for down in downs:
                close = abs(up["x"] - down["x"]) < VIA_PITCH
                if close and up["net"] != down["net"] and self.highest(up["net"], up["x"]) >= min(self.stops(down["net"], down["x"])):
                    raise ValueError(f"the gate escapes of {up['device'].name} and {down['device'].name} cross")


def build(layout, top):
    table = load_sizes(SIZES)

    # place the input pair
    pair_size = table["comparator"]["input"]
    pair_w = pair_size["w"] / pair_size["fingers"]
    pair_nets = {"gate_a": "VIN", "gate_b": "VREF", "drain_a": "drain_vin", "drain_b": "drain_ref", "source": "tail",
                 "dummy": "VSSD"}
    pair = common_centroid_pair(top, "n", pair_w, pair_size["l"], pair_size["fingers"], ("MINV", "MINR"), pair_nets, 0.0, GAP)
    print(f"adc_slice: input pair of {len(pair.devices) - 2} fingers and 2 dummies")

    # place the NMOS and PMOS rows
    ptap_y = snap(pair_w + PSD_TO_NGATE + PTAP_PSD)
    n_y = snap(ptap_y + PTAP_LENGTH + PTAP_PSD + PSD_TO_NGATE)
    n_row, p_row = place_rows(layout, table, n_y)
    by_name = {device.name: device for device in n_row + p_row}
    n_top = max(device.top for device in n_row)

    # collect channel pins
    channel = Channel()
    for lower_name, upper_name in COLUMNS:
        lower, upper = by_name[lower_name], by_name[upper_name]
        net = ({lower.left, lower.right} & {upper.left, upper.right}).pop()
        if abs(lower.strip_of(net) - upper.strip_of(net)) > 0.001:
            raise ValueError(f"{lower_name} and {upper_name} are not aligned on {net}")
        channel.riser(net, lower.strip_of(net), lower_name)
    for net, lower_name, _ in FEEDS:
        channel.riser(net, by_name[lower_name].strip_of(net), lower_name)
    for name in NMOS_ESCAPES:
        channel.escape(by_name[name], 1)
    for name in PMOS_ESCAPES + LATCH_ESCAPES:
        channel.escape(by_name[name], -1)
    channel.clear_risers()
    escapes = {escape["device"].name: escape for escape in channel.escapes}
    channel.escapes = [escape for escape in channel.escapes if escape["device"].name not in LATCH_ESCAPES]

    # widen the lower CLK track between the S and R columns
    shield = (by_name["MSN"].strip_of("S") + TRACK_GAP, by_name["MRN"].strip_of("R") - TRACK_GAP)
    track_count = channel.assign(CHANNEL_SEGMENTS, {(SHIELD_TRACK, "CLK"): shield})

    # stack the channel tracks and the PMOS row
    first_track = snap(n_top + GATE_VIA_CENTER + VIA_REACH + TRACK_CLEARANCE)
    track_y = [snap(first_track + index * TRACK_PITCH) for index in range(track_count)]
    p_y = snap(max(track_y[-1] + VIA_REACH + TRACK_CLEARANCE + GATE_VIA_CENTER, n_top + NWELL_TO_NACTIV + NWELL_ENCLOSURE))
    for device in p_row:
        device.y = p_y
    channel.check_crossings()
    print(f"adc_slice: {len(n_row)} NMOS and {len(p_row)} PMOS around {track_count} channel tracks")

    # draw the rows
    for device in n_row + p_row:
        place_mos(top, device)

    # route gate escapes
    latch_vias = {}
    for device in n_row + p_row:
        direction = 1 if device.kind == "n" else -1
        escape = escapes.get(device.name)
        if not escape:
            gate_contact(top, device, direction, via=False)
            continue
        x, via_y = gate_contact(top, device, direction, escape["x"])
        if device.name in LATCH_ESCAPES:
            latch_vias[device.name] = (x, via_y)
            continue
        stops = channel.stops(device.gate, x)
        partner = {**MIRROR_NAMES, **{value: key for key, value in MIRROR_NAMES.items()}}.get(device.name, device.name)
        mirror = escapes.get(partner, escape)
        climbs = stops + channel.stops(mirror["net"], mirror["x"])
        reach = max(climbs) if direction > 0 else min(climbs)
        metal2_riser(top, x, via_y, track_y[reach])
        for track in stops:
            via2(top, x, track_y[track])
    for segment in channel.segments:
        metal3_track(top, track_y[segment["track"]], *segment["span"])

    # join column gates
    middle = snap((n_top + p_y) / 2)
    for lower_name, upper_name in JOINED_GATES:
        lower, upper = by_name[lower_name], by_name[upper_name]
        wire(top, METAL1, lower.gate_x, lower.top + GATE_PAD_START + JOIN_WIDTH / 2, lower.gate_x, middle, JOIN_WIDTH)
        wire(top, METAL1, lower.gate_x, middle, upper.gate_x, middle, JOIN_WIDTH)
        wire(top, METAL1, upper.gate_x, middle, upper.gate_x, upper.y - GATE_PAD_START - JOIN_WIDTH / 2, JOIN_WIDTH)
    for upper_name, lower_name, _ in LATCH_STACKS:
        stack = (by_name[upper_name], by_name[lower_name])
        level = max(device.top for device in stack) + GATE_PAD_START + JOIN_WIDTH / 2
        wire(top, METAL1, stack[0].gate_x, level, stack[1].gate_x, level, JOIN_WIDTH)
        for device in stack:
            wire(top, METAL1, device.gate_x, device.top + GATE_PAD_START + JOIN_WIDTH / 2, device.gate_x, level, JOIN_WIDTH)

    # join column drains
    columns = {}
    for lower_name, upper_name in COLUMNS:
        lower, upper = by_name[lower_name], by_name[upper_name]
        net = ({lower.left, lower.right} & {upper.left, upper.right}).pop()
        x = strip_via(top, lower, net, lower.top - VIA_REACH)
        strip_via(top, upper, net, upper.y + PMOS_VIA_HEIGHT)
        columns[lower_name] = (x, metal2_riser(top, x, lower.top - VIA_REACH, upper.y + PMOS_VIA_HEIGHT))
        for track in channel.stops(net, x):
            via2(top, x, track_y[track])

    # feed the drains over the VSSD rail to their drops in the input pair
    jog_y = snap(ptap_y + PTAP_LENGTH / 2)
    for net, lower_name, upper_name in FEEDS:
        lower, upper = by_name[lower_name], by_name[upper_name]
        x = strip_via(top, lower, net, lower.top - VIA_REACH)
        strip_via(top, upper, net, upper.y + PMOS_VIA_HEIGHT)
        metal2_riser(top, x, jog_y, upper.y + PMOS_VIA_HEIGHT)
        via2(top, x, jog_y)
        metal3_track(top, jog_y, x, pair.drops[net])
        via2(top, pair.drops[net], jog_y)
        metal2_riser(top, pair.drops[net], pair_w, jog_y)

    # bring the tail to its drop at x = 0
    tail = by_name["MTAIL"]
    tail_x = strip_via(top, tail, "tail", tail.y + VIA_REACH)
    drop_x = pair.drops["tail"]
    box(top, METAL2, min(tail_x, drop_x) - METAL2_WIDTH / 2, tail.y, max(tail_x, drop_x) + METAL2_WIDTH / 2,
        tail.y + 2 * VIA_REACH)
    metal2_riser(top, drop_x, pair_w, tail.y + VIA_REACH)

    # Shield each drain strip from MTAIL with a VSSD line, because MTAIL's two strips differ.
    shield_x = snap(tail.strip("right") + VIA_METAL1_HALF + METAL1_SPACE + METAL1_WIDTH / 2)
    for x in (-shield_x, shield_x):
        box(top, METAL1, x - METAL1_WIDTH / 2, ptap_y + PTAP_LENGTH, x + METAL1_WIDTH / 2, n_top)

    # tie precharge drains over the PMOS row
    via_y = p_y + PMOS_VIA_HEIGHT
    for name, partner, net in PRECHARGE_DRAINS:
        x, column_x = by_name[name].strip_of(net), by_name[partner].strip_of(net)
        stacked_via(top, x, via_y)
        via2(top, column_x, via_y)
        metal3_track(top, via_y, x, column_x)

    # bridge the latch stacks
    for upper_name, lower_name, net in LATCH_STACKS:
        xs = sorted((by_name[upper_name].strip_of(net), by_name[lower_name].strip_of(net)))
        box(top, METAL1, xs[0] - METAL1_WIDTH / 2, n_y, xs[1] + METAL1_WIDTH / 2, n_y + STACK_BRIDGE)

    # tie the substrate to VSSD
    n_devices = pair.devices + n_row
    n_left = min(device.x for device in n_devices) - GAP
    n_right = max(device.right_edge for device in n_devices) + GAP
    tap(top, "p", n_left, ptap_y, n_right - n_left, PTAP_LENGTH)
    box(top, METAL1, n_left, ptap_y - RAIL_OVERHANG, n_right, ptap_y + PTAP_LENGTH + RAIL_OVERHANG)
    vssd_y = ptap_y + PTAP_LENGTH / 2
    for device in n_devices:
        for side, net in device.sides():
            if net == "VSSD":
                extend_strip(top, device, side, vssd_y)

    # Raise VSSD walls in three metals on the outer latch strips, so that R sees no more of the buffer than S of the open side.
    wall_top = p_y - NWELL_ENCLOSURE
    for name in ("MLQ2", "MLB2"):
        device = by_name[name]
        side = "left" if device.left == "VSSD" else "right"
        x = device.strip(side)
        extend_strip(top, device, side, wall_top)
        for metal in (METAL2, METAL3):
            box(top, metal, x - METAL2_WIDTH / 2, n_top, x + METAL2_WIDTH / 2, wall_top)
        for y in (n_top + VIA_PITCH, wall_top - VIA_PITCH):
            via1(top, x, y)
            via2(top, x, y)

    # tie the NWell to VDDD
    p_top = max(device.top for device in p_row)
    ntap_y = snap(p_top + NTAP_TO_PACTIV)
    p_left = min(device.x for device in p_row)
    p_right = max(device.right_edge for device in p_row)
    tap(top, "n", p_left, ntap_y, p_right - p_left, NTAP_LENGTH)
    box(top, METAL1, p_left, ntap_y, p_right, ntap_y + NTAP_LENGTH)
    vddd_y = ntap_y + NTAP_LENGTH / 2
    for device in p_row:
        for side, net in device.sides():
            if net == "VDDD":
                extend_strip(top, device, side, vddd_y)

    # cross the latch over the VDDD rail
    shield_y = snap(ntap_y + NTAP_LENGTH / 4)
    crossing_y = {net: snap(shield_y + (index + 1) * TRACK_PITCH) for index, (net, _) in enumerate(LATCH_CROSSING)}
    risers = []
    for net, names in LATCH_CROSSING:
        points = []
        for name in names:
            if name in columns:
                x, riser = columns[name]
                box(top, METAL2, x - METAL2_WIDTH / 2, riser.bottom, x + METAL2_WIDTH / 2, crossing_y[net] + VIA_REACH)
            else:
                x, via_y = latch_vias[name]
                metal2_riser(top, x, via_y, crossing_y[net])
            via2(top, x, crossing_y[net])
            points.append(x)
        metal3_track(top, crossing_y[net], min(points), max(points))
        risers += points

    # shield the comparator below the crossing with VDDD
    reach = min(abs(x) for x in risers) - TRACK_GAP
    metal3_track(top, shield_y, -reach, reach)
    for x in (-reach, 0.0, reach):
        stacked_via(top, x, shield_y)

    # cover the PMOS in NWell and pSD
    box(top, NWELL, p_left - NWELL_ENCLOSURE, p_y - NWELL_ENCLOSURE, p_right + NWELL_ENCLOSURE,
        ntap_y + NTAP_LENGTH + NWELL_ENCLOSURE)
    box(top, PSD, p_left - PSD_MARGIN_X, p_y - PSD_MARGIN_Y, p_right + PSD_MARGIN_X, p_top + PSD_MARGIN_Y)

    # Cover the whole cell, ties included, in thick oxide: boxes per device would leave gaps under TGO.e's 0.86 um.
    activ = pya.Region(top.begin_shapes_rec(layout.layer(*ACTIV))).bbox().to_dtype(layout.dbu)
    box(top, THICKGATEOX, activ.left - THICKGATEOX_MARGIN, activ.bottom - THICKGATEOX_MARGIN,
        activ.right + THICKGATEOX_MARGIN, activ.top + THICKGATEOX_MARGIN)

    # label ports
    label(top, METAL2, "VIN", *pair.gate_labels["VIN"])
    label(top, METAL2, "VREF", *pair.gate_labels["VREF"])
    label(top, METAL3, "CLK", 0.0, track_y[-1])
    label(top, METAL2, "T", by_name["MBN2"].strip_of("T"), middle)
    label(top, METAL1, "VSSD", 0.0, vssd_y)
    label(top, METAL1, "VDDD", 0.0, vddd_y)


def main():
    output = globals().get("output") or "build/gds/adc_slice.gds"
    boxed = str(globals().get("boxed") or "0") not in ("0", "false")
    name = "adc_slice_boxed" if boxed else "adc_slice"
    layout, top = new_cell(name)
    build(layout, top)
    if boxed:
        extent = top.dbbox()
        box(top, DIGIBND, extent.left, extent.bottom, extent.right, extent.top)

    # flatten and write the GDS
    write_flat(layout, top, output)


main()
