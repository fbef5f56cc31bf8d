"""Cells of several blocks: each block built alone, then the blocks set side by side and joined."""

from __future__ import annotations

import itertools
from dataclasses import dataclass

from . import devices, router
from .devices import Drawing, Shape, Terminal
from .flat import BuildError, Cell, build_flat, metal_faults
from .folder import fold
from .geometry import Rect
from .netlist import POWER_PORTS, Subckt
from .placer import Placement

ORDERS_TRIED = 12
# a join that will work settles in a few rounds, so the rest are better spent on the next order
JOIN_ROUNDS = 4
# empty sites between blocks, for when no order joins without one
GAP_SITES = (0, 1)


@dataclass
class Piece:
    """One built block, ready to be set at an x offset, either way round."""
    width: int
    shapes: list         # device shapes, frame left out
    wires: list          # routed shapes
    terminals: list
    access: list         # router.Access
    channels: list
    gate_xs: list
    columns: list
    fingers: list        # (Finger, channel rect)

    def placed(self, offset, flipped):
        def move(rect):
            if flipped:
                return Rect(offset + self.width - rect.x1, rect.y0, offset + self.width - rect.x0, rect.y1)
            return Rect(offset + rect.x0, rect.y0, offset + rect.x1, rect.y1)

        def move_x(x):
            return offset + (self.width - x if flipped else x)

        return Placed(
            [Shape(shape.layer, move(shape.rect), shape.net) for shape in self.shapes],
            [Shape(shape.layer, move(shape.rect), shape.net) for shape in self.wires],
            [Terminal(terminal.net, move(terminal.rect), terminal.kind, move_x(terminal.x))
             for terminal in self.terminals],
            [router.Access(point.net, move_x(point.x), point.y,
                           router.flip_side(point.side) if flipped else point.side) for point in self.access],
            [(net, move(rect)) for net, rect in self.channels],
            [move_x(x) for x in self.gate_xs],
            list(reversed(self.columns)) if flipped else list(self.columns),
            [(finger, move(rect)) for finger, rect in self.fingers])


@dataclass
class Placed:
    shapes: list
    wires: list
    terminals: list
    access: list
    channels: list
    gate_xs: list
    columns: list
    fingers: list


def block_subckts(subckt, groups) -> list:
    """A subcircuit per block, whose ports are the cell's ports and the nets shared with other blocks."""
    by_name = {device.name: device for device in subckt.devices}
    order = {device.name: index for index, device in enumerate(subckt.devices)}
    members = [sorted({finger.device for finger in group}, key=order.get) for group in groups]
    users = {}
    for index, names in enumerate(members):
        for name in names:
            device = by_name[name]
            for net in (device.drain, device.gate, device.source):
                users.setdefault(net, set()).add(index)
    signal = [port for port in subckt.ports if port not in POWER_PORTS]
    blocks = []
    for index, names in enumerate(members):
        block_devices = [by_name[name] for name in names]
        here = {net for device in block_devices for net in (device.drain, device.gate, device.source)}
        driven = {net for device in block_devices for net in (device.drain, device.source)}
        shared = sorted(net for net in here
                        if net not in POWER_PORTS and net not in signal and len(users[net]) > 1)
        ports = [port for port in signal if port in here] + shared
        pininfo = {port: subckt.pininfo.get(port, "O" if port in driven else "I") for port in ports}
        pininfo.update({port: "I" for port in POWER_PORTS})
        blocks.append(Subckt(f"{subckt.name}__block{index}", ports + list(POWER_PORTS), pininfo,
                             block_devices, subckt.path, subckt.line))
    return blocks


def piece(cell) -> Piece:
    drawing = cell.drawing
    return Piece(cell.width, drawing.shapes[drawing.frame:], list(cell.routed.shapes),
                 list(drawing.terminals), list(cell.routed.access), list(drawing.channels),
                 list(drawing.gate_xs), list(cell.placement.columns), list(drawing.fingers))


def wiring(pieces, order, flips, nets) -> int:
    """Span in x of every net between blocks, over its access points."""
    offset, spots = 0, {}
    for index, flipped in zip(order, flips):
        block = pieces[index]
        for point in block.access:
            if point.net in nets:
                x = offset + (block.width - point.x if flipped else point.x)
                spots.setdefault(point.net, []).append(x)
        offset += block.width
    return sum(max(xs) - min(xs) for xs in spots.values())


def join(subckt, pieces, order, flips, tech, between, gap=0):
    """Set the blocks side by side under one row frame and route the cell again.

    A net inside one block starts from the block's own route and is routed afresh only where
    it clashes. A net between blocks keeps its blocks' pieces as they are and is joined from
    access point to access point, each of which its block kept clear for that via."""
    width = sum(pieces[index].width for index in order) + gap * (len(order) - 1)
    drawing = Drawing(subckt.name, width, ports=list(subckt.ports))
    devices.draw_row_frame(drawing, tech)
    drawing.frame = len(drawing.shapes)
    columns, seeds, keepouts, joined = [], {}, [], []
    half = tech.li_width // 2
    offset = 0
    for index, flipped in zip(order, flips):
        placed = pieces[index].placed(offset, flipped)
        drawing.shapes.extend(placed.shapes)
        drawing.channels.extend(placed.channels)
        drawing.fingers.extend(placed.fingers)
        drawing.gate_xs.extend(placed.gate_xs)
        columns.extend(placed.columns)
        drawing.terminals.extend(terminal for terminal in placed.terminals if terminal.net not in between)
        for shape in placed.wires:
            if shape.net in between:
                drawing.shapes.append(shape)
            else:
                seeds.setdefault(shape.net, router.NetRoute([], [], [], set())).shapes.append((shape.layer, shape.rect))
        for point in placed.access:
            room = router.access_room(tech, point.x, point.y, point.side)
            if point.net in between:
                joined.append(point)
                keepouts.extend((layer, rect, point.net) for layer, rect in room)
                drawing.terminals.append(Terminal(point.net, Rect(point.x - half, point.y - half,
                                                                  point.x + half, point.y + half), "pad", point.x))
            else:
                seed = seeds.setdefault(point.net, router.NetRoute([], [], [], set()))
                seed.access.append((point.x, point.y, point.side))
                seed.keepouts.extend(room)
        offset += pieces[index].width + gap

    ports = [port for port in subckt.ports if port not in POWER_PORTS]
    routed = router.route(drawing, tech, [port for port in ports if port not in between],
                          rounds=JOIN_ROUNDS, keepouts=keepouts, seeds=seeds)

    # one labelled access point per port, so that a broken join shows in LVS
    seen = set()
    access = []
    for point in joined + routed.access:
        if point.net in ports and point.net not in seen:
            seen.add(point.net)
            access.append(point)
    routed.access = access
    placement = Placement(columns, {}, list(drawing.gate_xs), [], width, width, 0, tech.site)
    return drawing, routed, placement


def build(subckt, groups, tech, limits, limit=64):
    """The flat router cannot untangle a compare slice in one piece: its knots are local to a
    stage, but every failed try costs the whole cell. Built block by block, the tries stay cheap."""
    blocks = block_subckts(subckt, groups)
    pieces = []
    tried = rip_ups = 0
    for block in blocks:
        # a block's port that is no port of the cell only joins another block
        inner = [port for port in block.ports if port not in subckt.ports]
        built = build_flat(block, fold(block, limits), tech, limit, inner)
        tried += built.tried
        rip_ups += built.routed.rip_ups
        pieces.append(piece(built))

    users = {}
    for index, block in enumerate(blocks):
        for port in block.ports:
            if port not in POWER_PORTS:
                users.setdefault(port, set()).add(index)
    between = {net for net, where in users.items() if len(where) > 1}

    arrangements = []
    for order in itertools.permutations(range(len(pieces))):
        for flips in itertools.product((False, True), repeat=len(pieces)):
            arrangements.append((wiring(pieces, order, flips, between), order, flips))
    arrangements.sort()

    problems = []
    for gap in (sites * tech.site for sites in GAP_SITES):
        for _, order, flips in arrangements[:ORDERS_TRIED]:
            try:
                drawing, routed, placement = join(subckt, pieces, order, flips, tech, between, gap)
            except router.RouteError as error:
                problems.append(str(error))
                continue
            routed.rip_ups += rip_ups
            cell = Cell(subckt.name, tech, subckt, placement, drawing, routed, tried)
            faults = metal_faults(cell.shapes, tech)
            if faults:
                problems.append("; ".join(faults[:4]))
                continue
            return cell
    shown = "\n  ".join(problems[:6])
    raise BuildError(f"{subckt.name}: the nets between its blocks did not route in "
                     f"{len(problems)} arrangements:\n  {shown}")
