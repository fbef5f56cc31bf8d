"""Delay, switching energy and leakage of a cell at tt, 1.80 V, 25 C, by ngspice on its extracted netlist."""

from __future__ import annotations

import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sameheightsynth import batch, function, strength

ROOT = Path(__file__).resolve().parents[1]
KIT_PREFIX = "sky130_fd_sc_hd__"


@dataclass(frozen=True)
class Conditions:
    """Process corner, supply (V), temperature (C) and input ramp from 0 to 100% (s) of a deck."""
    process: str = "tt"
    vdd: float = 1.8
    temperature: float = 25
    ramp: float = 0.1e-9

    @property
    def supplies(self):
        return {"VPWR": self.vdd, "VPB": self.vdd, "VGND": 0.0, "VNB": 0.0}

    @property
    def low(self):
        return 0.1 * self.vdd

    @property
    def high(self):
        return 0.9 * self.vdd


# this bench's own corner
TT = Conditions()
PROCESS, VDD, TEMPERATURE, RAMP = TT.process, TT.vdd, TT.temperature, TT.ramp
SUPPLIES = TT.supplies

# loads by name, the reference being four times the cell's largest input capacitance
FIXED_LOADS = {"5fF": 5e-15, "20fF": 20e-15}
REFERENCE = "reference"
REFERENCE_INPUTS = 4
LOAD_NAMES = (*FIXED_LOADS, REFERENCE)

# arc transients, a rising and a falling input edge, each with its own energy window
EDGE_UP, EDGE_DOWN, STOP = 1e-9, 6e-9, 11e-9
STEP = 1e-12
WINDOW = EDGE_DOWN - EDGE_UP

# input capacitance from a slow 0 to VDD ramp with the output on 5 fF, integrated until the cell has settled
SLOW_START, SLOW_END, SLOW_STOP = 1e-9, 11e-9, 14e-9
SLOW_STEP = 10e-12

WORKERS = 2

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE_LINE = re.compile(r"^\s*((?:dc|cin|arc)_\w+)\s*=\s*(\S*)")
ERROR_LINE = re.compile(r"(?i)\berror\b|\bfailed\b|\baborted\b|\bfatal\b|timestep too small|singular matrix|"
                        r"no such (?:command|file|vector)|unable to|cannot|can't|undefined|unknown (?:parameter|model)")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    netlist: Path
    ports: tuple
    inputs: tuple
    outputs: tuple

    @property
    def kit(self):
        return self.name.startswith(KIT_PREFIX)


# cell views

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_cdl():
    return pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/cdl/sky130_fd_sc_hd.cdl"


def model_library():
    return pdk_root() / "sky130A/libs.tech/combined/sky130.lib.spice"


def spice_options(config=ROOT / "signoff/cells.toml"):
    """The [spice] options of the sign-off configuration, read as the strength deck reads them."""
    try:
        return strength.spice_options(config)
    except strength.StrengthError as error:
        raise BenchError(str(error)) from None


def subckt_ports(name, path):
    if not path.is_file():
        raise BenchError(f"{name}: extracted netlist {path} is missing (run signoff extract)")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise BenchError(f"{name}: {path} has no .subckt {name}")


def pin_directions(name, path):
    if not path.is_file():
        raise BenchError(f"{name}: {path} is missing")
    try:
        return dict(function.pininfo(path, path.read_text().splitlines(), name))
    except function.FunctionError as error:
        raise BenchError(f"{name}: {error}") from None


def read_cell(name, root=ROOT, netlist=None, schematic=None):
    """The cell as benched, from its extracted netlist unless another netlist is given, with its pins'
    directions from its own schematic (the kit's CDL or cells/NAME.cdl) unless another is given."""
    root = Path(root)
    if netlist is None:
        netlist = root / "build/extracted" / f"{name}.spice"
    else:
        netlist = Path(netlist).resolve()
        if not netlist.is_file():
            raise BenchError(f"{name}: netlist {netlist} is missing")
    ports = subckt_ports(name, netlist)
    if schematic is None:
        schematic = kit_cdl() if name.startswith(KIT_PREFIX) else root / "cells" / f"{name}.cdl"
    directions = pin_directions(name, schematic)
    if sorted(ports) != sorted(directions):
        raise BenchError(f"{name}: netlist ports {' '.join(ports)} differ from PININFO pins {' '.join(directions)}")
    missing = [supply for supply in SUPPLIES if supply not in ports]
    if missing:
        raise BenchError(f"{name}: supply pins {' '.join(missing)} are missing")
    if any(directions[pin] == "B" for pin in ports if pin not in SUPPLIES):
        raise BenchError(f"{name}: bidirectional signal pins are not benched")
    inputs = tuple(pin for pin in ports if directions[pin] == "I" and pin not in SUPPLIES)
    outputs = tuple(pin for pin in ports if directions[pin] == "O")
    if not inputs or not outputs:
        raise BenchError(f"{name}: needs at least one input and one output pin")
    return Cell(name, netlist, ports, inputs, outputs)


# input states and names

def states(inputs):
    return [dict(zip(inputs, bits)) for bits in itertools.product((0, 1), repeat=len(inputs))]


def state_key(state):
    return "".join(f"{pin.lower()}{bit}" for pin, bit in state.items()) or "none"


def state_label(state):
    return " ".join(f"{pin}={bit}" for pin, bit in state.items()) or "none"


def sides(cell, pin):
    others = [other for other in cell.inputs if other != pin]
    return states(others)


def with_pin(side, pin, bit, cell):
    merged = dict(side, **{pin: bit})
    return {name: merged[name] for name in cell.inputs}


def arc_prefix(pin, side, index):
    return f"arc_{pin.lower()}_{state_key(side)}_l{index}"


# deck

def number(value):
    return f"{value:.6g}"


def constant(level):
    return f"[ 0 {number(level)} 1 {number(level)} ]"


def header_text(options, conditions=TT):
    return (f".lib {model_library()} {conditions.process}\n"
            f".option {options}\n"
            f".temp {conditions.temperature:g}\n")


def node(pin):
    """Deck node of a signal pin, prefixed so that no pin name reads as an operator of ngspice's
    control language (v(eq) does not parse); our own pins are kept clear of them too."""
    return pin if pin in SUPPLIES else f"pin_{pin.lower()}"


def circuit_text(cell, header, conditions=TT):
    lines = [f"* versus_kit: {cell.name} at {conditions.process}, {conditions.vdd:g} V, {conditions.temperature:g} C",
             f".include {header}",
             f".include {cell.netlist}",
             f"Xdut {' '.join(node(port) for port in cell.ports)} {cell.name}"]
    lines += [f"V{supply.lower()} {supply} 0 {number(level)}" for supply, level in conditions.supplies.items()]
    lines += [f"Vin_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"Cload_{pin.lower()} {node(pin)} 0 {number(FIXED_LOADS['5fF'])}" for pin in cell.outputs]
    return "\n".join(lines) + "\n"


def drive(cell, state, conditions=TT):
    return [f"alter @vin_{pin.lower()}[pwl] = {constant(conditions.vdd * bit)}" for pin, bit in state.items()]


def dc_lines(cell, state, conditions=TT):
    key = state_key(state)
    names = [f"dc_{key}_{output.lower()}" for output in cell.outputs]
    lines = drive(cell, state, conditions) + ["op"]
    lines += [f"let {name} = v({node(output)})" for name, output in zip(names, cell.outputs)]
    lines += [f"let dc_{key}_ipwr = i(vvpwr)", f"let dc_{key}_ipb = i(vvpb)",
              f"print {' '.join(names)} dc_{key}_ipwr dc_{key}_ipb"]
    lines += [f'set {name} = "$&{name}"' for name in names]
    return lines


def dc_names(cell, state):
    key = state_key(state)
    return [f"dc_{key}_{output.lower()}" for output in cell.outputs] + [f"dc_{key}_ipwr", f"dc_{key}_ipb"]


def sensitised(cell, pin, side, output, conditions=TT):
    low = f"dc_{state_key(with_pin(side, pin, 0, cell))}_{output.lower()}"
    high = f"dc_{state_key(with_pin(side, pin, 1, cell))}_{output.lower()}"
    return f"abs(${high} - ${low}) > {number(conditions.vdd / 2)}"


def any_sensitised(cell, pin, side, conditions=TT):
    return " | ".join(f"({sensitised(cell, pin, side, output, conditions)})" for output in cell.outputs)


def cin_lines(cell, pin, side):
    name = f"cin_{pin.lower()}_{state_key(side)}"
    ramp = f"[ 0 0 {number(SLOW_START)} 0 {number(SLOW_END)} {number(VDD)} ]"
    return [f"if {any_sensitised(cell, pin, side)}",
            *(f"  {line}" for line in drive(cell, side)),
            f"  alter @vin_{pin.lower()}[pwl] = {ramp}",
            f"  tran {number(SLOW_STEP)} {number(SLOW_STOP)}",
            f"  meas tran {name}_q integ i(vin_{pin.lower()}) from={number(SLOW_START)} to={number(SLOW_STOP)}",
            f"  let {name} = -{name}_q / {number(VDD)}",
            f'  set {name} = "$&{name}"',
            f"  if ${name} > $cin_max",
            f"    set cin_max = ${name}",
            "  end",
            "end"]


def arc_lines(cell, pin, side, index, load, conditions=TT):
    vdd, ramp = conditions.vdd, conditions.ramp
    prefix = arc_prefix(pin, side, index)
    pulse = (f"[ 0 0 {number(EDGE_UP)} 0 {number(EDGE_UP + ramp)} {number(vdd)} "
             f"{number(EDGE_DOWN)} {number(vdd)} {number(EDGE_DOWN + ramp)} 0 ]")
    lines = [f"if {any_sensitised(cell, pin, side, conditions)}"]
    lines += [f"  alter cload_{output.lower()} = {load}" for output in cell.outputs]
    lines += [f"  {line}" for line in drive(cell, side, conditions)]
    lines += [f"  alter @vin_{pin.lower()}[pwl] = {pulse}",
              f"  tran {number(STEP)} {number(STOP)}"]
    lines += [f"  let {prefix}_load_{output.lower()} = @cload_{output.lower()}[capacitance]" for output in cell.outputs]
    lines += [f"  print {' '.join(f'{prefix}_load_{output.lower()}' for output in cell.outputs)}",
              f"  meas tran {prefix}_inup when v({node(pin)})={number(vdd / 2)} rise=1",
              f"  meas tran {prefix}_indown when v({node(pin)})={number(vdd / 2)} fall=1"]
    for output in cell.outputs:
        name = f"{prefix}_{output.lower()}"
        lines.append(f"  if {sensitised(cell, pin, side, output, conditions)}")
        for edge, start, end in (("up", EDGE_UP, EDGE_DOWN), ("down", EDGE_DOWN, STOP)):
            for percent in (20, 50, 80):
                threshold = number(vdd * percent / 100)
                lines.append(f"    meas tran {name}_{edge}{percent} when v({node(output)})={threshold} "
                             f"td={number(start)} cross=1")
            lines.append(f"    meas tran {name}_{edge}end find v({node(output)}) at={number(end - 0.1e-9)}")
        lines.append("  end")
    for edge, start, end in (("up", EDGE_UP, EDGE_DOWN), ("down", EDGE_DOWN, STOP)):
        for supply in ("pwr", "pb"):
            lines.append(f"  meas tran {prefix}_{supply}_{edge} integ i(vv{supply}) "
                         f"from={number(start)} to={number(end)}")
    lines.append("end")
    return lines


def bench_deck(cell, header, reference_load=None):
    """The whole bench of one cell. Without a reference load (F) the deck works out its own from its inputs."""
    # One ngspice process runs the whole bench, so the deck itself skips the arcs that its DC states
    # show not to sensitise an output. evaluate() then checks the measures against the function.
    lines = ["set cin_max = 0"]
    for state in states(cell.inputs):
        lines += dc_lines(cell, state)
    for pin in cell.inputs:
        for side in sides(cell, pin):
            lines += cin_lines(cell, pin, side)
    lines += [f"let cin_ref = {REFERENCE_INPUTS} * $cin_max", 'set cin_ref = "$&cin_ref"']
    loads = [number(value) for value in FIXED_LOADS.values()]
    loads.append("$cin_ref" if reference_load is None else repr(float(reference_load)))
    for index, load in enumerate(loads, 1):
        for pin in cell.inputs:
            for side in sides(cell, pin):
                lines += arc_lines(cell, pin, side, index, load)
    return circuit_text(cell, header) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def leakage_deck(cell, header, state):
    return circuit_text(cell, header) + ".control\n" + "\n".join(dc_lines(cell, state)) + "\n.endc\n.end\n"


# ngspice run

def run_ngspice(cell_name, deck_text, folder, options, conditions=TT):
    """Write the deck and header.spice into the folder, run one ngspice there, and return its whole output."""
    if shutil.which("ngspice") is None:
        raise BenchError(f"{cell_name}: ngspice is not on PATH")
    if not model_library().is_file():
        raise BenchError(f"{cell_name}: model library {model_library()} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header_text(options, conditions))
    deck = folder / "bench.sp"
    deck.write_text(deck_text)
    environment = batch.spice_environment(folder, ("set num_threads=1", "set numdgt=10"))
    with (folder / "bench.log").open("w") as log, (folder / "bench.err").open("w") as errors:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              stdout=log, stderr=errors, stdin=subprocess.DEVNULL)
    text = (folder / "bench.log").read_text() + "\n" + (folder / "bench.err").read_text()
    if done.returncode != 0:
        raise BenchError(f"{cell_name}: ngspice exited with {done.returncode} (see {folder / 'bench.log'})")
    return text


# parse and figures

def parse_output(cell_name, text):
    """{name: value} of our own dc_, cin_ and arc_ lines. An error line, a repeat or a non-number fails."""
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise BenchError(f"{cell_name}: ngspice reported: {line.strip()[:200]}")
    values = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        if not NUMBER.fullmatch(word):
            raise BenchError(f"{cell_name}: {name} = {word!r} is not a number")
        if name in values:
            raise BenchError(f"{cell_name}: {name} is printed twice")
        values[name] = float(word)
    return values


def take(cell_name, values, name):
    if name not in values:
        raise BenchError(f"{cell_name}: measure {name} is missing")
    return values[name]


def level(cell_name, voltage, where, conditions=TT):
    if voltage <= conditions.low:
        return 0
    if voltage >= conditions.high:
        return 1
    raise BenchError(f"{cell_name}: {where} is {voltage:.4g} V, not a logic level")


def least(figures):
    """The key of the smallest value, the first one on a tie."""
    return min(figures, key=figures.get)


def largest(figures):
    """The key of the largest value, the first one on a tie."""
    return max(figures, key=figures.get)


def worst(arcs, figure="delay_ps"):
    """The arc with the largest figure, the first one on a tie."""
    return max(arcs, key=lambda arc: arc[figure])


def leakage_watts(cell_name, values, state, conditions=TT):
    key = state_key(state)
    power = -conditions.vdd * (take(cell_name, values, f"dc_{key}_ipwr") + take(cell_name, values, f"dc_{key}_ipb"))
    if power <= 0:
        raise BenchError(f"{cell_name}: supplies absorb {-power:.3g} W in state {state_label(state)}")
    return power


def dc_figures(cell, values, conditions=TT):
    function, leakage = {}, {}
    for state in states(cell.inputs):
        key = state_key(state)
        function[key] = {output: level(cell.name, take(cell.name, values, f"dc_{key}_{output.lower()}"),
                                       f"{output} in state {state_label(state)}", conditions)
                         for output in cell.outputs}
        leakage[key] = leakage_watts(cell.name, values, state, conditions)
    return function, leakage


def arcs_of(cell, function):
    """(pin, side, output) for every input and side state that sensitises an output."""
    found = []
    for pin in cell.inputs:
        for side in sides(cell, pin):
            low = function[state_key(with_pin(side, pin, 0, cell))]
            high = function[state_key(with_pin(side, pin, 1, cell))]
            found += [(pin, side, output) for output in cell.outputs if low[output] != high[output]]
        if not any(arc[0] == pin for arc in found):
            raise BenchError(f"{cell.name}: input {pin} sensitises no output in any state")
    return found


def arc_names(cell, pin, side, output, index):
    prefix = arc_prefix(pin, side, index)
    names = {f"{prefix}_load_{each.lower()}" for each in cell.outputs}
    names.update((f"{prefix}_inup", f"{prefix}_indown"))
    names.update(f"{prefix}_{output.lower()}_{edge}{kind}"
                 for edge in ("up", "down") for kind in ("20", "50", "80", "end"))
    names.update(f"{prefix}_{supply}_{edge}" for supply in ("pwr", "pb") for edge in ("up", "down"))
    return names


def expected_names(cell, arcs, indices=range(1, len(LOAD_NAMES) + 1), capacitance=True):
    names = set()
    for state in states(cell.inputs):
        names.update(dc_names(cell, state))
    for pin, side, output in arcs:
        if capacitance:
            names.add(f"cin_{pin.lower()}_{state_key(side)}_q")
        for index in indices:
            names.update(arc_names(cell, pin, side, output, index))
    return names


def capacitances(cell, values, arcs):
    by_pin = {}
    for pin, side, _ in arcs:
        charge = take(cell.name, values, f"cin_{pin.lower()}_{state_key(side)}_q")
        capacitance = -charge / VDD
        if capacitance <= 0:
            raise BenchError(f"{cell.name}: input {pin} takes no charge on its ramp with {state_label(side)}")
        by_pin.setdefault(pin, {})[state_label(side)] = capacitance
    return by_pin


def arc_figures(cell, values, function, leakage, pin, side, output, index, conditions=TT, load_name=None):
    load_name = load_name or LOAD_NAMES[index - 1]
    prefix = arc_prefix(pin, side, index)
    measures = f"{prefix}_{output.lower()}"
    figures = []
    for edge, bit_after in (("up", 1), ("down", 0)):
        before = function[state_key(with_pin(side, pin, 1 - bit_after, cell))][output]
        after_state = with_pin(side, pin, bit_after, cell)
        after = function[state_key(after_state)][output]
        where = (f"{output} after {pin} {'rises' if bit_after else 'falls'} with {state_label(side)}, "
                 f"load {load_name}")
        if level(cell.name, take(cell.name, values, f"{measures}_{edge}end"), where, conditions) != after:
            raise BenchError(f"{cell.name}: {where} does not settle to {after}")
        crossing = {percent: take(cell.name, values, f"{measures}_{edge}{percent}") for percent in (20, 50, 80)}
        slew = crossing[80] - crossing[20] if after > before else crossing[20] - crossing[80]
        if slew <= 0:
            raise BenchError(f"{cell.name}: {where} crosses 20% and 80% out of order")
        delay = crossing[50] - take(cell.name, values, f"{prefix}_in{edge}")

        # supply energy over the window less the final state's DC leakage over the same window
        charge = take(cell.name, values, f"{prefix}_pwr_{edge}") + take(cell.name, values, f"{prefix}_pb_{edge}")
        energy = -conditions.vdd * charge - leakage[state_key(after_state)] * WINDOW

        figures.append({"pin": pin, "side": state_label(side), "output": output,
                        "input": "rise" if bit_after else "fall", "output_edge": "rise" if after > before else "fall",
                        "delay_ps": delay * 1e12, "slew_ps": slew * 1e12, "energy_fJ": energy * 1e15})
    return figures


def check_names(cell, expected, values):
    """Every expected measure printed, and none on an arc that the DC states do not sensitise."""
    missing = sorted(expected - values.keys())
    if missing:
        raise BenchError(f"{cell.name}: measure {missing[0]} is missing ({len(missing)} in all)")
    extra = sorted(values.keys() - expected)
    if extra:
        raise BenchError(f"{cell.name}: {extra[0]} was measured on an arc that the DC states do not sensitise")


def evaluate(cell, values, reference_load=None, reference_of=None):
    """Every figure of one cell from the parsed values. reference_load (F) is the one the deck was given, if any."""
    function, leakage = dc_figures(cell, values)
    arcs = arcs_of(cell, function)
    check_names(cell, expected_names(cell, arcs), values)

    by_pin = capacitances(cell, values, arcs)
    input_capacitance = {pin: max(by_side.values()) for pin, by_side in by_pin.items()}
    own_reference = REFERENCE_INPUTS * max(input_capacitance.values())
    reference = own_reference if reference_load is None else reference_load
    loads = dict(FIXED_LOADS, **{REFERENCE: reference})

    results = {}
    for index, load_name in enumerate(LOAD_NAMES, 1):
        arc_list = []
        for pin, side, output in arcs:
            applied = take(cell.name, values, f"{arc_prefix(pin, side, index)}_load_{output.lower()}")
            # ngspice carries its own reference load through a variable of six digits
            if abs(applied - loads[load_name]) > 1e-4 * loads[load_name]:
                raise BenchError(f"{cell.name}: load {load_name} was {applied:.6g} F in the deck, "
                                 f"not {loads[load_name]:.6g} F")
            arc_list += arc_figures(cell, values, function, leakage, pin, side, output, index)
        slowest = worst(arc_list)
        results[load_name] = {
            "load_fF": loads[load_name] * 1e15,
            "worst_delay_ps": slowest["delay_ps"],
            "worst_arc": arc_name(slowest),
            "mean_delay_ps": sum(arc["delay_ps"] for arc in arc_list) / len(arc_list),
            "worst_slew_ps": worst(arc_list, "slew_ps")["slew_ps"],
            "mean_energy_fJ": sum(arc["energy_fJ"] for arc in arc_list) / len(arc_list),
            "arcs": arc_list,
        }

    labels = {state_key(state): state_label(state) for state in states(cell.inputs)}
    leakage_pw = {labels[key]: watts * 1e12 for key, watts in leakage.items()}
    return {
        "cell": cell.name,
        "kit": cell.kit,
        "corner": {"process": PROCESS, "vdd": VDD, "temperature_c": TEMPERATURE},
        "inputs": list(cell.inputs),
        "outputs": list(cell.outputs),
        "function": {labels[key]: levels for key, levels in function.items()},
        "sensitising": [{"pin": pin, "side": state_label(side), "output": output} for pin, side, output in arcs],
        "input_capacitance_fF": {pin: value * 1e15 for pin, value in input_capacitance.items()},
        "input_capacitance_by_side_fF": {pin: {side: value * 1e15 for side, value in by_side.items()}
                                         for pin, by_side in by_pin.items()},
        "own_reference_load_fF": own_reference * 1e15,
        "reference_load_fF": reference * 1e15,
        "reference_load_of": reference_of or cell.name,
        "loads": results,
        "leakage_pW": leakage_pw,
        "leakage_least": {"state": least(leakage_pw), "pW": min(leakage_pw.values())},
        "leakage_largest": {"state": largest(leakage_pw), "pW": max(leakage_pw.values())},
    }


def arc_name(arc):
    return f"{arc['pin']} {arc['input']} ({arc['side']}) to {arc['output']} {arc['output_edge']}"


# one cell, several cells

def bench_cell(name, out, options, reference_load=None, reference_of=None, root=ROOT, netlist=None):
    started = time.monotonic()
    cell = read_cell(name, root, netlist)
    folder = (Path(out) / name).resolve()
    text = run_ngspice(name, bench_deck(cell, folder / "header.spice", reference_load), folder, options)
    result = evaluate(cell, parse_output(name, text), reference_load, reference_of)
    result["spice_options"] = options
    result["netlist"] = str(cell.netlist)
    result["deck"] = str(folder / "bench.sp")
    result["seconds"] = round(time.monotonic() - started, 1)
    (Path(out) / f"{name}.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def leakage_of_state(name, state, folder, options, root=ROOT):
    """Leakage (pW) and output levels of one input state, from a deck with a single operating point."""
    cell = read_cell(name, root)
    if sorted(state) != sorted(cell.inputs):
        raise BenchError(f"{name}: state {state} does not name exactly the inputs {' '.join(cell.inputs)}")
    state = {pin: state[pin] for pin in cell.inputs}
    folder = Path(folder).resolve()
    values = parse_output(name, run_ngspice(name, leakage_deck(cell, folder / "header.spice", state), folder, options))
    missing = sorted(set(dc_names(cell, state)) - values.keys())
    if missing:
        raise BenchError(f"{name}: measure {missing[0]} is missing")
    levels = {output: level(name, values[f"dc_{state_key(state)}_{output.lower()}"], output) for output in cell.outputs}
    return leakage_watts(name, values, state) * 1e12, levels


def table(result):
    capacitance = ", ".join(f"{pin} {value:.3f}" for pin, value in result["input_capacitance_fF"].items())
    lines = [f"{result['cell']}: input capacitance (fF) {capacitance}; reference load "
             f"{result['reference_load_fF']:.3f} fF (of {result['reference_load_of']})",
             f"  {'load':>20} {'worst delay':>12} {'mean delay':>11} {'worst slew':>11} {'mean energy':>12}"]
    for name, load in result["loads"].items():
        label = f"{name} {load['load_fF']:.3f} fF" if name == REFERENCE else name
        lines.append(f"  {label:>20} {load['worst_delay_ps']:9.1f} ps {load['mean_delay_ps']:8.1f} ps "
                     f"{load['worst_slew_ps']:8.1f} ps {load['mean_energy_fJ']:9.2f} fJ   worst: {load['worst_arc']}")
    leakage = ", ".join(f"{state} {value:.3f}" for state, value in result["leakage_pW"].items())
    lines.append(f"  leakage (pW) {leakage}; least {result['leakage_least']['state']}, "
                 f"largest {result['leakage_largest']['state']}")
    return "\n".join(lines)


def load_pairs(entries, cells):
    pairs = {}
    for entry in entries:
        cell, equals, ours = entry.rpartition("=")
        if not equals:
            others = [name for name in cells if name != ours]
            if len(others) != 1:
                raise BenchError(f"--load-of {ours} needs the form CELL={ours} "
                                 "when more than one other cell is benched")
            cell = others[0]
        if cell not in cells or cell == ours:
            raise BenchError(f"--load-of {entry}: {cell} is not another cell of this run")
        pairs[cell] = ours
    return pairs


def netlist_pairs(entries, cells):
    """{cell: netlist path} from CELL=PATH entries, each naming a benched cell once."""
    netlists = {}
    for entry in entries:
        cell, equals, path = entry.partition("=")
        if not equals or not cell or not path:
            raise BenchError(f"--netlist {entry}: needs the form CELL=PATH")
        if cell not in cells:
            raise BenchError(f"--netlist {entry}: {cell} is not a cell of this run")
        if cell in netlists:
            raise BenchError(f"--netlist {entry}: {cell} already has the netlist {netlists[cell]}")
        if not Path(path).is_file():
            raise BenchError(f"--netlist {entry}: {path} is missing")
        netlists[cell] = Path(path).resolve()
    return netlists


def reference_from_file(name, out):
    path = Path(out) / f"{name}.json"
    if not path.is_file():
        raise BenchError(f"{path} is missing, so its reference load is unknown")
    try:
        return json.loads(path.read_text())["reference_load_fF"] * 1e-15
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"{path} has no readable reference_load_fF ({error})") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="versus_kit", description=__doc__)
    parser.add_argument("cells", nargs="+", help="cell names, ours (cells/NAME.cdl) or the kit's")
    parser.add_argument("--out", default=str(ROOT / "build/versus_kit"), help="output folder")
    parser.add_argument("--load-of", action="append", default=[], metavar="[CELL=]OURCELL",
                        help="bench CELL at the reference load of OURCELL")
    parser.add_argument("--netlist", action="append", default=[], metavar="CELL=PATH",
                        help="bench CELL on the subcircuit in PATH instead of build/extracted/CELL.spice")
    arguments = parser.parse_args(argv)
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        options = spice_options()
        pairs = load_pairs(arguments.load_of, arguments.cells)
        netlists = netlist_pairs(arguments.netlist, arguments.cells)
    except BenchError as error:
        print(f"versus_kit: {error}", file=sys.stderr)
        return 2

    # cells that take another cell's reference load wait for it
    results, failures = {}, {}
    first = [cell for cell in arguments.cells if pairs.get(cell) not in arguments.cells]
    second = [cell for cell in arguments.cells if cell not in first]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for group in (first, second):
            jobs = {}
            for cell in group:
                ours = pairs.get(cell)
                try:
                    if ours in failures:
                        raise BenchError(f"{cell}: the bench of {ours}, whose reference load it takes, failed")
                    if ours is None:
                        reference = None
                    elif ours in results:
                        reference = results[ours]["reference_load_fF"] * 1e-15
                    else:
                        reference = reference_from_file(ours, out)
                except BenchError as error:
                    failures[cell] = str(error)
                    continue
                jobs[cell] = pool.submit(bench_cell, cell, out, options, reference, ours,
                                         netlist=netlists.get(cell))
            for cell, job in jobs.items():
                try:
                    results[cell] = job.result()
                except BenchError as error:
                    failures[cell] = str(error)

    for cell in arguments.cells:
        if cell in results:
            print(table(results[cell]))
            print(f"  {results[cell]['seconds']} s, {out / (cell + '.json')}")
    for cell in arguments.cells:
        if cell in failures:
            print(f"versus_kit: {failures[cell]}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
