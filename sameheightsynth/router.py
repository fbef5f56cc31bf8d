"""Maze router on li1 and met1 inside one cell, with rip-up and reroute.

The grid lines are the contact and pad centres of the placement, the met1
tracks and a fine y grid, so they are not evenly spaced. Every wire, contact,
mcon and met1 pad is checked against the shapes of other nets with the real
spacing, so what is drawn is clean by construction. Fixed shapes (rails, power
contacts, poly pads) always block. Routes of other nets only cost extra: a net
that has to cross one rips it up, and the ripped net is routed again with the
crossed places made dearer. A signal's diffusion contact is placed where its
route reaches the diffusion. A port must also reach an access point: a point on
a met1 y track inside its li1 with room for the block router's mcon, its met1
pad and a met1 wire leaving it along the track, which the other nets keep clear of.
"""

from __future__ import annotations

import heapq
import itertools
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from .devices import Drawing, Shape
from .geometry import Rect

LI, M1 = 0, 1
LAYER_NAMES = {LI: "li1", M1: "met1"}
PIXEL = 5
MARGIN = 400
CROSSING_COST = 4000
EDGE = "__edge__"
HISTORY_COST = 1500
# the central cells come out the same with 3 to 30 rounds, and a placement that still clashes
# costs a round's time for every round it is given, so it is given up after four
ROUNDS = 4


# OpenROAD's detailed router takes an access point on a li1 pin only where a met1 wire can leave
# its via for three wire widths (FlexPA's end point), so that much track is kept free on one side
ESCAPE_WIDTHS = 3
SIDES = ("e", "w")


class RouteError(Exception):
    pass


@dataclass
class Access:
    net: str
    x: int
    y: int
    side: str = ""          # e or w: the way out along the track


def flip_side(side):
    return {"e": "w", "w": "e"}.get(side, side)


def access_room(tech, x, y, side=""):
    """Room the block router needs at an access point: its mcon, the met1 pad along the track and,
    on the given side, the met1 wire that leaves it."""
    half = tech.mcon // 2
    along = half + tech.m1_enclosure_end
    across = half + tech.m1_enclosure
    room = [("mcon", Rect(x - half, y - half, x + half, y + half)),
            ("met1", Rect(x - along, y - across, x + along, y + across))]
    if side:
        wire = tech.m1_width // 2
        reach = ESCAPE_WIDTHS * tech.m1_width + wire
        if side == "e":
            room.append(("met1", Rect(x, y - wire, x + reach, y + wire)))
        elif side == "w":
            room.append(("met1", Rect(x - reach, y - wire, x, y + wire)))
        else:
            raise ValueError(f"unknown side {side!r}")
    return room


@dataclass
class Routed:
    shapes: list = field(default_factory=list)
    access: list = field(default_factory=list)
    rip_ups: int = 0


@dataclass
class NetRoute:
    shapes: list                     # (layer, rect)
    keepouts: list                   # (layer, rect) that other nets keep clear of
    access: list                     # (x, y, side)
    nodes: set                       # grid nodes used, for the history cost
    crossing: set = field(default_factory=set)   # nodes where it runs into other nets


class Board:
    """Shapes by layer: fixed ones block, routed ones of other nets cost extra."""

    def __init__(self, tech, width):
        self.space = {"li1": tech.li_space, "met1": tech.m1_space, "mcon": tech.mcon_space,
                      "licon1": tech.licon_space}
        self.columns = (width + 2 * MARGIN) // PIXEL
        self.rows = (tech.height + 2 * MARGIN) // PIXEL
        self.fixed = {layer: [] for layer in self.space}
        self.fixed_tables = {}
        self.routes = {}

    def add_fixed(self, layer, rect, net):
        self.fixed[layer].append((rect, net))

    def items(self, layer, net):
        """(rect, owner, soft) of everything on a layer that the net must keep away from or merge with.

        Another net's access room costs like its route; a net may use its own."""
        for rect, owner in self.fixed[layer]:
            yield rect, owner, False
        for owner, route in self.routes.items():
            for shape_layer, rect in route.shapes:
                if shape_layer == layer:
                    yield rect, owner, owner != net
            for shape_layer, rect in route.keepouts:
                if shape_layer == layer and owner != net:
                    yield rect, owner, True

    def paint(self, layer, items):
        space = self.space[layer]
        grid = numpy.zeros((self.rows + 1, self.columns + 1), dtype=numpy.int32)
        for rect in items:
            x0 = max(0, (rect.x0 - space + MARGIN) // PIXEL)
            y0 = max(0, (rect.y0 - space + MARGIN) // PIXEL)
            x1 = min(self.columns, (rect.x1 + space + MARGIN) // PIXEL)
            y1 = min(self.rows, (rect.y1 + space + MARGIN) // PIXEL)
            if x1 > x0 and y1 > y0:
                grid[y0 + 1:y1 + 1, x0 + 1:x1 + 1] = 1
        return grid.cumsum(0).cumsum(1)

    def tables(self, net):
        """Summed-area tables of where a shape of the net may not reach, by layer: (fixed, routed).

        The net's own cuts are left out here and checked one by one, since a cut may land
        exactly on one of its own but not near it."""
        tables = {}
        for layer in self.space:
            key = (layer, net)
            if key not in self.fixed_tables:
                self.fixed_tables[key] = self.paint(layer, [rect for rect, owner in self.fixed[layer] if owner != net])
            routed = []
            for owner, route in self.routes.items():
                if owner == net:
                    continue
                routed += [rect for shape_layer, rect in route.shapes + route.keepouts if shape_layer == layer]
            tables[layer] = (self.fixed_tables[key], self.paint(layer, routed))
        return tables

    def conflicts(self, layer, rect, net):
        """Whether a fixed shape is too near, and the routed nets that are."""
        space = self.space[layer]
        cuts = layer in ("mcon", "licon1")
        victims = set()
        for other, owner, soft in self.items(layer, net):
            if other.x0 - rect.x1 >= space or rect.x0 - other.x1 >= space:
                continue
            if other.y0 - rect.y1 >= space or rect.y0 - other.y1 >= space:
                continue
            if rect.distance(other) >= space:
                continue
            if owner == net and (not cuts or rect == other):
                continue
            if not soft:
                return True, victims
            victims.add(owner)
        return False, victims


class Target:
    """Grid nodes where a net may join one of its terminals."""

    def __init__(self, kind, nodes):
        self.kind = kind          # pad or diff
        self.nodes = nodes


class Router:
    def __init__(self, drawing: Drawing, tech, via_cost=500, m1_factor=1.2):
        self.drawing = drawing
        self.tech = tech
        self.via_cost = via_cost
        self.m1_factor = m1_factor
        self.width = drawing.width
        self.xs, self.ys = self.grid()
        self.index_x = {x: i for i, x in enumerate(self.xs)}
        self.history = {}

    def grid(self):
        tech = self.tech
        xs = {terminal.x for terminal in self.drawing.terminals} | set(self.drawing.gate_xs)
        for offset, pitch in (tech.met1_tracks["x"], tech.li_tracks["x"]):
            x = offset
            while x < self.width:
                xs.add(x)
                x += pitch
        # lines that just clear fixed li1 and diffusion contacts, where a wire can squeeze past
        clear = tech.li_space + tech.li_width // 2
        for shape in self.drawing.shapes:
            if shape.layer == "li1" and shape.rect.x1 - shape.rect.x0 < self.width:
                xs.update((shape.rect.x0 - clear, shape.rect.x1 + clear))
        for terminal in self.drawing.terminals:
            if terminal.kind == "diff":
                xs.update((terminal.x - tech.licon // 2 - clear, terminal.x + tech.licon // 2 + clear))
        margin = tech.li_space // 2 + tech.li_width // 2
        xs = sorted(x for x in xs if margin <= x <= self.width - margin)
        low = tech.li_rail[1] + tech.li_space + tech.li_width // 2
        high = tech.li_rail_top[0] - tech.li_space - tech.li_width // 2
        step = tech.li_width // 2
        ys = set(range(low - low % step, high + 1, step))
        ys.add(tech.pad_centre_y)
        for terminal in self.drawing.terminals:
            if terminal.kind == "diff":
                ys.add(terminal.rect.y0 + tech.licon // 2)
                ys.add(terminal.rect.y1 - tech.licon // 2)
        ys = sorted(y for y in ys if low <= y <= high)
        # lines closer than a grid step add nothing but cost
        kept = []
        for y in ys:
            if kept and y - kept[-1] < 20 and y != tech.pad_centre_y:
                continue
            kept.append(y)
        return xs, kept

    # shapes of one step
    def node_rect(self, layer, x, y):
        half = (self.tech.li_width if layer == LI else self.tech.m1_width) // 2
        return Rect(x - half, y - half, x + half, y + half)

    def wire_rect(self, layer, a, b):
        return self.node_rect(layer, *a).union(self.node_rect(layer, *b))

    def via_shapes(self, x, y, direction):
        tech = self.tech
        half = tech.mcon // 2
        along = half + tech.m1_enclosure_end
        across = half + tech.m1_enclosure
        if direction == "v":
            pad = Rect(x - across, y - along, x + across, y + along)
        else:
            pad = Rect(x - along, y - across, x + along, y + across)
        return [("mcon", Rect(x - half, y - half, x + half, y + half)),
                ("met1", pad),
                ("li1", self.node_rect(LI, x, y))]

    def contact_shapes(self, x, y, direction="v"):
        """A diffusion contact and its li1, which takes the li.5 enclosure one way or the other."""
        tech = self.tech
        half = tech.licon // 2
        reach = half + tech.li_enclosure_end
        licon = ("licon1", Rect(x - half, y - half, x + half, y + half))
        if direction == "v":
            return [licon, ("li1", Rect(x - half, y - reach, x + half, y + reach))]
        return [licon, ("li1", Rect(x - reach, y - half, x + reach, y + half))]

    def access_shapes(self, x, y, side):
        return access_room(self.tech, x, y, side)

    def clear_side(self, board, net, x, y):
        """The side whose access room no fixed shape blocks, with the fewest other nets in it."""
        best = None
        for side in self.access_sides:
            room = self.access_shapes(x, y, side)
            if any(board.conflicts(layer, rect, net)[0] for layer, rect in room):
                continue
            hit = set()
            for layer, rect in room:
                # asked as no net, so the net's own vias near the room do not hide the others
                hit.update(owner for owner in board.conflicts(layer, rect, None)[1] if owner != net)
            if best is None or len(hit) < len(best[1]):
                best = (side, hit)
        return best

    # targets of one net
    def targets(self, terminal):
        tech = self.tech
        ix = self.index_x.get(terminal.x)
        if ix is None:
            raise RouteError(f"{self.drawing.name}: {terminal.kind} of {terminal.net} at x "
                             f"{terminal.x / 1000:.3f} is off the grid")
        nodes = set()
        for iy, y in enumerate(self.ys):
            if terminal.kind == "pad":
                if terminal.rect.contains(self.node_rect(LI, terminal.x, y)):
                    nodes.add((LI, ix, iy))
            elif terminal.rect.y0 + tech.licon // 2 <= y <= terminal.rect.y1 - tech.licon // 2:
                nodes.add((LI, ix, iy))
        if not nodes:
            raise RouteError(f"{self.drawing.name}: {terminal.kind} of {terminal.net} at x "
                             f"{terminal.x / 1000:.3f} has no grid node")
        return Target(terminal.kind, nodes)

    def on_track(self, y):
        """Only the met1 y tracks line up from cell to cell: sites are 0.46 um and the x tracks 0.34 um apart."""
        y_offset, y_pitch = self.tech.met1_tracks["y"]
        return (y - y_offset) % y_pitch == 0

    def access_candidates(self):
        for iy, y in enumerate(self.ys):
            if self.on_track(y):
                for ix in range(len(self.xs)):
                    yield (LI, ix, iy)

    def joining_options(self, target, node):
        if target != "access" and target.kind == "diff":
            _, ix, iy = node
            return [self.contact_shapes(self.xs[ix], self.ys[iy], direction) for direction in ("v", "h")]
        return [[]]

    # one net
    def route_net(self, board, net, terminals, sides, penalty):
        """Connect every terminal of a net and then, for a port, an access point with a way out on one of
        the given sides ("" for none). Returns (NetRoute, victims)."""
        access_wanted = sides is not None
        self.access_sides = sides or ()
        targets = [self.targets(terminal) for terminal in terminals]
        shapes, keepouts, access = [], [], []
        victims = set()
        route = NetRoute(shapes, keepouts, access, set())
        board.routes[net] = route
        tables = board.tables(net)

        def draw(new_shapes):
            for layer, rect in new_shapes:
                blocked, hit = board.conflicts(layer, rect, net)
                if blocked:
                    return False
                victims.update(hit)
            shapes.extend(new_shapes)
            return True

        try:
            # start from a pad where there is one, since its li1 is already drawn
            pending = sorted(targets, key=lambda target: target.kind != "pad")
            first = pending.pop(0)
            tree = set(first.nodes)
            start_target = None if first.kind == "pad" else first
            while pending or access_wanted:
                if pending:
                    trial = pending
                else:
                    access_wanted = False
                    if self.own_access(board, net, route):
                        break
                    trial = ["access"]
                goal = {}
                for index, target in enumerate(trial):
                    for node in (self.access_candidates() if target == "access" else target.nodes):
                        goal.setdefault(node, index)
                path = self.search(board, net, tree, goal, trial, penalty, trial == ["access"], start_target, tables)
                if path is None:
                    return None, victims
                start, end = path[0], path[-1]
                target = trial[goal[end[:3]]]
                if target != "access":
                    pending.remove(target)
                if start_target is not None:
                    if not any(draw(option) for option in self.joining_options(start_target, start[:3])):
                        return None, victims
                    tree = {start[:3]}
                    start_target = None
                if not self.commit(path, draw):
                    return None, victims
                tree.update(state[:3] for state in path)
                route.nodes.update(state[:3] for state in path)
                route.crossing.update(state[:3] for state in path if self.crossed.get(state))
                if target == "access":
                    x, y = self.xs[end[1]], self.ys[end[2]]
                    found = self.clear_side(board, net, x, y)
                    if found is None:
                        return None, victims
                    side, hit = found
                    victims.update(hit)
                    keepouts.extend(self.access_shapes(x, y, side))
                    access.append((x, y, side))
                else:
                    if not any(draw(option) for option in self.joining_options(target, end[:3])):
                        return None, victims
                    if target.kind == "pad":
                        tree.update(target.nodes)
            if not self.fill_notches(board, net, route, draw):
                return None, victims
            return route, victims
        finally:
            del board.routes[net]

    def own_access(self, board, net, route):
        """Take one of the net's own vias on a met1 y track as its access point, when its room is clear."""
        for layer, rect in route.shapes:
            x, y = (rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2
            if layer != "mcon" or not self.on_track(y):
                continue
            for side in self.access_sides:
                room = self.access_shapes(x, y, side)
                if any(any(board.conflicts(keep_layer, keep, net)) for keep_layer, keep in room):
                    continue
                route.access.append((x, y, side))
                route.keepouts.extend(room)
                return True
        return False

    def fill_notches(self, board, net, route, draw):
        """Close gaps narrower than the spacing inside the net's own metal, which the search does not see."""
        for layer, space in (("li1", self.tech.li_space), ("met1", self.tech.m1_space)):
            region = kdb.Region()
            for rect, owner, _ in board.items(layer, net):
                if owner == net:
                    region.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
            region.merge()
            half = space // 2 + space % 2
            closed = region.sized(half, half, 2).sized(-half, -half, 2)
            extra = (closed - region).merged()
            fills = []
            for polygon in extra.decompose_trapezoids_to_region().each():
                box = polygon.bbox()
                fills.append((layer, Rect(box.left, box.bottom, box.right, box.top)))
            if fills and not draw(fills):
                return False
        return True

    # search
    def neighbours(self, ix, iy):
        for dx, dy in ((1, 0), (-1, 0), (0, 1), (0, -1)):
            jx, jy = ix + dx, iy + dy
            if 0 <= jx < len(self.xs) and 0 <= jy < len(self.ys):
                yield jx, jy, "h" if dx else "v"

    def move_prices(self, hard, soft):
        """Whether each wire step, via cut, via pad and node hits a fixed shape or another net's route.

        Worked out for the whole grid at once with the summed-area tables, since the search
        asks the same questions many thousands of times."""
        xs = numpy.array(self.xs)
        ys = numpy.array(self.ys)

        def hits(table, x0, y0, x1, y1):
            c0, c1 = (x0 + MARGIN) // PIXEL, (x1 + MARGIN) // PIXEL
            r0, r1 = (y0 + MARGIN) // PIXEL, (y1 + MARGIN) // PIXEL
            return table[r1, c1] - table[r0, c1] - table[r1, c0] + table[r0, c0] > 0

        def both(layer, x0, y0, x1, y1):
            return hits(hard[layer], x0, y0, x1, y1).tolist(), hits(soft[layer], x0, y0, x1, y1).tolist()

        gx, gy = numpy.meshgrid(xs, ys, indexing="ij")
        prices = {}
        for layer in (LI, M1):
            name = LAYER_NAMES[layer]
            half = (self.tech.li_width if layer == LI else self.tech.m1_width) // 2
            prices[layer, "h"] = both(name, gx[:-1] - half, gy[:-1] - half, gx[1:] + half, gy[1:] + half)
            prices[layer, "v"] = both(name, gx[:, :-1] - half, gy[:, :-1] - half, gx[:, 1:] + half, gy[:, 1:] + half)
            prices[layer, "node"] = both(name, gx - half, gy - half, gx + half, gy + half)
        tech = self.tech
        half = tech.mcon // 2
        along = half + tech.m1_enclosure_end
        across = half + tech.m1_enclosure
        prices["mcon"] = both("mcon", gx - half, gy - half, gx + half, gy + half)
        prices["pad", "v"] = both("met1", gx - across, gy - along, gx + across, gy + along)
        prices["pad", "h"] = both("met1", gx - along, gy - across, gx + along, gy + across)
        return prices

    def distance_to(self, goal):
        """Manhattan distance from every node to the nearest goal, a lower bound of any path's cost."""
        xs = numpy.array(self.xs)
        ys = numpy.array(self.ys)
        points = numpy.array(sorted({(node[1], node[2]) for node in goal}))
        best = numpy.full((len(xs), len(ys)), numpy.inf)
        for start in range(0, len(points), 64):
            chunk = points[start:start + 64]
            dx = numpy.abs(xs[:, None] - xs[chunk[:, 0]][None, :])
            dy = numpy.abs(ys[:, None] - ys[chunk[:, 1]][None, :])
            best = numpy.minimum(best, (dx[:, None, :] + dy[None, :, :]).min(axis=2))
        return best.tolist()

    def search(self, board, net, tree, goal, pending, penalty, li_only, start_target, tables):
        via_space = self.tech.mcon_space + self.tech.mcon
        hard = {layer: pair[0] for layer, pair in tables.items()}
        soft = {layer: pair[1] for layer, pair in tables.items()}
        own_cuts = [(layer, rect) for layer, rect in board.routes[net].shapes if layer in ("mcon", "licon1")]
        own_cuts += [(layer, rect) for layer in ("mcon", "licon1") for rect, owner in board.fixed[layer]
                     if owner == net]
        prices = self.move_prices(hard, soft)
        bound = self.distance_to(goal)
        cut_space = board.space["mcon"]
        half_cut = self.tech.mcon // 2

        def count(table, rect):
            c0, c1 = (rect.x0 + MARGIN) // PIXEL, (rect.x1 + MARGIN) // PIXEL
            r0, r1 = (rect.y0 + MARGIN) // PIXEL, (rect.y1 + MARGIN) // PIXEL
            return table[r1, c1] - table[r0, c1] - table[r1, c0] + table[r0, c0]

        def price(shapes):
            """None where a fixed shape is hit, else the extra cost of crossing routed nets."""
            extra = 0
            for layer, rect in shapes:
                if count(hard[layer], rect):
                    return None
                if count(soft[layer], rect):
                    extra += penalty
                if layer in ("mcon", "licon1"):
                    space = board.space[layer]
                    if any(own_layer == layer and own != rect and own.distance(rect) < space
                           for own_layer, own in own_cuts):
                        return None
            return extra

        # a new mcon may land exactly on one of the net's own cuts but not near one
        xs, ys = numpy.array(self.xs), numpy.array(self.ys)
        near_own_cut = numpy.zeros((len(xs), len(ys)), dtype=bool)
        for own_layer, own in own_cuts:
            if own_layer != "mcon":
                continue
            dx = numpy.maximum(0, numpy.maximum(own.x0 - (xs + half_cut), (xs - half_cut) - own.x1))
            dy = numpy.maximum(0, numpy.maximum(own.y0 - (ys + half_cut), (ys - half_cut) - own.y1))
            near = numpy.hypot(dx[:, None], dy[None, :]) < cut_space
            same = ((xs - half_cut == own.x0) & (xs + half_cut == own.x1))[:, None] & \
                ((ys - half_cut == own.y0) & (ys + half_cut == own.y1))[None, :]
            near_own_cut |= near & ~same
        near_own_cut = near_own_cut.tolist()

        def cut_price(ix, iy, *parts):
            """A via's cut and, for a step down, its met1 pad and li1, from the tables above."""
            extra = 0
            for part in parts:
                blocked, crossed = prices[part]
                if blocked[ix][iy]:
                    return None
                if crossed[ix][iy]:
                    extra += penalty
            if near_own_cut[ix][iy]:
                return None
            return extra

        def least(options):
            found = [extra for extra in map(price, options) if extra is not None]
            return min(found) if found else None

        def joining_price(node):
            target = pending[goal[node]]
            if target == "access":
                x, y = self.xs[node[1]], self.ys[node[2]]
                node_li = [("li1", self.node_rect(LI, x, y))]
                return least([self.access_shapes(x, y, side) + node_li for side in self.access_sides])
            return least(self.joining_options(target, node))

        counter = itertools.count()
        frontier = []
        best = {}
        parent = {}
        crossed = self.crossed = {}
        vias_on = {}
        for node in tree:
            extra = 0
            if start_target is not None:
                extra = least(self.joining_options(start_target, node))
                if extra is None:
                    continue
            state = (*node, None, False)
            best[state] = extra
            parent[state] = None
            vias_on[state] = ()
            heapq.heappush(frontier, (extra + bound[node[1]][node[2]], next(counter), extra, state))
        while frontier:
            _, _, cost, state = heapq.heappop(frontier)
            if cost > best[state]:
                continue
            layer, ix, iy, direction, via_here = state
            if direction == "end":
                return self.trace(parent, state)[:-1]
            node = (layer, ix, iy)
            if node in goal and node not in tree and layer == LI:
                extra = joining_price(node)
                if extra is not None:
                    if extra == 0:
                        return self.trace(parent, state)
                    finish = (*node, "end", False)
                    if cost + extra < best.get(finish, float("inf")):
                        best[finish] = cost + extra
                        parent[finish] = state
                        heapq.heappush(frontier, (cost + extra, next(counter), cost + extra, finish))
            x, y = self.xs[ix], self.ys[iy]
            moves = []
            if not (li_only and layer == M1):
                blocked_h, crossed_h = prices[layer, "h"]
                blocked_v, crossed_v = prices[layer, "v"]
                factor = self.m1_factor if layer == M1 else 1.0
                for jx, jy, heading in self.neighbours(ix, iy):
                    if heading == "h":
                        low = min(ix, jx)
                        if blocked_h[low][iy]:
                            continue
                        extra = penalty if crossed_h[low][iy] else 0
                    else:
                        low = min(iy, jy)
                        if blocked_v[ix][low]:
                            continue
                        extra = penalty if crossed_v[ix][low] else 0
                    if layer == M1 and via_here and direction is None:
                        pad = price(self.via_shapes(x, y, heading))
                        if pad is None:
                            continue
                        extra += pad
                    step = abs(x - self.xs[jx]) + abs(y - self.ys[jy])
                    history = self.history.get((layer, jx, jy), 0) * HISTORY_COST
                    moves.append(((layer, jx, jy, heading, False), step * factor + extra + history, extra > 0))
            if not li_only and not any(max(abs(x - vx), abs(y - vy)) < via_space and (x, y) != (vx, vy)
                                       for vx, vy in vias_on[state]):
                if layer == LI:
                    extra = cut_price(ix, iy, "mcon")
                    if extra is not None:
                        moves.append(((M1, ix, iy, None, True), self.via_cost + extra, extra > 0))
                elif direction is not None and not via_here:
                    extra = cut_price(ix, iy, "mcon", ("pad", direction), (LI, "node"))
                    if extra is not None:
                        moves.append(((LI, ix, iy, None, False), self.via_cost + extra, extra > 0))
            for next_state, step_cost, crossing in moves:
                total = cost + step_cost
                if total < best.get(next_state, float("inf")):
                    best[next_state] = total
                    parent[next_state] = state
                    crossed[next_state] = crossing
                    # the vias along the path, kept per state rather than traced back each time
                    vias_on[next_state] = vias_on[state] + ((x, y),) if next_state[0] != layer else vias_on[state]
                    heapq.heappush(frontier, (total + bound[next_state[1]][next_state[2]], next(counter), total,
                                              next_state))
        return None

    def trace(self, parent, state):
        path = []
        while state is not None:
            path.append(state)
            state = parent[state]
        path.reverse()
        return path

    def commit(self, path, draw):
        for position, (a, b) in enumerate(zip(path, path[1:])):
            ax, ay = self.xs[a[1]], self.ys[a[2]]
            bx, by = self.xs[b[1]], self.ys[b[2]]
            if a[0] == b[0]:
                shapes = [(LAYER_NAMES[a[0]], self.wire_rect(a[0], (ax, ay), (bx, by)))]
            elif b[0] == M1:
                following = path[position + 2] if position + 2 < len(path) else None
                heading = following[3] if following is not None and following[0] == M1 else "h"
                shapes = self.via_shapes(ax, ay, heading)
            else:
                shapes = self.via_shapes(ax, ay, a[3] or "h")
            if not draw(shapes):
                return False
        if len(path) == 1:
            layer, ix, iy = path[0][:3]
            return draw([(LAYER_NAMES[layer], self.node_rect(layer, self.xs[ix], self.ys[iy]))])
        return True


def route(drawing: Drawing, tech, signal_ports, rounds=ROUNDS, keepouts=(), seeds=None, inner=()) -> Routed:
    """Route every signal net by negotiation until no two nets come too near.

    Each round reroutes every net against the others' present routes. Running into another
    net is allowed at a price that grows from round to round, and the places where nets met
    keep a history cost, so contested room goes to the net that needs it most. Nets given a
    seed route keep it until they clash. The ports in inner join other blocks of the same
    cell, so their access points need no way out for the block router."""
    router = Router(drawing, tech)
    terminals = {}
    for terminal in drawing.terminals:
        terminals.setdefault(terminal.net, []).append(terminal)
    for port in signal_ports:
        if port not in terminals:
            raise RouteError(f"{drawing.name}: port {port} has no terminal")
    nets = [net for net in terminals
            if len(terminals[net]) > 1 or terminals[net][0].kind != "pad" or net in signal_ports]
    order = sorted(nets, key=lambda net: (net not in signal_ports, -len(terminals[net]), net))

    board = Board(tech, drawing.width)
    for shape in drawing.shapes:
        if shape.layer in board.space:
            board.add_fixed(shape.layer, shape.rect, shape.net)
    for layer, rect, net in keepouts:
        board.add_fixed(layer, rect, net)

    # a neighbour, even a mirrored copy of this cell, may bring its metal to half a
    # spacing of the shared edge, so ours keeps the other half
    for layer, space in board.space.items():
        reach = space - space // 2
        far = 2 * MARGIN
        board.add_fixed(layer, Rect(-far, -far, -reach, tech.height + far), EDGE)
        board.add_fixed(layer, Rect(drawing.width + reach, -far, drawing.width + far, tech.height + far), EDGE)

    rip_ups = 0
    seeds = {net: seed for net, seed in (seeds or {}).items() if net in terminals}
    board.routes.update(seeds)
    dirty = [net for net in order if net not in seeds] if seeds else list(order)
    clashing = set(order)
    for round_number in range(rounds):
        penalty = CROSSING_COST * (1 + round_number)
        clashing = set()
        done = set(net for net in order if net not in dirty)
        for net in order:
            if net not in dirty:
                continue
            board.routes.pop(net, None)
            sides = None if net not in signal_ports else ("",) if net in inner else SIDES
            route, victims = router.route_net(board, net, terminals[net], sides, penalty)
            if route is None:
                raise RouteError(f"{drawing.name}: {net} cannot be routed even across other nets")
            board.routes[net] = route
            # a clash with a net routed later in this round shows when that net is routed
            met = victims & done
            if met:
                clashing.add(net)
                clashing.update(met)
                for node in route.crossing:
                    router.history[node] = router.history.get(node, 0) + 1
            done.add(net)
        if not clashing:
            break
        rip_ups += len(clashing)
        # with seeds, only the nets that clash are routed again
        if seeds:
            dirty = [net for net in order if net in clashing]
    if clashing:
        raise RouteError(f"{drawing.name}: nets {' '.join(sorted(clashing))} still clash after {rounds} rounds")

    routed = Routed(rip_ups=rip_ups)
    for net in order:
        route = board.routes[net]
        routed.shapes.extend(Shape(layer, rect, net) for layer, rect in route.shapes)
        routed.access.extend(Access(net, *point) for point in route.access)
    return routed
