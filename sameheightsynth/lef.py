"""LEF abstract of a finished cell, from the same shapes as its GDS."""

from __future__ import annotations

import klayout.db as kdb

from .geometry import Rect
from .layout import replace_atomically

DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
LEF_LAYERS = {"li1": "li1", "mcon": "mcon", "met1": "met1"}


def um(value) -> str:
    return f"{value / 1000:.3f}"


def rect_line(rect) -> str:
    return f"        RECT {um(rect.x0)} {um(rect.y0)} {um(rect.x1)} {um(rect.y1)} ;"


def merged(rects):
    """Rectangles of the merged region, in a fixed order."""
    region = kdb.Region()
    for rect in rects:
        region.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    pieces = region.merged().decompose_trapezoids_to_region()
    return sorted(Rect(box.left, box.bottom, box.right, box.top) for box in (p.bbox() for p in pieces.each()))


def antenna_areas(cell):
    """Gate area on each input and drain area on each output, um2, from the drawn channels and diffusion."""
    gate = {}
    for net, rect in cell.drawing.channels:
        gate[net] = gate.get(net, 0) + rect.area
    diff = {}
    for shape in cell.drawing.shapes:
        if shape.layer == "diff" and shape.net is not None:
            diff[shape.net] = diff.get(shape.net, 0) + shape.rect.area
    return ({net: area / 1e6 for net, area in gate.items()},
            {net: area / 1e6 for net, area in diff.items()})


def lef_text(cell) -> str:
    tech = cell.tech
    width, height = cell.width, tech.height
    gate_area, diff_area = antenna_areas(cell)
    lines = [
        f"MACRO {cell.name}",
        "  CLASS CORE ;",
        f"  FOREIGN {cell.name} ;",
        "  ORIGIN 0.000 0.000 ;",
        f"  SIZE {um(width)} BY {um(height)} ;",
        "  SYMMETRY X Y ;",
        "  SITE unithd ;",
    ]
    by_net = {}
    for shape in cell.shapes:
        if shape.layer in LEF_LAYERS:
            by_net.setdefault(shape.net, []).append(shape)
    rails = {net: (y0, y1) for net, (y0, y1) in tech.met1_rails.items()}

    for port in cell.subckt.ports:
        direction = DIRECTIONS[cell.subckt.pininfo.get(port, "B")]
        lines.append(f"  PIN {port}")
        if port in rails:
            use = "GROUND" if port == "VGND" else "POWER"
            lines += [f"    DIRECTION INOUT ;", f"    USE {use} ;", "    SHAPE ABUTMENT ;", "    PORT",
                      "      LAYER met1 ;",
                      f"        RECT 0.000 {um(rails[port][0])} {um(width)} {um(rails[port][1])} ;",
                      "    END"]
        elif port in ("VPB", "VNB"):
            use = "POWER" if port == "VPB" else "GROUND"
            if port == "VPB":
                y0, y1 = tech.nwell
                rect = (-tech.nwell_overhang, y0, width + tech.nwell_overhang, y1)
                layer = "nwell"
            else:
                rect = (0, 0, width, tech.nsdm[1])
                layer = "pwell"
            lines += [f"    DIRECTION INOUT ;", f"    USE {use} ;", "    PORT", f"      LAYER {layer} ;",
                      f"        RECT {um(rect[0])} {um(rect[1])} {um(rect[2])} {um(rect[3])} ;", "    END"]
        else:
            lines += [f"    DIRECTION {direction} ;", "    USE SIGNAL ;"]
            if direction == "INPUT" and port in gate_area:
                lines.append(f"    ANTENNAGATEAREA {gate_area[port]:.6f} ;")
            if direction == "OUTPUT" and port in diff_area:
                lines.append(f"    ANTENNADIFFAREA {diff_area[port]:.6f} ;")
            lines.append("    PORT")
            for layer in ("li1", "mcon", "met1"):
                rects = merged(shape.rect for shape in by_net.get(port, []) if shape.layer == layer)
                if rects:
                    lines.append(f"      LAYER {layer} ;")
                    lines += [rect_line(rect) for rect in rects]
            lines.append("    END")
        lines.append(f"  END {port}")

    # The mcons go in too, as the platform's LEF of the kit's cells has them, because the block
    # router otherwise drops its own mcons on our li1 closer than 0.19 um to ours.
    lines.append("  OBS")
    for layer in ("li1", "mcon", "met1"):
        rects = merged({shape.rect for net, shapes in by_net.items() for shape in shapes
                        if shape.layer == layer and (net not in cell.signal_ports)
                        and not (layer == "met1" and net in rails and shape.rect.x0 == 0
                                 and shape.rect.x1 == width and (shape.rect.y0, shape.rect.y1) == rails[net])})
        if rects:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect_line(rect) for rect in rects]
    lines += ["  END", f"END {cell.name}", ""]
    return "\n".join(lines)


def lef_file(cell) -> str:
    # no NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and OpenROAD warns about
    header = ["VERSION 5.7 ;", '  DIVIDERCHAR "/" ;', '  BUSBITCHARS "[]" ;']
    return "\n".join(header) + "\n" + lef_text(cell) + "END LIBRARY\n"


def write_lef(cell, path):
    text = lef_file(cell)
    replace_atomically(path, lambda temporary: open(temporary, "w").write(text))
