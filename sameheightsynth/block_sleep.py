"""Sleep leakage of the routed block by its cells' Liberty states, and one ngspice operating point of it."""

from __future__ import annotations

import argparse
import json
import math
import os
import re
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

from . import batch
from . import function as functions
from . import sleep
from .characterise import CharacteriseError, corner_of
from .layout import replace_atomically
from .netlist import POWER_PORTS
from .sleep import KIT, OURS, SleepError
from .strength import StrengthError, model_library, spice_options

CONFIG = Path("signoff/cells.toml")
SPICE_INIT = ("set num_threads=1", "set norefvalue", "set numdgt=10")

# our instances must read their Liberty state to within the band of the Liberty leakage limits
LOW, HIGH = 0.95, 1.05
# a net must sit this close to its logic level, as a share of vdd
SETTLED = 0.02
CORNER_TOLERANCE = 1e-6

PRINTED = re.compile(r"^(leak|volt)_(\d+) = (\S+)$")
PRINTED_NAME = re.compile(r"^(leak|volt)_\d+\b")
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
TOP_RAILS, BOTTOM_RAILS = ("VPWR", "VPB"), ("VGND", "VNB")


# Liberty states at every address

@dataclass
class AddressRow:
    address: int
    ours: float       # W
    kit: float        # W

    @property
    def total(self):
        return self.ours + self.kit


def instance_leakage(netlist, models, evaluation):
    """{instance: (state label, Liberty leakage in W)} of one evaluation."""
    found = {}
    for name, levels in evaluation.states.items():
        model = models[netlist.instances[name].cell]
        found[name] = (model.label(levels), model.leakage_of(levels))
    return found


def address_rows(netlist, models, stored, port="addr"):
    """The Liberty leakage of every address with the netlist's own stored value, ours and the kit's apart."""
    sleep.stored_nets(netlist, models, stored)
    width = len(netlist.port_bits(port))
    rows = []
    for address in range(1 << width):
        evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, port, address))
        parts = {OURS: 0.0, KIT: 0.0}
        for name, (_, watts) in instance_leakage(netlist, models, evaluation).items():
            parts[models[netlist.instances[name].cell].side] += watts
        rows.append(AddressRow(address, parts[OURS], parts[KIT]))
    return rows


def rank(rows, address=0):
    """1 + the number of addresses whose total is strictly less (1 = least), and how many tie with it."""
    totals = {row.address: row.total for row in rows}
    if address not in totals:
        raise SleepError(f"no address {address} among the {len(rows)} rows")
    below = sum(1 for value in totals.values() if value < totals[address])
    ties = sum(1 for key, value in totals.items() if value == totals[address] and key != address)
    return below + 1, ties


# SPICE netlists

@dataclass
class Subcircuit:
    name: str
    ports: tuple
    elements: list
    path: Path


def read_subcircuits(path, wanted=None):
    """{name: Subcircuit} of the .subckt blocks of a SPICE file, continuation lines joined."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"SPICE netlist {path} cannot be read ({error})") from None
    lines = batch.joined_lines(text)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise SleepError(f"{path}: .subckt {words[1]} inside .subckt {current.name}")
            current = Subcircuit(words[1], tuple(words[2:]), [], path)
        elif head == ".ends":
            if current is None:
                raise SleepError(f"{path}: .ends with no .subckt")
            if wanted is None or current.name in wanted:
                if current.name in found:
                    raise SleepError(f"{path}: .subckt {current.name} written twice")
                found[current.name] = current
            current = None
        elif current is not None and not head.startswith("."):
            current.elements.append(words)
    if current is not None:
        raise SleepError(f"{path}: .subckt {current.name} has no .ends")
    return found


def rail(node):
    if node in TOP_RAILS:
        return "top"
    if node in BOTTOM_RAILS:
        return "bottom"
    return None


def leakage_path(subcircuit):
    """Whether any element can carry a current between the rails at rest. A transistor whose drain,
    source and body all sit on one rail carries none, because the kit's models leave gate
    tunnelling out (igcmod = igbmod = 0)."""
    for words in subcircuit.elements:
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower() if nodes else ""
        if words[0][0] in "Xx" and "fet" in model and len(nodes) == 5:
            drain, _, source, body = nodes[:4]
            if rail(drain) is not None and rail(drain) == rail(source) == rail(body):
                continue
        return True
    return False


def read_components(path):
    """{instance: cell} of the COMPONENTS section of a DEF file, DEF's escapes removed."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SleepError(f"DEF {path} cannot be read ({error})") from None
    match = re.search(r"^\s*COMPONENTS\s+(\d+)\s*;(.*?)^\s*END\s+COMPONENTS\b", text, re.S | re.M)
    if not match:
        raise SleepError(f"{path}: no COMPONENTS section")
    found = {}
    for entry in match[2].split(";"):
        words = entry.split()
        if not words:
            continue
        if words[0] != "-" or len(words) < 3:
            raise SleepError(f"{path}: cannot read the component {' '.join(words[:4])}")
        name = words[1].replace("\\", "")
        if name in found:
            raise SleepError(f"{path}: component {name} written twice")
        found[name] = words[2]
    if len(found) != int(match[1]):
        raise SleepError(f"{path}: COMPONENTS says {match[1]}, and {len(found)} are listed")
    return found


def physical_only(netlist, components, kit_cells):
    """{cell: count} of the DEF's components that the netlist leaves out, each checked to have no
    leakage path in the kit's SPICE netlist."""
    missing = sorted(set(netlist.instances) - set(components))
    if missing:
        raise SleepError(f"the DEF has no component {missing[0]}, which the netlist holds")
    counts = {}
    for name, cell in components.items():
        if name in netlist.instances:
            if netlist.instances[name].cell != cell:
                raise SleepError(f"{name} is a {cell} in the DEF and a {netlist.instances[name].cell} in the netlist")
            continue
        if cell not in kit_cells:
            raise SleepError(f"{name} ({cell}) is in the DEF only, and the kit's SPICE netlists have no {cell}")
        if leakage_path(kit_cells[cell]):
            raise SleepError(f"{name} ({cell}) is in the DEF only, but its SPICE netlist has a leakage path")
        counts[cell] = counts.get(cell, 0) + 1
    return dict(sorted(counts.items()))


# the operating point

@dataclass
class Placed:
    index: int
    instance: str
    cell: str
    side: str
    pins: tuple
    state: str
    nodes: list


def node_names(netlist):
    """A deck node for every net. The prefix keeps names such as eq and gt, which ngspice's control
    language reads as operators, and the index keeps two nets that clean to one name apart."""
    return {net: f"net_{index}_" + re.sub(r"\W", "_", net).lower()
            for index, net in enumerate(sorted(netlist.nets), 1)}


def placements(netlist, models, subcircuits, evaluation):
    nodes = node_names(netlist)
    placed = []
    for index, name in enumerate(sorted(netlist.instances), 1):
        instance = netlist.instances[name]
        model = models[instance.cell]
        subcircuit = subcircuits.get(instance.cell)
        if subcircuit is None:
            raise SleepError(f"no SPICE netlist given holds {instance.cell} (instance {name})")
        signal = set(model.inputs) | set(model.outputs)
        ports = set(subcircuit.ports)
        if signal - ports or ports - signal - set(POWER_PORTS):
            raise SleepError(f"{instance.cell}: ports {' '.join(subcircuit.ports)} of {subcircuit.path} differ "
                             f"from the Liberty pins {' '.join(sorted(signal))} and the supplies")
        names = []
        for port in subcircuit.ports:
            if port in POWER_PORTS:
                names.append(f"rail_{index}_{port.lower()}")
                continue
            connection = instance.pins.get(port)
            if connection is None:
                names.append(f"open_{index}_{port.lower()}")
            elif connection[0] == "const":
                names.append(f"const_{connection[1]}")
            else:
                names.append(nodes[connection[1]])
        placed.append(Placed(index, name, instance.cell, model.side, model.inputs,
                             model.label(evaluation.states[name]), names))
    return placed, nodes


def deck_text(netlist, placed, nodes, evaluation, includes, corner, options, library, title):
    """The deck: VPWR and VPB of every instance at 0 V and its VGND and VNB at -vdd, with the inputs
    at -vdd or 0 V, as the characteriser sets its rails."""
    vdd = corner.vdd
    lines = [f"* {title}",
             f".lib {library} {corner.process}",
             f".option {options}",
             f".temp {corner.temp:g}"]
    lines += [f'.include "{path}"' for path in includes]
    for item in placed:
        lines += ["", f"* {item.instance} ({item.cell}) in state {item.state or 'none'}",
                  f"X{item.index} {' '.join(item.nodes)} {item.cell}"]
        for port in POWER_PORTS:
            level = 0 if port in TOP_RAILS else -vdd
            lines.append(f"V{port.lower()}_{item.index} rail_{item.index}_{port.lower()} 0 {level:.10g}")
    lines.append("")
    for index, net in enumerate(netlist.inputs, 1):
        lines.append(f"Vinput_{index} {nodes[net]} 0 {evaluation.values[net] * vdd - vdd:.10g}")
    used = {node for item in placed for node in item.nodes}
    for level in (0, 1):
        if f"const_{level}" in used:
            lines.append(f"Vconst_{level} const_{level} 0 {level * vdd - vdd:.10g}")
    lines += ["", ".control", "op"]
    for item in placed:
        lines += [f"let leak_{item.index} = i(vvpwr_{item.index}) + i(vvpb_{item.index})",
                  f"print leak_{item.index}"]
    for net, index in checked_nets(netlist, nodes, evaluation).items():
        lines += [f"let volt_{index} = v({nodes[net]})", f"print volt_{index}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def checked_nets(netlist, nodes, evaluation):
    return {net: index for index, net in enumerate(sorted(evaluation.values), 1) if net in nodes}


def read_printed(text, leaks, volts, temperature):
    """{name: value} of every leak_N and volt_N line; an unread line, a repeat or a missing value fails."""
    values = {}
    for line in text.splitlines():
        line = line.strip()
        if not PRINTED_NAME.match(line):
            continue
        match = PRINTED.match(line)
        if not match or not NUMBER.fullmatch(match[3]):
            raise SleepError(f"ngspice printed {line!r}, which is not a name and a number")
        name = f"{match[1]}_{match[2]}"
        if name in values:
            raise SleepError(f"ngspice printed {name} twice")
        values[name] = float(match[3])
    expected = {f"leak_{index}" for index in leaks} | {f"volt_{index}" for index in volts}
    missing = sorted(expected - set(values))
    if missing:
        raise SleepError(f"ngspice printed no {missing[0]}" + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    extra = sorted(set(values) - expected)
    if extra:
        raise SleepError(f"ngspice printed {extra[0]}, which the deck did not ask for")
    temperatures = [float(value) for value in ANALYSIS.findall(text)]
    if len(temperatures) != 1:
        raise SleepError(f"ngspice ran {len(temperatures)} operating points, not 1")
    if abs(temperatures[0] - temperature) > CORNER_TOLERANCE:
        raise SleepError(f"ngspice ran at {temperatures[0]:g} C, not at {temperature:g} C")
    return values


@dataclass
class Reading:
    instance: str
    cell: str
    side: str
    pins: tuple
    state: str
    liberty: float            # W
    operating_point: float    # W

    @property
    def ratio(self):
        return self.operating_point / self.liberty if self.liberty > 0 else math.nan


def readings(placed, values, liberty, vdd):
    return [Reading(item.instance, item.cell, item.side, item.pins, item.state, liberty[item.instance][1],
                    -vdd * values[f"leak_{item.index}"] + 0.0) for item in placed]


def level_problems(netlist, nodes, evaluation, values, vdd):
    problems = []
    for net, index in checked_nets(netlist, nodes, evaluation).items():
        got = values[f"volt_{index}"] + vdd
        wanted = evaluation.values[net] * vdd
        if abs(got - wanted) > SETTLED * vdd:
            problems.append(f"net {net} sits at {got:.4g} V, not at its level {wanted:g} V")
    return problems


def judge(found, low=LOW, high=HIGH):
    """A line for every instance of ours whose operating point leaves the band about its Liberty state."""
    problems = []
    for reading in found:
        if reading.side != OURS:
            continue
        state = sleep.label_pins(reading.pins, reading.state)
        if not reading.liberty > 0:
            problems.append(f"{reading.instance} ({reading.cell}) state {state}: Liberty gives "
                            f"{reading.liberty * 1e12:.4g} pW, so no ratio is defined")
        elif not low <= reading.ratio <= high:
            problems.append(f"{reading.instance} ({reading.cell}) state {state}: operating point "
                            f"{reading.operating_point * 1e12:.4f} pW, Liberty {reading.liberty * 1e12:.4f} pW, "
                            f"ratio {reading.ratio:.4f} outside {low:g} to {high:g}")
    return problems


# the whole run

@dataclass
class Inputs:
    netlist: Path
    components: Path
    rtl: Path
    ours: list
    kit: list
    kit_spice: Path
    extracted: Path
    config: Path = CONFIG
    corner: str = "tt"
    port: str = "addr"
    cdl: Path = Path("cells")


def load(inputs):
    netlist = sleep.read_netlist(inputs.netlist)
    cells = {instance.cell for instance in netlist.instances.values()}
    models, libraries = sleep.read_models(inputs.ours, inputs.kit, cells, inputs.cdl)
    stored = sleep.read_stored(inputs.rtl)
    return netlist, models, libraries, stored


def our_subcircuits(names, folder, cdl):
    found = {}
    for name in sorted(names):
        path = Path(folder) / f"{name}.spice"
        if not path.is_file():
            raise SleepError(f"extracted netlist {path} is missing (signoff extract signoff/cells.toml {name})")
        subcircuits = read_subcircuits(path, {name})
        if name not in subcircuits:
            raise SleepError(f"{path} has no .subckt {name}")
        try:
            cell = functions.read(Path(cdl) / f"{name}.cdl", name)
        except functions.FunctionError as error:
            raise SleepError(str(error)) from None
        expected = sorted([*cell.inputs, *cell.outputs, *POWER_PORTS])
        if sorted(subcircuits[name].ports) != expected:
            raise SleepError(f"{path}: ports {' '.join(subcircuits[name].ports)} differ from the CDL's {' '.join(expected)}")
        found[name] = subcircuits[name]
    return found


def check_corner(libraries, corner):
    for library in libraries:
        if abs(library.voltage - corner.vdd) > CORNER_TOLERANCE or abs(library.temperature - corner.temp) > CORNER_TOLERANCE:
            raise SleepError(f"{library.path} is at {library.voltage:g} V and {library.temperature:g} C, "
                             f"not at corner {corner.name}'s {corner.vdd:g} V and {corner.temp:g} C")


def operating_point(inputs, netlist, models, libraries, folder, address=0):
    try:
        corner = corner_of(inputs.corner, inputs.config)
        options = spice_options(inputs.config)
        library = model_library()
    except (CharacteriseError, StrengthError) as error:
        raise SleepError(str(error)) from None
    check_corner(libraries, corner)
    evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, inputs.port, address))
    liberty = instance_leakage(netlist, models, evaluation)

    components = read_components(inputs.components)
    kit_cells = {instance.cell for instance in netlist.instances.values() if models[instance.cell].side == KIT}
    kit_cells |= set(components.values()) - set(models)
    if not Path(inputs.kit_spice).is_file():
        raise SleepError(f"the kit's SPICE netlist {inputs.kit_spice} is missing")
    kit_subcircuits = read_subcircuits(inputs.kit_spice, kit_cells)
    left_out = physical_only(netlist, components, kit_subcircuits)
    ours = our_subcircuits({instance.cell for instance in netlist.instances.values()
                            if models[instance.cell].side == OURS}, inputs.extracted, inputs.cdl)
    subcircuits = {**kit_subcircuits, **ours}

    placed, nodes = placements(netlist, models, subcircuits, evaluation)
    includes = [Path(subcircuit.path).resolve() for subcircuit in ours.values()] + [Path(inputs.kit_spice).resolve()]
    title = (f"{netlist.module} at {inputs.port} {address}, corner {corner.name}: one operating point, "
             f"every instance on supplies of its own, written by sameheightsynth.block_sleep")
    deck = deck_text(netlist, placed, nodes, evaluation, includes, corner, options, library, title)
    Path(folder).mkdir(parents=True, exist_ok=True)
    text = batch.run_bench(deck, folder, "block_sleep", SPICE_INIT, SleepError)
    values = read_printed(text, [item.index for item in placed],
                          list(checked_nets(netlist, nodes, evaluation).values()), corner.temp)
    problems = level_problems(netlist, nodes, evaluation, values, corner.vdd)
    found = readings(placed, values, liberty, corner.vdd)
    return found, left_out, problems, corner


def picowatts(value):
    return f"{value:.4f}" if abs(value) >= 5e-5 else f"{value:.2g}"


def summary_text(result):
    zero = result["rows"][0]
    ours = sorted((item for item in result["readings"] if item["side"] == OURS), key=lambda item: item["instance"])
    kit = sorted((item for item in result["readings"] if item["side"] == KIT), key=lambda item: item["instance"])
    gates = [item["ratio"] for item in kit if item["pins"] and item["ratio"] is not None]
    ties = [item for item in kit if not item["pins"]]
    lines = [f"At address 0, with the stored value {result['stored']}, the Liberty states of the {result['module']} "
             f"instances add up to {zero['total_pw']:.2f} pW, {zero['ours_pw']:.2f} pW in our {len(ours)} and "
             f"{zero['kit_pw']:.2f} pW in the kit's {len(kit)}. Among the {len(result['rows'])} addresses, address 0 "
             f"ranks {result['rank']} by the total and {result['ours_rank']} by our part alone (1 = least). "
             f"The least total is {result['least']['total_pw']:.2f} pW at address {result['least']['bits']} and the "
             f"greatest {result['greatest']['total_pw']:.2f} pW at {result['greatest']['bits']}.",
             ""]
    check = (f"One ngspice operating point of the netlist at address 0 ({result['corner']}) gives every instance "
             f"supplies of its own. Each of our instances must read its Liberty state to within {LOW:g} to "
             f"{HIGH:g}")
    if ours:
        ratios = [item["ratio"] for item in ours if item["ratio"] is not None]
        if ratios:
            check += f", and ours read {min(ratios):.4f} to {max(ratios):.4f}"
    check += "."
    if gates:
        check += (f" The kit's instances are not judged. Its gates and buffers read {min(gates):.2f} to "
                  f"{max(gates):.2f} times the kit's Liberty")
        if ties:
            check += (f", and its {len(ties)} ties draw at most "
                      f"{picowatts(max(item['operating_point_pw'] for item in ties))} pW against "
                      f"{ties[0]['liberty_pw']:.2f} pW each in the kit's Liberty")
        check += "."
    if result["left_out"]:
        listed = ", ".join(f"{count} {cell}" for cell, count in result["left_out"].items())
        check += (f" The DEF also places {listed}, which the netlist leaves out. Their SPICE netlists hold no "
                  f"device that can carry a current between the rails, so they are left out here too.")
    lines += [check, "",
              "| Instance | Cell | State | Liberty (pW) | Operating point (pW) | Ratio |",
              "|---|---|---|---|---|---|"]
    for item in ours + kit:
        ratio = "" if item["ratio"] is None else f"{item['ratio']:.4f}"
        if item["side"] == KIT:
            ratio += " (not judged)"
        lines.append(f"| {item['instance']} | {item['cell']} | {sleep.label_pins(item['pins'], item['state']) or '-'} | "
                     f"{item['liberty_pw']:.4f} | {picowatts(item['operating_point_pw'])} | {ratio} |")
    lines += ["", f"Operating point check: {'PASS' if not result['problems'] else 'FAIL'}"]
    lines += [f"- {problem}" for problem in result["problems"]]
    return "\n".join(lines) + "\n"


def write_reports(folder, result):
    folder = Path(folder)

    def write(name, text):
        replace_atomically(folder / name, lambda temporary: Path(temporary).write_text(text))

    rows = ["address,bits,ours_pw,kit_pw,total_pw"]
    rows += [f"{row['address']},{row['bits']},{row['ours_pw']:.6f},{row['kit_pw']:.6f},{row['total_pw']:.6f}"
             for row in result["rows"]]
    write("block_sleep.csv", "\n".join(rows) + "\n")
    points = ["instance,cell,side,state,liberty_pw,operating_point_pw,ratio,judged"]
    points += [f"{reading['instance']},{reading['cell']},{reading['side']},{reading['state']},"
               f"{reading['liberty_pw']:.6f},{reading['operating_point_pw']:.6f},"
               f"{'' if reading['ratio'] is None else format(reading['ratio'], '.6f')},{int(reading['side'] == OURS)}"
               for reading in result["readings"]]
    write("block_sleep_op.csv", "\n".join(points) + "\n")
    write("block_sleep.json", json.dumps(result, indent=1) + "\n")
    write("block_sleep.md", summary_text(result))


def result_of(netlist, stored, rows, found, left_out, problems, corner, port):
    width = len(netlist.port_bits(port))
    table = [{"address": row.address, "bits": format(row.address, f"0{width}b"), "ours_pw": row.ours * 1e12,
              "kit_pw": row.kit * 1e12, "total_pw": row.total * 1e12} for row in rows]
    position, ties = rank(rows)
    ours_position, _ = rank([AddressRow(row.address, row.ours, 0.0) for row in rows])
    least = min(table, key=lambda row: (row["total_pw"], row["address"]))
    greatest = max(table, key=lambda row: (row["total_pw"], -row["address"]))
    return {"module": netlist.module, "netlist": str(netlist.path), "corner": corner.name,
            "stored": format(stored.value, f"0{stored.width}b"), "rank": position, "ties": ties,
            "ours_rank": ours_position,
            "least": least, "greatest": greatest, "rows": table,
            "readings": [{**asdict(reading), "pins": list(reading.pins), "liberty_pw": reading.liberty * 1e12,
                          "operating_point_pw": reading.operating_point * 1e12,
                          "ratio": None if math.isnan(reading.ratio) else reading.ratio} for reading in found],
            "left_out": left_out, "problems": problems}


def run(inputs, reports, folder):
    netlist, models, libraries, stored = load(inputs)
    table = sleep.sleep_states(netlist, models, stored, inputs.port)
    sleep.write_table(Path(reports) / "sleep_states.toml", table, inputs.netlist)
    rows = address_rows(netlist, models, stored, inputs.port)
    found, left_out, problems, corner = operating_point(inputs, netlist, models, libraries, folder)
    problems = problems + judge(found)
    result = result_of(netlist, stored, rows, found, left_out, problems, corner, inputs.port)
    write_reports(reports, result)
    return result


def main(argv=None):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd"
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.block_sleep")
    parser.add_argument("--netlist", type=Path, default=Path("build/block/6_final.v"))
    parser.add_argument("--def", dest="components", type=Path, default=Path("build/block/6_final.def"))
    parser.add_argument("--rtl", type=Path, default=Path("block/rangecmp6.v"))
    parser.add_argument("--liberty", type=Path, action="append", help="our Liberty (default: lib/ at tt)")
    parser.add_argument("--kit-liberty", type=Path, action="append")
    parser.add_argument("--kit-spice", type=Path, default=kit / "spice/sky130_fd_sc_hd.spice")
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted"))
    parser.add_argument("--config", type=Path, default=CONFIG)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--port", default="addr")
    parser.add_argument("--reports", type=Path, default=Path("build/reports"))
    parser.add_argument("--run", type=Path, default=Path("build/block_sleep"))
    arguments = parser.parse_args(argv)
    inputs = Inputs(arguments.netlist, arguments.components, arguments.rtl,
                    arguments.liberty or [Path("lib/sameheightsynth__tt_025C_1v80.lib")],
                    arguments.kit_liberty or [kit / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"],
                    arguments.kit_spice, arguments.extracted, arguments.config, arguments.corner, arguments.port)
    try:
        result = run(inputs, arguments.reports, arguments.run)
    except SleepError as error:
        print(f"block_sleep: {error}", file=sys.stderr)
        return 1
    print(summary_text(result), end="")
    print(f"block_sleep: reports in {arguments.reports}")
    return 1 if result["problems"] else 0


if __name__ == "__main__":
    sys.exit(main())
