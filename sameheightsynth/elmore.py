"""Elmore delay of every net that the router wires, from the R and C of its drawn segments."""

from __future__ import annotations

import csv
import io
from dataclasses import dataclass, field

import klayout.db as kdb
import numpy

from .geometry import Rect
from .netlist import POWER_PORTS

CONDUCTORS = ("li1", "met1", "poly")
FIELDS = ("net", "role", "source", "sink", "sink_kind", "model", "width_um", "gate_c_f", "wire_c_f",
          "load_c_f", "elmore_s", "resistance_ohm", "problem")
SHEET_KEYS = {"li1": "li1.sheet_resistance", "met1": "met1.sheet_resistance", "poly": "poly.sheet_resistance"}
CONTACT_KEYS = {"mcon": "mcon.contact_resistance", "poly": "licon1.poly.contact_resistance",
                "ndiff": "licon1.ndiff.contact_resistance", "pdiff": "licon1.pdiff.contact_resistance"}
TERMINAL_KINDS = {"g": "gate", "d": "drain", "s": "source"}
LEVEL = {"diff": 0, "poly": 0, "li1": 1, "met1": 2}
OVERLAPS = (("li1", "poly"), ("li1", "diff"), ("met1", "li1"), ("met1", "poly"), ("met1", "diff"))
FRINGES = (("li1", "poly"), ("li1", "diff"), ("li1", "met1"), ("met1", "li1"), ("met1", "poly"), ("met1", "diff"),
           ("poly", "li1"), ("poly", "met1"))
# Magic spreads an edge's fringe over the distance d from it as 0.6366 atan(0.02 c d), with c its
# fringe in aF/um and d in um, and counts each sidewall pair from both edges, half from each
SPREAD = 0.02
SHARE = 0.6366
STEP = 5


class ElmoreError(Exception):
    pass


@dataclass(frozen=True)
class Parasitics:
    """Resistance in ohm, area capacitance in F/nm2, edge capacitance in F/nm and lengths in nm."""
    sheet: dict          # li1, met1, poly, ndiff, pdiff
    contact: dict        # mcon, poly, ndiff, pdiff
    area: dict           # layer over the substrate
    fringe: dict         # layer edge to the substrate
    sidewall: dict       # layer: (F for a unit length at a unit distance, offset in nm)
    overlap: dict        # (upper, lower)
    fringe_to: dict      # (layer of the edge, layer reached)
    halo: int

    @classmethod
    def from_rules(cls, rules) -> "Parasitics":
        value = rules.parasitic
        # the table gives aF/um2 and aF/um, and we draw in nm
        per_area, per_length = 1e-18 / 1e6, 1e-18 / 1e3
        return cls(
            sheet={layer: value(f"{layer}.sheet_resistance") for layer in CONDUCTORS + ("ndiff", "pdiff")},
            contact={kind: value(key) for kind, key in CONTACT_KEYS.items()},
            area={layer: value(f"{layer}.area_cap") * per_area for layer in CONDUCTORS},
            fringe={layer: value(f"{layer}.perimeter_cap") * per_length for layer in CONDUCTORS},
            sidewall={layer: (value(f"{layer}.sidewall_cap") * 1e-18, value(f"{layer}.sidewall_offset") * 1000)
                      for layer in CONDUCTORS},
            overlap={pair: value(f"{pair[0]}.over_{pair[1]}_cap") * per_area for pair in OVERLAPS},
            fringe_to={pair: value(f"{pair[0]}.fringe_to_{pair[1]}_cap") * per_length for pair in FRINGES},
            halo=round(value("extract.sidehalo") * 1000),
        )


@dataclass
class Sink:
    name: str            # pin, or FINGER:g / :d / :s
    kind: str            # pin, gate, drain or source
    model: str = ""
    width_um: float = 0.0
    gate_c: float = 0.0
    elmore: float = 0.0
    resistance: float = 0.0  # effective, from the source


@dataclass
class NetDelay:
    net: str
    role: str            # input, output, internal or diffusion
    source: str = ""
    problem: str = ""    # why the net could not be modelled
    wire_c: float = 0.0
    sinks: list = field(default_factory=list)

    @property
    def load_c(self) -> float:
        return self.wire_c + sum(sink.gate_c for sink in self.sinks)


class Network:
    """Nodes keyed by (layer, x, y), joined by resistors, each holding a capacitance to ground."""

    def __init__(self):
        self.parent = {}
        self.resistors = []
        self.caps = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, a, b):
        """The same node: points that no length of wire parts."""
        self.parent[self.find(a)] = self.find(b)

    def resistor(self, a, b, ohms):
        if ohms <= 0:
            self.join(a, b)
        else:
            self.find(a), self.find(b)
            self.resistors.append((a, b, ohms))

    def joined(self, a, b) -> bool:
        """Whether a resistor of its own joins the two."""
        return any({x, y} == {a, b} for x, y, _ in self.resistors) or self.find(a) == self.find(b)

    def capacitor(self, key, farads):
        self.find(key)
        self.caps[key] = self.caps.get(key, 0.0) + farads

    def solved(self, source):
        """Node index, conductance matrix with the source held, and the free rows."""
        roots = sorted({self.find(key) for key in self.parent})
        index = {root: position for position, root in enumerate(roots)}
        size = len(roots)
        conductance = numpy.zeros((size, size))
        for a, b, ohms in self.resistors:
            i, j = index[self.find(a)], index[self.find(b)]
            if i == j:
                continue
            g = 1.0 / ohms
            conductance[i, i] += g
            conductance[j, j] += g
            conductance[i, j] -= g
            conductance[j, i] -= g

        held = index[self.find(source)]
        reached = self.reached(conductance, held)
        if len(reached) != size:
            lost = sorted(str(roots[i]) for i in range(size) if i not in reached)
            raise ElmoreError(f"no path from the source to {', '.join(lost[:3])}")
        free = [i for i in range(size) if i != held]
        return index, conductance[numpy.ix_(free, free)], free

    def moments(self, source) -> dict:
        """First moment of the step response at every node: G m = C 1 with the source held."""
        index, conductance, free = self.solved(source)
        charge = numpy.zeros(len(index))
        for key, farads in self.caps.items():
            charge[index[self.find(key)]] += farads
        moment = numpy.zeros(len(index))
        if free:
            moment[free] = numpy.linalg.solve(conductance, charge[free])
        return {key: float(moment[index[self.find(key)]]) for key in self.parent}

    def resistances(self, source) -> dict:
        """Effective resistance from the source to every node, the diagonal of G inverse."""
        index, conductance, free = self.solved(source)
        resistance = numpy.zeros(len(index))
        if free:
            resistance[free] = numpy.diag(numpy.linalg.inv(conductance))
        return {key: float(resistance[index[self.find(key)]]) for key in self.parent}

    @staticmethod
    def reached(conductance, start) -> set:
        seen, stack = {start}, [start]
        while stack:
            i = stack.pop()
            for j in numpy.nonzero(conductance[i])[0]:
                if j not in seen:
                    seen.add(int(j))
                    stack.append(int(j))
        return seen


# geometry

def centre(rect) -> tuple:
    return ((rect.x0 + rect.x1) // 2, (rect.y0 + rect.y1) // 2)


def region(rects) -> kdb.Region:
    result = kdb.Region()
    for rect in rects:
        result.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return result.merged()


def slabs(rects) -> list:
    """The merged shapes cut into horizontal slabs that do not overlap."""
    found = []
    for piece in region(rects).decompose_trapezoids_to_region().each():
        box = piece.bbox()
        found.append(Rect(box.left, box.bottom, box.right, box.top))
    return sorted(found)


def lay_slabs(network, layer, rects, marks, sheet, farads):
    """Poly as Magic's extraction takes it: slabs of columns and bars, each a chain of resistors
    through the points on it (the marks and the joins to its neighbours) in order along its long
    side, sheet x (dx / height + dy / width) between neighbours, with the capacitance shared out
    by area and along each slab by the length that each point stands for."""
    pieces = slabs(rects)
    points = [[mark for mark in marks if piece.x0 <= mark[0] <= piece.x1 and piece.y0 <= mark[1] <= piece.y1]
              for piece in pieces]
    for i, piece in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            other = pieces[j]
            x0, y0 = max(piece.x0, other.x0), max(piece.y0, other.y0)
            x1, y1 = min(piece.x1, other.x1), min(piece.y1, other.y1)
            if x0 <= x1 and y0 <= y1:
                join = ((x0 + x1) // 2, (y0 + y1) // 2)
                points[i].append(join)
                points[j].append(join)
    total = sum(piece.area for piece in pieces)
    for piece, found in zip(pieces, points):
        along_x = piece.width >= piece.height
        ordered = sorted(set(found), key=lambda point: (point[0], point[1]) if along_x else (point[1], point[0]))
        if not ordered:
            raise ElmoreError(f"{layer} at {piece.um()} joins nothing")
        for a, b in zip(ordered, ordered[1:]):
            squares = abs(b[0] - a[0]) / piece.height + abs(b[1] - a[1]) / piece.width
            network.resistor((layer, *a), (layer, *b), sheet * squares)
        positions = [point[0] if along_x else point[1] for point in ordered]
        low_end, high_end = (piece.x0, piece.x1) if along_x else (piece.y0, piece.y1)
        share = farads * piece.area / total if total else 0.0
        for i, point in enumerate(ordered):
            low = low_end if i == 0 else (positions[i - 1] + positions[i]) / 2
            high = high_end if i == len(ordered) - 1 else (positions[i] + positions[i + 1]) / 2
            length = high_end - low_end
            network.capacitor((layer, *point), share * ((high - low) / length if length else 1 / len(ordered)))


class Mesh:
    """One layer of a net as a resistor mesh on the rectilinear grid through every corner of its
    merged shapes and of the given marks, so that each cell lies wholly inside or outside. Each
    inside cell is a node at its middle, joined to its neighbours by sheet x distance / shared edge,
    which treats both directions and parallel paths alike."""

    def __init__(self, layer, rects, marks):
        self.layer = layer
        self.drawn = region(rects)
        xs, ys = set(), set()
        for piece in self.drawn.each():
            for point in piece.each_point_hull():
                xs.add(point.x)
                ys.add(point.y)
        for mark in marks:
            if not (self.drawn & region([mark])).is_empty():
                xs.update((mark.x0, mark.x1))
                ys.update((mark.y0, mark.y1))
        box = self.drawn.bbox()
        self.xs = sorted(x for x in xs if box.left <= x <= box.right)
        self.ys = sorted(y for y in ys if box.bottom <= y <= box.top)
        # cells are tested at twice the scale, so that their middles fall on the integer grid
        doubled = self.drawn.transformed(kdb.ICplxTrans(2.0))
        self.cells = set()
        for i in range(len(self.xs) - 1):
            for j in range(len(self.ys) - 1):
                middle = kdb.Point(self.xs[i] + self.xs[i + 1], self.ys[j] + self.ys[j + 1])
                if any(piece.inside(middle) for piece in doubled.each()):
                    self.cells.add((i, j))

    def key(self, i, j):
        return (self.layer, i, j)

    def at(self, x, y):
        """The node of an inside cell that holds the point, or None."""
        for i in range(len(self.xs) - 1):
            if self.xs[i] <= x <= self.xs[i + 1]:
                for j in range(len(self.ys) - 1):
                    if self.ys[j] <= y <= self.ys[j + 1] and (i, j) in self.cells:
                        return self.key(i, j)
        return None

    def lay(self, network, sheet, farads):
        area = sum((self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j]) for i, j in self.cells)
        for i, j in sorted(self.cells):
            width, height = self.xs[i + 1] - self.xs[i], self.ys[j + 1] - self.ys[j]
            network.capacitor(self.key(i, j), farads * width * height / area)
            if (i + 1, j) in self.cells:
                across = (width + self.xs[i + 2] - self.xs[i + 1]) / 2
                network.resistor(self.key(i, j), self.key(i + 1, j), sheet * across / height)
            if (i, j + 1) in self.cells:
                along = (height + self.ys[j + 2] - self.ys[j + 1]) / 2
                network.resistor(self.key(i, j), self.key(i, j + 1), sheet * along / width)


# capacitance of every net, layer by layer

def drawn_layers(cell) -> dict:
    """Merged conductors by layer and net; poly and diffusion under a gate belong to the device."""
    channels = region([rect for _, rect in cell.drawing.fingers])
    found = {}
    for shape in cell.shapes:
        if shape.layer in LEVEL and shape.net is not None:
            found.setdefault(shape.layer, {}).setdefault(shape.net, []).append(shape.rect)
    layers = {}
    for layer, nets in found.items():
        layers[layer] = {}
        for net, rects in nets.items():
            drawn = region(rects)
            if layer in ("poly", "diff"):
                drawn = (drawn - channels).merged()
            if not drawn.is_empty():
                layers[layer][net] = drawn
    return layers


def boxes(nets) -> tuple:
    rows, owners = [], []
    for net, drawn in sorted(nets.items()):
        for piece in drawn.decompose_trapezoids_to_region().each():
            box = piece.bbox()
            rows.append((box.left, box.bottom, box.right, box.top))
            owners.append(net)
    return numpy.array(rows, dtype=float).reshape(-1, 4), owners


def samples(nets, step=STEP) -> tuple:
    """Points along every edge of every net, with the outward normal and the length each stands for."""
    points, normals, lengths, owners = [], [], [], []
    for net, drawn in sorted(nets.items()):
        for edge in drawn.edges().each():
            dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
            length = abs(dx) + abs(dy)
            if length == 0:
                continue
            count = max(1, round(length / step))
            along = (numpy.arange(count) + 0.5) / count
            points.append(numpy.stack([edge.p1.x + dx * along, edge.p1.y + dy * along], axis=1))
            # a merged hull runs clockwise, so the outside is on the left of each edge
            normals.append(numpy.tile([-numpy.sign(dy), numpy.sign(dx)], (count, 1)))
            lengths.append(numpy.full(count, length / count))
            owners += [net] * count
    if not points:
        return numpy.zeros((0, 2)), numpy.zeros((0, 2)), numpy.zeros(0), []
    return numpy.concatenate(points), numpy.concatenate(normals), numpy.concatenate(lengths), owners


def rays(points, normals, table) -> tuple:
    """For each point and box: whether the outward ray passes through the box, and where it enters
    and leaves it (0 for a box that starts under the point)."""
    x, y = points[:, 0:1], points[:, 1:2]
    nx, ny = normals[:, 0:1], normals[:, 1:2]
    x0, y0, x1, y1 = (table[:, i][None, :] for i in range(4))
    across_x = (y0 < y) & (y < y1)
    across_y = (x0 < x) & (x < x1)
    near = numpy.where(nx > 0, x0 - x, numpy.where(nx < 0, x - x1, numpy.where(ny > 0, y0 - y, y - y1)))
    far = numpy.where(nx > 0, x1 - x, numpy.where(nx < 0, x - x0, numpy.where(ny > 0, y1 - y, y - y0)))
    hit = numpy.where(nx != 0, across_x, across_y) & (far > 0)
    return hit, numpy.maximum(near, 0), far


def spread(multiplier, distance):
    return SHARE * numpy.arctan(multiplier * distance / 1000)


def capacitances(cell, parasitics) -> dict:
    """Capacitance of every net by layer, F: to the substrate and to every other net, each coupling
    counted on both nets at their own layers, as Magic's default area, perimeter, overlap, sidewall and
    fringe rules count it."""
    layers = drawn_layers(cell)
    totals = {}

    def add(net, layer, farads):
        totals[net, layer] = totals.get((net, layer), 0.0) + farads

    def couple(net, layer, other, other_layer, farads):
        if net != other:
            add(net, layer, farads)
            add(other, other_layer, farads)

    merged = {layer: region([]) for layer in LEVEL}
    for layer, nets in layers.items():
        for drawn in nets.values():
            merged[layer] += drawn
        merged[layer].merge()

    # areas: each conductor over the nearest one beneath it, or over the substrate
    for layer in ("met1", "li1", "poly"):
        for net, drawn in layers.get(layer, {}).items():
            rest = drawn
            for lower in ("li1", "poly", "diff"):
                if (layer, lower) not in parasitics.overlap:
                    continue
                for other, beneath in layers.get(lower, {}).items():
                    couple(net, layer, other, lower, (rest & beneath).area() * parasitics.overlap[layer, lower])
                rest = rest - merged[lower]
            add(net, layer, rest.area() * parasitics.area[layer])

    # edges: sidewall to the nearest shape of the layer, fringe to the layers beneath and above it
    tables = {layer: boxes(nets) for layer, nets in layers.items()}
    for layer in CONDUCTORS:
        if layer not in layers:
            continue
        points, normals, lengths, owners = samples(layers[layer])
        same, same_owners = tables[layer]
        scale, offset = parasitics.sidewall[layer]
        substrate = parasitics.fringe[layer] * 1e18 * 1000 * SPREAD
        for start in range(0, len(owners), 2000):
            part = slice(start, start + 2000)
            point, normal, length = points[part], normals[part], lengths[part]
            owner = owners[part]
            hit, near, _ = rays(point, normal, same)
            near = numpy.where(hit & (near > 0) & (near <= parasitics.halo), near, numpy.inf)
            nearest = numpy.argmin(near, axis=1) if len(same) else numpy.zeros(len(owner), int)
            limit = near[numpy.arange(len(owner)), nearest] if len(same) else numpy.full(len(owner), numpy.inf)
            seen = numpy.isfinite(limit)
            limit = numpy.where(seen, limit, parasitics.halo)
            shielded = numpy.zeros(len(owner))
            for other_layer in ("li1", "poly", "diff", "met1"):
                if (layer, other_layer) not in parasitics.fringe_to or other_layer not in tables:
                    continue
                table, table_owners = tables[other_layer]
                per_length = parasitics.fringe_to[layer, other_layer]
                multiplier = per_length * 1e18 * 1000 * SPREAD
                reach, enter, leave = rays(point, normal, table)
                leave = numpy.minimum(leave, limit[:, None])
                reach &= enter < leave
                share = numpy.where(reach, spread(multiplier, leave) - spread(multiplier, enter), 0.0)
                if LEVEL[other_layer] < LEVEL[layer]:
                    shielded += numpy.where(reach, spread(substrate, leave) - spread(substrate, enter), 0.0).sum(1)
                for i, j in zip(*numpy.nonzero(reach)):
                    couple(owner[i], layer, table_owners[j], other_layer, per_length * length[i] * share[i, j])
            for i in numpy.nonzero(seen)[0]:
                other = same_owners[nearest[i]]
                couple(owner[i], layer, other, layer, 0.5 * scale * length[i] / (limit[i] + offset))
            kept = numpy.maximum(spread(substrate, limit) - shielded, 0.0)
            for i in range(len(owner)):
                add(owner[i], layer, parasitics.fringe[layer] * length[i] * kept[i])
    return totals


# one net

def finger_model(subckt, finger) -> str:
    for device in subckt.devices:
        if device.name == finger.device:
            return device.model
    raise ElmoreError(f"{subckt.name}: finger {finger.name} has no device in the netlist")


def terminal_side(finger, net) -> str:
    return "d" if finger.drain == net else "s"


def net_delay(cell, net, role, parasitics, gate_capacitance, caps) -> NetDelay:
    tech = cell.tech
    shapes = [shape for shape in cell.shapes if shape.net == net]
    rects = {layer: [shape.rect for shape in shapes if shape.layer == layer] for layer in CONDUCTORS}
    channels = [(finger, rect) for finger, rect in cell.drawing.fingers if finger.gate == net]
    cuts = {layer: [shape.rect for shape in shapes if shape.layer == layer] for layer in ("mcon", "licon1")}
    poly = region(rects["poly"])
    poly_cuts = [rect for rect in cuts["licon1"] if not (poly & region([rect])).is_empty()]
    diff_cuts = [rect for rect in cuts["licon1"] if rect not in poly_cuts]

    access = [point for point in cell.access if point.net == net]
    if role in ("input", "output") and not access:
        raise ElmoreError(f"{cell.name}: port {net} has no access point")
    pin = None
    if access:
        half = tech.licon // 2
        pin = Rect(access[0].x - half, access[0].y - half, access[0].x + half, access[0].y + half)

    # li1 and met1 as meshes with a cell under every cut and the pin, poly as slabs
    marks = {"li1": cuts["mcon"] + cuts["licon1"] + ([pin] if pin else []),
             "met1": cuts["mcon"],
             "poly": poly_cuts + [rect for _, rect in channels]}
    network = Network()
    wire_c = sum(farads for (owner, _), farads in caps.items() if owner == net)
    meshes = {}
    for layer in ("li1", "met1"):
        if rects[layer]:
            meshes[layer] = Mesh(layer, rects[layer], marks[layer])
            meshes[layer].lay(network, parasitics.sheet[layer], caps.get((net, layer), 0.0))
    if rects["poly"]:
        try:
            lay_slabs(network, "poly", rects["poly"], [centre(rect) for rect in marks["poly"]],
                      parasitics.sheet["poly"], caps.get((net, "poly"), 0.0))
        except ElmoreError as error:
            raise ElmoreError(f"{cell.name}: {error} of {net}") from None

    def node(layer, rect, what):
        if layer == "poly":
            if not any(shape.contains(Rect(*centre(rect), *centre(rect))) for shape in rects["poly"]):
                raise ElmoreError(f"{cell.name}: {what} of {net} at {rect.um()} has no poly under it")
            return ("poly", *centre(rect))
        found = meshes[layer].at(*centre(rect)) if layer in meshes else None
        if found is None:
            raise ElmoreError(f"{cell.name}: {what} of {net} at {rect.um()} has no {layer} under it")
        return found

    # cuts
    for rect in cuts["mcon"]:
        network.resistor(node("li1", rect, "mcon"), node("met1", rect, "mcon"), parasitics.contact["mcon"])
    for rect in poly_cuts:
        network.resistor(node("li1", rect, "licon"), node("poly", rect, "licon"), parasitics.contact["poly"])
    for rect in diff_cuts:
        kind = "ndiff" if centre(rect)[1] < tech.pad_centre_y else "pdiff"
        network.resistor(node("li1", rect, "licon"), ("diff", *centre(rect)), parasitics.contact[kind])
    diff_cuts = [centre(rect) for rect in diff_cuts]

    # diffusion terminals at the gate edge, each fed from the contact of its island nearest to it
    terminals, far = {}, {}
    islands = region([shape.rect for shape in cell.drawing.shapes if shape.layer == "diff" and shape.net == net])
    for finger, rect in cell.drawing.fingers:
        if net not in (finger.drain, finger.source):
            continue
        grown = region([rect.grown(1)])
        found = [island for island in islands.each() if not (kdb.Region(island) & grown).is_empty()]
        cuts = [point for point in diff_cuts for island in found if island.inside(kdb.Point(*point))]
        if not cuts:
            raise ElmoreError(f"{cell.name}: {finger.name} reaches {net} through no contact")
        x, y = centre(rect)
        nearest = min(cuts, key=lambda point: (abs(point[0] - x), point))
        edge = rect.x0 if nearest[0] < x else rect.x1
        name = f"{finger.name}:{terminal_side(finger, net)}"
        terminals[name] = ("term", name)
        far[name] = finger.source if terminal_side(finger, net) == "d" else finger.drain
        # across the finger from the contact to the gate edge, where Magic puts the terminal
        kind = "ndiff" if finger.kind == "nfet" else "pdiff"
        network.resistor(("diff", *nearest), terminals[name],
                         parasitics.sheet[kind] * abs(nearest[0] - edge) / rect.height)
    diffusion = caps.get((net, "diff"), 0.0)
    for key in set(terminals.values()):
        network.capacitor(key, diffusion / len(set(terminals.values())))

    # source
    if role == "input":
        source_name, source_key = "pin", node("li1", pin, "pin")
    else:
        if not diff_cuts:
            raise ElmoreError(f"{cell.name}: {net} is driven through no diffusion contact")
        # We time a stack node that feeds no gate from a finger that joins it to a rail, because
        # that finger charges it, and not from the leftmost contact, which may be either of two twins
        choices, railed = diff_cuts, set()
        if role == "internal" and not poly_cuts:
            railed = {name for name, other in far.items() if other in POWER_PORTS}
            choices = [point for point in diff_cuts
                       if any(network.joined(("diff", *point), terminals[name]) for name in railed)] or diff_cuts
        if role == "output":
            aim = [centre(pin)]
        else:
            aim = [centre(rect) for rect in poly_cuts] or [min(choices)]
        nearest = min(choices, key=lambda point: (sum(abs(point[0] - ax) + abs(point[1] - ay)
                                                       for ax, ay in aim), point))
        here = sorted(name for name, key in terminals.items() if network.joined(("diff", *nearest), key))
        if not here:
            raise ElmoreError(f"{cell.name}: the contact of {net} at {nearest} feeds no finger")
        source_name = min(here, key=lambda name: (name not in railed, name))
        source_key = terminals[source_name]

    # sinks
    sinks = []
    for finger, rect in channels:
        model = finger_model(cell.subckt, finger)
        by_length = gate_capacitance.get(model)
        if by_length is None:
            raise ElmoreError(f"{cell.name}: no gate capacitance for {model}")
        per_um = by_length.get(finger.l)
        if per_um is None:
            measured = ", ".join(f"{length / 1000:g}" for length in sorted(by_length))
            raise ElmoreError(f"{cell.name}: no gate capacitance for {model} at L = {finger.l / 1000:g} um "
                              f"(the gate of {finger.name}), which is measured at {measured} um")
        width = finger.w / 1000
        key = node("poly", rect, f"the gate of {finger.name}")
        network.capacitor(key, per_um * width)
        sinks.append((Sink(f"{finger.name}:g", "gate", model, width, per_um * width), key))
    for name, key in sorted(terminals.items()):
        if name != source_name:
            sinks.append((Sink(name, TERMINAL_KINDS[name[-1]]), key))
    if role == "output":
        sinks.append((Sink("pin", "pin"), node("li1", pin, "pin")))

    moments = network.moments(source_key)
    resistances = network.resistances(source_key)
    for sink, key in sinks:
        if key not in moments:
            raise ElmoreError(f"{cell.name}: sink {sink.name} of {net} is off the drawn net")
        sink.elmore = moments[key]
        sink.resistance = resistances[key]
    return NetDelay(net, role, source=source_name, wire_c=wire_c, sinks=[sink for sink, _ in sinks])


def roles(cell) -> dict:
    """Input, output or internal for every net with drawn li1, diffusion for a stack node."""
    subckt = cell.subckt
    drawn = {shape.net for shape in cell.shapes if shape.layer == "li1"}
    found = {}
    for net in sorted(subckt.nets() - set(POWER_PORTS)):
        if net in subckt.ports:
            role = "input" if subckt.pininfo.get(net, "I") == "I" else "output"
        else:
            role = "internal"
        if net not in drawn and role == "internal":
            role = "diffusion"
        found[net] = role
    return found


def report(cell, parasitics, gate_capacitance) -> list:
    caps = capacitances(cell, parasitics)
    delays = []
    for net, role in roles(cell).items():
        if role == "diffusion":
            delays.append(NetDelay(net, role))
            continue
        # a net that cannot be modelled is written down with its reason and the layout is still
        # written, so that LVS and DRC judge it; the Elmore bench fails on the row
        try:
            delays.append(net_delay(cell, net, role, parasitics, gate_capacitance, caps))
        except ElmoreError as error:
            delays.append(NetDelay(net, role, problem=str(error)))
    return delays


def csv_text(delays) -> str:
    out = io.StringIO()
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(FIELDS)
    for delay in delays:
        if delay.role == "diffusion" or delay.problem:
            writer.writerow([delay.net, delay.role] + [""] * (len(FIELDS) - 3) + [delay.problem])
            continue
        for sink in delay.sinks:
            writer.writerow([delay.net, delay.role, delay.source, sink.name, sink.kind, sink.model,
                             f"{sink.width_um:.3f}" if sink.model else "",
                             f"{sink.gate_c:.6e}", f"{delay.wire_c:.6e}", f"{delay.load_c:.6e}",
                             f"{sink.elmore:.6e}", f"{sink.resistance:.6g}", ""])
    return out.getvalue()
