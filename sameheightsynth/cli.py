"""The sameheightsynth command."""

from __future__ import annotations

import argparse
import json
import sys
import time
from pathlib import Path

from . import cell as cell_module
from . import elmore, sizer
from . import gate_capacitance as gate_module
from . import rules as rules_module
from .folder import FoldError
from .layout import replace_atomically, write_gds
from .lef import write_lef
from .netlist import NetlistError, read_cell
from .placer import PlaceError


def report(cell, seconds) -> dict:
    placement = cell.placement
    return {
        "cell": cell.name,
        "width_um": cell.width / 1000,
        "sites": cell.width // cell.tech.site,
        "columns": [column.gate for column in placement.columns],
        "placements_tried": cell.tried,
        "rip_ups": cell.routed.rip_ups,
        "access": [{"net": a.net, "x_um": a.x / 1000, "y_um": a.y / 1000, "side": a.side} for a in cell.access],
        "seconds": round(seconds, 1),
    }


def build_command(arguments) -> int:
    out = Path(arguments.out)
    ratio = currents = gate_capacitance = None
    failures = 0
    parasitics = elmore.Parasitics.from_rules(rules_module.load())
    for path in arguments.cdl:
        started = time.monotonic()
        try:
            subckt = read_cell(path)
            if ratio is None:
                ratio = sizer.load_strength(out / "strength.json")
                currents = sizer.load_on_currents(out / "strength.json")
            if gate_capacitance is None:
                gate_capacitance = gate_module.load(out / "gate_capacitance.json")
            sizing = sizer.size(subckt, ratio, currents=currents)
            cell = cell_module.build(path)
            delays = elmore.report(cell, parasitics, gate_capacitance)
        except sizer.StrengthFileError as error:
            print(f"sameheightsynth: {error}", file=sys.stderr)
            return 1
        except gate_module.GateCapacitanceError as error:
            print(f"sameheightsynth: {error} (run make gate-capacitance)", file=sys.stderr)
            return 1
        except (NetlistError, FoldError, PlaceError, cell_module.BuildError, sizer.SizerError,
                elmore.ElmoreError) as error:
            print(f"sameheightsynth: {error}", file=sys.stderr)
            failures += 1
            continue
        write_gds(cell, out / "gds" / f"{cell.name}.gds")
        write_lef(cell, out / "lef" / f"{cell.name}.lef")
        summary = report(cell, time.monotonic() - started)
        text = json.dumps(summary, indent=1) + "\n"
        replace_atomically(out / "reports" / f"{cell.name}.layout.json",
                           lambda temporary: Path(temporary).write_text(text))
        text = elmore.csv_text(delays)
        replace_atomically(out / "reports" / f"{cell.name}.elmore.csv",
                           lambda temporary: Path(temporary).write_text(text))
        rows = sizer.compare(cell.subckt, sizing)
        replace_atomically(out / "reports" / f"{cell.name}.sizing.csv",
                           lambda temporary: sizer.write_csv(rows, temporary))
        print(f"{cell.name}: {summary['sites']} sites, {len(summary['columns'])} columns, "
              f"placement {cell.tried}, {summary['rip_ups']} rip-ups, {summary['seconds']} s")
        print(sizer.summary(sizing))
    return 1 if failures else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="sameheightsynth",
                                     description="SKY130 standard cells from hand-written CDL")
    commands = parser.add_subparsers(dest="command", required=True)
    build = commands.add_parser("build", help="write the GDS, LEF, layout report and sizing report of each cell")
    build.add_argument("cdl", nargs="+", help="cell netlists (cells/NAME.cdl)")
    build.add_argument("--out", default="build", help="build folder (default build)")
    build.set_defaults(run=build_command)
    arguments = parser.parse_args(argv)
    return arguments.run(arguments)


if __name__ == "__main__":
    sys.exit(main())
