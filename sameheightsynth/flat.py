"""A cell of one block: place, draw, route, and a quick look at the drawn metal."""

from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from . import devices, router
from .netlist import POWER_PORTS
from .placer import place


class BuildError(Exception):
    pass


@dataclass
class Cell:
    name: str
    tech: object
    subckt: object
    placement: object
    drawing: object
    routed: object
    tried: int = 1

    @property
    def width(self) -> int:
        return self.placement.width

    @property
    def shapes(self):
        return self.drawing.shapes + self.routed.shapes

    @property
    def access(self):
        return self.routed.access

    @property
    def signal_ports(self):
        return [port for port in self.subckt.ports if port not in POWER_PORTS]


def metal_faults(shapes, tech) -> list:
    """Width, spacing and area of li1 and met1 and the mcon spacing, on the merged shapes."""
    regions = {}
    for shape in shapes:
        if shape.layer in ("li1", "met1", "mcon"):
            rect = shape.rect
            regions.setdefault(shape.layer, kdb.Region()).insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    faults = []
    checks = (("li1", tech.li_width, tech.li_space, tech.li_area),
              ("met1", tech.m1_width, tech.m1_space, tech.m1_area),
              ("mcon", tech.mcon, tech.mcon_space, 0))
    for layer, width, space, area in checks:
        region = regions.get(layer, kdb.Region()).merged()
        for edge_pair in region.width_check(width).each():
            faults.append(f"{layer} width under {width} nm at {edge_pair.bbox()}")
        for edge_pair in region.space_check(space).each():
            faults.append(f"{layer} spacing under {space} nm at {edge_pair.bbox()}")
        if area:
            for polygon in region.each():
                if polygon.area() * 1e-6 < area * 1e-6 - 1e-12:
                    faults.append(f"{layer} area {polygon.area() / 1e6:.4f} um2 under {area / 1e6} at {polygon.bbox()}")
    mcon = regions.get("mcon", kdb.Region())
    for layer in ("li1", "met1"):
        outside = mcon - regions.get(layer, kdb.Region())
        for polygon in outside.each():
            faults.append(f"mcon not covered by {layer} at {polygon.bbox()}")
    return faults


TRIES_PER_WIDTH = (16, 8)


def build_flat(subckt, fingers, tech, limit=64, inner=()) -> Cell:
    signal_ports = [port for port in subckt.ports if port not in POWER_PORTS]
    placements = place(fingers, subckt.ports, tech, limit=limit)
    problems = []
    # the narrowest width first, then one site wider, a few orders of each
    widths = sorted({placement.width for placement in placements})
    tries = dict(zip(widths, TRIES_PER_WIDTH))
    kept = []
    for placement in placements:
        if tries.get(placement.width, 0) > 0:
            tries[placement.width] -= 1
            kept.append(placement)
    placements = kept
    for tried, placement in enumerate(placements, 1):
        try:
            drawing = devices.draw(subckt.name, placement, tech, subckt.ports)
            routed = router.route(drawing, tech, signal_ports, inner=inner)
        except (devices.DrawError, router.RouteError) as error:
            problems.append(str(error))
            continue
        cell = Cell(subckt.name, tech, subckt, placement, drawing, routed, tried)
        faults = metal_faults(cell.shapes, tech)
        if faults:
            problems.append(f"placement {tried}: " + "; ".join(faults[:4]))
            continue
        return cell
    shown = "\n  ".join(problems[:6])
    raise BuildError(f"{subckt.name}: none of {len(placements)} placements routed cleanly:\n  {shown}")
