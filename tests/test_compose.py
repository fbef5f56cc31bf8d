"""Stages, blocks and the joining of blocks into one cell."""

from pathlib import Path

import pytest

from sameheightsynth import compose, rules, router, template
from sameheightsynth.devices import Shape, Terminal
from sameheightsynth.folder import FoldLimits, fold
from sameheightsynth.geometry import Rect
from sameheightsynth.netlist import read_cell
from sameheightsynth.placer import blocks, stages

CELLS = Path(__file__).resolve().parents[1] / "cells"
BEFORE = Path(__file__).resolve().parents[1] / "study" / "candidates"


@pytest.fixture(scope="module")
def limits():
    return FoldLimits.from_template(template.load(), rules.load())


def fingers_of(name, limits, folder=CELLS):
    cell = read_cell(folder / f"{name}.cdl")
    return cell, fold(cell, limits)


def gates(group):
    return sorted({finger.gate for finger in group})


# stages and blocks

def test_xor2_is_two_stages_in_one_block(limits):
    # the design from before the leakage study, every device at 0.15 um
    _, fingers = fingers_of("sa_xor2_before_1", limits, BEFORE)
    assert sorted(gates(group) for group in stages(fingers)) == [["A", "B"], ["A", "B", "inor"]]
    assert [len(group) for group in blocks(fingers)] == [10]


def test_cmpgt_blocks_keep_driven_nets_inside(limits):
    _, fingers = fingers_of("sa_cmpgt_1", limits)
    found = sorted(gates(group) for group in blocks(fingers))
    # the inverters join the stages they drive or are driven by, so eqb and gtb stay inside
    assert found == [["A", "B", "inor"], ["A", "EQ_in", "GT_in", "gtb", "x"], ["EQ_in", "eqb", "x"]]


@pytest.mark.parametrize("most", [4, 6, 9, 12])
def test_blocks_never_pass_the_limit(limits, most):
    _, fingers = fingers_of("sa_cmpgt_1", limits)
    found = blocks(fingers, most)
    assert all(len(group) <= max(most, max(len(stage) for stage in stages(fingers))) for group in found)
    assert sorted(finger.name for group in found for finger in group) == sorted(f.name for f in fingers)


def test_unrelated_stages_stay_apart(limits):
    _, fingers = fingers_of("sa_eq2_1", limits)
    found = sorted(gates(group) for group in blocks(fingers))
    assert found == [["A0", "B0", "inor0"], ["A1", "B1", "inor1"], ["x0", "x1"]]


# block subcircuits

def test_block_ports_are_the_cell_ports_used_and_the_shared_nets(limits):
    cell, fingers = fingers_of("sa_cmpgt_1", limits)
    parts = compose.block_subckts(cell, blocks(fingers))
    ports = {tuple(gates_of) for gates_of in ([p for p in part.ports if not p.startswith("V")] for part in parts)}
    assert ports == {("A", "B", "x"), ("EQ_in", "EQ_out", "x"), ("EQ_in", "GT_in", "A", "GT_out", "x")}
    for part in parts:
        assert part.ports[-4:] == ["VGND", "VNB", "VPB", "VPWR"]
        assert set(part.pininfo) == set(part.ports)


def test_shared_net_is_an_output_only_where_it_is_driven(limits):
    cell, fingers = fingers_of("sa_cmpgt_1", limits)
    parts = compose.block_subckts(cell, blocks(fingers))
    senses = sorted(part.pininfo["x"] for part in parts)
    assert senses == ["I", "I", "O"]


# placing a built block

def piece(width=1000):
    return compose.Piece(
        width=width,
        shapes=[Shape("li1", Rect(100, 0, 300, 50), "a")],
        wires=[Shape("met1", Rect(600, 10, 700, 20), "b")],
        terminals=[Terminal("a", Rect(100, 0, 300, 50), "pad", 200)],
        access=[router.Access("a", 200, 510)],
        channels=[("g", Rect(400, 0, 550, 420))],
        gate_xs=[475], columns=["g1", "g2"],
        fingers=[("MN1.0", Rect(400, 0, 550, 420))])


def test_placed_as_drawn():
    placed = piece().placed(2000, False)
    assert placed.shapes[0].rect == Rect(2100, 0, 2300, 50)
    assert placed.access[0].x == 2200
    assert placed.columns == ["g1", "g2"]


def test_placed_mirrored():
    placed = piece().placed(2000, True)
    assert placed.shapes[0].rect == Rect(2700, 0, 2900, 50)
    assert placed.wires[0].rect == Rect(2300, 10, 2400, 20)
    assert placed.terminals[0].x == 2800 and placed.terminals[0].rect == Rect(2700, 0, 2900, 50)
    assert placed.access[0].x == 2800 and placed.access[0].y == 510
    assert placed.channels[0][1] == Rect(2450, 0, 2600, 420)
    assert placed.gate_xs == [2525]
    assert placed.columns == ["g2", "g1"]
    assert placed.fingers == [("MN1.0", Rect(2450, 0, 2600, 420))]


def test_wiring_counts_only_nets_between_blocks():
    left, right = piece(), piece()
    assert compose.wiring([left, right], (0, 1), (False, False), {"a"}) == 1000
    assert compose.wiring([left, right], (0, 1), (False, False), {"b"}) == 0


def test_wiring_prefers_facing_access_points_in_both_orders():
    near, far = piece(), piece()
    facing = compose.wiring([near, far], (0, 1), (True, False), {"a"})
    apart = compose.wiring([near, far], (0, 1), (False, True), {"a"})
    assert facing < apart
    assert compose.wiring([near, far], (1, 0), (True, False), {"a"}) == facing
