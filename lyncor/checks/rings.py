"""Guard-ring check"""
import argparse
import dataclasses
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
TEXT_PURPOSE = 25

KINDS = ("pplus", "nwell", "ntap")

# Minimum widths in um from the kit's KLayout DRC deck (rule_decks/sg13g2_tech_default.json):
# Act.a for the tie diffusion, NW.a for an n-well ring's NWell, and Cnt.a, the contact size,
# below which a hole edge is a jog rather than a side.
ACTIV_WIDTH = 0.15
NWELL_WIDTH = 0.62
CONT_SIZE = 0.16

COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve")
FACINGS = {(0, -1): "bottom", (0, 1): "top", (-1, 0): "left", (1, 0): "right"}


class RingError(Exception):
    pass


@dataclasses.dataclass
class Ring:
    """A tie diffusion polygon that encloses a hole, with the NWell polygons that enclose a hole inside it."""

    polygon: db.Polygon
    hole: db.Box
    wells: list


def expectation(text):
    kind, _, count = text.partition("=")
    if kind not in KINDS or not count.isdigit():
        raise argparse.ArgumentTypeError(f"{text!r} is not KIND=N with KIND one of {', '.join(KINDS)}")
    return kind, int(count)


def read_layers(path, name):
    """Merged regions of the layers the check reads, from the cell flattened."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"{path}: unreadable ({error})") from error
    cell = layout.cell(name)
    if cell is None:
        raise RingError(f"{path}: no cell {name}")
    regions = {"dbu": layout.dbu}

    # Keep shapes that touch only at a corner apart, in the merge and in every boolean made from it,
    # because KLayout joins them by default and a ring closed by a point would pass.
    for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL):
        index = layout.find_layer(db.LayerInfo(*layer))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        region.min_coherence = True
        regions[layer] = region.merged(True, 0)

    # collect the Metal1 labels
    regions["labels"] = []
    index = layout.find_layer(db.LayerInfo(METAL1[0], TEXT_PURPOSE))
    if index is not None:
        shapes = cell.begin_shapes_rec(index)
        while not shapes.at_end():
            if shapes.shape().is_text():
                text = shapes.shape().text.transformed(shapes.trans())
                regions["labels"].append((text.string, text.position()))
            shapes.next()
    return regions


def read_ports(path, name):
    """Ports of a cell's subcircuit in a SPICE netlist."""
    path = Path(path)
    if not path.is_file():
        raise RingError(f"{path}: no netlist")
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return set(words[2:])
    raise RingError(f"{path}: no subcircuit {name}")


def labels_on(region, labels):
    """The labels whose point lies on a region."""
    return [(text, point) for text, point in labels
            if not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()]


def ring_net(polygon, labels):
    """Names of the Metal1 labels that sit on a ring's diffusion."""
    return sorted({text for text, _ in labels_on(db.Region(polygon), labels)})


def tie_regions(layers):
    """p+ and n+ tie diffusion by kind, with Activ that a gate touches left out."""
    tie = layers[ACTIV].not_interacting(layers[GATPOLY])
    ntie = (tie & layers[NWELL]) - layers[PSD]
    return {"pplus": (tie & layers[PSD]) - layers[NWELL], "nwell": ntie, "ntap": ntie}


def holes(polygon):
    """The polygon's holes as one region."""
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def enclosing_rings(kind, diffusion, nwell):
    """Polygons of a kind's diffusion that enclose a hole.

    An n-well ring's NWell must enclose a hole inside that one too, while an
    n+ tap ring's hole must lie wholly in NWell.
    """
    rings = []
    for polygon in diffusion.each():
        inside = holes(polygon)
        if inside.is_empty():
            continue
        wells = []
        if kind == "nwell":
            wells = [well for well in nwell.interacting(db.Region(polygon)).each()
                     if holes(well).inside(inside).count()]
            if not wells:
                continue
        if kind == "ntap" and not (inside - nwell).is_empty():
            continue
        rings.append(Ring(polygon, inside.bbox(), wells))
    return rings


def narrow_spot(polygons, width):
    """Centre of a place where the polygons are narrower than width (in dbu), or None."""
    pairs = db.Region(polygons).width_check(width)
    if pairs.is_empty():
        return None
    return next(iter(pairs.each())).bbox().center()


def depth(edge, edges):
    """Distance from an edge to the nearest outline in front of it, on the side where the ring lies.

    KLayout keeps a polygon's inside on the right of each edge, hole edges
    included, so the ring lies along the edge's right-hand normal.
    """
    length = edge.length()
    along = (edge.dx() / length, edge.dy() / length)
    nearest = None
    for other in edges:
        if other == edge:
            continue

        # map the other edge into the frame of this one
        local = []
        for point in (other.p1, other.p2):
            x, y = point.x - edge.p1.x, point.y - edge.p1.y
            local.append((x * along[0] + y * along[1], x * along[1] - y * along[0]))
        (u1, v1), (u2, v2) = local

        # clip it to the open strip in front of this edge
        if u1 == u2:
            if not 0 < u1 < length:
                continue
            span = [v1, v2]
        else:
            low, high = sorted((-u1 / (u2 - u1), (length - u1) / (u2 - u1)))
            low, high = max(low, 0.0), min(high, 1.0)
            if high <= low:
                continue
            span = [v1 + (v2 - v1) * t for t in (low, high)]
        ahead = [v for v in span if v > 0]
        if ahead:
            nearest = min(ahead) if nearest is None else min(nearest, min(ahead))
    return nearest


def side_name(edge, normal, twins, dbu):
    """A side's name by the way it faces, with its place when another side faces the same way."""
    word = FACINGS.get(normal)
    if word is None:
        return (f"side from ({edge.p1.x * dbu:.3f}, {edge.p1.y * dbu:.3f}) "
                f"to ({edge.p2.x * dbu:.3f}, {edge.p2.y * dbu:.3f})")
    if twins == 1:
        return f"{word} side"
    place = f"y = {edge.p1.y * dbu:.3f}" if normal[0] == 0 else f"x = {edge.p1.x * dbu:.3f}"
    return f"{word} side at {place}"


def sweep(edge, reach):
    """The area an edge covers when moved by reach (in dbu) along its right-hand normal."""
    length = edge.length()
    offset = db.Vector(round(edge.dy() * reach / length), round(-edge.dx() * reach / length))
    return db.Region(db.Polygon([edge.p1, edge.p2, edge.p2 + offset, edge.p1 + offset]))


def facing(edge):
    """Unit normal of an edge toward the ring."""
    length = edge.length()
    return round(edge.dy() / length, 9), round(-edge.dx() / length, 9)


def sides(polygon, dbu):
    """Bands of a ring, one per side of its hole, swept outward through the ring.

    A hole edge shorter than a contact, or than the ring is deep in front of
    it, is a jog in the outline and no side. Each band is the ring in front of
    its side, less the part within the nearest reach of another side, which is
    where the hole turns inward. The squares at the hole's outward corners lie
    in front of no side.
    """
    edges = [edge for contour in range(polygon.holes() + 1) for edge in polygon.each_edge(contour)]
    shortest = round(CONT_SIZE / dbu)
    far = polygon.bbox().width() + polygon.bbox().height()
    ring = db.Region(polygon)
    found = []
    for contour in range(1, polygon.holes() + 1):

        # sweep each side to the nearest outline in front of it
        judged = []
        for edge in polygon.each_edge(contour):
            if edge.length() < shortest:
                continue
            reach = depth(edge, edges)
            if reach is None:
                raise RingError(f"no outline in front of the hole edge {edge}")
            if edge.length() >= reach:
                judged.append((edge, sweep(edge, reach) & ring))

        # sweep each side through the ring, less the near sweeps of the others
        for edge, _ in judged:
            start = db.Edges([edge])
            band = (sweep(edge, far) & ring).interacting(start)
            for other, near in judged:
                if other != edge:
                    band -= near
            found.append((edge, band.interacting(start)))

    names = [facing(edge) for edge, _ in found]
    return [(side_name(edge, facing(edge), names.count(facing(edge)), dbu), band) for edge, band in found]


def ring_metal(diffusion, contacts, metal1, labels):
    """The Metal1 carrying a label on the ring's diffusion, else the Metal1 piece over most of its contacts."""
    marks = db.Region([db.Box(point, point).enlarged(1, 1) for _, point in labels_on(diffusion, labels)])
    labelled = metal1.interacting(marks) if not marks.is_empty() else db.Region()
    if not labelled.is_empty():
        return labelled, True
    pieces = [db.Region(piece) for piece in metal1.interacting(contacts).each()]
    if not pieces:
        return db.Region(), False
    return max(pieces, key=lambda piece: contacts.inside(piece).count()), False


def spoken(count):
    return COUNTS[count] if count < len(COUNTS) else str(count)


def closed_rings(name, kind, layers, ties):
    """The rings of a kind that enclose a hole and keep the minimum width everywhere; prints each that does not."""
    dbu = layers["dbu"]
    closed = []
    for ring in enclosing_rings(kind, ties[kind], layers[NWELL]):
        limits = [("diffusion", [ring.polygon], ACTIV_WIDTH, "Act.a")]
        if ring.wells:
            limits.append(("NWell", ring.wells, NWELL_WIDTH, "NW.a"))
        narrow = False
        for layer, polygons, width, rule in limits:
            spot = narrow_spot(polygons, round(width / dbu))
            if spot is not None:
                print(f"{name}: {kind} ring around ({ring.hole.left * dbu:.3f}, {ring.hole.bottom * dbu:.3f}) is open, "
                      f"its {layer} narrower than {width:.3f} um ({rule}) at ({spot.x * dbu:.3f}, {spot.y * dbu:.3f})")
                narrow = True
        if not narrow:
            closed.append(ring)
    return closed


def check(path, name, expected, ports=None):
    """Fault count of a cell's rings against the expected count of each kind; prints a line per ring.

    With the ports of the cell's netlist, a ring whose label names no port, or
    that carries no label or two, is a fault too, because it floats or shorts.
    """
    layers = read_layers(path, name)
    dbu = layers["dbu"]
    ties = tie_regions(layers)

    # find the closed rings of each expected kind
    found = {kind: closed_rings(name, kind, layers, ties) for kind in expected}
    for kind, rings in found.items():
        if len(rings) > expected[kind]:
            raise RingError(f"{name}: {len(rings)} closed {kind} rings, more than the {expected[kind]} expected")

    # look on each side for a contact that reaches the ring's Metal1
    faults = 0
    for kind, rings in found.items():
        for number, ring in enumerate(rings, start=1):
            diffusion = db.Region(ring.polygon)
            contacts = layers[CONT].inside(diffusion)
            metal, labelled = ring_metal(diffusion, contacts, layers[METAL1], layers["labels"])
            if not labelled:
                print(f"{name}: {kind} ring {number} carries no label, "
                      "so its sides are judged against the Metal1 piece over most of its contacts")
            good = contacts.inside(metal)
            bands = sides(ring.polygon, dbu)
            bare = [side for side, band in bands if good.overlapping(band).is_empty()]
            if not bands:
                bare = ["hole, which has no edge a contact long and as long as the ring is deep"]
            hole = ring.hole
            print(f"{name}: {kind} ring {number}, hole {hole.width() * dbu:.3f} x {hole.height() * dbu:.3f} um "
                  f"at ({hole.left * dbu:.3f}, {hole.bottom * dbu:.3f}), "
                  + (f"no contact on the {', the '.join(bare)}" if bare
                     else f"contacted on all {spoken(len(bands))} sides"))
            faults += len(bare)
            if ports is not None:
                nets = ring_net(ring.polygon, layers["labels"])
                if len(nets) != 1 or nets[0] not in ports:
                    print(f"{name}: {kind} ring {number} is labelled {', '.join(nets) or 'with no net'}, "
                          "which is not one port of the netlist")
                    faults += 1

        # count the rings not found
        missing = expected[kind] - len(rings)
        if missing:
            print(f"{name}: {missing} of {expected[kind]} {kind} rings not found closed")
            faults += missing
    return faults


def main(argv=None):
    parser = argparse.ArgumentParser(description="count gaps and uncontacted sides of guard rings in a GDS")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", help="SPICE netlist of the cell, whose ports each ring's label must name")
    parser.add_argument("--expect", type=expectation, action="append", required=True, metavar="KIND=N",
                        help="closed rings of a kind (pplus, nwell or ntap) the cell must hold; "
                             "a kind not named is not judged")
    args = parser.parse_args(argv)
    expected = dict(args.expect)
    if len(expected) != len(args.expect):
        parser.error("a kind is expected twice")

    try:
        ports = read_ports(args.netlist, args.cell) if args.netlist is not None else None
        faults = check(args.gds, args.cell, expected, ports)
    except RingError as error:
        print(f"rings: {error}", file=sys.stderr)
        return 1
    print(f"faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
