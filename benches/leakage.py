"""Liberty leakage of each cell against an ngspice run of its extracted netlist, state by state, at one corner."""

from __future__ import annotations

import argparse
import glob
import itertools
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sameheightsynth import batch

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/cells.toml")

SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
SETTINGS = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
SPICE_INIT = ("set num_threads=1", "set norefvalue", "set numdgt=10")

# an applied input must sit on its rail to this (V), and the Liberty's corner must match signoff's to this
INPUT_TOLERANCE = 1e-6
CORNER_TOLERANCE = 1e-6

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
PIN = re.compile(r"[A-Za-z_]\w*")
POWER_UNIT = re.compile(r"(1|10|100)([munpf]?)W")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

LIBERTY_TOKEN = re.compile(r'\s+|\\\r?\n|/\*.*?\*/|"[^"\\\n]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.S)

PRINTED = re.compile(r"^(leak_\w+) = (\S+)$")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")


class BenchError(Exception):
    pass


# Liberty reader

@dataclass
class Word:
    text: str
    quoted: bool
    line: int


@dataclass
class Group:
    kind: str
    names: list
    line: int
    simple: list = field(default_factory=list)
    complex: list = field(default_factory=list)
    groups: list = field(default_factory=list)

    def values(self, name):
        return [(words, line) for attribute, words, line in self.simple if attribute == name]

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass(frozen=True)
class Library:
    path: Path
    watts_per_unit: float
    voltage: float
    temperature: float
    cells: dict


def liberty_tokens(text, path):
    tokens, position, line = [], 0, 1
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if not match:
            raise BenchError(f"{path}:{line}: unreadable text {text[position:position + 20]!r}")
        piece = match[0]
        if not (piece[0].isspace() or piece.startswith("/*") or piece.startswith("\\")):
            if piece.startswith('"'):
                tokens.append(("word", Word(piece[1:-1], True, line)))
            elif piece in "(){}:;,":
                tokens.append((piece, line))
            else:
                tokens.append(("word", Word(piece, False, line)))
        line += piece.count("\n")
        position = match.end()
    return tokens


class LibertyParser:
    def __init__(self, text, path):
        self.path = path
        self.tokens = liberty_tokens(text, path)
        self.index = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.line()
        raise BenchError(f"{self.path}:{line}: {message}")

    def line(self):
        if self.index < len(self.tokens):
            token = self.tokens[self.index]
            return token[1].line if token[0] == "word" else token[1]
        return "end"

    def peek(self):
        return self.tokens[self.index][0] if self.index < len(self.tokens) else None

    def take(self, kind):
        if self.peek() != kind:
            found = self.peek() or "the end of the file"
            self.fail(f"expected {kind!r}, found {found!r}")
        token = self.tokens[self.index]
        self.index += 1
        return token[1]

    def statement(self, parent):
        name = self.take("word")
        if name.quoted:
            self.fail(f"a statement cannot begin with the string {name.text!r}", name.line)
        if self.peek() == ":":
            self.take(":")
            words = []
            while self.peek() == "word":
                words.append(self.take("word"))
            if not words:
                self.fail(f"attribute {name.text} has no value", name.line)
            self.take(";")
            parent.simple.append((name.text, words, name.line))
            return
        self.take("(")
        arguments = []
        if self.peek() == "word":
            arguments.append(self.take("word"))
            while self.peek() == ",":
                self.take(",")
                arguments.append(self.take("word"))
        self.take(")")
        if self.peek() == "{":
            self.take("{")
            group = Group(name.text, [argument.text for argument in arguments], name.line)
            while self.peek() != "}":
                if self.peek() is None:
                    self.fail(f"group {name.text} opened on line {name.line} is not closed")
                self.statement(group)
            self.take("}")
            parent.groups.append(group)
        else:
            self.take(";")
            parent.complex.append((name.text, arguments, name.line))

    def parse(self):
        top = Group("file", [], 1)
        while self.peek() is not None:
            self.statement(top)
        if top.simple or top.complex or [group.kind for group in top.groups] != ["library"]:
            self.fail("the file must hold exactly one library group and nothing else", 1)
        return top.groups[0]


def single(group, name, where):
    found = group.values(name)
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} {name} attributes, not 1")
    words, line = found[0]
    if len(words) != 1:
        raise BenchError(f"{where}:{line}: {name} must be one word or string")
    return words[0]


def number(word, where):
    if word.quoted or not NUMBER.fullmatch(word.text):
        raise BenchError(f"{where}:{word.line}: {word.text!r} is not a number")
    value = float(word.text)
    if not math.isfinite(value):
        raise BenchError(f"{where}:{word.line}: {word.text!r} is not finite")
    return value


def power_unit(word, where):
    match = POWER_UNIT.fullmatch(word.text)
    if not match:
        raise BenchError(f"{where}:{word.line}: leakage_power_unit {word.text!r} is not a power unit that we read")
    return int(match[1]) * PREFIXES[match[2]]


def read_liberty(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"Liberty {path} cannot be read ({error})") from None
    library = LibertyParser(text, path).parse()
    cells = {}
    for cell in library.children("cell"):
        if len(cell.names) != 1:
            raise BenchError(f"{path}:{cell.line}: a cell group must have exactly one name")
        if cell.names[0] in cells:
            raise BenchError(f"{path}:{cell.line}: cell {cell.names[0]} is defined twice")
        cells[cell.names[0]] = cell
    return Library(path, power_unit(single(library, "leakage_power_unit", path), path),
                   number(single(library, "nom_voltage", path), path),
                   number(single(library, "nom_temperature", path), path), cells)


def when_state(word, inputs, where):
    """The input state of a `when`: a conjunction naming every input once, plain or with '!'."""
    if not word.quoted:
        raise BenchError(f"{where}:{word.line}: when must be a string")
    state = {}
    for term in word.text.split("&"):
        match = re.fullmatch(r"\s*(!?)([A-Za-z_]\w*)\s*", term)
        if not match:
            raise BenchError(f"{where}:{word.line}: when {word.text!r} is not a conjunction of input pins")
        pin = match[2]
        if pin not in inputs:
            raise BenchError(f"{where}:{word.line}: when {word.text!r} names {pin}, which is not an input")
        if pin in state:
            raise BenchError(f"{where}:{word.line}: when {word.text!r} names {pin} twice")
        state[pin] = 0 if match[1] else 1
    missing = [pin for pin in inputs if pin not in state]
    if missing:
        raise BenchError(f"{where}:{word.line}: when {word.text!r} leaves out {' '.join(missing)}")
    return frozenset(state.items())


def liberty_inputs(cell, where):
    if cell.children("bus") or cell.children("bundle"):
        raise BenchError(f"{where}: buses and bundles are not read")
    inputs = []
    for pin in cell.children("pin"):
        direction = single(pin, "direction", f"{where}:{pin.line} pin {' '.join(pin.names)}")
        if direction.text == "input":
            inputs += pin.names
    return inputs


def liberty_leakage(library, name):
    """({state: leakage (W)}, input pins) of one cell, with a group for exactly every input state."""
    where = f"{library.path} cell {name}"
    cell = library.cells[name]
    inputs = liberty_inputs(cell, where)
    leakage = {}
    for group in cell.children("leakage_power"):
        place = f"{library.path}:{group.line}"
        if group.names:
            raise BenchError(f"{place}: a leakage_power group of {name} has a name")
        unexpected = sorted({attribute for attribute, _, _ in group.simple if attribute not in ("value", "when")}
                            | {attribute for attribute, _, _ in group.complex} | {child.kind for child in group.groups})
        if unexpected:
            raise BenchError(f"{place}: a leakage_power group holds only value and when, not {' '.join(unexpected)}")
        if not group.values("when"):
            raise BenchError(f"{place}: a leakage_power group of {name} has no when")
        state = when_state(single(group, "when", place), inputs, library.path)
        if state in leakage:
            raise BenchError(f"{place}: a second leakage_power group for {label(state, inputs)}")
        leakage[state] = number(single(group, "value", place), library.path) * library.watts_per_unit
    for state in all_states(inputs):
        if state not in leakage:
            raise BenchError(f"{where}: no leakage_power group for {label(state, inputs)}")
    return leakage, inputs


# project files

def config_tables(path, root, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise BenchError(f"{path} includes itself")
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"configuration {path} cannot be read ({error})") from None
    included = table.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [table]
    for name in included:
        tables += config_tables(Path(root) / name, root, (*seen, path.resolve()))
    return tables


def corner_liberty(root, corner):
    """The Liberty files that the configuration's [[corner]] of this name lists under lib."""
    root = Path(root)
    entries = [entry for table in config_tables(root / CONFIG, root)
               for entry in table.get("corner", []) if entry.get("name") == corner]
    if not entries:
        raise BenchError(f"{CONFIG} has no [[corner]] named {corner}")
    listed = [entry["lib"] for entry in entries if "lib" in entry]
    if not listed:
        raise BenchError(f"the [[corner]] {corner} of {CONFIG} lists no lib")
    if len(listed) > 1:
        raise BenchError(f"the [[corner]] {corner} is given a lib in {len(listed)} places")
    patterns = listed[0]
    if not isinstance(patterns, list) or not patterns or not all(isinstance(item, str) and item for item in patterns):
        raise BenchError(f"the lib of [[corner]] {corner} must be a list of paths")
    paths = []
    for pattern in patterns:
        found = sorted(glob.glob(str(root / pattern)))
        if not found:
            raise BenchError(f"Liberty {pattern} of corner {corner} is missing")
        paths += [Path(item) for item in found]
    return paths


def netlist_subcircuits(path):
    """{name: ports} of every .subckt in a SPICE file, in the file's order."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"netlist {path} cannot be read ({error})") from None
    lines = batch.joined_lines(text)
    found = {}
    for line in lines:
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt":
            continue
        name, ports = words[1], tuple(words[2:])
        if name in found:
            raise BenchError(f"netlist {path} defines {name} twice")
        if any("=" in port or port.lower() == "params:" for port in ports):
            raise BenchError(f"netlist {path}: .subckt {name} has parameters, which are not read")
        found[name] = ports
    return found


def pin_directions(name, path):
    """{pin: I, O or B} from the *.PININFO line right under .SUBCKT NAME."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"{name}: schematic {path} cannot be read ({error})") from None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != name:
            continue
        following = lines[index + 1].split() if index + 1 < len(lines) else []
        if not following or following[0].upper() != "*.PININFO":
            raise BenchError(f"{name}: no *.PININFO line under .SUBCKT {name} in {path}")
        directions = {}
        for entry in following[1:]:
            pin, colon, direction = entry.rpartition(":")
            if not colon or not PIN.fullmatch(pin) or direction not in ("I", "O", "B") or pin in directions:
                raise BenchError(f"{name}: unreadable PININFO entry {entry!r} in {path}")
            directions[pin] = direction
        return directions
    raise BenchError(f"{name}: no .SUBCKT {name} in {path}")


# cells and states

@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    inputs: tuple
    liberty: dict


def all_states(inputs):
    return [frozenset(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def label(state, inputs):
    levels = dict(state)
    return " ".join(f"{pin}:{levels[pin]}" for pin in inputs)


def read_cell(name, subcircuits, libraries, root):
    if name not in subcircuits:
        raise BenchError(f"{name}: the netlist has no .subckt {name}")
    ports = subcircuits[name]
    directions = pin_directions(name, Path(root) / "cells" / f"{name}.cdl")
    if sorted(ports) != sorted(directions):
        raise BenchError(f"{name}: netlist ports {' '.join(ports)} differ from PININFO pins {' '.join(directions)}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise BenchError(f"{name}: supply ports {' '.join(missing)} are missing")
    if any(directions[port] == "B" for port in ports if port not in SUPPLIES):
        raise BenchError(f"{name}: bidirectional signal pins are not benched")
    inputs = tuple(port for port in ports if port not in SUPPLIES and directions[port] == "I")
    if not inputs:
        raise BenchError(f"{name}: has no input pin")
    if len({pin.lower() for pin in ports}) != len(ports):
        raise BenchError(f"{name}: two ports differ only in case, so their deck nodes would merge")

    holding = [library for library in libraries if name in library.cells]
    if not holding:
        raise BenchError(f"{name}: no Liberty given holds the cell")
    if len(holding) > 1:
        raise BenchError(f"{name}: both {holding[0].path} and {holding[1].path} hold the cell")
    leakage, liberty_pins = liberty_leakage(holding[0], name)
    if sorted(liberty_pins) != sorted(inputs):
        raise BenchError(f"{name}: Liberty input pins {' '.join(liberty_pins)} differ from the netlist's "
                         f"inputs {' '.join(inputs)}")
    return Cell(name, ports, inputs, leakage)


# deck

def spice_number(value):
    return f"{value:.10g}"


def node(index, pin):
    """The deck node of a signal pin. Pins take the prefix pin_ so that no name reads as an operator
    of ngspice's control language (v(eq) does not parse); our own pins are kept clear of them too."""
    return f"pin_{index}_{pin.lower()}"


def printed_names(index, cell, number):
    prefix = f"leak_{index}_{number}"
    return [f"{prefix}_vpwr", f"{prefix}_vpb", *(f"{prefix}_in_{pin.lower()}" for pin in cell.inputs)]


def deck_text(cells, header, netlist, vdd, corner):
    """One deck for every cell, with VPWR and VPB at 0 V and VGND, VNB and the low inputs at -VDD.

    We keep the positive rail at 0 V because the extracted VPWR strap is about 0.06 ohm. With VPWR
    at 1.8 V, the current in it is resolved only in steps of about 3.6 fA (one rounding step of a
    1.8 V node across 0.06 ohm), and sa_xor2_1's least state (0.36 pW at tt) came out 1.6% low.
    With the rail at 0 V the same state agrees to a few parts per million whether the supply is fed
    directly or through 1 kohm or 1 Mohm. Every device sees the same voltages as with VGND at 0 V."""
    low = -vdd
    lines = [f"* leakage bench at {corner}, {spice_number(vdd)} V",
             f'.include "{header}"',
             f'.include "{netlist}"',
             "",
             f"Vvgnd vgnd 0 {spice_number(low)}"]
    for index, cell in enumerate(cells, 1):
        nodes = {"VPWR": f"vpwr_{index}", "VPB": f"vpb_{index}", "VGND": "vgnd", "VNB": "vgnd"}
        lines += ["",
                  f"X{index} {' '.join(nodes.get(port, node(index, port)) for port in cell.ports)} {cell.name}",
                  f"Vpwr_{index} vpwr_{index} 0 0",
                  f"Vpb_{index} vpb_{index} 0 0"]
        lines += [f"Vin_{index}_{pin.lower()} {node(index, pin)} 0 {spice_number(low)}" for pin in cell.inputs]

    lines += ["", ".control"]
    for index, cell in enumerate(cells, 1):
        for number, state in enumerate(all_states(cell.inputs)):
            levels = dict(state)
            names = printed_names(index, cell, number)
            lines += [f"alter @vin_{index}_{pin.lower()}[dc] = {spice_number(low + vdd * levels[pin])}"
                      for pin in cell.inputs]
            lines += ["op",
                      f"let {names[0]} = i(vpwr_{index})",
                      f"let {names[1]} = i(vpb_{index})"]
            lines += [f"let {name} = v({node(index, pin)})" for name, pin in zip(names[2:], cell.inputs)]
            lines.append(f"print {' '.join(names)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_ngspice(deck, folder):
    """Run the deck in the folder with one ngspice process and return its standard output."""
    return batch.run_bench(deck, folder, "leakage", SPICE_INIT, BenchError)


def check_log(text, log):
    """Fail on any line of ngspice's output that reports an error, a warning or a doubtful operating point."""
    batch.check_log(text, log, BenchError)


def simulated_leakage(cells, text, vdd, temperature):
    """{cell: {state: leakage (W)}} from the printed supply currents, with every state checked."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            if line.strip().startswith("leak_"):
                raise BenchError(f"ngspice line {line.strip()[:80]!r} does not read as name = value")
            continue
        name, word = match[1], match[2]
        if not NUMBER.fullmatch(word):
            raise BenchError(f"ngspice printed {name} = {word!r}, which is not a number")
        if name in values:
            raise BenchError(f"ngspice printed {name} twice")
        values[name] = float(word)

    operating_points = sum(2 ** len(cell.inputs) for cell in cells)
    temperatures = [float(value) for value in ANALYSIS.findall(text)]
    if len(temperatures) != operating_points:
        raise BenchError(f"ngspice ran {len(temperatures)} operating points, not {operating_points}")
    if any(abs(value - temperature) > CORNER_TOLERANCE for value in temperatures):
        raise BenchError(f"ngspice ran at {temperatures[0]:g} C, not at the corner's {temperature:g} C")

    expected = set()
    leakage = {}
    low = -vdd
    for index, cell in enumerate(cells, 1):
        leakage[cell.name] = {}
        for number, state in enumerate(all_states(cell.inputs)):
            names = printed_names(index, cell, number)
            expected.update(names)
            missing = [name for name in names if name not in values]
            if missing:
                raise BenchError(f"{cell.name}: ngspice printed no {missing[0]} for {label(state, cell.inputs)}")
            levels = dict(state)
            for name, pin in zip(names[2:], cell.inputs):
                wanted = low + vdd * levels[pin]
                if abs(values[name] - wanted) > INPUT_TOLERANCE:
                    raise BenchError(f"{cell.name}: input {pin} was {values[name]:.6g} V, not {wanted:.6g} V, "
                                     f"in state {label(state, cell.inputs)}")
            watts = -vdd * (values[names[0]] + values[names[1]])
            if watts <= 0:
                raise BenchError(f"{cell.name}: simulated leakage is {watts:.4g} W in state "
                                 f"{label(state, cell.inputs)}, so no ratio is defined")
            leakage[cell.name][state] = watts
    extra = sorted(set(values) - expected)
    if extra:
        raise BenchError(f"ngspice printed {extra[0]}, which no state asked for")
    return leakage


# comparison

@dataclass(frozen=True)
class Comparison:
    ratios: dict
    farthest: frozenset
    ratio: float
    liberty_worst: list
    simulation_worst: list
    liberty_least: list
    simulation_least: list
    worst_match: int


def extremes(leakage, pick):
    chosen = pick(leakage.values())
    return [state for state, value in leakage.items() if value == chosen]


def compare(liberty, simulation):
    """Ratios of Liberty over simulated leakage, state by state, and the worst states of both sides.

    The figure is the ratio farthest from 1 by distance (|ratio - 1|), not by |log(ratio)|. The
    band 0.95 to 1.05 is even about 1 in distance, so the figure leaves it exactly when some state
    does, whereas by |log| 0.951 would outrank 1.0501 and hide it. A tie takes the first state.
    States that tie for the largest or least value are all listed. worst_match is 1 when the
    Liberty's largest value belongs to one state alone and that state leaks most in the simulation,
    so a tie at the top of the Liberty gives 0."""
    if set(liberty) != set(simulation):
        raise BenchError("the Liberty and the simulation hold different states")
    for state, watts in simulation.items():
        if not watts > 0:
            raise BenchError(f"simulated leakage {watts:.4g} W of a state is not positive")
    ratios = {state: liberty[state] / simulation[state] for state in liberty}
    farthest = max(ratios, key=lambda state: abs(ratios[state] - 1))
    liberty_worst, simulation_worst = extremes(liberty, max), extremes(simulation, max)
    return Comparison(ratios, farthest, ratios[farthest], liberty_worst, simulation_worst,
                      extremes(liberty, min), extremes(simulation, min),
                      int(len(liberty_worst) == 1 and liberty_worst == simulation_worst))


def report(cell, simulation):
    """The printed lines of one cell: states and picks in plain words, then the two figures."""
    comparison = compare(cell.liberty, simulation)

    def states(chosen):
        return " or ".join(label(state, cell.inputs) for state in chosen)

    lines = [f"{cell.name} state {label(state, cell.inputs)}: liberty {cell.liberty[state] * 1e12:.4f} pW, "
             f"simulation {simulation[state] * 1e12:.4f} pW, ratio {comparison.ratios[state]:.4f}"
             for state in all_states(cell.inputs)]
    lines += [f"{cell.name} worst: liberty {states(comparison.liberty_worst)}, "
              f"simulation {states(comparison.simulation_worst)}",
              f"{cell.name} least: liberty {states(comparison.liberty_least)}, "
              f"simulation {states(comparison.simulation_least)}",
              f"{cell.name} farthest from 1: {label(comparison.farthest, cell.inputs)}",
              f"{cell.name}_ratio = {comparison.ratio:.6f}",
              f"{cell.name}_worst_match = {comparison.worst_match}"]
    return lines


# command

@dataclass(frozen=True)
class Setting:
    corner: str
    vdd: float
    temperature: float
    folder: Path
    header: Path
    netlist: Path


def read_setting(environment):
    missing = [name for name in SETTINGS if not environment.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set (signoff sets them)")
    try:
        vdd, temperature = float(environment["SIGNOFF_VDD"]), float(environment["SIGNOFF_TEMP"])
    except ValueError:
        raise BenchError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
    if not (math.isfinite(vdd) and vdd > 0 and math.isfinite(temperature)):
        raise BenchError(f"SIGNOFF_VDD {vdd} or SIGNOFF_TEMP {temperature} is out of range")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    header = Path(environment["SIGNOFF_HEADER"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Setting(environment["SIGNOFF_CORNER"], vdd, temperature, folder, header, netlist)


def simulate(cells, setting):
    deck = deck_text(cells, setting.header, setting.netlist, setting.vdd, setting.corner)
    text = run_ngspice(deck, setting.folder)
    return simulated_leakage(cells, text, setting.vdd, setting.temperature)


def check_corner(library, setting):
    if abs(library.voltage - setting.vdd) > CORNER_TOLERANCE:
        raise BenchError(f"{library.path} is at {library.voltage:g} V, "
                         f"not at corner {setting.corner}'s {setting.vdd:g} V")
    if abs(library.temperature - setting.temperature) > CORNER_TOLERANCE:
        raise BenchError(f"{library.path} is at {library.temperature:g} C, "
                         f"not at corner {setting.corner}'s {setting.temperature:g} C")


def run(names, liberty, root, environment):
    """Every printed line of the bench. Any failure raises BenchError."""
    setting = read_setting(environment)
    paths = liberty or corner_liberty(root, setting.corner)
    libraries = []
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"Liberty {path} is missing")
        libraries.append(read_liberty(path))
        check_corner(libraries[-1], setting)
    subcircuits = netlist_subcircuits(setting.netlist)
    names = names or list(subcircuits)
    if not names:
        raise BenchError(f"netlist {setting.netlist} holds no .subckt")
    if len(set(names)) != len(names):
        raise BenchError("a cell is named twice")
    cells = [read_cell(name, subcircuits, libraries, root) for name in names]

    simulated = simulate(cells, setting)
    lines = [f"leakage at corner {setting.corner}, {setting.vdd:g} V, {setting.temperature:g} C, "
             f"from {' '.join(str(path) for path in paths)}"]
    for cell in cells:
        lines += report(cell, simulated[cell.name])
    return lines


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="leakage", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to bench (default: every .subckt in $SIGNOFF_NETLIST)")
    parser.add_argument("--liberty", action="append", type=Path,
                        help="Liberty file to read instead of the corner's lib in signoff/cells.toml")
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="project root, for signoff/cells.toml, cells/CELL.cdl and the lib paths")
    arguments = parser.parse_args(argv)
    try:
        lines = run(arguments.cells, arguments.liberty, arguments.root.resolve(),
                    os.environ if environment is None else environment)
    except BenchError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
