import dataclasses
import json
from pathlib import Path

import pytest

from sameheightsynth import cli, sizer, strength
from sameheightsynth.netlist import read_cell
from sameheightsynth.sizer import SizerError
from sameheightsynth.strength import StrengthError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "sizer"
BEFORE = Path(__file__).parent / "cases" / "sizer_before"
CENTRAL = ("sa_xor2_1", "sa_xnor2_1", "sa_eq2_1", "sa_cmpgt_1")
RATIO = 3.57


def case(name):
    return read_cell(CASES / f"{name}.cdl")


def by_name(sizing, names):
    return [sizing.balanced[name] for name in names]


# path delay

def test_split_3_and_533_costs_about_4_percent():
    # Playbook (digital VLSI design exam cards), Path sizing: a path effort of 16 over two stages
    cost = sizer.path_delay([3, 16 / 3]) / sizer.path_delay([4, 4]) - 1
    assert 0.040 <= cost <= 0.043


# stack rule

def test_nand3_nfets_are_three_stage_sizes():
    sizing = sizer.size(case("nand3_1"), RATIO)
    stage_size = sizing.size["Y"]
    assert [sizing.depth[name] for name in ("MNa", "MNb", "MNc", "MPa", "MPb", "MPc")] == [3, 3, 3, 1, 1, 1]
    assert by_name(sizing, ("MNa", "MNb", "MNc")) == pytest.approx([3 * stage_size] * 3)
    assert by_name(sizing, ("MPa", "MPb", "MPc")) == pytest.approx([RATIO * stage_size] * 3)
    assert stage_size == pytest.approx(0.65 / 3)


def test_nor2_pfets_are_two_ratio_stage_sizes():
    nor2 = dataclasses.replace(case("nor2_1"), name="nor2")
    sizing = sizer.size(nor2, RATIO, input_limit=0.42)
    stage_size = sizing.size["Y"]
    assert stage_size == pytest.approx(0.42)
    assert [sizing.depth[name] for name in ("MNa", "MNb", "MPa", "MPb")] == [1, 1, 2, 2]
    assert by_name(sizing, ("MPa", "MPb")) == pytest.approx([2 * RATIO * stage_size] * 2)
    assert sizing.stages[0].imbalance == pytest.approx(1.0)


def test_a21oi_depths():
    sizing = sizer.size(case("a21oi_1"), RATIO)
    depths = {name: sizing.depth[name] for name in ("MNa1", "MNa2", "MNb1", "MPa1", "MPa2", "MPb1")}
    assert depths == {"MNa1": 2, "MNa2": 2, "MNb1": 1, "MPa1": 2, "MPa2": 2, "MPb1": 2}


# beta limit

def test_pfets_of_a_1_cell_stay_within_one_finger():
    free = sizer.size(dataclasses.replace(case("nor2_1"), name="nor2"), RATIO, input_limit=0.42)
    assert max(by_name(free, ("MPa", "MPb"))) == pytest.approx(3.0, abs=0.01)

    sizing = sizer.size(case("nor2_1"), RATIO, input_limit=0.42)
    assert sizing.pfet_cap == 1.0
    for name in ("MPa", "MPb"):
        assert sizing.balanced[name] <= 1.0
        assert sizing.widths[name] == 1.0
    # the pull-up is two 1.0 um pfets in series against one 0.42 um nfet
    assert sizing.stages[0].imbalance == pytest.approx(RATIO * 0.42 / 0.5)


def test_1_cell_takes_the_whole_input_limit():
    sizing = sizer.size(case("nor2_1"), RATIO)
    assert sizing.input_limit == 0.65
    assert max(sizing.balanced[name] for name in ("MNa", "MNb")) == pytest.approx(0.65)


def test_cell_without_drive_suffix_needs_a_limit():
    with pytest.raises(SizerError, match="only a _1 cell"):
        sizer.size(case("buf"), RATIO)


# gains and loads

def test_chain_gains_are_equal():
    sizing = sizer.size(case("buf"), RATIO, input_limit=0.42)
    # the load is four of the buffer's own inputs, a path effort of 4 over two stages
    assert [stage.gain for stage in sizing.stages] == pytest.approx([2.0, 2.0], rel=1e-6)
    assert sizing.longest == ["mid", "X"]
    assert sizing.delay == pytest.approx(4.0, rel=1e-6)


def test_output_stage_carries_four_inputs():
    sizing = sizer.size(case("nand3_1"), RATIO)
    one_input = sizing.balanced["MNa"] + sizing.balanced["MPa"]
    assert sizing.reference_load == pytest.approx(4 * one_input)
    assert sizing.stages[0].load == pytest.approx(4 * one_input)


def test_largest_input_sets_the_reference_load():
    sizing = sizer.size(case("a21oi_1"), RATIO)
    inputs = {"A1": ("MNa1", "MPa1"), "B1": ("MNb1", "MPb1")}
    gate = {port: sum(sizing.balanced[name] for name in names) for port, names in inputs.items()}
    assert gate["A1"] != pytest.approx(gate["B1"])
    assert sizing.reference_load == pytest.approx(4 * max(gate.values()))


def test_transmission_gate_is_refused():
    with pytest.raises(SizerError, match="exactly one net shared"):
        sizer.size(case("pass_gate_1"), RATIO)


@pytest.mark.parametrize("ratio", [0, -RATIO, float("nan"), "3.57"])
def test_bad_ratio_is_refused(ratio):
    with pytest.raises(SizerError, match="not a positive number"):
        sizer.size(case("nor2_1"), ratio)


# rounding

@pytest.mark.parametrize("kind, width, expected", [
    ("nfet", 0.655, 0.65),
    ("nfet", 0.835, 0.84),
    ("nfet", 0.744, 0.65),
    ("nfet", 0.746, 0.84),
    ("nfet", 0.65, 0.65),
    ("nfet", 0.84, 0.84),
    ("nfet", 0.456, 0.46),
    ("nfet", 0.30, 0.42),
    ("nfet", 1.31, 1.31),
    ("pfet", 0.30, 0.42),
    ("pfet", 0.70, 0.70),
])
def test_round_width(kind, width, expected):
    finger_max = {"nfet": 0.65, "pfet": 1.0}[kind]
    assert sizer.round_width(kind, width, finger_max) == expected


def test_round_width_caps_pfet():
    assert sizer.round_width("pfet", 1.234, 1.0, cap=1.0) == 1.0


# strength file

def test_load_strength():
    assert sizer.load_strength(CASES / "good.json") == RATIO


@pytest.mark.parametrize("name, reason", [
    ("absent", "is missing: run make strength"),
    ("garbled", "not JSON"),
    ("no_ratio", "no 'ratio' entry"),
    ("zero_ratio", "not a positive number"),
    ("negative_ratio", "not a positive number"),
    ("text_ratio", "not a positive number"),
])
def test_bad_strength_file_stops_the_sizer(name, reason):
    path = CASES / f"{name}.json"
    with pytest.raises(SizerError) as error:
        sizer.load_strength(path)
    assert str(path) in str(error.value)
    assert reason in str(error.value)


@pytest.mark.parametrize("name, reason", [
    ("absent", "is missing: run make strength"),
    ("garbled", "not JSON"),
    ("on_current_absent", "no 'on_current_a_per_um' entry"),
    ("on_current_no_pfet", "no on-currents of pfet_01v8_hvt"),
    ("on_current_text", "on-current 'fast' at '0.25' um is not a positive number"),
    ("on_current_zero", "on-current 0 at '0.5' um is not a positive number"),
    ("on_current_bad_length", "length 'short' is not a number"),
    ("on_current_no_length", "no nfet_01v8 on-current at L = 0.25 um"),
])
def test_bad_on_current_entry_stops_the_sizer(name, reason):
    path = CASES / f"{name}.json"
    with pytest.raises(SizerError) as error:
        sizer.load_on_currents(path)
    assert str(path) in str(error.value)
    assert reason in str(error.value)


def test_build_stops_without_on_currents(tmp_path, capsys):
    (tmp_path / "strength.json").write_text((CASES / "on_current_absent.json").read_text())
    assert cli.main(["build", str(ROOT / "cells" / "sa_xnor2_1.cdl"), "--out", str(tmp_path)]) == 1
    assert "no 'on_current_a_per_um' entry: run make strength" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_build_stops_without_strength_file(tmp_path, capsys):
    assert cli.main(["build", str(ROOT / "cells" / "sa_xnor2_1.cdl"), "--out", str(tmp_path)]) == 1
    assert "run make strength" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# strength check

def test_check_passes_near_estimates_in_both_orders():
    assert strength.check_ratio(RATIO, 2.8) == pytest.approx(RATIO / 2.8 - 1)
    assert strength.check_ratio(2.8, RATIO) == pytest.approx(RATIO / 2.8 - 1)


@pytest.mark.parametrize("ratio, delay_ratio", [(1 / RATIO, 2.8), (2.8, 1 / RATIO)])
def test_check_fails_on_the_reciprocal(ratio, delay_ratio):
    with pytest.raises(StrengthError, match="over the 40% window"):
        strength.check_ratio(ratio, delay_ratio)


@pytest.mark.parametrize("ratio, delay_ratio", [(1.399, 1.0), (1.0, 1.399)])
def test_check_just_inside(ratio, delay_ratio):
    assert strength.check_ratio(ratio, delay_ratio) == pytest.approx(0.399)


@pytest.mark.parametrize("ratio, delay_ratio", [(1.401, 1.0), (1.0, 1.401)])
def test_check_just_outside(ratio, delay_ratio):
    with pytest.raises(StrengthError, match="over the 40% window"):
        strength.check_ratio(ratio, delay_ratio)


@pytest.mark.parametrize("ratio, delay_ratio", [(0, 2.8), (RATIO, -1.0), (float("inf"), 2.8)])
def test_check_refuses_non_positive(ratio, delay_ratio):
    with pytest.raises(StrengthError, match="not a positive number"):
        strength.check_ratio(ratio, delay_ratio)


# ngspice output

GOOD_LOG = """\
Circuit: * sameheightsynth strength deck
strength: nfet_on_current 0.000476884
strength: pfet_on_current 0.000133735
tfall = 2.26e-10
strength: fall_delay 2.26218E-10
strength: rise_delay 7.79203E-10
strength: low_before_fall 1.22688E-09
strength: high_at_end 1.79988
"""


def test_parse_results():
    values = strength.parse_results(GOOD_LOG)
    assert values["nfet_on_current"] == 0.000476884
    assert values["rise_delay"] == 7.79203e-10
    assert set(values) == set(strength.VALUES)


@pytest.mark.parametrize("change, reason", [
    (("strength: rise_delay 7.79203E-10\n", ""), "printed no rise_delay"),
    (("strength: rise_delay 7.79203E-10\n", "strength: rise_delay \n"), "holds no value"),
    (("strength: rise_delay 7.79203E-10\n", "strength: rise_delay seven\n"), "not a number"),
    (("strength: rise_delay 7.79203E-10\n", "strength: rise_delay nan\n"), "not finite"),
    (("tfall = 2.26e-10\n", "strength: fall_delay 2.3e-10\n"), "twice"),
    (("tfall = 2.26e-10\n", "Error: measure  rise_delay  trig(TARG) : out of interval\n"), "ngspice reported"),
    (("tfall = 2.26e-10\n", "strength: slope 1e-9\n"), "unknown value"),
])
def test_parse_results_is_strict(change, reason):
    with pytest.raises(StrengthError, match=reason):
        strength.parse_results(GOOD_LOG.replace(*change))


# spice options

def test_deck_takes_options_from_the_signoff_configuration():
    options = strength.spice_options(ROOT / "signoff" / "cells.toml")
    assert "gmin=" in options and "abstol=" in options
    deck = strength.deck("/kit/sky130.lib.spice", options)
    assert f"\n.option {options}\n" in deck
    assert "\n.lib /kit/sky130.lib.spice tt\n" in deck
    assert deck.startswith("* ")


@pytest.mark.parametrize("name, reason", [
    ("no_spice.toml", "no \\[spice\\] options line"),
    ("no_gmin.toml", "do not set gmin"),
    ("absent.toml", "cannot read"),
])
def test_bad_spice_options(name, reason):
    with pytest.raises(StrengthError, match=reason):
        strength.spice_options(CASES / name)


# CDL against the sizer

def row(cdl, sized, note=""):
    return {"device": "MN1", "kind": "nfet", "stage": "Y", "depth": 1, "cdl_w_um": cdl, "sizer_w_um": sized,
            "difference_um": cdl - sized, "within_one_step": sizer.within_one_step(cdl, sized), "note": note}


@pytest.mark.parametrize("cdl, sized", [(0.42, 0.43), (0.43, 0.42), (0.65, 0.65)])
def test_within_one_step_passes(cdl, sized):
    assert sizer.disagreements([row(cdl, sized)]) == []


@pytest.mark.parametrize("cdl, sized", [(0.42, 0.435), (0.435, 0.42)])
def test_just_past_one_step_fails_without_a_note(cdl, sized):
    found = sizer.disagreements([row(cdl, sized)])
    assert len(found) == 1 and "MN1" in found[0]


@pytest.mark.parametrize("cdl, sized", [(0.42, 0.435), (0.435, 0.42)])
def test_just_past_one_step_passes_with_a_note(cdl, sized):
    assert sizer.disagreements([row(cdl, sized, note="kept at minimum for sleep leakage")]) == []


def test_csv_round_trip(tmp_path):
    subckt = case("nor2_1")
    rows = sizer.compare(subckt, sizer.size(subckt, RATIO))
    path = tmp_path / "nor2_1.sizing.csv"
    sizer.write_csv(rows, path)
    back = sizer.read_csv(path)
    assert [entry["device"] for entry in back] == ["MNa", "MNb", "MPa", "MPb"]
    assert [entry["sizer_w_um"] for entry in back] == [entry["sizer_w_um"] for entry in rows]
    assert [entry["cdl_w_um"] for entry in back] == [0.42, 0.42, 1.0, 1.0]
    assert [entry["l_um"] for entry in back] == [0.15] * 4
    assert [entry["within_one_step"] for entry in back] == [entry["within_one_step"] for entry in rows]


@pytest.mark.parametrize("name, reason", [
    ("absent.csv", "is missing: run make cells"),
    ("wrong_header.csv", "header is not"),
    ("bad_width.csv", "could not convert"),
    ("bad_length.csv", "could not convert string to float: 'long'"),
    ("no_rows.csv", "no devices"),
])
def test_bad_sizing_csv(name, reason):
    with pytest.raises(SizerError, match=reason):
        sizer.read_csv(CASES / name)


@pytest.mark.parametrize("cdl", sorted((ROOT / "cells").glob("*.cdl")), ids=lambda path: path.stem)
def test_cdl_widths_follow_the_sizer(cdl):
    subckt = read_cell(cdl)
    try:
        rows = sizer.read_csv(ROOT / "build" / "reports" / f"{subckt.name}.sizing.csv")
    except SizerError as error:
        pytest.fail(str(error))
    widths = {entry["device"]: entry["cdl_w_um"] for entry in rows}
    assert widths == {device.name: device.w for device in subckt.devices}, \
        f"{subckt.name}.sizing.csv is older than its CDL: run make cells"
    found = sizer.disagreements(rows)
    assert not found, f"{subckt.name}:\n  " + "\n  ".join(found)


# gate length

def currents():
    return sizer.load_on_currents(CASES / "good.json")


def at_length(subckt, kind, length):
    devices = [dataclasses.replace(device, l=length) if device.kind == kind else device
               for device in subckt.devices]
    return dataclasses.replace(subckt, devices=devices)


def test_long_nfets_of_a_nand2_are_drawn_wider():
    short = sizer.size(case("nand2_1"), RATIO, currents=currents())
    long = sizer.size(case("nand2_long_1"), RATIO, currents=currents())
    assert short.widths["MNa"] == short.widths["MNb"] == 0.65
    assert long.widths["MNa"] == long.widths["MNb"] == 0.92
    # both stacks are as strong as 0.65 um at 0.15 um, two in series acting as one of 0.325 um
    assert long.balanced["MNa"] * long.factor["MNa"] == pytest.approx(short.balanced["MNa"])
    assert sizer.equivalent_width(case("nand2_long_1").devices, "nfet", "Y",
                                  {name: long.balanced[name] * long.factor[name] for name in ("MNa", "MNb")}) \
        == pytest.approx(0.325)


def test_hand_calculation_of_a_long_nfet():
    # nfet_01v8 at tt carries 335.396 uA/um at 0.25 um and 476.884 uA/um at 0.15 um, 0.7033 of it,
    # which is 17% over the first-order 0.15 / 0.25 = 0.6, so the measured figure holds. The input
    # limit puts 0.65 um at 0.15 um in each nfet of the stack, drawn 0.65 / 0.7033 = 0.9242 um.
    sizing = sizer.size(case("nand2_long_1"), RATIO, currents=currents())
    assert sizing.factor["MNa"] == pytest.approx(0.70331, abs=1e-5)
    assert sizing.balanced["MNa"] == pytest.approx(0.92420, abs=1e-5)
    assert sizing.widths["MNa"] == 0.92


def test_hand_calculation_of_a_long_pfet():
    # pfet_01v8_hvt at 0.25 um carries 0.5920 of its 0.15 um current, 1.3% under the first-order
    # 0.6, so 0.6 holds. With an input limit of 0.42 um the stage size is 0.21 um, the pfet needs
    # 3.57 x 0.21 = 0.7497 um at 0.15 um and is drawn 0.7497 / 0.6 = 1.2495 um.
    nand2 = at_length(dataclasses.replace(case("nand2_1"), name="nand2"), "pfet", 0.25)
    sizing = sizer.size(nand2, RATIO, input_limit=0.42, currents=currents())
    assert sizing.factor["MPa"] == 0.15 / 0.25
    assert sizing.balanced["MPa"] == pytest.approx(1.2495, abs=1e-6)
    assert sizing.widths["MPa"] == 1.25


def test_gate_load_counts_the_gate_area():
    buf = at_length(case("buf"), "pfet", 0.30)
    sizing = sizer.size(buf, RATIO, input_limit=0.42, currents=currents())
    second = sizing.balanced["MN2"] + sizing.balanced["MP2"] * 0.30 / 0.15
    assert sizing.stages[0].load == pytest.approx(second)
    assert sizer.gate_widths(buf, {"MN1": 0.5, "MP1": 0.7, "MN2": 0.5, "MP2": 0.7}) == \
        pytest.approx({"A": 0.5 + 1.4, "mid": 0.5 + 1.4})


def table_at(ratio_to_first, length=0.25):
    """On-currents whose figure at the length is the first-order one times the given ratio."""
    table = {kind: dict(values) for kind, values in currents().items()}
    table["nfet"][length] = table["nfet"][0.15] * 0.15 / length * ratio_to_first
    return table


@pytest.mark.parametrize("ratio_to_first, measured", [(1.09, False), (0.91, False), (1.11, True), (0.89, True)])
def test_measured_current_takes_over_beyond_10_percent(ratio_to_first, measured):
    device = at_length(case("nand2_1"), "nfet", 0.25).devices[0]
    factor = sizer.strength_factor("nand2_1", device, table_at(ratio_to_first))
    assert factor == pytest.approx(0.6 * ratio_to_first if measured else 0.6)


@pytest.mark.parametrize("ratio_to_first, factor", [(1.09, 0.6), (1.11, 0.6 * 1.11), (0.91, 0.6), (0.89, 0.6 * 0.89)])
def test_drawn_width_follows_the_factor(ratio_to_first, factor):
    sizing = sizer.size(case("nand2_long_1"), RATIO, currents=table_at(ratio_to_first))
    assert sizing.balanced["MNa"] == pytest.approx(0.65 / factor)


def test_length_missing_from_the_table_stops_the_sizer():
    with pytest.raises(SizerError) as error:
        sizer.size(at_length(case("nand2_1"), "pfet", 0.22), RATIO, currents=currents())
    assert "nand2_1: pfet MPa is at L = 0.22 um" in str(error.value)
    assert "no measured on-current" in str(error.value)


def test_long_device_needs_the_table():
    with pytest.raises(SizerError, match="nand2_long_1: nfet MNa is at L = 0.25 um, and without the measured"):
        sizer.size(case("nand2_long_1"), RATIO)


# the central cells, every device at 0.15 um

@pytest.mark.parametrize("name", CENTRAL)
def test_central_cells_size_as_before(name, tmp_path):
    before = json.loads((BEFORE / "before.json").read_text())
    # the leakage study keeps each cell's design from before it as a candidate of its own name
    kept = ROOT / "study/candidates" / f"{name.removesuffix('_1')}_before_1.cdl"
    subckt = read_cell(kept if kept.is_file() else ROOT / "cells" / f"{name}.cdl")
    sizing = sizer.size(subckt, before["ratio"], currents=currents())
    recorded = before["cells"][name]
    assert sizing.balanced == recorded["balanced"]
    assert sizing.widths == recorded["widths"]
    assert [stage.gain for stage in sizing.stages] == recorded["gains"]
    assert [stage.rounded_imbalance for stage in sizing.stages] == recorded["rounded_imbalance"]

    path = tmp_path / f"{name}.sizing.csv"
    sizer.write_csv(sizer.compare(subckt, sizing), path)
    lines = path.read_text().splitlines()
    column = sizer.COLUMNS.index("l_um")
    assert {line.split(",")[column] for line in lines[1:]} == {"0.15"}
    without = "\n".join(",".join(line.split(",")[:column] + line.split(",")[column + 1:]) for line in lines)
    assert without + "\n" == (BEFORE / f"{name}.sizing.csv").read_text().replace("\r\n", "\n")
