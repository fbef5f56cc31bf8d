"""Checks of the routed block's flow that the sign-off command does not make.

`synth NETLIST CELL...` reads the gate-level netlist that Yosys wrote and stops the flow when it
holds a kit XOR or XNOR cell or leaves out one of the named cells (design review rows 19 and 20).
Every statement of the netlist must be one that Yosys's write_verilog gives, so that a garbled or
cut netlist fails instead of passing with cells unseen.

`router BLOCK CELL...` reads what OpenROAD's router said about the named cells in the finished run:
pins with no access point, the detailed router's violations that name one of their instances, and
antenna violations. It fails when a section it needs is missing from the logs.
"""

from __future__ import annotations

import argparse
import json
import re
import sys
from collections import Counter
from pathlib import Path

from .pin_access import NO_ACCESS

KIT_XOR = re.compile(r"^sky130_fd_sc_\w+__x(n)?or\d+_\d+$")

_IDENT = r"(?:[A-Za-z_][A-Za-z0-9_$]*|\\\S+)"
_INSTANCE = re.compile(rf"^({_IDENT})\s+({_IDENT})\s*\((.*)\)$", re.S)
_DECLARATION = re.compile(r"^(input|output|inout|wire|reg|assign|supply0|supply1)\b")
_ATTRIBUTE = re.compile(r"\(\*.*?\*\)", re.S)
_COMMENT = re.compile(r"/\*.*?\*/|//[^\n]*", re.S)


class NetlistError(Exception):
    """The netlist can't be read, or breaks a rule of the flow."""


def instances(text: str) -> dict[str, Counter]:
    """Instance counts by cell type, module by module, of a Yosys gate-level netlist."""
    return {module: Counter(named.values()) for module, named in named_instances(text).items()}


def named_instances(text: str) -> dict[str, dict[str, str]]:
    """Cell type by instance name, module by module; escaped names lose their backslash."""
    text = _ATTRIBUTE.sub(" ", _COMMENT.sub(" ", text))
    modules: dict[str, dict[str, str]] = {}
    current: str | None = None
    # a statement ends at ';', and endmodule stands alone
    tokens = re.split(r"(;|\bendmodule\b)", text)
    statement = ""
    for token in tokens:
        if token == ";":
            current = _statement(statement.strip(), current, modules)
            statement = ""
        elif token == "endmodule":
            if statement.strip():
                raise NetlistError(f"unparsed text before endmodule: {statement.strip()[:60]!r}")
            if current is None:
                raise NetlistError("endmodule with no module")
            current = None
            statement = ""
        else:
            statement += token
    if statement.strip():
        raise NetlistError(f"text after the last statement: {statement.strip()[:60]!r}")
    if current is not None:
        raise NetlistError(f"module {current} has no endmodule")
    if not modules:
        raise NetlistError("no module")
    return modules


def _statement(statement: str, current: str | None, modules: dict[str, dict[str, str]]) -> str | None:
    if statement.startswith("module "):
        if current is not None:
            raise NetlistError(f"module inside module {current}")
        match = re.match(rf"module\s+({_IDENT})\s*(\(.*\))?$", statement, re.S)
        if not match:
            raise NetlistError(f"unparsed module header: {statement[:60]!r}")
        name = match.group(1)
        if name in modules:
            raise NetlistError(f"module {name} written twice")
        modules[name] = {}
        return name
    if current is None:
        raise NetlistError(f"statement outside a module: {statement[:60]!r}")
    if _DECLARATION.match(statement):
        return current
    match = _INSTANCE.match(statement)
    if not match:
        raise NetlistError(f"unparsed statement in {current}: {statement[:60]!r}")
    name = match.group(2).lstrip("\\")
    if name in modules[current]:
        raise NetlistError(f"instance {name} written twice in {current}")
    modules[current][name] = match.group(1)
    return current


def check_synth(text: str, cells: list[str], top: str | None = None) -> Counter:
    """Counts of the top module's cells; raises NetlistError when the flow must stop."""
    if not cells:
        raise NetlistError("no cells named to look for")
    modules = instances(text)
    if top is None:
        if len(modules) != 1:
            raise NetlistError(f"{len(modules)} modules and no top named: {sorted(modules)}")
        top = next(iter(modules))
    if top not in modules:
        raise NetlistError(f"no module {top}")
    counts = Counter()
    for module in modules.values():
        counts.update(module)
    kit = sorted(cell for cell in counts if KIT_XOR.match(cell))
    missing = [cell for cell in cells if counts[cell] == 0]
    problems = []
    if kit:
        problems.append("it holds the kit's " + ", ".join(kit))
    if missing:
        problems.append("it leaves out " + ", ".join(missing))
    if problems:
        raise NetlistError("; ".join(problems))
    return counts


_PIN_STAT = re.compile(r"^#(stdCellPinNoAp|stdCellPinCnt)\s*=\s*(\d+)\s*$", re.M)
_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
_ANTENNA = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
_DRC_ENTRY = re.compile(r"violation type: (.+)\n\s*srcs:(.*)\n\s*bbox = .* on Layer (\S+)")


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error.strerror}") from error


def _section(text: str, start: str, end: str, name: str) -> str:
    begin = text.find(start)
    stop = text.find(end, begin + 1)
    if begin < 0 or stop < 0:
        raise NetlistError(f"no {name} in the log ({start!r} to {end!r})")
    return text[begin:stop]


def drc_entries(text: str) -> list[tuple[str, list[str], str]]:
    """(type, sources, layer) of each violation in a detailed-route DRC report."""
    entries = [(kind.strip(), sources.split(), layer) for kind, sources, layer in _DRC_ENTRY.findall(text)]
    if text.count("violation type:") != len(entries):
        raise NetlistError(f"{text.count('violation type:')} violations but {len(entries)} read")
    return entries


def router_report(block: Path, cells: list[str], netlist: Path | None = None) -> dict:
    """What pin access, the detailed router and antenna repair said about our cells' instances."""
    logs, reports = block / "logs", block / "reports"
    named = named_instances(_read(netlist or block / "6_final.v"))
    if len(named) != 1:
        raise NetlistError(f"{len(named)} modules in the routed netlist")
    ours = {name: cell for name, cell in next(iter(named.values())).items() if cell in cells}
    if not ours:
        raise NetlistError("none of the cells is in the routed netlist")

    access = _section(_read(logs / "5_1_grt.log"), "Start pin access", "Complete pin access", "pin access")
    stats = dict(_PIN_STAT.findall(access))
    if set(stats) != {"stdCellPinNoAp", "stdCellPinCnt"}:
        raise NetlistError("the pin access summary lacks #stdCellPinNoAp or #stdCellPinCnt")
    no_access = [match.groups() for match in map(NO_ACCESS.match, access.splitlines())
                 if match and match.group(3) in cells]

    route = _read(logs / "5_2_route.log")
    counts = [int(value) for value in _VIOLATIONS.findall(route)]
    if not counts or "Complete detail routing" not in route:
        raise NetlistError("the detailed route log has no finished iterations")
    antenna = [int(value) for value in _ANTENNA.findall(route)]
    if not antenna:
        raise NetlistError("the detailed route log has no antenna check")

    # violations naming one of our instances, in the router's dumps between iterations and at the end
    dumps = {}
    for path in sorted(reports.glob("5_route_drc.rpt*")):
        entries = drc_entries(_read(path))
        touching = Counter()
        for kind, sources, layer in entries:
            for source in sources:
                if source.startswith("inst:") and source[5:].replace("\\", "") in ours:
                    touching[ours[source[5:].replace("\\", "")]] += 1
        dumps[path.name] = {"violations": len(entries), "naming_our_cells": dict(touching)}
    if "5_route_drc.rpt" not in dumps:
        raise NetlistError("no final detailed-route DRC report")

    return {
        "instances": dict(Counter(ours.values())),
        "pins_without_access": int(stats["stdCellPinNoAp"]),
        "pins": int(stats["stdCellPinCnt"]),
        "our_pins_without_access": [f"{inst}/{pin} ({cell})" for inst, pin, cell in no_access],
        "violations_by_iteration": counts,
        "drc_reports": dumps,
        "antenna_net_violations": antenna[-1],
    }


def router_problems(report: dict) -> list[str]:
    problems = []
    if report["pins_without_access"] or report["our_pins_without_access"]:
        problems.append(f"{report['pins_without_access']} pins with no access point")
    final = max(report["drc_reports"]["5_route_drc.rpt"]["violations"], report["violations_by_iteration"][-1])
    if final:
        problems.append(f"{final} violations after detailed routing")
    if report["antenna_net_violations"]:
        problems.append(f"{report['antenna_net_violations']} nets with antenna violations")
    return problems


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sameheightsynth.block")
    commands = parser.add_subparsers(dest="command", required=True)
    synth = commands.add_parser("synth", help="check the synthesised netlist")
    synth.add_argument("netlist", type=Path)
    synth.add_argument("cells", nargs="+")
    synth.add_argument("--top")
    router = commands.add_parser("router", help="what the router said about the cells")
    router.add_argument("block", type=Path, help="the run folder")
    router.add_argument("cells", nargs="+")
    router.add_argument("--out", type=Path)
    args = parser.parse_args(argv)

    if args.command == "synth":
        try:
            counts = check_synth(args.netlist.read_text(), args.cells, args.top)
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            print(f"block synthesis check FAILED on {args.netlist}: {error}; the flow stops here",
                  file=sys.stderr)
            return 1
        ours = ", ".join(f"{counts[cell]} {cell}" for cell in args.cells)
        print(f"block synthesis check: {ours}, and no kit XOR or XNOR in {args.netlist}")
        return 0

    try:
        report = router_report(args.block, args.cells)
    except (UnicodeDecodeError, NetlistError) as error:
        print(f"block router report FAILED on {args.block}: {error}", file=sys.stderr)
        return 2
    text = json.dumps(report, indent=2, sort_keys=True) + "\n"
    if args.out:
        args.out.write_text(text)
    print(text, end="")
    problems = router_problems(report)
    if problems:
        print("block router report: " + "; ".join(problems), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
