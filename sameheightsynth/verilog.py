"""Verilog models of our cells, with specify delays from our own Liberty file."""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import function
from .layout import replace_atomically
from .liberty import depends, number
from .netlist import POWER_PORTS

# specify delays come from the third slew and the third load of each table
POINT = (2, 2)
SUPPLIES = (("VPWR", "supply1"), ("VGND", "supply0"), ("VPB", "supply1"), ("VNB", "supply0"))
TOKEN = re.compile(r'\s*(?:(?P<string>"[^"]*")|(?P<mark>[(){}:;,])|(?P<word>[^\s(){}:;,"]+))')


class VerilogError(Exception):
    pass


# Liberty reading

@dataclass
class Group:
    kind: str
    arguments: tuple
    attributes: dict = field(default_factory=dict)    # simple attributes, quotes removed
    complex: dict = field(default_factory=dict)       # name -> list of argument tuples
    groups: list = field(default_factory=list)
    line: int = 0

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


class LibertyReader:
    """Enough of the Liberty grammar for the files that sameheightsynth.liberty writes."""

    def __init__(self, text, source):
        self.source = source
        text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.DOTALL)
        text = re.sub(r"\\(?=[ \t]*\n)", " ", text)
        self.items = []
        position, line = 0, 1
        while position < len(text):
            match = TOKEN.match(text, position)
            if not match:
                if text[position:].strip():
                    raise VerilogError(f"{source}:{line}: cannot read '{text[position:].split()[0]}'")
                break
            line += text.count("\n", position, match.start(match.lastgroup))
            self.items.append((match.lastgroup, match.group(match.lastgroup), line))
            line += text.count("\n", match.start(match.lastgroup), match.end())
            position = match.end()
        self.position = 0

    def fail(self, message):
        line = self.items[min(self.position, len(self.items) - 1)][2] if self.items else 1
        raise VerilogError(f"{self.source}:{line}: {message}")

    def peek(self):
        return self.items[self.position][1] if self.position < len(self.items) else None

    def take(self, expected=None):
        if self.position >= len(self.items):
            self.fail("the file ends inside a group")
        kind, value, _ = self.items[self.position]
        if expected is not None and value != expected:
            self.fail(f"'{expected}' expected, found '{value}'")
        self.position += 1
        return kind, value

    def value(self):
        kind, value = self.take()
        if kind == "mark":
            self.fail(f"a value expected, found '{value}'")
        return value[1:-1] if kind == "string" else value

    def library(self):
        _, word = self.take()
        if word != "library":
            self.fail("the file must hold one library group")
        group = self.statement(word)
        if group is None or self.peek() is not None:
            self.fail("the file must hold one library group")
        return group

    def statement(self, word, parent=None):
        line = self.items[self.position - 1][2]
        _, mark = self.take()
        if mark == ":" and parent is None:
            self.fail(f"'{word}' must open a group")
        if mark == ":":
            value = self.value()
            self.take(";")
            parent.attributes[word] = value
            return None
        if mark != "(":
            self.fail(f"':' or '(' expected after '{word}'")
        arguments = []
        while self.peek() != ")":
            arguments.append(self.value())
            if self.peek() == ",":
                self.take()
        self.take(")")
        if self.peek() != "{":
            if self.peek() == ";":
                self.take()
            if parent is None:
                self.fail(f"'{word}' must open a group")
            parent.complex.setdefault(word, []).append(tuple(arguments))
            return None
        self.take("{")
        group = Group(word, tuple(arguments), line=line)
        while self.peek() != "}":
            kind, child = self.take()
            if kind != "word":
                self.fail(f"an attribute or group expected, found '{child}'")
            inner = self.statement(child, group)
            if inner is not None:
                group.groups.append(inner)
        self.take("}")
        return group


def read_liberty(path) -> Group:
    path = Path(path)
    if not path.is_file():
        raise VerilogError(f"{path} is missing")
    return LibertyReader(path.read_text(encoding="utf-8"), path.name).library()


def numbers(group, name, where):
    entries = group.complex.get(name)
    if not entries or len(entries) != 1:
        raise VerilogError(f"{where} has no {name}")
    try:
        return [[float(item) for item in argument.split(",")] for argument in entries[0]]
    except ValueError:
        raise VerilogError(f"{where}: cannot read the numbers of {name}") from None


@dataclass
class Table:
    index_1: list
    index_2: list
    values: list    # rows by index_1

    def at(self, point):
        return self.values[point[0]][point[1]]


def read_table(timing, name, where):
    tables = timing.children(name)
    if len(tables) != 1:
        raise VerilogError(f"{where} has {len(tables)} {name} tables, not one")
    where = f"{where} {name}"
    index_1 = numbers(tables[0], "index_1", where)
    index_2 = numbers(tables[0], "index_2", where)
    rows = numbers(tables[0], "values", where)
    if len(index_1) != 1 or len(index_2) != 1:
        raise VerilogError(f"{where}: index_1 and index_2 must each be one list")
    index_1, index_2 = index_1[0], index_2[0]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise VerilogError(f"{where}: values are not {len(index_1)} rows of {len(index_2)}")
    if len(index_1) <= POINT[0] or len(index_2) <= POINT[1]:
        raise VerilogError(f"{where} has no entry {POINT[0]}, {POINT[1]}")
    return Table(index_1, index_2, rows)


def cell_group(library, cell):
    cells = [group for group in library.children("cell") if group.name == cell]
    if len(cells) != 1:
        raise VerilogError(f"the Liberty file has {len(cells)} cells named {cell}, not one")
    return cells[0]


def pin_group(cell, pin):
    pins = [group for group in cell.children("pin") if group.name == pin]
    if len(pins) != 1:
        raise VerilogError(f"cell {cell.name} has {len(pins)} pins named {pin}, not one")
    return pins[0]


@dataclass
class Arc:
    rise: float
    fall: float


def arcs(library, cell_function):
    """Largest cell_rise and cell_fall over the timing groups of each input and output, at POINT."""
    cell = cell_group(library, cell_function.cell)
    found, point = {}, None
    for pin in cell_function.inputs:
        pin_group(cell, pin)
    for output in cell_function.outputs:
        for timing in pin_group(cell, output).children("timing"):
            where = f"{cell.name} pin {output} timing at line {timing.line}"
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise VerilogError(f"{where} has no related_pin")
            rise, fall = read_table(timing, "cell_rise", where), read_table(timing, "cell_fall", where)
            for table in (rise, fall):
                here = (table.index_1[POINT[0]], table.index_2[POINT[1]])
                if point is not None and here != point:
                    raise VerilogError(f"{where}: the table point {here[0]} ns, {here[1]} pF differs from "
                                       f"{point[0]} ns, {point[1]} pF of the tables before it")
                point = here
            for pin in related:
                if pin not in cell_function.inputs:
                    raise VerilogError(f"{where}: related_pin {pin} is not an input of the CDL")
                arc = found.setdefault((pin, output), Arc(rise.at(POINT), fall.at(POINT)))
                arc.rise = max(arc.rise, rise.at(POINT))
                arc.fall = max(arc.fall, fall.at(POINT))
        for pin in cell_function.inputs:
            if depends(cell_function, output, pin) and (pin, output) not in found:
                raise VerilogError(f"cell {cell.name} has no timing from {pin} to {output}")
    return found, point


# Verilog writing

def ports(path, cell):
    lines = Path(path).read_text(encoding="utf-8").splitlines()
    pins = function.pininfo(path, lines, cell)
    signals = [(pin, direction) for pin, direction in pins if pin not in POWER_PORTS]
    odd = [pin for pin, direction in signals if direction == "B"]
    if odd:
        raise VerilogError(f"{path}: inout signal pins ({' '.join(odd)}) have no model here")
    return signals


def model(cdl, library, liberty_name) -> str:
    try:
        cell_function = function.read(cdl)
        signals = ports(cdl, cell_function.cell)
    except function.FunctionError as error:
        raise VerilogError(str(error)) from None
    cell = cell_function.cell
    found, (slew, load) = arcs(library, cell_function)
    directions = {"I": "input", "O": "output"}
    lines = [
        f"// {cell}: generated by sameheightsynth.verilog from {liberty_name}, specify delays at input "
        f"transition {number(slew)} ns and output load {number(load)} pF",
        "`timescale 1ns / 1ps",
        "`default_nettype none",
        "",
        "`celldefine",
        f"module {cell} (",
    ]
    lines += [f"    {pin}," for pin, _ in signals[:-1]] + [f"    {signals[-1][0]}"]
    lines += ["`ifdef USE_POWER_PINS", "    , " + ", ".join(pin for pin, _ in SUPPLIES), "`endif", ");"]
    lines += [f"    {directions[direction]} wire {pin};" for pin, direction in signals]

    # supplies
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"    inout wire {pin};" for pin, _ in SUPPLIES]
    lines.append("`else")
    lines += [f"    {kind} {pin};" for pin, kind in SUPPLIES]
    lines += ["`endif", ""]

    for output, node in cell_function.outputs.items():
        lines.append(f"    assign {output} = {function.verilog(node)};")
    lines += ["", "    specify"]
    for output in cell_function.outputs:
        for pin in cell_function.inputs:
            if (pin, output) in found:
                arc = found[(pin, output)]
                lines.append(f"        ({pin} => {output}) = ({number(arc.rise)}, {number(arc.fall)});")
    lines += ["    endspecify", "endmodule", "`endcelldefine", "", "`default_nettype wire", ""]
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.verilog",
                                     description="Verilog models of our cells with specify delays")
    parser.add_argument("cdl", nargs="+", help="cell netlists (cells/NAME.cdl)")
    parser.add_argument("--liberty", required=True, help="our tt Liberty file")
    parser.add_argument("--out-dir", default="build/verilog", help="folder for CELL.v (default build/verilog)")
    arguments = parser.parse_args(argv)

    try:
        library = read_liberty(arguments.liberty)
        texts = {Path(path).stem: model(path, library, Path(arguments.liberty).name) for path in arguments.cdl}
    except VerilogError as error:
        print(f"verilog: {error}", file=sys.stderr)
        return 1
    for cell, text in texts.items():
        target = Path(arguments.out_dir) / f"{cell}.v"
        replace_atomically(target, lambda temporary, text=text: Path(temporary).write_text(text, encoding="utf-8"))
        print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
