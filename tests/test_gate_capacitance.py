"""Gate capacitance: parsing, the agreement checks and the loader, then one real ngspice run."""

import json
import math
import shutil
from pathlib import Path

import pytest

from sameheightsynth import gate_capacitance
from sameheightsynth.strength import LENGTHS
from sameheightsynth.gate_capacitance import GateCapacitanceError, check_agreement, figures, load, parse_results

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gate_capacitance"
GOOD = (CASES / "good.out").read_text()


def replaced(old, new, count=1):
    assert GOOD.count(old) == count, old
    return GOOD.replace(old, new)


# parsing

def test_good_output_parses():
    values = parse_results(GOOD)
    assert set(values) == set(gate_capacitance.value_names())
    assert values["nfet_01v8_w1_charge"] == -2.2629e-15
    assert values["pfet_01v8_hvt_w2_charge"] == 3.57595e-15

    devices = figures(values)
    assert devices["nfet_01v8"]["f_per_um"] == pytest.approx(2.2629e-15 / 1.8, rel=1e-9, abs=0)
    assert devices["pfet_01v8_hvt"]["f_per_um"] == pytest.approx(1.80547e-15 / 1.8, rel=1e-9, abs=0)
    assert devices["nfet_01v8"]["slope_f_per_um"] == pytest.approx((4.5637e-15 - 2.2629e-15) / 1.8, rel=1e-9, abs=0)
    for entry in devices.values():
        assert entry["deviation"] < 0.01
        assert len(entry["ac_cgg_f"]) == len(entry["ac_gate_v"]) == 19
        assert list(entry["f_per_um_by_length"]) == [f"{length:g}" for length in sorted(LENGTHS)]
        assert entry["f_per_um_by_length"]["0.15"] == entry["f_per_um"]
    nfet = devices["nfet_01v8"]["f_per_um_by_length"]
    assert nfet["0.25"] == pytest.approx(3.38542e-15 / 1.8, rel=1e-9, abs=0)
    assert nfet["1"] == pytest.approx(1.13972e-14 / 1.8, rel=1e-9, abs=0)
    assert devices["pfet_01v8_hvt"]["f_per_um_by_length"]["0.25"] == pytest.approx(2.51986e-15 / 1.8, rel=1e-9, abs=0)


def test_deck_ramps_the_other_lengths_after_the_pair_settles():
    text = gate_capacitance.deck("/kit/sky130.lib.spice", "gmin=1e-15 abstol=1e-15")
    assert "tran 1e-12 4e-09\n" in text
    assert ("Vnfet_01v8_w1 g_nfet_01v8_w1 0 dc 0 pwl(0 0 1e-10 0 1.1e-09 1.8) ac 1\n"
            "Xnfet_01v8_w1 0 g_nfet_01v8_w1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15\n") in text
    assert ("Vpfet_01v8_hvt_l250 g_pfet_01v8_hvt_l250 0 dc 1.8 pwl(0 1.8 2e-09 1.8 2.1e-09 1.8 3.1e-09 0)\n"
            "Xpfet_01v8_hvt_l250 vdd g_pfet_01v8_hvt_l250 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25\n") in text
    assert "meas tran nfet_01v8_w2_charge integ i(Vnfet_01v8_w2) from=0 to=2e-09\n" in text
    assert "meas tran nfet_01v8_l1000_charge integ i(Vnfet_01v8_l1000) from=2e-09 to=4e-09\n" in text
    assert "meas tran nfet_01v8_l1000_end_current find i(Vnfet_01v8_l1000) at=3.99e-09\n" in text


def test_ngspice_error_line_fails():
    text = (CASES / "measure_error.out").read_text()
    with pytest.raises(GateCapacitanceError, match=r"ngspice reported: Error: measure\s+nfet_01v8_w2_end_current"):
        parse_results(text)


def test_missing_value_fails():
    text = replaced("gate_capacitance: pfet_01v8_hvt_ac_18 ", "pfet_01v8_hvt_ac_18 ")
    with pytest.raises(GateCapacitanceError, match=r"printed no pfet_01v8_hvt_ac_18$"):
        parse_results(text)


def test_value_printed_twice_fails():
    line = "gate_capacitance: nfet_01v8_w1_charge -2.2629E-15\n"
    text = replaced(line, line + line)
    with pytest.raises(GateCapacitanceError, match=r"printed nfet_01v8_w1_charge twice"):
        parse_results(text)


@pytest.mark.parametrize("value, message", [("-2.2629E-1x5", "is not a number"), ("nan", "is not finite"),
                                            ("", "holds no value"), ("-2.2629E-15 A", "holds no value")])
def test_garbled_value_fails(value, message):
    text = replaced("gate_capacitance: nfet_01v8_w1_charge -2.2629E-15",
                    f"gate_capacitance: nfet_01v8_w1_charge {value}")
    with pytest.raises(GateCapacitanceError, match=message):
        parse_results(text)


def test_unknown_value_fails():
    text = GOOD + "gate_capacitance: nfet_01v8_w3_charge -3.4E-15\n"
    with pytest.raises(GateCapacitanceError, match=r"unknown value 'nfet_01v8_w3_charge'"):
        parse_results(text)


def test_empty_output_fails():
    with pytest.raises(GateCapacitanceError, match=r"printed no nfet_01v8_w1_charge"):
        parse_results("")


# agreement windows

def pair(window, margin, order):
    values = [1e-15, 1e-15 * (1 + window + margin)]
    return values if order == 0 else values[::-1]


@pytest.mark.parametrize("window", [gate_capacitance.WIDTH_WINDOW, gate_capacitance.AC_WINDOW])
@pytest.mark.parametrize("order", [0, 1])
def test_agreement_just_inside_passes(window, order):
    assert check_agreement(*pair(window, -1e-4, order), window, "test") == pytest.approx(window - 1e-4)


@pytest.mark.parametrize("window", [gate_capacitance.WIDTH_WINDOW, gate_capacitance.AC_WINDOW])
@pytest.mark.parametrize("order", [0, 1])
def test_agreement_just_past_fails(window, order):
    with pytest.raises(GateCapacitanceError, match=r"over the \d+% window"):
        check_agreement(*pair(window, 1e-4, order), window, "test")


@pytest.mark.parametrize("value", [0.0, -1e-15, math.nan, math.inf, None, "1e-15"])
@pytest.mark.parametrize("order", [0, 1])
def test_agreement_refuses_non_positive(value, order):
    values = [1e-15, value] if order == 0 else [value, 1e-15]
    with pytest.raises(GateCapacitanceError, match=r"is not a positive number"):
        check_agreement(*values, 0.05, "test")


@pytest.mark.parametrize("factor", [1.051, 1 / 1.051])
def test_widths_apart_fail(factor):
    values = parse_results(GOOD)
    per_um_w1 = abs(values["nfet_01v8_w1_charge"])
    values["nfet_01v8_w2_charge"] = -2 * per_um_w1 * factor
    with pytest.raises(GateCapacitanceError, match=r"nfet_01v8 per-um capacitance at 1 and 2 um"):
        figures(values)


@pytest.mark.parametrize("factor, passes", [(1.099, True), (1 / 1.099, True), (1.101, False), (1 / 1.101, False)])
def test_small_signal_window(factor, passes):
    values = parse_results(GOOD)
    for index in range(gate_capacitance.POINTS):
        values[f"pfet_01v8_hvt_ac_{index:02d}"] *= factor
    if passes:
        assert figures(values)["pfet_01v8_hvt"]["deviation"] < gate_capacitance.AC_WINDOW
    else:
        with pytest.raises(GateCapacitanceError, match=r"pfet_01v8_hvt charge and small-signal figures"):
            figures(values)


def test_non_positive_small_signal_point_fails():
    values = parse_results(GOOD)
    values["nfet_01v8_ac_04"] = -values["nfet_01v8_ac_04"]
    with pytest.raises(GateCapacitanceError, match=r"nfet_01v8: small-signal Cgg .* at 0.4 V is not positive"):
        figures(values)


def test_unsettled_gate_current_fails():
    values = parse_results(GOOD)
    values["pfet_01v8_hvt_w1_end_current"] = 3e-9
    with pytest.raises(GateCapacitanceError, match=r"pfet_01v8_hvt_w1: the gate current had not settled"):
        figures(values)


@pytest.mark.parametrize("lengths", [("l170", "l180"), ("l180", "l170")])
def test_capacitance_falling_with_length_fails(lengths):
    values = parse_results(GOOD)
    first, second = (f"pfet_01v8_hvt_{length}_charge" for length in lengths)
    values[first], values[second] = values[second], values[first]
    with pytest.raises(GateCapacitanceError, match=r"pfet_01v8_hvt: .* F/um at L = 0.18 um is no more than .* "
                                                   r"F/um at L = 0.17 um"):
        figures(values)


@pytest.mark.parametrize("factor, passes", [(1 + 1e-9, True), (1.0, False)])
def test_capacitance_must_rise_with_length(factor, passes):
    values = parse_results(GOOD)
    values["nfet_01v8_l1000_charge"] = values["nfet_01v8_l500_charge"] * factor
    if passes:
        figures(values)
    else:
        with pytest.raises(GateCapacitanceError, match=r"nfet_01v8: .* at L = 1 um is no more than"):
            figures(values)


def test_unsettled_gate_current_at_another_length_fails():
    values = parse_results(GOOD)
    values["nfet_01v8_l500_end_current"] = -1e-8
    with pytest.raises(GateCapacitanceError, match=r"nfet_01v8_l500: the gate current had not settled"):
        figures(values)


def test_no_charge_fails():
    values = parse_results(GOOD)
    values["nfet_01v8_w2_charge"] = 0.0
    with pytest.raises(GateCapacitanceError, match=r"nfet_01v8_w2: the gate took no charge"):
        figures(values)


# loader

def record(nfet=1.2572e-15, pfet=1.003e-15):
    return {"devices": {
        "nfet_01v8": {"model": "sky130_fd_pr__nfet_01v8", "f_per_um": nfet,
                      "f_per_um_by_length": {"0.15": nfet, "0.25": 1.8808e-15, "1": 6.3318e-15}},
        "pfet_01v8_hvt": {"model": "sky130_fd_pr__pfet_01v8_hvt", "f_per_um": pfet,
                          "f_per_um_by_length": {"0.15": pfet, "0.25": 1.3999e-15}}}}


def written(folder, data):
    path = folder / "gate_capacitance.json"
    path.write_text(json.dumps(data))
    return path


def test_loader_maps_both_names(tmp_path):
    capacitance = load(written(tmp_path, record()))
    assert capacitance["nfet_01v8"] == capacitance["sky130_fd_pr__nfet_01v8"] == {
        150: 1.2572e-15, 250: 1.8808e-15, 1000: 6.3318e-15}
    assert capacitance["pfet_01v8_hvt"] == capacitance["sky130_fd_pr__pfet_01v8_hvt"] == {
        150: 1.003e-15, 250: 1.3999e-15}


def test_loader_takes_lengths_written_either_way(tmp_path):
    data = record()
    data["devices"]["pfet_01v8_hvt"]["f_per_um_by_length"] = {"0.150": 1.003e-15, "1.0": 4.8e-15, "2.5e-1": 1.4e-15}
    assert load(written(tmp_path, data))["pfet_01v8_hvt"] == {150: 1.003e-15, 1000: 4.8e-15, 250: 1.4e-15}


@pytest.mark.parametrize("table, phrase", [
    (None, r"no f_per_um_by_length for nfet_01v8"),
    ({}, r"no f_per_um_by_length for nfet_01v8"),
    ([1.2572e-15], r"no f_per_um_by_length for nfet_01v8"),
    ({"0.15": 1.2572e-15, "0.25x": 1.9e-15}, r"nfet_01v8 f_per_um_by_length key '0.25x' is not a length in um"),
    ({"0.15": 1.2572e-15, "0.2505": 1.9e-15}, r"key '0.2505' is not a length in um"),
    ({"0.15": 1.2572e-15, "-0.25": 1.9e-15}, r"key '-0.25' is not a length in um"),
    ({"0.15": 1.2572e-15, "nan": 1.9e-15}, r"key 'nan' is not a length in um"),
    ({"0.15": 1.2572e-15, "0.25": 1.9e-15, "0.250": 1.9e-15}, r"f_per_um_by_length gives 0.25 um twice"),
    ({"0.15": 1.2572e-15, "0.25": "1.9e-15"}, r"f_per_um_by_length at 0.25 um is '1.9e-15', not a positive number"),
    ({"0.15": 1.2572e-15, "0.25": 0}, r"f_per_um_by_length at 0.25 um is 0, not a positive number"),
    ({"0.15": 1.2572e-15, "0.25": None}, r"f_per_um_by_length at 0.25 um is None, not a positive number"),
    ({"0.25": 1.9e-15}, r"nfet_01v8 f_per_um_by_length at 0.15 um is None, not f_per_um 1.2572e-15"),
    ({"0.15": 1.2573e-15}, r"f_per_um_by_length at 0.15 um is 1.2573e-15, not f_per_um 1.2572e-15"),
])
def test_loader_garbled_table_fails(tmp_path, table, phrase):
    data = record()
    if table is None:
        del data["devices"]["nfet_01v8"]["f_per_um_by_length"]
    else:
        data["devices"]["nfet_01v8"]["f_per_um_by_length"] = table
    path = written(tmp_path, data)
    with pytest.raises(GateCapacitanceError, match=phrase) as caught:
        load(path)
    assert str(caught.value).startswith(f"{path}: ")


def test_loader_missing_file_fails(tmp_path):
    path = tmp_path / "nosuch.json"
    with pytest.raises(GateCapacitanceError, match=r"nosuch\.json: cannot read"):
        load(path)


@pytest.mark.parametrize("text", ['{"devices": {"nfet_01v8": ', "", "\xff\xfe"])
def test_loader_garbled_file_fails(tmp_path, text):
    path = tmp_path / "gate_capacitance.json"
    path.write_bytes(text.encode("latin-1"))
    with pytest.raises(GateCapacitanceError, match=r"gate_capacitance\.json: not JSON"):
        load(path)


def test_loader_missing_device_fails(tmp_path):
    data = record()
    del data["devices"]["pfet_01v8_hvt"]
    path = tmp_path / "gate_capacitance.json"
    path.write_text(json.dumps(data))
    with pytest.raises(GateCapacitanceError, match=r"gate_capacitance\.json: no f_per_um for pfet_01v8_hvt"):
        load(path)


@pytest.mark.parametrize("text", ["[]", '{"corner": "tt"}'])
def test_loader_without_devices_fails(tmp_path, text):
    path = tmp_path / "gate_capacitance.json"
    path.write_text(text)
    with pytest.raises(GateCapacitanceError, match=r"gate_capacitance\.json: no devices"):
        load(path)


@pytest.mark.parametrize("value", [0, -1.2e-15, "NaN", "Infinity", '"1.2e-15"', "true", "null"])
def test_loader_bad_value_fails(tmp_path, value):
    path = tmp_path / "gate_capacitance.json"
    data = record()
    data["devices"]["nfet_01v8"]["f_per_um"] = "PLACE"
    path.write_text(json.dumps(data).replace('"PLACE"', str(value)))
    with pytest.raises(GateCapacitanceError, match=r"gate_capacitance\.json: nfet_01v8 f_per_um .* not a positive"):
        load(path)


def test_loader_wrong_model_fails(tmp_path):
    path = tmp_path / "gate_capacitance.json"
    path.write_text(json.dumps(record()).replace("sky130_fd_pr__nfet_01v8", "nokit_nfet"))
    with pytest.raises(GateCapacitanceError, match=r"nfet_01v8 is model 'nokit_nfet'"):
        load(path)


# command line without a usable configuration

def test_config_without_gmin_fails(tmp_path, capsys):
    config = tmp_path / "cells.toml"
    config.write_text('[spice]\noptions = "abstol=1e-15 klu"\n')
    out = tmp_path / "gate_capacitance.json"
    assert gate_capacitance.main(["--config", str(config), "--out", str(out), "--run", str(tmp_path)]) == 1
    assert "do not set gmin" in capsys.readouterr().err
    assert not out.exists()


def test_missing_config_fails(tmp_path, capsys):
    out = tmp_path / "gate_capacitance.json"
    assert gate_capacitance.main(["--config", str(tmp_path / "nosuch.toml"), "--out", str(out)]) == 1
    assert "nosuch.toml: cannot read" in capsys.readouterr().err
    assert not out.exists()


# One real run on the kit's models, against bounds worked by hand from the tt model cards for
# L = 0.15 um in $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice (nshort_model.32
# and phighvt_model.32, W = 1 to 3 um). Every width bin at this length carries the same values.
#
#   nfet_01v8: toxe = 4.148 nm, dlc = 9.88 nm, cgso = cgdo = 2.449e-10 F/m, cf = 1.41e-12 F/m
#     Cox = 3.9 * 8.854e-12 / 4.148e-9 = 8.325 fF/um2, Lcv = 0.15 - 2 * 0.00988 = 0.1302 um
#     intrinsic Cox * Lcv = 1.084 fF/um, fixed overlap and fringe 2 * (0.2449 + 0.0014) = 0.493 fF/um
#   pfet_01v8_hvt: toxe = 4.23 nm, dlc = -2.56 nm, cgso = cgdo = 5.93e-11 F/m, cf = 1.2e-11 F/m,
#     and cgsl = cgdl = 7.51e-12 F/m of bias-dependent overlap
#     Cox = 8.163 fF/um2, Lcv = 0.1551 um, intrinsic 1.266 fF/um, fixed 2 * (0.0593 + 0.012) = 0.143 fF/um
#
# The average over the swing cannot pass the intrinsic part plus every overlap term (1.577 and
# 1.424 fF/um). The channel is inverted over more than half of the swing, where Cgg is near the
# oxide value, so at least half the intrinsic part adds to the fixed terms (1.035 and 0.776 fF/um).
# Each upper bound is less than twice its lower bound, so a figure off by a factor of 2 fails.
EPSILON_OX = 3.9 * 8.854e-12
CARDS = {
    "nfet_01v8": {"toxe": 4.148e-9, "dlc": 9.87908e-9, "fixed": 2 * (2.449068e-10 + 1.4067e-12), "variable": 0.0},
    "pfet_01v8_hvt": {"toxe": 4.23e-9, "dlc": -2.56e-9, "fixed": 2 * (5.93202e-11 + 1.2e-11),
                      "variable": 2 * 7.513892e-12},
}


def hand_bounds(card, length=0.15):
    """Least and greatest farads per um of width at a gate length in um."""
    intrinsic = EPSILON_OX / card["toxe"] * (length * 1e-6 - 2 * card["dlc"]) * 1e-6
    fixed = card["fixed"] * 1e-6
    return fixed + intrinsic / 2, fixed + card["variable"] * 1e-6 + intrinsic


# At L = 0.25 um and W = 1 um ngspice takes nshort_model.30 or .31 (phighvt_model.30 or .31), on
# the edge between them, and both carry the capacitance values above, as do the bins of 0.55 to
# 1 um wide. Lcv is 0.2302 um for the nfet (intrinsic 1.917 fF/um) and 0.2551 um for the pfet
# (2.083 fF/um), so the bounds are 1.451 to 2.409 and 1.184 to 2.240 fF/um.
@pytest.mark.parametrize("length, expected", [
    (0.15, {"nfet_01v8": (1.035e-15, 1.577e-15), "pfet_01v8_hvt": (0.776e-15, 1.424e-15)}),
    (0.25, {"nfet_01v8": (1.451e-15, 2.409e-15), "pfet_01v8_hvt": (1.184e-15, 2.240e-15)}),
])
def test_hand_bounds_hold_a_factor_of_two(length, expected):
    for device, card in CARDS.items():
        least, greatest = hand_bounds(card, length)
        assert (least, greatest) == pytest.approx(expected[device], rel=2e-3, abs=0)
        assert greatest < 2 * least


def test_real_run(tmp_path, capsys):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    out = tmp_path / "gate_capacitance.json"
    arguments = ["--config", str(ROOT / "signoff" / "cells.toml"), "--out", str(out), "--run", str(tmp_path / "run")]
    assert gate_capacitance.main(arguments) == 0, capsys.readouterr().err

    data = json.loads(out.read_text())
    assert (data["length_um"], data["corner"], data["temperature_c"], data["swing_v"]) == (0.15, "tt", 25, 1.8)
    assert data["made"]["options"] == "gmin=1e-15 abstol=1e-15 klu"
    capacitance = load(out)
    for device, card in CARDS.items():
        entry = data["devices"][device]
        least, greatest = hand_bounds(card)
        assert least < entry["f_per_um"] < greatest, device
        assert least < entry["ac_f_per_um"] < greatest, device
        assert entry["deviation"] <= gate_capacitance.AC_WINDOW
        assert entry["width_deviation"] <= gate_capacitance.WIDTH_WINDOW

        # the intrinsic part grows with L and the overlap does not, so C per um grows by less than L
        table = entry["f_per_um_by_length"]
        assert [float(length) for length in table] == sorted(LENGTHS)
        assert table["0.15"] == entry["f_per_um"]
        least, greatest = hand_bounds(card, 0.25)
        assert least < table["0.25"] < greatest, device
        assert 1.2 < table["0.25"] / table["0.15"] < 1.67, device
        values = list(table.values())
        assert all(shorter < longer for shorter, longer in zip(values, values[1:])), device
        assert capacitance[device] == capacitance[entry["model"]] == {
            round(float(length) * 1000): value for length, value in table.items()}
        assert capacitance[device][150] == entry["f_per_um"]
