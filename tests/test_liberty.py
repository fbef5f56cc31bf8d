"""The Liberty writer on hand-written characterisation files, and OpenSTA and Yosys reading what it writes."""

import json
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from sameheightsynth import liberty
from sameheightsynth.liberty import LibertyError
from sameheightsynth.verilog import read_liberty

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
XOR = "sa_testxor2_1"
CMP = "sa_testcmp_1"


def record(cell):
    return json.loads((CASES / f"{cell}.json").read_text())


def save(folder, cell, data):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def build(*paths, corner="tt", lef_dir=CASES):
    return liberty.build([str(path) for path in paths], corner, CASES, lef_dir)


def parse(text, folder):
    path = folder / "test.lib"
    path.write_text(text)
    return read_liberty(path)


def cell(library, name):
    return next(group for group in library.children("cell") if group.name == name)


def pin(group, name):
    return next(child for child in group.children("pin") if child.name == name)


def values(group):
    return [[float(item) for item in row.split(",")] for row in group.complex["values"][0]]


@pytest.fixture(scope="module")
def text():
    return build(CASES / f"{XOR}.json", CASES / f"{CMP}.json")


@pytest.fixture(scope="module")
def library(text, tmp_path_factory):
    return parse(text, tmp_path_factory.mktemp("lib"))


# names and header

@pytest.mark.parametrize("corner, tag", [
    ({"process": "tt", "vdd": 1.8, "temp": 25.0}, "tt_025C_1v80"),
    ({"process": "ss", "vdd": 1.6, "temp": 100.0}, "ss_100C_1v60"),
    ({"process": "ff", "vdd": 1.95, "temp": -40.0}, "ff_n40C_1v95"),
])
def test_corner_names(corner, tag):
    assert liberty.corner_tag(corner) == tag
    assert liberty.library_name(corner) == f"sameheightsynth__{tag}"


@pytest.mark.parametrize("corner", [
    {"process": "tt", "vdd": 1.8, "temp": 25.5},
    {"process": "tt", "vdd": 1.805, "temp": 25.0},
    {"process": "tt", "vdd": 1.8, "temp": 1000.0},
])
def test_corner_without_a_name(corner):
    with pytest.raises(LibertyError):
        liberty.corner_tag(corner)


def test_header(text, library):
    comment = text.split("*/")[0]
    assert "sameheightsynth.liberty" in comment
    assert f"{XOR}.json, {CMP}.json." in comment
    assert "/" not in comment.replace("/*", "")
    assert library.name == "sameheightsynth__tt_025C_1v80"
    assert library.attributes["default_operating_conditions"] == "tt_025C_1v80"
    conditions = library.children("operating_conditions")[0]
    assert (conditions.name, conditions.attributes["voltage"], conditions.attributes["temperature"]) == \
        ("tt_025C_1v80", "1.8", "25")
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [("1", "pf")]
    assert library.complex["voltage_map"] == [("VGND", "0"), ("VNB", "0"), ("VPB", "1.8"), ("VPWR", "1.8")]
    assert [group.name for group in library.children("cell")] == [XOR, CMP]


def test_same_output_twice(tmp_path):
    arguments = ["--corner", "tt", "--lef-dir", str(CASES), "--cells-dir", str(CASES),
                 str(CASES / f"{XOR}.json"), str(CASES / f"{CMP}.json")]
    assert liberty.main(arguments + ["--out", str(tmp_path / "first.lib")]) == 0
    assert liberty.main(arguments + ["--out", str(tmp_path / "second.lib")]) == 0
    assert (tmp_path / "first.lib").read_bytes() == (tmp_path / "second.lib").read_bytes()


# cell contents

def test_mean_leakage(library):
    xor = cell(library, XOR)
    assert float(xor.attributes["cell_leakage_power"]) == pytest.approx((0.0095 + 0.0034 + 0.0016 + 0.0026) / 4)
    groups = [(group.attributes["when"], float(group.attributes["value"])) for group in xor.children("leakage_power")]
    assert groups == [("!A&!B", 0.0095), ("!A&B", 0.0034), ("A&!B", 0.0016), ("A&B", 0.0026)]
    values_nw = [entry["value"] for entry in record(CMP)["leakage_nw"]]
    compare = cell(library, CMP)
    assert len(compare.children("leakage_power")) == 16
    assert float(compare.attributes["cell_leakage_power"]) == pytest.approx(sum(values_nw) / 16)


def test_area_from_lef(library, tmp_path):
    assert float(cell(library, XOR).attributes["area"]) == pytest.approx(3.22 * 2.72)
    assert float(cell(library, CMP).attributes["area"]) == pytest.approx(7.36 * 2.72)
    lef = (CASES / f"{XOR}.lef").read_text().replace("SIZE 3.220 BY", "SIZE 4.600 BY")
    (tmp_path / f"{XOR}.lef").write_text(lef)
    wider = parse(build(CASES / f"{XOR}.json", lef_dir=tmp_path), tmp_path)
    assert cell(wider, XOR).attributes["area"] == "12.512"


def test_power_pins(library):
    pg_pins = {group.name: group.attributes for group in cell(library, XOR).children("pg_pin")}
    assert pg_pins["VGND"]["pg_type"] == "primary_ground" and pg_pins["VGND"]["related_bias_pin"] == "VNB"
    assert pg_pins["VPWR"]["pg_type"] == "primary_power" and pg_pins["VPWR"]["related_bias_pin"] == "VPB"
    assert pg_pins["VNB"]["pg_type"] == "pwell" and pg_pins["VPB"]["pg_type"] == "nwell"


def test_input_pins(library):
    compare = cell(library, CMP)
    assert [group.name for group in compare.children("pin")] == ["EQ_in", "GT_in", "A", "B", "EQ_out", "GT_out"]
    a = pin(compare, "A").attributes
    assert (a["direction"], a["rise_capacitance"], a["fall_capacitance"]) == ("input", "0.0052", "0.0049")
    assert float(a["capacitance"]) == pytest.approx(0.00505)
    assert (a["max_transition"], a["related_power_pin"], a["related_ground_pin"]) == ("1.5", "VPWR", "VGND")


def test_output_pin(library):
    x = pin(cell(library, XOR), "X")
    assert x.attributes["function"] == "A^B"
    assert x.attributes["max_capacitance"] == "0.0769143"
    assert x.attributes["power_down_function"] == "(!VPWR + VGND)"
    entries = record(XOR)["timing"]
    largest = max(max(map(max, entry[name])) for entry in entries for name in ("rise_transition", "fall_transition"))
    assert largest < 1.5
    assert float(x.attributes["max_transition"]) == pytest.approx(largest)
    # the comparator's tables run past 1.5 ns, so its limit stays at 1.5 ns
    assert pin(cell(library, CMP), "GT_out").attributes["max_transition"] == "1.5"
    assert pin(cell(library, CMP), "EQ_out").attributes["function"] == "EQ_in&!(A^B)"


def test_internal_power_is_the_mean_of_the_arcs(library):
    x = pin(cell(library, XOR), "X")
    powers = x.children("internal_power")
    assert [group.attributes["related_pin"] for group in powers] == ["A", "B"]
    assert all("when" not in group.attributes for group in powers)
    first, second = [entry for entry in record(XOR)["timing"] if entry["related_pin"] == "A"]
    for name, energy in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
        table = values(powers[0].children(name)[0])
        assert table[3][5] == pytest.approx((first[energy][3][5] + second[energy][3][5]) / 2)


def test_timing_groups(library):
    x = pin(cell(library, XOR), "X")
    groups = x.children("timing")
    assert [(group.attributes["related_pin"], group.attributes["timing_sense"], group.attributes["when"])
            for group in groups] == [("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
                                     ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    assert all(group.attributes["sdf_cond"] == group.attributes["when"] for group in groups)
    assert all(group.attributes["timing_type"] == "combinational" for group in groups)
    entry = record(XOR)["timing"][1]
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        table = groups[1].children(name)[0]
        assert values(table) == entry[name]
        assert table.complex["index_1"][0][0].startswith("0.01, 0.0230506, 0.0531329")
    equal = pin(cell(library, CMP), "EQ_out").children("timing")[0]
    assert equal.attributes["related_pin"] == "EQ_in"
    assert "when" not in equal.attributes and "sdf_cond" not in equal.attributes
    assert pin(cell(library, CMP), "EQ_out").children("timing")[1].attributes["when"] == "EQ_in&B"


# broken inputs

def broken(change, cell_name=XOR):
    data = record(cell_name)
    change(data)
    return data


def drop_row(data):
    data["timing"][0]["cell_rise"].pop()


def drop_column(data):
    data["timing"][2]["fall_energy"][4].pop()


def put_nan(data):
    data["timing"][1]["rise_transition"][3][3] = float("nan")


def put_infinity(data):
    data["leakage_nw"][2]["value"] = float("inf")


def other_corner(data):
    data["corner"] = {"name": "ss", "process": "ss", "vdd": 1.6, "temp": 100.0}


def six_slews(data):
    data["slews_ns"].pop()


def drop_state(data):
    data["leakage_nw"].pop()


def wrong_when(data):
    data["leakage_nw"][0]["when"] = "!A"


def other_function(data):
    data["outputs"]["X"] = "A | B"


def drop_arcs_from_b(data):
    data["timing"] = [entry for entry in data["timing"] if entry["related_pin"] != "B"]


def arc_without_table(data):
    del data["timing"][3]["fall_energy"]


def unknown_sense(data):
    data["timing"][0]["timing_sense"] = "positive"


@pytest.mark.parametrize("change, message", [
    (drop_row, "must have 7 rows"),
    (drop_column, "row 4 must have 7 values"),
    (put_nan, "not a finite number"),
    (put_infinity, "not a finite number"),
    (other_corner, "is for corner 'ss', not 'tt'"),
    (six_slews, "slews_ns must hold 7 numbers"),
    (drop_state, "gives 3 of the 4 input states"),
    (wrong_when, "does not pick out state"),
    (other_function, "differs from the CDL's"),
    (drop_arcs_from_b, "no timing from B to X"),
    (arc_without_table, "must give"),
    (unknown_sense, "timing_sense 'positive'"),
])
def test_broken_json_fails(tmp_path, change, message):
    path = save(tmp_path, XOR, broken(change))
    with pytest.raises(LibertyError, match=message):
        build(path)


@pytest.mark.parametrize("field", ["generator", "corner", "loads_pf", "capacitance_pf", "leakage_nw", "timing"])
def test_missing_field_fails(tmp_path, field):
    path = save(tmp_path, XOR, broken(lambda data: data.pop(field)))
    with pytest.raises(LibertyError, match=f"no {field}"):
        build(path)


def test_arc_from_an_input_the_output_ignores_fails(tmp_path):
    def add_arc(data):
        data["timing"].append({**data["timing"][0], "related_pin": "GT_in"})

    path = save(tmp_path, CMP, broken(add_arc, CMP))
    with pytest.raises(LibertyError, match="EQ_out does not depend on GT_in"):
        build(path)


def test_corners_must_agree(tmp_path):
    def lower_supply(data):
        data["corner"]["vdd"] = 1.6

    path = save(tmp_path, CMP, broken(lower_supply, CMP))
    with pytest.raises(LibertyError, match="differs from"):
        build(CASES / f"{XOR}.json", path)
    with pytest.raises(LibertyError, match="differs from"):
        build(path, CASES / f"{XOR}.json")


def test_same_cell_twice_fails():
    with pytest.raises(LibertyError, match="given twice"):
        build(CASES / f"{XOR}.json", CASES / f"{XOR}.json")


def test_missing_lef_fails(tmp_path):
    with pytest.raises(LibertyError, match=f"{XOR}.lef is missing"):
        build(CASES / f"{XOR}.json", lef_dir=tmp_path)
    (tmp_path / f"{XOR}.lef").write_text(f"MACRO {XOR}\n  CLASS CORE ;\nEND {XOR}\n")
    with pytest.raises(LibertyError, match="one SIZE line"):
        build(CASES / f"{XOR}.json", lef_dir=tmp_path)


def test_command_fails_with_a_message(tmp_path, capsys):
    path = save(tmp_path / "char", XOR, broken(put_nan))
    out = tmp_path / "test.lib"
    code = liberty.main(["--corner", "tt", "--lef-dir", str(CASES), "--cells-dir", str(CASES),
                         "--out", str(out), str(path)])
    assert code == 1
    assert "not a finite number" in capsys.readouterr().err
    assert not out.exists()


# sign-off tools

def run_tool(command):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on the PATH")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def opensta(path, folder):
    script = folder / "read.tcl"
    script.write_text(f"read_liberty {path}\nexit\n")
    return run_tool(["sta", "-no_init", "-no_splash", "-exit", str(script)])


def yosys(path):
    return run_tool(["yosys", "-p", f"read_liberty -lib {path}"])


def test_tools_read_the_library(text, tmp_path):
    path = tmp_path / "test.lib"
    path.write_text(text)
    code, output = opensta(path, tmp_path)
    assert code == 0 and "warning" not in output.lower() and "error" not in output.lower(), output
    code, output = yosys(path)
    assert code == 0 and "warning" not in output.lower() and "error" not in output.lower(), output
    assert "Imported 2 cell types" in output


def test_tools_catch_a_garbled_library(text, tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace('timing_sense : "positive_unate"', 'timing_sense : "positive"', 1))
    code, output = opensta(path, tmp_path)
    assert "Warning" in output and "unknown timing_sense" in output
    path.write_text(text[:len(text) // 2])
    assert opensta(path, tmp_path)[0] != 0
    assert yosys(path)[0] != 0


# max_capacitance

def transition_entry(values):
    table = numpy.array([values, [value / 2 for value in values]])
    return {"rise_transition": table, "fall_transition": table / 4}


def test_max_capacitance_at_the_last_load_when_never_reached():
    assert liberty.max_capacitance([transition_entry([0.1, 0.5, 1.4])], [1.0, 2.0, 3.0]) == 3.0


@pytest.mark.parametrize("order", [0, 1])
def test_max_capacitance_follows_the_slowest_entry_in_either_order(order):
    slow, fast = transition_entry([0.5, 1.0, 2.0]), transition_entry([0.1, 0.2, 0.3])
    entries = [slow, fast] if order == 0 else [fast, slow]
    # 1.0 ns at load 2, 2.0 ns at load 3: 1.5 ns halfway
    assert liberty.max_capacitance(entries, [1.0, 2.0, 3.0]) == pytest.approx(2.5)


def test_max_capacitance_just_past_the_limit_at_a_grid_load():
    entries = [transition_entry([0.5, 1.5, 1.5001])]
    assert liberty.max_capacitance(entries, [1.0, 2.0, 3.0]) == pytest.approx(2.0, abs=1e-3)


def test_max_capacitance_fails_when_the_smallest_load_is_too_slow():
    with pytest.raises(liberty.LibertyError):
        liberty.max_capacitance([transition_entry([1.6, 2.0, 3.0])], [1.0, 2.0, 3.0])
