"""Sleep states from a gate-level netlist: reading, evaluation, the stored value and the table."""

import os
from pathlib import Path

import pytest

from sameheightsynth import sleep
from sameheightsynth.sleep import SleepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sleep"
FIXTURES = ROOT / "tests/fixtures/sleep"
OURS = ROOT / "lib/sameheightsynth__tt_025C_1v80.lib"
KIT = FIXTURES / "sky130_fd_sc_hd_tt_excerpt.lib"
RTL = ROOT / "block/rangecmp6.v"
NETLIST = CASES / "rangecmp6_gates.v"

# the plan's table, states in CDL port order
PLAN = {"sa_cmpgt_1": {"0000", "0001", "1000", "1001"},
        "sa_eq2_1": {"0000", "0001", "0010", "0011"},
        "sa_xnor2_1": {"00"},
        "sa_xor2_1": {"00", "11"}}


@pytest.fixture(scope="module")
def models():
    found, _ = sleep.read_models([OURS], [KIT], cdl_dir=ROOT / "cells")
    return found


@pytest.fixture(scope="module")
def block(models):
    netlist = sleep.read_netlist(NETLIST)
    return netlist, sleep.read_stored(RTL)


@pytest.fixture(scope="module")
def derived(models, block):
    netlist, stored = block
    return sleep.sleep_states(netlist, models, stored)


def written(folder, text, name="case.v"):
    path = folder / name
    path.write_text(text)
    return path


# the derived table

def test_derived_states_equal_the_plan(derived):
    assert sleep.differences(derived, PLAN) == []
    assert {cell: derived.cells[cell]["pins"] for cell in PLAN} == {
        "sa_cmpgt_1": ["EQ_in", "GT_in", "A", "B"], "sa_eq2_1": ["A1", "A0", "B1", "B0"],
        "sa_xnor2_1": ["A", "B"], "sa_xor2_1": ["A", "B"]}


def test_where_the_states_are_held(derived):
    xor = derived.cells["sa_xor2_1"]["states"]
    assert sorted(xor["00"]) == ["par45", "par_out"] and xor["11"] == ["par0123"]
    assert sorted(derived.cells["sa_xnor2_1"]["states"]["00"]) == ["par01", "par23"]
    # slice 5 always sees the top of the chain, so it never holds EQ_in = 0
    assert "slice[5].cmp" not in derived.cells["sa_cmpgt_1"]["states"]["0000"]
    assert "slice[5].cmp" in derived.cells["sa_cmpgt_1"]["states"]["1001"]


def test_stored_value_of_the_block(models, block):
    netlist, stored = block
    assert (stored.value, stored.width) == (0b100000, 6)
    evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, "addr", 0))
    states = {name: "".join(map(str, levels)) for name, levels in evaluation.states.items()}
    assert states["slice[5].cmp"] == "1001"
    assert all(states[f"slice[{index}].cmp"] == "0000" for index in range(5))
    assert states["top_group"] == "0010"
    assert states["par0123"] == "11"


@pytest.mark.parametrize("cell, state, moved", [
    ("sa_cmpgt_1", "1001", "1011"),
    ("sa_eq2_1", "0010", "1010"),
    ("sa_xnor2_1", "00", "01"),
    ("sa_xor2_1", "11", "10"),
])
def test_a_state_one_bit_away_fails(derived, cell, state, moved):
    wrong = {name: set(states) for name, states in PLAN.items()}
    wrong[cell] = (wrong[cell] - {state}) | {moved}
    lines = sleep.differences(derived, wrong)
    pins = derived.cells[cell]["pins"]
    assert lines == [f"{cell}: {sleep.label_pins(pins, state)} is derived but not in the table",
                     f"{cell}: {sleep.label_pins(pins, moved)} is in the table but not derived"]


def test_a_missing_cell_and_an_extra_cell_fail(derived):
    assert sleep.differences(derived, {cell: PLAN[cell] for cell in PLAN if cell != "sa_eq2_1"}) == [
        "sa_eq2_1: derived, but not in the table"]
    lines = sleep.differences(derived, {**PLAN, "sa_cmpgt_2": {"0000"}})
    assert lines == ["sa_cmpgt_2: in the table, but the netlist holds no instance of it"]


@pytest.mark.parametrize("name", ["sleep_states.toml", "sleep_states_pins.toml"])
def test_table_file_matches(derived, name):
    sleep.compare_table(derived, CASES / name)


def test_table_file_one_bit_away_fails(derived):
    with pytest.raises(SleepError) as error:
        sleep.compare_table(derived, CASES / "sleep_states_one_bit.toml")
    assert "sa_xor2_1: A=1 B=1 is derived but not in the table" in str(error.value)
    assert "sa_xor2_1: A=1 B=0 is in the table but not derived" in str(error.value)


def test_table_with_other_pins_fails(derived, tmp_path):
    text = (CASES / "sleep_states.toml").read_text().replace('["A1", "A0", "B1", "B0"]', '["A0", "A1", "B0", "B1"]')
    with pytest.raises(SleepError, match="sa_eq2_1: the table's pins A0 A1 B0 B1 differ"):
        sleep.compare_table(derived, written(tmp_path, text, "table.toml"))


@pytest.mark.parametrize("text, message", [
    ("[cells.sa_xor2_1\n", "is not TOML"),
    ("title = 1\n", "no \\[cells.NAME\\] tables"),
    ('[cells.sa_xor2_1]\npins = ["A", "B"]\nstates = ["0"]\n', "cannot read the state '0'"),
    ('[cells.sa_xor2_1]\npins = ["A", "B"]\nstates = [{ A = 0 }]\n', "must give every pin"),
    ('[cells.sa_xor2_1]\npins = ["A", "B"]\n', "no states"),
])
def test_garbled_table_fails(derived, tmp_path, text, message):
    with pytest.raises(SleepError, match=message):
        sleep.compare_table(derived, written(tmp_path, text, "table.toml"))


def test_missing_table_fails(derived, tmp_path):
    with pytest.raises(SleepError, match="cannot be read"):
        sleep.compare_table(derived, tmp_path / "study/sleep_states.toml")


def test_written_table_reads_back(derived, tmp_path):
    path = tmp_path / "sleep_states.toml"
    sleep.write_table(path, derived, NETLIST.name)
    table = sleep.read_table(path)
    assert {cell: entry["states"] for cell, entry in table.items() if entry["side"] == "ours"} == PLAN
    assert table["sky130_fd_sc_hd__conb_1"]["states"] == {""}
    sleep.compare_table(derived, path)


def test_command_compares_tables(derived, tmp_path, capsys):
    path = tmp_path / "sleep_states.toml"
    sleep.write_table(path, derived, NETLIST.name)
    assert sleep.main(["compare", str(path), str(CASES / "sleep_states.toml")]) == 0
    assert sleep.main(["compare", str(path), str(CASES / "sleep_states_one_bit.toml")]) == 1
    assert "is in the table but not derived" in capsys.readouterr().err


def test_routed_block_states():
    netlist_path = ROOT / "build/block/6_final.v"
    if not netlist_path.is_file():
        pytest.fail(f"{netlist_path} is missing: make check runs make block before the tests", pytrace=False)
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
    netlist = sleep.read_netlist(netlist_path)
    cells = {instance.cell for instance in netlist.instances.values()}
    models, _ = sleep.read_models([OURS], [kit], cells, ROOT / "cells")
    derived = sleep.sleep_states(netlist, models, sleep.read_stored(RTL))
    assert sleep.differences(derived, PLAN) == []


# evaluation

def test_liberty_functions_and_order(models):
    cmpgt = models["sa_cmpgt_1"]
    assert cmpgt.inputs == ("EQ_in", "GT_in", "A", "B")
    assert cmpgt.outputs["GT_out"][(1, 0, 1, 0)] == 1 and cmpgt.outputs["GT_out"][(1, 0, 1, 1)] == 0
    assert cmpgt.outputs["EQ_out"][(1, 0, 1, 1)] == 1 and cmpgt.outputs["EQ_out"][(0, 0, 1, 1)] == 0
    assert models["sky130_fd_sc_hd__conb_1"].outputs == {"HI": {(): 1}, "LO": {(): 0}}
    assert models["sky130_fd_sc_hd__or2_1"].outputs["X"] == {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}


def test_every_address_gives_the_block_outputs(models, block):
    netlist, _ = block
    for address in range(64):
        values = sleep.evaluate(netlist, models, sleep.address_levels(netlist, "addr", address)).values
        assert values["eq"] == int(address == 32) and values["gt"] == int(address > 32)
        assert values["hit"] == int(address >= 32) and values["top_eq"] == int(address >> 4 == 2)
        assert values["parity"] == bin(address).count("1") % 2


HEAD = "module top (x, a);\n output x;\n input a;\n wire n;\n"


@pytest.mark.parametrize("body, message", [
    (" sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(n));\n sky130_fd_sc_hd__buf_2 u2 (.A(a), .X(n));\n"
     " sky130_fd_sc_hd__buf_2 u3 (.A(n), .X(x));\n", "net n is driven by"),
    (" sky130_fd_sc_hd__buf_2 u1 (.A(n), .X(x));\n", "net n read by u1 has no driver"),
    (" sky130_fd_sc_hd__buf_2 u1 (.X(x));\n", "input A of u1 is not connected"),
    (" sky130_fd_sc_hd__buf_2 u1 (.A(), .X(x));\n", "input A of u1 is not connected"),
    (" sky130_fd_sc_hd__inv_1 u1 (.A(a), .Y(x));\n", "which no Liberty given holds"),
    (" sky130_fd_sc_hd__buf_2 u1 (.A(a), .Z(x));\n", "connects Z"),
    (" sky130_fd_sc_hd__or2_1 u1 (.A(a), .B(n), .X(n));\n sky130_fd_sc_hd__buf_2 u2 (.A(n), .X(x));\n",
     "combinational loop"),
    ("", "output port x has no driver"),
])
def test_broken_netlist_fails(models, tmp_path, body, message):
    netlist = sleep.read_netlist(written(tmp_path, HEAD + body + "endmodule\n"))
    with pytest.raises(SleepError, match=message):
        sleep.evaluate(netlist, models, {"a": 0})


@pytest.mark.parametrize("text, message", [
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x));\n", "no complete module"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x));\nendmodule\nmodule other ();\nendmodule\n", "more than one module"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a[3]), .X(x));\nendmodule\n", "outside the range"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x));\nendmodule\n stray\n", "text after the last statement"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x));\n sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x));\nendmodule\n",
     "u1 written twice"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(m), .X(x));\nendmodule\n", "m is not declared"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (a, x);\nendmodule\n", "connections must be named"),
    (HEAD + " sky130_fd_sc_hd__buf_2 u1 (.A(a), .X(x))\nendmodule\n", "unparsed text before endmodule"),
    (HEAD + " buf u1 x a;\nendmodule\n", "unparsed statement"),
])
def test_garbled_netlist_fails(tmp_path, text, message):
    with pytest.raises(SleepError, match=message):
        sleep.read_netlist(written(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SleepError, match="cannot be read"):
        sleep.read_netlist(tmp_path / "6_final.v")


def test_constants_and_assigns(models, tmp_path):
    text = (HEAD + " wire m;\n assign m = n;\n sky130_fd_sc_hd__or2_1 u1 (.A(a), .B(1'b0), .X(n));\n"
            " sky130_fd_sc_hd__buf_2 u2 (.A(m), .X(x));\nendmodule\n")
    netlist = sleep.read_netlist(written(tmp_path, text))
    for level in (0, 1):
        evaluation = sleep.evaluate(netlist, models, {"a": level})
        assert evaluation.states["u1"] == (level, 0) and evaluation.values["x"] == level


# the stored value

def test_stored_pins_from_the_rtl():
    stored = sleep.read_stored(RTL)
    pins = {(pin.instance, pin.pin): pin.bit for pin in stored.pins}
    assert pins == {**{(f"slice[{bit}].cmp", "B"): bit for bit in range(6)},
                    ("top_group", "B1"): 5, ("top_group", "B0"): 4}


def test_stored_nets_of_the_case(models, block):
    netlist, stored = block
    assert sleep.stored_nets(netlist, models, stored) == {
        **{f"stored{bit}": bit for bit in range(6)}, "group1": 5, "group0": 4}


def test_tie_against_the_rtl_fails(models, block, tmp_path):
    text = NETLIST.read_text().replace("\\slice[3].cmp_5  (.LO(stored3))", "\\slice[3].cmp_5  (.HI(stored3))")
    netlist = sleep.read_netlist(written(tmp_path, text))
    with pytest.raises(SleepError, match=r"tie slice\[3\].cmp_5 holds 1 for STORED\[3\], where the RTL's value has 0"):
        sleep.stored_nets(netlist, models, block[1])


def test_stored_bit_through_a_buffer_fails(models, block, tmp_path):
    text = NETLIST.read_text().replace(".B(stored2),", ".B(buffered2),").replace(
        " wire p01;", " wire p01;\n wire buffered2;\n sky130_fd_sc_hd__buf_2 hold2 (.A(stored2), .X(buffered2));")
    netlist = sleep.read_netlist(written(tmp_path, text))
    with pytest.raises(SleepError, match="net buffered2 is not driven by a tie cell"):
        sleep.stored_nets(netlist, models, block[1])


def test_missing_stored_instance_fails(models, block, tmp_path):
    text = NETLIST.read_text().replace("top_group (", "top_pair (")
    netlist = sleep.read_netlist(written(tmp_path, text))
    with pytest.raises(SleepError, match="no instance top_group"):
        sleep.stored_nets(netlist, models, block[1])


@pytest.mark.parametrize("old, new, message", [
    (".B     (STORED[i]),", ".B     (STORED[i + 6]),", "reaches bit 11"),
    (".B     (STORED[i]),", ".B     (STORED[j]),", "no enclosing loop's variable"),
    (".B0(STORED[4]),", ".B0(STORED[4] & addr[0]),", "cannot be followed"),
    ("localparam [5:0] STORED = 6'b100000;", "", "0 declarations of STORED"),
    ("localparam [5:0] STORED = 6'b100000;", "localparam [5:0] STORED = 6'b1000000;", "does not fit"),
])
def test_rtl_that_cannot_be_followed_fails(tmp_path, old, new, message):
    text = RTL.read_text()
    assert text.count(old) == 1
    with pytest.raises(SleepError, match=message):
        sleep.read_stored(written(tmp_path, text.replace(old, new), "rangecmp6.v"))


# Liberty

def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SleepError, match="cannot be read"):
        sleep.read_models([tmp_path / "missing.lib"], [KIT])


def test_garbled_liberty_fails(tmp_path):
    text = KIT.read_text()
    cut = written(tmp_path, text[: text.index('cell ("sky130_fd_sc_hd__or2_1")') + 40], "cut.lib")
    with pytest.raises(SleepError, match="liberty-parser cannot read it"):
        sleep.read_models([], [cut])


def test_cell_in_two_libraries_fails():
    with pytest.raises(SleepError, match="sky130_fd_sc_hd__buf_2 is in both"):
        sleep.read_models([], [KIT, KIT])


def test_liberty_inputs_against_the_cdl_fail(tmp_path):
    text = (CASES / "ours_case_tt.lib").read_text().replace('pin ("GT_in")', 'pin ("GT_IN")').replace(
        "GT_in", "GT_IN")
    with pytest.raises(SleepError, match="differ from the CDL's"):
        sleep.read_models([written(tmp_path, text, "ours.lib")], [], cdl_dir=ROOT / "cells")


def test_leakage_by_state(models):
    xor = models["sa_xor2_1"]
    assert len(xor.leakage) == 4
    case, _ = sleep.read_models([CASES / "ours_case_tt.lib"], [KIT], cdl_dir=ROOT / "cells")
    assert case["sa_cmpgt_1"].leakage_of((1, 0, 0, 1)) == pytest.approx(49e-12, rel=1e-12)
    assert case["sa_xor2_1"].leakage_of((1, 0)) == pytest.approx(12e-12, rel=1e-12)
    assert case["sky130_fd_sc_hd__conb_1"].leakage_of(()) == pytest.approx(3.240037e-12, rel=1e-12)
    assert case["sky130_fd_sc_hd__buf_2"].leakage_of((0,)) == pytest.approx(5.6021e-12, rel=1e-12)


def test_missing_leakage_state_fails(tmp_path):
    text = (CASES / "ours_case_tt.lib").read_text()
    group = '    leakage_power () {\n      value : 13;\n      when : "A&B";\n    }\n'
    assert text.count(group) == 1
    case, _ = sleep.read_models([written(tmp_path, text.replace(group, ""), "ours.lib")], [], cdl_dir=ROOT / "cells")
    with pytest.raises(SleepError, match="0 leakage_power groups hold A=1 B=1, not one"):
        case["sa_xor2_1"].leakage_of((1, 1))
