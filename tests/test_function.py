import itertools
from pathlib import Path

import pytest

from sameheightsynth.function import FunctionError, Node, liberty, parse, read, verilog

ROOT = Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"
CASES = ROOT / "tests/cases/function"


def name(pin):
    return Node("name", name=pin)


def table(tree, pins):
    return [tree.value(dict(zip(pins, bits))) for bits in itertools.product((0, 1), repeat=len(pins))]


def verilog_value(text, state):
    # Python's ~ & ^ | bind in the same order as Verilog's, and bit 0 of the result is the
    # one-bit value
    return eval(text, {"__builtins__": {}}, dict(state)) & 1


# precedence

@pytest.mark.parametrize("text, expected", [
    ("A | B & C", Node("|", (name("A"), Node("&", (name("B"), name("C")))))),
    ("A & B | C", Node("|", (Node("&", (name("A"), name("B"))), name("C")))),
    ("A | B ^ C", Node("|", (name("A"), Node("^", (name("B"), name("C")))))),
    ("A ^ B & C", Node("^", (name("A"), Node("&", (name("B"), name("C")))))),
    ("A & B == C", Node("&", (name("A"), Node("==", (name("B"), name("C")))))),
    ("!A == B", Node("==", (Node("!", (name("A"),)), name("B")))),
    ("!(A & B)", Node("!", (Node("&", (name("A"), name("B"))),))),
    ("(A | B) & C", Node("&", (Node("|", (name("A"), name("B"))), name("C")))),
    ("A & B & C", Node("&", (name("A"), name("B"), name("C")))),
    ("!!A", Node("!", (Node("!", (name("A"),)),))),
])
def test_precedence(text, expected):
    assert parse(text) == expected


def test_spaces_do_not_matter():
    assert parse("A&!(B^C)") == parse("  A & ! ( B ^ C )  ")


# truth tables

def test_equal_truth_table():
    assert table(parse("A == B"), ["A", "B"]) == [1, 0, 0, 1]


def test_xor_truth_table():
    assert table(parse("A ^ B"), ["A", "B"]) == [0, 1, 1, 0]
    assert table(parse("A ^ B ^ C"), ["A", "B", "C"]) == [0, 1, 1, 0, 1, 0, 0, 1]


def test_and_or_not_truth_tables():
    assert table(parse("A & B"), ["A", "B"]) == [0, 0, 0, 1]
    assert table(parse("A | B"), ["A", "B"]) == [0, 1, 1, 1]
    assert table(parse("!A"), ["A"]) == [1, 0]


# the library's cells

CELL_TEXT = [
    ("sa_xor2_1", "X", "A^B", "A ^ B"),
    ("sa_xnor2_1", "Y", "!(A^B)", "~(A ^ B)"),
    ("sa_eq2_1", "X", "!(A1^B1)&!(A0^B0)", "~(A1 ^ B1) & ~(A0 ^ B0)"),
    ("sa_cmpgt_1", "EQ_out", "EQ_in&!(A^B)", "EQ_in & ~(A ^ B)"),
    ("sa_cmpgt_1", "GT_out", "GT_in|(EQ_in&A&!B)", "GT_in | (EQ_in & A & ~B)"),
]


@pytest.mark.parametrize("cell_name, output, liberty_text, verilog_text", CELL_TEXT)
def test_cell_liberty_and_verilog(cell_name, output, liberty_text, verilog_text):
    tree = read(CELLS / f"{cell_name}.cdl").outputs[output]
    assert liberty(tree) == liberty_text
    assert verilog(tree) == verilog_text


@pytest.mark.parametrize("cell_name, output, liberty_text, verilog_text", CELL_TEXT)
def test_cell_round_trip(cell_name, output, liberty_text, verilog_text):
    cell = read(CELLS / f"{cell_name}.cdl")
    tree = cell.outputs[output]
    again = parse(liberty(tree))
    for state in cell.states():
        assert again.value(state) == tree.value(state), state
        assert verilog_value(verilog(tree), state) == tree.value(state), state


def test_cell_pins():
    cell = read(CELLS / "sa_cmpgt_1.cdl")
    assert cell.cell == "sa_cmpgt_1"
    assert cell.inputs == ("EQ_in", "GT_in", "A", "B")
    assert list(cell.outputs) == ["EQ_out", "GT_out"]
    assert cell.text == {"EQ_out": "EQ_in & !(A ^ B)", "GT_out": "GT_in | (EQ_in & A & !B)"}
    assert cell.value("GT_out", {"EQ_in": 1, "GT_in": 0, "A": 1, "B": 0}) == 1
    assert cell.value("GT_out", {"EQ_in": 1, "GT_in": 0, "A": 1, "B": 1}) == 0
    assert len(cell.states()) == 16


def test_words_ahead_of_the_function():
    cell = read(CASES / "sa_prose_1.cdl")
    assert cell.text == {"X": "!(A | B) | (A & B)"}
    assert table(cell.outputs["X"], ["A", "B"]) == [1, 0, 0, 1]


# The Liberty Reference Manual (function attribute) binds XOR tighter than AND, the opposite of
# our parser, so every mix of operators must be parenthesised in the Liberty text.
@pytest.mark.parametrize("text, liberty_text, verilog_text", [
    ("A ^ B & C", "A^(B&C)", "A ^ (B & C)"),
    ("(A ^ B) & C", "(A^B)&C", "(A ^ B) & C"),
    ("A | B & !C", "A|(B&!C)", "A | (B & ~C)"),
    ("A == B", "!(A^B)", "~(A ^ B)"),
    ("!(A == B)", "!(!(A^B))", "~(~(A ^ B))"),
    ("(A == B) ^ C", "!(A^B)^C", "~(A ^ B) ^ C"),
    ("!!A", "!!A", "~~A"),
])
def test_written_forms(text, liberty_text, verilog_text):
    tree = parse(text)
    assert liberty(tree) == liberty_text
    assert verilog(tree) == verilog_text
    for bits in itertools.product((0, 1), repeat=3):
        state = dict(zip("ABC", bits))
        assert parse(liberty_text).value(state) == tree.value(state)
        assert verilog_value(verilog_text, state) == tree.value(state)


# garbled expressions

@pytest.mark.parametrize("text", [
    "A & (B | C",
    "A & B)",
    "(A",
    "A &",
    "A | B ^",
    "!",
    "& A",
    "A + B",
    "A & 1",
    "A ~ B",
    "A B",
    "()",
    "",
    "A == B == C",
])
def test_garbled_expression(text):
    with pytest.raises(FunctionError):
        parse(text)


# garbled cells

@pytest.mark.parametrize("cell_name, message", [
    ("sa_missing_1", "no function for GT_out"),
    ("sa_stranger_1", "reads C"),
    ("sa_supply_1", "reads VPWR"),
    ("sa_feedback_1", "reads X"),
    ("sa_nopininfo_1", "no *.PININFO"),
    ("sa_garbled_1", "ends too early"),
    ("sa_twice_1", "two functions for X"),
    ("sa_notoutput_1", "'Y' is not an output"),
    ("sa_doubleequals_1", "cannot read"),
    ("sa_nohead_1", "the first line must read"),
])
def test_garbled_cell(cell_name, message):
    with pytest.raises(FunctionError) as raised:
        read(CASES / f"{cell_name}.cdl")
    assert message in str(raised.value)


def test_missing_file():
    with pytest.raises(FunctionError, match="missing"):
        read(CASES / "sa_nosuch_1.cdl")


def test_other_cell_name():
    with pytest.raises(FunctionError, match="the first line must read"):
        read(CELLS / "sa_xor2_1.cdl", "sa_xnor2_1")
