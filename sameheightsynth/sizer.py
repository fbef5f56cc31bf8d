"""Path sizing of a cell's stages by logical effort, set beside the widths of its CDL."""

from __future__ import annotations

import csv
import json
import math
from dataclasses import dataclass, field
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import networkx as nx

from . import template
from .netlist import MIN_WIDTH, POWER_PORTS
from .placer import stages as channel_groups
from .strength import DEVICES as MEASURED_DEVICES
from .strength import LENGTH as REFERENCE_LENGTH
from .strength import LENGTHS

RAILS = {"nfet": "VGND", "pfet": "VPWR"}

GRID = Decimal("0.01")
STEP = 0.01
REFERENCE_FANOUT = 4
MAX_ITERATIONS = 400
TOLERANCE = 1e-9

# the first-order strength W x 0.15 / L gives way to the measured on-current beyond this
MEASURED_SWITCH = 0.10
LENGTH_MATCH = 1e-6

COLUMNS = ("device", "kind", "stage", "depth", "l_um", "cdl_w_um", "sizer_w_um", "difference_um",
           "within_one_step", "note")


class SizerError(Exception):
    pass


class StrengthFileError(SizerError):
    pass


@dataclass
class Stage:
    output: str
    devices: list
    drives_port: bool
    load: float = 0.0
    gain: float = 0.0
    imbalance: float = 1.0
    rounded_gain: float = 0.0
    rounded_imbalance: float = 1.0


@dataclass
class Sizing:
    cell: str
    ratio: float
    input_limit: float
    pfet_cap: float | None
    stages: list
    stage_of: dict
    depth: dict
    size: dict
    balanced: dict
    widths: dict
    reference_load: float
    iterations: int
    longest: list = field(default_factory=list)
    factor: dict = field(default_factory=dict)

    @property
    def delay(self) -> float:
        """Delay of the longest path of stages, from its balanced gains."""
        gains = {stage.output: stage.gain for stage in self.stages}
        return path_delay([gains[output] for output in self.longest])


def _read_strength(path) -> dict:
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise StrengthFileError(f"{path} is missing: run make strength") from None
    except (OSError, UnicodeDecodeError) as error:
        raise StrengthFileError(f"{path}: cannot read: {error}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise StrengthFileError(f"{path}: not JSON ({error}): run make strength") from None
    if not isinstance(data, dict):
        raise StrengthFileError(f"{path}: not a JSON object: run make strength")
    return data


def _positive(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value) and value > 0


def load_strength(path) -> float:
    path = Path(path)
    data = _read_strength(path)
    if "ratio" not in data:
        raise StrengthFileError(f"{path}: no 'ratio' entry: run make strength")
    ratio = data["ratio"]
    if not _positive(ratio):
        raise StrengthFileError(f"{path}: ratio {ratio!r} is not a positive number: run make strength")
    return float(ratio)


def load_on_currents(path) -> dict:
    """Measured on-current in A per um of width by kind and by gate length in um, at every length
    of strength.LENGTHS."""
    path = Path(path)
    table = _read_strength(path).get("on_current_a_per_um")
    if not isinstance(table, dict):
        raise StrengthFileError(f"{path}: no 'on_current_a_per_um' entry: run make strength")
    currents = {}
    for device, kind in MEASURED_DEVICES.items():
        entries = table.get(device)
        if not isinstance(entries, dict):
            raise StrengthFileError(f"{path}: no on-currents of {device}: run make strength")
        found = {}
        for key, value in entries.items():
            try:
                length = float(key)
            except ValueError:
                raise StrengthFileError(f"{path}: {device} length {key!r} is not a number: "
                                        f"run make strength") from None
            if not _positive(length) or not _positive(value):
                raise StrengthFileError(f"{path}: {device} on-current {value!r} at {key!r} um is not a "
                                        f"positive number: run make strength")
            found[length] = float(value)
        missing = [length for length in LENGTHS if _measured(found, length) is None]
        if missing:
            shown = ", ".join(f"{length:g}" for length in missing)
            raise StrengthFileError(f"{path}: no {device} on-current at L = {shown} um: run make strength")
        currents[kind] = found
    return currents


def _measured(table, length):
    return next((value for key, value in table.items() if abs(key - length) < LENGTH_MATCH), None)


def strength_factor(cell, device, currents=None) -> float:
    """Strength of the device per um of width against one at 0.15 um: 0.15 / L in the first order,
    or the measured on-current ratio where that is more than 10% away from it."""
    first = REFERENCE_LENGTH / device.l
    if currents is None:
        if abs(device.l - REFERENCE_LENGTH) < LENGTH_MATCH:
            return 1.0
        raise SizerError(f"{cell}: {device.kind} {device.name} is at L = {device.l:g} um, and without the "
                         f"measured on-currents only {REFERENCE_LENGTH:g} um is sized")
    table = currents[device.kind]
    here, reference = _measured(table, device.l), _measured(table, REFERENCE_LENGTH)
    if here is None or reference is None:
        known = ", ".join(f"{length:g}" for length in sorted(table))
        raise SizerError(f"{cell}: {device.kind} {device.name} is at L = {device.l:g} um, which has no "
                         f"measured on-current (measured at {known} um)")
    measured = here / reference
    return measured if abs(measured / first - 1) > MEASURED_SWITCH else first


def path_delay(gains) -> float:
    """Path delay in units of tau, the parasitic delay left out."""
    return float(sum(gains))


# stages

def find_stages(subckt) -> list[Stage]:
    """Channel-connected groups of devices, each with the one net its pull-up and pull-down share."""
    devices = {device.name: device for device in subckt.devices}
    order = {device.name: index for index, device in enumerate(subckt.devices)}

    stages = []
    for group in channel_groups(subckt.devices):
        members = sorted((device.name for device in group), key=order.get)
        touched = {"nfet": set(), "pfet": set()}
        for name in members:
            device = devices[name]
            rail = RAILS[device.kind]
            for net in (device.drain, device.source):
                if net in RAILS.values() and net != rail:
                    raise SizerError(f"{subckt.name}: {device.kind} {name} connects to {net}, "
                                     f"only static CMOS stages are sized")
                touched[device.kind].add(net)
        shared = (touched["nfet"] & touched["pfet"]) - set(RAILS.values())
        if len(shared) != 1:
            shown = ", ".join(members)
            found = ", ".join(sorted(shared)) or "none"
            raise SizerError(f"{subckt.name}: the stage of {shown} needs exactly one net shared by its "
                             f"pull-up and pull-down (found {found})")
        output = shared.pop()
        drives_port = subckt.pininfo.get(output) == "O"
        stages.append(Stage(output, members, drives_port))
    stages.sort(key=lambda stage: order[stage.devices[0]])
    return stages


def _network(devices, kind):
    graph = nx.MultiGraph()
    for device in devices:
        if device.kind == kind:
            graph.add_edge(device.drain, device.source, key=device.name)
    return graph


def _paths(devices, kind, output):
    """Every path of devices from the output to the rail, as lists of device names."""
    graph = _network(devices, kind)
    rail = RAILS[kind]
    if output not in graph or rail not in graph:
        return []
    return [[edge[2] for edge in path] for path in nx.all_simple_edge_paths(graph, output, rail)]


def stack_depths(devices, output) -> dict:
    """The longest path from the output to the rail through each device, in devices."""
    depths = {}
    for kind in RAILS:
        for path in _paths(devices, kind, output):
            for name in path:
                depths[name] = max(depths.get(name, 0), len(path))
    missing = [device.name for device in devices if device.name not in depths]
    if missing:
        raise SizerError(f"{', '.join(missing)} lie on no path from {output} to a rail")
    return depths


def equivalent_width(devices, kind, output, widths) -> float:
    """The width of one device as strong as the weakest path of the network."""
    weakest = 0.0
    for path in _paths(devices, kind, output):
        weakest = max(weakest, sum(1 / widths[name] for name in path))
    if weakest == 0:
        raise SizerError(f"no {kind} path from {output} to {RAILS[kind]}")
    return 1 / weakest


def longest_path(subckt, stages) -> list:
    """Outputs of the stages on the longest input-to-output chain, first stage first."""
    graph = nx.DiGraph()
    graph.add_nodes_from(stage.output for stage in stages)
    devices = {device.name: device for device in subckt.devices}
    for stage in stages:
        for name in stage.devices:
            if devices[name].gate in graph:
                graph.add_edge(devices[name].gate, stage.output)
    if not nx.is_directed_acyclic_graph(graph):
        raise SizerError(f"{subckt.name}: its stages form a loop, only combinational cells are sized")
    return nx.dag_longest_path(graph)


# loads

def gate_widths(subckt, widths) -> dict:
    """Gate width on each net as 0.15 um devices, nfet and pfet together, in um."""
    totals = {}
    for device in subckt.devices:
        # gate capacitance goes with the gate's area, so a longer device loads its net as one of
        # W x L / 0.15 at 0.15 um in the first order
        area = widths[device.name] * device.m * (device.l / REFERENCE_LENGTH)
        totals[device.gate] = totals.get(device.gate, 0.0) + area
    return totals


def input_ports(subckt) -> list:
    ports = [port for port in subckt.ports
             if subckt.pininfo.get(port) == "I" and port not in POWER_PORTS]
    if not ports:
        raise SizerError(f"{subckt.name} has no input port")
    return ports


def stage_loads(subckt, stages, widths) -> tuple[dict, float]:
    on_net = gate_widths(subckt, widths)
    reference = REFERENCE_FANOUT * max(on_net.get(port, 0.0) for port in input_ports(subckt))
    loads = {}
    for stage in stages:
        loads[stage.output] = on_net.get(stage.output, 0.0) + (reference if stage.drives_port else 0.0)
        if loads[stage.output] <= 0:
            raise SizerError(f"{subckt.name}: stage {stage.output} drives no gate and no output port")
    return loads, reference


def stage_figures(subckt, stage, ratio, load, widths, factor) -> tuple[float, float]:
    """Fall gain and rise over fall gain of a stage at the given drawn widths."""
    devices = [device for device in subckt.devices if device.name in stage.devices]
    total = {device.name: widths[device.name] * device.m * factor[device.name] for device in devices}
    pull_down = equivalent_width(devices, "nfet", stage.output, total)
    pull_up = equivalent_width(devices, "pfet", stage.output, total)
    gain = load / ((1 + ratio) * pull_down)
    return gain, ratio * pull_down / pull_up


# sizing

def _limits(subckt, input_limit, pfet_cap, row):
    one_finger = subckt.name.endswith("_1")
    if input_limit is None:
        if not one_finger:
            raise SizerError(f"{subckt.name}: only a _1 cell has a default input limit, give one")
        input_limit = row.nfet_finger_max
    # a _1 cell keeps every pfet to one finger
    if pfet_cap is None and one_finger:
        pfet_cap = row.pfet_finger_max
    return input_limit, pfet_cap


def size(subckt, ratio, input_limit=None, pfet_cap=None, row=None, currents=None) -> Sizing:
    """Stage sizes with equal gains, the largest nfet at the input limit, pfets capped.

    Stage k of size s gets nfets of depth * s and pfets of ratio * depth * s at 0.15 um, and a
    device at another length is drawn that width over its strength factor. The gains
    Cout / ((1 + ratio) s) are made equal by a damped power iteration, because the loads are
    linear in the sizes apart from the pfet cap. The input limit holds the strongest nfet, as a
    0.15 um width; the pfet cap holds the drawn width.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, (int, float)) or not math.isfinite(ratio) or ratio <= 0:
        raise SizerError(f"strength ratio {ratio!r} is not a positive number")
    if row is None:
        row = template.load()
    input_limit, pfet_cap = _limits(subckt, input_limit, pfet_cap, row)
    finger_max = {"nfet": row.nfet_finger_max, "pfet": row.pfet_finger_max}

    stages = find_stages(subckt)
    devices = {device.name: device for device in subckt.devices}
    factor = {name: strength_factor(subckt.name, device, currents) for name, device in devices.items()}
    stage_of, depth = {}, {}
    for stage in stages:
        members = [devices[name] for name in stage.devices]
        depth.update(stack_depths(members, stage.output))
        stage_of.update({name: stage.output for name in stage.devices})

    def ideal(sizes):
        widths = {}
        for name, device in devices.items():
            width = depth[name] * sizes[stage_of[name]] / device.m
            if device.kind == "pfet":
                width *= ratio
            width /= factor[name]
            if device.kind == "pfet" and pfet_cap is not None:
                width = min(width, pfet_cap)
            widths[name] = width
        return widths

    def scaled(sizes):
        largest = max(depth[name] * sizes[stage_of[name]] / device.m
                      for name, device in devices.items() if device.kind == "nfet")
        return {output: value * input_limit / largest for output, value in sizes.items()}

    sizes = scaled({stage.output: 1.0 for stage in stages})
    for iteration in range(1, MAX_ITERATIONS + 1):
        loads, reference = stage_loads(subckt, stages, ideal(sizes))
        gains = {output: loads[output] / ((1 + ratio) * sizes[output]) for output in sizes}
        if max(gains.values()) / min(gains.values()) - 1 < TOLERANCE:
            break
        # the geometric mean damps the swing between stages of a chain
        sizes = scaled({output: math.sqrt(sizes[output] * loads[output]) for output in sizes})
    else:
        raise SizerError(f"{subckt.name}: stage gains did not settle in {MAX_ITERATIONS} iterations")

    balanced = ideal(sizes)
    widths = {name: round_width(devices[name].kind, width, finger_max[devices[name].kind],
                                pfet_cap if devices[name].kind == "pfet" else None)
              for name, width in balanced.items()}
    rounded_loads, _ = stage_loads(subckt, stages, widths)
    for stage in stages:
        stage.load = loads[stage.output]
        stage.gain, stage.imbalance = stage_figures(subckt, stage, ratio, loads[stage.output], balanced, factor)
        stage.rounded_gain, stage.rounded_imbalance = stage_figures(subckt, stage, ratio,
                                                                rounded_loads[stage.output], widths, factor)

    return Sizing(subckt.name, ratio, input_limit, pfet_cap, stages, stage_of, depth, sizes,
                  balanced, widths, reference, iteration, longest_path(subckt, stages), factor)


def round_width(kind, width, finger_max, cap=None) -> float:
    """On the 0.01 um grid, at least the kind's minimum, and out of any width no folding reaches."""
    least = Decimal(str(MIN_WIDTH[kind]))
    tallest = Decimal(str(finger_max))
    value = max(Decimal(f"{width:.9f}").quantize(GRID, rounding=ROUND_HALF_UP), least)

    # n fingers span n * least to n * tallest, so (n * tallest, (n + 1) * least) is out of reach
    count = 1
    while count * tallest < (count + 1) * least:
        low, high = count * tallest, (count + 1) * least
        if low < value < high:
            value = low if value - low < high - value else high
            break
        count += 1

    if cap is not None:
        value = min(value, Decimal(str(cap)).quantize(GRID))
    return float(value)


# comparison with the CDL

def compare(subckt, sizing) -> list[dict]:
    rows = []
    for device in subckt.devices:
        sized = sizing.widths[device.name]
        difference = device.w - sized
        rows.append({
            "device": device.name,
            "kind": device.kind,
            "stage": sizing.stage_of[device.name],
            "depth": sizing.depth[device.name],
            "l_um": device.l,
            "cdl_w_um": device.w,
            "sizer_w_um": sized,
            "difference_um": difference,
            "within_one_step": within_one_step(device.w, sized),
            "note": device.note,
        })
    return rows


def within_one_step(cdl, sized) -> bool:
    return abs(cdl - sized) <= STEP + 1e-9


def write_csv(rows, path) -> None:
    with open(path, "w", newline="", encoding="utf-8") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row["device"], row["kind"], row["stage"], row["depth"], f"{row['l_um']:g}",
                             f"{row['cdl_w_um']:g}", f"{row['sizer_w_um']:.2f}", f"{row['difference_um']:+.3f}",
                             "yes" if row["within_one_step"] else "no", row["note"]])


def read_csv(path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise SizerError(f"{path} is missing: run make cells")
    with open(path, newline="", encoding="utf-8") as handle:
        table = list(csv.reader(handle))
    if not table or tuple(table[0]) != COLUMNS:
        raise SizerError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(table[1:], 2):
        if len(fields) != len(COLUMNS):
            raise SizerError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        try:
            row["depth"] = int(row["depth"])
            for key in ("l_um", "cdl_w_um", "sizer_w_um", "difference_um"):
                row[key] = float(row[key])
        except ValueError as error:
            raise SizerError(f"{path}:{number}: {error}") from None
        if row["within_one_step"] not in ("yes", "no"):
            raise SizerError(f"{path}:{number}: within_one_step is '{row['within_one_step']}', not yes or no")
        row["within_one_step"] = row["within_one_step"] == "yes"
        rows.append(row)
    if not rows:
        raise SizerError(f"{path}: no devices")
    return rows


def disagreements(rows) -> list[str]:
    """Devices whose CDL width is more than one grid step from the sizer's and whose line gives no reason."""
    found = []
    for row in rows:
        if within_one_step(row["cdl_w_um"], row["sizer_w_um"]) or row["note"].strip():
            continue
        found.append(f"{row['device']}: CDL {row['cdl_w_um']:g} um, sizer {row['sizer_w_um']:.2f} um, "
                     f"and no comment on its CDL line gives the reason")
    return found


def summary(sizing) -> str:
    stages = ", ".join(f"{stage.output} {stage.imbalance:.2f} (rounded {stage.rounded_imbalance:.2f})"
                       for stage in sizing.stages)
    return (f"{sizing.cell}: stage imbalance (rise over fall gain) {stages}; gain {sizing.stages[0].gain:.2f}, "
            f"{len(sizing.longest)} stages to {sizing.longest[-1]}, {sizing.delay:.2f} tau")
