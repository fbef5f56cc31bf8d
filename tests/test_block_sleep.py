"""The block's sleep leakage by Liberty states, its rank, and the operating point check."""

import json
import re
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from sameheightsynth import block_sleep, sleep
from sameheightsynth.block_sleep import AddressRow, Reading
from sameheightsynth.sleep import SleepError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/sleep"
FIXTURES = ROOT / "tests/fixtures/sleep"
OURS = ROOT / "lib/sameheightsynth__tt_025C_1v80.lib"
KIT = FIXTURES / "sky130_fd_sc_hd_tt_excerpt.lib"
KIT_SPICE = FIXTURES / "sky130_fd_sc_hd_excerpt.spice"
EXTRACTED = ROOT / "build/extracted"


def inputs(netlist="rangecmp6_gates", ours=OURS, **changes):
    found = block_sleep.Inputs(CASES / f"{netlist}.v", CASES / f"{netlist}.def", ROOT / "block/rangecmp6.v",
                               [ours], [KIT], KIT_SPICE, EXTRACTED, ROOT / "signoff/cells.toml",
                               cdl=ROOT / "cells")
    return replace(found, **changes)


@pytest.fixture(scope="module")
def case():
    netlist, models, _, stored = block_sleep.load(inputs(ours=CASES / "ours_case_tt.lib"))
    return netlist, models, stored


def written(folder, text, name):
    path = folder / name
    path.write_text(text)
    return path


# Liberty sums

def test_address_zero_by_hand(case):
    # Our case Liberty gives state k of a cell base + k pW. At address 0 the two xnor2 sit at 00
    # (20 each), par45 and par_out at 00 (10 each) and par0123 at 11 (13), slices 4 to 0 at 0000
    # (40 each) and slice 5 at 1001 (49), and top_group at 0010 (32): 354 pW. The kit's part is
    # six buf_2 at A = 0 (5.6021 pW each), or2_1 at 00 (5.2491 pW) and ten conb_1 (3.240037 pW each).
    rows = block_sleep.address_rows(*case)
    assert len(rows) == 64
    assert rows[0].ours == pytest.approx(354e-12, rel=1e-9)
    assert rows[0].kit == pytest.approx((6 * 5.6021 + 5.2491 + 10 * 3.240037) * 1e-12, rel=1e-9)


def test_address_63_by_hand(case):
    # Address 111111: the xnor2 at 11 (23 each), par45 and par0123 at 11 (13 each), par_out at 00 (10),
    # slice 5 at 1011 (51), slice 4 at 1010 (50), slices 3 to 0 at 0110 (46 each) and top_group at
    # 1110 (44): 411 pW. The kit's buf_2 sit at A = 1 (2.2662 pW each) and or2_1 at A&!B (0.6548 pW).
    rows = block_sleep.address_rows(*case)
    assert rows[63].ours == pytest.approx(411e-12, rel=1e-9)
    assert rows[63].kit == pytest.approx((6 * 2.2662 + 0.6548 + 10 * 3.240037) * 1e-12, rel=1e-9)


def test_rank_of_address_zero_in_both_orders():
    rising = [AddressRow(address, 1e-12 * (1 + address), 0.0) for address in range(64)]
    assert block_sleep.rank(rising) == (1, 0)
    falling = [AddressRow(address, 0.0, 1e-12 * (64 - address)) for address in range(64)]
    assert block_sleep.rank(falling) == (64, 0)
    middle = [AddressRow(address, 1e-12 * abs(address - 3), 0.0) for address in range(8)]
    assert block_sleep.rank(middle) == (6, 1)


def test_rank_of_the_case(case):
    rows = block_sleep.address_rows(*case)
    totals = sorted(row.total for row in rows)
    position, _ = block_sleep.rank(rows)
    assert totals[position - 1] == rows[0].total
    assert position == 1 or totals[position - 2] < rows[0].total


def test_missing_instance_state_fails(tmp_path):
    text = (CASES / "ours_case_tt.lib").read_text()
    group = '    leakage_power () {\n      value : 49;\n      when : "EQ_in&!GT_in&!A&B";\n    }\n'
    assert text.count(group) == 1
    netlist, models, _, stored = block_sleep.load(inputs(ours=written(tmp_path, text.replace(group, ""), "ours.lib")))
    with pytest.raises(SleepError, match="sa_cmpgt_1 .*0 leakage_power groups hold EQ_in=1 GT_in=0 A=0 B=1"):
        block_sleep.address_rows(netlist, models, stored)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(SleepError, match="cannot be read"):
        block_sleep.load(inputs(ours=tmp_path / "sameheightsynth__tt_025C_1v80.lib"))


def test_cell_without_liberty_fails(tmp_path):
    text = (CASES / "rangecmp6_gates.v").read_text().replace("sky130_fd_sc_hd__or2_1 _2_", "sky130_fd_sc_hd__or2_2 _2_")
    case = replace(inputs(ours=CASES / "ours_case_tt.lib"), netlist=written(tmp_path, text, "case.v"))
    netlist, models, _, stored = block_sleep.load(case)
    with pytest.raises(SleepError, match="_2_ is a sky130_fd_sc_hd__or2_2, which no Liberty given holds"):
        block_sleep.address_rows(netlist, models, stored)


# netlists beside the routed one

def test_leakage_paths():
    kit = block_sleep.read_subcircuits(KIT_SPICE)
    assert {name: block_sleep.leakage_path(subcircuit) for name, subcircuit in kit.items()} == {
        "sky130_fd_sc_hd__buf_2": True, "sky130_fd_sc_hd__conb_1": True, "sky130_fd_sc_hd__decap_3": False,
        "sky130_fd_sc_hd__fill_1": False, "sky130_fd_sc_hd__or2_1": True, "sky130_fd_sc_hd__tapvpwrvgnd_1": False}


def test_physical_only_cells_are_left_out(case):
    netlist = case[0]
    components = block_sleep.read_components(CASES / "rangecmp6_gates.def")
    assert block_sleep.physical_only(netlist, components, block_sleep.read_subcircuits(KIT_SPICE)) == {
        "sky130_fd_sc_hd__decap_3": 1, "sky130_fd_sc_hd__fill_1": 2, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}


def test_physical_only_cell_with_a_path_fails(case):
    components = {**block_sleep.read_components(CASES / "rangecmp6_gates.def"), "spare": "sky130_fd_sc_hd__buf_2"}
    with pytest.raises(SleepError, match=r"spare \(sky130_fd_sc_hd__buf_2\) is in the DEF only, but .* leakage path"):
        block_sleep.physical_only(case[0], components, block_sleep.read_subcircuits(KIT_SPICE))


def test_instance_missing_from_the_def_fails(case):
    components = block_sleep.read_components(CASES / "rangecmp6_gates.def")
    del components["par23"]
    with pytest.raises(SleepError, match="the DEF has no component par23"):
        block_sleep.physical_only(case[0], components, block_sleep.read_subcircuits(KIT_SPICE))


@pytest.mark.parametrize("old, new, message", [
    ("COMPONENTS 33 ;", "COMPONENTS 34 ;", "COMPONENTS says 34, and 33 are listed"),
    ("END COMPONENTS", "", "no COMPONENTS section"),
    ("    - TAP_0 sky130", "    TAP_0 sky130", "cannot read the component"),
])
def test_garbled_def_fails(tmp_path, old, new, message):
    text = (CASES / "rangecmp6_gates.def").read_text()
    assert text.count(old) == 1
    with pytest.raises(SleepError, match=message):
        block_sleep.read_components(written(tmp_path, text.replace(old, new), "case.def"))


def test_kit_spice_without_the_cell_fails(case, tmp_path):
    text = KIT_SPICE.read_text()
    cut = text[:text.index(".subckt sky130_fd_sc_hd__or2_1")] + text[text.index(".subckt sky130_fd_sc_hd__tapvpwrvgnd_1"):]
    netlist, models, _ = case
    evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, "addr", 0))
    subcircuits = block_sleep.read_subcircuits(written(tmp_path, cut, "kit.spice"))
    with pytest.raises(SleepError, match="no SPICE netlist given holds sky130_fd_sc_hd__or2_1"):
        block_sleep.placements(netlist, models, subcircuits, evaluation)


def test_deck_prefixes_every_node(case):
    netlist, models, _ = case
    evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, "addr", 0))
    placed, nodes = block_sleep.placements(netlist, models, block_sleep.read_subcircuits(KIT_SPICE) | {
        name: block_sleep.Subcircuit(name, ports, [], Path(name)) for name, ports in (
            ("sa_xor2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "X")),
            ("sa_xnor2_1", ("A", "B", "VGND", "VNB", "VPB", "VPWR", "Y")),
            ("sa_eq2_1", ("A1", "A0", "B1", "B0", "VGND", "VNB", "VPB", "VPWR", "X")),
            ("sa_cmpgt_1", ("EQ_in", "GT_in", "A", "B", "VGND", "VNB", "VPB", "VPWR", "EQ_out", "GT_out")))},
        evaluation)
    assert re.fullmatch(r"net_\d+_eq", nodes["eq"]) and re.fullmatch(r"net_\d+_gt", nodes["gt"])
    every = {node for item in placed for node in item.nodes}
    assert all(re.fullmatch(r"(net|rail|open|const)_\w+", node) for node in every)
    # every instance has four supplies of its own
    rails = [node for item in placed for node in item.nodes if node.startswith("rail_")]
    assert len(rails) == 4 * len(placed) == len(set(rails))
    # the conb_1 of slice 5 leaves LO open
    tie = next(item for item in placed if item.instance == "slice[5].cmp_1")
    assert f"open_{tie.index}_lo" in tie.nodes


# ngspice's output

def printed(values, temperature="25.000000"):
    lines = ["Circuit: * case", f"Doing analysis at TEMP = {temperature} and TNOM = 27.000000", "No. of Data Rows : 1"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


GOOD = {"leak_1": "-1.819801636e-13", "leak_2": "0.0000000000e+00", "volt_1": "-1.800000000e+00"}


def test_printed_values_read():
    assert block_sleep.read_printed(printed(GOOD), [1, 2], [1], 25) == {
        "leak_1": -1.819801636e-13, "leak_2": 0.0, "volt_1": -1.8}


@pytest.mark.parametrize("text, message", [
    (printed(GOOD).replace("leak_2 = 0.0000000000e+00", "leak_2 = nan"), "'leak_2 = nan', which is not a name"),
    (printed(GOOD).replace("leak_2 = 0.0000000000e+00", "leak_2 = "), "'leak_2 =', which is not a name"),
    (printed(GOOD).replace("leak_2 = 0.0000000000e+00", "leak_2 0.0"), "'leak_2 0.0', which is not a name"),
    (printed(GOOD).replace("leak_2 = 0.0000000000e+00\n", ""), "printed no leak_2"),
    (printed(GOOD) + "leak_1 = 1e-13\n", "printed leak_1 twice"),
    (printed(GOOD) + "leak_3 = 1e-13\n", "leak_3, which the deck did not ask for"),
    (printed(GOOD, "27.000000"), "ran at 27 C, not at 25 C"),
    (printed(GOOD).replace("Doing analysis", "Did analysis"), "ran 0 operating points"),
])
def test_bad_ngspice_output_fails(text, message):
    with pytest.raises(SleepError, match=message):
        block_sleep.read_printed(text, [1, 2], [1], 25)


# the judgement

def reading(ratio, side="ours", liberty=2e-12, instance="par01"):
    return Reading(instance, "sa_xnor2_1", side, ("A", "B"), "00", liberty, liberty * ratio)


@pytest.mark.parametrize("ratio, passes", [(0.9499, False), (0.95, True), (1.0, True), (1.05, True),
                                           (1.0501, False), (2.0, False), (0.5, False)])
def test_band_about_the_liberty(ratio, passes):
    assert (block_sleep.judge([reading(ratio)]) == []) == passes


def test_kit_instances_are_not_judged():
    assert block_sleep.judge([reading(2.0, side="kit"), reading(0.0, side="kit", liberty=0.0)]) == []


def test_no_liberty_figure_fails():
    assert "no ratio is defined" in block_sleep.judge([reading(1.0, liberty=0.0)])[0]


def test_twice_the_liberty_names_the_instance():
    found = [reading(1.0, instance="par01"), reading(1.0, instance="par23")]
    planted = [found[0], replace(found[1], operating_point=2 * found[1].operating_point)]
    assert block_sleep.judge(found) == []
    assert block_sleep.judge(planted) == [
        "par23 (sa_xnor2_1) state A=0 B=0: operating point 4.0000 pW, Liberty 2.0000 pW, ratio 2.0000 outside 0.95 to 1.05"]


# real ngspice runs; they need build/extracted from `make library` and fail without it

@pytest.fixture(scope="module")
def extracted():
    for cell in ("sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1"):
        if not (EXTRACTED / f"{cell}.spice").is_file():
            pytest.fail(f"{EXTRACTED / cell}.spice is missing: run make library first", pytrace=False)
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH", pytrace=False)
    return EXTRACTED


def small_run(folder, ours=OURS):
    case = inputs("small", ours)
    netlist, models, libraries, _ = block_sleep.load(case)
    return block_sleep.operating_point(case, netlist, models, libraries, folder)


def test_small_operating_point(extracted, tmp_path):
    found, left_out, problems, corner = small_run(tmp_path)
    assert problems == [] and block_sleep.judge(found) == []
    assert left_out == {"sky130_fd_sc_hd__fill_1": 1, "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    states = {item.instance: item.state for item in found}
    assert states == {"first": "00", "second": "10", "slice": "1001", "tie": ""}
    tie = next(item for item in found if item.instance == "tie")
    assert tie.liberty == pytest.approx(3.240037e-12) and abs(tie.operating_point) < 1e-15
    deck = (tmp_path / "block_sleep.sp").read_text()
    assert "v(net_3_eq)" in deck and not re.search(r"v\((eq|gt)\)", deck)


def test_small_at_twice_its_liberty_fails(extracted, tmp_path):
    # a copy of our Liberty with the state of instance second (sa_xor2_1, A=1 B=0) halved
    text = OURS.read_text()
    cell = text.index('cell ("sa_xor2_1")')
    match = re.compile(r'value : (\S+);\s*when : "A&!B";').search(text, cell)
    halved = text[:match.start(1)] + f"{float(match[1]) / 2:.10g}" + text[match.end(1):]
    found, _, problems, _ = small_run(tmp_path, written(tmp_path, halved, "halved.lib"))
    lines = block_sleep.judge(found)
    assert problems == [] and len(lines) == 1
    assert lines[0].startswith("second (sa_xor2_1) state A=1 B=0: operating point ")
    assert re.search(r"ratio 2\.000\d outside 0.95 to 1.05$", lines[0])


def test_missing_extracted_netlist_fails(extracted, tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    for cell in ("sa_xnor2_1", "sa_cmpgt_1"):
        shutil.copy(extracted / f"{cell}.spice", folder)
    with pytest.raises(SleepError, match="extracted netlist .*sa_xor2_1.spice is missing"):
        small_run_with(tmp_path, extracted=folder)


def test_missing_kit_spice_fails(tmp_path):
    with pytest.raises(SleepError, match="the kit's SPICE netlist .* is missing"):
        small_run_with(tmp_path, kit_spice=tmp_path / "sky130_fd_sc_hd.spice")


def small_run_with(folder, **changes):
    case = replace(inputs("small"), **changes)
    netlist, models, libraries, _ = block_sleep.load(case)
    return block_sleep.operating_point(case, netlist, models, libraries, folder)


def test_command_on_the_case(extracted, tmp_path, capsys):
    arguments = ["--netlist", str(CASES / "rangecmp6_gates.v"), "--def", str(CASES / "rangecmp6_gates.def"),
                 "--rtl", str(ROOT / "block/rangecmp6.v"), "--liberty", str(OURS), "--kit-liberty", str(KIT),
                 "--kit-spice", str(KIT_SPICE), "--extracted", str(EXTRACTED),
                 "--config", str(ROOT / "signoff/cells.toml"), "--reports", str(tmp_path / "reports"),
                 "--run", str(tmp_path / "run")]
    assert block_sleep.main(arguments) == 0
    assert "Operating point check: PASS" in capsys.readouterr().out
    rows = (tmp_path / "reports/block_sleep.csv").read_text().splitlines()
    assert rows[0] == "address,bits,ours_pw,kit_pw,total_pw" and len(rows) == 65
    result = json.loads((tmp_path / "reports/block_sleep.json").read_text())
    ours = [item for item in result["readings"] if item["side"] == "ours"]
    assert len(ours) == 12
    assert result["rows"][0]["ours_pw"] == pytest.approx(sum(item["liberty_pw"] for item in ours), rel=1e-12)
    assert result["left_out"] == {"sky130_fd_sc_hd__decap_3": 1, "sky130_fd_sc_hd__fill_1": 2,
                                  "sky130_fd_sc_hd__tapvpwrvgnd_1": 1}
    table = sleep.read_table(tmp_path / "reports/sleep_states.toml")
    assert {cell: entry["states"] for cell, entry in table.items() if entry["side"] == "ours"} == {
        "sa_cmpgt_1": {"0000", "0001", "1000", "1001"}, "sa_eq2_1": {"0000", "0001", "0010", "0011"},
        "sa_xnor2_1": {"00"}, "sa_xor2_1": {"00", "11"}}
    assert (tmp_path / "reports/block_sleep.md").read_text().startswith("At address 0, with the stored value 100000")


def test_net_off_its_level_fails(tmp_path):
    netlist, models, _, _ = block_sleep.load(inputs("small"))
    evaluation = sleep.evaluate(netlist, models, sleep.address_levels(netlist, "addr", 0))
    nodes = block_sleep.node_names(netlist)
    checked = block_sleep.checked_nets(netlist, nodes, evaluation)
    values = {f"volt_{index}": evaluation.values[net] * 1.8 - 1.8 for net, index in checked.items()}
    assert block_sleep.level_problems(netlist, nodes, evaluation, values, 1.8) == []
    values[f"volt_{checked['eq']}"] += 0.9
    assert block_sleep.level_problems(netlist, nodes, evaluation, values, 1.8) == [
        "net eq sits at 0.9 V, not at its level 0 V"]
