"""Every pin of every cell is clear of the operators of ngspice's control language: v(eq) in a
.control block is a syntax error, so neither signoff's decks nor a user's script could probe a pin
named eq (doc/design_review.rst, item 31)."""

from pathlib import Path

import pytest

from sameheightsynth.netlist import read_cell

ROOT = Path(__file__).resolve().parents[1]
CELLS = sorted((ROOT / "cells").glob("*.cdl"))
CASES = ROOT / "tests/cases/pin_names"
OPERATORS = {"eq", "ne", "gt", "lt", "ge", "le", "and", "or", "not"}


def operator_pins(path):
    """The ports of the cell in path named like an operator, compared as whole names in any case."""
    return [port for port in read_cell(path).ports if port.lower() in OPERATORS]


def test_every_central_cell_is_read():
    assert {"sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1"} <= {path.stem for path in CELLS}


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_pins_are_not_operators(path):
    assert operator_pins(path) == [], f"{path.name}: pins named like ngspice's control-language operators"


@pytest.mark.parametrize("case, found", [("eq_output.cdl", ["EQ"]), ("or_input.cdl", ["or"])])
def test_operator_pins_are_refused(case, found):
    assert operator_pins(CASES / case) == found
