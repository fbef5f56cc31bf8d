"""One cell from its CDL: read, fold, split into blocks, and build it as one block or several."""

from __future__ import annotations

from . import compose
from . import rules as rules_module
from . import template as template_module
from . import tech as tech_module
from .flat import BuildError, Cell, build_flat, metal_faults
from .folder import FoldLimits, fold
from .netlist import POWER_PORTS, read_cell
from .placer import blocks

__all__ = ["BuildError", "Cell", "build", "build_flat", "metal_faults"]


def build(cdl_path, tech=None, limit=64) -> Cell:
    tech = tech or tech_module.load()
    subckt = read_cell(cdl_path)
    missing = [port for port in POWER_PORTS if port not in subckt.ports]
    if missing:
        raise BuildError(f"{cdl_path}: {subckt.name} lacks the ports {' '.join(missing)}")
    limits = FoldLimits.from_template(template_module.load(), rules_module.load())
    fingers = fold(subckt, limits)
    groups = blocks(fingers)
    if len(groups) > 1:
        return compose.build(subckt, groups, tech, limits, limit)
    return build_flat(subckt, fingers, tech, limit)
