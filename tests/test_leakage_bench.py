"""The leakage bench: Liberty reading, ngspice output, the comparison, and two real ngspice runs."""

import math
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/leakage"
sys.path.insert(0, str(ROOT / "benches"))

import leakage  # noqa: E402
from leakage import BenchError  # noqa: E402

LOW, HIGH = 0.95, 1.05
INPUTS = ("A", "B")
PORTS = ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def state(a, b):
    return frozenset({("A", a), ("B", b)})


def kit_values():
    """The kit's xor2_1 leakage at tt (W), by state."""
    return {state(0, 1): 3.39e-12, state(0, 0): 9.5263e-12, state(1, 1): 2.572e-12, state(1, 0): 1.6228e-12}


def liberty_of(name):
    library = leakage.read_liberty(CASES / name)
    values, inputs = leakage.liberty_leakage(library, "sa_xor2_1")
    assert sorted(inputs) == ["A", "B"]
    return values


def changed_liberty(folder, old, new):
    text = (CASES / "xor2_tt.lib").read_text()
    assert text.count(old) == 1
    path = folder / "changed.lib"
    path.write_text(text.replace(old, new))
    return path


def settings(folder, corner="tt", vdd="1.8", temperature="25", header=None, netlist=CASES / "sa_xor2_1.spice"):
    if header is None:
        header = folder / "header.spice"
        header.write_text("* never read by these runs\n")
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_PROCESS": corner, "SIGNOFF_VDD": vdd, "SIGNOFF_TEMP": temperature,
            "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist)}


def figures(text):
    return {match[1]: match[2] for match in map(FIGURE.match, text.splitlines()) if match}


# comparison, just inside and just past each end of the band

@pytest.mark.parametrize("ratio", [0.951, 1.049])
def test_ratio_inside_band(ratio):
    result = leakage.compare({state(0, 0): ratio * 1e-12}, {state(0, 0): 1e-12})
    assert result.ratio == pytest.approx(ratio)
    assert LOW <= result.ratio <= HIGH


@pytest.mark.parametrize("ratio", [0.94, 1.06])
def test_ratio_outside_band(ratio):
    result = leakage.compare({state(0, 0): ratio * 1e-12}, {state(0, 0): 1e-12})
    assert result.ratio == pytest.approx(ratio)
    assert not LOW <= result.ratio <= HIGH


@pytest.mark.parametrize("inside, outside", [(0.951, 1.06), (1.049, 0.94), (0.951, 1.0501), (1.049, 0.9499)])
@pytest.mark.parametrize("first", ["inside", "outside"])
def test_figure_is_the_state_outside_band(inside, outside, first):
    # by |log(ratio)|, 0.951 would outrank 1.0501 and hide it
    ratios = {"inside": inside, "outside": outside}
    order = [first, "outside" if first == "inside" else "inside"]
    states = [state(0, 0), state(1, 1)]
    liberty = {each: ratios[name] * 2e-12 for each, name in zip(states, order)}
    simulation = {each: 2e-12 for each in states}
    result = leakage.compare(liberty, simulation)
    assert result.ratio == pytest.approx(outside)
    assert result.farthest == states[order.index("outside")]


# worst and least states, unequal values in both orders

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_states_agree(order):
    values = {state(0, 0): 2e-12, state(1, 1): 1e-12}
    keys = [list(values)[index] for index in order]
    liberty = {key: values[key] for key in keys}
    simulation = {key: values[key] * 1.01 for key in reversed(keys)}
    result = leakage.compare(liberty, simulation)
    assert result.liberty_worst == result.simulation_worst == [state(0, 0)]
    assert result.liberty_least == result.simulation_least == [state(1, 1)]
    assert result.worst_match == 1


@pytest.mark.parametrize("larger", [state(0, 0), state(1, 1)])
def test_worst_states_differ(larger):
    smaller = state(1, 1) if larger == state(0, 0) else state(0, 0)
    liberty = {larger: 2e-12, smaller: 1e-12}
    simulation = {larger: 1e-12, smaller: 2e-12}
    result = leakage.compare(liberty, simulation)
    assert result.liberty_worst == [larger] and result.simulation_worst == [smaller]
    assert result.worst_match == 0


def test_tie_at_the_top_of_the_liberty_does_not_match():
    liberty = {state(0, 0): 2e-12, state(1, 1): 2e-12}
    simulation = {state(0, 0): 2.01e-12, state(1, 1): 1.99e-12}
    assert leakage.compare(liberty, simulation).worst_match == 0


@pytest.mark.parametrize("watts", [0.0, -1e-13])
def test_comparison_without_positive_simulation_fails(watts):
    with pytest.raises(BenchError, match="is not positive"):
        leakage.compare({state(0, 0): 1e-12}, {state(0, 0): watts})


# Liberty with two when strings exchanged, against a simulation of the right ones

def test_good_liberty_matches_its_own_values():
    values = liberty_of("xor2_tt.lib")
    assert values == pytest.approx(kit_values())
    result = leakage.compare(values, kit_values())
    assert result.ratio == pytest.approx(1.0)
    assert result.worst_match == 1


def test_worst_state_exchanged():
    liberty = liberty_of("xor2_swap_worst.lib")
    assert max(liberty.values()) == max(kit_values().values())
    result = leakage.compare(liberty, kit_values())
    assert result.worst_match == 0
    assert not LOW <= result.ratio <= HIGH


def test_least_state_exchanged():
    result = leakage.compare(liberty_of("xor2_swap_least.lib"), kit_values())
    assert result.worst_match == 1
    assert result.ratio == pytest.approx(2.572 / 1.6228)
    assert not LOW <= result.ratio <= HIGH


# Liberty faults

def test_missing_state_fails():
    with pytest.raises(BenchError, match=r"no leakage_power group for A:1 B:1"):
        liberty_of("xor2_missing_state.lib")


def test_garbled_value_fails():
    with pytest.raises(BenchError, match=r"xor2_garbled.lib:22: '0.00x3' is not a number"):
        liberty_of("xor2_garbled.lib")


def test_two_groups_for_one_state_fail(tmp_path):
    # "B&A" is the state of "A&B", so the state is matched by its pin values and not by the string
    path = changed_liberty(tmp_path, 'when : "A&!B";', 'when : "B&A";')
    library = leakage.read_liberty(path)
    with pytest.raises(BenchError, match=r"a second leakage_power group for A:1 B:1"):
        leakage.liberty_leakage(library, "sa_xor2_1")


def test_when_in_another_order_is_read(tmp_path):
    path = changed_liberty(tmp_path, 'when : "A&!B";', 'when : " !B & A ";')
    values, _ = leakage.liberty_leakage(leakage.read_liberty(path), "sa_xor2_1")
    assert values == pytest.approx(kit_values())


@pytest.mark.parametrize("when, phrase", [
    ("A|B", r"is not a conjunction of input pins"),
    ("A&(B)", r"is not a conjunction of input pins"),
    ("A&C", r"names C, which is not an input"),
    ("A&A&B", r"names A twice"),
    ("A", r"leaves out B"),
])
def test_unreadable_when_fails(tmp_path, when, phrase):
    path = changed_liberty(tmp_path, 'when : "A&B";', f'when : "{when}";')
    with pytest.raises(BenchError, match=phrase):
        leakage.liberty_leakage(leakage.read_liberty(path), "sa_xor2_1")


@pytest.mark.parametrize("unit, factor", [('"1nW"', 1e-9), ('"100pW"', 1e-10), ('"1uW"', 1e-6)])
def test_power_unit(tmp_path, unit, factor):
    path = changed_liberty(tmp_path, 'leakage_power_unit : "1nW";', f"leakage_power_unit : {unit};")
    assert leakage.read_liberty(path).watts_per_unit == pytest.approx(factor)


@pytest.mark.parametrize("unit", ['"1nJ"', '"2nW"', '"1 nW"', '"1NW"'])
def test_unknown_power_unit_fails(tmp_path, unit):
    path = changed_liberty(tmp_path, 'leakage_power_unit : "1nW";', f"leakage_power_unit : {unit};")
    with pytest.raises(BenchError, match="is not a power unit that we read"):
        leakage.read_liberty(path)


@pytest.mark.parametrize("old, new, phrase", [
    ("    leakage_power_unit : \"1nW\";\n", "", r"0 leakage_power_unit attributes, not 1"),
    ("value : 0.0025720000;", "value : 0.0025720000;\n            related_pg_pin : \"VPWR\";",
     r"holds only value and when, not related_pg_pin"),
    ("value : 0.0025720000;", "value : \"0.0025720000\";", r"is not a number"),
    ("value : 0.0025720000;", "value : 0.0025720000", r"expected ';'"),
    ("    }\n}\n", "    }\n", r"group library opened on line 2 is not closed"),
])
def test_broken_liberty_fails(tmp_path, old, new, phrase):
    path = changed_liberty(tmp_path, old, new)
    with pytest.raises(BenchError, match=phrase):
        leakage.liberty_leakage(leakage.read_liberty(path), "sa_xor2_1")


def test_unreadable_liberty_fails(tmp_path):
    path = tmp_path / "binary.lib"
    path.write_bytes(b"\xff\xfe\x00library")
    with pytest.raises(BenchError, match=r"cannot be read"):
        leakage.read_liberty(path)


# cells against the netlist and the schematic

def test_cell_reads_its_views():
    subcircuits = leakage.netlist_subcircuits(CASES / "sa_xor2_1.spice")
    cell = leakage.read_cell("sa_xor2_1", subcircuits, [leakage.read_liberty(CASES / "xor2_tt.lib")], ROOT)
    assert cell.ports == PORTS and cell.inputs == INPUTS
    assert cell.liberty == pytest.approx(kit_values())


def test_cell_missing_from_liberty_fails():
    subcircuits = {"sa_xnor2_1": ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")}
    with pytest.raises(BenchError, match=r"sa_xnor2_1: no Liberty given holds the cell"):
        leakage.read_cell("sa_xnor2_1", subcircuits, [leakage.read_liberty(CASES / "xor2_tt.lib")], ROOT)


def test_liberty_inputs_differing_from_netlist_fail(tmp_path):
    text = re.sub(r"\bB\b", "C", (CASES / "xor2_tt.lib").read_text())
    path = tmp_path / "renamed.lib"
    path.write_text(text)
    subcircuits = leakage.netlist_subcircuits(CASES / "sa_xor2_1.spice")
    with pytest.raises(BenchError, match=r"Liberty input pins A C differ from the netlist's inputs A B"):
        leakage.read_cell("sa_xor2_1", subcircuits, [leakage.read_liberty(path)], ROOT)


def test_deck_prefixes_signal_nodes():
    # a pin named like an operator of ngspice's control language (eq, or) would not parse in v()
    cell = leakage.Cell("sa_eq2_1", ("A", "VGND", "VNB", "VPB", "VPWR", "X"), ("A",), {})
    deck = leakage.deck_text([cell], Path("h.spice"), Path("n.spice"), 1.8, "tt")
    assert "X1 pin_1_a vgnd vgnd vpb_1 vpwr_1 pin_1_x sa_eq2_1\n" in deck
    assert "v(pin_1_a)" in deck and "v(a)" not in deck
    assert "Vpwr_1 vpwr_1 0 0\n" in deck and "Vvgnd vgnd 0 -1.8\n" in deck


# ngspice output

def xor2_cell():
    return leakage.Cell("sa_xor2_1", PORTS, INPUTS, kit_values())


def parsed(text):
    return leakage.simulated_leakage([xor2_cell()], text, 1.8, 25.0)["sa_xor2_1"]


def test_good_output():
    simulation = parsed((CASES / "xor2.out").read_text())
    ratios = {state(0, 0): 1.00, state(0, 1): 0.98, state(1, 0): 1.03, state(1, 1): 1.01}
    assert simulation == pytest.approx({key: kit_values()[key] / ratios[key] for key in ratios}, rel=1e-8)


@pytest.mark.parametrize("old, new, phrase", [
    ("leak_1_2_vpb = -6.564724919e-13\n", "", r"printed no leak_1_2_vpb for A:1 B:0"),
    ("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb = -6.5647O4919e-13", r"is not a number"),
    ("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb = 6.564724919e-12", r"no ratio is defined"),
    ("leak_1_1_in_b = 0.0000000000e+00", "leak_1_1_in_b = -1.0000000000e-03",
     r"input B was -0.001 V, not 0 V, in state A:0 B:1"),
    ("TEMP = 25.000000", "TEMP = 27.000000", r"ran at 27 C, not at the corner's 25 C"),
    ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n", "", r"ran 0 operating points, not 4"),
    ("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb = -6.564724919e-13 A", r"does not read as name = value"),
    ("leak_1_2_vpb = -6.564724919e-13", "leak_1_2_vpb -6.564724919e-13", r"does not read as name = value"),
])
def test_broken_output_fails(old, new, phrase):
    text = (CASES / "xor2.out").read_text()
    assert old in text
    with pytest.raises(BenchError, match=phrase):
        parsed(text.replace(old, new))


def test_repeated_current_fails():
    text = (CASES / "xor2.out").read_text() + "leak_1_3_vpb = -1.0e-12\n"
    with pytest.raises(BenchError, match=r"printed leak_1_3_vpb twice"):
        parsed(text)


@pytest.mark.parametrize("line", ["Error: unknown subckt: x1 a b sa_nosuch_1",
                                  "Warning: singular matrix:  check node vpwr_1",
                                  "Note: Transient op started"])
def test_trouble_in_log_fails(line):
    text = (CASES / "xor2.out").read_text()
    leakage.check_log(text, "log")
    with pytest.raises(BenchError, match="^ngspice: "):
        leakage.check_log(text + line + "\n", "log")


# the command, with ngspice replaced by the hand-written output

def test_command_prints_two_figures_per_cell(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder: (CASES / "xor2.out").read_text())
    assert leakage.main(["--liberty", str(CASES / "xor2_tt.lib")], settings(tmp_path)) == 0
    text = capsys.readouterr().out
    assert figures(text) == {"sa_xor2_1_ratio": "1.030000", "sa_xor2_1_worst_match": "1"}
    assert [line for line in text.splitlines() if "=" in line] == ["sa_xor2_1_ratio = 1.030000",
                                                                  "sa_xor2_1_worst_match = 1"]
    assert "sa_xor2_1 worst: liberty A:0 B:0, simulation A:0 B:0\n" in text
    assert "sa_xor2_1 least: liberty A:1 B:0, simulation A:1 B:0\n" in text


@pytest.mark.parametrize("name, phrase", [
    ("nosuch.lib", r"Liberty .*nosuch.lib is missing"),
    ("xor2_missing_state.lib", r"no leakage_power group for A:1 B:1"),
    ("xor2_garbled.lib", r"'0.00x3' is not a number"),
])
def test_command_fails_on_bad_liberty(tmp_path, monkeypatch, capsys, name, phrase):
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    assert leakage.main(["--liberty", str(CASES / name)], settings(tmp_path)) == 1
    captured = capsys.readouterr()
    assert re.search(phrase, captured.err) and captured.err.startswith("leakage: ")
    assert not figures(captured.out)


def test_command_fails_on_other_corner(tmp_path, capsys):
    arguments = ["--liberty", str(CASES / "xor2_tt.lib")]
    assert leakage.main(arguments, settings(tmp_path, "ss", "1.6", "100")) == 1
    assert "is at 1.8 V, not at corner ss's 1.6 V" in capsys.readouterr().err


def test_command_fails_without_settings(tmp_path, capsys):
    environment = settings(tmp_path)
    del environment["SIGNOFF_HEADER"]
    assert leakage.main(["--liberty", str(CASES / "xor2_tt.lib")], environment) == 1
    assert "SIGNOFF_HEADER not set" in capsys.readouterr().err


# the corner's Liberty from the configuration

@pytest.fixture
def project(tmp_path):
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    (root / "lib").mkdir()
    shutil.copy(CASES / "xor2_tt.lib", root / "lib/case_tt_025C_1v80.lib")
    (root / "cells").mkdir()
    shutil.copy(ROOT / "cells/sa_xor2_1.cdl", root / "cells")
    return root


def test_corner_liberty(project):
    assert leakage.corner_liberty(project, "tt") == [project / "lib/case_tt_025C_1v80.lib"]


@pytest.mark.parametrize("corner, phrase", [
    ("ss", r"Liberty lib/case_ss_100C_1v60.lib of corner ss is missing"),
    ("ff", r"the \[\[corner\]\] ff of signoff/cells.toml lists no lib"),
    ("nokit", r"signoff/cells.toml has no \[\[corner\]\] named nokit"),
])
def test_corner_without_liberty_fails(project, corner, phrase):
    with pytest.raises(BenchError, match=phrase):
        leakage.corner_liberty(project, corner)


def test_command_reads_the_corner_liberty(project, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder: (CASES / "xor2.out").read_text())
    assert leakage.main(["--root", str(project)], settings(tmp_path)) == 0
    assert figures(capsys.readouterr().out)["sa_xor2_1_ratio"] == "1.030000"


def test_command_fails_on_missing_corner_liberty(project, tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(leakage, "run_ngspice", lambda deck, folder: pytest.fail("ngspice was started"))
    assert leakage.main(["--root", str(project)], settings(tmp_path, "ss", "1.6", "100")) == 1
    assert "Liberty lib/case_ss_100C_1v60.lib of corner ss is missing" in capsys.readouterr().err


# real ngspice runs; they need build/extracted from `make library` and fail without it

@pytest.fixture
def extracted_xor2(tmp_path):
    netlist = ROOT / "build/extracted/sa_xor2_1.spice"
    if not netlist.is_file():
        pytest.fail(f"{netlist} is missing: run make library first")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    copy = tmp_path / "cells.spice"
    shutil.copy(netlist, copy)
    return copy


def header(folder, gmin):
    """A header in the form of signoff's, at tt, with the given gmin."""
    path = folder / f"header_gmin_{gmin}.spice"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    path.write_text(f"* tt\n.lib {library} tt\n.option seed=1 gmin={gmin} abstol=1e-15\n.temp 25\n.param vdd=1.8\n")
    return path


def liberty_with(folder, watts):
    """xor2_tt.lib with every value replaced by the given leakage (W) of its state."""
    def value(match):
        when = leakage.when_state(leakage.Word(match["when"], True, 0), INPUTS, "case")
        return f'value : {watts[when] * 1e9:.12f};\n            when : "{match["when"]}";'

    text = re.sub(r'value : [^;]*;\s*when : "(?P<when>[^"]*)";', value, (CASES / "xor2_tt.lib").read_text())
    path = folder / "simulated.lib"
    path.write_text(text)
    return path


def test_default_gmin_pushes_the_least_state_out(extracted_xor2, tmp_path, capsys):
    # the Liberty is taken from a run at gmin=1e-15; at gmin=1e-12 ngspice adds about 1.8 pA at every
    # reverse-biased junction, far more than the least state's leakage
    first = tmp_path / "gmin_1e-15"
    first.mkdir()
    setting = leakage.read_setting(settings(first, header=header(tmp_path, "1e-15"), netlist=extracted_xor2))
    cell = leakage.Cell("sa_xor2_1", PORTS, INPUTS, {})
    simulation = leakage.simulate([cell], setting)["sa_xor2_1"]
    least = min(simulation, key=simulation.get)
    assert 0.05e-12 < simulation[least] < 1e-12

    second = tmp_path / "gmin_1e-12"
    second.mkdir()
    environment = settings(second, header=header(tmp_path, "1e-12"), netlist=extracted_xor2)
    assert leakage.main(["--liberty", str(liberty_with(tmp_path, simulation))], environment) == 0
    text = capsys.readouterr().out
    ratio = float(figures(text)["sa_xor2_1_ratio"])
    assert math.isfinite(ratio) and not LOW <= ratio <= HIGH
    assert f"sa_xor2_1 farthest from 1: {leakage.label(least, INPUTS)}\n" in text
    assert (second / "leakage.sp").is_file() and (second / "leakage.log").is_file()
