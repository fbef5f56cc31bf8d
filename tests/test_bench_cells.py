"""The one-core build benchmark reads each cell's layout report strictly."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_cells"

spec = importlib.util.spec_from_file_location("bench_cells", ROOT / "tools" / "bench_cells.py")
bench_cells = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cells)


def test_good_report():
    report = bench_cells.read_report(CASES / "good.layout.json")
    assert (report["placements_tried"], report["seconds"]) == (3, 4.2)


@pytest.mark.parametrize("name, phrase", [
    ("missing.layout.json", "is missing"),
    ("garbled.layout.json", "not JSON"),
    ("no_seconds.layout.json", "no 'seconds' entry"),
])
def test_bad_report(name, phrase):
    with pytest.raises(bench_cells.BenchError, match=phrase):
        bench_cells.read_report(CASES / name)


def test_failed_build_fails(tmp_path):
    with pytest.raises(bench_cells.BenchError, match="build failed"):
        bench_cells.bench("nokit_cell", 0, tmp_path, bench_cells.sys.executable)
