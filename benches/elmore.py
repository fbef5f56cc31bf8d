"""Router Elmore delay and wiring capacitance of each cell against ngspice first moments of its extracted nets."""

from __future__ import annotations

import argparse
import csv
import heapq
import json
import math
import os
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from sameheightsynth import batch
from sameheightsynth import rules as rules_module
from sameheightsynth import template as template_module
from sameheightsynth.folder import FoldError, FoldLimits, fold
from sameheightsynth.netlist import NetlistError, read_cell
from sameheightsynth.rules import RuleError
from sameheightsynth.strength import StrengthError, spice_options
from sameheightsynth.template import TemplateError

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("signoff/cells.toml")
LIMITS = Path("signoff/cells.limits.toml")
TEMPLATE = Path("template/sky130_hd.toml")
RULES = Path("rules/sky130.toml")

SETTINGS = ("SIGNOFF_DIR", "SIGNOFF_NETLIST")
POWER = ("VGND", "VNB", "VPB", "VPWR")
MODEL_PREFIX = "sky130_fd_pr__"
SPICE_INIT = ("set num_threads=1", "set numdgt=10")

# sinks at or above this moment are judged by ratio, the others by difference
SMALL_MOMENT = 0.1e-12

# every probed node must reach the 1 V step to this (V) by the stop time
SETTLED = 1e-6

# Times are set in units of the net's total R times total C, which bounds its slowest time
# constant. At 200 steps per unit the moments of sa_xor2_1 net A agree with a direct solution of
# the extracted network to 0.04%.
STOP_FACTOR = 50
STEPS = 200
RISE_FACTOR = 1e-3

# an extracted transistor matches a finger when w and l agree to this (nm)
SIZE_TOLERANCE = 1

HEADER = ("net", "role", "source", "sink", "sink_kind", "model", "width_um", "gate_c_f", "wire_c_f",
          "load_c_f", "elmore_s", "resistance_ohm", "problem")
WIRED = ("input", "output", "internal")
ROLES = (*WIRED, "diffusion")
SINK_KINDS = {"pin": "pin", "g": "gate", "d": "drain", "s": "source"}
TERMINAL_WORDS = {"g": "gate", "d": "drain", "s": "source"}

FINGER_TERMINAL = re.compile(r"([A-Za-z]\w*)\.(\d+):([gds])")
REPORT_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
SPICE_SCALE = {"": 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
               "p": 1e-12, "f": 1e-15, "a": 1e-18}

PRINTED = re.compile(r"^((?:moment|final)_\d+) = (\S+)$")


class BenchError(Exception):
    pass


def base(node):
    return node.split("__", 1)[0]


# extracted netlist

@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    w: float
    l: float
    line: int

    def terminal(self, letter):
        return {"d": self.drain, "g": self.gate, "s": self.source}[letter]


@dataclass(frozen=True)
class Element:
    name: str
    ends: tuple
    value: float
    line: int


@dataclass
class Extraction:
    cell: str
    path: Path
    transistors: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


def spice_value(text, where):
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise BenchError(f"{where}: {text!r} is not a number")
    value = float(match[1]) * SPICE_SCALE[(match[2] or "").lower()]
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text!r} is not finite")
    return value


def spice_lines(text):
    """(line number, words) per statement, with '+' lines joined and comments dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not statements:
                raise BenchError(f"line {number}: a '+' line with nothing to continue")
            rest = [words[0][1:]] if len(words[0]) > 1 else []
            statements[-1][1].extend(rest + words[1:])
            continue
        statements.append((number, words))
    return statements


def transistor(words, where, number):
    nodes, params = [], {}
    for word in words[1:]:
        key, equals, value = word.partition("=")
        if equals:
            if not key or not value or key.lower() in params:
                raise BenchError(f"{where}: parameter {word!r} of {words[0]} is garbled or repeated")
            params[key.lower()] = value
        elif params:
            raise BenchError(f"{where}: {word!r} follows the parameters of {words[0]}")
        else:
            nodes.append(word)
    if len(nodes) != 5:
        raise BenchError(f"{where}: {words[0]} has {len(nodes)} nodes and model, not 5")
    if not nodes[4].startswith(MODEL_PREFIX):
        raise BenchError(f"{where}: {words[0]} is an instance of {nodes[4]}, which is not a kit device")
    sizes = []
    for key in ("w", "l"):
        if key not in params:
            raise BenchError(f"{where}: {words[0]} has no {key}=")
        # Magic writes sizes in um with no suffix; a suffixed value would read as metres
        if not REPORT_NUMBER.fullmatch(params[key]):
            raise BenchError(f"{where}: {key}={params[key]} of {words[0]} is not a plain number in um")
        sizes.append(float(params[key]))
    return Transistor(words[0], *nodes[:4], nodes[4], sizes[0], sizes[1], number)


def read_extracted(path):
    """{cell: Extraction} of every .subckt in a Magic extraction with parasitics rc."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"extracted netlist {path} cannot be read ({error})") from None
    cells, current, names = {}, None, set()
    try:
        statements = spice_lines(text)
    except BenchError as error:
        raise BenchError(f"{path}: {error}") from None
    for number, words in statements:
        where = f"{path}:{number}"
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise BenchError(f"{where}: .subckt inside .subckt {current.cell}")
            if len(words) < 2 or words[1] in cells:
                raise BenchError(f"{where}: .subckt with no name or defined twice")
            current, names = Extraction(words[1], path), set()
        elif keyword == ".ends":
            if current is None:
                raise BenchError(f"{where}: .ends with no open .subckt")
            cells[current.cell] = current
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise BenchError(f"{where}: {words[0]} outside any .subckt")
        else:
            if keyword in names:
                raise BenchError(f"{where}: {words[0]} is defined twice")
            names.add(keyword)
            letter = keyword[0]
            if letter == "x":
                current.transistors.append(transistor(words, where, number))
            elif letter in "rc":
                if len(words) != 4:
                    raise BenchError(f"{where}: {words[0]} must be NAME NODE NODE VALUE")
                value = spice_value(words[3], where)
                if value < 0 or (letter == "r" and value == 0):
                    raise BenchError(f"{where}: {words[0]} has the value {words[3]}")
                element = Element(words[0], (words[1], words[2]), value, number)
                (current.resistors if letter == "r" else current.capacitors).append(element)
            else:
                raise BenchError(f"{where}: unexpected line {' '.join(words)[:80]!r}")
    if current is not None:
        raise BenchError(f"{path}: .subckt {current.cell} has no .ends")
    if not cells:
        raise BenchError(f"extracted netlist {path} holds no .subckt")
    return cells


# router report

@dataclass(frozen=True)
class Terminal:
    device: str | None
    index: int | None
    letter: str

    def __str__(self):
        return "pin" if self.device is None else f"{self.device}.{self.index}:{self.letter}"


@dataclass(frozen=True)
class Sink:
    terminal: Terminal
    model: str
    width: float | None
    elmore: float
    line: int
    resistance: float


@dataclass
class RouterNet:
    name: str
    role: str
    line: int
    source: Terminal | None = None
    wire_c: float | None = None
    load_c: float | None = None
    sinks: list = field(default_factory=list)


def terminal(text, where):
    if text == "pin":
        return Terminal(None, None, "pin")
    match = FINGER_TERMINAL.fullmatch(text)
    if not match:
        raise BenchError(f"{where}: {text!r} is neither pin nor a finger terminal such as MN1.0:d")
    return Terminal(match[1], int(match[2]), match[3])


def report_number(text, where, name):
    if not REPORT_NUMBER.fullmatch(text):
        raise BenchError(f"{where}: {name} {text!r} is not a number")
    value = float(text)
    if value < 0:
        raise BenchError(f"{where}: {name} {text} is negative")
    return value


def read_report(path):
    """{net: RouterNet} of a router Elmore report, in the order of the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"router report {path} cannot be read ({error})") from None
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header is None:
        raise BenchError(f"router report {path} is empty")
    if tuple(header) != HEADER:
        raise BenchError(f"{path}:1: header {','.join(header)!r} is not {','.join(HEADER)!r}")

    nets = {}
    for fields in reader:
        number = reader.line_num
        where = f"{path}:{number}"
        if len(fields) != len(HEADER):
            raise BenchError(f"{where}: {len(fields)} fields, not {len(HEADER)}")
        row = dict(zip(HEADER, (value.strip() for value in fields)))
        name, role = row["net"], row["role"]
        if not re.fullmatch(r"[^\s,]+", name):
            raise BenchError(f"{where}: net name {name!r} is garbled")
        if role not in ROLES:
            raise BenchError(f"{where}: unknown role {role!r}")
        if row["problem"]:
            raise BenchError(f"{where}: the router could not model net {name}: {row['problem']}")
        if name in nets and (role == "diffusion" or nets[name].role == "diffusion"):
            raise BenchError(f"{where}: net {name} has a second row, and a diffusion net has exactly one")
        if role == "diffusion":
            filled = [key for key in HEADER[2:-1] if row[key]]
            if filled:
                raise BenchError(f"{where}: diffusion net {name} gives {filled[0]}, which must be empty")
            nets[name] = RouterNet(name, role, number)
            continue

        if not row["source"]:
            raise BenchError(f"{where}: net {name} has no source")
        source = terminal(row["source"], where)
        if source.letter == "g":
            raise BenchError(f"{where}: net {name} is driven from a gate, {source}")
        if not row["sink"]:
            raise BenchError(f"{where}: net {name} has no sink")
        end = terminal(row["sink"], where)
        kind = row["sink_kind"]
        if kind not in SINK_KINDS.values():
            raise BenchError(f"{where}: unknown sink_kind {kind!r}")
        if SINK_KINDS[end.letter] != kind:
            raise BenchError(f"{where}: sink {end} is of kind {SINK_KINDS[end.letter]}, not {kind}")
        gate_c = report_number(row["gate_c_f"], where, "gate_c_f")
        if kind == "gate":
            if not row["model"]:
                raise BenchError(f"{where}: gate sink {end} has no model")
            width = report_number(row["width_um"], where, "width_um")
        else:
            if row["model"] or row["width_um"] or gate_c != 0:
                raise BenchError(f"{where}: {kind} sink {end} gives a model, width or gate capacitance")
            width = None
        wire_c = report_number(row["wire_c_f"], where, "wire_c_f")
        load_c = report_number(row["load_c_f"], where, "load_c_f")
        delay = report_number(row["elmore_s"], where, "elmore_s")
        ohms = report_number(row["resistance_ohm"], where, "resistance_ohm")
        if ohms == 0:
            raise BenchError(f"{where}: sink {end} of net {name} has no resistance from its source")

        net = nets.setdefault(name, RouterNet(name, role, number, source, wire_c, load_c))
        if net.role != role:
            raise BenchError(f"{where}: net {name} is {role} here and {net.role} on line {net.line}")
        if net.source != source:
            raise BenchError(f"{where}: net {name} has the source {source} here and {net.source} on line {net.line}")
        if net.wire_c != wire_c or net.load_c != load_c:
            raise BenchError(f"{where}: net {name} has another wire_c_f or load_c_f than on line {net.line}")
        if end == source:
            raise BenchError(f"{where}: net {name} names its source {source} as a sink")
        if any(sink.terminal == end for sink in net.sinks):
            raise BenchError(f"{where}: net {name} names the sink {end} twice")
        net.sinks.append(Sink(end, row["model"], width, delay, number, ohms))
    if not nets:
        raise BenchError(f"router report {path} has a header and no net")
    return nets


def positive(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def read_gate_capacitance(path):
    """{model short name: {gate length (nm): gate capacitance (F per um of width)}} from the measured
    gate capacitance file, whose f_per_um must be its entry at length_um."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BenchError(f"gate capacitance {path} cannot be read ({error})") from None
    devices = data.get("devices") if isinstance(data, dict) else None
    if not isinstance(devices, dict) or not devices:
        raise BenchError(f"gate capacitance {path} has no devices table")
    measured_at = data.get("length_um")
    if not positive(measured_at):
        raise BenchError(f"gate capacitance {path}: length_um is {measured_at!r}, not a positive number")
    found = {}
    for name, entry in devices.items():
        if not isinstance(entry, dict) or entry.get("model") != MODEL_PREFIX + name:
            raise BenchError(f"gate capacitance {path}: device {name} does not give the model {MODEL_PREFIX + name}")
        value = entry.get("f_per_um")
        if not positive(value):
            raise BenchError(f"gate capacitance {path}: f_per_um of {name} is {value!r}, not a positive number")
        table = entry.get("f_per_um_by_length")
        if not isinstance(table, dict) or not table:
            raise BenchError(f"gate capacitance {path}: {name} has no f_per_um_by_length table")
        lengths = {}
        for key, per_um in table.items():
            if not isinstance(key, str) or not REPORT_NUMBER.fullmatch(key) or float(key) <= 0:
                raise BenchError(f"gate capacitance {path}: length {key!r} of {name} is not a number in um")
            length = round(float(key) * 1000)
            if abs(float(key) * 1000 - length) > 1e-6:
                raise BenchError(f"gate capacitance {path}: length {key} um of {name} is not a whole nm")
            if length in lengths:
                raise BenchError(f"gate capacitance {path}: {name} gives {length / 1000:g} um twice")
            if not positive(per_um):
                raise BenchError(f"gate capacitance {path}: f_per_um_by_length of {name} at {key} um is "
                                 f"{per_um!r}, not a positive number")
            lengths[length] = float(per_um)
        if lengths.get(round(measured_at * 1000)) != value:
            raise BenchError(f"gate capacitance {path}: f_per_um of {name} is {value!r} and its table gives "
                             f"{lengths.get(round(measured_at * 1000))!r} at {measured_at:g} um")
        found[name] = lengths
    return found


# fingers of the schematic

def cell_fingers(root, name):
    """(subcircuit, {(device, index): Finger}) of cells/NAME.cdl, folded as the generator folds it."""
    path = Path(root) / "cells" / f"{name}.cdl"
    try:
        subckt = read_cell(path, name)
        limits = FoldLimits.from_template(template_module.load(Path(root) / TEMPLATE),
                                          rules_module.load(Path(root) / RULES))
        fingers = fold(subckt, limits)
    except (NetlistError, FoldError, TemplateError, RuleError, OSError, ValueError) as error:
        raise BenchError(f"{name}: {error}") from None
    doubled = sorted(net for net in subckt.nets() if "__" in net)
    if doubled:
        raise BenchError(f"{name}: net {doubled[0]} holds '__', which the extraction uses to name pieces of a net")
    return subckt, {(finger.device, finger.index): finger for finger in fingers}


def finger_signature(finger, models):
    return (MODEL_PREFIX + models[finger.device], finger.gate, frozenset((finger.drain, finger.source)),
            finger.bulk, finger.w, finger.l)


def transistor_signature(device):
    return (device.model, base(device.gate), frozenset((base(device.drain), base(device.source))),
            base(device.bulk), device.w * 1000, device.l * 1000)


def same_signature(finger_key, device_key):
    """Fingers and transistors agree in every net and in the model, and in w and l to 1 nm."""
    return (finger_key[:4] == device_key[:4]
            and abs(finger_key[4] - device_key[4]) <= SIZE_TOLERANCE
            and abs(finger_key[5] - device_key[5]) <= SIZE_TOLERANCE)


# nets of the extraction

@dataclass
class NetDeck:
    """One net alone: its resistors, its capacitors (other ends to ground) and its gate loads."""
    name: str
    nodes: list
    resistors: list
    capacitors: list
    gates: list
    source: str
    probes: list
    total_r: float
    total_c: float
    wiring_c: float

    @property
    def time_constant(self):
        return self.total_r * self.total_c


@dataclass(frozen=True)
class Candidate:
    device: Transistor
    letter: str
    node: str

    def __str__(self):
        return f"{self.device.name} {TERMINAL_WORDS[self.letter]}"


def pieces(extraction, net):
    nodes = set()
    for device in extraction.transistors:
        nodes.update(node for node in (device.drain, device.gate, device.source, device.bulk) if base(node) == net)
    for element in extraction.resistors + extraction.capacitors:
        nodes.update(node for node in element.ends if base(node) == net)
    resistors = [element for element in extraction.resistors if base(element.ends[0]) == net]
    capacitors = [element for element in extraction.capacitors if net in map(base, element.ends)]
    return sorted(nodes), resistors, capacitors


def check_resistors(extraction):
    for element in extraction.resistors:
        if base(element.ends[0]) != base(element.ends[1]):
            raise BenchError(f"{extraction.path}:{element.line}: {element.name} joins net {base(element.ends[0])} "
                             f"to net {base(element.ends[1])}")


def check_connected(cell, net, nodes, resistors):
    links = {node: set() for node in nodes}
    for element in resistors:
        first, second = element.ends
        links[first].add(second)
        links[second].add(first)
    reached, waiting = {nodes[0]}, [nodes[0]]
    while waiting:
        for other in links[waiting.pop()] - reached:
            reached.add(other)
            waiting.append(other)
    apart = [node for node in nodes if node not in reached]
    if apart:
        raise BenchError(f"{cell}: extracted net {net} is in pieces: {apart[0]} is not joined to {nodes[0]} "
                         f"by resistors")


def nearest(start, nodes, resistors):
    """The node of the list with the least sum of resistance along a path from start."""
    links = {}
    for element in resistors:
        first, second = element.ends
        links.setdefault(first, []).append((second, element.value))
        links.setdefault(second, []).append((first, element.value))
    distance, waiting = {start: 0.0}, [(0.0, start)]
    while waiting:
        length, node = heapq.heappop(waiting)
        if length > distance[node]:
            continue
        for other, ohms in links.get(node, []):
            if length + ohms < distance.get(other, math.inf):
                distance[other] = length + ohms
                heapq.heappush(waiting, (length + ohms, other))
    return min(nodes, key=lambda node: (distance.get(node, math.inf), node))


def effective_resistances(deck):
    """{probe: resistance (ohm) from the source} of a net's resistors, the diagonal of G inverse with
    the source held."""
    index = {node: position for position, node in enumerate(deck.nodes)}
    conductance = numpy.zeros((len(index), len(index)))
    for element in deck.resistors:
        i, j = (index[end] for end in element.ends)
        if i == j:
            continue
        conductance[i, i] += 1 / element.value
        conductance[j, j] += 1 / element.value
        conductance[i, j] -= 1 / element.value
        conductance[j, i] -= 1 / element.value
    free = [node for node in deck.nodes if node != deck.source]
    rows = [index[node] for node in free]
    try:
        inverse = numpy.linalg.inv(conductance[numpy.ix_(rows, rows)])
    except numpy.linalg.LinAlgError:
        raise BenchError(f"net {deck.name}: its resistors leave a node unjoined to the source") from None
    found = {node: float(inverse[position, position]) for position, node in enumerate(free)}
    return {probe: found[probe] for probe in deck.probes}


def net_deck(net, nodes, resistors, capacitors, gates, source, probes):
    wiring = sum(element.value for element in capacitors if [base(end) for end in element.ends].count(net) == 1)
    total_c = sum(element.value for element in capacitors) + sum(value for _, value, _ in gates)
    return NetDeck(net, nodes, resistors, capacitors, gates, source, probes,
                   sum(element.value for element in resistors), total_c, wiring)


# matching the router's sinks to the extraction

@dataclass
class WiredNet:
    router: RouterNet
    deck: NetDeck
    source: Candidate | None
    groups: list
    pin_sink: Sink | None


@dataclass
class Group:
    """Sinks of interchangeable fingers and the extracted terminals that they may be, of one kind."""
    kind: str
    sinks: list
    candidates: list


def finger_of(cell, net, end, fingers, where):
    finger = fingers.get((end.device, end.index))
    if finger is None:
        known = sorted(index for device, index in fingers if device == end.device)
        if not known:
            raise BenchError(f"{where}: {cell} has no device {end.device}, so {end} on net {net} cannot be matched")
        raise BenchError(f"{where}: {end.device} has fingers {' '.join(map(str, known))}, so {end} on net {net} "
                         "cannot be matched")
    on = {"g": finger.gate, "d": finger.drain, "s": finger.source}[end.letter]
    if on != net:
        raise BenchError(f"{where}: the {TERMINAL_WORDS[end.letter]} of {end.device} is on net {on}, "
                         f"so {end} on net {net} cannot be matched")
    return finger


def candidates_of(finger, letter, net, extraction, models):
    key = finger_signature(finger, models)
    devices = [device for device in extraction.transistors if same_signature(key, transistor_signature(device))]
    if letter == "g":
        return key, [Candidate(device, "g", device.gate) for device in devices]
    return key, [Candidate(device, side, device.terminal(side)) for device in devices for side in ("d", "s")
                 if base(device.terminal(side)) == net]


def plan_wired(cell, net, extraction, subckt, fingers, gate_c):
    where = f"{cell} net {net.name}"
    nodes, resistors, capacitors = pieces(extraction, net.name)
    if not resistors:
        raise BenchError(f"{cell}: net {net.name} has no extracted resistor")
    check_connected(cell, net.name, nodes, resistors)
    models = {device.name: device.model for device in subckt.devices}

    direction = subckt.pininfo.get(net.name) if net.name in subckt.ports else None
    allowed = {"I": ("input",), "O": ("output",), "B": ("input", "output"), None: ("internal",)}[direction]
    if net.role not in allowed:
        raise BenchError(f"{where}: the report calls it {net.role}, the schematic {' or '.join(allowed)}")
    if (net.role == "input") != (net.source.device is None):
        raise BenchError(f"{where}: an input net is driven from its pin and any other net from a finger, "
                         f"not from {net.source}")

    gates = []
    for device in extraction.transistors:
        if base(device.gate) == net.name:
            model = device.model[len(MODEL_PREFIX):]
            if model not in gate_c:
                raise BenchError(f"{cell}: the gate capacitance file has no {model}, the model of {device.name}")
            per_um = gate_c[model].get(round(device.l * 1000))
            if per_um is None:
                measured = ", ".join(f"{length / 1000:g}" for length in sorted(gate_c[model]))
                raise BenchError(f"{cell}: the gate capacitance file has no {model} at L = {device.l:g} um, the "
                                 f"length of {device.name} (measured at {measured} um)")
            gates.append((device.gate, per_um * device.w, device))

    # source
    if net.source.device is None:
        if net.name not in nodes:
            raise BenchError(f"{where}: the source pin has no extracted node named {net.name}")
        source, source_node = None, net.name
    else:
        finger = finger_of(cell, net.name, net.source, fingers, where)
        _, found = candidates_of(finger, net.source.letter, net.name, extraction, models)
        if not found:
            raise BenchError(f"{where}: the source {net.source} matches no extracted transistor")
        if len(found) > 1 and net.name not in nodes:
            raise BenchError(f"{where}: the source {net.source} may be any of {len(found)} interchangeable "
                             "terminals, and the net has no pin to choose the nearest by")
        chosen = nearest(net.name, [candidate.node for candidate in found], resistors) if len(found) > 1 \
            else found[0].node
        source = next(candidate for candidate in found if candidate.node == chosen)
        source_node = chosen

    # sinks, gathered by interchangeable fingers and kind of terminal
    groups, pin_sink = {}, None
    for sink in net.sinks:
        place = f"{where} line {sink.line}"
        if sink.terminal.device is None:
            if net.name not in nodes:
                raise BenchError(f"{place}: the sink pin has no extracted node named {net.name}")
            pin_sink = sink
            continue
        finger = finger_of(cell, net.name, sink.terminal, fingers, place)
        if sink.terminal.letter == "g":
            width = finger.w / 1000
            if models[finger.device] != sink.model or abs(sink.width - width) * 1000 > SIZE_TOLERANCE:
                raise BenchError(f"{place}: {sink.terminal} is {sink.model} {sink.width:g} um in the report and "
                                 f"{models[finger.device]} {width:g} um in the schematic")
        key, found = candidates_of(finger, sink.terminal.letter, net.name, extraction, models)
        kind = "gate" if sink.terminal.letter == "g" else "diffusion"
        group = groups.setdefault((key, kind), Group(kind, [], found))
        group.sinks.append(sink)

    for group in groups.values():
        group.candidates = [candidate for candidate in group.candidates if candidate != source]
        if len(group.sinks) != len(group.candidates):
            names = " ".join(str(sink.terminal) for sink in group.sinks)
            raise BenchError(f"{where}: sink {names} cannot be matched: the report names {len(group.sinks)} and "
                             f"the extraction holds {len(group.candidates)} interchangeable {group.kind} terminals")

    named = {candidate.device.name for group in groups.values() if group.kind == "gate"
             for candidate in group.candidates}
    for _, _, device in gates:
        if device.name not in named:
            raise BenchError(f"{where}: extracted {device.name} ({device.model} w={device.w:g}) has its gate on "
                             "the net, and no sink of the report names it")

    probes = {candidate.node for group in groups.values() for candidate in group.candidates}
    if pin_sink is not None:
        probes.add(net.name)
    probes.discard(source_node)
    deck = net_deck(net.name, nodes, resistors, capacitors,
                    [(node, value, device.name) for node, value, device in gates], source_node, sorted(probes))
    if deck.wiring_c <= 0:
        raise BenchError(f"{where}: the extracted wiring capacitance is {deck.wiring_c:.4g} F, so no ratio is defined")
    return WiredNet(net, deck, source, list(groups.values()), pin_sink)


@dataclass
class DiffusionNet:
    deck: NetDeck
    driven: Candidate
    terminals: list


def plan_diffusion(cell, net, extraction, subckt):
    if net in subckt.ports:
        raise BenchError(f"{cell}: the report calls port {net} a diffusion net")
    nodes, resistors, capacitors = pieces(extraction, net)
    if not nodes:
        raise BenchError(f"{cell}: diffusion net {net} has no extracted node")
    gated = [device.name for device in extraction.transistors if base(device.gate) == net]
    if gated:
        raise BenchError(f"{cell}: the report calls {net} a diffusion net, and extracted {gated[0]} has its gate on it")
    terminals = [Candidate(device, side, device.terminal(side)) for device in extraction.transistors
                 for side in ("d", "s") if base(device.terminal(side)) == net]
    if not terminals:
        raise BenchError(f"{cell}: diffusion net {net} touches no extracted transistor")
    if len(nodes) > 1:
        check_connected(cell, net, nodes, resistors)
    deck = net_deck(net, nodes, resistors, capacitors, [], terminals[0].node,
                    sorted({candidate.node for candidate in terminals} - {terminals[0].node}))
    if deck.probes and deck.total_c <= 0:
        raise BenchError(f"{cell}: diffusion net {net} has no capacitance in the extraction")
    return DiffusionNet(deck, terminals[0], terminals)


# deck and ngspice

def spice_number(value):
    return f"{value:.10g}"


def deck_text(cell, deck, options):
    """The net alone, driven at its source by a 1 V step, with the first moment and the last value of every probe."""
    stop = STOP_FACTOR * deck.time_constant
    names = {node: f"n{number}" for number, node in enumerate(deck.nodes, 1)}

    def node(name):
        return names.get(name, "0")

    lines = [f"* elmore bench: {cell} net {deck.name}",
             f".option {options}",
             "",
             f"Vstep {node(deck.source)} 0 pwl(0 0 {spice_number(RISE_FACTOR * deck.time_constant)} 1)"]
    lines += [f"R{number} {node(element.ends[0])} {node(element.ends[1])} {spice_number(element.value)}"
              for number, element in enumerate(deck.resistors, 1)]
    lines += [f"C{number} {node(element.ends[0])} {node(element.ends[1])} {spice_number(element.value)}"
              for number, element in enumerate(deck.capacitors, 1)]
    lines += [f"Cgate{number} {node(gate)} 0 {spice_number(value)}"
              for number, (gate, value, _) in enumerate(deck.gates, 1)]

    step = spice_number(deck.time_constant / STEPS)
    lines += ["", ".control", "set num_threads=1", "set numdgt=10", f"tran {step} {spice_number(stop)} 0 {step}"]
    printed = []
    for number, probe in enumerate(deck.probes, 1):
        lines += [f"let d{number} = v({names[deck.source]}) - v({names[probe]})",
                  f"meas tran q{number} integ d{number} from=0 to={spice_number(stop)}",
                  f"let moment_{number} = q{number}",
                  f"let final_{number} = v({names[probe]})[length(time) - 1]"]
        printed += [f"moment_{number}", f"final_{number}"]
    lines += [f"print {' '.join(printed)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_log(text, log):
    batch.check_log(text, log, BenchError)


def run_ngspice(deck, folder, name):
    """Run the deck with one ngspice process in the folder and return its standard output."""
    return batch.run_bench(deck, folder, name, SPICE_INIT, BenchError)


def read_moments(text, deck):
    """{probe node: first moment (s)} of one net, with every probe settled on the step."""
    values = {}
    for line in text.splitlines():
        match = PRINTED.match(line.strip())
        if not match:
            continue
        name, word = match[1], match[2]
        if not REPORT_NUMBER.fullmatch(word):
            raise BenchError(f"net {deck.name}: ngspice printed {name} = {word!r}, which is not a number")
        if name in values:
            raise BenchError(f"net {deck.name}: ngspice printed {name} twice")
        values[name] = float(word)

    moments, expected = {}, set()
    for number, probe in enumerate(deck.probes, 1):
        moment, final = f"moment_{number}", f"final_{number}"
        expected.update((moment, final))
        for name in (moment, final):
            if name not in values:
                raise BenchError(f"net {deck.name}: ngspice printed no {name} for {probe}")
        if abs(values[final] - 1) > SETTLED:
            raise BenchError(f"net {deck.name}: {probe} ended at {values[final]:.9g} V, not within "
                             f"{SETTLED:g} V of the 1 V step, so the run stopped before it settled")
        moments[probe] = values[moment]
    extra = sorted(set(values) - expected)
    if extra:
        raise BenchError(f"net {deck.name}: ngspice printed {extra[0]}, which no probe asked for")
    return moments


def simulate(cell, decks, options, folder):
    """{probe node: first moment (s)} per net, with one ngspice run for each net that has a probe."""
    moments = []
    for index, deck in enumerate(decks, 1):
        if not deck.probes:
            moments.append({})
            continue
        text = run_ngspice(deck_text(cell, deck, options), folder, f"elmore_{cell}_{index}_{deck.name}")
        moments.append(read_moments(text, deck))
    return moments


# figures

@dataclass(frozen=True)
class SinkResult:
    net: str
    sink: str
    extracted: str
    router: float
    moment: float
    router_ohm: float | None = None
    extracted_ohm: float | None = None


def read_bands(path, cell):
    """The spec's (min, max) of the cell's ratio and capacitance ratio rows, from the limits file."""
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except OSError as error:
        raise BenchError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"{path}: not TOML: {error}") from None
    bands = {}
    for kind, figure in (("ratio", f"elmore.{cell}_ratio"), ("cap", f"elmore.{cell}_cap_ratio")):
        rows = [row for row in data.get("spec", []) if isinstance(row, dict) and row.get("figure") == figure]
        if len(rows) != 1:
            raise BenchError(f"{path}: {len(rows)} spec rows judge {figure}, not one")
        low, high = rows[0].get("min"), rows[0].get("max")
        if not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in (low, high)) \
                or not 0 < low < 1 < high:
            raise BenchError(f"{path}: the row of {figure} has no band about 1 (min {low!r}, max {high!r})")
        bands[kind] = (float(low), float(high))
    return bands


def distance_from_one(ratio, band):
    """How far a ratio lies towards the edge of its band, 1 at either limit, so that the pick
    does not rank a ratio just past one limit below one just inside the other."""
    low, high = band
    if ratio <= 0:
        return math.inf
    return math.log(ratio) / math.log(high) if ratio >= 1 else math.log(ratio) / math.log(low)


def farthest(ratios, band):
    """The (key, ratio) farthest towards the edge of the band, the first of a tie."""
    if not ratios:
        raise BenchError("no ratio to pick from")
    key = max(ratios, key=lambda item: distance_from_one(ratios[item], band))
    return key, ratios[key]


def sink_ratios(results):
    return {result: result.router / result.moment for result in results if result.moment >= SMALL_MOMENT}


def small_errors(results):
    """|router - ngspice| (ps) of every sink under SMALL_MOMENT."""
    return {result: abs(result.router - result.moment) * 1e12 for result in results if result.moment < SMALL_MOMENT}


def cap_ratio(router, extracted, where):
    if extracted <= 0:
        raise BenchError(f"{where}: the extracted wiring capacitance is {extracted:.4g} F, so no ratio is defined")
    return router / extracted


def pair(wired, moments, ohms, by="delay"):
    """SinkResults of a net. Interchangeable fingers are paired in ascending order on both sides, of
    delay (the router's Elmore figure against the ngspice moment) or of resistance from the source."""
    net = wired.router.name
    moments = {wired.deck.source: 0.0, **moments}
    ohms = {wired.deck.source: 0.0, **ohms}
    if by == "delay":
        sink_order, node_order = (lambda sink: sink.elmore), moments
    elif by == "resistance":
        sink_order, node_order = (lambda sink: sink.resistance), ohms
    else:
        raise BenchError(f"fingers cannot be paired by {by}")
    results = []
    if wired.pin_sink is not None:
        results.append(SinkResult(net, "pin", net, wired.pin_sink.elmore, moments[net],
                                  wired.pin_sink.resistance, ohms[net]))
    for group in wired.groups:
        sinks = sorted(group.sinks, key=lambda sink: (sink_order(sink), str(sink.terminal)))
        candidates = sorted(group.candidates, key=lambda candidate: (node_order[candidate.node], str(candidate)))
        results += [SinkResult(net, str(sink.terminal), str(candidate), sink.elmore, moments[candidate.node],
                               sink.resistance, ohms[candidate.node])
                    for sink, candidate in zip(sinks, candidates)]
    return results


@dataclass(frozen=True)
class Figures:
    worst: SinkResult
    ratio: float
    cap_net: str
    cap_ratio: float
    small_error: float


def figures(cell, results, caps, diffusion_moments, bands):
    """The three figures of a cell from its sinks, its nets' capacitance ratios and the largest moment
    (ps) of each diffusion net, which the router leaves at 0."""
    ratios = sink_ratios(results)
    if not ratios:
        raise BenchError(f"{cell}: no sink reached {SMALL_MOMENT * 1e12:g} ps in ngspice, so the ratio row "
                         "cannot be judged")
    errors = [*small_errors(results).values(), *diffusion_moments.values()]
    if not errors:
        raise BenchError(f"{cell}: every sink reached {SMALL_MOMENT * 1e12:g} ps and there is no diffusion net, "
                         "so the small-error row cannot be judged")
    if not caps:
        raise BenchError(f"{cell}: no wired net, so the capacitance row cannot be judged")
    worst, ratio = farthest(ratios, bands["ratio"])
    cap_net, cap = farthest(caps, bands["cap"])
    return Figures(worst, ratio, cap_net, cap, max(errors))


def resistance_figure(cell, results, band):
    """The sink whose router resistance over the extracted one lies farthest towards the edge of the band."""
    ratios = {}
    for result in results:
        if result.router_ohm is None or result.extracted_ohm is None:
            raise BenchError(f"{cell} net {result.net} sink {result.sink}: no resistance to compare")
        if result.extracted_ohm <= 0:
            raise BenchError(f"{cell} net {result.net} sink {result.sink}: the extraction puts {result.extracted} "
                             f"{result.extracted_ohm:.4g} ohm from the source, so no ratio is defined")
        ratios[result] = result.router_ohm / result.extracted_ohm
    if not ratios:
        raise BenchError(f"{cell}: no sink, so the resistance ratio cannot be judged")
    return farthest(ratios, band)


def judge(cell, wired, diffusion, wired_moments, diffusion_moments, bands, wired_ohms):
    """The printed lines of one cell and its sink results."""
    lines, results, by_resistance, caps = [], [], [], {}
    for net, moments, ohms in zip(wired, wired_moments, wired_ohms):
        found = pair(net, moments, ohms)
        results += found
        by_resistance += pair(net, moments, ohms, by="resistance")
        deck = net.deck
        caps[net.router.name] = cap_ratio(net.router.wire_c, deck.wiring_c, f"{cell} net {net.router.name}")
        source = "pin" if net.source is None else f"{net.router.source} ({net.source})"
        lines.append(f"{cell} net {net.router.name} ({net.router.role}) from {source}: "
                     f"ngspice {max(result.moment for result in found) * 1e12:.4f} ps, "
                     f"router {max(result.router for result in found) * 1e12:.4f} ps, "
                     f"wiring router {net.router.wire_c * 1e15:.4f} fF, extracted {deck.wiring_c * 1e15:.4f} fF, "
                     f"cap ratio {caps[net.router.name]:.4f}")

    largest = {}
    for net, moments in zip(diffusion, diffusion_moments):
        largest[net.deck.name] = max(moments.values(), default=0.0) * 1e12
        lines.append(f"{cell} net {net.deck.name} (diffusion) from {net.driven}: "
                     f"ngspice {largest[net.deck.name]:.4f} ps over {len(net.terminals)} terminals, router none, "
                     f"extracted wiring {net.deck.wiring_c * 1e15:.4f} fF")

    chosen = figures(cell, results, caps, largest, bands)
    worst = chosen.worst
    # twin fingers that the extraction cannot tell apart pair by the figure compared
    farthest_r, r_ratio = resistance_figure(cell, by_resistance, bands["ratio"])
    lines += [f"{cell} farthest from 1: net {worst.net} sink {worst.sink} ({worst.extracted}), "
              f"router {worst.router * 1e12:.4f} ps, ngspice {worst.moment * 1e12:.4f} ps, ratio {chosen.ratio:.4f}",
              f"{cell} resistance farthest from 1: net {farthest_r.net} sink {farthest_r.sink} ({farthest_r.extracted}), "
              f"router {farthest_r.router_ohm:.1f} ohm, extracted {farthest_r.extracted_ohm:.1f} ohm, "
              f"ratio {r_ratio:.4f}",
              f"{cell}_ratio = {chosen.ratio:.6f}",
              f"{cell}_cap_ratio = {chosen.cap_ratio:.6f}",
              f"{cell}_small_error_ps = {chosen.small_error:.6f}",
              f"{cell}_r_ratio = {r_ratio:.6f}"]
    return lines, results


# command

@dataclass(frozen=True)
class Setting:
    folder: Path
    netlist: Path


def read_setting(environment):
    missing = [name for name in SETTINGS if not environment.get(name)]
    if missing:
        raise BenchError(f"{' '.join(missing)} not set (signoff sets them)")
    folder = Path(environment["SIGNOFF_DIR"]).resolve()
    netlist = Path(environment["SIGNOFF_NETLIST"]).resolve()
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR {folder} is not a folder")
    if not netlist.is_file():
        raise BenchError(f"extracted netlist {netlist} is missing")
    return Setting(folder, netlist)


def bench_cell(name, extraction, root, reports, gate_c, options, folder):
    report = read_report(Path(reports) / f"{name}.elmore.csv")
    bands = read_bands(Path(root) / LIMITS, name)
    subckt, fingers = cell_fingers(root, name)
    check_resistors(extraction)

    lines, wired, diffusion = [], [], []
    for net in report.values():
        if net.name in POWER:
            lines.append(f"{name} net {net.name}: supply, not benched")
        elif net.name not in subckt.nets():
            raise BenchError(f"{name}: the report names net {net.name}, which the schematic does not have")
        elif net.role == "diffusion":
            diffusion.append(plan_diffusion(name, net.name, extraction, subckt))
        else:
            wired.append(plan_wired(name, net, extraction, subckt, fingers, gate_c))

    resisted = sorted({base(element.ends[0]) for element in extraction.resistors} - set(POWER) - set(report))
    if resisted:
        raise BenchError(f"{name}: extracted net {resisted[0]} has resistors and the report does not list it")

    decks = [net.deck for net in wired] + [net.deck for net in diffusion]
    moments = simulate(name, decks, options, folder)
    ohms = [effective_resistances(net.deck) for net in wired]
    printed, results = judge(name, wired, diffusion, moments[:len(wired)], moments[len(wired):], bands, ohms)
    with (Path(folder) / f"elmore_{name}.csv").open("w", newline="") as output:
        writer = csv.writer(output)
        writer.writerow(("net", "sink", "extracted", "router_s", "ngspice_s", "router_ohm", "extracted_ohm"))
        writer.writerows((result.net, result.sink, result.extracted, f"{result.router:.6g}", f"{result.moment:.6g}",
                          f"{result.router_ohm:.6g}", f"{result.extracted_ohm:.6g}") for result in results)
    return lines + printed


def run(names, root, reports, gate_capacitance, environment):
    """Every printed line of the bench. Any failure raises BenchError."""
    setting = read_setting(environment)
    extracted = read_extracted(setting.netlist)
    names = names or list(extracted)
    if len(set(names)) != len(names):
        raise BenchError("a cell is named twice")
    missing = [name for name in names if name not in extracted]
    if missing:
        raise BenchError(f"{missing[0]}: the netlist {setting.netlist} has no .subckt {missing[0]}")
    gate_c = read_gate_capacitance(gate_capacitance)
    try:
        options = spice_options(Path(root) / CONFIG)
    except StrengthError as error:
        raise BenchError(str(error)) from None

    lines = [f"elmore from {reports} and {gate_capacitance}, gate capacitance "
             + ", ".join(f"{model} {table[min(table)] * 1e15:.4g} fF/um at {min(table) / 1000:g} um "
                         f"({len(table)} lengths)" for model, table in sorted(gate_c.items()))]
    for name in names:
        lines += bench_cell(name, extracted[name], root, reports, gate_c, options, setting.folder)
    return lines


def main(argv=None, environment=None):
    parser = argparse.ArgumentParser(prog="elmore", description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to bench (default: every .subckt in $SIGNOFF_NETLIST)")
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="project root, for cells/CELL.cdl, the template, the rules and signoff/cells.toml")
    parser.add_argument("--reports", type=Path, help="folder of CELL.elmore.csv (default ROOT/build/reports)")
    parser.add_argument("--gate-capacitance", type=Path,
                        help="measured gate capacitance (default ROOT/build/gate_capacitance.json)")
    arguments = parser.parse_args(argv)
    root = arguments.root.resolve()
    reports = arguments.reports or root / "build/reports"
    gate_capacitance = arguments.gate_capacitance or root / "build/gate_capacitance.json"
    try:
        lines = run(arguments.cells, root, reports, gate_capacitance,
                    os.environ if environment is None else environment)
    except BenchError as error:
        print(f"elmore: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
