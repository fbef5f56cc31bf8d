"""The build modules import one way only: flat below compose, both below cell."""

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGE = ROOT / "sameheightsynth"
BUILD_MODULES = ("flat", "compose", "cell")


def loaded_after(module):
    """Names of the build modules in sys.modules after a fresh interpreter imports module alone."""
    script = (f"import sys, sameheightsynth.{module}\n"
              f"print(' '.join(name for name in {BUILD_MODULES!r} if 'sameheightsynth.' + name in sys.modules))")
    result = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return set(result.stdout.split())


@pytest.mark.parametrize("module, wanted", [("flat", {"flat"}),
                                            ("compose", {"flat", "compose"}),
                                            ("cell", {"flat", "compose", "cell"})])
def test_each_module_loads_only_those_below_it(module, wanted):
    assert loaded_after(module) == wanted


def test_loading_a_missing_module_fails():
    with pytest.raises(AssertionError, match="nokit"):
        loaded_after("nokit")


def nested_imports(path):
    tree = ast.parse(path.read_text(), str(path))
    top = set(map(id, tree.body))
    return [node.lineno for node in ast.walk(tree)
            if isinstance(node, (ast.Import, ast.ImportFrom)) and id(node) not in top]


@pytest.mark.parametrize("module", BUILD_MODULES)
def test_no_imports_inside_functions(module):
    assert nested_imports(PACKAGE / f"{module}.py") == []


def test_nested_import_is_found(tmp_path):
    path = tmp_path / "circle.py"
    path.write_text("import os\n\n\ndef build():\n    from . import cell\n    return cell\n")
    assert nested_imports(path) == [5]


def test_cell_keeps_its_names():
    from sameheightsynth import cell, compose, flat

    assert cell.Cell is flat.Cell is compose.Cell
    assert cell.BuildError is flat.BuildError is compose.BuildError
    assert cell.metal_faults is flat.metal_faults
    assert cell.build_flat is flat.build_flat
    assert callable(cell.build)
