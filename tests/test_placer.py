from pathlib import Path

import pytest

from sameheightsynth import rules, tech as tech_module, template
from sameheightsynth.folder import Finger, FoldLimits, fold
from sameheightsynth.netlist import Device, Subckt, read_cell
from sameheightsynth.placer import (
    Column, Gap, PlaceError, Slot, gap_between, gap_pitch, least_paths, net_usage, place,
)

CELLS = Path(__file__).resolve().parents[1] / "cells"
# the designs from before the leakage study, with every device at 0.15 um
BEFORE = Path(__file__).resolve().parents[1] / "study" / "candidates"
BULKS = {"nfet": "VNB", "pfet": "VPB"}


@pytest.fixture(scope="module")
def tech():
    return tech_module.load()


@pytest.fixture(scope="module")
def limits():
    return FoldLimits.from_template(template.load(), rules.load())


def finger(kind, name, gate, drain, source, w=420, index=0, l=150):
    return Finger(name, index, kind, gate, drain, source, BULKS[kind], w, l)


def slot(w, left="a", right="b", l=150, kind="nfet"):
    return Slot(finger(kind, f"M{w}", "g", left, right, w, l=l), left, right)


def nfet_column(nfet_slot):
    return Column("g", nfet_slot, None)


def pitch(gap, tech, left, right):
    """Pitch across the nfet row between two columns, a None slot being a pfet-only column."""
    columns = [nfet_column(item) if item is not None else Column("g", None, slot(1000, kind="pfet"))
               for item in (left, right)]
    return gap_pitch(gap, tech, "nfet", *columns)


def kit_cell(name, limits, folder=CELLS):
    cell = read_cell(folder / f"{name}.cdl")
    return cell, fold(cell, limits)


def chain(gates):
    """One nfet and one pfet per gate in series, every inner node a port so each shared contact is drawn."""
    fingers = []
    for index, gate in enumerate(gates, 1):
        fingers.append(finger("nfet", f"MN{index}", gate, f"n{index - 1}", f"n{index}"))
        fingers.append(finger("pfet", f"MP{index}", gate, f"p{index - 1}", f"p{index}"))
    ports = [f"{row}{index}" for row in "np" for index in range(1, len(gates))]
    return fingers, ports


# six contacted gates

def test_six_contacted_gates(tech):
    fingers, ports = chain([f"G{index}" for index in range(1, 7)])
    best = place(fingers, ports, tech)[0]
    assert [column.gate for column in best.columns] in (
        [f"G{index}" for index in range(1, 7)], [f"G{index}" for index in range(6, 0, -1)])
    assert all(gap.kind == "contacted" for row in best.gaps.values() for gap in row)

    for left, right in zip(best.xs, best.xs[1:]):
        assert right - left >= tech.contacted_pitch(75, 75) == 430
    for left, right in zip(best.pads, best.pads[1:]):
        assert right.x0 - left.x1 >= tech.poly_space == 210

    pad_width, _ = tech.pad_size
    half_line = 75
    for group in best.pads:
        assert group.first == group.last
        x = best.xs[group.first]
        assert group.x0 <= group.x - pad_width // 2 and group.x + pad_width // 2 <= group.x1
        assert group.x - pad_width // 2 <= x - half_line and x + half_line <= group.x + pad_width // 2

    assert best.xs[0] - half_line - tech.diff_end >= 135
    assert best.width - (best.xs[-1] + half_line + tech.diff_end) >= 135
    assert best.width % tech.site == 0 and best.width >= best.content


# folded NOR2

def test_nor2_pairs_by_gate(tech, limits):
    def device(name, kind, drain, gate, source, w):
        return Device(name, "", kind, drain, gate, source, BULKS[kind], w, 0.15)

    cell = Subckt("sa_nor2_1", ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"], devices=[
        device("MNA", "nfet", "Y", "A", "VGND", 0.42),
        device("MNB", "nfet", "Y", "B", "VGND", 0.42),
        device("MPA", "pfet", "VPWR", "A", "mid", 3.0),
        device("MPB", "pfet", "mid", "B", "Y", 3.0),
    ])
    fingers = fold(cell, limits)
    assert sorted(f.w for f in fingers if f.kind == "pfet") == [1000] * 6

    for placement in place(fingers, cell.ports, tech):
        gates = [column.gate for column in placement.columns]
        assert gates.count("A") == 3 and gates.count("B") == 3
        pull_up_only = [column for column in placement.columns if column.nfet is None]
        assert len(pull_up_only) == 4
        assert all(column.pfet is not None for column in pull_up_only)
        for column in placement.columns:
            for row in (column.nfet, column.pfet):
                if row is not None:
                    assert row.finger.gate == column.gate


# diffusion sharing

@pytest.mark.parametrize("name", ["sa_xor2_1", "sa_xnor2_1"])
def test_sharing_only_on_one_net(tech, limits, name):
    cell, fingers = kit_cell(name, limits)
    usage = net_usage(fingers, cell.ports)
    placements = place(fingers, cell.ports, tech)
    assert placements
    for placement in placements:
        columns = placement.columns
        for row, gaps in placement.gaps.items():
            assert len(gaps) == len(columns) - 1
            for index, gap in enumerate(gaps):
                left, right = columns[index].slot(row), columns[index + 1].slot(row)
                if gap.kind in ("contacted", "shared"):
                    assert left.right == right.left == gap.net
                    assert (usage[gap.net] == 2) == (gap.kind == "shared")
                elif gap.kind == "break":
                    assert left.right != right.left
                else:
                    assert left is None or right is None


@pytest.mark.parametrize("name", ["sa_xor2_1", "sa_xnor2_1"])
def test_pads_cover_their_gates(tech, limits, name):
    cell, fingers = kit_cell(name, limits)
    half_line = 75
    for placement in place(fingers, cell.ports, tech):
        xs = placement.xs
        for group in placement.pads:
            assert {column.gate for column in placement.columns[group.first:group.last + 1]} == {group.net}
            assert group.x0 <= xs[group.first] - half_line and xs[group.last] + half_line <= group.x1
        for left, right in zip(placement.pads, placement.pads[1:]):
            assert left.last + 1 == right.first and left.net != right.net
            assert right.x0 - left.x1 >= tech.poly_space


def test_placements_best_first(tech, limits):
    cell, fingers = kit_cell("sa_xor2_1", limits)
    keys = [(p.width, p.split_gates, p.wiring, p.content) for p in place(fingers, cell.ports, tech)]
    assert keys == sorted(keys)
    assert len({key[:2] for key in keys}) > 1


# Euler paths

def test_least_paths_xor2(limits):
    _, fingers = kit_cell("sa_xor2_before_1", limits, BEFORE)
    assert least_paths([f for f in fingers if f.kind == "pfet"]) == 2
    assert least_paths([f for f in fingers if f.kind == "nfet"]) == 1


def test_least_paths_counts_components():
    single = [finger("nfet", "M1", "A", "x", "y")]
    assert least_paths(single) == 1
    apart = single + [finger("nfet", "M2", "B", "u", "v")]
    assert least_paths(apart) == 2
    ring = [finger("nfet", f"M{index}", "A", f"r{index}", f"r{(index + 1) % 3}") for index in range(3)]
    assert least_paths(ring) == 1
    assert least_paths([]) == 0


# gaps and pitches

def test_gap_between():
    usage = {"b": 2, "c": 3}
    assert gap_between(None, slot(420), usage) == Gap("open", None)
    assert gap_between(slot(420), None, usage) == Gap("open", None)
    assert gap_between(slot(420, "a", "b"), slot(420, "c", "d"), usage) == Gap("break", None)
    assert gap_between(slot(420, "a", "b"), slot(420, "b", "d"), usage) == Gap("shared", "b")
    assert gap_between(slot(420, "a", "c"), slot(420, "c", "d"), usage) == Gap("contacted", "c")


@pytest.mark.parametrize("kind, plain", [("contacted", 430), ("shared", 360)])
def test_stepped_pitch_both_orders(tech, kind, plain):
    gap = Gap(kind, "b")
    assert pitch(gap, tech, slot(420), slot(420)) == plain
    assert pitch(gap, tech, slot(650), slot(650)) == plain
    assert pitch(gap, tech, slot(420), slot(650)) == 475
    assert pitch(gap, tech, slot(650), slot(420)) == 475
    assert pitch(gap, tech, slot(645), slot(650)) == 475


def test_break_and_open_pitch_ignore_widths(tech):
    assert pitch(Gap("break", None), tech, slot(420), slot(650)) == 950
    assert pitch(Gap("open", None), tech, None, slot(650)) == 490


def two_gates(kind, second_left="b", second_w=420):
    """G1 then G2 in one row, sharing node b unless the second finger is moved elsewhere."""
    prefix = kind[0]
    return [finger(kind, f"M{prefix}1", "G1", f"{prefix}a", f"{prefix}b"),
            finger(kind, f"M{prefix}2", "G2", f"{prefix}{second_left}", f"{prefix}c", second_w)]


@pytest.mark.parametrize("broken, whole", [("nfet", "pfet"), ("pfet", "nfet")])
def test_worse_row_sets_pitch(tech, broken, whole):
    fingers = two_gates(broken, second_left="x") + two_gates(whole)
    best = place(fingers, ["nb", "pb"], tech)[0]
    assert best.gaps[broken][0].kind == "break"
    assert best.gaps[whole][0].kind == "contacted"
    assert best.xs[1] - best.xs[0] == tech.break_pitch(75, 75) == 950


@pytest.mark.parametrize("tall, even", [("nfet", "pfet"), ("pfet", "nfet")])
def test_stepped_row_sets_pitch(tech, tall, even):
    fingers = two_gates(tall, second_w=650) + two_gates(even)
    best = place(fingers, [], tech)[0]
    assert best.gaps[tall][0].kind == best.gaps[even][0].kind == "shared"
    assert best.xs[1] - best.xs[0] == tech.stepped_pitch(75, 75) == 475


# kit-like cells

# The sleep design of sa_xor2_1 draws two pfets at 0.25 um in 1.0 um fingers and stays here as a
# listed miss (signoff/pending, library:sites); its design from before the study is held to 7 sites.
@pytest.mark.parametrize("name, folder", [
    pytest.param("sa_xor2_1", CELLS, marks=pytest.mark.xfail(strict=True, reason="listed miss: library:sites")),
    ("sa_xnor2_1", CELLS), ("sa_xor2_before_1", BEFORE)])
def test_fits_seven_sites(tech, limits, name, folder):
    cell, fingers = kit_cell(name, limits, folder)
    best = place(fingers, cell.ports, tech)[0]
    print(f"{name}: {best.width} nm, {best.sites} sites, content {best.content} nm")
    assert best.width <= 7 * tech.site == 3220


# missing input

def test_no_fingers(tech):
    with pytest.raises(PlaceError, match="no devices"):
        place([], [], tech)
