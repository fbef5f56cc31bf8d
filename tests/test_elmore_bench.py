"""The elmore bench: reading, matching, figures, ngspice output, and small ngspice runs of hand-made nets."""

import csv
import re
import shutil
import sys
from pathlib import Path

import numpy
import pytest

from sameheightsynth.folder import Finger

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/elmore"
sys.path.insert(0, str(ROOT / "benches"))

import elmore  # noqa: E402
from elmore import BenchError  # noqa: E402

LOW, HIGH, SMALL_LIMIT = 0.75, 1.33, 0.05
BANDS = {"ratio": (LOW, HIGH), "cap": (LOW, HIGH)}
NETLIST = CASES / "case_nand2.spice"
REPORT = CASES / "case_nand2.elmore.csv"
GATES = CASES / "gate_capacitance.json"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")

# First moments of case_nand2 (ps), worked out from its extraction with 1.5 fF/um of nfet gate
# and 1.3 fF/um of pfet gate. Net A from its pin: A__n1 carries 1.0 fF of wire and MPa's 1.3 fF,
# A__t1 0.5 fF of wire and MNa's 0.63 fF, so A__n1 = 1 kohm * 3.43 fF = 3.43 ps and
# A__t1 = 3.43 ps + 2 kohm * 1.13 fF = 5.69 ps. Net B from its pin: B__t0 = 10 ohm * 0.63 fF,
# B__n0 = 50 ohm * (0.2 + 2 * 1.3) fF = 0.14 ps, B__t1 = 0.14 + 100 ohm * 1.3 fF and
# B__t2 = 0.14 + 300 ohm * 1.3 fF. Net Y from MNa's drain Y__t0, 3.4 fF in all:
# Y__n0 = 100 ohm * 3.4 fF = 0.34 ps, pin Y = 0.34 + 150 ohm * 0.5 fF,
# Y__n1 = 0.34 + 2 kohm * 0.4 fF = 1.14 ps, Y__t1 = 1.14 + 400 ohm * 0.1 fF, Y__t2 = 1.14 and
# Y__t3 = 1.14 + 250 ohm * 0.1 fF. Net nst from X0's source: nst__t1 = 40 ohm * 0.1 fF.
BY_HAND = {
    ("A", "MPa.0:g"): 3.43, ("A", "MNa.0:g"): 5.69,
    ("B", "MNb.0:g"): 0.0063, ("B", "MPb.0:g"): 0.27, ("B", "MPb.1:g"): 0.53,
    ("Y", "pin"): 0.415, ("Y", "MPa.0:d"): 1.18, ("Y", "MPb.1:d"): 1.14, ("Y", "MPb.0:d"): 1.165,
}
NST_MOMENT = 0.004

# Resistance from the source (ohm) along the same extraction: A__t1 = 1 k + 2 k, B__t2 = 50 + 300,
# Y__t1 = 100 + 2 k + 400 and pin Y = 100 + 150.
BY_HAND_OHMS = {
    ("A", "MPa.0:g"): 1000, ("A", "MNa.0:g"): 3000,
    ("B", "MNb.0:g"): 10, ("B", "MPb.0:g"): 150, ("B", "MPb.1:g"): 350,
    ("Y", "pin"): 250, ("Y", "MPa.0:d"): 2500, ("Y", "MPb.1:d"): 2150, ("Y", "MPb.0:d"): 2350,
}


@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    for name in ("template/sky130_hd.toml", "rules/sky130.toml"):
        (root / name).parent.mkdir()
        shutil.copy(ROOT / name, root / name)
    return root


@pytest.fixture
def no_ngspice(monkeypatch):
    monkeypatch.setattr(elmore, "run_ngspice", lambda deck, folder, name: pytest.fail("ngspice was started"))


def settings(folder, netlist=NETLIST):
    run = folder / "run"
    run.mkdir(exist_ok=True)
    return {"SIGNOFF_DIR": str(run), "SIGNOFF_NETLIST": str(netlist)}


def bench(project, folder, report=None, netlist=NETLIST, gates=GATES):
    """Exit status of the command on case_nand2, with the report text given or the good one."""
    reports = folder / "reports"
    reports.mkdir(exist_ok=True)
    (reports / "case_nand2.elmore.csv").write_text(REPORT.read_text() if report is None else report)
    arguments = ["case_nand2", "--root", str(project), "--reports", str(reports), "--gate-capacitance", str(gates)]
    return elmore.main(arguments, settings(folder, netlist))


def changed(text, old, new, count=1):
    assert text.count(old) == count
    return text.replace(old, new)


def changed_file(folder, path, old, new):
    target = folder / path.name
    target.write_text(changed(path.read_text(), old, new))
    return target


def figures(text):
    return {match[1]: match[2] for match in map(FIGURE.match, text.splitlines()) if match}


def sink_moments(folder, column="ngspice_s", scale=1e12):
    with (folder / "run/elmore_case_nand2.csv").open() as table:
        return {(row["net"], row["sink"]): float(row[column]) * scale for row in csv.DictReader(table)}


def with_column(text, column, change):
    """The report with one numeric column of every sink row changed."""
    rows = list(csv.reader(text.splitlines()))
    position = rows[0].index(column)
    for row in rows[1:]:
        if row[position]:
            row[position] = change(row[position])
    return "\n".join(",".join(row) for row in rows) + "\n"


def result(router_ps, moment_ps, net="A", sink="MNa.0:g"):
    return elmore.SinkResult(net, sink, "X0 gate", router_ps * 1e-12, moment_ps * 1e-12)


# hand-worked nets against ngspice

def test_two_segment_net_by_hand(project):
    extraction = elmore.read_extracted(NETLIST)["case_nand2"]
    report = elmore.read_report(REPORT)
    subckt, fingers = elmore.cell_fingers(project, "case_nand2")
    gates = elmore.read_gate_capacitance(GATES)
    wired = elmore.plan_wired("case_nand2", report["A"], extraction, subckt, fingers, gates)
    assert wired.deck.source == "A" and wired.deck.probes == ["A__n1", "A__t1"]
    run = project / "run"
    run.mkdir()
    moments = elmore.simulate("case_nand2", [wired.deck], elmore.spice_options(project / "signoff/cells.toml"), run)
    assert moments[0]["A__n1"] == pytest.approx(3.43e-12, rel=0.01, abs=0)
    assert moments[0]["A__t1"] == pytest.approx(5.69e-12, rel=0.01, abs=0)


def test_command_on_the_hand_made_cell(project, tmp_path, capsys):
    assert bench(project, tmp_path) == 0
    text = capsys.readouterr().out
    found = sink_moments(tmp_path)
    assert set(found) == set(BY_HAND)
    for key, moment in BY_HAND.items():
        # B__t0 settles within a few steps of its net's run, so its moment is held to 0.1 fs instead
        assert found[key] == pytest.approx(moment, rel=0.01, abs=1e-4 if moment < 0.01 else 0), key
    values = figures(text)
    assert abs(float(values["case_nand2_ratio"]) - 1) < 0.01
    assert values["case_nand2_cap_ratio"] == "1.000000"
    assert float(values["case_nand2_small_error_ps"]) == pytest.approx(NST_MOMENT, rel=0.01)
    assert "case_nand2 net Y (output) from MNa.0:d (X0 drain):" in text
    assert "case_nand2 net nst (diffusion) from X0 source:" in text
    assert values["case_nand2_r_ratio"] == "1.000000"
    assert [line.split(" = ")[0] for line in text.splitlines() if " = " in line] == [
        "case_nand2_ratio", "case_nand2_cap_ratio", "case_nand2_small_error_ps", "case_nand2_r_ratio"]


def test_extracted_resistance_by_hand(project, tmp_path, capsys):
    assert bench(project, tmp_path) == 0
    assert sink_moments(tmp_path, "extracted_ohm", 1) == pytest.approx(BY_HAND_OHMS, rel=1e-9, abs=0)
    assert sink_moments(tmp_path, "router_ohm", 1) == BY_HAND_OHMS


def test_resistance_of_a_mesh_by_hand():
    # 100 ohm from the source to each end of a 300 ohm bridge, and 200 ohm on to the far node from
    # both ends: by symmetry no current crosses the bridge, so the far node sees (100 + 200) / 2
    ends = [("S", "a", 100), ("S", "b", 100), ("a", "b", 300), ("a", "f", 200), ("b", "f", 200)]
    resistors = [elmore.Element(f"R{number}", (first, second), ohms, number)
                 for number, (first, second, ohms) in enumerate(ends)]
    deck = elmore.NetDeck("n", ["S", "a", "b", "f"], resistors, [], [], "S", ["a", "f"], 0, 0, 0)
    found = elmore.effective_resistances(deck)
    # node a has no such symmetry, so it is held to the nodal equations written out here
    conductance = numpy.array([[1 / 100 + 1 / 300 + 1 / 200, -1 / 300, -1 / 200],
                               [-1 / 300, 1 / 100 + 1 / 300 + 1 / 200, -1 / 200],
                               [-1 / 200, -1 / 200, 2 / 200]])
    expected = numpy.diag(numpy.linalg.inv(conductance))
    assert found == pytest.approx({"a": expected[0], "f": expected[2]}, rel=1e-12, abs=0)
    assert found["f"] == pytest.approx(150, rel=1e-12, abs=0)


def test_twice_the_router_resistance_leaves_the_resistance_band(project, tmp_path, capsys):
    doubled = with_column(REPORT.read_text(), "resistance_ohm", lambda value: f"{2 * float(value):.6g}")
    assert bench(project, tmp_path, doubled) == 0
    out = capsys.readouterr().out
    values = figures(out)
    assert float(values["case_nand2_r_ratio"]) == pytest.approx(2, rel=1e-9)
    assert abs(float(values["case_nand2_ratio"]) - 1) < 0.01


@pytest.mark.parametrize("scale, inside", [(0.751, True), (1.329, True), (0.749, False), (1.331, False)])
def test_resistance_ratio_at_the_band(scale, inside):
    results = [elmore.SinkResult("A", "MNa.0:g", "X0 gate", 1e-12, 1e-12, scale * 1000, 1000),
               elmore.SinkResult("A", "MPa.0:g", "X2 gate", 1e-12, 1e-12, 1000, 1000)]
    chosen, ratio = elmore.resistance_figure("cell", results, BANDS["ratio"])
    assert chosen.sink == "MNa.0:g" and ratio == pytest.approx(scale)
    assert (LOW <= ratio <= HIGH) == inside


@pytest.mark.parametrize("first", [0.8, 1.2])
def test_farthest_resistance_ratio_in_both_orders(first):
    results = [elmore.SinkResult("A", "MNa.0:g", "X0 gate", 1e-12, 1e-12, first * 100, 100),
               elmore.SinkResult("A", "MPa.0:g", "X2 gate", 1e-12, 1e-12, (2 - first) * 100, 100)]
    chosen, ratio = elmore.resistance_figure("cell", results, BANDS["ratio"])
    assert ratio == pytest.approx(0.8) and chosen.sink == ("MNa.0:g" if first == 0.8 else "MPa.0:g")


@pytest.mark.parametrize("router, extracted, phrase", [
    (None, 100.0, r"no resistance to compare"), (100.0, None, r"no resistance to compare"),
    (100.0, 0.0, r"0 ohm from the source, so no ratio is defined")])
def test_resistance_that_cannot_be_compared_fails(router, extracted, phrase):
    results = [elmore.SinkResult("A", "MNa.0:g", "X0 gate", 1e-12, 1e-12, router, extracted)]
    with pytest.raises(BenchError, match=phrase):
        elmore.resistance_figure("cell", results, BANDS["ratio"])


def test_resistance_of_a_node_off_the_source_fails():
    resistors = [elmore.Element("R0", ("S", "a"), 100.0, 1)]
    deck = elmore.NetDeck("n", ["S", "a", "b"], resistors, [], [], "S", ["a", "b"], 0, 0, 0)
    with pytest.raises(BenchError, match=r"net n: its resistors leave a node unjoined to the source"):
        elmore.effective_resistances(deck)


def test_twice_the_wire_resistance_leaves_the_band(project, tmp_path, capsys):
    # every moment is proportional to the resistances, so the router's figures double
    doubled = with_column(REPORT.read_text(), "elmore_s", lambda value: f"{2 * float(value):.6g}")
    doubled = with_column(doubled, "resistance_ohm", lambda value: f"{2 * float(value):.6g}")
    assert bench(project, tmp_path, doubled) == 0
    values = figures(capsys.readouterr().out)
    for figure in ("case_nand2_ratio", "case_nand2_r_ratio"):
        ratio = float(values[figure])
        assert ratio == pytest.approx(2, rel=0.01)
        assert not LOW <= ratio <= HIGH


def test_swapped_source_and_sink_leave_the_band(project, tmp_path, capsys):
    # driven from MPa's drain, the 3 fF near MNa's drain lies beyond the 2 kohm wire: the pin
    # sees 400 ohm * 3.3 fF + 2 kohm * 3.0 fF + 150 ohm * 0.5 fF = 7.395 ps against 0.415 ps
    text = changed(REPORT.read_text(), "Y,output,MNa.0:d,", "Y,output,MPa.0:d,", 4)
    text = changed(text, "Y,output,MPa.0:d,MPa.0:d,drain", "Y,output,MPa.0:d,MNa.0:d,drain")
    assert bench(project, tmp_path, text) == 0
    out = capsys.readouterr().out
    ratio = float(figures(out)["case_nand2_ratio"])
    assert ratio == pytest.approx(0.415 / 7.395, rel=0.01)
    assert not LOW <= ratio <= HIGH
    assert "case_nand2 farthest from 1: net Y sink pin (Y)," in out


def test_source_among_interchangeable_fingers_is_the_one_nearest_the_pin(project, tmp_path, capsys):
    # X3's source is 2.2 kohm from pin Y and X4's drain 2.4 kohm
    text = changed(REPORT.read_text(), "Y,output,MNa.0:d,", "Y,output,MPb.0:d,", 4)
    text = changed(text, "Y,output,MPb.0:d,MPb.0:d,drain", "Y,output,MPb.0:d,MNa.0:d,drain")
    assert bench(project, tmp_path, text) == 0
    assert "case_nand2 net Y (output) from MPb.0:d (X3 source):" in capsys.readouterr().out
    assert ("Y", "MPb.1:d") in sink_moments(tmp_path)


# interchangeable fingers are paired in ascending order of delay

def finger_group(router_figures, router_ohms=(100.0, 100.0)):
    devices = [elmore.Transistor(name, "VPWR", gate, "Y", "VPB", "sky130_fd_pr__pfet_01v8_hvt", 1.0, 0.15, 0)
               for name, gate in (("X3", "B__t1"), ("X4", "B__t2"))]
    sinks = [elmore.Sink(elmore.Terminal("MPb", index, "g"), "pfet_01v8_hvt", 1.0, figure, index, ohm)
             for index, (figure, ohm) in enumerate(zip(router_figures, router_ohms))]
    group = elmore.Group("gate", sinks, [elmore.Candidate(device, "g", device.gate) for device in devices])
    router = elmore.RouterNet("B", "input", 1, elmore.Terminal(None, None, "pin"), 2e-16, 3.43e-15, sinks)
    deck = elmore.NetDeck("B", [], [], [], [], "B", ["B__t1", "B__t2"], 1.0, 1.0, 1.0)
    return elmore.WiredNet(router, deck, None, [group], None)


@pytest.mark.parametrize("router_figures, pairs", [
    ((0.27e-12, 0.53e-12), {"MPb.0:g": "X3 gate", "MPb.1:g": "X4 gate"}),
    ((0.53e-12, 0.27e-12), {"MPb.1:g": "X3 gate", "MPb.0:g": "X4 gate"}),
])
@pytest.mark.parametrize("moments", [{"B__t1": 0.27e-12, "B__t2": 0.53e-12}, {"B__t2": 0.53e-12, "B__t1": 0.27e-12}])
def test_interchangeable_fingers_pair_by_delay(router_figures, pairs, moments):
    results = elmore.pair(finger_group(router_figures), moments, {"B__t1": 150.0, "B__t2": 350.0})
    assert {item.sink: item.extracted for item in results} == pairs
    assert all(item.router == item.moment for item in results)


def test_interchangeable_fingers_pair_by_delay_in_the_extraction():
    results = elmore.pair(finger_group((0.27e-12, 0.53e-12)), {"B__t1": 0.53e-12, "B__t2": 0.27e-12},
                          {"B__t1": 150.0, "B__t2": 350.0})
    assert {item.sink: item.extracted for item in results} == {"MPb.0:g": "X4 gate", "MPb.1:g": "X3 gate"}


@pytest.mark.parametrize("router_ohms, pairs", [
    ((150.0, 350.0), {"MPb.0:g": "X3 gate", "MPb.1:g": "X4 gate"}),
    ((350.0, 150.0), {"MPb.1:g": "X3 gate", "MPb.0:g": "X4 gate"}),
])
@pytest.mark.parametrize("ohms", [{"B__t1": 150.0, "B__t2": 350.0}, {"B__t2": 350.0, "B__t1": 150.0}])
def test_interchangeable_fingers_pair_by_resistance(router_ohms, pairs, ohms):
    # the delays may rank the twins the other way round
    group = finger_group((0.53e-12, 0.27e-12), router_ohms)
    results = elmore.pair(group, {"B__t1": 0.27e-12, "B__t2": 0.53e-12}, ohms, by="resistance")
    assert {item.sink: item.extracted for item in results} == pairs
    assert all(item.router_ohm == item.extracted_ohm for item in results)


def test_fingers_pair_by_a_known_figure_only():
    with pytest.raises(elmore.BenchError, match="cannot be paired by slew"):
        elmore.pair(finger_group((0.27e-12, 0.53e-12)), {"B__t1": 0.27e-12, "B__t2": 0.53e-12},
                    {"B__t1": 150.0, "B__t2": 350.0}, by="slew")


# figures, just inside and just past each limit

@pytest.mark.parametrize("ratio", [0.751, 1.329])
def test_ratio_inside_band(ratio):
    chosen = elmore.figures("cell", [result(ratio, 1.0), result(0.01, 0.01)], {"A": 1.0}, {}, BANDS)
    assert chosen.ratio == pytest.approx(ratio) and LOW <= chosen.ratio <= HIGH


@pytest.mark.parametrize("ratio", [0.749, 1.331])
def test_ratio_past_band(ratio):
    chosen = elmore.figures("cell", [result(ratio, 1.0), result(0.01, 0.01)], {"A": 1.0}, {}, BANDS)
    assert chosen.ratio == pytest.approx(ratio) and not LOW <= chosen.ratio <= HIGH


@pytest.mark.parametrize("router, extracted, inside", [
    (0.751e-15, 1e-15, True), (1.329e-15, 1e-15, True), (0.749e-15, 1e-15, False), (1.331e-15, 1e-15, False)])
def test_cap_ratio_at_the_band(router, extracted, inside):
    ratio = elmore.cap_ratio(router, extracted, "cell net A")
    chosen = elmore.figures("cell", [result(1.0, 1.0), result(0.01, 0.01)], {"A": ratio}, {}, BANDS)
    assert (LOW <= chosen.cap_ratio <= HIGH) == inside


@pytest.mark.parametrize("error, inside", [(0.0499, True), (0.0501, False)])
def test_small_error_at_the_limit(error, inside):
    chosen = elmore.figures("cell", [result(1.0, 1.0), result(0.02 + error, 0.02, sink="MNb.0:g")], {"A": 1.0}, {}, BANDS)
    assert chosen.small_error == pytest.approx(error)
    assert (chosen.small_error <= SMALL_LIMIT) == inside


@pytest.mark.parametrize("error, inside", [(0.0499, True), (0.0501, False)])
def test_diffusion_net_counts_as_small_error(error, inside):
    chosen = elmore.figures("cell", [result(1.0, 1.0)], {"A": 1.0}, {"nst": error}, BANDS)
    assert (chosen.small_error <= SMALL_LIMIT) == inside


def test_a_sink_of_exactly_the_threshold_is_judged_by_ratio():
    chosen = elmore.figures("cell", [result(0.2, 0.1), result(0.01, 0.01)], {"A": 1.0}, {}, BANDS)
    assert chosen.ratio == pytest.approx(2) and chosen.small_error == pytest.approx(0)


@pytest.mark.parametrize("first", [0.8, 1.2])
def test_farthest_ratio_in_both_orders(first):
    # 1 / 0.8 = 1.25 is farther from 1 than 1.2
    second = 2.0 - first
    sinks = [result(first, 1.0, sink="MNa.0:g"), result(second, 1.0, sink="MPa.0:g"), result(0.01, 0.01)]
    chosen = elmore.figures("cell", sinks, {"A": first, "B": second}, {}, BANDS)
    assert chosen.ratio == pytest.approx(0.8) and chosen.worst.sink == ("MNa.0:g" if first == 0.8 else "MPa.0:g")
    assert chosen.cap_ratio == pytest.approx(0.8) and chosen.cap_net == ("A" if first == 0.8 else "B")


@pytest.mark.parametrize("errors", [(0.03, 0.01), (0.01, 0.03)])
def test_largest_small_error_in_both_orders(errors):
    sinks = [result(1.0, 1.0)]
    sinks += [result(0.02 + error, 0.02, sink=f"M{index}.0:g") for index, error in enumerate(errors)]
    assert elmore.figures("cell", sinks, {"A": 1.0}, {}, BANDS).small_error == pytest.approx(0.03)
    assert elmore.figures("cell", [result(1.0, 1.0)], {"A": 1.0},
                          dict(zip(("n1", "n2"), errors)), BANDS).small_error == pytest.approx(0.03)


def test_zero_router_figure_is_the_farthest():
    chosen = elmore.figures("cell", [result(5.0, 1.0), result(0.0, 1.0, sink="pin"), result(0.01, 0.01)],
                            {"A": 1.0}, {}, BANDS)
    assert chosen.ratio == 0 and chosen.worst.sink == "pin"


def test_no_sink_over_the_threshold_fails():
    with pytest.raises(BenchError, match=r"no sink reached 0.1 ps in ngspice, so the ratio row cannot be judged"):
        elmore.figures("cell", [result(0.05, 0.0999)], {"A": 1.0}, {}, BANDS)


def test_no_small_sink_or_diffusion_net_fails():
    with pytest.raises(BenchError, match=r"so the small-error row cannot be judged"):
        elmore.figures("cell", [result(1.0, 1.0)], {"A": 1.0}, {}, BANDS)


@pytest.mark.parametrize("extracted", [0.0, -1e-16])
def test_no_extracted_capacitance_fails(extracted):
    with pytest.raises(BenchError, match=r"no ratio is defined"):
        elmore.cap_ratio(1e-15, extracted, "cell net A")


# faults of the extraction and of the report, found before ngspice starts

def without_lines(path, folder, pattern):
    lines = path.read_text().splitlines()
    kept = [line for line in lines if not re.match(pattern, line)]
    assert len(kept) < len(lines)
    target = folder / path.name
    target.write_text("\n".join(kept) + "\n")
    return target


def failure(capsys):
    captured = capsys.readouterr()
    assert captured.err.startswith("elmore: ") and not figures(captured.out)
    return captured.err


def test_net_without_extracted_resistor_fails(project, tmp_path, capsys, no_ngspice):
    netlist = without_lines(NETLIST, tmp_path, r"Rw[2-5] ")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert "case_nand2: net B has no extracted resistor" in failure(capsys)


def test_net_in_pieces_fails(project, tmp_path, capsys, no_ngspice):
    netlist = without_lines(NETLIST, tmp_path, r"Rw5 ")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert "extracted net B is in pieces: B__t2 is not joined to B by resistors" in failure(capsys)


@pytest.mark.parametrize("old, new, phrase", [
    ("A,input,pin,MNa.0:g,", "A,input,pin,MNa.1:g,", r"MNa has fingers 0, so MNa.1:g on net A cannot be matched"),
    ("A,input,pin,MNa.0:g,", "A,input,pin,MNz.0:g,", r"case_nand2 has no device MNz, so MNz.0:g on net A"),
    ("A,input,pin,MNa.0:g,gate,nfet_01v8,0.42,", "A,input,pin,MNb.0:g,gate,nfet_01v8,0.42,",
     r"the gate of MNb is on net B, so MNb.0:g on net A cannot be matched"),
    ("Y,output,MNa.0:d,MPa.0:d,drain", "Y,output,MNa.0:d,MPa.0:s,source",
     r"the source of MPa is on net VPWR, so MPa.0:s on net Y cannot be matched"),
    ("A,input,pin,MNa.0:g,gate,nfet_01v8,0.42,", "A,input,pin,MNa.0:g,gate,nfet_01v8,0.65,",
     r"MNa.0:g is nfet_01v8 0.65 um in the report and nfet_01v8 0.42 um in the schematic"),
])
def test_sink_that_cannot_be_matched_fails(project, tmp_path, capsys, no_ngspice, old, new, phrase):
    assert bench(project, tmp_path, changed(REPORT.read_text(), old, new)) == 1
    assert re.search(phrase, failure(capsys))


def test_finger_missing_from_the_extraction_fails(project, tmp_path, capsys, no_ngspice):
    netlist = changed_file(tmp_path, NETLIST, "B__t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 "
                           "ps=2.52 w=1 ", "B__t2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.14 pd=1.28 as=0.26 "
                           "ps=2.52 w=0.9 ")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert re.search(r"sink MPb.0:g MPb.1:g cannot be matched: the report names 2 and the extraction holds 1 "
                     r"interchangeable gate terminals", failure(capsys))


@pytest.mark.parametrize("width, same", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_finger_width_matches_to_one_nanometre(width, same):
    finger = Finger("MPb", 1, "pfet", "B", "Y", "VPWR", "VPB", 1000, 150)
    device = elmore.Transistor("X4", "Y__t3", "B__t2", "VPWR", "VPB", "sky130_fd_pr__pfet_01v8_hvt", width, 0.15, 0)
    key = elmore.finger_signature(finger, {"MPb": "pfet_01v8_hvt"})
    assert elmore.same_signature(key, elmore.transistor_signature(device)) == same


@pytest.mark.parametrize("order", [("Y__t2", "Y__t3"), ("Y__t3", "Y__t2")])
def test_nearest_terminal_in_both_orders(order):
    netlist = elmore.read_extracted(NETLIST)["case_nand2"]
    _, resistors, _ = elmore.pieces(netlist, "Y")
    assert elmore.nearest("Y", list(order), resistors) == "Y__t2"


def test_source_that_cannot_be_matched_fails(project, tmp_path, capsys, no_ngspice):
    text = changed(REPORT.read_text(), "Y,output,MNa.0:d,", "Y,output,MNb.0:d,", 4)
    assert bench(project, tmp_path, text) == 1
    assert "the drain of MNb is on net nst, so MNb.0:d on net Y cannot be matched" in failure(capsys)


def test_gate_named_by_no_sink_fails(project, tmp_path, capsys, no_ngspice):
    text = changed(REPORT.read_text(), "B,input,pin,MNb.0:g,gate,nfet_01v8,0.42,6.3e-16,2e-16,3.43e-15,6.3e-15,10,\n", "")
    assert bench(project, tmp_path, text) == 1
    assert ("extracted X1 (sky130_fd_pr__nfet_01v8 w=0.42) has its gate on the net, and no sink of the report "
            "names it") in failure(capsys)


def test_net_with_resistors_missing_from_the_report_fails(project, tmp_path, capsys, no_ngspice):
    assert bench(project, tmp_path, changed(REPORT.read_text(), "nst,diffusion,,,,,,,,,,,\n", "")) == 1
    assert "extracted net nst has resistors and the report does not list it" in failure(capsys)


def test_diffusion_net_without_extracted_node_fails(project):
    extraction = elmore.read_extracted(NETLIST)["case_nand2"]
    subckt, _ = elmore.cell_fingers(project, "case_nand2")
    with pytest.raises(BenchError, match=r"diffusion net nother has no extracted node"):
        elmore.plan_diffusion("case_nand2", "nother", extraction, subckt)


def test_role_against_the_schematic_fails(project, tmp_path, capsys, no_ngspice):
    text = changed(REPORT.read_text(), "Y,output,", "Y,internal,", 4)
    assert bench(project, tmp_path, text) == 1
    assert "case_nand2 net Y: the report calls it internal, the schematic output" in failure(capsys)


# missing and garbled inputs

def test_missing_netlist_fails(project, tmp_path, capsys):
    assert bench(project, tmp_path, netlist=tmp_path / "nosuch.spice") == 1
    assert re.search(r"extracted netlist .*nosuch.spice is missing", failure(capsys))


@pytest.mark.parametrize("text, phrase", [
    ("", r"holds no \.subckt"),
    ("* only a title\n", r"holds no \.subckt"),
    (".subckt case_nand2 A B VGND VNB VPB VPWR Y\nRw0 A A__n1 1000\n", r"\.subckt case_nand2 has no \.ends"),
    (".subckt case_nand2 A\nQ1 a b c qmodel\n.ends\n", r"garbled.spice:2: unexpected line 'Q1 a b c qmodel'"),
    (".subckt case_nand2 A\nX0 a b c d nfet w=1 l=0.15\n.ends\n", r"nfet, which is not a kit device"),
    (".subckt case_nand2 A\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1u l=0.15\n.ends\n",
     r"w=1u of X0 is not a plain number in um"),
    (".subckt case_nand2 A\nX0 a b c sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n", r"X0 has 4 nodes and model"),
    (".subckt case_nand2 A\nRw0 A A__n1\n.ends\n", r"Rw0 must be NAME NODE NODE VALUE"),
    (".subckt case_nand2 A\nRw0 A A__n1 0\n.ends\n", r"Rw0 has the value 0"),
    (".subckt case_nand2 A\nCw0 A VNB -1f\n.ends\n", r"Cw0 has the value -1f"),
    (".subckt case_nand2 A\nRw0 A A__n1 1k\nRW0 A A__n2 1k\n.ends\n", r"garbled.spice:3: RW0 is defined twice"),
])
def test_garbled_netlist_fails(project, tmp_path, capsys, no_ngspice, text, phrase):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(text)
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert re.search(phrase, failure(capsys))


def test_garbled_number_in_the_netlist_fails(project, tmp_path, capsys, no_ngspice):
    netlist = changed_file(tmp_path, NETLIST, "Rw7 Y__n0 Y 150", "Rw7 Y__n0 Y 1S0")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert re.search(r"case_nand2.spice:15: '1S0' is not a number", failure(capsys))


def test_resistor_between_two_nets_fails(project, tmp_path, capsys, no_ngspice):
    netlist = changed_file(tmp_path, NETLIST, "Rw12 nst nst__t1 40", "Rw12 nst Y__t1 40")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert re.search(r"case_nand2.spice:20: Rw12 joins net nst to net Y", failure(capsys))


def test_cell_missing_from_the_netlist_fails(project, tmp_path, capsys, no_ngspice):
    netlist = changed_file(tmp_path, NETLIST, ".subckt case_nand2 ", ".subckt case_other ")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert "case_nand2: the netlist" in failure(capsys)


def test_missing_report_fails(project, tmp_path, capsys, no_ngspice):
    arguments = ["case_nand2", "--root", str(project), "--reports", str(tmp_path), "--gate-capacitance", str(GATES)]
    assert elmore.main(arguments, settings(tmp_path)) == 1
    assert re.search(r"router report .*case_nand2.elmore.csv cannot be read", failure(capsys))


HEADER_LINE = ("net,role,source,sink,sink_kind,model,width_um,gate_c_f,wire_c_f,load_c_f,elmore_s,resistance_ohm,"
               "problem\n")


@pytest.mark.parametrize("old, new, phrase", [
    (HEADER_LINE, HEADER_LINE.replace("elmore_s", "elmore_ps"), r"case_nand2.elmore.csv:1: header"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-1x2,3000,\n",
     r"case_nand2.elmore.csv:3: elmore_s '5.69e-1x2' is not a number"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-12,\n", r"case_nand2.elmore.csv:3: 12 fields, not 13"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-12,3k,\n",
     r"case_nand2.elmore.csv:3: resistance_ohm '3k' is not a number"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-12,,\n",
     r"case_nand2.elmore.csv:3: resistance_ohm '' is not a number"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-12,0,\n",
     r"case_nand2.elmore.csv:3: sink MNa.0:g of net A has no resistance from its source"),
    (",3.43e-15,5.69e-12,3000,\n", ",3.43e-15,5.69e-12,3000,no contact\n",
     r"case_nand2.elmore.csv:3: the router could not model net A: no contact"),
    ("A,input,pin,MNa.0:g,", "A,inout,pin,MNa.0:g,", r"case_nand2.elmore.csv:3: unknown role 'inout'"),
    ("MNa.0:d,MPa.0:d,drain,", "MNa.0:d,MPa.0:d,diffusion,", r"case_nand2.elmore.csv:8: unknown sink_kind 'diffusion'"),
    ("MNa.0:d,MPa.0:d,drain,", "MNa.0:d,MPa.0:d,source,", r":8: sink MPa.0:d is of kind drain, not source"),
    ("MNa.0:d,MPa.0:d,drain,", "MNb.0:d,MPa.0:d,drain,", r":8: net Y has the source MNb.0:d here and MNa.0:d"),
    ("3.4e-15,3.4e-15,1.18e-12", "3.5e-15,3.4e-15,1.18e-12", r":8: net Y has another wire_c_f or load_c_f"),
    ("MNa.0:d,MPa.0:d,drain,", "MNa.0:d,,drain,", r":8: net Y has no sink"),
    ("MNa.0:d,MPa.0:d,drain,", "MNa.0:d,MPb.1:d,drain,", r":10: net Y names the sink MPb.1:d twice"),
    ("MNa.0:d,MPa.0:d,drain,", "MNa.0:d,MPa.0,drain,", r":8: 'MPa.0' is neither pin nor a finger terminal"),
    ("MNa.0:d,MPa.0:d,drain,,,0,", "MNa.0:d,MPa.0:d,drain,,,1e-15,", r":8: drain sink MPa.0:d gives a model"),
    ("nst,diffusion,,,,,,,,,,", "nst,diffusion,,,,,,,,,1e-15,", r":11: diffusion net nst gives elmore_s"),
    ("nst,diffusion,,,,,,,,,,", "nst,diffusion,,,,,,,,,,100", r":11: diffusion net nst gives resistance_ohm"),
    ("nst,diffusion,,,,,,,,,,", "Y,diffusion,,,,,,,,,,", r":11: net Y has a second row"),
    (",1.3e-15,1.5e-15,3.43e-15,3.43e-12", ",1.3e-15,-1.5e-15,3.43e-15,3.43e-12", r":2: wire_c_f -1.5e-15 is negative"),
])
def test_garbled_report_fails(project, tmp_path, capsys, no_ngspice, old, new, phrase):
    assert bench(project, tmp_path, changed(REPORT.read_text(), old, new)) == 1
    assert re.search(phrase, failure(capsys))


def test_report_with_header_only_fails(project, tmp_path, capsys, no_ngspice):
    assert bench(project, tmp_path, HEADER_LINE) == 1
    assert "has a header and no net" in failure(capsys)


def test_empty_report_fails(project, tmp_path, capsys, no_ngspice):
    assert bench(project, tmp_path, "") == 1
    assert "is empty" in failure(capsys)


def test_missing_gate_capacitance_fails(project, tmp_path, capsys, no_ngspice):
    assert bench(project, tmp_path, gates=tmp_path / "nosuch.json") == 1
    assert re.search(r"gate capacitance .*nosuch.json cannot be read", failure(capsys))


NFET_ENTRY = ('"nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "f_per_um": 1.5e-15, '
              '"f_per_um_by_length": {"0.15": 1.5e-15, "0.25": 2.2e-15}}')


def gate_file(entry=NFET_ENTRY, length="0.15"):
    return f'{{"length_um": {length}, "devices": {{{entry}}}}}'


def test_gate_capacitance_table():
    assert elmore.read_gate_capacitance(GATES) == {"nfet_01v8": {150: 1.5e-15, 250: 2.2e-15},
                                                   "pfet_01v8_hvt": {150: 1.3e-15, 250: 1.8e-15}}


@pytest.mark.parametrize("text, phrase", [
    ('{"length_um": 0.15, "devices": {}}', r"has no devices table"),
    (gate_file().replace('"f_per_um": 1.5e-15', '"f_per_um": "1.5e-15"'),
     r"f_per_um of nfet_01v8 is '1.5e-15', not a positive number"),
    (gate_file().replace('"model": "sky130_fd_pr__nfet_01v8"', '"model": "nfet_01v8"'),
     r"device nfet_01v8 does not give the model sky130_fd_pr__nfet_01v8"),
    (gate_file()[:-1], r"cannot be read"),
    (gate_file(length='"0.15"'), r"length_um is '0.15', not a positive number"),
    (gate_file().replace(', "f_per_um_by_length": {"0.15": 1.5e-15, "0.25": 2.2e-15}', ""),
     r"nfet_01v8 has no f_per_um_by_length table"),
    (gate_file().replace('"0.25": 2.2e-15', '"0.25u": 2.2e-15'), r"length '0.25u' of nfet_01v8 is not a number in um"),
    (gate_file().replace('"0.25": 2.2e-15', '"-0.25": 2.2e-15'), r"length '-0.25' of nfet_01v8 is not a number in um"),
    (gate_file().replace('"0.25": 2.2e-15', '"0.2505": 2.2e-15'), r"length 0.2505 um of nfet_01v8 is not a whole nm"),
    (gate_file().replace('"0.25": 2.2e-15', '"0.25": 2.2e-15, "0.250": 2.2e-15'), r"nfet_01v8 gives 0.25 um twice"),
    (gate_file().replace('"0.25": 2.2e-15', '"0.25": -2.2e-15'),
     r"f_per_um_by_length of nfet_01v8 at 0.25 um is -2.2e-15, not a positive number"),
    (gate_file().replace('"0.25": 2.2e-15', '"0.25": "2.2e-15"'),
     r"f_per_um_by_length of nfet_01v8 at 0.25 um is '2.2e-15', not a positive number"),
    (gate_file().replace('{"0.15": 1.5e-15, ', '{"0.15": 1.6e-15, '),
     r"f_per_um of nfet_01v8 is 1.5e-15 and its table gives 1.6e-15 at 0.15 um"),
    (gate_file().replace('{"0.15": 1.5e-15, ', '{'), r"f_per_um of nfet_01v8 is 1.5e-15 and its table gives None"),
])
def test_garbled_gate_capacitance_fails(tmp_path, text, phrase):
    path = tmp_path / "gate_capacitance.json"
    path.write_text(text)
    with pytest.raises(BenchError, match=phrase):
        elmore.read_gate_capacitance(path)


def test_gate_model_missing_from_the_capacitance_file_fails(project, tmp_path, capsys, no_ngspice):
    path = tmp_path / "nfet_only.json"
    path.write_text(gate_file())
    assert bench(project, tmp_path, gates=path) == 1
    assert "the gate capacitance file has no pfet_01v8_hvt, the model of X2" in failure(capsys)


@pytest.mark.parametrize("length", ["0.2", "0.245", "0.255"])
def test_gate_length_missing_from_the_capacitance_file_fails(project, tmp_path, capsys, no_ngspice, length):
    netlist = changed_file(tmp_path, NETLIST, "ps=2.52 w=1 l=0.15\nX3", f"ps=2.52 w=1 l={length}\nX3")
    assert bench(project, tmp_path, netlist=netlist) == 1
    assert (f"case_nand2: the gate capacitance file has no pfet_01v8_hvt at L = {length} um, the length of X2 "
            "(measured at 0.15, 0.25 um)") in failure(capsys)


def test_longer_gate_takes_the_capacitance_at_its_length(project, tmp_path):
    # MPa at 0.25 um puts 1.8 fF on A__n1 in place of 1.3 fF, so A__n1 = 1 kohm * 3.93 fF = 3.93 ps
    # and A__t1 = 3.93 ps + 2 kohm * 1.13 fF = 6.19 ps
    cdl = project / "cells/case_nand2.cdl"
    cdl.write_text(changed(cdl.read_text(), "MPa Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.15",
                           "MPa Y A VPWR VPB pfet_01v8_hvt w=1.0 l=0.25"))
    netlist = changed_file(tmp_path, NETLIST, "ps=2.52 w=1 l=0.15\nX3", "ps=2.52 w=1 l=0.25\nX3")
    extraction = elmore.read_extracted(netlist)["case_nand2"]
    subckt, fingers = elmore.cell_fingers(project, "case_nand2")
    wired = elmore.plan_wired("case_nand2", elmore.read_report(REPORT)["A"], extraction, subckt, fingers,
                              elmore.read_gate_capacitance(GATES))
    assert sorted((name, value) for _, value, name in wired.deck.gates) == [("X0", 0.42 * 1.5e-15), ("X2", 1.8e-15)]
    run = project / "run"
    run.mkdir()
    moments = elmore.simulate("case_nand2", [wired.deck], elmore.spice_options(project / "signoff/cells.toml"), run)
    assert moments[0]["A__n1"] == pytest.approx(3.93e-12, rel=0.01, abs=0)
    assert moments[0]["A__t1"] == pytest.approx(6.19e-12, rel=0.01, abs=0)


def test_command_fails_without_settings(project, tmp_path, capsys):
    environment = settings(tmp_path)
    del environment["SIGNOFF_DIR"]
    assert elmore.main(["--root", str(project)], environment) == 1
    assert "SIGNOFF_DIR not set" in failure(capsys)


# ngspice output

GOOD_OUTPUT = "moment_1 = 3.4299e-12\nfinal_1 = 1.0000000000e+00\nmoment_2 = 5.6899e-12\nfinal_2 = 9.999995e-01\n"


def two_probe_deck():
    return elmore.NetDeck("A", ["A", "A__n1", "A__t1"], [], [], [], "A", ["A__n1", "A__t1"], 3000.0, 3.43e-15, 1.5e-15)


def test_good_output():
    assert elmore.read_moments(GOOD_OUTPUT, two_probe_deck()) == {"A__n1": 3.4299e-12, "A__t1": 5.6899e-12}


@pytest.mark.parametrize("old, new, phrase", [
    ("moment_2 = 5.6899e-12\n", "", r"printed no moment_2 for A__t1"),
    ("moment_2 = 5.6899e-12", "moment_2 = 5.68O9e-12", r"is not a number"),
    ("final_2 = 9.999995e-01", "final_2 = 9.99998e-01", r"A__t1 ended at 0.999998 V, not within 1e-06 V"),
    ("final_1 = 1.0000000000e+00", "final_1 = 1.0000020000e+00", r"A__n1 ended at 1.000002 V"),
])
def test_broken_output_fails(old, new, phrase):
    with pytest.raises(BenchError, match=phrase):
        elmore.read_moments(changed(GOOD_OUTPUT, old, new), two_probe_deck())


@pytest.mark.parametrize("line, phrase", [("moment_1 = 3.0e-12", r"printed moment_1 twice"),
                                          ("moment_3 = 1.0e-12", r"printed moment_3, which no probe asked for")])
def test_repeated_or_extra_value_fails(line, phrase):
    with pytest.raises(BenchError, match=phrase):
        elmore.read_moments(GOOD_OUTPUT + line + "\n", two_probe_deck())


@pytest.mark.parametrize("line", ["Error: measure  q1  integ : out of interval",
                                  "Warning: singular matrix:  check node n3",
                                  "Error: no such vector q2"])
def test_trouble_in_log_fails(line):
    elmore.check_log(GOOD_OUTPUT, "log")
    with pytest.raises(BenchError, match="^ngspice: "):
        elmore.check_log(GOOD_OUTPUT + line + "\n", "log")


def test_run_that_has_not_settled_fails(project, tmp_path, monkeypatch, capsys):
    # 0.02 times R times C leaves A__t1 far from the step
    monkeypatch.setattr(elmore, "STOP_FACTOR", 0.02)
    assert bench(project, tmp_path) == 1
    assert re.search(r"net A: A__n1 ended at .* V, not within 1e-06 V of the 1 V step", failure(capsys))


# a real extraction against a direct solution of its network

def direct_moments(deck):
    """First moments of the deck's network from G m = c, with every capacitor to another net grounded."""
    nodes = [node for node in deck.nodes if node != deck.source]
    index = {node: number for number, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    grounded = numpy.zeros(len(nodes))
    for element in deck.resistors:
        ends = [index.get(end) for end in element.ends]
        for this, other in (ends, ends[::-1]):
            if this is not None:
                conductance[this, this] += 1 / element.value
                if other is not None:
                    conductance[this, other] -= 1 / element.value
    for element in deck.capacitors:
        on = [end for end in element.ends if elmore.base(end) == deck.name]
        if len(on) == 1 and on[0] in index:
            grounded[index[on[0]]] += element.value
    for node, value, _ in deck.gates:
        if node in index:
            grounded[index[node]] += value
    return dict(zip(nodes, numpy.linalg.solve(conductance, grounded)))


def test_real_input_net_against_a_direct_solution(project, tmp_path):
    # the extraction is of the cell as it was drawn then, so the schematic is that cell's own copy
    extraction = elmore.read_extracted(CASES / "sa_xor2_1.spice")["sa_xor2_1"]
    subckt, fingers = elmore.cell_fingers(project, "sa_xor2_1")
    pin = elmore.Terminal(None, None, "pin")
    gated = [("MNnora", "nfet_01v8", 0.42), ("MPnora", "pfet_01v8_hvt", 1.0), ("MNaoia", "nfet_01v8", 0.65),
             ("MPaoia", "pfet_01v8_hvt", 1.0)]
    sinks = [elmore.Sink(elmore.Terminal(device, 0, "g"), model, width, 0.0, line, 1.0)
             for line, (device, model, width) in enumerate(gated)]
    net = elmore.RouterNet("A", "input", 1, pin, 1e-15, 5e-15, sinks)
    gates = elmore.read_gate_capacitance(GATES)
    wired = elmore.plan_wired("sa_xor2_1", net, extraction, subckt, fingers, gates)
    assert len(wired.deck.probes) == 4 and len(wired.deck.gates) == 4
    moments = elmore.simulate("sa_xor2_1", [wired.deck], elmore.spice_options(ROOT / "signoff/cells.toml"), tmp_path)[0]
    direct = direct_moments(wired.deck)
    for node, moment in moments.items():
        assert moment == pytest.approx(direct[node], rel=1e-3, abs=0), node


@pytest.mark.parametrize("order", [(1.331, 0.7505), (0.7505, 1.331)])
def test_ratio_just_past_the_top_outranks_one_just_inside_the_bottom(order):
    # by max(r, 1/r) alone 0.7505 (1.3324) would rank above 1.331 and hide the failing sink
    sinks = [result(order[0], 1.0, sink="MNa.0:g"), result(order[1], 1.0, sink="MPa.0:g"), result(0.01, 0.01)]
    chosen = elmore.figures("cell", sinks, {"A": order[0], "B": order[1]}, {}, BANDS)
    assert chosen.ratio == pytest.approx(1.331) and chosen.cap_ratio == pytest.approx(1.331)


def test_bands_come_from_the_limits_file(project):
    assert elmore.read_bands(project / elmore.LIMITS, "case_nand2") == {"ratio": (0.75, 1.33), "cap": (0.75, 1.33)}


@pytest.mark.parametrize("text, message", [
    ("", r"0 spec rows judge elmore.case_nand2_ratio"),
    ('[[spec]]\nfigure = "elmore.case_nand2_ratio"\nmin = 0.75\n', r"has no band about 1"),
    ('[[spec]]\nfigure = "elmore.case_nand2_ratio"\nmin = 1.1\nmax = 1.33\n', r"has no band about 1"),
    ("[[spec]\n", r"not TOML"),
])
def test_bad_limits_fail(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(BenchError, match=message):
        elmore.read_bands(path, "case_nand2")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(BenchError, match="cannot read"):
        elmore.read_bands(tmp_path / "none.toml", "case_nand2")
