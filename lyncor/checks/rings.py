"""Guard-ring check"""
import argparse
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

KINDS = ("pplus", "nwell")


class RingError(Exception):
    pass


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
    for layer in (ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL):
        index = layout.find_layer(db.LayerInfo(*layer))
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[layer] = region.merged()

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


def ring_net(polygon, labels):
    """Names of the Metal1 labels that sit on a ring's diffusion."""
    region = db.Region(polygon)
    return sorted({text for text, point in labels
                   if not region.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).is_empty()})


def tie_regions(layers):
    """p+ and n+ tie diffusion by kind, with Activ that a gate touches left out."""
    tie = layers[ACTIV].not_interacting(layers[GATPOLY])
    return {
        "pplus": (tie & layers[PSD]) - layers[NWELL],
        "nwell": (tie & layers[NWELL]) - layers[PSD],
    }


def holes(polygon):
    """The polygon's holes as one region."""
    return db.Region([db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())])


def closed_rings(kind, diffusion, nwell):
    """Polygons of a kind's diffusion that enclose a hole; an n-well ring's NWell must enclose one inside it too."""
    rings = []
    for polygon in diffusion.each():
        inside = holes(polygon)
        if inside.is_empty():
            continue
        if kind == "nwell":
            wells = nwell.interacting(db.Region(polygon))
            if not any(holes(well).inside(inside).count() for well in wells.each()):
                continue
        rings.append((polygon, inside.bbox()))
    return rings


def sides(outer, inner):
    """Bands between the outer edge and the hole, without the corner squares."""
    return {
        "bottom": db.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "top": db.Box(inner.left, inner.top, inner.right, outer.top),
        "left": db.Box(outer.left, inner.bottom, inner.left, inner.top),
        "right": db.Box(inner.right, inner.bottom, outer.right, inner.top),
    }


def check(path, name, expected, ports=None):
    """Fault count of a cell's rings against the expected count of each kind; prints a line per ring.

    With the ports of the cell's netlist, a ring whose label names no port, or
    that carries no label or two, is a fault too, because it floats or shorts.
    """
    layers = read_layers(path, name)
    dbu = layers["dbu"]
    ties = tie_regions(layers)

    # find the closed rings of each expected kind
    found = {kind: closed_rings(kind, ties[kind], layers[NWELL]) for kind in expected}
    for kind, rings in found.items():
        if len(rings) > expected[kind]:
            raise RingError(f"{name}: {len(rings)} closed {kind} rings, more than the {expected[kind]} expected")

    # look for a contact under Metal1 on each side
    faults = 0
    for kind, rings in found.items():
        for number, (polygon, hole) in enumerate(rings, start=1):
            good = layers[CONT].inside(db.Region(polygon)).inside(layers[METAL1])
            bands = sides(polygon.bbox(), hole)
            bare = [side for side, band in bands.items() if good.overlapping(db.Region(band)).is_empty()]
            print(f"{name}: {kind} ring {number}, hole {hole.width() * dbu:.3f} x {hole.height() * dbu:.3f} um "
                  f"at ({hole.left * dbu:.3f}, {hole.bottom * dbu:.3f}), "
                  + (f"no contact on the {', '.join(bare)} side" if bare else "contacted on all four sides"))
            faults += len(bare)
            if ports is not None:
                nets = ring_net(polygon, layers["labels"])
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
                        help="closed rings of a kind (pplus or nwell) the cell must hold; a kind not named is not judged")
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
