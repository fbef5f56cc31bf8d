#!/usr/bin/env python3
"""Build each cell alone on one core and print its build time and the placements tried."""

import argparse
import json
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class BenchError(Exception):
    pass


def read_report(path: Path) -> dict:
    try:
        report = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path} is missing") from None
    except json.JSONDecodeError as error:
        raise BenchError(f"{path}: not JSON ({error})") from None
    for key in ("cell", "sites", "placements_tried", "rip_ups", "seconds"):
        if key not in report:
            raise BenchError(f"{path}: no '{key}' entry")
    return report


def bench(cell: str, core: int, out: Path, python: str) -> dict:
    taskset = shutil.which("taskset")
    if taskset is None:
        raise BenchError("taskset is not on PATH, so the build cannot be held to one core")
    command = [taskset, "-c", str(core), python, "-m", "sameheightsynth.cli", "build",
               str(ROOT / "cells" / f"{cell}.cdl"), "--out", str(out)]
    started = time.monotonic()
    finished = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    wall = time.monotonic() - started
    if finished.returncode:
        raise BenchError(f"{cell}: build failed (exit {finished.returncode}): {finished.stderr.strip()}")
    report = read_report(out / "reports" / f"{cell}.layout.json")
    report["wall_seconds"] = round(wall, 1)
    return report


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--core", type=int, default=0, help="the one core to run on (default 0)")
    parser.add_argument("--python", default=sys.executable)
    parser.add_argument("--json", type=Path, help="also write the figures here")
    options = parser.parse_args(argv)

    rows = []
    with tempfile.TemporaryDirectory(prefix="bench_cells.") as folder:
        for cell in options.cells:
            try:
                for name, target in (("strength.json", "strength"), ("gate_capacitance.json", "gate-capacitance")):
                    source = ROOT / "build" / name
                    if not source.is_file():
                        raise BenchError(f"{source} is missing: run make {target}")
                    shutil.copy(source, Path(folder) / name)
                rows.append(bench(cell, options.core, Path(folder), options.python))
            except BenchError as error:
                print(f"bench_cells: {error}", file=sys.stderr)
                return 1

    print(f"{'cell':<12} {'sites':>5} {'tried':>5} {'rip-ups':>7} {'build s':>8} {'wall s':>7}")
    for row in rows:
        print(f"{row['cell']:<12} {row['sites']:>5} {row['placements_tried']:>5} {row['rip_ups']:>7} "
              f"{row['seconds']:>8} {row['wall_seconds']:>7}")
    if options.json:
        options.json.parent.mkdir(parents=True, exist_ok=True)
        options.json.write_text(json.dumps(rows, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
