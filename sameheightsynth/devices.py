"""Front-end geometry of a placement: diffusion, gates, contacts, pads, rails, wells and implants."""

from __future__ import annotations

from dataclasses import dataclass, field

from .geometry import Rect
from .placer import ROWS, Placement, halves

POWER = {"nfet": "VGND", "pfet": "VPWR"}


class DrawError(Exception):
    pass


@dataclass
class Shape:
    layer: str
    rect: Rect
    net: str | None = None


@dataclass
class Terminal:
    """A fixed li1 shape of a net that the router must reach."""
    net: str
    rect: Rect           # pad: its li1; diff: the band where a contact may sit
    kind: str            # pad or diff
    x: int


@dataclass
class Drawing:
    name: str
    width: int
    shapes: list = field(default_factory=list)
    terminals: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    channels: list = field(default_factory=list)   # (gate net, rect) of every transistor
    fingers: list = field(default_factory=list)    # (Finger, channel rect) of every transistor
    gate_xs: list = field(default_factory=list)
    frame: int = 0       # shapes[:frame] are the row frame: rails, wells, implants, markers

    def add(self, layer, rect, net=None):
        self.shapes.append(Shape(layer, rect, net))

    def on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]


class Row:
    """Vertical extents of one diffusion row."""

    def __init__(self, row, tech):
        self.row = row
        self.tech = tech

    def span(self, width) -> tuple:
        if self.row == "nfet":
            return (self.tech.nfet_bottom, self.tech.nfet_bottom + width)
        return (self.tech.pfet_top - width, self.tech.pfet_top)


def pad_li(tech, x) -> Rect:
    half = tech.licon // 2
    reach = half + tech.li_enclosure_end
    return Rect(x - half, tech.pad_centre_y - reach, x + half, tech.pad_centre_y + reach)


def contact_window(tech, row, net, low, high) -> tuple:
    """Range of diffusion-contact y in a row, kept clear of the pad li and, for signals, of the li rails."""
    enclosure = tech.diff_enclosure_end
    clearance = tech.li_space + tech.li_enclosure_end
    pad = pad_li(tech, 0)
    if net == POWER[row]:
        # power li1 runs straight to the rail, so its enclosure is vertical
        if row == "nfet":
            return low + enclosure, min(high - enclosure, pad.y0 - clearance)
        return max(low + enclosure, pad.y1 + clearance), high - enclosure
    # a signal contact may take its li1 enclosure sideways, so only the spacing is kept here
    if row == "nfet":
        return max(low + enclosure, tech.li_rail[1] + tech.li_space), min(high - enclosure, pad.y0 - tech.li_space)
    return max(low + enclosure, pad.y1 + tech.li_space), min(high - enclosure, tech.li_rail_top[0] - tech.li_space)


def draw_contacts(drawing, tech, row, net, x, low, high):
    """Power gets one contact next to its rail; a signal's contacts are left to the router."""
    bottom, top = contact_window(tech, row, net, low, high)
    size = tech.licon
    if top - bottom < size:
        raise DrawError(f"{drawing.name}: no room for a {row} contact on {net} at x {x / 1000:.3f}")
    half = size // 2
    if net != POWER[row]:
        drawing.terminals.append(Terminal(net, Rect(x - half, bottom, x + half, top), "diff", x))
        return
    if row == "nfet":
        y0 = bottom
        strip = Rect(x - tech.li_width // 2, 0, x + tech.li_width // 2, y0 + size + tech.li_enclosure_end)
    else:
        y0 = top - size
        strip = Rect(x - tech.li_width // 2, y0 - tech.li_enclosure_end, x + tech.li_width // 2, tech.height)
    drawing.add("licon1", Rect(x - half, y0, x + half, y0 + size), net)
    drawing.add("li1", strip, net)


def draw_row(drawing, placement: Placement, tech, row):
    columns, xs = placement.columns, placement.xs
    end = tech.diff_end
    step = tech.poly_diff_space
    rows = Row(row, tech)
    contact_offset = tech.licon_gate_space + tech.licon // 2

    def line(index):
        """Left and right edge of the column's gate line in this row."""
        left, right = halves(columns[index].slot(row).finger.l)
        return xs[index] - left, xs[index] + right

    for index, column in enumerate(columns):
        slot = column.slot(row)
        if slot is None:
            continue
        x0, x1 = line(index)
        low, high = rows.span(slot.finger.w)
        channel = Rect(x0, low, x1, high)
        drawing.add("diff", channel, None)
        drawing.channels.append((column.gate, channel))
        drawing.fingers.append((slot.finger, channel))

        # left end
        if index == 0 or placement.gaps[row][index - 1].kind in ("break", "open"):
            drawing.add("diff", Rect(x0 - end, low, x0, high), slot.left)
            draw_contacts(drawing, tech, row, slot.left, x0 - contact_offset, low, high)
        # right end
        if index == len(columns) - 1 or placement.gaps[row][index].kind in ("break", "open"):
            drawing.add("diff", Rect(x1, low, x1 + end, high), slot.right)
            draw_contacts(drawing, tech, row, slot.right, x1 + contact_offset, low, high)

    # shared diffusion between neighbours, stepped where the widths differ
    for index, gap in enumerate(placement.gaps[row]):
        if gap.kind not in ("contacted", "shared"):
            continue
        left, right = columns[index].slot(row), columns[index + 1].slot(row)
        x0, x1 = line(index)[1], line(index + 1)[0]
        left_span, right_span = rows.span(left.finger.w), rows.span(right.finger.w)
        net = gap.net
        if left.finger.w == right.finger.w:
            drawing.add("diff", Rect(x0, left_span[0], x1, left_span[1]), net)
        elif left.finger.w < right.finger.w:
            drawing.add("diff", Rect(x0, left_span[0], x0 + step, left_span[1]), net)
            drawing.add("diff", Rect(x0 + step, right_span[0], x1, right_span[1]), net)
        else:
            drawing.add("diff", Rect(x0, left_span[0], x1 - step, left_span[1]), net)
            drawing.add("diff", Rect(x1 - step, right_span[0], x1, right_span[1]), net)
        if left.finger.w != right.finger.w and x1 - x0 - step < tech.diff_extension:
            raise DrawError(f"{drawing.name}: stepped diffusion at x {x0 / 1000:.3f} is too short for poly.7")
        if gap.kind == "contacted":
            low = max(left_span[0], right_span[0])
            high = min(left_span[1], right_span[1])
            # the contact centre stays on the 5 nm manufacturing grid
            draw_contacts(drawing, tech, row, gap.net, (x0 + x1) // 2 // 5 * 5, low, high)


def draw_poly(drawing, placement: Placement, tech):
    pad_w, pad_h = tech.pad_size
    pad_y0 = tech.pad_centre_y - pad_h // 2
    pad_y1 = pad_y0 + pad_h
    for index, column in enumerate(placement.columns):
        x = placement.xs[index]
        parts = {}
        if column.nfet is not None:
            parts["nfet"] = (halves(column.nfet.finger.l), tech.nfet_bottom - tech.poly_endcap, pad_y1)
        if column.pfet is not None:
            parts["pfet"] = (halves(column.pfet.finger.l), pad_y0, tech.pfet_top + tech.poly_endcap)
        if len(parts) == 2 and parts["nfet"][0] != parts["pfet"][0]:
            # the line changes width inside the pad bar, which covers the jog
            parts["nfet"] = (parts["nfet"][0], parts["nfet"][1], tech.pad_centre_y)
            parts["pfet"] = (parts["pfet"][0], tech.pad_centre_y, parts["pfet"][2])
        elif len(parts) == 2:
            parts = {"both": (parts["nfet"][0], parts["nfet"][1], parts["pfet"][2])}
        for (left, right), low, high in parts.values():
            drawing.add("poly", Rect(x - left, low, x + right, high), column.gate)
    for group in placement.pads:
        drawing.add("poly", Rect(group.x0, pad_y0, group.x1, pad_y1), group.net)
        size = tech.licon
        drawing.add("licon1", Rect.centred(group.x, tech.pad_centre_y, size, size), group.net)
        li = pad_li(tech, group.x)
        drawing.add("li1", li, group.net)
        drawing.terminals.append(Terminal(group.net, li, "pad", group.x))


def draw_row_frame(drawing, tech):
    """Rails, wells, implants and markers, all as the row template gives them."""
    width = drawing.width
    for net, (y0, y1) in (("VGND", tech.li_rail), ("VPWR", tech.li_rail_top)):
        drawing.add("li1", Rect(0, y0, width, y1), net)
    for net, (y0, y1) in tech.met1_rails.items():
        drawing.add("met1", Rect(0, y0, width, y1), net)
    offset, pitch, size = tech.rail_mcon
    x = offset
    while x + size <= width:
        for net, (y0, y1) in (("VGND", tech.li_rail), ("VPWR", tech.li_rail_top)):
            centre = (y0 + y1) // 2
            drawing.add("mcon", Rect(x, centre - size // 2, x + size, centre + size // 2), net)
        x += pitch
    overhang = tech.nwell_overhang
    drawing.add("nwell", Rect(-overhang, tech.nwell[0], width + overhang, tech.nwell[1]), "VPB")
    for layer in ("nsdm", "psdm", "hvtp", "npc"):
        y0, y1 = getattr(tech, layer)
        drawing.add(layer, Rect(0, y0, width, y1), None)
    drawing.add("areaid.standardc", Rect(0, 0, width, tech.height), None)
    drawing.add("prBoundary", Rect(0, 0, width, tech.height), None)


def draw(name, placement: Placement, tech, ports) -> Drawing:
    drawing = Drawing(name, placement.width, ports=list(ports), gate_xs=list(placement.xs))
    draw_row_frame(drawing, tech)
    drawing.frame = len(drawing.shapes)
    for row in ROWS:
        draw_row(drawing, placement, tech, row)
    draw_poly(drawing, placement, tech)
    return drawing
