"""Logic functions of our cells, read from the first comment line of each CDL file."""

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .netlist import POWER_PORTS

TOKEN = re.compile(r"\s*(?:(?P<name>[A-Za-z_]\w*)|(?P<op>==|[!&|^()]))")

# binding from loosest to tightest; '!' binds tighter than all of them
LEVELS = ("|", "^", "&", "==")


class FunctionError(Exception):
    pass


@dataclass(frozen=True)
class Node:
    op: str          # "name", "!", or one of LEVELS
    args: tuple = ()
    name: str = ""

    def value(self, state):
        if self.op == "name":
            return state[self.name]
        if self.op == "!":
            return 1 - self.args[0].value(state)
        values = [arg.value(state) for arg in self.args]
        if self.op == "&":
            return int(all(values))
        if self.op == "|":
            return int(any(values))
        if self.op == "^":
            return sum(values) % 2
        return int(values[0] == values[1])

    def names(self):
        if self.op == "name":
            return {self.name}
        return set().union(*(arg.names() for arg in self.args))


def tokens(text):
    position, found = 0, []
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"cannot read '{text[position:].strip()}' in '{text}'")
        found.append(match.group("name") or match.group("op"))
        position = match.end()
    return found


class Parser:
    def __init__(self, text):
        self.text = text
        self.items = tokens(text)
        self.position = 0

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self):
        item = self.peek()
        if item is None:
            raise FunctionError(f"'{self.text}' ends too early")
        self.position += 1
        return item

    def parse(self):
        tree = self.level(0)
        if self.peek() is not None:
            raise FunctionError(f"unexpected '{self.peek()}' in '{self.text}'")
        return tree

    def level(self, depth):
        if depth == len(LEVELS):
            return self.unary()
        op = LEVELS[depth]
        args = [self.level(depth + 1)]
        while self.peek() == op:
            self.take()
            args.append(self.level(depth + 1))
        if len(args) == 1:
            return args[0]
        if op == "==" and len(args) != 2:
            raise FunctionError(f"chained '==' in '{self.text}'")
        return Node(op, tuple(args))

    def unary(self):
        item = self.take()
        if item == "!":
            return Node("!", (self.unary(),))
        if item == "(":
            inner = self.level(0)
            if self.take() != ")":
                raise FunctionError(f"unbalanced '(' in '{self.text}'")
            return inner
        if item in ("&", "|", "^", "==", ")"):
            raise FunctionError(f"unexpected '{item}' in '{self.text}'")
        return Node("name", name=item)


def parse(text):
    return Parser(text).parse()


def liberty(node, outer=None):
    """Liberty form, where '==' is written as the complement of '^'."""
    if node.op == "name":
        return node.name
    if node.op == "!":
        inner = node.args[0]
        if inner.op in ("name", "!"):
            return f"!{liberty(inner, '!')}"
        return f"!({liberty(inner)})"
    if node.op == "==":
        return liberty(Node("!", (Node("^", node.args),)), outer)
    text = node.op.join(liberty(arg, node.op) for arg in node.args)
    return f"({text})" if outer not in (None, node.op) else text


def verilog(node, outer=None):
    if node.op == "name":
        return node.name
    if node.op == "!":
        inner = node.args[0]
        if inner.op in ("name", "!"):
            return f"~{verilog(inner, '!')}"
        return f"~({verilog(inner)})"
    if node.op == "==":
        return verilog(Node("!", (Node("^", node.args),)), outer)
    text = f" {node.op} ".join(verilog(arg, node.op) for arg in node.args)
    return f"({text})" if outer not in (None, node.op) else text


@dataclass
class CellFunction:
    cell: str
    inputs: tuple
    outputs: dict    # output pin -> Node
    text: dict       # output pin -> expression as written

    def states(self):
        return [dict(zip(self.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(self.inputs))]

    def value(self, output, state):
        return self.outputs[output].value(state)


def read(path, cell=None):
    """The function line '* CELL: OUT = expr, OUT = expr, words' and the PININFO of the subckt."""
    path = Path(path)
    if not path.is_file():
        raise FunctionError(f"{path} is missing")
    lines = path.read_text(encoding="utf-8").splitlines()
    cell = cell or path.stem
    head = lines[0] if lines else ""
    prefix = f"* {cell}:"
    if not head.startswith(prefix):
        raise FunctionError(f"{path}:1: the first line must read '{prefix} OUT = expression'")
    pins = pininfo(path, lines, cell)
    inputs = tuple(pin for pin, direction in pins if direction == "I" and pin not in POWER_PORTS)
    outputs = [pin for pin, direction in pins if direction == "O"]
    functions, texts = {}, {}
    for part in head[len(prefix):].split(","):
        output, equals, expression = part.partition("=")
        output = output.strip()
        if not equals:
            continue    # the line goes on to describe the circuit
        if expression.startswith("="):
            raise FunctionError(f"{path}:1: cannot read '{part.strip()}' as OUT = expression")
        if output not in outputs:
            raise FunctionError(f"{path}:1: '{output}' is not an output pin of {cell}")
        if output in functions:
            raise FunctionError(f"{path}:1: two functions for {output}")
        try:
            tree = parse(expression)
        except FunctionError as error:
            raise FunctionError(f"{path}:1: {error}") from None
        unknown = sorted(tree.names() - set(inputs))
        if unknown:
            raise FunctionError(f"{path}:1: {output} reads {' '.join(unknown)}, which are not inputs of {cell}")
        functions[output], texts[output] = tree, expression.strip()
    missing = [pin for pin in outputs if pin not in functions]
    if missing:
        raise FunctionError(f"{path}:1: no function for {' '.join(missing)}")
    return CellFunction(cell, inputs, {pin: functions[pin] for pin in outputs}, texts)


def pininfo(path, lines, cell):
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = words[2:]
            following = lines[number + 1].split() if number + 1 < len(lines) else []
            if not following or following[0].upper() != "*.PININFO":
                raise FunctionError(f"{path}:{number + 2}: no *.PININFO line under .SUBCKT {cell}")
            directions = {}
            for token in following[1:]:
                pin, colon, direction = token.rpartition(":")
                if not colon or not re.fullmatch(r"[A-Za-z_]\w*", pin) or direction not in ("I", "O", "B"):
                    raise FunctionError(f"{path}:{number + 2}: cannot read PININFO entry '{token}'")
                directions[pin] = direction
            if sorted(directions) != sorted(ports):
                raise FunctionError(f"{path}:{number + 2}: PININFO pins differ from the ports of {cell}")
            return [(pin, directions[pin]) for pin in ports]
    raise FunctionError(f"{path}: no .SUBCKT {cell}")
