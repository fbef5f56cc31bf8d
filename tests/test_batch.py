"""The shared ngspice runner and SPICE line reader."""

import os
from pathlib import Path

import pytest

from sameheightsynth import batch


def test_continuation_lines_join_the_line_above():
    text = ".subckt cell A\n+ B Y\nX1 A B Y nand\n+ w=1\n.ends\n"
    assert batch.joined_lines(text) == [".subckt cell A  B Y", "X1 A B Y nand  w=1", ".ends"]


def test_a_leading_continuation_stays_a_line_of_its_own():
    assert batch.joined_lines("+ orphan\nR1 a b 1\n") == ["+ orphan", "R1 a b 1"]


def kit_spinit():
    root = Path(os.environ.get("PDK_ROOT") or "/opt/pdk")
    path = root / "sky130A/libs.tech/combined/spinit"
    if not path.is_file():
        pytest.fail(f"the kit's start-up file {path} is missing")
    return [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set ")]


def test_every_run_starts_with_the_kits_lines():
    lines = kit_spinit()
    assert lines, "the kit's start-up file sets nothing"
    assert sorted(lines) == sorted(batch.KIT_INIT)


def test_a_run_reads_the_deck_in_the_kits_compatibility_mode(tmp_path):
    deck = "* compatibility\nr1 a 0 1\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    printed = batch.run(deck, tmp_path, "mode.sp", RuntimeError)
    assert "Compatibility modes selected: hs a" in printed
    assert (tmp_path / ".spiceinit").read_text().splitlines() == ["set num_threads=1", *batch.KIT_INIT]


def test_the_start_up_lines_follow_the_callers(tmp_path):
    environment = batch.spice_environment(tmp_path, ("set numdgt=10",))
    assert environment["SPICE_USERINIT_DIR"] == str(tmp_path)
    assert environment["OMP_NUM_THREADS"] == "1"
    assert (tmp_path / ".spiceinit").read_text() == "set numdgt=10\nset ngbehavior=hsa\nset ng_nomodcheck\n"
