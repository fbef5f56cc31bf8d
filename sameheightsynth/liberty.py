"""Liberty view of our cells at one corner, from the characteriser's JSON files."""

from __future__ import annotations

import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import function
from .layout import replace_atomically

GENERATOR = "sameheightsynth.characterise"
GRID = 7
MAX_TRANSITION = 1.5
SENSES = ("positive_unate", "negative_unate", "non_unate")
DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
ENERGY_TABLES = ("rise_energy", "fall_energy")
FIELDS = ("generator", "cell", "corner", "netlist", "options", "inputs", "outputs", "slews_ns", "loads_pf",
          "capacitance_pf", "leakage_nw", "timing")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)


class LibertyError(Exception):
    pass


@dataclass
class CellData:
    name: str
    source: str
    function: function.CellFunction
    slews: list
    loads: list
    capacitance: dict   # input pin -> (rise, fall), pF
    leakage: list       # (state, value in nW) in state order
    timing: list        # JSON timing entries, tables as numpy arrays
    area: float


def number(value) -> str:
    text = np.format_float_positional(float(value), precision=10, unique=False, fractional=False, trim="-")
    return "0" if text == "-0" else text


def corner_tag(corner) -> str:
    """Kit-style corner part of a library name, such as ss_100C_1v60 or ff_n40C_1v95."""
    temperature, vdd = corner["temp"], corner["vdd"]
    if temperature != round(temperature) or not -99 <= temperature <= 999:
        raise LibertyError(f"temperature {temperature} C has no three-character name")
    if vdd <= 0 or abs(vdd * 100 - round(vdd * 100)) > 1e-6:
        raise LibertyError(f"supply {vdd} V is not a whole number of 10 mV steps")
    degrees = int(round(temperature))
    temperature_text = f"n{-degrees:02d}" if degrees < 0 else f"{degrees:03d}"
    return f"{corner['process']}_{temperature_text}C_{vdd:.2f}".replace(".", "v")


def library_name(corner) -> str:
    return f"sameheightsynth__{corner_tag(corner)}"


# JSON checks

def finite(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{where} is {value!r}, not a finite number")
    return float(value)


def vector(value, where, length=GRID):
    if not isinstance(value, list) or len(value) != length:
        raise LibertyError(f"{where} must hold {length} numbers")
    values = [finite(item, f"{where}[{i}]") for i, item in enumerate(value)]
    if any(a >= b for a, b in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{where} must be positive and rising")
    return values


def table(value, where):
    if not isinstance(value, list) or len(value) != GRID:
        raise LibertyError(f"{where} must have {GRID} rows, one per slew")
    for i, row in enumerate(value):
        if not isinstance(row, list) or len(row) != GRID:
            raise LibertyError(f"{where} row {i} must have {GRID} values, one per load")
        for j, item in enumerate(row):
            finite(item, f"{where}[{i}][{j}]")
    return np.array(value, dtype=float)


def expression(text, inputs, where):
    if not isinstance(text, str):
        raise LibertyError(f"{where} must be an expression")
    try:
        tree = function.parse(text)
    except function.FunctionError as error:
        raise LibertyError(f"{where}: {error}") from None
    unknown = sorted(tree.names() - set(inputs))
    if unknown:
        raise LibertyError(f"{where} reads {' '.join(unknown)}, which are not inputs")
    return tree


def read_area(lef_dir, cell):
    path = Path(lef_dir) / f"{cell}.lef"
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    text = path.read_text(encoding="utf-8")
    if not re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$", text, re.MULTILINE):
        raise LibertyError(f"{path} has no MACRO {cell}")
    sizes = SIZE.findall(text)
    if len(sizes) != 1:
        raise LibertyError(f"{path} must have one SIZE line, not {len(sizes)}")
    try:
        width, height = (float(item) for item in sizes[0])
    except ValueError:
        raise LibertyError(f"{path}: cannot read SIZE {sizes[0][0]} BY {sizes[0][1]}") from None
    if not (width > 0 and height > 0 and math.isfinite(width * height)):
        raise LibertyError(f"{path}: SIZE {width} BY {height} is not a cell outline")
    return width * height


def load_cell(path, corner_name, cells_dir, lef_dir) -> tuple[CellData, dict]:
    path = Path(path)
    try:
        record = json.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise LibertyError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path}: {error}") from None
    if not isinstance(record, dict):
        raise LibertyError(f"{path} does not hold one JSON object")
    missing = [key for key in FIELDS if key not in record]
    if missing:
        raise LibertyError(f"{path}: no {', '.join(missing)}")
    try:
        return check_cell(path, record, corner_name, cells_dir, lef_dir)
    except LibertyError as error:
        raise LibertyError(f"{path}: {error}") from None


def check_cell(path, record, corner_name, cells_dir, lef_dir):
    if record["generator"] != GENERATOR:
        raise LibertyError(f"generator is {record['generator']!r}, not {GENERATOR}")
    cell = record["cell"]
    if cell != path.stem:
        raise LibertyError(f"holds cell {cell!r}, but the file is named for {path.stem}")

    # corner
    corner = record["corner"]
    if not isinstance(corner, dict) or any(key not in corner for key in ("name", "process", "vdd", "temp")):
        raise LibertyError("corner must give name, process, vdd and temp")
    if corner["name"] != corner_name:
        raise LibertyError(f"is for corner {corner['name']!r}, not {corner_name!r}")
    corner = {"name": corner["name"], "process": str(corner["process"]),
              "vdd": finite(corner["vdd"], "corner vdd"), "temp": finite(corner["temp"], "corner temp")}

    # function from the CDL, and the JSON's copy of it
    try:
        cell_function = function.read(Path(cells_dir) / f"{cell}.cdl")
    except function.FunctionError as error:
        raise LibertyError(str(error)) from None
    inputs = cell_function.inputs
    if record["inputs"] != list(inputs):
        raise LibertyError(f"inputs {record['inputs']} differ from the CDL's {list(inputs)}")
    outputs = record["outputs"]
    if not isinstance(outputs, dict) or sorted(outputs) != sorted(cell_function.outputs):
        raise LibertyError(f"outputs must be {', '.join(cell_function.outputs)}")
    for pin, node in cell_function.outputs.items():
        tree = expression(outputs[pin], inputs, f"output {pin}")
        if any(tree.value(state) != node.value(state) for state in cell_function.states()):
            raise LibertyError(f"{pin} = {outputs[pin]} differs from the CDL's {pin} = {cell_function.text[pin]}")

    slews = vector(record["slews_ns"], "slews_ns")
    loads = vector(record["loads_pf"], "loads_pf")

    # input capacitance
    capacitance = {}
    entries = record["capacitance_pf"]
    if not isinstance(entries, dict) or sorted(entries) != sorted(inputs):
        raise LibertyError(f"capacitance_pf must give {', '.join(inputs)}")
    for pin in inputs:
        entry = entries[pin]
        if not isinstance(entry, dict) or "rise" not in entry or "fall" not in entry:
            raise LibertyError(f"capacitance_pf {pin} must give rise and fall")
        pair = tuple(finite(entry[edge], f"capacitance_pf {pin} {edge}") for edge in ("rise", "fall"))
        if min(pair) <= 0:
            raise LibertyError(f"capacitance_pf {pin} must be positive")
        capacitance[pin] = pair

    leakage = check_leakage(record["leakage_nw"], cell_function)
    timing = check_timing(record["timing"], cell_function)
    area = read_area(lef_dir, cell)
    return CellData(cell, path.name, cell_function, slews, loads, capacitance, leakage, timing, area), corner


def depends(cell_function, output, pin):
    """Whether flipping the pin flips the output in some input state, whatever the expression names."""
    return any(cell_function.value(output, state) != cell_function.value(output, {**state, pin: 1 - state[pin]})
               for state in cell_function.states())


def state_text(state, inputs):
    return "&".join(pin if state[pin] else f"!{pin}" for pin in inputs)


def check_leakage(entries, cell_function):
    inputs = cell_function.inputs
    if not isinstance(entries, list):
        raise LibertyError("leakage_nw must be a list")
    values = {}
    for index, entry in enumerate(entries):
        where = f"leakage_nw[{index}]"
        if not isinstance(entry, dict) or any(key not in entry for key in ("when", "state", "value")):
            raise LibertyError(f"{where} must give when, state and value")
        state = entry["state"]
        if not isinstance(state, dict) or sorted(state) != sorted(inputs) or \
                any(state[pin] not in (0, 1) or isinstance(state[pin], bool) for pin in inputs):
            raise LibertyError(f"{where} state must set each of {', '.join(inputs)} to 0 or 1")
        key = tuple(state[pin] for pin in inputs)
        if key in values:
            raise LibertyError(f"{where} repeats state {state_text(state, inputs)}")
        tree = expression(entry["when"], inputs, f"{where} when")
        if any(tree.value(other) != (other == state) for other in cell_function.states()):
            raise LibertyError(f"{where} when '{entry['when']}' does not pick out state {state_text(state, inputs)}")
        values[key] = finite(entry["value"], f"{where} value")
    states = cell_function.states()
    if len(values) != len(states):
        raise LibertyError(f"leakage_nw gives {len(values)} of the {len(states)} input states")
    return [(state, values[tuple(state[pin] for pin in inputs)]) for state in states]


def check_timing(entries, cell_function):
    inputs = cell_function.inputs
    if not isinstance(entries, list):
        raise LibertyError("timing must be a list")
    checked, seen = [], set()
    for index, entry in enumerate(entries):
        where = f"timing[{index}]"
        keys = ("output", "related_pin", "timing_sense", "when", "states") + DELAY_TABLES + ENERGY_TABLES
        if not isinstance(entry, dict) or any(key not in entry for key in keys):
            raise LibertyError(f"{where} must give {', '.join(keys)}")
        output, related = entry["output"], entry["related_pin"]
        if output not in cell_function.outputs:
            raise LibertyError(f"{where} output {output!r} is not an output")
        if related not in inputs:
            raise LibertyError(f"{where} related_pin {related!r} is not an input")
        if not depends(cell_function, output, related):
            raise LibertyError(f"{where}: {output} does not depend on {related}")
        if entry["timing_sense"] not in SENSES:
            raise LibertyError(f"{where} timing_sense {entry['timing_sense']!r} is not one of {', '.join(SENSES)}")
        when = None
        if entry["when"] is not None:
            tree = expression(entry["when"], inputs, f"{where} when")
            if related in tree.names():
                raise LibertyError(f"{where} when '{entry['when']}' reads its own related pin")
            when = function.liberty(tree)
        if not isinstance(entry["states"], list):
            raise LibertyError(f"{where} states must be a list")
        key = (output, related, entry["timing_sense"], when)
        if key in seen:
            raise LibertyError(f"{where} repeats the arc {related} to {output}, {entry['timing_sense']}, when {when}")
        seen.add(key)
        tables = {name: table(entry[name], f"{where} {name}") for name in DELAY_TABLES + ENERGY_TABLES}
        checked.append({"output": output, "related_pin": related, "timing_sense": entry["timing_sense"],
                        "when": when, **tables})
    arcs = {(entry["output"], entry["related_pin"]) for entry in checked}
    for output in cell_function.outputs:
        for pin in inputs:
            if depends(cell_function, output, pin) and (output, pin) not in arcs:
                raise LibertyError(f"no timing from {pin} to {output}")
    return checked


# writing

class Text:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("    " * self.depth + text if text else "")

    def open(self, text):
        self.line(f"{text} {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def string(self, name, value):
        self.line(f'{name} : "{value}";')

    def table(self, name, template, slews, loads, values):
        self.open(f'{name} ("{template}")')
        self.line(f'index_1("{", ".join(number(v) for v in slews)}");')
        self.line(f'index_2("{", ".join(number(v) for v in loads)}");')
        rows = [f'"{", ".join(number(v) for v in row)}"' for row in values]
        for i, row in enumerate(rows):
            lead = "values(" if i == 0 else "       "
            tail = ");" if i == len(rows) - 1 else ", \\"
            self.line(f"{lead}{row}{tail}")
        self.close()


def header(text, corner, sources):
    tag = corner_tag(corner)
    names = list(sources)
    text.line("/*")
    text.line(" * Generated by sameheightsynth.liberty from the characteriser's JSON files")
    while names:
        chunk, names = names[:4], names[4:]
        text.line(f" * {', '.join(chunk)}{',' if names else '.'}")
    text.line(" */")
    text.open(f'library ("{library_name(corner)}")')
    text.line('technology("cmos");')
    text.string("delay_model", "table_lookup")
    text.string("bus_naming_style", "%s[%d]")
    text.string("time_unit", "1ns")
    text.string("voltage_unit", "1V")
    text.string("leakage_power_unit", "1nW")
    text.string("current_unit", "1mA")
    text.string("pulling_resistance_unit", "1kohm")
    text.line('capacitive_load_unit(1, "pf");')
    text.attribute("revision", "1")
    text.attribute("default_cell_leakage_power", "0")
    text.attribute("default_fanout_load", "1")
    text.attribute("default_inout_pin_cap", "0")
    text.attribute("default_input_pin_cap", "0")
    text.attribute("default_max_transition", number(MAX_TRANSITION))
    text.attribute("default_output_pin_cap", "0")
    text.attribute("default_leakage_power_density", "0")
    text.string("default_operating_conditions", tag)
    text.open(f'operating_conditions ("{tag}")')
    text.attribute("voltage", number(corner["vdd"]))
    text.attribute("process", "1")
    text.attribute("temperature", number(corner["temp"]))
    text.string("tree_type", "balanced_tree")
    text.close()
    text.line("")

    # templates
    steps = ", ".join(str(i + 1) for i in range(GRID))
    text.open('power_lut_template ("power_outputs_1")')
    text.string("variable_1", "input_transition_time")
    text.string("variable_2", "total_output_net_capacitance")
    text.line(f'index_1("{steps}");')
    text.line(f'index_2("{steps}");')
    text.close()
    text.open('lu_table_template ("del_1_7_7")')
    text.string("variable_1", "input_net_transition")
    text.string("variable_2", "total_output_net_capacitance")
    text.line(f'index_1("{steps}");')
    text.line(f'index_2("{steps}");')
    text.close()

    # supplies and thresholds
    for pin, volts in (("VGND", 0.0), ("VNB", 0.0), ("VPB", corner["vdd"]), ("VPWR", corner["vdd"])):
        text.line(f'voltage_map("{pin}", {number(volts)});')
    for edge in ("fall", "rise"):
        text.attribute(f"input_threshold_pct_{edge}", "50")
    text.attribute("nom_process", "1")
    text.attribute("nom_temperature", number(corner["temp"]))
    text.attribute("nom_voltage", number(corner["vdd"]))
    for edge in ("fall", "rise"):
        text.attribute(f"output_threshold_pct_{edge}", "50")
    text.attribute("slew_derate_from_library", "1")
    for edge in ("fall", "rise"):
        text.attribute(f"slew_lower_threshold_pct_{edge}", "20")
    for edge in ("fall", "rise"):
        text.attribute(f"slew_upper_threshold_pct_{edge}", "80")


PG_PINS = (
    ("VGND", "primary_ground", "related_bias_pin", "VNB"),
    ("VNB", "pwell", "physical_connection", "device_layer"),
    ("VPB", "nwell", "physical_connection", "device_layer"),
    ("VPWR", "primary_power", "related_bias_pin", "VPB"),
)


def max_capacitance(entries, loads):
    """The load at which the slowest output transition of the pin reaches MAX_TRANSITION.

    Our _1 outputs pass 1.5 ns before the last load of the grid at ss, and a limit past that
    point would let a flow load an output into an edge that the next input may not take.
    Between grid loads the transition is taken as linear in the load.
    """
    worst = [max(entry[name][row][column] for entry in entries for name in ("rise_transition", "fall_transition")
                 for row in range(len(entry[name])))
             for column in range(len(loads))]
    if worst[0] > MAX_TRANSITION:
        raise LibertyError(f"an output transition passes {MAX_TRANSITION} ns at the smallest load")
    for column in range(1, len(loads)):
        if worst[column] > MAX_TRANSITION:
            share = (MAX_TRANSITION - worst[column - 1]) / (worst[column] - worst[column - 1])
            return loads[column - 1] + share * (loads[column] - loads[column - 1])
    return loads[-1]


def cell_group(text, data: CellData):
    inputs = data.function.inputs
    text.line("")
    text.open(f'cell ("{data.name}")')
    for state, value in data.leakage:
        text.open("leakage_power ()")
        text.attribute("value", number(value))
        text.string("when", state_text(state, inputs))
        text.close()
    text.attribute("area", number(data.area))
    text.attribute("cell_leakage_power", number(sum(value for _, value in data.leakage) / len(data.leakage)))
    for pin, kind, name, value in PG_PINS:
        text.open(f'pg_pin ("{pin}")')
        text.string("pg_type", kind)
        text.string(name, value)
        text.string("voltage_name", pin)
        text.close()

    for pin in inputs:
        rise, fall = data.capacitance[pin]
        text.open(f'pin ("{pin}")')
        text.string("direction", "input")
        text.attribute("capacitance", number((rise + fall) / 2))
        text.attribute("rise_capacitance", number(rise))
        text.attribute("fall_capacitance", number(fall))
        text.string("clock", "false")
        text.attribute("max_transition", number(MAX_TRANSITION))
        text.string("related_power_pin", "VPWR")
        text.string("related_ground_pin", "VGND")
        text.close()

    for output, node in data.function.outputs.items():
        entries = [entry for entry in data.timing if entry["output"] == output]
        entries.sort(key=lambda entry: inputs.index(entry["related_pin"]))
        transitions = [entry[name].max() for entry in entries for name in ("rise_transition", "fall_transition")]
        text.open(f'pin ("{output}")')
        text.string("direction", "output")
        text.string("function", function.liberty(node))
        text.attribute("max_capacitance", number(max_capacitance(entries, data.loads)))
        text.attribute("max_transition", number(min(max(transitions), MAX_TRANSITION)))
        text.string("power_down_function", "(!VPWR + VGND)")
        text.string("related_power_pin", "VPWR")
        text.string("related_ground_pin", "VGND")
        for pin in inputs:
            related = [entry for entry in entries if entry["related_pin"] == pin]
            if not related:
                continue
            text.open("internal_power ()")
            text.string("related_pin", pin)
            for name, energy in (("rise_power", "rise_energy"), ("fall_power", "fall_energy")):
                mean = sum(entry[energy] for entry in related) / len(related)
                text.table(name, "power_outputs_1", data.slews, data.loads, mean)
            text.close()
        for entry in entries:
            text.open("timing ()")
            text.string("related_pin", entry["related_pin"])
            text.string("timing_sense", entry["timing_sense"])
            text.string("timing_type", "combinational")
            if entry["when"] is not None:
                text.string("when", entry["when"])
                text.string("sdf_cond", entry["when"])
            for name in DELAY_TABLES:
                text.table(name, "del_1_7_7", data.slews, data.loads, entry[name])
            text.close()
        text.close()
    text.close()


def build(paths, corner_name, cells_dir="cells", lef_dir="lef") -> str:
    if not paths:
        raise LibertyError("no JSON files given")
    cells, corner = [], None
    for path in paths:
        data, cell_corner = load_cell(path, corner_name, cells_dir, lef_dir)
        if corner is not None and cell_corner != corner:
            raise LibertyError(f"{path}: corner {cell_corner} differs from {corner} of {cells[0].source}")
        if any(data.name == other.name for other in cells):
            raise LibertyError(f"{path}: cell {data.name} is given twice")
        corner = cell_corner
        cells.append(data)
    text = Text()
    header(text, corner, [data.source for data in cells])
    for data in cells:
        cell_group(text, data)
    text.close()
    return "\n".join(text.lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.liberty",
                                     description="Liberty library of our cells at one corner")
    parser.add_argument("json", nargs="+", help="characterisation files (build/char/CORNER/CELL.json)")
    parser.add_argument("--corner", required=True, help="corner name that every file must carry")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--lef-dir", default="build/lef", help="folder with CELL.lef (default build/lef)")
    parser.add_argument("--cells-dir", default="cells", help="folder with CELL.cdl (default cells)")
    arguments = parser.parse_args(argv)

    try:
        text = build(arguments.json, arguments.corner, arguments.cells_dir, arguments.lef_dir)
    except LibertyError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    replace_atomically(arguments.out, lambda temporary: Path(temporary).write_text(text, encoding="utf-8"))
    print(f"wrote {arguments.out} with {', '.join(Path(path).stem for path in arguments.json)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
