# Grid router and via stacks

import heapq
import itertools
import math
import sys
from array import array
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))

from primitives import (  # noqa: E402
    METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, box, snap,
)

# metals and the cuts above each, bottom up
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1]
NAMES = dict(zip(METALS, ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]))

# rule values in um (M1.b and M1.e, Mn.b and Mn.e, TM1.a and TM1.b, V1.a, Vn.a, TV1.a)
SPACE = {(8, 0): 0.22, (10, 0): 0.24, (30, 0): 0.24, (50, 0): 0.24, (67, 0): 0.24, (126, 0): 1.64}
WIDE_SPACE = 0.6
WIDE = 10.0
CUT_SIZE = {(19, 0): 0.19, (29, 0): 0.19, (49, 0): 0.19, (66, 0): 0.19, (125, 0): 0.42}
CUT_SPACE = {(19, 0): 0.22, (29, 0): 0.22, (49, 0): 0.22, (66, 0): 0.22, (125, 0): 0.42}
CUT_ENCLOSURE = 0.05
TOP_VIA_ENCLOSURE = {(67, 0): 0.1, (126, 0): 0.42}
MIN_AREA = 0.144
TOP_PAD = 1.64
TOP_VIA_PAD = 0.62

# track geometry: wires, and via pads long along the track
PITCH = 0.5
WIRE = 0.2
PAD_ACROSS = 0.26
PAD_ALONG = 0.56
PAD_HALF = PAD_ALONG / 2
TRACK = PAD_ACROSS
VIA_COST = 4
EPSILON = 1e-6


class RouteError(Exception):
    pass


def index_of(layer):
    if layer not in METALS:
        raise RouteError(f"layer {layer[0]}/{layer[1]} is no metal of the stack")
    return METALS.index(layer)


def pad(cell, layer, x, y, vertical=True):
    """Via pad of a metal, long along its track; square on TopMetal1 and under TopVia1."""
    if layer == METALS[-1]:
        half = TOP_PAD / 2
        return box(cell, layer, x - half, y - half, x + half, y + half)
    if vertical is None:
        half = TOP_VIA_PAD / 2
        return box(cell, layer, x - half, y - half, x + half, y + half)
    along, across = PAD_HALF, PAD_ACROSS / 2
    if vertical:
        return box(cell, layer, x - across, y - along, x + across, y + along)
    return box(cell, layer, x - along, y - across, x + along, y + across)


def stack(cell, x, y, low, high, horizontal=None, columns=1, rows=1):
    """Cuts and pads from metal low up to metal high at one point; pads run vertically except on horizontal.

    With more than one column or row each level holds an array of cuts,
    for wires that carry the kick of many slices.
    """
    first, last = sorted((index_of(low), index_of(high)))
    if columns == 1 and rows == 1:
        for level in range(first, last + 1):
            if level == len(METALS) - 2 and last == len(METALS) - 1:
                pad(cell, METALS[level], x, y, None)
            else:
                pad(cell, METALS[level], x, y, METALS[level] != horizontal)
    else:
        for level in range(first, last + 1):
            half_x = half_y = 0.0
            for cut in [CUTS[index] for index in (level - 1, level) if first <= index < last]:
                enclosure = TOP_VIA_ENCLOSURE.get(METALS[level], CUT_ENCLOSURE) if cut == CUTS[-1] else CUT_ENCLOSURE
                half_x = max(half_x, array_half(cut, columns) + enclosure)
                half_y = max(half_y, array_half(cut, rows) + enclosure)
            if METALS[level] == METALS[-1]:
                half_x, half_y = max(half_x, TOP_PAD / 2), max(half_y, TOP_PAD / 2)
            if 4 * half_x * half_y < MIN_AREA:
                half_x, half_y = (half_x, MIN_AREA / 4 / half_x) if half_x >= half_y else (MIN_AREA / 4 / half_y, half_y)
            box(cell, METALS[level], x - half_x, y - half_y, x + half_x, y + half_y)
    for level in range(first, last):
        cut = CUTS[level]
        half = CUT_SIZE[cut] / 2
        pitch = CUT_SIZE[cut] + CUT_SPACE[cut]
        for column in range(columns):
            for row in range(rows):
                cx = x + (column - (columns - 1) / 2) * pitch
                cy = y + (row - (rows - 1) / 2) * pitch
                box(cell, cut, cx - half, cy - half, cx + half, cy + half)


def array_half(cut, count):
    """Half the extent of count cuts in a line."""
    return (count * CUT_SIZE[cut] + (count - 1) * CUT_SPACE[cut]) / 2


def run(cell, layer, x0, y0, x1, y1, width=WIRE):
    """Straight wire whose square ends reach half its width past both points."""
    if abs(x1 - x0) > EPSILON and abs(y1 - y0) > EPSILON:
        raise RouteError(f"a run from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
    half = width / 2
    return box(cell, layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


class Router:
    """Maze router on a grid of two metals, the lower horizontal and the upper vertical.

    Every metal shape of the cell inside the area, read when the router is made,
    is an obstacle for every net except the one whose pin touches it. Nets are
    routed one by one and drawn only when draw() is called, so a net that fails
    leaves nothing behind.
    """

    def __init__(self, cell, area, layers=(METALS[0], METALS[1]), pitch=PITCH):
        self.cell = cell
        self.dbu = cell.layout().dbu
        self.pitch = pitch
        self.horizontal, self.vertical = layers
        low, high = index_of(self.horizontal), index_of(self.vertical)
        if high != low + 1:
            raise RouteError("the router's two metals must be neighbours in the stack")
        self.origin = (snap(area.left), snap(area.bottom))
        self.columns = int(math.floor(area.width() / pitch + EPSILON)) + 1
        self.rows = int(math.floor(area.height() / pitch + EPSILON)) + 1
        self.area = pya.DBox(self.origin[0], self.origin[1], self.x(self.columns - 1), self.y(self.rows - 1))
        self.levels = list(range(len(METALS) - 1))
        self.nets = []
        self.owner = {}
        self.halo = {}
        self.drawn = []
        self.obstacles = {}
        self.blocks = {}
        self.polygons = {}
        for level in self.levels:
            self.read_obstacles(level)

    # grid

    def x(self, column):
        return snap(self.origin[0] + column * self.pitch)

    def y(self, row):
        return snap(self.origin[1] + row * self.pitch)

    def node(self, column, row):
        return row * self.columns + column

    def place(self, node):
        row, column = divmod(node, self.columns)
        return self.x(column), self.y(row)

    def nearest(self, x, y):
        column = round((x - self.origin[0]) / self.pitch)
        row = round((y - self.origin[1]) / self.pitch)
        return column, row

    def inside(self, column, row):
        return 0 <= column < self.columns and 0 <= row < self.rows

    # obstacles

    def keepout(self, level, polygon_box):
        """Distances in x and y from a piece of metal inside which a pad centre on a level may not lie."""
        layer = METALS[level]
        wide = min(polygon_box.width(), polygon_box.height()) > WIDE
        space = WIDE_SPACE if wide else SPACE[layer]
        along, across = PAD_HALF + space, PAD_ACROSS / 2 + space
        return (along, across) if layer == self.horizontal else (across, along)

    def read_obstacles(self, level):
        layer = METALS[level]
        layout = self.cell.layout()
        index = layout.find_layer(*layer)
        region = pya.Region() if index is None else pya.Region(self.cell.begin_shapes_rec(index))
        margin = 2 * self.pitch + WIDE_SPACE
        window = pya.DBox(self.area.left - margin, self.area.bottom - margin, self.area.right + margin,
                          self.area.top + margin)
        region = (region & pya.Region(window.to_itype(self.dbu))).merged()
        counts = array("i", bytes(4 * self.columns * self.rows))
        covered = []
        polygons = list(region.each())
        for polygon in polygons:
            nodes = []
            for part in pya.Region(polygon).decompose_convex():
                box = part.bbox().to_dtype(self.dbu)
                nodes.extend(self.nodes_near(box, self.keepout(level, box)))
            nodes = sorted(set(nodes))
            for node in nodes:
                counts[node] += 1
            covered.append(nodes)
        self.obstacles[level] = region
        self.polygons[level] = (polygons, covered)
        self.blocks[level] = counts

    def nodes_near(self, box, reach):
        """Grid nodes strictly closer than reach (x, y) to a box in both directions."""
        reach_x, reach_y = reach
        first_column = math.floor((box.left - reach_x - self.origin[0]) / self.pitch) + 1
        last_column = math.ceil((box.right + reach_x - self.origin[0]) / self.pitch) - 1
        first_row = math.floor((box.bottom - reach_y - self.origin[1]) / self.pitch) + 1
        last_row = math.ceil((box.top + reach_y - self.origin[1]) / self.pitch) - 1
        nodes = []
        for row in range(max(first_row, 0), min(last_row, self.rows - 1) + 1):
            y = self.y(row)
            if not box.bottom - reach_y + EPSILON < y < box.top + reach_y - EPSILON:
                continue
            for column in range(max(first_column, 0), min(last_column, self.columns - 1) + 1):
                x = self.x(column)
                if box.left - reach_x + EPSILON < x < box.right + reach_x - EPSILON:
                    nodes.append(self.node(column, row))
        return nodes

    def own_polygons(self, net, pins):
        """Indexes of the obstacle polygons on each level that a net's pins touch."""
        own = {}
        for layer, box in pins:
            if layer not in METALS:
                raise RouteError(f"net {net}: a pin on layer {layer[0]}/{layer[1]}, which is no metal of the stack")
            level = index_of(layer)
            if level not in self.polygons:
                raise RouteError(f"net {net}: a pin on {NAMES[layer]}, above the metals that the router reads")
            probe = pya.Region(box.to_itype(self.dbu))
            for number, polygon in enumerate(self.polygons[level][0]):
                if not pya.Region(polygon).interacting(probe).is_empty():
                    own.setdefault(level, set()).add(number)
        return own

    def free(self, level, node, net, own_counts):
        if self.blocks[level][node] - own_counts.get((level, node), 0) > 0:
            return False
        if self.owner.get((level, node), net) != net:
            return False
        return self.halo.get((level, node), {net}) <= {net}

    # search

    def route(self, net, pins):
        """Join a net's pins, each (layer, DBox); raises RouteError naming the net if it can't."""
        owner = dict(self.owner)
        halo = {key: set(nets) for key, nets in self.halo.items()}
        try:
            self.join_pins(net, pins)
        except RouteError:
            self.owner, self.halo = owner, halo
            raise

    def join_pins(self, net, pins):
        if len(pins) < 2:
            raise RouteError(f"net {net}: fewer than two pins")
        if net in [name for name, _ in self.nets]:
            raise RouteError(f"net {net}: routed twice")
        own = self.own_polygons(net, pins)
        own_counts = {}
        for level, numbers in own.items():
            for number in numbers:
                for node in self.polygons[level][1][number]:
                    own_counts[(level, node)] = own_counts.get((level, node), 0) + 1
        accesses = [self.access(net, index, layer, box, own, own_counts) for index, (layer, box) in enumerate(pins)]

        # grow a tree from the first pin to the nearest unjoined pin in turn
        low = index_of(self.horizontal)
        tree = set(accesses[0])
        paths = []
        used_accesses = {}
        waiting = list(range(1, len(pins)))
        while waiting:
            centre = pins[0][1].center()
            waiting.sort(key=lambda index: abs(pins[index][1].center().x - centre.x)
                         + abs(pins[index][1].center().y - centre.y))
            index = waiting.pop(0)
            path = self.search(net, tree, accesses[index], own_counts, low)
            if path is None:
                raise RouteError(f"net {net}: no path to pin {index} on {NAMES[pins[index][0]]} at "
                                 f"({pins[index][1].center().x:.3f}, {pins[index][1].center().y:.3f})")
            paths.append(path)
            for state in (path[0], path[-1]):
                for access in accesses:
                    if state in access:
                        used_accesses[state] = access[state]
                        self.claim(net, self.joint_states(state, access[state]))
                        if access[state][0] == "stub":
                            self.fence(net, access[state][1], access[state][4])
            tree.update(path)
            tree.update(accesses[index])
            self.claim(net, path)
        self.nets.append((net, (paths, used_accesses)))

    def access(self, net, index, layer, box, own, own_counts):
        """States (level, node) where a route may join a pin, each with what joins it there."""
        level = index_of(layer)
        low = index_of(self.horizontal)
        states = {}
        columns = range(max(0, math.ceil((box.left - self.origin[0]) / self.pitch - EPSILON)),
                        min(self.columns - 1, math.floor((box.right - self.origin[0]) / self.pitch + EPSILON)) + 1)
        rows = range(max(0, math.ceil((box.bottom - self.origin[1]) / self.pitch - EPSILON)),
                     min(self.rows - 1, math.floor((box.top - self.origin[1]) / self.pitch + EPSILON)) + 1)
        for row in rows:
            for column in columns:
                node = self.node(column, row)
                state = self.join(net, level, node, own_counts, low)
                if state:
                    states[state] = ("stack", level, node)
        if states:
            return states

        # reach a pin off the grid with a stub on its own metal
        centre = box.center()
        column, row = self.nearest(centre.x, centre.y)
        candidates = sorted(((abs(self.x(c) - centre.x) + abs(self.y(r) - centre.y), c, r)
                             for c in range(column - 2, column + 3) for r in range(row - 2, row + 3)
                             if self.inside(c, r)))
        for _, c, r in candidates:
            node = self.node(c, r)
            if level not in (low, low + 1) or not self.free(level, node, net, own_counts):
                continue
            stub = self.stub_box(box, self.x(c), self.y(r))
            near = self.nodes_near(stub, self.keepout(level, stub))
            taken = any(self.owner.get((level, other), net) != net for other in near)
            if not taken and self.clear(level, stub, own.get(level, set())):
                return {(level, node): ("stub", level, node, stub, near)}
        raise RouteError(f"net {net}: pin {index} on {NAMES[layer]} at ({centre.x:.3f}, {centre.y:.3f}) "
                         "has no free grid point and no clear stub")

    def join(self, net, level, node, own_counts, low):
        """State where a route joins a pin at a node, through a stack if the pin is not on a router metal."""
        if level in (low, low + 1):
            return (level, node) if self.free(level, node, net, own_counts) else None
        lower, upper = sorted((level, low + 1 if level > low + 1 else low))
        if all(self.free(step, node, net, own_counts) for step in range(lower, upper + 1)):
            return (low + 1 if level > low + 1 else low, node)
        return None

    def joint_states(self, state, joint):
        """States that the stack or stub of a pin joint takes, besides the route's own."""
        first, last = sorted((state[0], joint[1]))
        return [(level, joint[2]) for level in range(first, last + 1)]

    def fence(self, net, level, nodes):
        """Keep other nets off the nodes near a stub."""
        for node in nodes:
            self.halo.setdefault((level, node), set()).add(net)

    def stub_box(self, box, x, y):
        half = WIRE / 2
        near_x = min(max(x, box.left + half), box.right - half) if box.width() > WIRE else box.center().x
        near_y = min(max(y, box.bottom + half), box.top - half) if box.height() > WIRE else box.center().y
        return pya.DBox(min(near_x, x) - half, min(near_y, y) - half, max(near_x, x) + half, max(near_y, y) + half)

    def clear(self, level, stub, own_numbers):
        layer = METALS[level]
        polygons = self.polygons[level][0]
        grown = pya.DBox(stub.left - SPACE[layer], stub.bottom - SPACE[layer], stub.right + SPACE[layer],
                         stub.top + SPACE[layer])
        probe = pya.Region(grown.to_itype(self.dbu))
        for number, polygon in enumerate(polygons):
            if number not in own_numbers and not pya.Region(polygon).interacting(probe).is_empty():
                return False
        return True

    def neighbours(self, state, low):
        level, node = state
        row, column = divmod(node, self.columns)
        if level == low:
            steps = [(column - 1, row), (column + 1, row)]
        else:
            steps = [(column, row - 1), (column, row + 1)]
        for c, r in steps:
            if self.inside(c, r):
                yield (level, self.node(c, r)), 1
        yield (low + 1 if level == low else low, node), VIA_COST

    def search(self, net, sources, targets, own_counts, low):
        """A* from any source state to any target state; the path, source first, or None."""
        if not sources or not targets:
            return None
        goal = [divmod(node, self.columns) for _, node in targets]

        def estimate(state):
            row, column = divmod(state[1], self.columns)
            return min(abs(row - r) + abs(column - c) for r, c in goal)

        order = itertools.count()
        frontier = []
        cost = {}
        came = {}
        for state in sources:
            cost[state] = 0
            came[state] = None
            heapq.heappush(frontier, (estimate(state), next(order), state))
        while frontier:
            _, _, state = heapq.heappop(frontier)
            if state in targets:
                path = [state]
                while came[path[-1]] is not None:
                    path.append(came[path[-1]])
                return path[::-1]
            for following, step in self.neighbours(state, low):
                if following not in targets and not self.free(following[0], following[1], net, own_counts):
                    continue
                total = cost[state] + step
                if total < cost.get(following, math.inf):
                    cost[following] = total
                    came[following] = state
                    heapq.heappush(frontier, (total + estimate(following), next(order), following))
        return None

    def claim(self, net, path):
        """Own a path's nodes, and keep other nets one node away along each track."""
        low = index_of(self.horizontal)
        for level, node in path:
            self.owner[(level, node)] = net
            row, column = divmod(node, self.columns)
            steps = [(column - 1, row), (column + 1, row)] if level == low else [(column, row - 1), (column, row + 1)]
            for c, r in steps:
                if self.inside(c, r):
                    self.halo.setdefault((level, self.node(c, r)), set()).add(net)

    # drawing

    def draw(self):
        """Draw every routed net into the cell; returns the shapes drawn per net."""
        low = index_of(self.horizontal)
        for net, (paths, accesses) in self.nets:
            shapes = []
            for path in paths:
                for first, second in zip(path, path[1:]):
                    (level, node), (other, following) = first, second
                    x0, y0 = self.place(node)
                    x1, y1 = self.place(following)
                    if level == other:
                        shapes.append((METALS[level], run(self.cell, METALS[level], x0, y0, x1, y1, TRACK)))
                    else:
                        stack(self.cell, x0, y0, METALS[low], METALS[low + 1], self.horizontal)
                for level, node in path:
                    x, y = self.place(node)
                    shapes.append((METALS[level], run(self.cell, METALS[level], x, y, x, y, TRACK)))
            for state, joint in accesses.items():
                x, y = self.place(joint[2])
                if joint[0] == "stub":
                    stub = joint[3]
                    box(self.cell, METALS[joint[1]], stub.left, stub.bottom, stub.right, stub.top)
                elif joint[1] != state[0]:
                    stack(self.cell, x, y, METALS[state[0]], METALS[joint[1]], self.horizontal)
            self.drawn.append((net, shapes))
        return self.drawn
