"""The router's Elmore report: the RC network of a drawn net, the capacitance model and the CSV."""

import csv
import math
import shutil
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from sameheightsynth import cli, elmore, rules
from sameheightsynth.devices import Drawing, Shape
from sameheightsynth.folder import Finger
from sameheightsynth.geometry import Rect
from sameheightsynth.netlist import Device, Subckt, read_cell
from sameheightsynth.router import Access

ROOT = Path(__file__).resolve().parents[1]
CELLS = ("sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1")
# F per um of width by gate length (nm), as gate_capacitance.load gives them
GATE = {"nfet_01v8": {150: 1.2572e-15, 250: 1.8808e-15}, "pfet_01v8_hvt": {150: 1.0030e-15, 250: 1.3999e-15}}


@pytest.fixture(scope="module")
def parasitics():
    return elmore.Parasitics.from_rules(rules.load())


@dataclass
class Tech:
    pad_centre_y: int = 1160
    licon: int = 170


@dataclass
class FakeCell:
    name: str
    subckt: Subckt
    drawing: Drawing
    access: list
    tech: Tech = field(default_factory=Tech)

    @property
    def shapes(self):
        return self.drawing.shapes


# A two-segment input net: li1 from the pin at x 85 to a poly contact at x 2085, then poly down to
# the middle of one nfet channel.
LI = Rect(0, 1075, 2170, 1245)
POLY = Rect(2010, 105, 2160, 1295)
CHANNEL = Rect(2010, 235, 2160, 655)
LICON = Rect(2000, 1075, 2170, 1245)


def two_segment_cell(length=150):
    finger = Finger("MN1", 0, "nfet", "A", "Y", "VGND", "VNB", 420, length)
    device = Device("MN1", "nfet_01v8", "nfet", "Y", "A", "VGND", "VNB", 0.42, length / 1000)
    subckt = Subckt("two_segment", ["A", "VGND", "VNB", "VPB", "VPWR", "Y"], {"A": "I", "Y": "O"}, [device])
    drawing = Drawing("two_segment", 2300)
    drawing.shapes = [Shape("li1", LI, "A"), Shape("poly", POLY, "A"), Shape("licon1", LICON, "A")]
    drawing.fingers = [(finger, CHANNEL)]
    return FakeCell("two_segment", subckt, drawing, [Access("A", 85, 1160)])


def by_hand(li_c, poly_c, sheet_li=12.8, sheet_poly=48.2, contact=152.0, gate=GATE["nfet_01v8"][150] * 0.42):
    """First moment at the gate, each resistance times all the capacitance beyond it.

    The li1 is three mesh cells (under the pin, between, under the contact) 85, 1085 and 2085 nm
    along, holding the li1 capacitance by area. The poly column is one slab from the contact at
    y 1160 to the middle of the channel at y 445, whose capacitance is shared at the midpoint
    between them (802.5 nm) of its 105 to 1295 nm length."""
    li = [li_c * 170 / 2170, li_c * 1830 / 2170, li_c * 170 / 2170]
    poly_contact = poly_c * (1295 - 802.5) / 1190
    poly_gate = poly_c * (802.5 - 105) / 1190
    return (sheet_li * 1000 / 170 * (li[1] + li[2] + poly_c + gate)
            + sheet_li * 1000 / 170 * (li[2] + poly_c + gate)
            + contact * (poly_c + gate)
            + sheet_poly * (1160 - 445) / 150 * (poly_gate + gate))


def test_two_segment_net_by_hand(parasitics):
    caps = {("A", "li1"): 0.3e-15, ("A", "poly"): 0.2e-15}
    delay = elmore.net_delay(two_segment_cell(), "A", "input", parasitics, GATE, caps)
    (sink,) = delay.sinks
    assert (delay.source, sink.name, sink.kind) == ("pin", "MN1.0:g", "gate")
    hand = by_hand(0.3e-15, 0.2e-15)
    assert sink.elmore == pytest.approx(hand, rel=1e-9, abs=0)
    # 75.29 ohm of li1 x 1.005 fF, 75.29 ohm x 0.752 fF, 152 ohm of contact x 0.728 fF and
    # 229.75 ohm of poly x 0.645 fF
    assert hand == pytest.approx(0.3911e-12, rel=1e-3, abs=0)
    assert delay.wire_c == pytest.approx(0.5e-15, rel=1e-9, abs=0)
    assert delay.load_c == pytest.approx(0.5e-15 + GATE["nfet_01v8"][150] * 0.42, rel=1e-9, abs=0)
    # two li1 steps, the contact and the poly slab in series
    assert sink.resistance == pytest.approx(2 * 12.8 * 1000 / 170 + 152 + 48.2 * 715 / 150, rel=1e-9, abs=0)


def test_two_segment_net_catches_twice_the_resistance_or_capacitance(parasitics):
    caps = {("A", "li1"): 0.3e-15, ("A", "poly"): 0.2e-15}
    (sink,) = elmore.net_delay(two_segment_cell(), "A", "input", parasitics, GATE, caps).sinks
    doubled_r = by_hand(0.3e-15, 0.2e-15, sheet_li=25.6, sheet_poly=96.4, contact=304.0)
    doubled_gates = {model: {length: 2 * value for length, value in table.items()} for model, table in GATE.items()}
    doubled_wires = {key: 2 * value for key, value in caps.items()}
    doubled_c = elmore.net_delay(two_segment_cell(), "A", "input", parasitics, doubled_gates,
                                 doubled_wires).sinks[0].elmore
    assert doubled_r / sink.elmore == pytest.approx(2.0, rel=1e-6)
    assert doubled_c / sink.elmore == pytest.approx(2.0, rel=1e-6)


# A pfet stack node n, drawn left to right as in sa_xor2_1: an island with a contact, the twin
# fingers MPc.1 and MPc.0 (0.25 um, X beyond them), a second island with a contact, and MPr.0
# (0.15 um) from n to VPWR. One straight li1 wire joins the two contacts.
def stack_node_cell(mirrored=False):
    def place(x0, y0, x1, y1):
        return Rect(1490 - x1, y0, 1490 - x0, y1) if mirrored else Rect(x0, y0, x1, y1)

    fingers = [(Finger("MPc", 1, "pfet", "C", "n", "X", "VPB", 1000, 250), place(280, 1485, 530, 2485)),
               (Finger("MPc", 0, "pfet", "C", "n", "X", "VPB", 1000, 250), place(810, 1485, 1060, 2485)),
               (Finger("MPr", 0, "pfet", "R", "VPWR", "n", "VPB", 1000, 150), place(1340, 1485, 1490, 2485))]
    devices = [Device("MPc", "pfet_01v8_hvt", "pfet", "n", "C", "X", "VPB", 2.0, 0.25),
               Device("MPr", "pfet_01v8_hvt", "pfet", "VPWR", "R", "n", "VPB", 1.0, 0.15)]
    subckt = Subckt("stack_node", ["C", "R", "VGND", "VNB", "VPB", "VPWR", "X"], {"C": "I", "R": "I", "X": "O"},
                    devices)
    drawing = Drawing("stack_node", 1600)
    drawing.shapes = [Shape("diff", place(0, 1485, 280, 2485), "n"), Shape("diff", place(1060, 1485, 1340, 2485), "n"),
                      Shape("licon1", place(55, 2210, 225, 2380), "n"), Shape("licon1", place(1115, 2210, 1285, 2380), "n"),
                      Shape("li1", place(55, 2210, 1285, 2380), "n")]
    drawing.fingers = fingers
    return FakeCell("stack_node", subckt, drawing, [])


@pytest.mark.parametrize("mirrored", [False, True])
def test_stack_node_is_timed_from_its_rail_finger(parasitics, mirrored):
    delay = elmore.net_delay(stack_node_cell(mirrored), "n", "internal", parasitics, GATE, {})
    ohms = {sink.name: sink.resistance for sink in delay.sinks}
    assert delay.source == "MPr.0:s"
    # MPc.0 shares the island of MPr.0, 140 nm of 1 um wide pdiff each side of its contact
    shared = 2 * 197.0 * 140 / 1000
    assert shared == pytest.approx(55.16, abs=0.01)
    assert ohms["MPc.0:d"] == pytest.approx(shared, rel=1e-9, abs=0)
    # its twin is across both contacts and 1060 nm of li1, contact middle to contact middle
    assert ohms["MPc.1:d"] == pytest.approx(shared + 2 * 585.0 + 12.8 * 1060 / 170, rel=1e-9, abs=0)


def test_swapped_source_and_sink_differs():
    network = elmore.Network()
    network.resistor("pin", "end", 1000.0)
    network.capacitor("pin", 0.1e-15)
    network.capacitor("end", 2e-15)
    forward = network.moments("pin")["end"]
    backward = network.moments("end")["pin"]
    assert forward == pytest.approx(2e-12, rel=1e-9, abs=0)
    assert backward == pytest.approx(0.1e-12, rel=1e-9, abs=0)


def test_resistance_in_both_directions_and_through_parallel_paths():
    network = elmore.Network()
    network.resistor("pin", "mid", 300.0)
    network.resistor("mid", "end", 200.0)
    network.resistor("mid", "end", 200.0)
    network.capacitor("end", 1e-15)
    assert network.resistances("pin")["end"] == pytest.approx(400.0, rel=1e-12, abs=0)
    assert network.resistances("end")["pin"] == pytest.approx(400.0, rel=1e-12, abs=0)
    assert network.resistances("pin")["pin"] == 0


def test_network_off_the_source_fails():
    network = elmore.Network()
    network.resistor("a", "b", 10.0)
    network.capacitor("c", 1e-15)
    with pytest.raises(elmore.ElmoreError, match="no path from the source"):
        network.moments("a")
    with pytest.raises(elmore.ElmoreError, match="no path from the source"):
        network.resistances("a")


def test_overlapping_rectangles_are_not_parallel_resistors(parasitics):
    cell = two_segment_cell()
    # the li1 drawn as two rectangles overlapping by half, as the router's wire steps do
    cell.drawing.shapes[0:1] = [Shape("li1", Rect(0, 1075, 1600, 1245), "A"), Shape("li1", Rect(800, 1075, 2170, 1245), "A")]
    caps = {("A", "li1"): 0.3e-15, ("A", "poly"): 0.2e-15}
    (sink,) = elmore.net_delay(cell, "A", "input", parasitics, GATE, caps).sinks
    assert sink.elmore == pytest.approx(by_hand(0.3e-15, 0.2e-15), rel=1e-9, abs=0)


def test_port_without_access_point_fails(parasitics):
    cell = two_segment_cell()
    cell.access = []
    with pytest.raises(elmore.ElmoreError, match="port A has no access point"):
        elmore.net_delay(cell, "A", "input", parasitics, GATE, {})


def test_unknown_gate_model_fails(parasitics):
    with pytest.raises(elmore.ElmoreError, match="no gate capacitance for nfet_01v8$"):
        elmore.net_delay(two_segment_cell(), "A", "input", parasitics, {"pfet_01v8_hvt": {150: 1e-15}}, {})


def test_longer_finger_takes_its_own_gate_capacitance(parasitics):
    # the drawing keeps its 0.15 um channel, so that only the gate capacitance moves
    caps = {("A", "li1"): 0.3e-15, ("A", "poly"): 0.2e-15}
    delay = elmore.net_delay(two_segment_cell(250), "A", "input", parasitics, GATE, caps)
    (sink,) = delay.sinks
    assert (sink.width_um, sink.gate_c) == (0.42, GATE["nfet_01v8"][250] * 0.42)
    assert sink.gate_c == pytest.approx(0.7899e-15, rel=1e-4, abs=0)
    assert sink.elmore == pytest.approx(by_hand(0.3e-15, 0.2e-15, gate=GATE["nfet_01v8"][250] * 0.42), rel=1e-9, abs=0)
    assert delay.load_c == pytest.approx(0.5e-15 + 0.7899e-15, rel=1e-4, abs=0)
    shorter = elmore.net_delay(two_segment_cell(150), "A", "input", parasitics, GATE, caps).sinks[0]
    assert sink.elmore > shorter.elmore


@pytest.mark.parametrize("length", [200, 245, 255])
def test_length_missing_from_the_table_is_a_problem_row(parasitics, length):
    with pytest.raises(elmore.ElmoreError, match=rf"two_segment: no gate capacitance for nfet_01v8 at L = "
                                                 rf"{length / 1000:g} um \(the gate of MN1.0\), which is measured at "
                                                 rf"0.15, 0.25 um"):
        elmore.net_delay(two_segment_cell(length), "A", "input", parasitics, GATE, {})
    rows = list(csv.DictReader(elmore.csv_text(elmore.report(two_segment_cell(length), parasitics, GATE)).splitlines()))
    assert rows[0]["net"] == "A" and rows[0]["elmore_s"] == "" and rows[0]["gate_c_f"] == ""
    assert f"at L = {length / 1000:g} um" in rows[0]["problem"]


def test_stray_metal_fails(parasitics):
    cell = two_segment_cell()
    cell.drawing.shapes.append(Shape("li1", Rect(5000, 0, 5170, 400), "A"))
    with pytest.raises(elmore.ElmoreError, match="no path from the source"):
        elmore.net_delay(cell, "A", "input", parasitics, GATE, {("A", "li1"): 1e-15})


def test_stray_poly_fails(parasitics):
    cell = two_segment_cell()
    cell.drawing.shapes.append(Shape("poly", Rect(5000, 0, 5150, 400), "A"))
    with pytest.raises(elmore.ElmoreError, match="poly at .* joins nothing"):
        elmore.net_delay(cell, "A", "input", parasitics, GATE, {("A", "poly"): 1e-15})


def test_net_that_cannot_be_modelled_is_written_with_its_reason(parasitics):
    # the output Y has no metal at all, as in a broken layout that LVS must still see
    delays = elmore.report(two_segment_cell(), parasitics, GATE)
    rows = list(csv.DictReader(elmore.csv_text(delays).splitlines()))
    assert [(row["net"], row["problem"]) for row in rows] == [
        ("A", ""), ("Y", "two_segment: port Y has no access point")]


def test_missing_parasitic_fails(tmp_path):
    table = (ROOT / "rules/sky130.toml").read_text()
    start = table.index('[parasitic."li1.sidewall_cap"]')
    end = table.index("[parasitic.", start + 10)
    path = tmp_path / "rules.toml"
    path.write_text(table[:start] + table[end:])
    with pytest.raises(KeyError, match="li1.sidewall_cap"):
        elmore.Parasitics.from_rules(rules.load(path))


# capacitance model

def lone_cell(shapes):
    subckt = Subckt("lone", ["VGND", "VNB", "VPB", "VPWR"], {}, [])
    drawing = Drawing("lone", 20000)
    drawing.shapes = shapes
    return FakeCell("lone", subckt, drawing, [])


def fraction(per_length_af, distance_um):
    return 0.6366 * math.atan(0.02 * per_length_af * distance_um)


def test_lone_wire_sees_only_the_substrate(parasitics):
    caps = elmore.capacitances(lone_cell([Shape("li1", Rect(0, 0, 4000, 170), "a")]), parasitics)
    hand = (36.99 * 4.0 * 0.17 + 40.7 * 2 * (4.0 + 0.17) * fraction(40.7, 8.0)) * 1e-18
    assert caps[("a", "li1")] == pytest.approx(hand, rel=1e-3, abs=0)


def test_parallel_wires_couple_by_their_spacing(parasitics):
    spacing = 0.2
    shapes = [Shape("li1", Rect(0, 0, 4000, 170), "a"), Shape("li1", Rect(0, 370, 4000, 540), "b")]
    caps = elmore.capacitances(lone_cell(shapes), parasitics)
    area = 36.99 * 4.0 * 0.17
    outer = 40.7 * (4.0 + 2 * 0.17) * fraction(40.7, 8.0)
    facing = 40.7 * 4.0 * fraction(40.7, spacing)
    sidewall = 25.5 * 4.0 / (spacing + 0.14)
    hand = (area + outer + facing + sidewall) * 1e-18
    assert caps[("a", "li1")] == pytest.approx(hand, rel=1e-3, abs=0)
    assert caps[("b", "li1")] == pytest.approx(hand, rel=1e-3, abs=0)


def test_nearer_neighbour_couples_more(parasitics):
    near = elmore.capacitances(lone_cell([Shape("li1", Rect(0, 0, 4000, 170), "a"),
                                          Shape("li1", Rect(0, 340, 4000, 510), "b")]), parasitics)
    far = elmore.capacitances(lone_cell([Shape("li1", Rect(0, 0, 4000, 170), "b"),
                                         Shape("li1", Rect(0, 1170, 4000, 1340), "a")]), parasitics)
    assert near[("a", "li1")] > far[("a", "li1")] * 1.2


def test_wire_over_poly_takes_the_overlap(parasitics):
    # li1 wholly over a wider poly plate of another net
    shapes = [Shape("li1", Rect(1000, 1000, 3000, 1170), "a"), Shape("poly", Rect(0, 0, 4000, 2170), "b")]
    caps = elmore.capacitances(lone_cell(shapes), parasitics)
    area = 94.16 * 2.0 * 0.17
    edges = [(2.0, 1.0), (2.0, 1.0), (0.17, 1.0), (0.17, 1.0)]
    fringe = 0.0
    for length, to_edge in edges:
        fringe += 51.85 * length * fraction(51.85, to_edge)
        fringe += 40.7 * length * max(fraction(40.7, 8.0) - fraction(40.7, to_edge), 0.0)
    assert caps[("a", "li1")] == pytest.approx((area + fringe) * 1e-18, rel=1e-3, abs=0)
    coupled = 94.16 * 2.0 * 0.17 + sum(51.85 * length * fraction(51.85, to_edge) for length, to_edge in edges)
    poly_alone = 106.13 * 4.0 * 2.17 + 55.27 * 2 * (4.0 + 2.17) * fraction(55.27, 8.0)
    assert caps[("b", "poly")] == pytest.approx((poly_alone + coupled) * 1e-18, rel=1e-3, abs=0)


# the report of the built cells

def report_rows(cell):
    path = ROOT / "build/reports" / f"{cell}.elmore.csv"
    if not path.is_file():
        pytest.fail(f"{path} is missing (`make library` builds it before the tests)", pytrace=False)
    with path.open() as handle:
        return list(csv.DictReader(handle))


@pytest.mark.parametrize("cell", CELLS)
def test_report_lists_every_net_and_gate(cell):
    rows = report_rows(cell)
    subckt = read_cell(ROOT / "cells" / f"{cell}.cdl")
    nets = {row["net"] for row in rows}
    assert nets == subckt.nets() - {"VGND", "VNB", "VPB", "VPWR"}
    for device in subckt.devices:
        gates = [row for row in rows if row["sink"] == f"{device.name}.0:g"]
        assert len(gates) == 1 and gates[0]["net"] == device.gate
    for row in rows:
        if row["role"] == "diffusion":
            assert row["elmore_s"] == ""
            continue
        assert float(row["elmore_s"]) > 0 or row["sink_kind"] != "gate"
        assert float(row["resistance_ohm"]) > 0
        assert float(row["load_c_f"]) >= float(row["wire_c_f"]) > 0
        assert (row["source"] == "pin") == (row["role"] == "input")


def test_build_stops_without_gate_capacitance(tmp_path, capsys):
    strength = ROOT / "build/strength.json"
    if not strength.is_file():
        pytest.fail(f"{strength} is missing (`make library` builds it before the tests)", pytrace=False)
    shutil.copy(strength, tmp_path / "strength.json")
    assert cli.main(["build", str(ROOT / "cells" / "sa_xor2_1.cdl"), "--out", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "gate_capacitance.json: cannot read" in error and "run make gate-capacitance" in error
    assert not (tmp_path / "gds").exists()


def test_wire_split_by_a_notch_keeps_its_resistance(parasitics):
    # the li1 of the two-segment net with a 15 nm notch in one corner, as the router's steps leave
    # them: the notch must not halve the wire's cross-section along its length
    cell = two_segment_cell()
    cell.drawing.shapes[0:1] = [Shape("li1", Rect(0, 1075, 2170, 1160), "A"), Shape("li1", Rect(15, 1160, 2170, 1245), "A")]
    caps = {("A", "li1"): 0.3e-15, ("A", "poly"): 0.2e-15}
    (sink,) = elmore.net_delay(cell, "A", "input", parasitics, GATE, caps).sinks
    assert sink.elmore == pytest.approx(by_hand(0.3e-15, 0.2e-15), rel=0.02, abs=0)


def test_vertical_wire_keeps_its_length(parasitics):
    network = elmore.Network()
    ends = [Rect(0, 0, 170, 170), Rect(0, 1830, 170, 2000)]
    mesh = elmore.Mesh("li1", [Rect(0, 0, 170, 1000), Rect(0, 1000, 170, 2000)], ends)
    mesh.lay(network, 12.8, 0.0)
    top, bottom = mesh.at(85, 1915), mesh.at(85, 85)
    network.capacitor(top, 1e-15)
    # 12.8 ohm/sq over (2000 - 85 - 85) / 170 squares from middle to middle of the end cells
    assert network.moments(bottom)[top] == pytest.approx(12.8 * 1830 / 170 * 1e-15, rel=1e-6, abs=0)
