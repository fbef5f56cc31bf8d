"""The leakage study: sleep states, candidates, picks, parsing, compositions, and three real ngspice runs."""

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/leakage_study"
sys.path.insert(0, str(ROOT / "benches"))

import leakage_study  # noqa: E402
import versus_kit  # noqa: E402
from leakage_study import StudyError  # noqa: E402
from sameheightsynth import characterise, function  # noqa: E402

XOR_PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
KIT_XOR = "sky130_fd_sc_hd__xor2_1"


def library_functions():
    return {cell: function.read(ROOT / "cells" / f"{cell}.cdl", cell) for cell in leakage_study.LIBRARY}


def corner(name):
    return characterise.corners(ROOT / "signoff/cells.toml")[name]


def changed(folder, source, old, new, name="changed.toml"):
    text = Path(source).read_text()
    assert text.count(old) >= 1
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


# sleep states

def test_sleep_states_of_the_library():
    states = leakage_study.read_sleep_states(ROOT / leakage_study.SLEEP_STATES, library_functions())
    assert states["sa_xor2_1"] == [(0, 0), (1, 1)]
    assert states["sa_xnor2_1"] == [(0, 0)]
    assert states["sa_eq2_1"] == [(0, 0, 0, 0), (0, 0, 0, 1), (0, 0, 1, 0), (0, 0, 1, 1)]
    assert states["sa_cmpgt_1"] == [(0, 0, 0, 0), (0, 0, 0, 1), (1, 0, 0, 0), (1, 0, 0, 1)]


@pytest.mark.parametrize("old, new, message", [
    ("{ A = 0, B = 0 },\n]\n\n[sa_xor2_1]", "{ A = 0, C = 0 },\n]\n\n[sa_xor2_1]", r"C is not an input"),
    ("{ EQ_in = 0, GT_in = 0, A = 0, B = 0 }", "{ EQ = 0, GT_in = 0, A = 0, B = 0 }", r"EQ is not an input"),
    ("{ A = 1, B = 1 }", "{ A = 1, B = 2 }", r"B = 2 is not 0 or 1"),
    ("{ A = 1, B = 1 }", "{ A = 1, B = true }", r"B = True is not 0 or 1"),
    ("{ A = 1, B = 1 }", "{ A = 1 }", r"gives no level for B"),
    ("{ A = 1, B = 1 }", "{ A = 0, B = 0 }", r"00 is listed twice"),
    ("[sa_xnor2_1]", "[sa_nosuch_1]", r"sa_nosuch_1 is not a cell of the study"),
])
def test_sleep_state_one_step_off_fails(tmp_path, old, new, message):
    path = changed(tmp_path, ROOT / leakage_study.SLEEP_STATES, old, new)
    with pytest.raises(StudyError, match=message):
        leakage_study.read_sleep_states(path, library_functions())


def test_missing_sleep_state_file_fails(tmp_path):
    with pytest.raises(StudyError, match=r"nosuch.toml is missing"):
        leakage_study.read_sleep_states(tmp_path / "nosuch.toml", library_functions())


def test_cell_without_sleep_states_fails(tmp_path):
    text = (ROOT / leakage_study.SLEEP_STATES).read_text()
    path = tmp_path / "sleep.toml"
    path.write_text(text[:text.index("[sa_xnor2_1]")] + text[text.index("[sa_xor2_1]"):])
    with pytest.raises(StudyError, match=r"\[sa_xnor2_1\] needs a list of states"):
        leakage_study.read_sleep_states(path, library_functions())


# candidates

def candidate_file(folder, cdl="study/candidates/sa_xor2_before_1.cdl", cell="sa_xor2_1", name="sa_xor2_before_1"):
    path = folder / "candidates.toml"
    path.write_text(f'[[candidate]]\ncell = "{cell}"\nname = "{name}"\ncdl = "{cdl}"\nabout = "a test"\n')
    return path


def test_candidates_of_the_study():
    found = leakage_study.read_candidates(ROOT / leakage_study.CANDIDATES, library_functions())
    pairs = [(candidate.cell, candidate.name) for candidate in found]
    for cell in ("sa_xor2_1", "sa_eq2_1", "sa_cmpgt_1"):
        assert (cell, cell.replace("_1", "_before_1")) in pairs
    assert all(name.startswith(cell.removesuffix("_1")) for cell, name in pairs)


@pytest.mark.parametrize("options, message", [
    ({"name": "sa_xor2_wrong_1", "cdl": "tests/cases/leakage_study/sa_xor2_wrong_1.cdl"},
     r"sa_xor2_wrong_1 does not have the function of sa_xor2_1"),
    ({"cell": "sa_xnor2_1"}, r"sa_xor2_before_1 has the pins A B / X, not those of sa_xnor2_1"),
    ({"cell": "sa_eq2_1"}, r"has the pins A B / X, not those of sa_eq2_1"),
    ({"cell": "sa_nosuch_1"}, r"sa_nosuch_1 is not a cell of the study"),
    ({"name": "sa_xor2_1", "cdl": "cells/sa_xor2_1.cdl"}, r"the name sa_xor2_1 is taken"),
    ({"cdl": "study/candidates/nosuch.cdl"}, r"nosuch.cdl is missing"),
])
def test_bad_candidate_fails(tmp_path, options, message):
    with pytest.raises(StudyError, match=message):
        leakage_study.read_candidates(candidate_file(tmp_path, **options), library_functions())


# picks, with unequal values in both orders

@pytest.mark.parametrize("values", [{(0, 0): 2.0, (1, 1): 1.0, (0, 1): 0.5, (1, 0): 3.0},
                                    {(1, 0): 3.0, (0, 1): 0.5, (1, 1): 1.0, (0, 0): 2.0}])
def test_picks(values):
    assert leakage_study.worst_sleep(values, [(0, 0), (1, 1)], "x") == ((0, 0), 2.0)
    assert leakage_study.worst_sleep(values, [(1, 1), (0, 0)], "x") == ((0, 0), 2.0)
    assert leakage_study.least_state(values) == ((0, 1), 0.5)
    assert leakage_study.mean(values) == pytest.approx(1.625)


def test_sleep_state_without_a_figure_fails():
    with pytest.raises(StudyError, match=r"x: no leakage for the sleep state 11"):
        leakage_study.worst_sleep({(0, 0): 1.0}, [(0, 0), (1, 1)], "x")


def test_no_states_fail():
    with pytest.raises(StudyError):
        leakage_study.least_state({})
    with pytest.raises(StudyError):
        leakage_study.mean({})


def test_reorder_follows_the_pin_names():
    values = {(0, 1): 1.0, (1, 0): 2.0, (0, 0): 3.0, (1, 1): 4.0}
    assert leakage_study.reorder(values, ("B", "A"), ("A", "B")) == {(1, 0): 1.0, (0, 1): 2.0, (0, 0): 3.0,
                                                                       (1, 1): 4.0}
    with pytest.raises(StudyError, match=r"differ"):
        leakage_study.reorder(values, ("B", "A"), ("A", "C"))


# leakage output of ngspice, hand-written

def xor_cells():
    return [leakage_study.leakage.Cell("sa_xor2_1", XOR_PORTS, ("A", "B"), {})]


def xor_output():
    return (ROOT / "tests/cases/leakage/xor2.out").read_text()


def test_leakage_values():
    values = leakage_study.leakage_values(xor_cells(), xor_output(), corner("tt"))["sa_xor2_1"]
    # state 1 is A=0 B=1, (0.4804421769 + 1.441326531) pA at 1.8 V
    assert values[(0, 1)] == pytest.approx(1.8 * (0.4804421769 + 1.441326531) * 1e-12, rel=1e-9)
    assert sorted(values) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def test_missing_state_fails():
    text = xor_output().replace("leak_1_3_vpb = -1.061056106e-12\n", "")
    with pytest.raises(StudyError, match=r"ngspice printed no leak_1_3_vpb for A:1 B:1"):
        leakage_study.leakage_values(xor_cells(), text, corner("tt"))


def test_unparsed_line_fails():
    text = xor_output().replace("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb = -6.564724919e-13 A")
    with pytest.raises(StudyError, match=r"ngspice line 'leak_1_2_vpb = -6.564724919e-13 A' does not read"):
        leakage_study.leakage_values(xor_cells(), text, corner("tt"))


def test_garbled_value_fails():
    text = xor_output().replace("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb = -6.5647249l9e-13")
    with pytest.raises(StudyError, match=r"is not a number"):
        leakage_study.leakage_values(xor_cells(), text, corner("tt"))


def test_leakage_at_another_temperature_fails():
    with pytest.raises(StudyError, match=r"not at the corner's 100 C"):
        leakage_study.leakage_values(xor_cells(), xor_output(), corner("ss"))


# arc output of ngspice, hand-written

INVERTER = versus_kit.Cell("inv", CASES / "inv.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))
INVERTER_TRUTH = {(0,): {"Y": 1}, (1,): {"Y": 0}}
LOAD = 5e-15


def inverter_arcs(text=None, truth=INVERTER_TRUTH, load=LOAD, temperature=25):
    subject = leakage_study.Subject(INVERTER, (INVERTER.netlist,), truth, "c")
    text = (CASES / "inverter_arcs.out").read_text() if text is None else text
    return leakage_study.arc_results(subject, text, versus_kit.Conditions(temperature=temperature), load)


def test_arc_results():
    result = inverter_arcs()
    assert [arc["delay_ps"] for arc in result["arcs"]] == pytest.approx([25.0, 40.0])
    assert result["worst_ps"] == pytest.approx(40.0)
    assert result["worst_arc"] == "A fall (none) to Y rise"


@pytest.mark.parametrize("share", [0.99991, 1.00009])
def test_load_just_inside_its_tolerance(share):
    assert inverter_arcs(load=LOAD * share)["worst_ps"] == pytest.approx(40.0)


@pytest.mark.parametrize("share", [0.99989, 1.00011])
def test_load_just_past_its_tolerance_fails(share):
    with pytest.raises(StudyError, match=r"inv: the load was 5e-15 F in the deck"):
        inverter_arcs(load=LOAD * share)


def test_arc_of_the_wrong_function_fails():
    with pytest.raises(StudyError, match=r"inv: outputs \{'Y': 1\} at 0 differ from the function's \{'Y': 0\}"):
        inverter_arcs(truth={(0,): {"Y": 0}, (1,): {"Y": 1}})


def test_missing_arc_measure_fails():
    text = (CASES / "inverter_arcs.out").read_text().replace("arc_a_none_l1_y_down50 =  6.090000e-09\n", "")
    with pytest.raises(StudyError, match=r"inv: measure arc_a_none_l1_y_down50 is missing"):
        inverter_arcs(text)


def test_arcs_at_another_temperature_fail():
    with pytest.raises(StudyError, match=r"inv: ngspice ran at 25 C, not at 100 C"):
        inverter_arcs(temperature=100)


def test_arcs_without_a_temperature_fail():
    text = (CASES / "inverter_arcs.out").read_text().replace("Doing analysis", "Doing")
    with pytest.raises(StudyError, match=r"inv: ngspice reported no analysis temperature"):
        inverter_arcs(text)


# netlists

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match=r"^sa_xor2_1: netlist .*nosuch.spice is missing"):
        leakage_study.read_subject("sa_xor2_1", tmp_path / "nosuch.spice", None, "rc")


def test_missing_kit_netlist_of_a_composition_fails(tmp_path):
    composition = leakage_study.read_mapped(CASES / "eq2_mapped.json", "kit_sa_eq2_1",
                                            library_functions()["sa_eq2_1"])
    netlists = {kit: tmp_path / f"{kit}.spice" for kit in composition.kit_cells}
    with pytest.raises(StudyError, match=r"kit_sa_eq2_1: netlist .*sky130_fd_sc_hd__nor2_1.spice of .* is missing"):
        leakage_study.composition_subject(composition, tmp_path, netlists, {})


# mapped netlists, hand-written in Yosys's JSON form

def mapped(folder, change):
    data = json.loads((CASES / "eq2_mapped.json").read_text())
    change(data["modules"]["kit_sa_eq2_1"])
    path = folder / "mapped.json"
    path.write_text(json.dumps(data))
    return path


def test_read_mapped():
    composition = leakage_study.read_mapped(CASES / "eq2_mapped.json", "kit_sa_eq2_1",
                                            library_functions()["sa_eq2_1"])
    assert composition.kit_cells == ["sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__xor2_1"]
    assert composition.ties == ()
    ports = {"sky130_fd_sc_hd__xor2_1": XOR_PORTS,
             "sky130_fd_sc_hd__nor2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")}
    text = leakage_study.composition_subckt(composition, ports)
    assert ".subckt kit_sa_eq2_1 A1 A0 B1 B0 VGND VNB VPB VPWR X\n" in text
    assert "X1 A0 B0 VGND VNB VPB VPWR n7 sky130_fd_sc_hd__xor2_1\n" in text
    assert "X3 n7 n8 VGND VNB VPB VPWR X sky130_fd_sc_hd__nor2_1\n" in text


def test_tie_cell_is_left_out(tmp_path):
    def tie(module):
        module["cells"]["_9_"] = {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [20], "LO": [21]}}
        module["cells"]["_3_"]["connections"]["B"] = [21]
    composition = leakage_study.read_mapped(mapped(tmp_path, tie), "kit_sa_eq2_1", library_functions()["sa_eq2_1"])
    assert composition.ties == ("_9_",)
    assert [instance.pins["B"] for instance in composition.instances if instance.name == "_3_"] == ["VGND"]
    assert "sky130_fd_sc_hd__conb_1" not in composition.kit_cells


def test_constant_bit_goes_to_a_rail(tmp_path):
    def constant(module):
        module["cells"]["_3_"]["connections"]["B"] = ["1"]
    composition = leakage_study.read_mapped(mapped(tmp_path, constant), "kit_sa_eq2_1",
                                            library_functions()["sa_eq2_1"])
    assert [instance.pins["B"] for instance in composition.instances if instance.name == "_3_"] == ["VPWR"]


@pytest.mark.parametrize("change, message", [
    (lambda module: module["cells"]["_4_"].update(type="sa_xor2_1"), r"_4_ is a sa_xor2_1, not a kit cell"),
    (lambda module: module["ports"].pop("B0"), r"ports of kit_sa_eq2_1 are not"),
    (lambda module: module["cells"]["_4_"]["connections"].update(Y=[9]), r"output X of kit_sa_eq2_1 is not wired"),
    (lambda module: module["cells"]["_3_"]["connections"].update(B=["x"]), r"pin B of _3_ is on the bit 'x'"),
])
def test_bad_mapped_netlist_fails(tmp_path, change, message):
    with pytest.raises(StudyError, match=message):
        leakage_study.read_mapped(mapped(tmp_path, change), "kit_sa_eq2_1", library_functions()["sa_eq2_1"])


def test_missing_mapped_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match=r"mapped netlist .*nosuch.json is missing"):
        leakage_study.read_mapped(tmp_path / "nosuch.json", "kit_sa_eq2_1", library_functions()["sa_eq2_1"])


# Liberty tables and the reference point

def square_table():
    return leakage_study.Table((1e-10, 2e-10), (1e-15, 3e-15), ((1e-10, 3e-10), (2e-10, 6e-10)))


def test_liberty_delay_interpolates():
    table = square_table()
    assert leakage_study.liberty_delay(table, 1e-10, 2e-15, "t") == pytest.approx(2e-10)
    assert leakage_study.liberty_delay(table, 1.5e-10, 3e-15, "t") == pytest.approx(4.5e-10)


@pytest.mark.parametrize("slew, load", [(0.99e-10, 2e-15), (2.01e-10, 2e-15), (1e-10, 0.99e-15), (1e-10, 3.01e-15)])
def test_liberty_delay_past_its_table_fails(slew, load):
    with pytest.raises(StudyError, match=r"outside the table"):
        leakage_study.liberty_delay(square_table(), slew, load, "t")


@pytest.mark.parametrize("slews", [(0.08e-9, 0.13e-9, 0.3e-9), (0.3e-9, 0.13e-9, 0.08e-9)])
def test_reference_point_takes_the_nearest_slew(slews):
    table = leakage_study.Table(slews, (1e-15,), ((1e-10,),) * 3)
    arc = leakage_study.Arc("A", "positive_unate", "X", table, table)
    cell = leakage_study.KitCell("k", {"A": 2e-15, "B": 3e-15}, {}, (arc,))
    reference = leakage_study.reference_point(cell)
    assert reference.slew == 0.08e-9
    assert reference.load == pytest.approx(12e-15)
    assert reference.ramp == pytest.approx(0.08e-9 / 0.6)


def test_kit_liberty_missing_fails(tmp_path):
    with pytest.raises(StudyError, match=r"kit Liberty .*nosuch.lib is missing"):
        leakage_study.read_kit_liberty(tmp_path / "nosuch.lib")


def test_kit_liberty_path_follows_the_corner():
    assert leakage_study.kit_liberty_path(corner("ss")).name == "sky130_fd_sc_hd__ss_100C_1v60.lib"
    assert leakage_study.kit_liberty_path(corner("tt")).name == "sky130_fd_sc_hd__tt_025C_1v80.lib"


def test_unknown_kit_has_no_liberty(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/nokit")
    with pytest.raises(StudyError, match=r"/nokit/.* is missing"):
        leakage_study.read_kit_liberty(leakage_study.kit_liberty_path(corner("tt")))


# real runs of the kit's tt Liberty, signoff extract, Yosys and ngspice

def need(tool):
    if shutil.which(tool) is None:
        pytest.fail(f"{tool} is not on the PATH")


@pytest.fixture(scope="module")
def kit_tt():
    library = leakage_study.read_kit_liberty(leakage_study.kit_liberty_path(corner("tt")), corner("tt"))
    names = [KIT_XOR, "sky130_fd_sc_hd__nor2_1"]
    path = leakage_study.kit_liberty_path(corner("tt"))
    return {name: leakage_study.kit_cell(library, name, path) for name in names}


@pytest.fixture(scope="module")
def composed(tmp_path_factory):
    """sa_eq2_1 mapped by Yosys and ABC, and the kit cells that it needs, extracted by signoff."""
    need("yosys")
    need("signoff")
    folder = tmp_path_factory.mktemp("composed")
    composition = leakage_study.compose(library_functions()["sa_eq2_1"], folder / "compose",
                                        leakage_study.kit_liberty_path(corner("tt")))
    config = folder / "kit.toml"
    config.write_text(leakage_study.extraction_config([], "build/gds/{cell}.gds", "cells/{cell}.cdl",
                                                      "build/lef/{cell}.lef", "c", "kit cells for a test"))
    kits = sorted({*composition.kit_cells, KIT_XOR})
    done = subprocess.run(["signoff", "extract", str(config), *kits, "--to", str(folder / "extracted"),
                           "--out", str(folder / "signoff")], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return composition, {kit: folder / "extracted" / f"{kit}.spice" for kit in kits}, folder


def test_state_leakage_against_the_versus_kit_deck(tmp_path):
    # the study's deck has VPWR at 0 V and the versus-kit deck at 1.8 V, on the same rc netlist
    need("ngspice")
    netlist = ROOT / "build/extracted/sa_xnor2_1.spice"
    subject = leakage_study.read_subject("sa_xnor2_1", netlist, None, "rc")
    options = versus_kit.spice_options()
    study = leakage_study.measure_leakage([subject], tmp_path / "study", corner("tt"), options)
    other, levels = versus_kit.leakage_of_state("sa_xnor2_1", {"A": 1, "B": 1}, tmp_path / "versus", options)
    assert levels == {"Y": 1}
    assert study["sa_xnor2_1"][(1, 1)] * 1e12 == pytest.approx(other, rel=0.03)


def test_kit_arc_against_its_liberty(tmp_path, kit_tt, composed):
    # A rising and falling with B = 0 is the positive unate arc of A, set beside the kit's own tables
    need("ngspice")
    _, netlists, _ = composed
    kit = kit_tt[KIT_XOR]
    subject = leakage_study.read_subject(KIT_XOR, netlists[KIT_XOR], leakage_study.kit_truth(kit, ("A", "B")), "c")
    reference = leakage_study.reference_point(kit)
    only = {("A", versus_kit.state_key({"B": 0}))}
    result = leakage_study.measure_arcs(subject, tmp_path, corner("tt"), versus_kit.spice_options(), reference, only)
    delays = {arc["input"]: arc["delay_ps"] * 1e-12 for arc in result["arcs"]}
    arc = next(arc for arc in kit.arcs if arc.pin == "A" and arc.sense == "positive_unate")
    assert delays["rise"] == pytest.approx(leakage_study.liberty_delay(arc.rise, reference.slew, reference.load, "A"),
                                           rel=0.15)
    assert delays["fall"] == pytest.approx(leakage_study.liberty_delay(arc.fall, reference.slew, reference.load, "A"),
                                           rel=0.15)


def test_composition_is_the_sum_of_its_instances(tmp_path, kit_tt, composed):
    need("ngspice")
    composition, netlists, folder = composed
    functions = library_functions()
    subject = leakage_study.composition_subject(composition, folder / "subject", netlists,
                                                leakage_study.truth_table(functions["sa_eq2_1"]))
    alone = {kit: leakage_study.read_subject(kit, netlists[kit], None, "c") for kit in composition.kit_cells}
    values = leakage_study.measure_leakage([subject, *alone.values()], tmp_path, corner("tt"),
                                           versus_kit.spice_options())
    state = (0, 0, 0, 1)
    instances = leakage_study.instance_states(composition, kit_tt, state)
    total = 0.0
    for instance in composition.instances:
        levels = instances[instance.name]
        total += values[instance.cell][tuple(levels[pin] for pin in alone[instance.cell].cell.inputs)]
    assert values[composition.name][state] == pytest.approx(total, rel=0.02)


# the block's section

def test_block_section_takes_the_summary(tmp_path):
    summary = tmp_path / "block_sleep.md"
    summary.write_text("At address 0 the block leaks 10 pW.\n")
    lines = leakage_study.block_section(summary)
    assert lines[0] == "## The block in sleep" and "At address 0 the block leaks 10 pW." in lines


@pytest.mark.parametrize("text", [None, "  \n"])
def test_block_section_without_a_summary_fails(tmp_path, text):
    summary = tmp_path / "block_sleep.md"
    if text is not None:
        summary.write_text(text)
    with pytest.raises(StudyError, match="run make block-sleep"):
        leakage_study.block_section(summary)


@pytest.mark.parametrize("workers, words", [(1, "at most one ngspice or extraction process at a time"),
                                            (7, "at most 7 ngspice or extraction processes at a time")])
def test_the_report_names_the_workers_of_its_run(workers, words):
    line = leakage_study.timing_line(683.4, workers)
    assert line.startswith("The study took 683 s ") and words in line
