"""Invariants of every built cell, read back from build/gds and build/lef (make cells writes them)."""

import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from sameheightsynth import edges, template

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1")
KIT_GDS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
# cells whose edges the row template was measured from; others, such as dfxtp_1 with psdm from
# 1.685 um at its left edge, differ from these at the edge and are left to sign-off's abutment DRC
KIT_NEIGHBOURS = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__xor2_1",
                  "sky130_fd_sc_hd__a21oi_1")
# the kit's nearest cell, or the narrowest set of kit cells with the same function: sa_eq2_1 as
# two xor2_1 into a nor2_1, sa_cmpgt_1 as xor2_1, nor2b_1 (EQ_out) and a31o_1 (GT_out)
KIT_SITES = {"sa_xor2_1": 7, "sa_xnor2_1": 7, "sa_eq2_1": 7 + 7 + 3, "sa_cmpgt_1": 7 + 5 + 7}
ROW = template.load()
CASES = Path(__file__).parent / "cases"
MIN_WIDTH_NM = {"nfet": 420, "pfet": 420}

# block router's via L1M1_PR: mcon 0.17 with met1 0.29 along the track and 0.23 across
MCON_HALF, PAD_ALONG, PAD_ACROSS = 85, 145, 115
M1_SPACE, MCON_SPACE = 140, 190
# OpenROAD's pin access wants a met1 wire (0.14 um) to leave the via for three widths, plus its end
WIRE_HALF, ESCAPE = 70, 3 * 140 + 70


def built(cell, kind):
    path = ROOT / "build" / kind / f"{cell}.{kind}"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make cells first")
    return path


def region(layout, cell, name):
    index = layout.find_layer(*ROW.layers[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def read_gds(cell_name):
    layout = kdb.Layout()
    layout.read(str(built(cell_name, "gds")))
    return layout, layout.cell(cell_name)


def parse_lef(text):
    """Pins and obstructions of one macro: {name: {layer: [Box]}}, with OBS under the name OBS."""
    shapes, size = {}, None
    owner, layer = None, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "SIZE":
            size = (round(float(words[1]) * 1000), round(float(words[3]) * 1000))
        elif words[0] == "PIN":
            owner = words[1]
        elif words[0] == "OBS":
            owner = "OBS"
        elif words[0] == "LAYER" and owner:
            layer = words[1]
        elif words[0] == "RECT" and owner:
            x0, y0, x1, y1 = (round(float(value) * 1000) for value in words[1:5])
            shapes.setdefault(owner, {}).setdefault(layer, []).append(kdb.Box(x0, y0, x1, y1))
        elif words[0] == "END" and len(words) > 1 and words[1] == owner:
            owner = None
        elif words[0] == "END" and owner == "OBS" and len(words) == 1:
            owner = None
    if size is None:
        raise ValueError("LEF has no SIZE")
    return size, shapes


def lef_of(cell):
    return parse_lef(built(cell, "lef").read_text())


def merged(boxes):
    result = kdb.Region()
    for box in boxes:
        result.insert(box)
    return result.merged()


def clear(metal, others):
    return metal.separation_check(others, M1_SPACE).is_empty() and (metal & others).is_empty()


def access_points(pin, others_met1, mcons, own_met1, height):
    """Points on a met1 y track where the block router's mcon lands on the pin's li1 with its met1 pad
    clear, and a met1 wire can leave the pad east or west."""
    offset, pitch = (round(value * 1000) for value in ROW.met1_tracks["y"])
    li = merged(pin.get("li1", []))
    points = []
    for y in range(offset, height, pitch):
        box = li.bbox()
        for x in range(box.left, box.right + 1, 5):
            mcon = kdb.Box(x - MCON_HALF, y - MCON_HALF, x + MCON_HALF, y + MCON_HALF)
            if not (kdb.Region(mcon) - li).is_empty():
                continue
            pad = kdb.Box(x - PAD_ALONG, y - PAD_ACROSS, x + PAD_ALONG, y + PAD_ACROSS)
            ways = [kdb.Box(x, y - WIRE_HALF, x + ESCAPE, y + WIRE_HALF),
                    kdb.Box(x - ESCAPE, y - WIRE_HALF, x, y + WIRE_HALF)]
            if not any(clear(kdb.Region(pad) + kdb.Region(way), others_met1) for way in ways):
                continue
            foreign = kdb.Region([box for box in mcons.each() if (kdb.Region(box) & own_met1).is_empty()])
            near = kdb.Region(mcon).separation_check(foreign, MCON_SPACE)
            if not near.is_empty() or not (kdb.Region(mcon) & foreign).is_empty():
                continue
            points.append((x, y))
    return points


# the width is a whole number of sites

@pytest.mark.parametrize("cell", CELLS)
def test_width_is_whole_sites(cell):
    layout, top = read_gds(cell)
    boundary = region(layout, top, "prBoundary").bbox()
    (width, height), _ = lef_of(cell)
    site = round(ROW.site * 1000)
    assert boundary.width() % site == 0
    assert boundary.height() == round(ROW.height * 1000) == height
    assert width == boundary.width()


# The leakage study's designs fold their 0.25 um pfets into 1.0 um fingers, so three cells are
# wider than the kit's. They stay here as listed misses (signoff/pending, library:sites).
WIDER_THAN_KIT = ("sa_xor2_1", "sa_eq2_1", "sa_cmpgt_1")


@pytest.mark.parametrize("cell", [
    pytest.param(cell, marks=pytest.mark.xfail(strict=True, reason="listed miss: library:sites in signoff/pending"))
    if cell in WIDER_THAN_KIT else cell for cell in CELLS])
def test_sites_against_kit(cell):
    layout, top = read_gds(cell)
    sites = region(layout, top, "prBoundary").bbox().width() // round(ROW.site * 1000)
    print(f"{cell}: {sites} sites, the kit's cell has {KIT_SITES[cell]}")
    assert sites <= KIT_SITES[cell]


# rails, wells and implants meet a kit neighbour's at both edges

@pytest.fixture(scope="module")
def kit_layout():
    if not KIT_GDS.is_file():
        pytest.fail(f"kit GDS {KIT_GDS} is missing")
    return edges.read_layout(KIT_GDS)


@pytest.mark.parametrize("neighbour", KIT_NEIGHBOURS)
@pytest.mark.parametrize("cell", CELLS)
def test_edges_meet_kit_neighbour(cell, neighbour, kit_layout):
    differences = edges.abut_check(built(cell, "gds"), cell, KIT_GDS, neighbour, kit_layout=kit_layout)
    assert differences == []


# every pin can be reached from a met1 track

@pytest.mark.parametrize("cell", CELLS)
def test_every_pin_has_an_access_point(cell):
    layout, top = read_gds(cell)
    (width, height), lef = lef_of(cell)
    mcons = region(layout, top, "mcon")
    signal = [name for name, pin in lef.items() if name != "OBS" and "li1" in pin]
    assert signal, "no li1 pins"
    for name in signal:
        others = merged([box for owner, pin in lef.items() if owner != name for box in pin.get("met1", [])])
        own = merged(lef[name].get("met1", []))
        points = access_points(lef[name], others, mcons, own, height)
        assert points, f"{cell} pin {name} has no access point"


def test_pad_without_a_way_out_is_no_access_point():
    """Pin B of this sa_xor2_1 has room for the pad between pin A's met1 and the OBS, but a wire
    leaving it east or west runs into the OBS, and OpenROAD's pin access stopped on it."""
    (_, height), lef = parse_lef((CASES / "access" / "sa_xor2_1_boxed_b.lef").read_text())
    others = merged([box for owner, pin in lef.items() if owner != "B" for box in pin.get("met1", [])])
    assert access_points(lef["B"], others, kdb.Region(), kdb.Region(), height) == []
    others_a = merged([box for owner, pin in lef.items() if owner != "A" for box in pin.get("met1", [])])
    assert access_points(lef["A"], others_a, kdb.Region(), merged(lef["A"]["met1"]), height)


# no finger is narrower than its minimum width

@pytest.mark.parametrize("cell", CELLS)
def test_no_finger_under_minimum(cell):
    layout, top = read_gds(cell)
    channels = region(layout, top, "poly") & region(layout, top, "diff")
    nwell = region(layout, top, "nwell")
    assert channels.count() > 0
    for channel in channels.each():
        box = channel.bbox()
        kind = "pfet" if not (kdb.Region(box) & nwell).is_empty() else "nfet"
        assert box.height() >= MIN_WIDTH_NM[kind], f"{cell}: {kind} finger {box} under the minimum"


# antenna areas in the LEF

def hand_gate_area(cdl, port):
    """Gate area of every device whose gate is the port, from the CDL: W times L, um2."""
    total = 0.0
    for line in cdl.splitlines():
        words = line.split()
        if words and words[0][0] in "Mm" and words[2] == port:
            values = dict(word.split("=") for word in words[6:] if "=" in word)
            total += float(values["w"]) * float(values["l"])
    return total


def signal_pins(cell, direction):
    """Ports of the given direction (I or O) from the CDL's *.PININFO line, power left out."""
    text = (ROOT / "cells" / f"{cell}.cdl").read_text()
    found = re.search(r"^\*\.PININFO (.*)$", text, re.MULTILINE)
    pins = [item.split(":") for item in found.group(1).split()]
    return {name for name, kind in pins if kind == direction and not name.startswith("V")}


@pytest.mark.parametrize("cell", CELLS)
def test_antenna_gate_area_matches_the_netlist(cell):
    text = built(cell, "lef").read_text()
    cdl = (ROOT / "cells" / f"{cell}.cdl").read_text()
    found = dict(re.findall(r"PIN (\w+)\s+DIRECTION INPUT ;\s+USE SIGNAL ;\s+ANTENNAGATEAREA ([\d.]+)", text))
    assert set(found) == signal_pins(cell, "I")
    for port, area in found.items():
        assert float(area) == pytest.approx(hand_gate_area(cdl, port), rel=1e-6)


def test_hand_gate_area_of_xor2_input():
    # MNnora 0.84 um at 0.18 um, MNaoia 0.65 um, MPnora 1.0 um and MPaoia 1.0 um at 0.15 um
    cdl = (ROOT / "cells" / "sa_xor2_1.cdl").read_text()
    assert hand_gate_area(cdl, "A") == pytest.approx(0.84 * 0.18 + 0.15 * (0.65 + 1.0 + 1.0))


@pytest.mark.parametrize("cell", CELLS)
def test_antenna_diff_area_matches_the_layout(cell):
    """Drain area on the output, found again from the GDS: diffusion outside poly under a contact of the pin's li1."""
    layout, top = read_gds(cell)
    text = built(cell, "lef").read_text()
    outputs = dict(re.findall(r"PIN (\w+)\s+DIRECTION OUTPUT ;\s+USE SIGNAL ;\s+ANTENNADIFFAREA ([\d.]+)", text))
    assert set(outputs) == signal_pins(cell, "O")
    _, lef = lef_of(cell)
    islands = region(layout, top, "diff") - region(layout, top, "poly")
    for name, area in outputs.items():
        pin_li = merged(lef[name]["li1"])
        contacts = region(layout, top, "licon1") & pin_li
        drain = islands.interacting(contacts)
        assert drain.area() / 1e6 == pytest.approx(float(area), rel=1e-6), name
