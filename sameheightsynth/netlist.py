"""CDL reader for kit cells and our own hand-written cells."""

import re
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

from .bins import BinError
from .bins import load as load_bins

MODEL_PREFIX = "sky130_fd_pr__"
MODELS = {"nfet_01v8": "nfet", "pfet_01v8_hvt": "pfet"}
DIRECTIONS = ("I", "O", "B")
# supply and body ports of every cell, named as in the kit
POWER_PORTS = ("VGND", "VNB", "VPB", "VPWR")

# The drawing rule allows a 0.36 um nfet under the standard-cell marker, but the
# combined models have no nfet_01v8 bin under 0.42 um at L = 0.15 um, so ngspice
# stops with "could not find a valid modelname".
NFET_MODEL_MIN_WIDTH = 0.42
MIN_WIDTH = {"nfet": NFET_MODEL_MIN_WIDTH, "pfet": 0.42}
MIN_LENGTH = 0.15
GRID_NM = 5

# A netlist written for a scale option (w=790000u l=150000u) reads as metres here; no
# cell of ours needs a device this large, so it is taken as a unit error.
MAX_SIZE = 100.0

# SPICE scale suffixes, as um per unit
SCALE_UM = {
    "": Decimal(1), "meg": Decimal("1e12"), "k": Decimal("1e9"), "m": Decimal("1e3"),
    "u": Decimal(1), "n": Decimal("1e-3"), "p": Decimal("1e-6"), "f": Decimal("1e-9"),
}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[kmunpf])?", re.IGNORECASE)
NOTE = re.compile(r"(?:^|\s)[$;]")

# Kit lines may space their '=' (W = 1.0), and those are joined. An '=' spaced on one
# side only is left alone, because "nfet_01v8 =0.5" or "w= l=0.15" would otherwise join
# into a parameter that hides the missing name or value.
SPACED_EQUALS = re.compile(r"\s+=\s+")
SPACING_HINT = " (an '=' takes spaces on both sides or on neither)"


class NetlistError(Exception):
    def __init__(self, path, line, reason):
        self.path = str(path)
        self.line = line
        self.reason = reason
        where = self.path if line is None else f"{self.path}:{line}"
        super().__init__(f"{where}: {reason}")


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    kind: str
    drain: str
    gate: str
    source: str
    bulk: str
    w: float
    l: float
    m: int = 1
    params: dict = field(default_factory=dict, hash=False)
    line: int = 0
    note: str = ""


@dataclass
class Subckt:
    name: str
    ports: list
    pininfo: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)
    path: str = ""
    line: int = 0

    def nets(self):
        nets = set(self.ports)
        for device in self.devices:
            nets.update((device.drain, device.gate, device.source, device.bulk))
        return nets

    def internal_nets(self):
        return self.nets() - set(self.ports)


def read_cdl(path, min_width=None, min_length=MIN_LENGTH, models=None):
    """{name: Subckt} of a CDL file. Every device must fit a bin of the kit's combined models
    (models, read from $PDK_ROOT when not given)."""
    widths = dict(MIN_WIDTH)
    if min_width:
        unknown = set(min_width) - set(widths)
        if unknown:
            raise ValueError(f"min_width takes nfet and pfet, not {', '.join(sorted(unknown))}")
        widths.update(min_width)
    if models is None:
        try:
            models = load_bins()
        except BinError as error:
            raise NetlistError(path, None, f"cannot check device sizes against the model bins: {error}") from None

    text = _read_text(path)
    if not text.strip():
        raise NetlistError(path, None, "empty file")

    cells = {}
    cell = None
    for number, body, note in _statements(path, text):
        fields = body.split()
        keyword = fields[0].upper()
        try:
            if keyword == ".SUBCKT":
                if cell is not None:
                    raise ValueError(f".SUBCKT inside .SUBCKT {cell.name}, which has no .ENDS")
                cell = _open(fields, cells, path, number)
                pininfo_line = None
                seen = {}
            elif keyword == ".ENDS":
                if cell is None:
                    raise ValueError(".ENDS with no open .SUBCKT")
                if len(fields) > 2 or (len(fields) == 2 and fields[1] != cell.name):
                    raise ValueError(f"'{body}' does not close .SUBCKT {cell.name}")
                if pininfo_line is None:
                    raise NetlistError(path, cell.line, f"{cell.name} has no *.PININFO line")
                missing = [port for port in cell.ports if port not in cell.pininfo]
                if missing:
                    raise NetlistError(path, pininfo_line,
                                       f"port {', '.join(missing)} of {cell.name} missing from *.PININFO")
                cells[cell.name] = cell
                cell = None
            elif keyword == ".END":
                break
            elif keyword == "*.PININFO":
                if cell is None:
                    raise ValueError("*.PININFO outside any .SUBCKT")
                _pininfo(fields[1:], cell)
                pininfo_line = pininfo_line or number
            elif keyword.startswith("."):
                raise ValueError(f"unsupported control line {fields[0]}")
            elif not keyword[0].isalpha():
                raise ValueError(f"garbled line '{body}'")
            elif keyword[0] not in "MX":
                raise ValueError(f"unknown device type '{fields[0]}' (only M and X lines are read)")
            else:
                if cell is None:
                    raise ValueError(f"device {fields[0]} outside any .SUBCKT")
                key = fields[0].casefold()
                if key in seen:
                    raise ValueError(f"device {fields[0]} already defined on line {seen[key]}")
                seen[key] = number
                cell.devices.append(_device(fields, note, number, widths, min_length, models))
        except (ValueError, BinError) as error:
            raise NetlistError(path, number, str(error)) from None

    if cell is not None:
        raise NetlistError(path, cell.line, f"no .ENDS for .SUBCKT {cell.name} before end of file")
    if not cells:
        raise NetlistError(path, None, "no .SUBCKT in file")
    return cells


def read_cell(path, name=None, **limits):
    cells = read_cdl(path, **limits)
    if name is None:
        if len(cells) > 1:
            raise NetlistError(path, None, f"{len(cells)} subcircuits ({', '.join(cells)}), name the one to read")
        return next(iter(cells.values()))
    if name not in cells:
        raise NetlistError(path, None, f"no subcircuit {name} (found {', '.join(cells)})")
    return cells[name]


def _read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise NetlistError(path, None, f"cannot read netlist: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise NetlistError(path, None, f"not a text file ({error.reason} at byte {error.start})") from None


def _statements(path, text):
    """Yield (line, text, note) per statement, with '+' lines joined and comments dropped."""
    current = None
    for number, raw in enumerate(text.splitlines(), 1):
        found = NOTE.search(raw)
        body, note = (raw[:found.start()], raw[found.end():].strip()) if found else (raw, "")
        body = body.strip()
        if not body or (body.startswith("*") and body.split()[0].upper() != "*.PININFO"):
            continue

        if body.startswith("+"):
            if current is None:
                raise NetlistError(path, number, "continuation line '+' with no line to continue")
            current[1] += " " + body[1:]
            current[2] = " ".join(part for part in (current[2], note) if part)
            continue

        if current is not None:
            yield _joined(current)
        current = [number, body, note]
    if current is not None:
        yield _joined(current)


def _joined(statement):
    number, body, note = statement
    return number, SPACED_EQUALS.sub("=", body), note


def _open(fields, cells, path, number):
    if len(fields) < 2:
        raise ValueError(".SUBCKT has no name")
    name, ports = fields[1], fields[2:]
    if name in cells:
        raise ValueError(f"subcircuit {name} already defined on line {cells[name].line}")
    for index, port in enumerate(ports):
        if "=" in port:
            raise ValueError(f"subcircuit parameter '{port}' is not supported")
        if port in ports[:index]:
            raise ValueError(f"port {port} appears twice in .SUBCKT {name}")
    return Subckt(name, ports, {}, [], str(path), number)


def _pininfo(items, cell):
    for item in items:
        pin, colon, direction = item.partition(":")
        if not pin or not colon:
            raise ValueError(f"*.PININFO entry '{item}' is not pin:direction")
        if direction.upper() not in DIRECTIONS:
            raise ValueError(f"*.PININFO direction '{direction}' of {pin} is not I, O or B")
        if pin not in cell.ports:
            raise ValueError(f"*.PININFO pin {pin} is not a port of {cell.name}")
        if pin in cell.pininfo:
            raise ValueError(f"*.PININFO gives pin {pin} twice")
        cell.pininfo[pin] = direction.upper()


def _device(fields, note, number, widths, min_length, models):
    name = fields[0]
    nodes, params = [], {}
    for token in fields[1:]:
        key, equals, value = token.partition("=")
        if equals and not key:
            raise ValueError(f"parameter '{token}' of {name} has no name{SPACING_HINT}")
        if equals and not value:
            raise ValueError(f"parameter '{token}' of {name} has no value{SPACING_HINT}")
        if equals and "=" not in value:
            if key.lower() in params:
                raise ValueError(f"parameter {key} of {name} is given twice")
            params[key.lower()] = value
        elif equals or params:
            raise ValueError(f"parameter '{token}' of {name} is not name=value")
        elif not (name[0] in "Xx" and token == "/"):
            nodes.append(token)

    if len(nodes) < 5:
        raise ValueError(f"device {name} has too few fields (drain, gate, source, bulk and model)")
    model = nodes[-1].lower()
    if model.startswith(MODEL_PREFIX):
        model = model[len(MODEL_PREFIX):]
    if model not in MODELS:
        raise ValueError(f"unknown device model '{nodes[-1]}' for {name} "
                         f"(only nfet_01v8 and pfet_01v8_hvt are accepted)")
    if len(nodes) > 5:
        raise ValueError(f"device {name} has too many fields before its parameters")
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"device {name} has no {key}=")

    kind = MODELS[model]
    exact_w = _number(params.pop("w"), "w", name)
    exact_l = _number(params.pop("l"), "l", name)
    w, l = float(exact_w), float(exact_l)
    m = _count(params.pop("m", "1"), "m", name) * _count(params.pop("mult", "1"), "mult", name)
    if w < widths[kind]:
        if kind == "nfet" and w < NFET_MODEL_MIN_WIDTH:
            raise ValueError(f"nfet {name} W {w:g} um is under {NFET_MODEL_MIN_WIDTH:g} um, and the "
                             f"nfet_01v8 model has no bin under {NFET_MODEL_MIN_WIDTH:g} um at L = 0.15 um "
                             f"(ngspice reports \"could not find a valid modelname\")")
        raise ValueError(f"{kind} {name} W {w:g} um is under the {widths[kind]:g} um minimum")
    if l < min_length:
        raise ValueError(f"{kind} {name} L {l:g} um is under the {min_length:g} um minimum")
    for key, value in (("W", w), ("L", l)):
        if value > MAX_SIZE:
            raise ValueError(f"{kind} {name} {key} {value:g} um is over {MAX_SIZE:g} um: check the unit "
                             "(a netlist written for a scale option reads as metres)")
    if exact_l * 1000 % GRID_NM:
        raise ValueError(f"{kind} {name} L {l:g} um is off the {GRID_NM / 1000:g} um grid")
    _check_bins(models, MODEL_PREFIX + model, kind, name, exact_w * 1000, exact_l * 1000)
    return Device(name, model, kind, *nodes[:4], w, l, m, params, number, note)


def _check_bins(models, model, kind, name, width_nm, length_nm):
    """ngspice stops with "could not find a valid modelname" on a device that no bin holds."""
    if not models.covers_length(model, length_nm):
        spans = " and ".join(f"{_um(low)} to {_um(high)} um" for low, high in models.lengths(model))
        raise ValueError(f"{kind} {name} L {_um(length_nm)} um is outside every bin of {model} ({spans}), "
                         f"so ngspice would report \"could not find a valid modelname\"")
    if not models.holding(model, width_nm, length_nm):
        raise ValueError(f"{kind} {name} W {_um(width_nm)} um at L {_um(length_nm)} um is in no bin of {model}, "
                         f"so ngspice would report \"could not find a valid modelname\"")


def _um(value_nm):
    return f"{float(value_nm) / 1000:g}"


def _number(text, key, name):
    """A CDL value in um: a bare number is um, a suffixed one is metres."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ValueError(f"{key}={text} of {name} is not a number")
    return Decimal(found.group(1)) * SCALE_UM[(found.group(2) or "").lower()]


def _count(text, key, name):
    found = NUMBER.fullmatch(text)
    value = Decimal(found.group(1)) if found and not found.group(2) else None
    if value is None or value != value.to_integral_value() or value < 1:
        raise ValueError(f"{key}={text} of {name} is not a positive whole number")
    return int(value)
