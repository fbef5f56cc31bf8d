"""Gate length per finger: pitches at the rules' limits, poly jogs between the rows, antenna areas."""

from pathlib import Path

import klayout.db as kdb
import pytest

from sameheightsynth import cell as cell_module, devices, lef, tech as tech_module
from sameheightsynth.folder import Finger
from sameheightsynth.placer import halves, place

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/lengths"
BULKS = {"nfet": "VNB", "pfet": "VPB"}
SMALLEST, LARGEST = 150, 1000
LENGTH_PAIRS = [(SMALLEST, SMALLEST), (SMALLEST, LARGEST), (LARGEST, SMALLEST), (LARGEST, LARGEST)]
GRID = 5


@pytest.fixture(scope="module")
def tech():
    return tech_module.load()


def finger(kind, name, gate, drain, source, w, l):
    return Finger(name, 0, kind, gate, drain, source, BULKS[kind], w, l)


def pair(kind, lengths, widths=(420, 420)):
    """G1 and G2 side by side: the nfet row has the gap under test at the given lengths, and the
    pfet row shares a plain node at 0.15 um, so that the nfet row sets the pitch."""
    (left_l, right_l), (left_w, right_w) = lengths, widths
    shared = {"contacted": "VGND", "shared": "m", "stepped": "m", "break": None}[kind]
    fingers = [finger("nfet", "MN1", "G1", "a", shared or "m1", left_w, left_l),
               finger("nfet", "MN2", "G2", shared or "m2", "b", right_w, right_l),
               finger("pfet", "MP1", "G1", "VPWR", "q", 1000, SMALLEST),
               finger("pfet", "MP2", "G2", "q", "VPWR", 1000, SMALLEST)]
    ports = ["a", "b", "VGND", "VPWR"]
    return fingers, ports


def drawn(tech, fingers, ports):
    placement = place(fingers, ports, tech)[0]
    return placement, devices.draw("pair", placement, tech, ports)


def region(drawing, layer, net=any):
    found = kdb.Region()
    for shape in drawing.on(layer):
        if net is any or shape.net == net:
            rect = shape.rect
            found.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    return found.merged()


def nfet_lines(placement):
    """Left and right edge of each column's gate line in the nfet row."""
    lines = []
    for x, column in zip(placement.xs, placement.columns):
        left, right = halves(column.nfet.finger.l)
        lines.append((x - left, x + right))
    return lines


# the gap between two columns sits exactly at its rule, at the smallest and largest length

@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
def test_shared_gap_keeps_poly_2_exactly(tech, lengths):
    placement, drawing = drawn(tech, *pair("shared", lengths))
    poly = region(drawing, "poly")
    space = tech.poly_space
    assert nfet_lines(placement)[1][0] - nfet_lines(placement)[0][1] == space
    assert poly.space_check(space).is_empty()
    assert not poly.space_check(space + GRID).is_empty()


@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
def test_contacted_gap_keeps_licon_11_exactly(tech, lengths):
    placement, drawing = drawn(tech, *pair("contacted", lengths))
    assert [gap.kind for gap in placement.gaps["nfet"]] == ["contacted"]
    contacts = kdb.Region()
    for shape in drawing.on("licon1"):
        rect = shape.rect
        if shape.net == "VGND" and rect.y1 < tech.pad_centre_y:
            contacts.insert(kdb.Box(rect.x0, rect.y0, rect.x1, rect.y1))
    (left_line, right_line) = nfet_lines(placement)
    middle = [box for box in contacts.each() if left_line[1] < box.bbox().left < right_line[0]]
    assert len(middle) == 1
    box = middle[0].bbox()
    space = tech.licon_gate_space
    assert (box.left - left_line[1], right_line[0] - box.right) == (space, space)
    poly = region(drawing, "poly")
    assert kdb.Region(middle[0]).separation_check(poly, space).is_empty()
    assert not kdb.Region(middle[0]).separation_check(poly, space + GRID).is_empty()


@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
@pytest.mark.parametrize("widths", [(420, 650), (650, 420)])
def test_stepped_gap_keeps_poly_4_and_poly_7_exactly(tech, lengths, widths):
    placement, drawing = drawn(tech, *pair("stepped", lengths, widths))
    (left_line, right_line) = nfet_lines(placement)
    steps = sorted(shape.rect for shape in drawing.on("diff") if shape.net == "m")
    assert len(steps) == 2
    step_x = steps[0].x1
    narrow_to_tall, tall_beside = ((step_x - left_line[1], right_line[0] - step_x) if widths[0] < widths[1]
                                   else (right_line[0] - step_x, step_x - left_line[1]))
    assert narrow_to_tall == tech.poly_diff_space
    assert tall_beside == tech.diff_extension
    assert right_line[0] - left_line[1] == tech.poly_diff_space + tech.diff_extension


@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
def test_break_keeps_difftap_3_exactly(tech, lengths):
    placement, drawing = drawn(tech, *pair("break", lengths))
    assert [gap.kind for gap in placement.gaps["nfet"]] == ["break"]
    diff = region(drawing, "diff")
    space = tech.diff_space
    assert diff.space_check(space).is_empty()
    assert not diff.space_check(space + GRID).is_empty()


@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
def test_pitch_adds_the_two_facing_halves(tech, lengths):
    placement, _ = drawn(tech, *pair("shared", lengths))
    left, right = lengths
    assert placement.xs[1] - placement.xs[0] == halves(left)[1] + tech.poly_space + halves(right)[0]


@pytest.mark.parametrize("lengths", LENGTH_PAIRS)
def test_first_and_last_diffusion_keep_half_of_difftap_3_from_the_edge(tech, lengths):
    placement, drawing = drawn(tech, *pair("shared", lengths))
    box = region(drawing, "diff").bbox()
    assert box.left >= tech.diff_space // 2 and placement.width - box.right >= tech.diff_space // 2


def test_an_odd_length_splits_on_the_grid():
    assert halves(150) == (75, 75)
    assert halves(155) == (75, 80)
    assert halves(1000) == (500, 500)


# one column with a longer nfet than pfet

@pytest.mark.parametrize("nfet_l, pfet_l", [(180, 150), (150, 180), (250, 250)])
def test_column_changes_width_inside_the_pad_bar(tech, nfet_l, pfet_l):
    fingers = [finger("nfet", "MN1", "A", "Y", "VGND", 420, nfet_l),
               finger("pfet", "MP1", "A", "Y", "VPWR", 1000, pfet_l)]
    placement, drawing = drawn(tech, fingers, ["A", "Y", "VGND", "VPWR"])
    channels = {finger.kind: rect for finger, rect in drawing.fingers}
    assert channels["nfet"].width == nfet_l and channels["pfet"].width == pfet_l
    poly = region(drawing, "poly", "A")
    assert poly.count() == 1
    assert poly.width_check(tech.poly_width).is_empty()
    # the line is as wide as its finger over each row's diffusion and up to the pad bar
    band = kdb.Region(kdb.Box(-10**6, tech.pad_centre_y - tech.pad_size[1] // 2,
                              10**6, tech.pad_centre_y + tech.pad_size[1] // 2))
    outside = poly - band
    widths = sorted(piece.bbox().width() for piece in outside.each())
    assert widths == sorted([nfet_l, pfet_l])


# built cells

def build_case(name, tmp_path):
    return cell_module.build(CASES / f"{name}.cdl")


def test_nand2_with_long_pfets_draws_its_lengths(tmp_path):
    built = build_case("len_nand2_1", tmp_path)
    lengths = sorted((finger.kind, rect.width) for finger, rect in built.drawing.fingers)
    assert lengths == [("nfet", 150), ("nfet", 150), ("pfet", 250), ("pfet", 250)]
    gate, _ = lef.antenna_areas(built)
    # 0.65 um of nfet at 0.15 um and 1.0 um of pfet at 0.25 um on each input
    assert gate["A"] == pytest.approx(0.65 * 0.15 + 1.0 * 0.25, rel=1e-9)
    assert gate["B"] == pytest.approx(0.65 * 0.15 + 1.0 * 0.25, rel=1e-9)


def test_inverter_pair_with_long_nfets_draws_its_lengths(tmp_path):
    built = build_case("len_inv2_1", tmp_path)
    lengths = sorted((finger.kind, rect.width) for finger, rect in built.drawing.fingers)
    assert lengths == [("nfet", 180), ("nfet", 180), ("pfet", 150), ("pfet", 150)]
    gate, _ = lef.antenna_areas(built)
    assert gate["A"] == pytest.approx(0.42 * 0.18 + 1.0 * 0.15, rel=1e-9)
