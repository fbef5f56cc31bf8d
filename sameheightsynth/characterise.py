"""Delay, slew, energy, input capacitance and leakage of our cells by ngspice, one process per output."""

from __future__ import annotations

import argparse
import itertools
import json
import math
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from . import batch
from . import function as functions
from .layout import replace_atomically
from .netlist import POWER_PORTS
from .strength import StrengthError, model_library, spice_options

GENERATOR = "sameheightsynth.characterise"
CONFIG = Path("signoff/cells.toml")

# the kit's index grids (sky130_fd_sc_hd, del_1_7_7)
SLEWS_NS = (0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5)
LOADS_PF = (0.0005, 0.00115738, 0.00267906, 0.00620138, 0.0143547, 0.0332277, 0.0769143)
LAST = len(SLEWS_NS) - 1
MIDDLE = LAST // 2
SCREEN = ((0, 0), (0, LAST), (LAST, 0), (LAST, LAST), (MIDDLE, MIDDLE))
CLOSE_SHARE = 0.02
CLOSE_NS = 0.001

# A straight ramp crosses 20% to 80% in 0.6 of its length, and the slew index is that time.
SLEW_SHARE = 0.6
DELAY_LEVEL = 0.5
SLEW_LOW, SLEW_HIGH = 0.2, 0.8

# Instances per transient. The plan drove seven instances with one ramp, each with its own
# load, but in one ngspice process that keeps its models a transient costs little to start,
# and seven instances whose edges fall at different times need the union of their time
# points: 21 requests of sa_cmpgt_1 at ss took 11.4 s on seven instances and 5.5 s on one.
SLOTS = 1
START_NS = 0.05
STEP_NS = 0.001
# time left after a ramp for the output to settle, grown on a retry
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 60.0
SETTLE_TRIES = 3
COLUMNS = 6
INTEGRATOR_F = 1e-12
INTEGRATOR_OHM = 1e12
MAX_STEP_NS = 0.2
# The default charge tolerance of 1e-14 C is larger than the charge on most nodes of a cell,
# so ngspice's error control let the steps grow across fast edges (a 72 ps slew read 200 ps).
TRANSIENT_OPTIONS = "trtol=1 chgtol=1e-16"
SETTLED = 0.02

# input capacitance is taken at one middle point of the grid, for every side state
CAPACITANCE_POINT = (MIDDLE, MIDDLE)


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Group:
    """One Liberty timing group: an input, an output, a sense and the side states that sensitise it."""
    output: str
    pin: str
    sense: str
    states: list
    when: str | None = None

    @property
    def key(self):
        return f"{self.pin}>{self.output}:{self.sense}"


@dataclass(frozen=True)
class Request:
    kind: str            # "arc" or "capacitance"
    pin: str
    side: tuple          # ((pin, level), ...) of the other inputs
    slew: int
    load: int


@dataclass
class Edge:
    delay: float
    slew: float
    energy: float
    charge: float


@dataclass
class Point:
    rise: Edge           # the input rising
    fall: Edge           # the input falling


# configuration

def read_config(path, seen=()):
    path = Path(path)
    if path.resolve() in seen:
        raise CharacteriseError(f"{path}: included twice in one chain")
    seen = (*seen, path.resolve())
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise CharacteriseError(f"{path}: cannot read: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharacteriseError(f"{path}: not TOML: {error}") from None
    included = data.get("include")
    if included:
        for name in [included] if isinstance(included, str) else included:
            extra = read_config(path.parent.parent / name if not Path(name).is_absolute() else name, seen)
            data.setdefault("corner", []).extend(extra.get("corner", []))
    return data


def corners(config=CONFIG):
    """Corners by name; entries of one name in the included files add up, as in signoff."""
    entries = {}
    for entry in read_config(config).get("corner", []):
        if not isinstance(entry.get("name"), str):
            raise CharacteriseError(f"{config}: a [[corner]] has no name")
        merged = entries.setdefault(entry["name"], {})
        for key, value in entry.items():
            if key in merged and merged[key] != value:
                raise CharacteriseError(f"{config}: corner {entry.get('name')!r} sets {key} twice")
            merged[key] = value
    found = {}
    for name, entry in entries.items():
        try:
            found[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{config}: corner {name!r} needs process, vdd and temp") from None
    if not found:
        raise CharacteriseError(f"{config}: no [[corner]] with process, vdd and temp")
    return found


def corner_of(name, config=CONFIG):
    known = corners(config)
    if name not in known:
        raise CharacteriseError(f"corner {name} is not in {config} (known: {' '.join(known)})")
    return known[name]


# arcs from the function

def literal(pin, level):
    return pin if level else f"!{pin}"


def cube(states, pins):
    """The conjunction of the pins that all states hold fixed, if it holds for exactly these states."""
    fixed = [pin for pin in pins if len({state[pin] for state in states}) == 1]
    covered = [state for state in itertools.product((0, 1), repeat=len(pins))
               if all(dict(zip(pins, state))[pin] == states[0][pin] for pin in fixed)]
    if not fixed or len(covered) != len(states):
        return None
    return "&".join(literal(pin, states[0][pin]) for pin in fixed)


def groups(cell, output):
    found = {}
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, levels))
            low = cell.value(output, {**side, pin: 0})
            high = cell.value(output, {**side, pin: 1})
            if low == high:
                continue
            sense = "positive_unate" if high > low else "negative_unate"
            group = found.setdefault((pin, sense), Group(output, pin, sense, []))
            group.states.append(side)
    for group in found.values():
        others = [other for other in cell.inputs if other != group.pin]
        group.when = cube(group.states, others)
    return list(found.values())


def side_key(side):
    return tuple(sorted(side.items()))


def state_when(cell, state):
    return "&".join(literal(pin, state[pin]) for pin in cell.inputs)


# the deck

def node(kind, slot, pin):
    return f"{kind}{slot}_{pin.lower()}"


def circuit(cell_name, ports, inputs, outputs, corner, netlist, options, library):
    lines = [f"* {cell_name} at {corner.name}, {SLOTS} instances, generated by {GENERATOR}",
             f".lib {library} {corner.process}",
             f".option {options}",
             f".option {TRANSIENT_OPTIONS}",
             f".temp {corner.temp:g}",
             f".include {netlist}",
             "Vvgnd vgnd 0 0",
             "Vvnb vnb 0 0"]
    for slot in range(SLOTS):
        names = []
        for port in ports:
            if port in inputs:
                names.append(node("in", slot, port))
            elif port in outputs:
                names.append(node("out", slot, port))
            elif port in ("VPWR", "VPB"):
                names.append(f"{port.lower()}{slot}")
            else:
                names.append(port.lower())
        lines.append(f"Xcell{slot} {' '.join(names)} {cell_name}")
        lines.append(f"Vvpwr{slot} vpwr{slot} 0 {corner.vdd:g}")
        lines.append(f"Vvpb{slot} vpb{slot} 0 {corner.vdd:g}")
        lines += [f"Vin{slot}_{pin.lower()} {node('in', slot, pin)} 0 pwl(0 0 1 0)" for pin in inputs]
        # Charges drawn from the supplies and the inputs, integrated in the circuit on a
        # capacitor each (1 V per pC), so that they follow ngspice's own integration method.
        # The resistor gives the operating point a path and leaks 4e-8 of the charge in 40 ns.
        lines.append(f"Fsupply{slot}a 0 supply{slot} Vvpwr{slot} 1")
        lines.append(f"Fsupply{slot}b 0 supply{slot} Vvpb{slot} 1")
        lines.append(f"Csupply{slot} supply{slot} 0 {INTEGRATOR_F:g}")
        lines.append(f"Rsupply{slot} supply{slot} 0 {INTEGRATOR_OHM:g}")
        for pin in inputs:
            name = f"{slot}_{pin.lower()}"
            lines.append(f"Fcharge{name} 0 charge{name} Vin{name} 1")
            lines.append(f"Ccharge{name} charge{name} 0 {INTEGRATOR_F:g}")
            lines.append(f"Rcharge{name} charge{name} 0 {INTEGRATOR_OHM:g}")
        lines += [f"Cload{slot}_{pin.lower()} {node('out', slot, pin)} 0 {LOADS_PF[0]}p" for pin in outputs]
    return "\n".join(lines) + "\n.end\n"


def level_wave(volts):
    return f"[ 0 {volts:.6g} 1 {volts:.6g} ]"


def ramp_wave(vdd, start, ramp, rising):
    low, high = (0, vdd) if rising else (vdd, 0)
    points = (0, low, start, low, start + ramp, high)
    return "[ " + " ".join(f"{value:.6g}" for value in points) + " ]"


# ngspice through a pipe, so that the models load once per process

class Spice:
    ERROR = re.compile(r"(?i)^\s*(error|fatal)\b|timestep too small|singular matrix|no convergence|"
                       r"could not find|unknown (?:device|subckt|model)|no such command|failed:|"
                       r"interrupted due to error")

    def __init__(self, folder, deck_name):
        ngspice, stdbuf = shutil.which("ngspice"), shutil.which("stdbuf")
        if ngspice is None or stdbuf is None:
            raise CharacteriseError("ngspice and stdbuf must be on the PATH")
        self.folder = Path(folder)
        self.log = open(self.folder / "ngspice.log", "w", encoding="utf-8")
        environment = batch.spice_environment(self.folder, ("set num_threads=1",))
        # ngspice buffers its output to a pipe until the next prompt, so an echoed mark would
        # wait for a command that never comes; line buffering delivers it
        self.process = subprocess.Popen([stdbuf, "-oL", "-eL", ngspice, "-p"], cwd=self.folder, env=environment, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, bufsize=1)
        self.count = 0
        self.send(["set num_threads=1", "set nomoremode", "set wr_singlescale", "set wr_vecnames",
                   f"source {deck_name}"])

    def send(self, commands):
        self.count += 1
        mark = f"done_{self.count}"
        text = "\n".join(commands) + f"\necho {mark}\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharacteriseError(f"ngspice stopped, see {self.folder / 'ngspice.log'}") from None
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == mark:
                break
            lines.append(line)
        else:
            raise CharacteriseError(f"ngspice stopped, see {self.folder / 'ngspice.log'}")
        errors = [line.strip() for line in lines if self.ERROR.search(line)]
        if errors:
            raise CharacteriseError(f"ngspice: {errors[0]} (see {self.folder / 'ngspice.log'})")
        return lines

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        self.process.wait()
        self.log.close()


# one transient of up to seven requests

def slopes(times, values):
    """Monotone cubic (Fritsch and Carlson) slopes at every time point."""
    steps = numpy.diff(times)
    secants = numpy.diff(values) / steps
    found = numpy.zeros_like(values)
    found[0], found[-1] = secants[0], secants[-1]
    left, right = secants[:-1], secants[1:]
    weight_left = 2 * steps[1:] + steps[:-1]
    weight_right = steps[1:] + 2 * steps[:-1]
    same = left * right > 0
    with numpy.errstate(divide="ignore", invalid="ignore"):
        inner = (weight_left + weight_right) / (weight_left / left + weight_right / right)
    found[1:-1] = numpy.where(same, inner, 0.0)
    return found


def crossings(times, values, level, rising):
    """Every time at which the wave passes 'level' in the given direction.

    The points between ngspice's time points follow a monotone cubic through them. With linear
    interpolation a 40 ps edge at ss read 3% long from steps that ngspice's own error control
    found fine enough for the delay.
    """
    above = values >= level if rising else values <= level
    index = numpy.nonzero(above[1:] & ~above[:-1])[0] + 1
    if not len(index):
        return numpy.array([])
    gradient = slopes(times, values)
    t0, t1 = times[index - 1], times[index]
    v0, v1 = values[index - 1], values[index]
    m0, m1 = gradient[index - 1] * (t1 - t0), gradient[index] * (t1 - t0)
    low, high = numpy.zeros(len(index)), numpy.ones(len(index))
    for _ in range(40):
        share = (low + high) / 2
        square, cube = share * share, share * share * share
        value = ((2 * cube - 3 * square + 1) * v0 + (cube - 2 * square + share) * m0
                 + (3 * square - 2 * cube) * v1 + (cube - square) * m1)
        passed = value >= level if rising else value <= level
        high = numpy.where(passed, share, high)
        low = numpy.where(passed, low, share)
    return t0 + (low + high) / 2 * (t1 - t0)


def crossing(times, values, level, rising, after):
    """First passage of 'level' in the given direction after 'after'."""
    found = crossings(times, values, level, rising)
    found = found[found > after]
    return float(found[0]) if len(found) else None


def last_before(times, values, level, rising, before, after):
    """Last passage of 'level' in the given direction between 'after' and 'before'."""
    found = crossings(times, values, level, rising)
    found = found[(found > after) & (found <= before)]
    return float(found[-1]) if len(found) else None


class Bench:
    def __init__(self, cell_name, corner, netlist, options, library, folder, output):
        self.cell_name = cell_name
        self.corner = corner
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.function = functions.read(Path("cells") / f"{cell_name}.cdl", cell_name)
        self.inputs = list(self.function.inputs)
        self.outputs = list(self.function.outputs)
        self.output = output
        ports = subckt_ports(cell_name, netlist)
        expected = sorted(self.inputs + self.outputs + list(POWER_PORTS))
        if sorted(ports) != expected:
            raise CharacteriseError(f"{cell_name}: netlist ports {' '.join(ports)} differ from the CDL's "
                                    f"{' '.join(expected)}")
        deck = circuit(cell_name, ports, self.inputs, self.outputs, corner, Path(netlist).resolve(),
                       options, library)
        (self.folder / "cell.spice").write_text(deck)
        self.spice = Spice(self.folder, "cell.spice")
        self.runs = 0
        self.settle_scale = 1.0

    def close(self):
        self.spice.close()

    # leakage by operating points

    def leakage(self):
        """Supply current of every input state, with the rails moved down by vdd.

        ngspice resolves the small current through the 0.06 ohm VPWR strap of the extraction
        poorly when the strap sits at vdd. A plain deck read the 0.36 pW state of sa_xor2_1 at
        tt 3.4% low with the default solver and 0.7% high with KLU, while the shifted deck
        agrees with the ground-side current. With VPWR and VPB at 0 and VGND and VNB at -vdd
        every device sees the same voltages.
        """
        vdd = self.corner.vdd
        states = self.function.states()
        found = []
        shift = [f"alter @vvgnd[dc] = {-vdd:g}", f"alter @vvnb[dc] = {-vdd:g}"]
        shift += [f"alter @vv{rail}{slot}[dc] = 0" for slot in range(SLOTS) for rail in ("pwr", "pb")]
        self.spice.send(shift)
        for chunk in chunked(states, SLOTS):
            commands = []
            for slot in range(SLOTS):
                state = chunk[slot] if slot < len(chunk) else chunk[-1]
                commands += [f"alter @vin{slot}_{pin.lower()}[pwl] = {level_wave(vdd * state[pin] - vdd)}"
                             for pin in self.inputs]
            commands.append("op")
            names = []
            for slot in range(len(chunk)):
                names.append(f"leak{slot}")
                commands.append(f"let leak{slot} = i(vvpwr{slot}) + i(vvpb{slot})")
                for pin in self.outputs:
                    names.append(f"level{slot}_{pin.lower()}")
                    commands.append(f"let level{slot}_{pin.lower()} = v({node('out', slot, pin)})")
            commands.append("print " + " ".join(names))
            values = printed(self.spice.send(commands), names)
            for slot, state in enumerate(chunk):
                for pin in self.outputs:
                    expected = self.function.value(pin, state) * vdd
                    got = values[f"level{slot}_{pin.lower()}"] + vdd
                    if abs(got - expected) > SETTLED * self.corner.vdd:
                        raise CharacteriseError(f"{self.cell_name}: {pin} is {got:.4g} V at "
                                                f"{state_when(self.function, state)}, not {expected:g} V")
                watts = -values[f"leak{slot}"] * vdd
                if not watts > 0:
                    raise CharacteriseError(f"{self.cell_name}: leakage {watts:g} W at "
                                            f"{state_when(self.function, state)} is not positive")
                found.append({"when": state_when(self.function, state), "state": state,
                              "value": watts * 1e9})
        restore = [f"alter @vvgnd[dc] = 0", f"alter @vvnb[dc] = 0"]
        restore += [f"alter @vv{rail}{slot}[dc] = {vdd:g}" for slot in range(SLOTS) for rail in ("pwr", "pb")]
        self.spice.send(restore)
        return found

    # transients

    def measure(self, requests):
        """Every request, seven to a transient, as Points keyed by request."""
        results = {}
        ordered = sorted(requests, key=lambda request: (request.slew, request.kind, request.pin,
                                                        request.side, request.load))
        for chunk in chunked(ordered, SLOTS):
            results.update(self.transient(chunk))
        return results

    def transient(self, chunk):
        """Both input edges of every request, each from its own operating point.

        The second edge of a rise-then-fall transient starts from the charge that the first
        left on nodes inside series stacks, not from their leakage balance; at ss that made
        some falling-input delays of sa_xor2_1 4% shorter than from an operating point.
        """
        found = {request: {} for request in chunk}
        for rising in (True, False):
            for request, edge in self.edge(chunk, rising).items():
                found[request]["rise" if rising else "fall"] = edge
        return {request: Point(**edges) for request, edges in found.items()}

    def edge(self, chunk, rising):
        vdd = self.corner.vdd
        ramp = max(SLEWS_NS[request.slew] for request in chunk) / SLEW_SHARE
        settle = self.settle_scale * (SETTLE_NS + SETTLE_NS_PER_PF * max(LOADS_PF[request.load]
                                                                          for request in chunk))
        for _ in range(SETTLE_TRIES):
            stop = START_NS + ramp + settle
            commands = []
            for slot in range(SLOTS):
                request = chunk[slot] if slot < len(chunk) else chunk[-1]
                own_ramp = SLEWS_NS[request.slew] / SLEW_SHARE
                side = dict(request.side)
                for pin in self.inputs:
                    source = f"@vin{slot}_{pin.lower()}[pwl]"
                    if pin == request.pin:
                        wave = ramp_wave(vdd, START_NS * 1e-9, own_ramp * 1e-9, rising)
                    else:
                        wave = level_wave(vdd * side[pin])
                    commands.append(f"alter {source} = {wave}")
                for pin in self.outputs:
                    load = LOADS_PF[request.load] if pin == self.output else LOADS_PF[0]
                    commands.append(f"alter @cload{slot}_{pin.lower()}[capacitance] = {load * 1e-12:.6g}")
            self.runs += 1
            data = "edge.txt"
            vectors = []
            for slot in range(len(chunk)):
                request = chunk[slot]
                vectors += [f"v({node('in', slot, request.pin)})",
                            f"v({node('out', slot, self.output)})" if self.output else
                            f"v({node('out', slot, self.outputs[0])})",
                            f"i(vvpwr{slot})", f"i(vvpb{slot})", f"v(supply{slot})",
                            f"v(charge{slot}_{request.pin.lower()})"]
            commands += [f"tran {STEP_NS}n {stop:.6g}n 0 {MAX_STEP_NS}n",
                         f"wrdata {data} {' '.join(vectors)}"]
            self.spice.send(commands)
            table = read_data(self.folder / data, len(vectors))
            try:
                return {request: self.measure_edge(request, table, slot, rising, START_NS * 1e-9, stop * 1e-9)
                        for slot, request in enumerate(chunk)}
            except Unsettled:
                settle *= 2
                self.settle_scale *= 2
        raise CharacteriseError(f"{self.cell_name}: an output did not settle within {settle / 2:g} ns "
                                f"after {SETTLE_TRIES} tries ({chunk[0]})")

    def measure_edge(self, request, table, slot, rising_input, start, end):
        times = table[:, 0]
        columns = table[:, 1 + COLUMNS * slot: 1 + COLUMNS * (slot + 1)]
        wave_out, supply = columns[:, 1], columns[:, 2] + columns[:, 3]
        supply_charge, pin_charge = columns[:, 4], columns[:, 5]
        vdd = self.corner.vdd
        ramp = SLEWS_NS[request.slew] / SLEW_SHARE * 1e-9
        load = LOADS_PF[request.load] * 1e-12 if request.kind == "arc" else LOADS_PF[0] * 1e-12
        pin_moved = float(pin_charge[-1] - numpy.interp(start, times, pin_charge)) * INTEGRATOR_F
        charge = -pin_moved if rising_input else pin_moved
        level_before = float(numpy.interp(start, times, wave_out))
        level_after = float(wave_out[-1])
        if request.kind == "capacitance":
            return Edge(math.nan, math.nan, math.nan, charge)
        output_rises = level_after > level_before
        if abs(level_after - level_before) < (1 - 2 * SETTLED) * vdd:
            if min(level_after, vdd - level_after) > SETTLED * vdd:
                raise Unsettled()
            raise CharacteriseError(f"{self.cell_name}: {self.output} did not switch for {request}")
        reached = crossing(times, wave_out, DELAY_LEVEL * vdd, output_rises, start)
        if reached is None:
            raise CharacteriseError(f"{self.cell_name}: no output crossing for {request}")
        delay = reached - (start + DELAY_LEVEL * ramp)
        first, second = (SLEW_LOW, SLEW_HIGH) if output_rises else (SLEW_HIGH, SLEW_LOW)
        late = crossing(times, wave_out, second * vdd, output_rises, start)
        early = last_before(times, wave_out, first * vdd, output_rises, late or end, start)
        if late is None or early is None:
            raise CharacteriseError(f"{self.cell_name}: no 20% to 80% output edge for {request}")
        drawn = -float(supply_charge[-1] - numpy.interp(start, times, supply_charge)) * INTEGRATOR_F * vdd
        # Leakage from the operating point at time 0 (some pW, 1e-5 of the figure); the current
        # at the end of the window still holds the tail of the edge.
        leakage = -float(supply[0]) * vdd * (end - start)
        # the charge that the supply gave the load, not C * vdd, since the output stops short
        # of the rail by up to SETTLED
        to_load = load * vdd * (level_after - level_before) if output_rises else 0.0
        return Edge(delay, late - early, drawn - leakage - to_load, charge)


class Unsettled(Exception):
    pass


def chunked(items, size):
    return [items[index:index + size] for index in range(0, len(items), size)]


NUMBER_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def printed(lines, names):
    values = {}
    for line in lines:
        match = NUMBER_LINE.match(line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CharacteriseError(f"ngspice printed '{line.strip()}', not a number") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise CharacteriseError(f"ngspice printed no value for {' '.join(missing[:4])}")
    return values


def read_data(path, count):
    try:
        header, _, body = Path(path).read_text().partition("\n")
    except OSError:
        raise CharacteriseError(f"ngspice wrote no {path}") from None
    rows = body.splitlines()
    if len(header.split()) != count + 1 or any(len(row.split()) != count + 1 for row in rows):
        raise CharacteriseError(f"{path}: expected {count + 1} columns of data")
    try:
        table = numpy.array(body.split(), dtype=float).reshape(len(rows), count + 1)
    except ValueError:
        raise CharacteriseError(f"{path}: a line is not all numbers") from None
    if len(table) < 10:
        raise CharacteriseError(f"{path}: only {len(table)} time points")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise CharacteriseError(f"{path}: data is not finite or time does not always go forward")
    return table


def subckt_ports(name, path):
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{name}: netlist {path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise CharacteriseError(f"{name}: {path} has no .subckt {name}")


# one output: screen the side states, then sweep the full grid for the slowest

GRID = [(slew, load) for slew in range(len(SLEWS_NS)) for load in range(len(LOADS_PF))]


def arc_request(group, side, slew, load):
    return Request("arc", group.pin, side_key(side), slew, load)


def characterise_output(bench, cell, output):
    found = groups(cell, output)
    first = []
    for group in found:
        points = GRID if len(group.states) == 1 else SCREEN
        first += [arc_request(group, side, *point) for side in group.states for point in points]
    measured = bench.measure(first)

    second = []
    chosen = {}
    for group in found:
        if len(group.states) == 1:
            chosen[group.key] = list(group.states)
            continue
        candidates = slowest_states(group, measured)
        chosen[group.key] = candidates
        second += [arc_request(group, side, *point) for side in candidates for point in GRID
                   if arc_request(group, side, *point) not in measured]
    measured.update(bench.measure(second))

    entries = []
    for group in found:
        entries.append(table_entry(group, chosen[group.key], measured))
    return entries


def slowest_states(group, measured):
    """The states that get a full grid, slowest first for each input edge.

    A state is left out when a state already chosen is never faster than it, at any screened
    point, by more than CLOSE_SHARE and CLOSE_NS. signoff's limit of 5% or 2 ps covers such a
    state, and the side states of most groups differ only by the load that they put on a
    shared node.
    """
    def delay(side, point, edge):
        return getattr(measured[arc_request(group, side, *point)], edge).delay

    def covers(chosen, side, edge):
        return all(delay(side, point, edge) - delay(chosen, point, edge)
                   <= max(CLOSE_SHARE * delay(chosen, point, edge), CLOSE_NS * 1e-9) for point in SCREEN)

    found = []
    for edge in ("rise", "fall"):
        for side in sorted(group.states, key=lambda state: -delay(state, SCREEN[-1], edge)):
            if not any(covers(chosen, side, edge) for chosen in found):
                found.append(side)
    return found


def table_entry(group, candidates, measured):
    """Liberty's tables of one group: at each point the slowest candidate, for each output edge."""
    # input rise gives the output rise for a positive arc and the output fall for a negative one
    edge_of = {"rise": "rise", "fall": "fall"} if group.sense == "positive_unate" else \
        {"rise": "fall", "fall": "rise"}
    tables = {name: [[0.0] * len(LOADS_PF) for _ in SLEWS_NS] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_energy", "fall_energy")}
    picked = {"cell_rise": set(), "cell_fall": set()}
    for slew, load in GRID:
        for output_edge in ("rise", "fall"):
            input_edge = edge_of[output_edge]
            side = max(candidates, key=lambda state: getattr(
                measured[arc_request(group, state, slew, load)], input_edge).delay)
            edge = getattr(measured[arc_request(group, side, slew, load)], input_edge)
            tables[f"cell_{output_edge}"][slew][load] = edge.delay * 1e9
            tables[f"{output_edge}_transition"][slew][load] = edge.slew * 1e9
            tables[f"{output_edge}_energy"][slew][load] = edge.energy * 1e12
            picked[f"cell_{output_edge}"].add(side_key(side))
    for name, table in tables.items():
        if name.startswith(("cell_", "rise_t", "fall_t")) and any(value <= 0 for row in table for value in row):
            raise CharacteriseError(f"{group.key}: {name} has a value that is not positive")
    return {"output": group.output, "related_pin": group.pin, "timing_sense": group.sense,
            "when": group.when, "states": group.states,
            "chosen": {name: [dict(side) for side in sorted(sides)] for name, sides in picked.items()},
            **tables}


def capacitances(bench, cell):
    requests = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            requests.append(Request("capacitance", pin, side_key(dict(zip(others, levels))),
                                    *CAPACITANCE_POINT))
    measured = bench.measure(requests)
    found = {}
    for pin in cell.inputs:
        own = [point for request, point in measured.items() if request.pin == pin]
        rise = sum(point.rise.charge for point in own) / len(own) / bench.corner.vdd
        fall = sum(point.fall.charge for point in own) / len(own) / bench.corner.vdd
        if not (rise > 0 and fall > 0):
            raise CharacteriseError(f"{cell.cell}: input {pin} takes {rise:g} F rising and {fall:g} F falling")
        found[pin] = {"rise": rise * 1e12, "fall": fall * 1e12}
    return found


# jobs and files

def write_json(path, data):
    text = json.dumps(data, indent=1) + "\n"
    replace_atomically(path, lambda temporary: Path(temporary).write_text(text))


def part_path(cell_name, corner_name, output, root="build/char"):
    return Path(root) / corner_name / cell_name / f"{output}.json"


def cell_path(cell_name, corner_name, root="build/char"):
    return Path(root) / corner_name / f"{cell_name}.json"


def run_job(cell_name, corner_name, output, config=CONFIG, root="build/char"):
    corner = corner_of(corner_name, config)
    try:
        options = spice_options(config)
        library = model_library()
    except StrengthError as error:
        raise CharacteriseError(str(error)) from None
    cell = functions.read(Path("cells") / f"{cell_name}.cdl", cell_name)
    if output not in cell.outputs:
        raise CharacteriseError(f"{cell_name} has no output {output}")
    netlist = Path("build/extracted") / f"{cell_name}.spice"
    folder = Path(root) / corner_name / cell_name / f"run_{output}"
    if folder.exists():
        shutil.rmtree(folder)
    bench = Bench(cell_name, corner, netlist, options, library, folder, output)
    try:
        part = {"generator": GENERATOR, "cell": cell_name, "corner": corner.__dict__, "output": output,
                "netlist": str(netlist), "options": options,
                "timing": characterise_output(bench, cell, output)}
        # the static figures go with the cell's last output, one job fewer to load the models
        if output == list(cell.outputs)[-1]:
            part["capacitance_pf"] = capacitances(bench, cell)
            part["leakage_nw"] = bench.leakage()
        part["transients"] = bench.runs
    finally:
        bench.close()
    target = part_path(cell_name, corner_name, output, root)
    write_json(target, part)
    return target


def merge(cell_name, corner_name, root="build/char"):
    cell = functions.read(Path("cells") / f"{cell_name}.cdl", cell_name)
    parts = []
    for output in cell.outputs:
        path = part_path(cell_name, corner_name, output, root)
        try:
            part = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise CharacteriseError(f"{path}: cannot read: {error}") from None
        found = (part.get("cell"), part.get("output"), (part.get("corner") or {}).get("name"))
        if found != (cell_name, output, corner_name):
            raise CharacteriseError(f"{path}: holds {found}, not {(cell_name, output, corner_name)}")
        parts.append(part)
    static = parts[-1]
    for key in ("capacitance_pf", "leakage_nw"):
        if key not in static:
            raise CharacteriseError(f"{cell_name} at {corner_name}: no {key} in the last output's part")
    merged = {"generator": GENERATOR, "cell": cell_name, "corner": static["corner"],
              "netlist": static["netlist"], "options": static["options"],
              "inputs": list(cell.inputs), "outputs": dict(cell.text),
              "slews_ns": list(SLEWS_NS), "loads_pf": list(LOADS_PF),
              "capacitance_pf": static["capacitance_pf"], "leakage_nw": static["leakage_nw"],
              "timing": [entry for part in parts for entry in part["timing"]],
              "transients": sum(part["transients"] for part in parts)}
    target = cell_path(cell_name, corner_name, root)
    write_json(target, merged)
    return target


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.characterise")
    commands = parser.add_subparsers(dest="command", required=True)
    job = commands.add_parser("job", help="one output of one cell at one corner")
    job.add_argument("cell")
    job.add_argument("corner")
    job.add_argument("output")
    joined = commands.add_parser("merge", help="join a cell's outputs into build/char/CORNER/CELL.json")
    joined.add_argument("cell")
    joined.add_argument("corner")
    listing = commands.add_parser("outputs", help="print a cell's output pins")
    listing.add_argument("cell")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "job":
            print(run_job(arguments.cell, arguments.corner, arguments.output))
        elif arguments.command == "merge":
            print(merge(arguments.cell, arguments.corner))
        else:
            print(" ".join(functions.read(Path("cells") / f"{arguments.cell}.cdl").outputs))
    except (CharacteriseError, functions.FunctionError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
