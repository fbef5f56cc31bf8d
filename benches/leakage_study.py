"""Leakage of every input state and the worst arc of our cells, the kit's and the kit's compositions, at each corner."""

from __future__ import annotations

import argparse
import json
import os
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy
from liberty.parser import parse_liberty
from liberty.types import EscapedString

import leakage
import versus_kit
from sameheightsynth import characterise, function

ROOT = Path(__file__).resolve().parents[1]
GENERATOR = "benches/leakage_study.py"
COMMAND = "make leakage-study"
CONFIG = Path("signoff/cells.toml")
SLEEP_STATES = Path("study/sleep_states.toml")
CANDIDATES = Path("study/candidates.toml")
REPORT = Path("doc/leakage.md")
# the block's sleep leakage, written by `make block-sleep` (sameheightsynth/block_sleep.py)
BLOCK_SUMMARY = Path("build/reports/block_sleep.md")
OUT = Path("build/study")

KIT_PREFIX = versus_kit.KIT_PREFIX
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
LIBRARY = ("sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1")

# our cells beside the kit's cell of the same function, where the kit has one
COUNTERPARTS = {"sa_xor2_1": "sky130_fd_sc_hd__xor2_1", "sa_xnor2_1": "sky130_fd_sc_hd__xnor2_1"}
# The kit cell whose Liberty gives each pair its input slew and load. Every input of sa_eq2_1 and
# sa_cmpgt_1 drives an XOR structure, so they take the point of the kit's xnor2_1.
REFERENCE_CELLS = {"sa_xor2_1": "sky130_fd_sc_hd__xor2_1", "sa_xnor2_1": "sky130_fd_sc_hd__xnor2_1",
                   "sa_eq2_1": "sky130_fd_sc_hd__xnor2_1", "sa_cmpgt_1": "sky130_fd_sc_hd__xnor2_1"}
# kit cells that no cell of ours matches yet
ALONE = ("sky130_fd_sc_hd__xor3_1",)

# the reference point, from the kit's Liberty at this corner
REFERENCE_CORNER = "tt"
TARGET_SLEW = 0.1e-9
REFERENCE_INPUTS = 4

# cells that the flow's sky130hd platform keeps from synthesis, and the kit's tie cells
DONT_USE = ("sky130_fd_sc_hd__probe*", "sky130_fd_sc_hd__lpflow_*")
TIE_CELLS = {"sky130_fd_sc_hd__conb_1": {"HI": "VPWR", "LO": "VGND"}}

WORKERS = 2
TOLERANCE = 1e-6


class StudyError(Exception):
    pass


# kit Liberty

def liberty_text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


def kit_liberty_path(corner):
    """The kit's Liberty at a corner's own conditions, such as sky130_fd_sc_hd__ss_100C_1v60.lib."""
    volts = f"{corner.vdd:.2f}".replace(".", "v")
    name = f"sky130_fd_sc_hd__{corner.process}_{corner.temp:03.0f}C_{volts}.lib"
    return versus_kit.pdk_root() / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / name


@dataclass(frozen=True)
class Table:
    slews: tuple     # s
    loads: tuple     # F
    values: tuple    # s, one row for each slew


@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    output: str
    rise: Table
    fall: Table


@dataclass(frozen=True)
class KitCell:
    name: str
    inputs: dict        # pin -> capacitance (F)
    functions: dict     # output -> sympy expression
    arcs: tuple

    @property
    def slews(self):
        found = {table.slews for arc in self.arcs for table in (arc.rise, arc.fall)}
        if len(found) != 1:
            raise StudyError(f"{self.name}: its delay tables have {len(found)} different slew indices, not 1")
        return found.pop()


def read_kit_liberty(path, corner=None):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"kit Liberty {path} is missing")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:      # the parser raises lark's own errors
        raise StudyError(f"liberty-parser cannot read {path} ({type(error).__name__}: {str(error)[:200]})") from None
    if liberty_text(library.get("time_unit")) != "1ns":
        raise StudyError(f"{path}: time_unit {library.get('time_unit')} is not 1ns")
    unit = library.get("capacitive_load_unit")
    if not (isinstance(unit, list) and len(unit) == 2 and float(unit[0]) == 1.0 and liberty_text(unit[1]) == "pf"):
        raise StudyError(f"{path}: capacitive_load_unit {unit} is not (1, pf)")
    if corner is not None:
        voltage, temperature = float(library.get("nom_voltage")), float(library.get("nom_temperature"))
        if abs(voltage - corner.vdd) > TOLERANCE or abs(temperature - corner.temp) > TOLERANCE:
            raise StudyError(f"{path} is at {voltage:g} V and {temperature:g} C, "
                             f"not at corner {corner.name}'s {corner.vdd:g} V and {corner.temp:g} C")
    return library


def table_of(group, where):
    try:
        slews = group.get_array("index_1")
        loads = group.get_array("index_2")
        values = group.get_array("values")
    except Exception as error:
        raise StudyError(f"{where}: cannot read the table ({error})") from None
    if slews.shape[0] != 1 or loads.shape[0] != 1 or values.shape != (slews.shape[1], loads.shape[1]):
        raise StudyError(f"{where}: table of shape {values.shape} does not match its indices")
    return Table(tuple(float(value) * 1e-9 for value in slews[0]), tuple(float(value) * 1e-12 for value in loads[0]),
                 tuple(tuple(float(value) * 1e-9 for value in row) for row in values))


def kit_cell(library, name, path):
    groups = library.get_groups("cell", name)
    if len(groups) != 1:
        raise StudyError(f"{path} holds {len(groups)} cells named {name}, not 1")
    inputs, functions, arcs = {}, {}, []
    for pin in groups[0].get_groups("pin"):
        pin_name = liberty_text(pin.args[0])
        direction = liberty_text(pin.get("direction"))
        if direction == "input":
            inputs[pin_name] = float(pin.get("capacitance")) * 1e-12
        elif direction == "output":
            if pin.get("function") is None:
                raise StudyError(f"{path}: output {pin_name} of {name} has no function")
            functions[pin_name] = pin.get_boolean_function("function")
            for timing in pin.get_groups("timing"):
                related = liberty_text(timing.get("related_pin"))
                where = f"{path} cell {name} pin {pin_name} from {related}"
                tables = {kind: timing.get_groups(kind) for kind in ("cell_rise", "cell_fall")}
                if any(len(found) != 1 for found in tables.values()):
                    raise StudyError(f"{where}: needs one cell_rise and one cell_fall table")
                arcs.append(Arc(related, liberty_text(timing.get("timing_sense")), pin_name,
                                table_of(tables["cell_rise"][0], where), table_of(tables["cell_fall"][0], where)))
    if not inputs or not functions:
        raise StudyError(f"{path}: {name} needs inputs and an output with a function")
    return KitCell(name, inputs, functions, tuple(arcs))


def evaluate(expression, levels):
    """The bit that a Liberty function gives for the pins' levels, every pin it reads being given."""
    symbols = {symbol: bool(levels[symbol.name]) for symbol in expression.free_symbols}
    return int(bool(expression.subs(symbols)))


def liberty_delay(table, slew, load, where):
    """Table value at a slew and load inside its indices, linear in load and then in slew."""
    if not table.slews[0] <= slew <= table.slews[-1]:
        raise StudyError(f"{where}: slew {slew * 1e9:.4g} ns is outside the table")
    if not table.loads[0] <= load <= table.loads[-1]:
        raise StudyError(f"{where}: load {load * 1e15:.4g} fF is outside the table")
    by_slew = [numpy.interp(load, table.loads, row) for row in table.values]
    return float(numpy.interp(slew, table.slews, by_slew))


def liberty_worst(cell, slew, load):
    """The largest cell_rise or cell_fall over every timing group of the kit cell, in s."""
    return max(liberty_delay(table, slew, load, f"{cell.name} {arc.pin} to {arc.output}")
               for arc in cell.arcs for table in (arc.rise, arc.fall))


@dataclass(frozen=True)
class Reference:
    cell: str        # the kit cell that gives the point
    slew: float      # 20% to 80% (s)
    load: float      # F

    @property
    def ramp(self):
        """A straight ramp crosses 20% to 80% in 0.6 of its length."""
        return self.slew / characterise.SLEW_SHARE


def reference_point(cell):
    slew = min(cell.slews, key=lambda value: abs(value - TARGET_SLEW))
    return Reference(cell.name, slew, REFERENCE_INPUTS * max(cell.inputs.values()))


# sleep states and candidates

def bits_label(bits):
    return "".join(str(bit) for bit in bits)


def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StudyError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"{path} cannot be read ({error})") from None


def read_state(entry, inputs, where):
    if not isinstance(entry, dict):
        raise StudyError(f"{where}: a state must be a table of input = bit")
    unknown = sorted(set(entry) - set(inputs))
    if unknown:
        raise StudyError(f"{where}: {' '.join(unknown)} is not an input (inputs: {' '.join(inputs)})")
    missing = [pin for pin in inputs if pin not in entry]
    if missing:
        raise StudyError(f"{where}: the state gives no level for {' '.join(missing)}")
    for pin in inputs:
        value = entry[pin]
        if isinstance(value, bool) or value not in (0, 1):
            raise StudyError(f"{where}: {pin} = {value!r} is not 0 or 1")
    return tuple(entry[pin] for pin in inputs)


def read_sleep_states(path, functions):
    """{cell: [bits, ...]} for every cell of the library, bits in the cell's input order."""
    data = read_toml(path)
    unknown = sorted(set(data) - set(functions))
    if unknown:
        raise StudyError(f"{path}: {' '.join(unknown)} is not a cell of the study")
    found = {}
    for cell, cell_function in functions.items():
        entry = data.get(cell)
        if not isinstance(entry, dict) or not isinstance(entry.get("states"), list) or not entry["states"]:
            raise StudyError(f"{path}: [{cell}] needs a list of states")
        extra = sorted(set(entry) - {"states"})
        if extra:
            raise StudyError(f"{path}: [{cell}] has the unknown key {extra[0]}")
        states = []
        for number, state in enumerate(entry["states"], 1):
            bits = read_state(state, cell_function.inputs, f"{path} [{cell}] state {number}")
            if bits in states:
                raise StudyError(f"{path} [{cell}] state {number}: {bits_label(bits)} is listed twice")
            states.append(bits)
        found[cell] = states
    return found


@dataclass(frozen=True)
class Candidate:
    cell: str
    name: str
    cdl: Path
    about: str

    @property
    def folder(self):
        return OUT / "candidates" / self.name


def truth_table(cell_function):
    return {tuple(state[pin] for pin in cell_function.inputs):
            {output: cell_function.value(output, state) for output in cell_function.outputs}
            for state in cell_function.states()}


def read_candidates(path, functions, root=ROOT):
    data = read_toml(path)
    extra = sorted(set(data) - {"candidate"})
    if extra:
        raise StudyError(f"{path}: unknown key {extra[0]}")
    entries = data.get("candidate", [])
    if not isinstance(entries, list):
        raise StudyError(f"{path}: candidate must be a list of tables")
    found = []
    for number, entry in enumerate(entries, 1):
        where = f"{path} candidate {number}"
        if not isinstance(entry, dict) or sorted(entry) != ["about", "cdl", "cell", "name"]:
            raise StudyError(f"{where}: needs exactly cell, name, cdl and about")
        if not all(isinstance(value, str) and value.strip() for value in entry.values()):
            raise StudyError(f"{where}: cell, name, cdl and about must be words")
        cell, name = entry["cell"], entry["name"]
        if cell not in functions:
            raise StudyError(f"{where}: {cell} is not a cell of the study")
        if name in functions or name.startswith(KIT_PREFIX) or name in [other.name for other in found]:
            raise StudyError(f"{where}: the name {name} is taken")
        cdl = Path(entry["cdl"])
        try:
            own = function.read(root / cdl, name)
        except function.FunctionError as error:
            raise StudyError(f"{where}: {error}") from None
        if own.inputs != functions[cell].inputs or list(own.outputs) != list(functions[cell].outputs):
            raise StudyError(f"{where}: {name} has the pins {' '.join(own.inputs)} / {' '.join(own.outputs)}, "
                             f"not those of {cell}")
        if truth_table(own) != truth_table(functions[cell]):
            raise StudyError(f"{where}: {name} does not have the function of {cell}")
        found.append(Candidate(cell, name, cdl, entry["about"].strip()))
    return found


# tools

def run_tool(command, log, cwd=ROOT):
    if shutil.which(command[0]) is None and not Path(command[0]).is_file():
        raise StudyError(f"{command[0]} is not on the PATH")
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as output:
        done = subprocess.run(command, cwd=cwd, stdout=output, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise StudyError(f"{' '.join(str(word) for word in command)} exited with {done.returncode} (see {log})")


def extraction_config(cells, layout, schematic, lef, parasitics, about):
    return (f"# {about}, written by {GENERATOR}\n"
            'kind = "cells"\nkit = "sky130"\n\n[library]\n'
            f"cells = [{', '.join(json.dumps(cell) for cell in cells)}]\n"
            f'layout = "{layout}"\nschematic = "{schematic}"\nlef = ["{lef}"]\nparasitics = "{parasitics}"\n')


def extract(config_text, config, cells, folder, log_folder):
    """signoff extract on a configuration of our own, into folder/CELL.spice."""
    config = Path(config)
    config.parent.mkdir(parents=True, exist_ok=True)
    config.write_text(config_text)
    run_tool(["signoff", "extract", str(config), *cells, "--to", str(folder), "--out", str(log_folder),
              "-j", str(WORKERS)], Path(log_folder).with_suffix(".log"))
    for cell in cells:
        if not (Path(folder) / f"{cell}.spice").is_file():
            raise StudyError(f"signoff extract wrote no {Path(folder) / f'{cell}.spice'}")


def build_candidate(candidate):
    folder = candidate.folder
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in ("strength.json", "gate_capacitance.json"):
        source = Path("build") / name
        if not source.is_file():
            raise StudyError(f"{source} is missing (make strength gate-capacitance)")
        shutil.copy(source, folder / name)
    run_tool([sys.executable, "-m", "sameheightsynth.cli", "build", str(candidate.cdl), "--out", str(folder)],
             folder / "build.log")
    for parasitics in ("rc", "c"):
        config_text = extraction_config([candidate.name], f"{folder}/gds/{{cell}}.gds", str(candidate.cdl),
                                    f"{folder}/lef/{{cell}}.lef", parasitics,
                                    f"candidate {candidate.name} of {candidate.cell}, extracted with {parasitics}")
        extract(config_text, folder / f"{parasitics}.toml", [candidate.name], folder / f"extracted_{parasitics}",
                folder / f"signoff_{parasitics}")


# kit compositions

@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict       # pin -> net


@dataclass(frozen=True)
class Composition:
    name: str
    cell: str
    inputs: tuple
    outputs: tuple
    instances: tuple
    ties: tuple = ()     # tie cells left out, their outputs put on the rails

    @property
    def ports(self):
        return (*self.inputs, *SUPPLIES, *self.outputs)

    @property
    def kit_cells(self):
        return sorted({instance.cell for instance in self.instances})


def composition_name(cell):
    return f"kit_{cell}"


def composition_verilog(name, cell_function):
    lines = [f"// {cell_function.cell} for synthesis on the kit's cells, written by {GENERATOR}",
             f"module {name} ({', '.join((*cell_function.inputs, *cell_function.outputs))});"]
    lines += [f"    input {pin};" for pin in cell_function.inputs]
    lines += [f"    output {pin};" for pin in cell_function.outputs]
    lines += [f"    assign {output} = {function.verilog(node)};" for output, node in cell_function.outputs.items()]
    return "\n".join(lines + ["endmodule", ""])


def synthesis_script(name, verilog, liberty, mapped):
    dont_use = " ".join(f"-dont_use {pattern}" for pattern in DONT_USE)
    return "\n".join([f"read_verilog {verilog}",
                      f"synth -flatten -top {name}",
                      f"dfflibmap -liberty {liberty}",
                      f"abc -liberty {liberty} {dont_use}",
                      "opt_clean -purge",
                      "rename -enumerate",
                      f"write_verilog -noattr {mapped}.v",
                      f"write_json {mapped}.json", ""])


def compose(cell_function, folder, liberty):
    """Map the cell's function onto the kit's cells with Yosys and ABC and read the mapped netlist."""
    name = composition_name(cell_function.cell)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    verilog = folder / f"{name}.v"
    verilog.write_text(composition_verilog(name, cell_function))
    script = folder / f"{name}.ys"
    script.write_text(synthesis_script(name, verilog, liberty, folder / f"{name}_mapped"))
    run_tool(["yosys", "-q", "-s", str(script)], folder / f"{name}.yosys.log")
    return read_mapped(folder / f"{name}_mapped.json", name, cell_function)


def read_mapped(path, name, cell_function):
    """The composition in Yosys's JSON netlist. Constant bits go to the rails, as do tie cells' outputs."""
    try:
        module = json.loads(Path(path).read_text())["modules"][name]
    except FileNotFoundError:
        raise StudyError(f"mapped netlist {path} is missing") from None
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise StudyError(f"{path} holds no readable module {name} ({error})") from None
    inputs, outputs = tuple(cell_function.inputs), tuple(cell_function.outputs)
    ports = module.get("ports", {})
    wanted = {**{pin: "input" for pin in inputs}, **{pin: "output" for pin in outputs}}
    if {pin: entry.get("direction") for pin, entry in ports.items()} != wanted:
        raise StudyError(f"{path}: the ports of {name} are not the inputs {' '.join(inputs)} "
                         f"and outputs {' '.join(outputs)}")
    nets = {}
    for pin, entry in ports.items():
        if len(entry.get("bits", [])) != 1:
            raise StudyError(f"{path}: port {pin} of {name} is not one bit")
        bit = entry["bits"][0]
        if bit in nets:
            raise StudyError(f"{path}: {pin} of {name} is wired straight to {nets[bit]}")
        nets[bit] = pin

    cells = module.get("cells", {})
    ties, rails = [], {}
    for instance, entry in cells.items():
        if entry.get("type") in TIE_CELLS:
            ties.append(instance)
            for pin, rail in TIE_CELLS[entry["type"]].items():
                for bit in entry.get("connections", {}).get(pin, []):
                    rails[bit] = rail

    def net(bit, where):
        if bit in ("0", "1"):
            return "VGND" if bit == "0" else "VPWR"
        if not isinstance(bit, int):
            raise StudyError(f"{path}: {where} is on the bit {bit!r}")
        if bit in rails:
            if bit in nets:
                raise StudyError(f"{path}: port {nets[bit]} of {name} is tied to a rail")
            return rails[bit]
        return nets.get(bit, f"n{bit}")

    instances = []
    for instance, entry in cells.items():
        if instance in ties:
            continue
        kind = entry.get("type", "")
        if not kind.startswith(KIT_PREFIX):
            raise StudyError(f"{path}: instance {instance} is a {kind}, not a kit cell")
        pins = {}
        for pin, bits in entry.get("connections", {}).items():
            if len(bits) != 1:
                raise StudyError(f"{path}: pin {pin} of {instance} is not one bit")
            pins[pin] = net(bits[0], f"pin {pin} of {instance}")
        instances.append(Instance(instance, kind, pins))
    if not instances:
        raise StudyError(f"{path}: {name} has no instance")
    driven = {net for instance in instances for pin, net in instance.pins.items()}
    undriven = [pin for pin in outputs if pin not in driven]
    if undriven:
        raise StudyError(f"{path}: output {' '.join(undriven)} of {name} is not wired to any instance")
    return Composition(name, cell_function.cell, inputs, outputs, tuple(instances), tuple(ties))


def composition_subckt(composition, kit_ports):
    """The composition as a subcircuit of the kit's cells, each instance's ports in its own netlist's order."""
    lines = [f"* {composition.name}: {composition.cell} on the kit's cells as Yosys and ABC mapped it",
             f".subckt {composition.name} {' '.join(composition.ports)}"]
    for number, instance in enumerate(composition.instances, 1):
        ports = kit_ports[instance.cell]
        unknown = sorted(set(instance.pins) - set(ports))
        if unknown:
            raise StudyError(f"{composition.name}: {instance.cell} has no pin {unknown[0]}")
        nets = []
        for port in ports:
            if port in SUPPLIES:
                nets.append(port)
            elif port in instance.pins:
                nets.append(instance.pins[port])
            else:
                raise StudyError(f"{composition.name}: pin {port} of {instance.name} ({instance.cell}) is not wired")
        lines.append(f"X{number} {' '.join(nets)} {instance.cell}")
    return "\n".join(lines + [f".ends {composition.name}", ""])


def instance_states(composition, kit_cells, bits):
    """{instance: {input pin: bit}} with the composition's inputs at the given bits, by the kit's functions."""
    levels = dict(zip(composition.inputs, bits), VGND=0, VPWR=1)
    found, pending = {}, list(composition.instances)
    while pending:
        ready = [instance for instance in pending
                 if all(instance.pins[pin] in levels for pin in kit_cells[instance.cell].inputs)]
        if not ready:
            raise StudyError(f"{composition.name}: {pending[0].name} waits on a net that nothing drives")
        for instance in ready:
            kit = kit_cells[instance.cell]
            state = {pin: levels[instance.pins[pin]] for pin in kit.inputs}
            found[instance.name] = state
            for output, expression in kit.functions.items():
                levels[instance.pins[output]] = evaluate(expression, state)
            pending.remove(instance)
    return found


# subjects

@dataclass(frozen=True)
class Subject:
    """One netlist as measured: the cell for the decks, the files that define it and its truth table."""
    cell: versus_kit.Cell
    files: tuple
    truth: dict
    extraction: str      # "rc" or "c"

    @property
    def name(self):
        return self.cell.name


def read_subject(name, netlist, truth, extraction, schematic=None):
    """The subject on a netlist. A kit cell is read with no truth table, which its Liberty gives afterwards."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise StudyError(f"{name}: netlist {netlist} is missing")
    try:
        cell = versus_kit.read_cell(name, ROOT, netlist, schematic)
    except versus_kit.BenchError as error:
        raise StudyError(str(error)) from None
    if truth is not None and (len(truth) != 2 ** len(cell.inputs)
                              or any(len(bits) != len(cell.inputs) for bits in truth)):
        raise StudyError(f"{name}: the truth table does not cover the inputs {' '.join(cell.inputs)}")
    return Subject(cell, (cell.netlist,), truth, extraction)


def composition_subject(composition, folder, kit_netlists, truth):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = []
    for kit in composition.kit_cells:
        path = Path(kit_netlists[kit]).resolve()
        if not path.is_file():
            raise StudyError(f"{composition.name}: netlist {path} of {kit} is missing")
        files.append(path)
    ports = {kit: versus_kit.subckt_ports(kit, Path(kit_netlists[kit])) for kit in composition.kit_cells}
    body = folder / f"{composition.name}.subckt.spice"
    body.write_text(composition_subckt(composition, ports))
    closure = folder / f"{composition.name}.spice"
    closure.write_text("".join(f".include {path}\n" for path in (*files, body)))
    cell = versus_kit.Cell(composition.name, closure, composition.ports, composition.inputs, composition.outputs)
    return Subject(cell, (*files, body), truth, "c")


def kit_truth(kit, inputs):
    """The kit cell's truth table over the given input order, from its Liberty functions."""
    if sorted(kit.inputs) != sorted(inputs):
        raise StudyError(f"{kit.name}: Liberty inputs {' '.join(kit.inputs)} differ from {' '.join(inputs)}")
    table = {}
    for bits in numpy.ndindex(*(2,) * len(inputs)):
        levels = dict(zip(inputs, bits))
        table[tuple(int(bit) for bit in bits)] = {output: evaluate(expression, levels)
                                                  for output, expression in kit.functions.items()}
    return table


# leakage, one deck a corner with VPWR at 0 V and VGND at -vdd, as benches/leakage.py and the characteriser run it

def leakage_deck(subjects, folder, corner, options):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    names = [subject.name for subject in subjects]
    if len(set(names)) != len(names):
        raise StudyError(f"a subcircuit name is given twice in one leakage deck: {' '.join(names)}")
    files = list(dict.fromkeys(path for subject in subjects for path in subject.files))
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f".include {path}\n" for path in files))
    header = folder / "header.spice"
    header.write_text(versus_kit.header_text(options, conditions_of(corner)))
    cells = [leakage_cell(subject) for subject in subjects]
    return cells, leakage.deck_text(cells, header, netlist, corner.vdd, corner.name)


def leakage_cell(subject):
    return leakage.Cell(subject.name, subject.cell.ports, subject.cell.inputs, {})


def leakage_values(cells, printed, corner):
    """{cell: {bits: W}} in each cell's input order. A missing, repeated or unreadable value fails."""
    try:
        found = leakage.simulated_leakage(cells, printed, corner.vdd, corner.temp)
    except leakage.BenchError as error:
        raise StudyError(f"leakage at {corner.name}: {error}") from None
    return {cell.name: {tuple(dict(state)[pin] for pin in cell.inputs): watts
                        for state, watts in found[cell.name].items()}
            for cell in cells}


def measure_leakage(subjects, folder, corner, options):
    cells, deck = leakage_deck(subjects, folder, corner, options)
    try:
        printed = leakage.run_ngspice(deck, Path(folder).resolve())
    except leakage.BenchError as error:
        raise StudyError(f"leakage at {corner.name}: {error}") from None
    return leakage_values(cells, printed, corner)


# arcs, on the decks of benches/versus_kit.py at the corner's supply and the reference slew and load

def conditions_of(corner, ramp=versus_kit.RAMP):
    return versus_kit.Conditions(corner.process, corner.vdd, corner.temp, ramp)


def arc_deck(cell, header, conditions, load, only=None):
    """Every input state's operating point, then both edges of each (pin, side) that the deck finds
    sensitising, or of those in only."""
    lines = []
    for state in versus_kit.states(cell.inputs):
        lines += versus_kit.dc_lines(cell, state, conditions)
    for pin in cell.inputs:
        for side in versus_kit.sides(cell, pin):
            if only is None or (pin, versus_kit.state_key(side)) in only:
                lines += versus_kit.arc_lines(cell, pin, side, 1, versus_kit.number(load), conditions)
    return versus_kit.circuit_text(cell, header, conditions) + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def arc_results(subject, printed, conditions, load, only=None):
    cell = subject.cell
    check_temperature(cell.name, printed, conditions.temperature)
    try:
        values = versus_kit.parse_output(cell.name, printed)
        logic, dc_leakage = versus_kit.dc_figures(cell, values, conditions)
    except versus_kit.BenchError as error:
        raise StudyError(str(error)) from None
    for bits, outputs in subject.truth.items():
        key = versus_kit.state_key(dict(zip(cell.inputs, bits)))
        if logic[key] != outputs:
            raise StudyError(f"{cell.name}: outputs {logic[key]} at {bits_label(bits)} differ from "
                             f"the function's {outputs}")
    try:
        arcs = versus_kit.arcs_of(cell, logic)
    except versus_kit.BenchError as error:
        raise StudyError(str(error)) from None
    if only is not None:
        arcs = [arc for arc in arcs if (arc[0], versus_kit.state_key(arc[1])) in only]
    try:
        versus_kit.check_names(cell, versus_kit.expected_names(cell, arcs, indices=(1,), capacitance=False), values)
    except versus_kit.BenchError as error:
        raise StudyError(str(error)) from None
    figures = []
    for pin, side, output in arcs:
        applied = values[f"{versus_kit.arc_prefix(pin, side, 1)}_load_{output.lower()}"]
        if abs(applied - load) > 1e-4 * load:
            raise StudyError(f"{cell.name}: the load was {applied:.6g} F in the deck, not {load:.6g} F")
        try:
            figures += versus_kit.arc_figures(cell, values, logic, dc_leakage, pin, side, output, 1, conditions,
                                              f"{load * 1e15:.2f} fF")
        except versus_kit.BenchError as error:
            raise StudyError(str(error)) from None
    if not figures:
        raise StudyError(f"{cell.name}: no arc was measured")
    slowest = versus_kit.worst(figures)
    return {"worst_ps": slowest["delay_ps"], "worst_arc": versus_kit.arc_name(slowest), "arcs": figures}


def check_temperature(name, printed, temperature):
    found = [float(value) for value in leakage.ANALYSIS.findall(printed)]
    if not found:
        raise StudyError(f"{name}: ngspice reported no analysis temperature")
    if any(abs(value - temperature) > TOLERANCE for value in found):
        raise StudyError(f"{name}: ngspice ran at {found[0]:g} C, not at {temperature:g} C")


def measure_arcs(subject, folder, corner, options, reference, only=None):
    conditions = conditions_of(corner, reference.ramp)
    folder = Path(folder).resolve()
    deck = arc_deck(subject.cell, folder / "header.spice", conditions, reference.load, only)
    try:
        printed = versus_kit.run_ngspice(subject.name, deck, folder, options, conditions)
    except versus_kit.BenchError as error:
        raise StudyError(str(error)) from None
    return arc_results(subject, printed, conditions, reference.load, only)


# picks

def worst_sleep(values, sleep, name):
    """(bits, W) of the sleep state that leaks most, the first one on a tie."""
    missing = [bits for bits in sleep if bits not in values]
    if missing:
        raise StudyError(f"{name}: no leakage for the sleep state {bits_label(missing[0])}")
    chosen = max(sleep, key=lambda bits: values[bits])
    return chosen, values[chosen]


def least_state(values):
    """(bits, W) of the state that leaks least, the first one on a tie."""
    if not values:
        raise StudyError("no states to pick from")
    chosen = min(values, key=values.get)
    return chosen, values[chosen]


def mean(values):
    if not values:
        raise StudyError("no states to average")
    return sum(values.values()) / len(values)


def reorder(values, inputs, order):
    """{bits: W} over one input order, given over another order of the same pins."""
    if sorted(inputs) != sorted(order):
        raise StudyError(f"inputs {' '.join(inputs)} and {' '.join(order)} differ")
    return {tuple(dict(zip(inputs, bits))[pin] for pin in order): watts for bits, watts in values.items()}


# the run

def run_record(root=ROOT):
    def git(*arguments):
        done = subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True)
        if done.returncode != 0:
            raise StudyError(f"git {' '.join(arguments)} failed: {done.stderr.strip()}")
        return done.stdout.strip()
    return {"commit": git("rev-parse", "--short", "HEAD"), "clean": git("status", "--porcelain") == ""}


@dataclass
class Study:
    corners: list
    functions: dict
    sleep: dict
    candidates: list
    compositions: dict
    references: dict                 # our cell or a kit cell alone -> Reference
    subjects: dict = field(default_factory=dict)
    leakage: dict = field(default_factory=dict)      # corner -> subckt -> bits -> W
    arcs: dict = field(default_factory=dict)         # corner -> subject key -> result
    liberty: dict = field(default_factory=dict)      # corner -> kit cell -> s


def plan():
    corners = list(characterise.corners(CONFIG).values())
    by_name = {corner.name: corner for corner in corners}
    if REFERENCE_CORNER not in by_name:
        raise StudyError(f"{CONFIG} has no corner {REFERENCE_CORNER} for the reference point")
    functions = {}
    for cell in LIBRARY:
        try:
            functions[cell] = function.read(Path("cells") / f"{cell}.cdl", cell)
        except function.FunctionError as error:
            raise StudyError(str(error)) from None
    sleep = read_sleep_states(SLEEP_STATES, functions)
    candidates = read_candidates(CANDIDATES, functions)

    reference_liberty = kit_liberty_path(by_name[REFERENCE_CORNER])
    compositions = {cell: compose(functions[cell], OUT / "compose", reference_liberty)
                    for cell in LIBRARY if cell not in COUNTERPARTS}
    kit_names = sorted({*COUNTERPARTS.values(), *ALONE, *REFERENCE_CELLS.values(),
                        *(kit for composition in compositions.values() for kit in composition.kit_cells)})
    kit = {}
    for corner in corners:
        path = kit_liberty_path(corner)
        library = read_kit_liberty(path, corner)
        kit[corner.name] = {name: kit_cell(library, name, path) for name in kit_names}
    reference_kit = kit[REFERENCE_CORNER]
    references = {cell: reference_point(reference_kit[REFERENCE_CELLS[cell]]) for cell in LIBRARY}
    references.update({name: reference_point(reference_kit[name]) for name in ALONE})
    study = Study(corners, functions, sleep, candidates, compositions, references)

    # our cells with capacitance only beside the kit's, in a configuration of our own
    extract(extraction_config(LIBRARY, "build/gds/{cell}.gds", "cells/{cell}.cdl", "build/lef/{cell}.lef", "c",
                              "our cells with capacitance only, as signoff extract writes the kit's"),
            OUT / "library_c.toml", [*LIBRARY, *kit_names], OUT / "extracted_c", OUT / "signoff_c")
    for candidate in candidates:
        build_candidate(candidate)

    subjects = study.subjects
    for cell in LIBRARY:
        truth = truth_table(functions[cell])
        subjects[("ours", cell, "rc")] = read_subject(cell, Path("build/extracted") / f"{cell}.spice", truth, "rc")
        subjects[("ours", cell, "c")] = read_subject(cell, OUT / "extracted_c" / f"{cell}.spice", truth, "c")
        if cell in COUNTERPARTS:
            name = COUNTERPARTS[cell]
            subject = kit_subject(name, reference_kit[name])
            if sorted(subject.cell.inputs) != sorted(functions[cell].inputs):
                raise StudyError(f"{name} has the inputs {' '.join(subject.cell.inputs)}, not those of {cell}")
            if reorder(subject.truth, subject.cell.inputs, functions[cell].inputs) != truth:
                raise StudyError(f"{name} does not have the function of {cell}")
            subjects[("kit", cell, "c")] = subject
        else:
            kit_netlists = {name: OUT / "extracted_c" / f"{name}.spice" for name in compositions[cell].kit_cells}
            subjects[("kit", cell, "c")] = composition_subject(compositions[cell], OUT / "compose", kit_netlists,
                                                               truth)
    for name in ALONE:
        subjects[("alone", name, "c")] = kit_subject(name, reference_kit[name])
    for candidate in candidates:
        truth = truth_table(functions[candidate.cell])
        for extraction in ("rc", "c"):
            netlist = candidate.folder / f"extracted_{extraction}" / f"{candidate.name}.spice"
            subjects[("candidate", candidate.name, extraction)] = read_subject(
                candidate.name, netlist, truth, extraction, ROOT / candidate.cdl)
    study.liberty = {corner.name: {name: liberty_worst(kit[corner.name][name], reference.slew, reference.load)
                                   for name, reference in kit_references(study).items()}
                     for corner in corners}
    return study


def kit_subject(name, kit):
    subject = read_subject(name, OUT / "extracted_c" / f"{name}.spice", None, "c")
    return Subject(subject.cell, subject.files, kit_truth(kit, subject.cell.inputs), "c")


def kit_references(study):
    """The reference point of each kit cell that stands alone or beside ours."""
    found = {COUNTERPARTS[cell]: study.references[cell] for cell in LIBRARY if cell in COUNTERPARTS}
    found.update({name: study.references[name] for name in ALONE})
    return found


def reference_of(study, key):
    role, name, _ = key
    if role == "candidate":
        return study.references[next(candidate.cell for candidate in study.candidates if candidate.name == name)]
    return study.references[name]


def measure(study, options):
    leakage_subjects = [subject for key, subject in study.subjects.items()
                        if key[2] == "rc" or key[0] in ("kit", "alone")]
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for corner in study.corners:
            jobs[("leakage", corner.name)] = pool.submit(measure_leakage, leakage_subjects,
                                                         OUT / corner.name / "leakage", corner, options)
        # the cells with the most inputs first at both corners, so that the short decks come last
        ordered = sorted(((corner, key, subject) for corner in study.corners
                          for key, subject in study.subjects.items()), key=lambda item: -len(item[2].cell.inputs))
        for corner, key, subject in ordered:
            folder = OUT / corner.name / "arcs" / "_".join(key)
            jobs[("arcs", corner.name, key)] = pool.submit(measure_arcs, subject, folder, corner, options,
                                                           reference_of(study, key))
        failures = []
        for job, future in jobs.items():
            try:
                result = future.result()
            except StudyError as error:
                failures.append(str(error))
                continue
            if job[0] == "leakage":
                study.leakage[job[1]] = result
            else:
                study.arcs.setdefault(job[1], {})[job[2]] = result
    if failures:
        raise StudyError("; ".join(failures))


# figures for the report

def leakage_of(study, corner, key, order):
    """{bits: W} of a subject in the given input order."""
    subject = study.subjects[key]
    return reorder(study.leakage[corner][subject.name], subject.cell.inputs, order)


def summary(study, corner, key, cell):
    order = study.functions[cell].inputs
    values = leakage_of(study, corner, key, order)
    name = study.subjects[key].name
    return {"worst_sleep": worst_sleep(values, study.sleep[cell], name), "least": least_state(values),
            "mean": mean(values)}


def picowatts(watts):
    return f"{watts * 1e12:.4g}"


def with_state(pick):
    bits, watts = pick
    return f"{picowatts(watts)} ({bits_label(bits)})"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def kit_label(study, cell):
    return COUNTERPARTS.get(cell) or f"{composition_name(cell)} (kit composition)"


def timing_line(seconds, workers):
    processes = "one ngspice or extraction process" if workers == 1 else f"{workers} ngspice or extraction processes"
    return f"The study took {seconds:.0f} s with at most {processes} at a time."


def report_text(study, record, seconds):
    run = (f"From the run of {record['commit']}, "
           f"{'a clean tree' if record['clean'] else 'a tree with uncommitted changes'}.")
    corners = study.corners
    lines = [f"Generated by {GENERATOR} (`{COMMAND}`). Rerun the study rather than edit this page.", "",
             "# Leakage study", "",
             "Our cells are drawn for the least leakage in sleep, so this study sets the leakage of every input "
             "state of each cell beside the kit's cell of the same function, at every corner of the limits. "
             "Where the kit has no such cell (sa_eq2_1 and sa_cmpgt_1) the cell stands beside the kit cells that "
             "synthesis would use for its function. The study also gives each cell's worst arc delay, so that "
             "a design that leaks less can be weighed against what it costs in speed.", "",
             "Leakage is taken from an operating point of each input state, as the characteriser takes it: "
             "VPWR and VPB at 0 V, VGND, VNB and the low inputs at minus the supply, and the power being the "
             "supply times the sum of the VPWR and VPB currents. Every deck uses the [spice] options of "
             "signoff/cells.toml. Our cells are measured on the netlists that `signoff extract` writes with "
             "resistors and capacitance (\"rc\"), and the kit's cells on the ones it writes for them, which "
             "carry capacitance only. All the leakage states of a corner run in one ngspice deck.", "",
             "The kit compositions come from Yosys and ABC, mapping the function in the first line of our CDL "
             "onto the kit's tt Liberty, without the probe and lpflow cells that the flow's sky130hd platform "
             "keeps from synthesis. Each composition is simulated as one netlist of the kit's extracted cells, "
             "so a state's figure is the sum of its instances, each in the state that the inputs put it in.", "",
             f"{timing_line(seconds, WORKERS)} {run}", "",
             "## Corners", ""]
    lines += table(["Corner", "Process", "Supply (V)", "Temperature (C)"],
                   [[corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}"] for corner in corners])
    lines += ["", run, "", "## Kit compositions", ""]
    rows = []
    for cell, composition in study.compositions.items():
        counts = {}
        for instance in composition.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        rows.append([cell, composition.name, ", ".join(f"{count} {kit}" for kit, count in counts.items()),
                     ", ".join(composition.ties) or "none"])
    lines += table(["Cell", "Composition", "Instances", "Tie cells left out"], rows)
    lines += ["", f"The mapped netlists are written to {OUT}/compose/ on every run. {run}", ""]

    lines += ["## Leakage by state", "",
              "Each table lists the states in our cell's input order, with the sleep states marked. "
              "Figures are in pW.", ""]
    for cell in LIBRARY:
        order = study.functions[cell].inputs
        lines += [f"### {cell} beside {kit_label(study, cell)}", ""]
        header = [" ".join(order), "Sleep"]
        for corner in corners:
            header += [f"Ours {corner.name}", f"Kit {corner.name}"]
        ours = {corner.name: leakage_of(study, corner.name, ("ours", cell, "rc"), order) for corner in corners}
        kits = {corner.name: leakage_of(study, corner.name, ("kit", cell, "c"), order) for corner in corners}
        rows = []
        for bits in sorted(ours[corners[0].name]):
            row = [bits_label(bits), "sleep" if bits in study.sleep[cell] else ""]
            for corner in corners:
                row += [picowatts(ours[corner.name][bits]), picowatts(kits[corner.name][bits])]
            rows.append(row)
        lines += table(header, rows) + ["", run, ""]
    for name in ALONE:
        subject = study.subjects[("alone", name, "c")]
        lines += [f"### {name}", "",
                  "No cell of ours has this function yet, so the kit cell is listed alone for the three-input "
                  "cells to come.", ""]
        values = {corner.name: study.leakage[corner.name][name] for corner in corners}
        rows = [[bits_label(bits), *(picowatts(values[corner.name][bits]) for corner in corners)]
                for bits in sorted(values[corners[0].name])]
        lines += table([" ".join(subject.cell.inputs), *(corner.name for corner in corners)], rows) + ["", run, ""]

    lines += ["## Worst sleep state, least state and mean", "",
              "The worst sleep state is the sleep state that leaks most, and the kit's is taken over the same "
              "states. The least state and the mean are over every input state. Figures are in pW, with the "
              "state in our input order.", ""]
    rows = []
    for cell in LIBRARY:
        for corner in corners:
            ours = summary(study, corner.name, ("ours", cell, "rc"), cell)
            kit = summary(study, corner.name, ("kit", cell, "c"), cell)
            rows.append([cell, corner.name, with_state(ours["worst_sleep"]), with_state(kit["worst_sleep"]),
                         with_state(ours["least"]), with_state(kit["least"]),
                         picowatts(ours["mean"]), picowatts(kit["mean"])])
    lines += table(["Cell", "Corner", "Worst sleep, ours", "Worst sleep, kit", "Least, ours", "Least, kit",
                    "Mean, ours", "Mean, kit"], rows)
    rows = []
    for name in ALONE:
        for corner in corners:
            values = study.leakage[corner.name][name]
            worst = max(values, key=values.get)
            rows.append([name, corner.name, with_state((worst, values[worst])), with_state(least_state(values)),
                         picowatts(mean(values))])
    lines += ["", run, "", "The kit cell alone has no sleep state of ours, so its largest state stands in.", ""]
    lines += table(["Kit cell", "Corner", "Largest", "Least", "Mean"], rows) + ["", run, ""]

    lines += ["## Worst arc", "",
              "Each pair is timed at one input slew and load, taken from the kit's tt Liberty for the kit cell "
              "named below: the slew index nearest 0.1 ns and four times the cell's largest input capacitance. "
              "Every input of sa_eq2_1 and sa_cmpgt_1 drives an XOR structure, so they take the point of "
              "the kit's xnor2_1. The input is a straight ramp whose 20% to 80% time is that slew, and the "
              "same point is used at both corners and on both sides. The delay runs from 50% of the input "
              "to 50% of the output, over both edges of every input and side state that sensitises an "
              "output, and the table gives the largest. Both sides are compared on netlists with capacitance "
              "only, the only kind that `signoff extract` writes for the kit, and ours is given with its "
              "resistors too.", ""]
    rows = []
    for name, reference in study.references.items():
        rows.append([name, reference.cell, f"{reference.slew * 1e12:.1f}", f"{reference.ramp * 1e12:.1f}",
                     f"{reference.load * 1e15:.2f}"])
    lines += table(["Cell", "Kit cell of the point", "Slew (ps)", "Ramp 0 to 100% (ps)", "Load (fF)"], rows)
    lines += ["", run, ""]
    rows, names = [], []
    for cell in LIBRARY:
        for corner in corners:
            arcs = study.arcs[corner.name]
            ours_c, ours_rc = arcs[("ours", cell, "c")], arcs[("ours", cell, "rc")]
            kit = arcs[("kit", cell, "c")]
            liberty = study.liberty[corner.name].get(COUNTERPARTS.get(cell))
            rows.append([cell, corner.name, f"{ours_c['worst_ps']:.1f}", f"{ours_rc['worst_ps']:.1f}",
                         f"{kit['worst_ps']:.1f}", f"{liberty * 1e12:.1f}" if liberty else "",
                         f"{ours_c['worst_ps'] / kit['worst_ps']:.2f}", f"{ours_rc['worst_ps'] / kit['worst_ps']:.2f}"])
            names.append([cell, corner.name, ours_c["worst_arc"], ours_rc["worst_arc"], kit["worst_arc"]])
    for name in ALONE:
        for corner in corners:
            kit = study.arcs[corner.name][("alone", name, "c")]
            rows.append([name, corner.name, "", "", f"{kit['worst_ps']:.1f}",
                         f"{study.liberty[corner.name][name] * 1e12:.1f}", "", ""])
            names.append([name, corner.name, "", "", kit["worst_arc"]])
    lines += table(["Cell", "Corner", "Ours, C (ps)", "Ours, rc (ps)", "Kit, C (ps)", "Kit Liberty (ps)",
                    "Ratio, C", "Ratio, rc over kit C"], rows)
    lines += ["", "The kit Liberty column is the largest cell_rise or cell_fall of the kit cell's own Liberty at "
              "the same corner and point, interpolated linearly in load and slew, as a check on the simulation "
              "of the kit's netlist. The ratios are ours over the kit's simulated figure.", "", run, ""]
    lines += table(["Cell", "Corner", "Worst arc, ours C", "Worst arc, ours rc", "Worst arc, kit"], names)
    lines += ["", run, ""]

    lines += ["## Candidates", "",
              f"The candidates for each cell are listed in {CANDIDATES}. Each one is built by the generator "
              f"into {OUT}/candidates/NAME, extracted by `signoff extract` with a configuration of its own, "
              "with resistors for its leakage and its rc arc and with capacitance only for its C arc, and "
              "measured as above. The rows named \"the library's\" are the cells as committed, and a candidate "
              "whose name ends in _before_1 holds the cell's design from before the study.", ""]
    if study.candidates:
        lines += table(["Cell", "Candidate", "CDL", "Description"],
                       [[candidate.cell, candidate.name, str(candidate.cdl), candidate.about]
                        for candidate in study.candidates])
        lines += [""]
    else:
        lines += [f"{CANDIDATES} lists no candidate yet.", ""]
    rows = []
    for cell in LIBRARY:
        designs = [(f"{cell} (the library's)", ("ours", cell))]
        designs += [(candidate.name, ("candidate", candidate.name)) for candidate in study.candidates
                    if candidate.cell == cell]
        for corner in corners:
            for label, (role, name) in designs:
                figures = summary(study, corner.name, (role, name, "rc"), cell)
                arcs = study.arcs[corner.name]
                rows.append([cell, label, corner.name, with_state(figures["worst_sleep"]),
                             with_state(figures["least"]), picowatts(figures["mean"]),
                             f"{arcs[(role, name, 'c')]['worst_ps']:.1f}",
                             f"{arcs[(role, name, 'rc')]['worst_ps']:.1f}"])
    lines += table(["Cell", "Design", "Corner", "Worst sleep (pW)", "Least (pW)", "Mean (pW)",
                    "Worst arc, C (ps)", "Worst arc, rc (ps)"], rows)
    lines += ["", run, ""]
    lines += block_section(BLOCK_SUMMARY)
    return "\n".join(lines)


def block_section(path):
    """The block's sleep leakage from the summary that `make block-sleep` wrote."""
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise StudyError(f"the block's sleep summary {path} cannot be read ({error.strerror or error}): "
                         "run make block-sleep") from None
    if not text:
        raise StudyError(f"the block's sleep summary {path} is empty: run make block-sleep")
    return ["## The block in sleep", "",
            f"From {path}, written by `make block-sleep` (sameheightsynth/block_sleep.py) on the routed block.", "",
            text, ""]


def results_json(study, record, seconds):
    def keyed(values):
        return {bits_label(bits): watts * 1e12 for bits, watts in values.items()}
    return {"generator": GENERATOR, "run": record, "seconds": round(seconds, 1),
            "corners": [corner.__dict__ for corner in study.corners],
            "inputs": {subject.name: list(subject.cell.inputs) for subject in study.subjects.values()},
            "sleep_states": {cell: [bits_label(bits) for bits in states] for cell, states in study.sleep.items()},
            "leakage_pW": {corner: {name: keyed(values) for name, values in by_name.items()}
                           for corner, by_name in study.leakage.items()},
            "worst_arc": {corner: {"/".join(key): {"worst_ps": result["worst_ps"], "arc": result["worst_arc"]}
                                   for key, result in by_key.items()}
                          for corner, by_key in study.arcs.items()},
            "references": {name: {"cell": reference.cell, "slew_ps": reference.slew * 1e12,
                                  "load_fF": reference.load * 1e15} for name, reference in study.references.items()},
            "compositions": {cell: {"name": composition.name, "ties": list(composition.ties),
                                    "instances": [{"name": instance.name, "cell": instance.cell, "pins": instance.pins}
                                                  for instance in composition.instances]}
                             for cell, composition in study.compositions.items()}}


def main(argv=None):
    global WORKERS
    parser = argparse.ArgumentParser(prog="leakage_study", description=__doc__)
    parser.add_argument("--report", type=Path, default=REPORT, help=f"page to write (default {REPORT})")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help=f"ngspice and extraction processes at a time (default {WORKERS})")
    arguments = parser.parse_args(argv)
    if arguments.workers < 1:
        parser.error("--workers must be at least 1")
    WORKERS = arguments.workers
    os.chdir(ROOT)
    started = time.monotonic()
    try:
        record = run_record()
        options = versus_kit.spice_options()
        study = plan()
        measure(study, options)
        seconds = time.monotonic() - started
        output = report_text(study, record, seconds)
    except (StudyError, versus_kit.BenchError, characterise.CharacteriseError) as error:
        print(f"leakage_study: {error}", file=sys.stderr)
        return 1
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps(results_json(study, record, seconds), indent=1) + "\n")
    arguments.report.write_text(output + "\n")
    print(f"leakage_study: wrote {arguments.report} and {OUT / 'results.json'} in {seconds:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
