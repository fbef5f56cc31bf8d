import json
import math
from pathlib import Path

import numpy
import pytest

from sameheightsynth import characterise
from sameheightsynth.characterise import (
    CLOSE_NS, CLOSE_SHARE, GRID, LOADS_PF, SCREEN, SLEWS_NS, CharacteriseError, Corner, Edge, Group, Point, Spice, arc_request,
    corner_of, corners, crossing, crossings, cube, groups, last_before, merge, printed, read_data,
    slowest_states, table_entry,
)
from sameheightsynth.function import read

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests/cases/characterise"
SIGNOFF = CASES / "project/signoff"
PS = 1e-12


def cell(name):
    return read(CELLS / f"{name}.cdl")


def group_of(found, pin, sense):
    [group] = [group for group in found if group.pin == pin and group.sense == sense]
    return group


def measured_by(group, delays, points=GRID):
    """Points of every state of the group at the given grid points, from delays(index, slew, load, edge)
    in ps. The slew and energy of an edge follow its delay so that a table shows which state it took."""
    measured = {}
    for index, side in enumerate(group.states):
        for slew, load in points:
            edges = []
            for edge in ("rise", "fall"):
                delay = delays(index, slew, load, edge) * PS
                edges.append(Edge(delay, delay / 2, delay * 1e-3, 1e-15))
            measured[arc_request(group, side, slew, load)] = Point(*edges)
    return measured


# groups of the library's cells

def test_xor2_groups():
    found = groups(cell("sa_xor2_1"), "X")
    assert [(group.pin, group.sense, group.when) for group in found] == [
        ("A", "positive_unate", "!B"), ("A", "negative_unate", "B"),
        ("B", "positive_unate", "!A"), ("B", "negative_unate", "A")]
    assert [group.states for group in found] == [[{"B": 0}], [{"B": 1}], [{"A": 0}], [{"A": 1}]]
    assert all(group.output == "X" for group in found)


def test_xnor2_groups():
    found = groups(cell("sa_xnor2_1"), "Y")
    assert [(group.pin, group.sense, group.when) for group in found] == [
        ("A", "negative_unate", "!B"), ("A", "positive_unate", "B"),
        ("B", "negative_unate", "!A"), ("B", "positive_unate", "A")]


def test_cmpgt_groups():
    compare = cell("sa_cmpgt_1")
    equal, greater = groups(compare, "EQ_out"), groups(compare, "GT_out")
    assert sum(len(group.states) for group in equal) == 12
    assert sum(len(group.states) for group in greater) == 10
    assert sum(len(group.states) for group in equal + greater) == 22
    assert group_of(greater, "A", "positive_unate").when == "EQ_in&!GT_in&!B"
    assert group_of(greater, "B", "negative_unate").when == "EQ_in&!GT_in&A"
    assert group_of(greater, "EQ_in", "positive_unate").when == "!GT_in&A&!B"
    through = group_of(greater, "GT_in", "positive_unate")
    assert len(through.states) == 7 and through.when is None
    assert {group.pin for group in equal} == {"EQ_in", "A", "B"}
    assert group_of(equal, "EQ_in", "positive_unate").when is None
    assert len(group_of(equal, "A", "negative_unate").states) == 2
    assert group_of(equal, "A", "negative_unate").when == "EQ_in&!B"


def test_eq2_groups():
    found = groups(cell("sa_eq2_1"), "X")
    assert len(found) == 8
    assert all(len(group.states) == 2 and group.when is None for group in found)


@pytest.mark.parametrize("cell_name", ["sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1"])
def test_groups_switch_the_output(cell_name):
    function = cell(cell_name)
    for output in function.outputs:
        found = groups(function, output)
        assert len({group.key for group in found}) == len(found)
        for group in found:
            for side in group.states:
                low = function.value(output, {**side, group.pin: 0})
                high = function.value(output, {**side, group.pin: 1})
                assert (low, high) == ((0, 1) if group.sense == "positive_unate" else (1, 0))


def test_cube_exact():
    states = [{"A": 0, "B": 0, "C": 1}, {"A": 0, "B": 1, "C": 1}]
    assert cube(states, ["A", "B", "C"]) == "!A&C"
    assert cube([{"A": 1, "B": 0}], ["A", "B"]) == "A&!B"


def test_cube_not_exact():
    assert cube([{"A": 0, "B": 0}, {"A": 1, "B": 1}], ["A", "B"]) is None
    # A is fixed but the two states cover only half of the cube !A
    assert cube([{"A": 0, "B": 0, "C": 0}, {"A": 0, "B": 1, "C": 1}], ["A", "B", "C"]) is None
    every = [{"A": a, "B": b} for a in (0, 1) for b in (0, 1)]
    assert cube(every, ["A", "B"]) is None


# slowest states after screening

def two_states(sense="positive_unate"):
    return Group("X", "A", sense, [{"B": 0, "C": 0}, {"B": 1, "C": 0}])


@pytest.mark.parametrize("slow", [0, 1])
def test_slowest_of_two_either_order(slow):
    group = two_states()
    measured = measured_by(group, lambda index, slew, load, edge: 100 if index == slow else 80, SCREEN)
    assert slowest_states(group, measured) == [group.states[slow]]


@pytest.mark.parametrize("point", SCREEN[:-1])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("base, over, added", [
    (100, 100 * CLOSE_SHARE * 1.01, True), (100, 100 * CLOSE_SHARE * 0.99, False),    # share of the delay
    (20, CLOSE_NS * 1e3 * 1.02, True), (20, CLOSE_NS * 1e3 * 0.98, False),            # the floor in ps
])
def test_slower_at_a_screened_point(point, edge, base, over, added):
    group = two_states()

    def delays(index, slew, load, this_edge):
        if index == 0:
            return base
        return base + over if (slew, load) == point and this_edge == edge else base * 0.9

    measured = measured_by(group, delays, SCREEN)
    expected = group.states if added else group.states[:1]
    assert slowest_states(group, measured) == expected


def test_rise_and_fall_slowest_differ():
    group = two_states()
    measured = measured_by(group, lambda index, slew, load, edge: 100 if (index == 0) == (edge == "rise") else 80,
                           SCREEN)
    assert slowest_states(group, measured) == group.states
    measured = measured_by(group, lambda index, slew, load, edge: 100 if (index == 1) == (edge == "rise") else 80,
                           SCREEN)
    assert slowest_states(group, measured) == [group.states[1], group.states[0]]


def test_near_tie_between_edges_gives_one_state():
    group = two_states()
    # state 0 is slowest rising, state 1 falling, but by less than the share
    close = 100 * (1 + CLOSE_SHARE / 2)
    measured = measured_by(group, lambda index, slew, load, edge: close if (index == 0) == (edge == "rise")
                           else 100, SCREEN)
    assert slowest_states(group, measured) == [group.states[0]]


def test_slowest_missing_point():
    group = two_states()
    measured = measured_by(group, lambda index, slew, load, edge: 100, SCREEN[:-1])
    with pytest.raises(KeyError):
        slowest_states(group, measured)


# tables

def test_table_takes_the_slower_candidate_at_each_point():
    group = two_states()
    # the first state grows with the input slew and passes the flat second one at slew 4
    measured = measured_by(group, lambda index, slew, load, edge: 100 + 10 * slew if index == 0 else 131)
    entry = table_entry(group, group.states, measured)
    for slew, load in GRID:
        slowest = max(100 + 10 * slew, 131)
        for output_edge in ("rise", "fall"):
            assert entry[f"cell_{output_edge}"][slew][load] == pytest.approx(slowest * 1e-3)
            assert entry[f"{output_edge}_transition"][slew][load] == pytest.approx(slowest / 2 * 1e-3)
            assert entry[f"{output_edge}_energy"][slew][load] == pytest.approx(slowest * 1e-3)
    assert entry["chosen"]["cell_rise"] == [{"B": 0, "C": 0}, {"B": 1, "C": 0}]
    assert entry["cell_rise"][3][0] == pytest.approx(0.131)
    assert entry["cell_rise"][4][0] == pytest.approx(0.140)


def test_table_keeps_one_candidate():
    group = two_states()
    measured = measured_by(group, lambda index, slew, load, edge: 300 if index == 1 else 100)
    entry = table_entry(group, group.states[:1], measured)
    assert entry["cell_rise"][0][0] == pytest.approx(0.1)
    assert entry["chosen"]["cell_fall"] == [{"B": 0, "C": 0}]


@pytest.mark.parametrize("sense, rise_table, fall_table", [
    ("positive_unate", 0.1, 0.2),
    ("negative_unate", 0.2, 0.1),
])
def test_table_edges_follow_the_sense(sense, rise_table, fall_table):
    group = Group("X", "A", sense, [{"B": 0}], when="!B")
    # the input rising takes 100 ps and the input falling 200 ps
    measured = measured_by(group, lambda index, slew, load, edge: 100 if edge == "rise" else 200)
    entry = table_entry(group, group.states, measured)
    for slew, load in GRID:
        assert entry["cell_rise"][slew][load] == pytest.approx(rise_table)
        assert entry["cell_fall"][slew][load] == pytest.approx(fall_table)
        assert entry["rise_transition"][slew][load] == pytest.approx(rise_table / 2)
        assert entry["fall_transition"][slew][load] == pytest.approx(fall_table / 2)
        assert entry["rise_energy"][slew][load] == pytest.approx(rise_table)
        assert entry["fall_energy"][slew][load] == pytest.approx(fall_table)
    assert (entry["output"], entry["related_pin"], entry["timing_sense"], entry["when"]) == ("X", "A", sense, "!B")
    assert entry["states"] == [{"B": 0}]


def test_table_shape():
    group = Group("X", "A", "positive_unate", [{"B": 0}])
    entry = table_entry(group, group.states, measured_by(group, lambda index, slew, load, edge: 50))
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy"):
        assert len(entry[name]) == len(SLEWS_NS)
        assert all(len(row) == len(LOADS_PF) for row in entry[name])


@pytest.mark.parametrize("field", ["delay", "slew"])
@pytest.mark.parametrize("value", [0.0, -1e-12])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_table_non_positive_value(field, value, edge):
    group = Group("X", "A", "negative_unate", [{"B": 1}])
    measured = measured_by(group, lambda index, slew, load, this_edge: 100)
    setattr(getattr(measured[arc_request(group, {"B": 1}, 6, 2)], edge), field, value)
    with pytest.raises(CharacteriseError, match="not positive"):
        table_entry(group, group.states, measured)


def test_table_missing_point():
    group = Group("X", "A", "positive_unate", [{"B": 0}])
    measured = measured_by(group, lambda index, slew, load, edge: 100, GRID[:-1])
    with pytest.raises(KeyError):
        table_entry(group, group.states, measured)


# level crossings

def test_crossings_of_ramps():
    times = numpy.arange(11.0)
    rising = numpy.clip((times - 2) / 4, 0, 1)
    assert crossings(times, rising, 0.4, True) == pytest.approx([3.6])
    assert len(crossings(times, rising, 0.4, False)) == 0
    falling = 1 - rising
    assert crossings(times, falling, 0.4, False) == pytest.approx([4.4])
    assert len(crossings(times, falling, 0.4, True)) == 0


def test_crossings_of_an_rc_edge():
    # 40 steps over five time constants, where a straight line between the points reads the 50%
    # point about 2e-3 tau late
    tau = 1e-9
    times = numpy.linspace(0, 5 * tau, 41)
    rising = 1 - numpy.exp(-times / tau)
    for level in (0.2, 0.5, 0.8):
        expected = -tau * math.log(1 - level)
        assert crossing(times, rising, level, True, 0) == pytest.approx(expected, abs=1e-4 * tau)
        assert crossing(times, 1 - rising, 1 - level, False, 0) == pytest.approx(expected, abs=1e-4 * tau)
    slew = crossing(times, rising, 0.8, True, 0) - crossing(times, rising, 0.2, True, 0)
    assert slew == pytest.approx(tau * math.log(4), abs=2e-4 * tau)


def test_crossings_on_uneven_steps():
    tau = 1.0
    times = numpy.concatenate([numpy.linspace(0, 1, 21), numpy.linspace(1.3, 5, 12)])
    rising = 1 - numpy.exp(-times / tau)
    assert crossing(times, rising, 0.8, True, 0) == pytest.approx(math.log(5), abs=2e-3)


def test_no_crossing():
    times = numpy.linspace(0, 1, 11)
    flat = numpy.full(11, 0.3)
    assert crossing(times, flat, 0.5, True, 0) is None
    assert last_before(times, flat, 0.5, True, 1, 0) is None
    ramp = times.copy()
    assert crossing(times, ramp, 0.5, True, 0.6) is None
    assert crossing(times, ramp, 0.5, False, 0) is None
    assert crossing(times, ramp, 1.5, True, 0) is None


def test_last_before_picks_the_last():
    # three rising passages of 0.5 at 1.5, 3.5 and 5.5
    times = numpy.arange(8.0)
    wave = numpy.array([0, 0, 1, 0, 1, 0, 1, 1], dtype=float)
    assert crossings(times, wave, 0.5, True) == pytest.approx([1.5, 3.5, 5.5])
    assert crossings(times, wave, 0.5, False) == pytest.approx([2.5, 4.5])
    assert last_before(times, wave, 0.5, True, 6, 0) == pytest.approx(5.5)
    assert last_before(times, wave, 0.5, True, 5, 0) == pytest.approx(3.5)
    assert last_before(times, wave, 0.5, True, 5, 3.5) is None
    assert crossing(times, wave, 0.5, True, 1.5) == pytest.approx(3.5)


# ngspice's printed values and data files

def test_printed():
    lines = ["ngspice 12 -> print leak0 level0_x\n", "leak0 = -1.234000e-12\n", "level0_x = 1.799e+00\n",
             "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"]
    assert printed(lines, ["leak0", "level0_x"]) == {"leak0": -1.234e-12, "level0_x": 1.799}


@pytest.mark.parametrize("lines", [
    ["leak0 = 1e-12\n"],
    ["leak0 = 1e-12\n", "level0_x = abc\n"],
    ["leak0 = 1e-12\n", "level0_x = nan\n"],
    ["leak0 = 1e-12\n", "level0_x = inf\n"],
    [],
])
def test_printed_garbled(lines):
    with pytest.raises(CharacteriseError):
        printed(lines, ["leak0", "level0_x"])


def write_data(path, rows, header="time v(a) v(b)"):
    path.write_text(header + "\n" + "".join(" ".join(str(value) for value in row) + "\n" for row in rows))
    return path


def rows(count=12):
    return [[index * 1e-12, 0.1 * index, 1.8] for index in range(count)]


def test_read_data(tmp_path):
    table = read_data(write_data(tmp_path / "run1.txt", rows()), 2)
    assert table.shape == (12, 3)
    assert table[3, 0] == pytest.approx(3e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("change", ["word", "short row", "long row", "backwards", "nan", "few rows", "empty"])
def test_read_data_garbled(tmp_path, change):
    data = rows()
    if change == "word":
        data[5][1] = "1.0x"
    elif change == "short row":
        data[5] = data[5][:2]
    elif change == "long row":
        data[5] = data[5] + [0.0]
    elif change == "backwards":
        data[5][0] = 10e-12
    elif change == "nan":
        data[5][2] = "nan"
    elif change == "few rows":
        data = data[:9]
    else:
        data = []
    with pytest.raises(CharacteriseError):
        read_data(write_data(tmp_path / "run1.txt", data), 2)


def test_read_data_column_count(tmp_path):
    with pytest.raises(CharacteriseError, match="columns"):
        read_data(write_data(tmp_path / "run1.txt", rows()), 3)


def test_read_data_missing(tmp_path):
    with pytest.raises(CharacteriseError, match="no"):
        read_data(tmp_path / "run1.txt", 2)


# corners

def test_corners_merge_limits_and_project():
    found = corners(SIGNOFF / "merged.toml")
    assert found == {"tt": Corner("tt", "tt", 1.8, 25.0), "ss": Corner("ss", "ss", 1.6, 100.0)}
    assert corner_of("ss", SIGNOFF / "merged.toml") == Corner("ss", "ss", 1.6, 100.0)


def test_corner_given_twice_alike():
    assert corners(SIGNOFF / "same_vdd.toml")["tt"] == Corner("tt", "tt", 1.8, 25.0)


def test_library_corners():
    found = corners(ROOT / "signoff/cells.toml")
    assert found["tt"] == Corner("tt", "tt", 1.8, 25.0)
    assert found["ss"] == Corner("ss", "ss", 1.6, 100.0)


@pytest.mark.parametrize("config, message", [
    ("other_vdd.toml", "sets vdd twice"),
    ("no_vdd.toml", "needs process, vdd and temp"),
    ("text_vdd.toml", "needs process, vdd and temp"),
    ("no_corner.toml", "no \\[\\[corner\\]\\]"),
    ("garbled.toml", "not TOML"),
    ("missing_include.toml", "cannot read"),
    ("nosuch.toml", "cannot read"),
])
def test_corners_garbled(config, message):
    with pytest.raises(CharacteriseError, match=message):
        corners(SIGNOFF / config)


def test_unknown_corner():
    with pytest.raises(CharacteriseError, match="nocorner"):
        corner_of("nocorner", SIGNOFF / "merged.toml")


# merging the outputs' parts

def write_part(root, output, timing, static=True, transients=3):
    part = {"generator": characterise.GENERATOR, "cell": "sa_cmpgt_1", "corner": {"name": "tt"},
            "output": output, "netlist": "build/extracted/sa_cmpgt_1.spice", "options": "gmin=1e-15",
            "timing": timing, "transients": transients}
    if static:
        part["capacitance_pf"] = {"A": {"rise": 0.002, "fall": 0.002}}
        part["leakage_nw"] = [{"when": "!EQ_in&!GT_in&!A&!B", "value": 0.01}]
    path = characterise.part_path("sa_cmpgt_1", "tt", output, root)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(part))
    return path


EQUAL_TIMING = [{"output": "EQ_out", "related_pin": "EQ_in"}, {"output": "EQ_out", "related_pin": "A"}]
GREATER_TIMING = [{"output": "GT_out", "related_pin": "GT_in"}, {"output": "GT_out", "related_pin": "B"}]


def test_merge(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_part(tmp_path, "EQ_out", EQUAL_TIMING, static=False, transients=4)
    write_part(tmp_path, "GT_out", GREATER_TIMING, transients=5)
    target = merge("sa_cmpgt_1", "tt", root=tmp_path)
    assert target == tmp_path / "tt" / "sa_cmpgt_1.json"
    merged = json.loads(target.read_text())
    assert merged["timing"] == EQUAL_TIMING + GREATER_TIMING
    assert merged["transients"] == 9
    assert merged["inputs"] == ["EQ_in", "GT_in", "A", "B"]
    assert merged["outputs"] == {"EQ_out": "EQ_in & !(A ^ B)", "GT_out": "GT_in | (EQ_in & A & !B)"}
    assert merged["leakage_nw"] == [{"when": "!EQ_in&!GT_in&!A&!B", "value": 0.01}]
    assert merged["capacitance_pf"] == {"A": {"rise": 0.002, "fall": 0.002}}
    assert merged["corner"] == {"name": "tt"}
    assert merged["slews_ns"] == list(SLEWS_NS) and merged["loads_pf"] == list(LOADS_PF)


@pytest.mark.parametrize("missing", ["EQ_out", "GT_out"])
def test_merge_missing_part(tmp_path, monkeypatch, missing):
    monkeypatch.chdir(ROOT)
    if missing != "EQ_out":
        write_part(tmp_path, "EQ_out", EQUAL_TIMING, static=False)
    if missing != "GT_out":
        write_part(tmp_path, "GT_out", GREATER_TIMING)
    with pytest.raises(CharacteriseError, match=missing):
        merge("sa_cmpgt_1", "tt", root=tmp_path)


def test_merge_garbled_part(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    write_part(tmp_path, "EQ_out", EQUAL_TIMING, static=False).write_text('{"timing": [')
    write_part(tmp_path, "GT_out", GREATER_TIMING)
    with pytest.raises(CharacteriseError, match="cannot read"):
        merge("sa_cmpgt_1", "tt", root=tmp_path)


@pytest.mark.parametrize("key", ["leakage_nw", "capacitance_pf"])
def test_merge_last_part_without_static_figures(tmp_path, monkeypatch, key):
    monkeypatch.chdir(ROOT)
    # the static figures on the first output's part do not count
    write_part(tmp_path, "EQ_out", EQUAL_TIMING)
    path = write_part(tmp_path, "GT_out", GREATER_TIMING)
    part = json.loads(path.read_text())
    del part[key]
    path.write_text(json.dumps(part))
    with pytest.raises(CharacteriseError, match=key):
        merge("sa_cmpgt_1", "tt", root=tmp_path)


# ngspice's error lines

@pytest.mark.parametrize("line", [
    "Error: no such device or model name vnosuch",
    "Error: TSTOP is invalid, must be greater than zero.",
    "ERROR: fatal error in ngspice, exit(1)",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: trouble with node \"out\"",
    "Warning: singular matrix:  check node out",
    "Error: Could not find include file nosuch.spice",
    "ngspice 1 -> Error: Could not find include file nosuch.spice",
    "Warning: Dynamic gmin stepping failed, no convergence",
    "Error: unknown subckt: x1 in out nosub",
])
def test_error_lines(line):
    assert Spice.ERROR.search(line)


@pytest.mark.parametrize("line", [
    "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000",
    "No. of Data Rows : 618",
    "Using SPARSE 1.3 as Direct Linear Solver",
    "Note: No compatibility mode selected!",
    "leak0 = -1.234000e-12",
    "ngspice 10005 -> wrdata run1.txt v(in0_a) v(out0_x)",
    "done_3",
])
def test_ordinary_lines(line):
    assert not Spice.ERROR.search(line)


def test_spice_pipe(tmp_path):
    # the one test that runs ngspice, on an RC of 1 ns without the kit's models
    spice = Spice(tmp_path, str(CASES / "rc.spice"))
    try:
        lines = spice.send(["tran 10p 6n 0 10p", "wrdata rc.txt v(in) v(out)",
                            "let late = vecmax(v(out))", "print late"])
        assert printed(lines, ["late"])["late"] == pytest.approx(1 - math.exp(-5.9), abs=1e-3)
        table = read_data(tmp_path / "rc.txt", 2)
        times, out = table[:, 0], table[:, 2]
        half = crossing(times, out, 0.5, True, 0)
        assert half == pytest.approx(0.1005e-9 + 1e-9 * math.log(2), abs=5e-12)
        slew = crossing(times, out, 0.8, True, 0) - crossing(times, out, 0.2, True, 0)
        assert slew == pytest.approx(1e-9 * math.log(4), abs=5e-12)

        with pytest.raises(CharacteriseError, match="no such device"):
            spice.send(["alter @vnosuch[dc] = 1"])
        assert printed(spice.send(["print late"]), ["late"])["late"] == pytest.approx(1 - math.exp(-5.9), abs=1e-3)
    finally:
        spice.close()
    assert "tran 10p 6n" in (tmp_path / "ngspice.log").read_text()
