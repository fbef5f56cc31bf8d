"""Small helpers shared by the tests that run their own ngspice decks."""

import re
from pathlib import Path

import pytest

ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                   r"could not find|unknown (?:device|subckt|model)|cannot open|failed!")


def built(path):
    if not Path(path).is_file():
        pytest.fail(f"{path} is missing (`make library` builds it before the tests)", pytrace=False)
    return Path(path)


def subckt_ports(netlist, name):
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    pytest.fail(f"{netlist} has no .subckt {name}")
