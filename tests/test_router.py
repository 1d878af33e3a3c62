"""Grid router"""
import pya
import pytest

from lyncor.layout import router

METAL1, METAL2, METAL5, TOPMETAL1 = router.METALS[0], router.METALS[1], router.METALS[4], router.METALS[5]

# kit rules in um: M1.b and Mn.b
SPACE = {METAL1: 0.18, METAL2: 0.21}


@pytest.fixture
def cell():
    """Empty top cell; the fixture holds its layout until the test ends."""
    layout = pya.Layout()
    layout.dbu = 0.001
    yield layout.create_cell("TOP")


def draw_box(cell, layer, left, bottom, right, top):
    box = pya.DBox(left, bottom, right, top)
    cell.shapes(cell.layout().layer(*layer)).insert(box)
    return (layer, box)


def pin(cell, layer, x, y, width=0.5, height=0.2):
    """Pin shape centred on (x, y), drawn before the router reads the cell."""
    return draw_box(cell, layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def ring(cell, layers, x, y, half, width=0.2):
    """Closed square frame around (x, y) on each layer."""
    for layer in layers:
        draw_box(cell, layer, x - half, y - half, x + half, y - half + width)
        draw_box(cell, layer, x - half, y + half - width, x + half, y + half)
        draw_box(cell, layer, x - half, y - half, x - half + width, y + half)
        draw_box(cell, layer, x + half - width, y - half, x + half, y + half)


def obstacle(cell, layers, boxes):
    """Shapes of no net, in a cell of their own placed in the top cell."""
    blocked = cell.layout().create_cell("OBSTACLE")
    for layer in layers:
        for box in boxes:
            draw_box(blocked, layer, *box)
    cell.insert(pya.DCellInstArray(blocked.cell_index(), pya.DTrans()))
    return blocked


def route(cell, area, nets):
    """Route the nets in order and draw them."""
    grid = router.Router(cell, area)
    for name, pins in nets:
        grid.route(name, pins)
        print(f"routed {name} with {len(pins)} pins")
    grid.draw()


class Connectivity:
    """Merged metal polygons of a cell, grouped into nets that the via cuts join."""

    def __init__(self, cell):
        self.polygons = []
        for metal in router.METALS:
            self.polygons.extend((metal, polygon) for polygon in self.region(cell, metal).merged().each())
        self.parent = list(range(len(self.polygons)))
        self.open_cuts = 0

        # join the metals below and above each cut
        for level, cut in enumerate(router.CUTS):
            for cut_polygon in self.region(cell, cut).merged().each():
                probe = pya.Region(cut_polygon)
                below = self.touching(router.METALS[level], probe)
                above = self.touching(router.METALS[level + 1], probe)
                if not below or not above:
                    self.open_cuts += 1
                for index in below + above:
                    self.join(below[0] if below else above[0], index)

    @staticmethod
    def region(cell, layer):
        index = cell.layout().find_layer(*layer)
        return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))

    def touching(self, layer, probe):
        return [index for index, (metal, polygon) in enumerate(self.polygons)
                if metal == layer and not pya.Region(polygon).interacting(probe).is_empty()]

    def find(self, index):
        while self.parent[index] != index:
            self.parent[index] = self.parent[self.parent[index]]
            index = self.parent[index]
        return index

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)

    def groups(self, pins):
        """Groups that the pins' shapes belong to."""
        found = set()
        for layer, box in pins:
            probe = pya.Region(box.to_itype(0.001))
            found.update(self.find(index) for index in self.touching(layer, probe))
        return found

    def shapes(self, group, layer):
        return pya.Region([polygon for index, (metal, polygon) in enumerate(self.polygons)
                           if metal == layer and self.find(index) == group])


def connected_nets(cell, nets):
    """Check that every net is one group and no two nets share a group; returns each net's group."""
    links = Connectivity(cell)
    assert links.open_cuts == 0
    groups = {}
    for name, pins in nets:
        found = links.groups(pins)
        assert len(found) == 1, f"{name} is in {len(found)} pieces"
        groups[name] = found.pop()
    assert len(set(groups.values())) == len(groups), f"nets shorted: {groups}"
    print(f"connected: {', '.join(groups)}")
    return links, groups


def too_close(links, group, blocked):
    """Router metals on which a net overlaps the obstacle or comes closer to it than the rule."""
    found = []
    for layer, space in SPACE.items():
        wires, shapes = links.shapes(group, layer), Connectivity.region(blocked, layer)
        if not (wires & shapes).is_empty() or not wires.separation_check(shapes, int(space * 1000)).is_empty():
            found.append(router.NAMES[layer])
    return found


# routes the router must find

def test_blocked_track_is_routed_round(cell):
    pins = [pin(cell, METAL1, 0.5, 2.5), pin(cell, METAL1, 4.5, 2.5)]

    # block the straight track on both router metals
    blocked = obstacle(cell, (METAL1, METAL2), [(2.2, 1.6, 2.8, 3.4)])

    route(cell, pya.DBox(0, 0, 5, 5), [("DETOUR", pins)])
    links, groups = connected_nets(cell, [("DETOUR", pins)])
    assert too_close(links, groups["DETOUR"], blocked) == []


def crossing(cell):
    """Two nets on Metal1 pins whose straight paths cross at the middle of the area."""
    across = [pin(cell, METAL1, 0.5, 2.5), pin(cell, METAL1, 4.5, 2.5)]
    upward = [pin(cell, METAL1, 2.5, 0.5), pin(cell, METAL1, 2.5, 4.5)]
    nets = [("ACROSS", across), ("UPWARD", upward)]
    route(cell, pya.DBox(0, 0, 5, 5), nets)
    return nets


def test_crossing_nets_do_not_touch(cell):
    nets = crossing(cell)
    links, groups = connected_nets(cell, nets)

    # compare both nets' wires on each metal
    for layer in (METAL1, METAL2):
        across = links.shapes(groups["ACROSS"], layer)
        upward = links.shapes(groups["UPWARD"], layer)
        assert (across & upward).is_empty()

    # one net climbs over the other on Metal2
    climbed = [name for name, group in groups.items() if not links.shapes(group, METAL2).is_empty()]
    print(f"on Metal2: {', '.join(climbed)}")
    assert climbed


@pytest.mark.parametrize("layer", [METAL1, METAL2], ids=["Metal1", "Metal2"])
def test_crossing_nets_keep_their_spacing(cell, layer):
    nets = crossing(cell)
    links, groups = connected_nets(cell, nets)

    # check the rule between the merged wires of both nets
    wires = (links.shapes(groups["ACROSS"], layer) + links.shapes(groups["UPWARD"], layer)).merged()
    violations = wires.space_check(int(SPACE[layer] * 1000))
    print(f"{router.NAMES[layer]}: {violations.count()} spacing violations")
    assert violations.is_empty()


def test_pin_off_the_grid_is_reached_by_a_stub(cell):
    pins = [draw_box(cell, METAL1, 1.13, 2.07, 1.43, 2.27), pin(cell, METAL1, 4.0, 2.0)]
    route(cell, pya.DBox(0, 0, 5, 4), [("STUB", pins)])
    connected_nets(cell, [("STUB", pins)])


def test_pin_on_metal5_is_reached_by_a_stack(cell):
    pins = [pin(cell, METAL5, 2.5, 2.5, 0.62, 0.62), pin(cell, METAL1, 0.5, 0.5)]
    route(cell, pya.DBox(0, 0, 4, 4), [("STACK", pins)])
    connected_nets(cell, [("STACK", pins)])


# nets the router must refuse

def test_walled_in_pin_names_the_net(cell):
    ring(cell, (METAL1, METAL2), 2.5, 2.5, 1.25)
    pins = [pin(cell, METAL1, 2.5, 2.5), pin(cell, METAL1, 0.5, 0.5)]
    with pytest.raises(router.RouteError, match="net WALLED"):
        router.Router(cell, pya.DBox(0, 0, 5, 5)).route("WALLED", pins)


@pytest.mark.parametrize("count", [0, 1])
def test_fewer_than_two_pins(cell, count):
    pins = [pin(cell, METAL1, 0.5, 0.5)][:count]
    with pytest.raises(router.RouteError, match="net LONE"):
        router.Router(cell, pya.DBox(0, 0, 2, 2)).route("LONE", pins)


def test_pin_above_the_router_metals_fails(cell):
    pins = [pin(cell, TOPMETAL1, 2.0, 2.0, 1.64, 1.64), pin(cell, METAL1, 0.5, 0.5)]
    with pytest.raises(router.RouteError):
        router.Router(cell, pya.DBox(0, 0, 4, 4)).route("PLATE", pins)


# Cases of bugs that the first router had, fixed since; each name says what the router must do.

def test_pin_above_the_router_metals_names_the_net(cell):
    pins = [pin(cell, TOPMETAL1, 2.0, 2.0, 1.64, 1.64), pin(cell, METAL1, 0.5, 0.5)]
    with pytest.raises(router.RouteError, match="net PLATE"):
        router.Router(cell, pya.DBox(0, 0, 4, 4)).route("PLATE", pins)


def test_narrow_metal_with_a_large_outline_is_not_wide(cell):
    # An L of 0.2 um bars spans more than 10 um both ways, but no part of it is wide (M1.f).
    bars = [(0.5, 0.9, 13.5, 1.1), (0.5, 0.9, 0.7, 11.5), (2.0, 1.9, 12.0, 2.1)]
    blocked = obstacle(cell, (METAL1,), bars)
    pins = [pin(cell, METAL1, 3.0, 1.5), pin(cell, METAL1, 11.0, 1.5)]

    # The track between the bars keeps 0.3 um to both, more than M1.b and M1.e ask.
    route(cell, pya.DBox(0, 0, 14, 12), [("BETWEEN", pins)])
    links, groups = connected_nets(cell, [("BETWEEN", pins)])
    assert too_close(links, groups["BETWEEN"], blocked) == []


def test_stub_does_not_cross_an_earlier_net(cell):
    # A gate-like pad whose grid points sit too close to a strip on either side
    draw_box(cell, METAL1, 1.92, 1.0, 2.08, 2.1)
    strip = draw_box(cell, METAL1, 3.42, 1.0, 3.58, 2.6)
    pad = draw_box(cell, METAL1, 2.395, 1.855, 3.105, 2.145)
    earlier = ("EARLIER", [strip, pin(cell, METAL1, 0.5, 2.5)])
    later = ("LATER", [pad, pin(cell, METAL1, 2.5, 4.5)])

    # The earlier net runs straight above the pad, so the later one may fail but must not reach the pad across it.
    grid = router.Router(cell, pya.DBox(0, 0, 5, 5))
    grid.route(*earlier)
    routed = [earlier]
    try:
        grid.route(*later)
        routed.append(later)
    except router.RouteError as error:
        print(error)
        assert "net LATER" in str(error)
    grid.draw()
    connected_nets(cell, routed)


def test_via_beside_a_pin_leaves_no_notch(cell):
    # Metal2 above the strip moves the via one track off it.
    strip = draw_box(cell, METAL1, 0.92, 0.5, 1.08, 2.1)
    draw_box(cell, METAL2, 0.8, 0.0, 1.0, 3.0)
    pins = [strip, draw_box(cell, METAL2, 1.4, 3.1, 1.6, 3.9)]
    route(cell, pya.DBox(0, 0, 4, 4), [("NOTCH", pins)])

    # check the net's own Metal1 for a notch narrower than M1.b
    links, groups = connected_nets(cell, [("NOTCH", pins)])
    notches = links.shapes(groups["NOTCH"], METAL1).space_check(int(SPACE[METAL1] * 1000))
    print(f"Metal1 notches: {[str(pair.to_dtype(0.001)) for pair in notches.each()]}")
    assert notches.is_empty()


def test_failed_net_leaves_its_track_free(cell):
    # wall on both metals with a gap for one Metal1 track
    for layer in (METAL1, METAL2):
        draw_box(cell, layer, 2.3, 0.0, 2.7, 2.05)
        draw_box(cell, layer, 2.3, 2.95, 2.7, 5.0)

    # The failing net takes the gap for its first two pins before its third, walled in, fails.
    ring(cell, (METAL1, METAL2), 7.5, 2.5, 1.25)
    failing = [pin(cell, METAL1, 0.5, 2.5), pin(cell, METAL1, 4.5, 2.5), pin(cell, METAL1, 7.5, 2.5)]
    later = [pin(cell, METAL1, 0.5, 1.0), pin(cell, METAL1, 4.5, 1.0)]
    grid = router.Router(cell, pya.DBox(0, 0, 9, 5))
    with pytest.raises(router.RouteError, match="net FAILING"):
        grid.route("FAILING", failing)

    # nothing of the failed net is drawn, so the later net must find the gap free
    grid.route("LATER", later)
    grid.draw()
    connected_nets(cell, [("LATER", later)])
