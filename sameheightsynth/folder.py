"""Split wide devices into fingers that fit the diffusion bands."""

from __future__ import annotations

import math
from dataclasses import dataclass

from .geometry import nm, um
from .netlist import Subckt

GRID = 5

# nfet_01v8 has no model bin under 0.42 um at L = 0.15 um, although the
# standard-cell rule allows 0.36 um, so the folder keeps every nfet at 0.42 um or more.
MODEL_REASON = {
    "nfet": "the kit's combined models have no nfet_01v8 bin under 0.42 um "
            "(ngspice stops with 'could not find a valid modelname')",
    "pfet": "diff/tap.2 sets the transistor width minimum",
}


class FoldError(Exception):
    pass


@dataclass(frozen=True)
class Finger:
    device: str
    index: int
    kind: str
    gate: str
    drain: str
    source: str
    bulk: str
    w: int
    l: int

    @property
    def name(self) -> str:
        return f"{self.device}.{self.index}"


@dataclass(frozen=True)
class FoldLimits:
    max_width: dict
    min_width: dict

    @classmethod
    def from_template(cls, template, rules) -> "FoldLimits":
        return cls(
            max_width={"nfet": nm(template.nfet_finger_max), "pfet": nm(template.pfet_finger_max)},
            min_width={"nfet": nm(0.42), "pfet": nm(rules.value("diff/tap.2"))},
        )


def split_width(total: int, count: int) -> list[int]:
    """Equal fingers on the grid, the remainder spread one grid step at a time."""
    steps = total // GRID
    base, extra = divmod(steps, count)
    return [(base + (1 if i < extra else 0)) * GRID for i in range(count)]


def fold_device(cell: str, device, limits: FoldLimits) -> list[Finger]:
    kind = device.kind
    if kind not in limits.max_width or kind not in limits.min_width:
        raise FoldError(f"{cell}: {device.name}: unknown device kind {kind!r}")
    total = nm(device.w)
    if total % GRID:
        raise FoldError(f"{cell}: {device.name}: W {device.w} um is off the {um(GRID)} um grid")
    length = nm(device.l)
    if length % GRID:
        raise FoldError(f"{cell}: {device.name}: L {device.l} um is off the {um(GRID)} um grid")
    tallest = limits.max_width[kind]
    least = limits.min_width[kind]
    count = max(1, math.ceil(total / tallest))
    widths = split_width(total, count)
    if min(widths) < least:
        shown = ", ".join(f"{um(w):g}" for w in widths)
        fingers = "1 finger" if count == 1 else f"{count} fingers"
        advice = (f"use {um(least):g} um or more" if count == 1
                  else f"use {um(tallest * (count - 1)):g} or {um(least * count):g} um")
        raise FoldError(
            f"{cell}: {device.name}: {kind} W {device.w:g} um cannot be folded: it needs {fingers} "
            f"of at most {um(tallest):g} um, giving {shown} um, under the {um(least):g} um minimum "
            f"because {MODEL_REASON[kind]}; {advice}")
    fingers = []
    for copy in range(device.m):
        for width in widths:
            fingers.append(Finger(device.name, len(fingers), kind, device.gate, device.drain,
                                  device.source, device.bulk, width, length))
    return fingers


def fold(cell: Subckt, limits: FoldLimits) -> list[Finger]:
    fingers = []
    for device in cell.devices:
        fingers.extend(fold_device(cell.name, device, limits))
    return fingers
