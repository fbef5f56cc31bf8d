"""Pin access of a cell by OpenROAD's detailed router, at every orientation and met1 track phase."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .netlist import POWER_PORTS, NetlistError, read_cell

ORIENTATIONS = ("R0", "MX", "MY", "R180")
FLIPPED = ("MX", "R180")
SITE = 0.46
ROW_HEIGHT = 2.72

# 0.46 um sites against 0.34 um met1 x tracks repeat after 17 sites (23 tracks), so a cell placed
# at 17 site positions in a row meets every phase of the tracks
PHASES = 17

# Rows counted up from the core's lower edge. initialize_floorplan makes the even rows R0 and the
# odd rows MX, and two empty rows lie between orientations.
ROW_OF = {"R0": 0, "MX": 3, "MY": 6, "R180": 9}
ROWS = 10
MARGIN_ROWS = 2
GAP_SITES = 8

FLOW_HOME = "/opt/orfs/flow"
TECH_LEF = "platforms/sky130hd/lef/sky130_fd_sc_hd.tlef"
MAKE_TRACKS = "platforms/sky130hd/make_tracks.tcl"
SIGNAL_LAYERS = "met1-met5"
# a hung run fails the check
TIMEOUT = 600

MARKER = "pin_access probe: pin_access returned"
PLACED = re.compile(r"^pin_access probe: placed (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)$")
TRACKS = re.compile(r"^pin_access probe: met1 x tracks (\d+) (-?\d+) (\d+)$")
NO_ACCESS = re.compile(r"^\[ERROR DRT-0073\] No access point for (\S+)/(\S+) \((\S+)\)\.$")
# openroad repeats the last error as the script's failure, with its file and line
NO_ACCESS_EXIT = re.compile(r"^Error: \S+, \d+ DRT-0073$")
PIN_COUNT = re.compile(r"^#stdCellPinCnt\s*=\s*(\d+)$")
UNIQUE = re.compile(r"^\[INFO DRT-0164\] Number of unique instances = (\d+)\.$")
VERSION = re.compile(r"^pin_access probe: openroad (\S+)$")
CRASH = re.compile(r"^Signal \d+ received|^Stack trace:|Segmentation fault|core dumped")
ERROR = re.compile(r"^(\[ERROR |Error\b)")
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# Warnings a sound probe prints: the missing Liberty (timing plays no part here) and the LEF58 rules
# of the platform's tech LEF that TritonRoute skips. Any other warning stops the check, so that a
# LEF read only in part can't pass.
KNOWN_WARNINGS = re.compile(r"^\[WARNING (ORD-2011\] LEF master \S+ has no liberty cell\.$"
                            r"|DRT-0349\] LEF58_ENCLOSURE with no CUTCLASS is not supported\.)")


class CheckError(Exception):
    """The probe could not run, or openroad printed something it does not expect."""


@dataclass(frozen=True)
class Placement:
    orientation: str
    phase: int
    x: float
    y: float

    @property
    def name(self):
        return f"p_{self.orientation}_{self.phase}"


@dataclass
class Run:
    """What one openroad run printed, read."""

    clean: bool
    failures: list = field(default_factory=list)      # (instance, pin)
    placed: dict = field(default_factory=dict)        # instance -> (x0, y0, x1, y1, orientation), dbu
    tracks: tuple | None = None                       # dbu per um, origin, step of the met1 x tracks
    pin_count: int | None = None
    unique_instances: int | None = None
    version: str | None = None


@dataclass
class Result:
    cell: str
    pins: list
    placements: list
    lef: str = ""
    lef_sha256: str = ""
    track_offsets: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)      # (orientation, phase, pin)
    runs: int = 0
    version: str | None = None

    def unreachable(self):
        counts = {}
        for _, _, pin in self.failures:
            counts[pin] = counts.get(pin, 0) + 1
        return dict(sorted(counts.items()))

    def summary(self):
        counts = self.unreachable()
        head = f"{self.cell}: {len(self.placements)} placements"
        if not counts:
            return f"{head}, every pin reached"
        return head + "".join(f", pin {pin} unreachable in {count}" for pin, count in counts.items())

    def record(self):
        return {
            "lef": self.lef,
            "lef_sha256": self.lef_sha256,
            "placements": len(self.placements),
            "signal_pins": self.pins,
            "openroad": self.version,
            "openroad_runs": self.runs,
            "unreachable": self.unreachable(),
            "failures": [{"orientation": orientation, "phase": phase, "pin": pin,
                          "track_offset_um": self.track_offsets[(orientation, phase)]}
                         for orientation, phase, pin in self.failures],
        }


# Cell views

def signal_pins(cdl_path, cell):
    """Signal pins in *.PININFO order, supply and body pins left out."""
    if not Path(cdl_path).is_file():
        raise CheckError(f"no CDL {cdl_path}")
    try:
        subckt = read_cell(cdl_path, cell)
    except NetlistError as error:
        raise CheckError(str(error)) from None
    pins = [pin for pin in subckt.pininfo if pin not in POWER_PORTS]
    if not pins:
        raise CheckError(f"{cell} has no signal pin in {cdl_path}")
    for pin in pins:
        if not NAME.match(pin):
            raise CheckError(f"pin {pin} of {cell} is not a plain Verilog name")
    return pins


def macro(lef_path, cell):
    """Width, height and pin names of one MACRO of a LEF file."""
    try:
        text = Path(lef_path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read LEF {lef_path}: {getattr(error, 'strerror', None) or error}") from None
    name = re.escape(cell)
    found = re.search(rf"^\s*MACRO\s+{name}\s*$(.*?)^\s*END\s+{name}\s*$", text, re.M | re.S)
    if not found:
        raise CheckError(f"no MACRO {cell} in {lef_path}")
    body = found.group(1)
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
    if not size:
        raise CheckError(f"MACRO {cell} in {lef_path} has no SIZE")
    return float(size.group(1)), float(size.group(2)), re.findall(r"^\s*PIN\s+(\S+)\s*$", body, re.M)


def check_views(cell, pins, width, height, lef_pins, lef_path):
    if not math.isclose(height, ROW_HEIGHT, abs_tol=1e-6):
        raise CheckError(f"{cell} is {height} um high in {lef_path}, not one {ROW_HEIGHT} um row")
    if not math.isclose(width / SITE, round(width / SITE), abs_tol=1e-6):
        raise CheckError(f"{cell} is {width} um wide in {lef_path}, not a whole number of {SITE} um sites")
    missing = [pin for pin in pins if pin not in lef_pins]
    if missing:
        raise CheckError(f"pin {', '.join(missing)} of {cell} is not in {lef_path}")


# Probe design

def slot_sites(width):
    """Sites from one cell to the next in a row, 17n + 1 so that each cell is one phase on from the last."""
    return PHASES * math.ceil((round(width / SITE) + GAP_SITES - 1) / PHASES) + 1


def placements(width):
    slot = slot_sites(width)
    left = PHASES * SITE
    return [Placement(orientation, phase, round(left + phase * slot * SITE, 3),
                      round((MARGIN_ROWS + ROW_OF[orientation]) * ROW_HEIGHT, 3))
            for orientation in ORIENTATIONS for phase in range(PHASES)]


def floorplan(width):
    """Die and core areas, um, with the core a whole number of 17-site spans from the die's edge."""
    left = PHASES * SITE
    core_width = PHASES * slot_sites(width) * SITE
    die = (0, 0, round(2 * left + core_width, 3), round((2 * MARGIN_ROWS + ROWS) * ROW_HEIGHT, 3))
    core = (round(left, 3), round(MARGIN_ROWS * ROW_HEIGHT, 3), round(left + core_width, 3),
            round((MARGIN_ROWS + ROWS) * ROW_HEIGHT, 3))
    return die, core


def netlist(cell, pins, placed, cut=frozenset()):
    """Each signal pin on a net of its own, and the pins in cut (instance, pin) on none. The nets
    are wires, not ports, because pin_access stops on every top-level port that has no pin shape."""
    nets = []
    instances = []
    for placement in placed:
        connections = []
        for pin in pins:
            if (placement.name, pin) in cut:
                continue
            net = f"{placement.name}_{pin}"
            nets.append(net)
            connections.append(f".{pin}({net})")
        instances.append(f"  {cell} {placement.name} ({', '.join(connections)});")
    lines = ["module probe ();", *(f"  wire {net};" for net in nets), *instances, "endmodule"]
    return "\n".join(lines) + "\n"


def tcl_path(path):
    text = str(Path(path).resolve())
    if re.search(r"[{}\\]", text):
        raise CheckError(f"path {text!r} holds a brace or backslash, which the probe script can't quote")
    return "{" + text + "}"


def script(tech_lef, cell_lef, make_tracks, die, core, placed):
    items = " ".join(f"{{{p.name} {p.x} {p.y} {p.orientation}}}" for p in placed)
    die_area = " ".join(str(value) for value in die)
    core_area = " ".join(str(value) for value in core)
    return f"""\
puts "pin_access probe: openroad [ord::openroad_version]"
read_lef {tcl_path(tech_lef)}
read_lef {tcl_path(cell_lef)}
read_verilog probe.v
link_design probe
initialize_floorplan -die_area {{{die_area}}} -core_area {{{core_area}}} -site unithd
source {tcl_path(make_tracks)}
set_routing_layers -signal {SIGNAL_LAYERS}

# placement, each cell in a row of its own flip
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach row [$block getRows] {{
  set row_orientation([lindex [$row getOrigin] 1]) [$row getOrient]
}}
foreach item {{{items}}} {{
  lassign $item name x y orientation
  set inst [$block findInst $name]
  if {{$inst eq "NULL"}} {{
    error "pin_access probe: no instance $name"
  }}
  set y_dbu [expr {{round($y * $dbu)}}]
  set wanted [expr {{$orientation in {{{' '.join(FLIPPED)}}} ? "MX" : "R0"}}]
  if {{![info exists row_orientation($y_dbu)] || $row_orientation($y_dbu) ne $wanted}} {{
    error "pin_access probe: $name ($orientation) does not lie in an $wanted row"
  }}
  $inst setOrient $orientation
  $inst setLocation [expr {{round($x * $dbu)}}] $y_dbu
  $inst setPlacementStatus PLACED
  set box [$inst getBBox]
  puts "pin_access probe: placed $name [$box xMin] [$box yMin] [$box xMax] [$box yMax] [$inst getOrient]"
}}

set xs [[$block findTrackGrid [[ord::get_db_tech] findLayer met1]] getGridX]
puts "pin_access probe: met1 x tracks $dbu [lindex $xs 0] [expr {{[lindex $xs 1] - [lindex $xs 0]}}]"

pin_access
puts "{MARKER}"
"""


# Reading a run

def read_run(text, returncode, cell, names, pins):
    """Sort one run's output into a clean end or failures at named pins; anything else raises."""
    lines = text.splitlines()
    run = Run(clean=MARKER in lines)
    for line in lines:
        if CRASH.search(line):
            raise CheckError(f"openroad crashed: {line.strip()}")
        if line.startswith("[WARNING") and not KNOWN_WARNINGS.match(line):
            raise CheckError(f"unexpected openroad warning: {line.strip()}")
        if match := PLACED.match(line):
            run.placed[match.group(1)] = tuple(int(value) for value in match.group(2, 3, 4, 5)) + (match.group(6),)
        elif match := TRACKS.match(line):
            run.tracks = tuple(int(value) for value in match.groups())
        elif match := PIN_COUNT.match(line):
            run.pin_count = int(match.group(1))
        elif match := UNIQUE.match(line):
            run.unique_instances = int(match.group(1))
        elif match := VERSION.match(line):
            run.version = match.group(1)

    errors = [line for line in lines if ERROR.match(line)]
    if run.clean:
        if returncode != 0 or errors:
            raise CheckError(f"openroad ended with status {returncode} after the marker"
                             + (f": {errors[0]}" if errors else ""))
        return run

    if not errors:
        raise CheckError(f"openroad ended with status {returncode} before pin_access returned, "
                         "with no error line")
    exits = [line for line in errors if line.startswith("Error")]
    for line in errors:
        if line in exits:
            if not NO_ACCESS_EXIT.match(line) or len(exits) > 1:
                raise CheckError(f"openroad failed: {line}")
            continue
        match = NO_ACCESS.match(line)
        if not match:
            raise CheckError(f"openroad failed: {line}")
        instance, pin, master = match.groups()
        if master != cell or instance not in names or pin not in pins:
            raise CheckError(f"no access point reported for a pin the probe did not place: {line}")
        run.failures.append((instance, pin))
    if not run.failures or not exits or returncode == 0:
        raise CheckError(f"openroad ended with status {returncode} and no DRT-0073 failure it could read")
    return run


def track_offsets(run, placed, width):
    """Distance, um, from each cell's left edge to the next met1 x track; raises on a misplaced cell."""
    if run.tracks is None:
        raise CheckError("openroad did not report the met1 x tracks")
    dbu, origin, step = run.tracks
    offsets = {}
    for placement in placed:
        box = run.placed.get(placement.name)
        expected = (round(placement.x * dbu), round(placement.y * dbu),
                    round((placement.x + width) * dbu), round((placement.y + ROW_HEIGHT) * dbu),
                    placement.orientation)
        if box != expected:
            raise CheckError(f"{placement.name} was placed at {box}, not {expected}")
        offsets[(placement.orientation, placement.phase)] = round(((origin - box[0]) % step) / dbu, 3)
    site = round(SITE * dbu)
    phases = step // math.gcd(site, step)
    if phases != PHASES:
        raise CheckError(f"met1 x tracks every {step / dbu} um give {phases} phases against the sites, "
                         f"and the probe places {PHASES}")
    return offsets


# Probe

def openroad_run(work, timeout=TIMEOUT):
    executable = shutil.which("openroad")
    if executable is None:
        raise CheckError("openroad is not on PATH")
    try:
        completed = subprocess.run([executable, "-no_init", "-no_splash", "-threads", "1", "-exit", "probe.tcl"],
                                   cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                   errors="replace", timeout=timeout)
    except subprocess.TimeoutExpired:
        raise CheckError(f"openroad ran past {timeout} s in {work}") from None
    except OSError as error:
        raise CheckError(f"cannot start openroad: {error}") from None
    return completed.stdout, completed.returncode


def probe(cell, lef_path, cdl_path, work, flow_home=FLOW_HOME, phases=PHASES):
    """Place the cell at every orientation and phase and read what pin_access makes of each pin.

    pin_access finds access points for the first instance of each set it takes as alike (same
    master and orientation, whatever the met1 x phase) and hands them to the rest of the set. So we
    give each phase runs of its own, with one instance an orientation, and a run must report as many
    unique instances as it placed. pin_access names only the first pin of an instance that has no
    access point, so we leave that pin unconnected (pin_access then skips it) and run the phase
    again, until a run ends cleanly."""
    tech_lef = Path(flow_home) / TECH_LEF
    make_tracks = Path(flow_home) / MAKE_TRACKS
    for path in (tech_lef, make_tracks):
        if not path.is_file():
            raise CheckError(f"no {path} (is --flow-home right?)")
    if not Path(lef_path).is_file():
        raise CheckError(f"no LEF {lef_path}")
    pins = signal_pins(cdl_path, cell)

    # the LEF is read from a copy, because the cell may be rebuilt while the probe runs
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    for old in work.glob("phase*.log"):
        old.unlink()
    snapshot = work / "cell.lef"
    shutil.copyfile(lef_path, snapshot)
    width, height, lef_pins = macro(snapshot, cell)
    check_views(cell, pins, width, height, lef_pins, lef_path)

    if not 1 <= phases <= PHASES:
        raise CheckError(f"{phases} phases asked for, and there are 1 to {PHASES}")
    placed = [placement for placement in placements(width) if placement.phase < phases]
    die, core = floorplan(width)
    result = Result(cell, pins, placed, lef=str(lef_path),
                    lef_sha256=hashlib.sha256(snapshot.read_bytes()).hexdigest())
    for phase in range(phases):
        group = [placement for placement in placed if placement.phase == phase]
        scripts = (tech_lef, snapshot, make_tracks, die, core, group)
        for orientation, pin in probe_phase(cell, pins, width, group, scripts, work / f"phase{phase:02d}", result):
            result.failures.append((orientation, phase, pin))
    result.failures.sort(key=lambda item: (ORIENTATIONS.index(item[0]), item[1], pins.index(item[2])))
    if phases == PHASES:
        check_phases(result.track_offsets)
    return result


def probe_phase(cell, pins, width, group, scripts, log_stem, result):
    """(orientation, pin) of every pin of the group that has no access point."""
    work = log_stem.parent
    names = {placement.name: placement for placement in group}
    cut = set()
    failures = []
    for attempt in range(len(group) * len(pins) + 1):
        log = log_stem.with_name(f"{log_stem.name}_run{attempt}.log")
        (work / "probe.v").write_text(netlist(cell, pins, group, cut))
        (work / "probe.tcl").write_text(script(*scripts))
        text, returncode = openroad_run(work)
        log.write_text(text)
        result.runs += 1
        try:
            run = read_run(text, returncode, cell, set(names), pins)
            result.track_offsets.update(track_offsets(run, group, width))
            if run.unique_instances != len(group):
                raise CheckError(f"pin_access took {len(group)} instances as {run.unique_instances} "
                                 "unique ones, and finds access points for one of each only")
            connected = len(group) * len(pins) - len(cut)
            if run.clean and run.pin_count != connected:
                raise CheckError(f"pin_access counted {run.pin_count} pins, and the probe connected {connected}")
            for instance, pin in run.failures:
                if (instance, pin) in cut:
                    raise CheckError(f"pin_access reported {instance}/{pin}, which the probe left unconnected")
        except CheckError as error:
            raise CheckError(f"{error} ({log})") from None
        result.version = result.version or run.version
        if run.clean:
            return failures
        for instance, pin in run.failures:
            cut.add((instance, pin))
            failures.append((names[instance].orientation, pin))
    raise CheckError(f"no clean pin_access run in {len(group) * len(pins) + 1} runs ({log_stem.name})")


def check_phases(offsets):
    for orientation in ORIENTATIONS:
        seen = {offset for (where, _), offset in offsets.items() if where == orientation}
        if len(seen) != PHASES:
            raise CheckError(f"the {orientation} placements meet {len(seen)} met1 track phases, not {PHASES}")


# Command line

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.pin_access",
                                     description="pin access of cells by OpenROAD's detailed router")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    lef = parser.add_mutually_exclusive_group(required=True)
    lef.add_argument("--lef-dir", help="folder of CELL.lef")
    lef.add_argument("--lef", help="one LEF that holds every named cell (the platform's merged LEF)")
    cdl = parser.add_mutually_exclusive_group(required=True)
    cdl.add_argument("--cdl-dir", help="folder of CELL.cdl")
    cdl.add_argument("--cdl", help="one CDL that holds every named cell")
    parser.add_argument("--out", required=True, help="JSON report")
    parser.add_argument("--work", default="build/pin_access", help="run folders, one a cell (default build/pin_access)")
    parser.add_argument("--flow-home", default=FLOW_HOME, help=f"ORFS flow folder (default {FLOW_HOME})")
    parser.add_argument("--phases", type=int, default=PHASES,
                        help=f"met1 track phases to place each orientation at, from the first (default all {PHASES})")
    arguments = parser.parse_args(argv)

    report = {"flow_home": arguments.flow_home, "cells": {}}
    status = 0
    for cell in arguments.cells:
        lef_path = Path(arguments.lef) if arguments.lef else Path(arguments.lef_dir) / f"{cell}.lef"
        cdl_path = Path(arguments.cdl) if arguments.cdl else Path(arguments.cdl_dir) / f"{cell}.cdl"
        try:
            result = probe(cell, lef_path, cdl_path, Path(arguments.work) / cell, arguments.flow_home,
                           arguments.phases)
        except CheckError as error:
            print(f"{cell}: check could not run: {error}")
            report["cells"][cell] = {"error": str(error)}
            status = 2
            continue
        print(result.summary())
        report["cells"][cell] = result.record()
        if result.failures and status == 0:
            status = 1

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return status


if __name__ == "__main__":
    sys.exit(main())
