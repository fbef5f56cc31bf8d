"""Input states of every instance of a gate-level netlist, and the sleep states of the block's cells."""

from __future__ import annotations

import argparse
import itertools
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import networkx
from liberty.boolean_functions import parse_boolean_function
from liberty.parser import LibertyParser

from . import function as functions
from .layout import replace_atomically

OURS, KIT = "ours", "kit"
POWER_UNIT = re.compile(r"(1|10|100)([munpf]?)W")
PREFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SleepError(Exception):
    pass


# Liberty, through liberty-parser

@dataclass
class CellModel:
    name: str
    side: str
    inputs: tuple
    outputs: dict                  # pin -> {input levels: output level}
    leakage: list                  # (input levels for which the when holds, W)
    default_leakage: float | None  # cell_leakage_power (W)
    library: Path

    def label(self, levels):
        return "".join(str(level) for level in levels)

    def leakage_of(self, levels):
        """Liberty leakage (W) of one input state: the one when group that holds it, or for a cell
        with no input the cell's own figure."""
        if not self.inputs:
            if self.leakage:
                raise SleepError(f"{self.name} in {self.library} has no input but a leakage group with a when")
            if self.default_leakage is None:
                raise SleepError(f"{self.name} in {self.library} gives no cell_leakage_power")
            return self.default_leakage
        matching = [watts for holds, watts in self.leakage if tuple(levels) in holds]
        if len(matching) != 1:
            state = " ".join(f"{pin}={level}" for pin, level in zip(self.inputs, levels))
            raise SleepError(f"{self.name} in {self.library}: {len(matching)} leakage_power groups hold "
                             f"{state}, not one")
        return matching[0]


@dataclass
class Library:
    path: Path
    side: str
    voltage: float
    temperature: float
    cells: dict


def text_of(value):
    return str(getattr(value, "value", value))


def number_of(value, where):
    try:
        found = float(text_of(value))
    except (TypeError, ValueError):
        raise SleepError(f"{where}: {text_of(value)!r} is not a number") from None
    if not math.isfinite(found):
        raise SleepError(f"{where}: {found} is not finite")
    return found


def truth_table(expression, inputs, where):
    try:
        tree = parse_boolean_function(expression)
    except Exception as error:
        raise SleepError(f"{where}: cannot read {expression!r} ({error})") from None
    symbols = {symbol.name: symbol for symbol in tree.free_symbols}
    unknown = sorted(set(symbols) - set(inputs))
    if unknown:
        raise SleepError(f"{where}: {expression!r} names {' '.join(unknown)}, which are not inputs")
    table = {}
    for levels in itertools.product((0, 1), repeat=len(inputs)):
        value = tree.subs({symbols[pin]: bool(level) for pin, level in zip(inputs, levels) if pin in symbols})
        if value not in (True, False):
            raise SleepError(f"{where}: {expression!r} does not reduce to a constant")
        table[levels] = int(bool(value))
    return table


def read_library(path, side, cells=None, cdl_dir=None):
    """The cells of one Liberty file as CellModels; with cells given, only those are kept. Our cells
    take their input order from their CDL files in cdl_dir."""
    path = Path(path)
    try:
        source = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"Liberty {path} cannot be read ({error})") from None
    parser = LibertyParser()
    if cells is not None:
        wanted = set(cells)
        parser.set_cell_name_filter(lambda name: text_of(name) in wanted)
    try:
        library = parser.parse_liberty(source)
    except Exception as error:
        raise SleepError(f"Liberty {path}: liberty-parser cannot read it ({error})") from None

    unit = POWER_UNIT.fullmatch(text_of(library.get("leakage_power_unit", "")))
    if not unit:
        raise SleepError(f"Liberty {path}: no leakage_power_unit that we read")
    scale = int(unit[1]) * PREFIXES[unit[2]]
    found = {}
    for group in library.get_groups("cell"):
        name = text_of(group.args[0]) if group.args else None
        if name is None or name in found:
            raise SleepError(f"Liberty {path}: a cell group without a name, or {name} twice")
        found[name] = cell_model(group, name, side, scale, path, cdl_dir)
    return Library(path, side, number_of(library.get("nom_voltage"), f"{path} nom_voltage"),
                   number_of(library.get("nom_temperature"), f"{path} nom_temperature"), found)


def cell_model(group, name, side, scale, path, cdl_dir):
    where = f"{path} cell {name}"
    if group.get_groups("bus") or group.get_groups("bundle"):
        raise SleepError(f"{where}: buses and bundles are not read")
    inputs, functions_of = [], {}
    for pin in group.get_groups("pin"):
        pin_name = text_of(pin.args[0])
        direction = text_of(pin.get("direction"))
        if direction == "input":
            inputs.append(pin_name)
        elif direction == "output":
            if pin.get("function") is None:
                raise SleepError(f"{where}: output {pin_name} has no function")
            functions_of[pin_name] = text_of(pin.get("function"))
        else:
            raise SleepError(f"{where}: pin {pin_name} is {direction}, which is not read")
    if side == OURS:
        cdl = Path(cdl_dir or "cells") / f"{name}.cdl"
        try:
            order = functions.read(cdl, name).inputs
        except functions.FunctionError as error:
            raise SleepError(f"{name}: {error}") from None
        if sorted(order) != sorted(inputs):
            raise SleepError(f"{name}: Liberty inputs {' '.join(inputs)} differ from the CDL's {' '.join(order)}")
        inputs = list(order)
    inputs = tuple(inputs)
    outputs = {pin: truth_table(text, inputs, f"{where} pin {pin}") for pin, text in functions_of.items()}

    leakage = []
    for entry in group.get_groups("leakage_power"):
        if entry.get("value") is None:
            raise SleepError(f"{where}: a leakage_power group has no value")
        watts = number_of(entry.get("value"), f"{where} leakage_power") * scale
        when = entry.get("when")
        if when is None:
            raise SleepError(f"{where}: a leakage_power group has no when")
        table = truth_table(text_of(when), inputs, f"{where} leakage_power when")
        leakage.append((frozenset(levels for levels, value in table.items() if value), watts))
    default = group.get("cell_leakage_power")
    default = None if default is None else number_of(default, f"{where} cell_leakage_power") * scale
    return CellModel(name, side, inputs, outputs, leakage, default, path)


def read_models(ours, kit, cells=None, cdl_dir=None):
    """{cell: CellModel} from our Liberty files and the kit's, with no cell in both."""
    models, libraries = {}, []
    for side, paths in ((OURS, ours), (KIT, kit)):
        for path in paths:
            library = read_library(path, side, cells, cdl_dir)
            libraries.append(library)
            for name, model in library.cells.items():
                if name in models:
                    raise SleepError(f"{name} is in both {models[name].library} and {path}")
                models[name] = model
    return models, libraries


# gate-level Verilog, as Yosys and OpenROAD write it

TOKEN = re.compile(r"\\\S+|[A-Za-z_][\w$]*|\d+'[bB][01]+|\d+|[()\[\]{};,.:=#]|\S")
COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)
ATTRIBUTE = re.compile(r"\(\*.*?\*\)", re.S)
DECLARATIONS = ("input", "output", "inout", "wire")


@dataclass
class Instance:
    name: str
    cell: str
    pins: dict      # pin -> ("net", name), ("const", level) or None


@dataclass
class Netlist:
    path: Path
    module: str
    inputs: list
    outputs: list
    nets: set
    instances: dict
    assigns: list = field(default_factory=list)

    def port_bits(self, port):
        if port in self.nets:
            return [port]
        bits = sorted((int(net[len(port) + 1:-1]), net) for net in self.nets
                      if net.startswith(port + "[") and net[len(port) + 1:-1].isdigit())
        return [net for _, net in bits]


def plain(token):
    return token[1:] if token.startswith("\\") else token


def read_netlist(path):
    path = Path(path)
    try:
        source = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"netlist {path} cannot be read ({error})") from None
    source = ATTRIBUTE.sub(" ", COMMENT.sub(" ", source))
    tokens = TOKEN.findall(source)
    statements, current = [], []
    for token in tokens:
        if token == ";":
            statements.append(current)
            current = []
        elif token == "endmodule":
            if current:
                raise SleepError(f"{path}: unparsed text before endmodule: {' '.join(current[:8])}")
            statements.append(["endmodule"])
        else:
            current.append(token)
    if current:
        raise SleepError(f"{path}: text after the last statement: {' '.join(current[:8])}")

    module, ended = None, False
    widths, directions, raw_instances, raw_assigns = {}, {}, [], []
    for words in statements:
        where = f"{path}: {' '.join(words[:8])}"
        head = words[0] if words else ""
        if head == "module":
            if module is not None:
                raise SleepError(f"{path}: more than one module; a flat netlist is read")
            if len(words) < 2:
                raise SleepError(f"{where}: module has no name")
            module = plain(words[1])
        elif head == "endmodule":
            if module is None or ended:
                raise SleepError(f"{path}: endmodule with no module")
            ended = True
        elif module is None or ended:
            raise SleepError(f"{where}: statement outside the module")
        elif head in DECLARATIONS:
            declare(words, widths, directions, where)
        elif head == "assign":
            if "=" not in words:
                raise SleepError(f"{where}: assign with no '='")
            split = words.index("=")
            raw_assigns.append((words[1:split], words[split + 1:], where))
        else:
            raw_instances.append((words, where))
    if module is None or not ended:
        raise SleepError(f"{path}: no complete module")

    bits = [net for name, width in widths.items() for net in bits_of(name, width)]
    nets = set(bits)
    if len(nets) != len(bits):
        raise SleepError(f"{path}: an escaped name is also the bit of a bus")
    instances = {}
    for words, where in raw_instances:
        instance = read_instance(words, where, widths)
        if instance.name in instances:
            raise SleepError(f"{where}: instance {instance.name} written twice")
        instances[instance.name] = instance
    assigns = []
    for left, right, where in raw_assigns:
        target = reference(left, widths, where)
        if target is None or target[0] != "net":
            raise SleepError(f"{where}: an assign must drive a net")
        assigns.append((target[1], reference(right, widths, where)))
    inputs = [net for name in directions if directions[name] == "input" for net in bits_of(name, widths[name])]
    outputs = [net for name in directions if directions[name] == "output" for net in bits_of(name, widths[name])]
    if any(direction == "inout" for direction in directions.values()):
        raise SleepError(f"{path}: inout ports are not read")
    return Netlist(path, module, inputs, outputs, nets, instances, assigns)


def declare(words, widths, directions, where):
    kind, rest = words[0], words[1:]
    if rest[:1] == ["wire"]:
        rest = rest[1:]
    width = None
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]" or not (rest[1].isdigit() and rest[3].isdigit()):
            raise SleepError(f"{where}: unread range")
        width = (int(rest[1]), int(rest[3]))
        rest = rest[5:]
    names = rest[0::2]
    if not names or any(separator != "," for separator in rest[1::2]):
        raise SleepError(f"{where}: unread declaration")
    for name in names:
        if not re.fullmatch(r"\\\S+|[A-Za-z_][\w$]*", name):
            raise SleepError(f"{where}: {name!r} is not a name")
        name = plain(name)
        if name in widths and widths[name] != width:
            raise SleepError(f"{where}: {name} declared twice with different ranges")
        widths[name] = width
        if kind != "wire":
            if name in directions:
                raise SleepError(f"{where}: port {name} declared twice")
            directions[name] = kind


def bits_of(name, width):
    if width is None:
        return [name]
    low, high = sorted(width)
    return [f"{name}[{index}]" for index in range(low, high + 1)]


def reference(words, widths, where):
    """A pin's connection: ("net", name), ("const", level), or None for an empty one."""
    if not words:
        return None
    if len(words) == 1 and re.fullmatch(r"1'[bB][01]", words[0]):
        return ("const", int(words[0][-1]))
    name = plain(words[0])
    if name not in widths:
        raise SleepError(f"{where}: {words[0]} is not declared")
    if len(words) == 1:
        if widths[name] is not None:
            raise SleepError(f"{where}: the whole bus {name} on one pin")
        return ("net", name)
    if len(words) == 4 and words[1] == "[" and words[2].isdigit() and words[3] == "]":
        net = f"{name}[{words[2]}]"
        if widths[name] is None or net not in bits_of(name, widths[name]):
            raise SleepError(f"{where}: {net} is outside the range of {name}")
        return ("net", net)
    raise SleepError(f"{where}: cannot read the connection {' '.join(words)}")


def read_instance(words, where, widths):
    if len(words) < 4 or words[2] != "(" or words[-1] != ")":
        raise SleepError(f"{where}: unparsed statement")
    cell, name = plain(words[0]), plain(words[1])
    body = words[3:-1]
    pins = {}
    while body:
        if body[0] != "." or len(body) < 4 or body[2] != "(":
            raise SleepError(f"{where}: connections must be named (.PIN(net))")
        pin, depth, index = body[1], 0, 2
        for index in range(2, len(body)):
            depth += {"(": 1, ")": -1}.get(body[index], 0)
            if depth == 0:
                break
        if depth != 0:
            raise SleepError(f"{where}: unbalanced parentheses")
        if pin in pins:
            raise SleepError(f"{where}: pin {pin} connected twice")
        pins[pin] = reference(body[3:index], widths, where)
        body = body[index + 1:]
        if body:
            if body[0] != ",":
                raise SleepError(f"{where}: expected ',' between connections")
            body = body[1:]
    return Instance(name, cell, pins)


# evaluation

@dataclass
class Evaluation:
    states: dict     # instance -> input levels in the model's input order
    values: dict     # net -> level


def check_cells(netlist, models):
    for instance in netlist.instances.values():
        model = models.get(instance.cell)
        if model is None:
            raise SleepError(f"{netlist.path}: instance {instance.name} is a {instance.cell}, "
                             f"which no Liberty given holds")
        known = set(model.inputs) | set(model.outputs)
        unknown = sorted(set(instance.pins) - known)
        if unknown:
            raise SleepError(f"{netlist.path}: {instance.name} ({instance.cell}) connects {' '.join(unknown)}, "
                             f"which {model.library} does not list")
        for pin in model.inputs:
            if instance.pins.get(pin) is None:
                raise SleepError(f"{netlist.path}: input {pin} of {instance.name} is not connected")


def drivers(netlist, models):
    check_cells(netlist, models)
    found = {}

    def drive(net, source):
        if net in found:
            raise SleepError(f"{netlist.path}: net {net} is driven by {found[net]} and by {source}")
        found[net] = source

    for net in netlist.inputs:
        drive(net, ("port", net))
    for net, _ in netlist.assigns:
        drive(net, ("assign", net))
    for instance in netlist.instances.values():
        for pin in models[instance.cell].outputs:
            connection = instance.pins.get(pin)
            if connection is not None:
                if connection[0] != "net":
                    raise SleepError(f"{netlist.path}: output {pin} of {instance.name} is tied to a constant")
                drive(connection[1], ("instance", instance.name, pin))
    for net in netlist.outputs:
        if net not in found:
            raise SleepError(f"{netlist.path}: output port {net} has no driver")
    return found


def evaluation_order(netlist, models, driven):
    graph = networkx.DiGraph()
    reads = {}
    for instance in netlist.instances.values():
        graph.add_node(("instance", instance.name))
        reads[("instance", instance.name)] = [instance.pins[pin] for pin in models[instance.cell].inputs]
    for net, source in netlist.assigns:
        graph.add_node(("assign", net))
        reads[("assign", net)] = [source]
    for node, connections in reads.items():
        for connection in connections:
            if connection is None or connection[0] != "net":
                continue
            source = driven.get(connection[1])
            if source is None:
                raise SleepError(f"{netlist.path}: net {connection[1]} read by {node[1]} has no driver")
            if source[0] != "port":
                graph.add_edge(source[:2], node)
    try:
        return list(networkx.topological_sort(graph))
    except networkx.NetworkXUnfeasible:
        cycle = networkx.find_cycle(graph)
        raise SleepError(f"{netlist.path}: a combinational loop through {' '.join(edge[0][1] for edge in cycle)}") \
            from None


def evaluate(netlist, models, inputs, overrides=None):
    """Every instance's input state with the input port bits at the given levels. A net in overrides
    takes that level in place of its driver's."""
    overrides = overrides or {}
    driven = drivers(netlist, models)
    missing = [net for net in netlist.inputs if net not in inputs]
    extra = sorted(set(inputs) - set(netlist.inputs))
    if missing or extra:
        raise SleepError(f"{netlist.path}: input levels miss {' '.join(missing)} or name {' '.join(extra)}")
    unknown = sorted(set(overrides) - set(driven))
    if unknown:
        raise SleepError(f"{netlist.path}: override of {' '.join(unknown)}, which nothing drives")
    values = {net: overrides.get(net, inputs[net]) for net in netlist.inputs}

    def level(connection):
        return connection[1] if connection[0] == "const" else values[connection[1]]

    states = {}
    for kind, name in evaluation_order(netlist, models, driven):
        if kind == "assign":
            source = dict(netlist.assigns)[name]
            values[name] = overrides.get(name, level(source))
            continue
        instance = netlist.instances[name]
        model = models[instance.cell]
        levels = tuple(level(instance.pins[pin]) for pin in model.inputs)
        states[name] = levels
        for pin, table in model.outputs.items():
            connection = instance.pins.get(pin)
            if connection is not None:
                values[connection[1]] = overrides.get(connection[1], table[levels])
    return Evaluation(states, values)


# the stored value, from the RTL

@dataclass(frozen=True)
class StoredPin:
    instance: str
    pin: str
    bit: int


@dataclass
class Stored:
    value: int
    width: int
    pins: list


PARAMETER = re.compile(r"\b(?:localparam|parameter)\s*(?:\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*STORED\s*=\s*"
                       r"(\d+)'([bdh])([0-9a-fA-F_]+)\s*;")
CONNECTION = re.compile(r"\.\s*(\w+)\s*\(\s*STORED\s*\[\s*([^\]]+?)\s*\]\s*\)")
INSTANCE_HEAD = re.compile(r"\b([A-Za-z_]\w*)\s+([A-Za-z_]\w*)\s*\(\s*\.")
LOOP = re.compile(r"\bfor\s*\(\s*(\w+)\s*=\s*(\d+)\s*;\s*\1\s*(>=|<=|>|<)\s*(\d+)\s*;\s*\1\s*=\s*\1\s*([+-])\s*1\s*\)"
                  r"\s*begin\s*:\s*(\w+)")
BIT = re.compile(r"(\d+)|(\w+)\s*(?:([+-])\s*(\d+))?")


def read_stored(path):
    """The RTL's STORED value and every instance pin that takes one of its bits, with generate
    loops unrolled under Yosys's names (label[index].instance)."""
    path = Path(path)
    try:
        source = COMMENT.sub(lambda match: " " * len(match[0]), path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"RTL {path} cannot be read ({error})") from None
    declarations = list(PARAMETER.finditer(source))
    if len(declarations) != 1:
        raise SleepError(f"{path}: {len(declarations)} declarations of STORED that we read, not 1")
    declared = declarations[0]
    width = int(declared[3])
    if declared[1] is not None and (int(declared[1]) - int(declared[2]) + 1 != width or int(declared[2]) != 0):
        raise SleepError(f"{path}: the range of STORED differs from its {width}-bit value")
    value = int(declared[5].replace("_", ""), {"b": 2, "d": 10, "h": 16}[declared[4]])
    if value >= 1 << width:
        raise SleepError(f"{path}: STORED {declared[0]!r} does not fit {width} bits")

    named_at = declared.start() + declared[0].index("STORED")
    uses = [match.start() for match in re.finditer(r"\bSTORED\b", source) if match.start() != named_at]
    connections = list(CONNECTION.finditer(source))
    if len(uses) != len(connections):
        raise SleepError(f"{path}: STORED is used {len(uses)} times and {len(connections)} are pin connections "
                         f"of one bit; the others cannot be followed")
    loops = [(match, loop_end(source, match.end(), path)) for match in LOOP.finditer(source)]
    pins = []
    for connection in connections:
        heads = [head for head in INSTANCE_HEAD.finditer(source, 0, connection.start())]
        if not heads:
            raise SleepError(f"{path}: STORED[{connection[2]}] on pin {connection[1]} is in no instance")
        head = heads[-1]
        enclosing = [match for match, end in loops if match.end() < connection.start() < end]
        for values in itertools.product(*(loop_values(match) for match in enclosing)):
            names = dict(zip((match[1] for match in enclosing), values))
            bit = bit_index(connection[2], names, path)
            if not 0 <= bit < width:
                raise SleepError(f"{path}: STORED[{connection[2]}] reaches bit {bit}, outside its {width} bits")
            prefix = "".join(f"{match[6]}[{value}]." for match, value in zip(enclosing, values))
            pins.append(StoredPin(prefix + head[2], connection[1], bit))
    if not pins:
        raise SleepError(f"{path}: no pin takes a bit of STORED")
    return Stored(value, width, pins)


def loop_end(source, start, path):
    depth = 1
    for match in re.finditer(r"\b(begin|end)\b", source[start:]):
        depth += 1 if match[1] == "begin" else -1
        if depth == 0:
            return start + match.start()
    raise SleepError(f"{path}: a generate loop's begin has no end")


def loop_values(match):
    first, test, limit, step = int(match[2]), match[3], int(match[4]), 1 if match[5] == "+" else -1
    holds = {">=": lambda value: value >= limit, "<=": lambda value: value <= limit,
             ">": lambda value: value > limit, "<": lambda value: value < limit}[test]
    values, value = [], first
    while holds(value) and len(values) <= 1 << 16:
        values.append(value)
        value += step
    return values


def bit_index(text, names, path):
    match = BIT.fullmatch(text)
    if not match:
        raise SleepError(f"{path}: cannot read STORED[{text}]")
    if match[1]:
        return int(match[1])
    if match[2] not in names:
        raise SleepError(f"{path}: STORED[{text}] names {match[2]}, which is no enclosing loop's variable")
    offset = int(match[4] or 0) * (-1 if match[3] == "-" else 1)
    return names[match[2]] + offset


def stored_nets(netlist, models, stored):
    """{net: bit} of the tie nets that carry the stored bits, each checked against the RTL's value."""
    driven = drivers(netlist, models)
    found = {}
    for pin in stored.pins:
        instance = netlist.instances.get(pin.instance)
        if instance is None:
            raise SleepError(f"{netlist.path}: no instance {pin.instance}, which takes STORED[{pin.bit}] in the RTL")
        connection = instance.pins.get(pin.pin)
        if connection is None or connection[0] != "net":
            raise SleepError(f"{netlist.path}: {pin.instance}/{pin.pin} takes STORED[{pin.bit}] but is not on a net")
        net = connection[1]
        source = driven.get(net)
        if source is None or source[0] != "instance" or models[netlist.instances[source[1]].cell].inputs:
            raise SleepError(f"{netlist.path}: {pin.instance}/{pin.pin} takes STORED[{pin.bit}], but net {net} "
                             f"is not driven by a tie cell")
        tie = netlist.instances[source[1]]
        level = models[tie.cell].outputs[source[2]][()]
        if level != (stored.value >> pin.bit) & 1:
            raise SleepError(f"{netlist.path}: tie {tie.name} holds {level} for STORED[{pin.bit}], "
                             f"where the RTL's value has {(stored.value >> pin.bit) & 1}")
        if found.get(net, pin.bit) != pin.bit:
            raise SleepError(f"{netlist.path}: net {net} carries STORED[{found[net]}] and STORED[{pin.bit}]")
        found[net] = pin.bit
    missing = sorted(set(range(stored.width)) - set(found.values()))
    if missing:
        raise SleepError(f"{netlist.path}: STORED bits {' '.join(map(str, missing))} reach no tie net")
    return found


def address_levels(netlist, port, address):
    bits = netlist.port_bits(port)
    if not bits or any(net not in netlist.inputs for net in bits):
        raise SleepError(f"{netlist.path}: no input port {port}")
    extra = [net for net in netlist.inputs if net not in bits]
    if extra:
        raise SleepError(f"{netlist.path}: inputs {' '.join(extra)} besides {port} have no level")
    return {net: (address >> index) & 1 for index, net in enumerate(bits)}


# sleep states

@dataclass
class SleepStates:
    cells: dict          # cell -> {"pins": inputs, "side": side, "states": {label: [instances]}}


def sleep_states(netlist, models, stored, port="addr", address=0):
    """Per cell type, the input states that its instances hold at the address, over every stored value."""
    nets = stored_nets(netlist, models, stored)
    cells = {}
    for value in range(1 << stored.width):
        overrides = {net: (value >> bit) & 1 for net, bit in nets.items()}
        evaluation = evaluate(netlist, models, address_levels(netlist, port, address), overrides)
        for name, levels in evaluation.states.items():
            model = models[netlist.instances[name].cell]
            entry = cells.setdefault(model.name, {"pins": list(model.inputs), "side": model.side, "states": {}})
            holders = entry["states"].setdefault(model.label(levels), [])
            if name not in holders:
                holders.append(name)
    return SleepStates(cells)


def differences(derived, expected):
    """Lines naming every state found on one side only, over the expected cells and every cell of ours.
    expected maps a cell to its set of states or to {"pins": ..., "states": ...}."""
    expected = {cell: entry if isinstance(entry, dict) else {"pins": None, "states": set(entry)}
                for cell, entry in expected.items()}
    ours = {cell for cell, entry in derived.cells.items() if entry["side"] == OURS}
    lines = []
    for cell in sorted(set(expected) | ours):
        if cell not in expected:
            lines.append(f"{cell}: derived, but not in the table")
            continue
        if cell not in derived.cells:
            lines.append(f"{cell}: in the table, but the netlist holds no instance of it")
            continue
        pins = derived.cells[cell]["pins"]
        if expected[cell].get("pins") not in (None, pins):
            lines.append(f"{cell}: the table's pins {' '.join(expected[cell]['pins'])} differ from {' '.join(pins)}")
            continue
        found, wanted = set(derived.cells[cell]["states"]), set(expected[cell]["states"])
        for state in sorted(found - wanted):
            lines.append(f"{cell}: {label_pins(pins, state)} is derived but not in the table")
        for state in sorted(wanted - found):
            lines.append(f"{cell}: {label_pins(pins, state)} is in the table but not derived")
    return lines


def label_pins(pins, state):
    return " ".join(f"{pin}={level}" for pin, level in zip(pins, state))


# the table as TOML

def write_table(path, table, source):
    lines = [f"# Sleep states by cell, derived from {source} at address 0 over every stored value.",
             "# Each state lists the input levels in the order of pins."]
    for cell in sorted(table.cells):
        entry = table.cells[cell]
        states = sorted(entry["states"])
        lines += ["", f"[cells.{cell}]", f'side = "{entry["side"]}"',
                  "pins = [" + ", ".join(f'"{pin}"' for pin in entry["pins"]) + "]",
                  "states = [" + ", ".join(f'"{state}"' for state in states) + "]",
                  "", f"[cells.{cell}.instances]"]
        lines += [f'"{state}" = [' + ", ".join(f'"{name}"' for name in sorted(entry["states"][state])) + "]"
                  for state in states]
    text = "\n".join(lines) + "\n"
    replace_atomically(path, lambda temporary: Path(temporary).write_text(text))


def read_table(path):
    """{cell: {"pins": [...] or None, "states": {label}, "side": ...}} from a table in the form that
    write_table gives.
    A state is a string of levels in the order of pins, or a table of pin levels."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"sleep-state table {path} cannot be read ({error})") from None
    except tomllib.TOMLDecodeError as error:
        raise SleepError(f"sleep-state table {path} is not TOML ({error})") from None
    cells = data.get("cells")
    if not isinstance(cells, dict) or not cells:
        raise SleepError(f"{path}: no [cells.NAME] tables")
    found = {}
    for cell, entry in cells.items():
        where = f"{path} cell {cell}"
        pins, states = entry.get("pins"), entry.get("states")
        if pins is not None and (not isinstance(pins, list) or not all(isinstance(pin, str) for pin in pins)):
            raise SleepError(f"{where}: pins must be a list of names")
        if not isinstance(states, list) or not states:
            raise SleepError(f"{where}: no states")
        labels = set()
        for state in states:
            if isinstance(state, dict):
                if pins is None or sorted(state) != sorted(pins) or any(state[pin] not in (0, 1) for pin in pins):
                    raise SleepError(f"{where}: state {state} must give every pin of pins a level 0 or 1")
                labels.add("".join(str(state[pin]) for pin in pins))
            elif isinstance(state, str) and re.fullmatch(r"[01]*", state) and (pins is None or len(state) == len(pins)):
                labels.add(state)
            else:
                raise SleepError(f"{where}: cannot read the state {state!r}")
        side = entry.get("side", OURS)
        if side not in (OURS, KIT):
            raise SleepError(f"{where}: side must be {OURS} or {KIT}, not {side!r}")
        found[cell] = {"pins": pins, "states": labels, "side": side}
    return found


def compare_table(derived, path):
    """Fails, naming every difference, unless the table at path holds the derived states."""
    lines = differences(derived, read_table(path))
    if lines:
        raise SleepError(f"{path} differs from the derived sleep states:\n  " + "\n  ".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.sleep")
    commands = parser.add_subparsers(dest="command", required=True)
    compare = commands.add_parser("compare", help="hold a sleep-state table against the derived one")
    compare.add_argument("derived", type=Path, help="the table that make block-sleep writes")
    compare.add_argument("table", type=Path, help="the table to check, such as study/sleep_states.toml")
    arguments = parser.parse_args(argv)
    try:
        derived = read_table(arguments.derived)
        table = SleepStates({cell: {**entry, "states": dict.fromkeys(entry["states"])}
                             for cell, entry in derived.items()})
        compare_table(table, arguments.table)
    except SleepError as error:
        print(f"sleep: {error}", file=sys.stderr)
        return 1
    ours = sorted(cell for cell, entry in derived.items() if entry["side"] == OURS)
    print(f"sleep: {arguments.table} holds the derived states of {' '.join(ours)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
