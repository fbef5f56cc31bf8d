"""The block flow's own checks: the synthesised netlist and the router's word on our cells."""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sameheightsynth import block

CASES = Path(__file__).parent / "cases" / "block_router"
OURS = ["sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1"]
ROOT = Path(__file__).parent.parent


def netlist(*cells):
    lines = ["module rangecmp6 (a, y);", "  input a;", "  output y;", "  wire n;"]
    lines += [f"  {cell} \\u{index}.x  (.A(a), .Y(y));" for index, cell in enumerate(cells)]
    return "\n".join(lines + ["endmodule", ""])


# synthesis

def test_all_four_pass_with_counts():
    counts = block.check_synth(netlist(*OURS, "sa_cmpgt_1", "sky130_fd_sc_hd__or2_1"), OURS)
    assert counts["sa_cmpgt_1"] == 2 and counts["sa_xor2_1"] == 1


@pytest.mark.parametrize("left_out", OURS)
def test_each_cell_left_out_fails(left_out):
    with pytest.raises(block.NetlistError, match=f"leaves out {left_out}"):
        block.check_synth(netlist(*[cell for cell in OURS if cell != left_out]), OURS)


@pytest.mark.parametrize("kit", ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor3_4"])
def test_kit_xor_or_xnor_fails(kit):
    with pytest.raises(block.NetlistError, match=kit):
        block.check_synth(netlist(*OURS, kit), OURS)


def test_kit_or_and_nor_pass():
    block.check_synth(netlist(*OURS, "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__nor2_1"), OURS)


@pytest.mark.parametrize("text, message", [
    ("", "no module"),
    (netlist(*OURS).replace("endmodule", ""), "no endmodule"),
    (netlist(*OURS).replace("  wire n;", "  always @(a) n = a;"), "unparsed statement"),
    (netlist(*OURS) + "junk", "after the last statement"),
    (netlist(*OURS, "sa_xor2_1").replace("\\u4.x", "\\u0.x"), "written twice"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(block.NetlistError, match=message):
        block.check_synth(text, OURS)


def test_yosys_escaped_names_and_attributes():
    text = ('(* top = 1 *)\nmodule rangecmp6 (a);\n  input a;\n  (* keep = 1 *)\n'
            '  sa_xor2_1 \\slice[5].cmp  (\n    .A(a)\n  );\nendmodule\n')
    assert block.named_instances(text) == {"rangecmp6": {"slice[5].cmp": "sa_xor2_1"}}


def test_missing_netlist_stops_the_flow(tmp_path):
    result = subprocess.run([sys.executable, "-m", "sameheightsynth.block", "synth", str(tmp_path / "none.v"),
                             *OURS], capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 1 and "flow stops" in result.stderr


# router

@pytest.fixture
def run(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "reports").mkdir()
    shutil.copy(CASES / "6_final.v", tmp_path / "6_final.v")
    shutil.copy(CASES / "5_1_grt.txt", tmp_path / "logs" / "5_1_grt.log")
    shutil.copy(CASES / "5_2_route.txt", tmp_path / "logs" / "5_2_route.log")
    shutil.copy(CASES / "5_route_drc.rpt-5.rpt", tmp_path / "reports" / "5_route_drc.rpt-5.rpt")
    (tmp_path / "reports" / "5_route_drc.rpt").write_text("")
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_clean_run(run):
    report = block.router_report(run, OURS)
    assert report["instances"] == {"sa_xnor2_1": 1, "sa_xor2_1": 1, "sa_cmpgt_1": 1}
    assert report["violations_by_iteration"] == [74, 46, 49, 20, 12, 12, 0]
    assert report["drc_reports"]["5_route_drc.rpt-5.rpt"] == {"violations": 12, "naming_our_cells": {"sa_xor2_1": 2}}
    assert block.router_problems(report) == []


def test_pin_without_access(run):
    edit(run / "logs" / "5_1_grt.log", "#stdCellPinNoAp        = 0",
         "[ERROR DRT-0073] No access point for par01/B (sa_xnor2_1).\n#stdCellPinNoAp        = 1")
    report = block.router_report(run, OURS)
    assert report["our_pins_without_access"] == ["par01/B (sa_xnor2_1)"]
    assert block.router_problems(report) == ["1 pins with no access point"]


def test_last_iteration_decides_in_both_orders(run):
    edit(run / "logs" / "5_2_route.log", "Number of violations = 0.", "Number of violations = 3.")
    edit(run / "logs" / "5_2_route.log", "Number of violations = 74.", "Number of violations = 0.")
    assert block.router_problems(block.router_report(run, OURS)) == ["3 violations after detailed routing"]


def test_final_report_with_a_violation(run):
    shutil.copy(run / "reports" / "5_route_drc.rpt-5.rpt", run / "reports" / "5_route_drc.rpt")
    report = block.router_report(run, OURS)
    assert report["drc_reports"]["5_route_drc.rpt"]["naming_our_cells"] == {"sa_xor2_1": 2}
    assert block.router_problems(report) == ["12 violations after detailed routing"]


def test_antenna_last_count_decides(run):
    edit(run / "logs" / "5_2_route.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin "
         "violations.\n[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found 0 net violations.\n"
         "[INFO ANT-0001] Found 0 pin violations.\n[INFO ANT-0002] Found 1 net violations.")
    assert block.router_problems(block.router_report(run, OURS)) == ["1 nets with antenna violations"]


@pytest.mark.parametrize("damage, message", [
    (lambda run: (run / "logs" / "5_1_grt.log").unlink(), "cannot read"),
    (lambda run: edit(run / "logs" / "5_1_grt.log", "Complete pin access", "Done"), "no pin access"),
    (lambda run: edit(run / "logs" / "5_1_grt.log", "#stdCellPinCnt", "#cells"), "stdCellPinCnt"),
    (lambda run: edit(run / "logs" / "5_2_route.log", "Complete detail routing", "stopped"), "no finished"),
    (lambda run: edit(run / "logs" / "5_2_route.log", "ANT-0002", "ANT-9"), "no antenna check"),
    (lambda run: (run / "reports" / "5_route_drc.rpt").unlink(), "no final detailed-route DRC report"),
    (lambda run: edit(run / "reports" / "5_route_drc.rpt-5.rpt", "\tbbox = (26.9900", "\tbox (26.9900"), "read"),
    (lambda run: edit(run / "6_final.v", "sa_xnor2_1 par01", "sb_xnor2_1 par01")
     or edit(run / "6_final.v", "sa_xor2_1 par_out", "sb_xor2_1 par_out")
     or edit(run / "6_final.v", "sa_cmpgt_1 \\slice", "sb_cmpgt_1 \\slice"), "none of the cells"),
])
def test_missing_or_garbled_run_fails(run, damage, message):
    damage(run)
    with pytest.raises(block.NetlistError, match=message):
        block.router_report(run, OURS)
