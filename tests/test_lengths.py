import csv
import json
import tomllib
from pathlib import Path

import pytest

from sameheightsynth import batch, lengths, strength
from sameheightsynth.lengths import LengthsError
from sameheightsynth.strength import LENGTHS, StrengthError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lengths"
LIMITS = ROOT / "signoff" / "cells.limits.toml"
CONFIG = ROOT / "signoff" / "cells.toml"

# the probe of issue 14 at tt, W = 1 um, |Vds| = 1.8 V and gmin 1e-15: off current in pA/um
PROBE = {
    "nfet_01v8": (0.217, 0.082, 0.037, 0.021, 0.027, 0.042, 0.074, 0.119, 0.041),
    "pfet_01v8_hvt": (1.515, 1.080, 0.691, 0.341, 0.146, 0.033, 0.063, 0.294, 0.755),
}


def fake_log(off=3.3e-14, on=2.5e-4, extra=""):
    lines = ["Circuit: * sameheightsynth lengths deck", extra]
    for name in strength.sweep_names(("off", "on")):
        lines.append(f"{strength.SWEEP_MARK} {name} {off if '_off_' in name else on:g}")
    return "\n".join(lines) + "\n"


# ngspice at tt

@pytest.fixture(scope="module")
def tt_currents(tmp_path_factory):
    corner = lengths.corners(LIMITS, ("tt",))[0]
    text = batch.run(lengths.deck(corner, strength.model_library(), strength.spice_options(CONFIG)),
                     tmp_path_factory.mktemp("lengths"), "lengths.spice", LengthsError)
    return lengths.parse(text, corner)


def test_hvt_pfet_off_current_at_025_um_matches_the_probe(tt_currents):
    assert tt_currents["pfet_01v8_hvt"]["off"][0.25] * 1e12 == pytest.approx(0.033, rel=0.10)


@pytest.mark.parametrize("device", PROBE)
def test_off_currents_match_the_probe(tt_currents, device):
    measured = [tt_currents[device]["off"][length] * 1e12 for length in LENGTHS]
    assert measured == pytest.approx(list(PROBE[device]), rel=0.10)


@pytest.mark.parametrize("device, key", [("nfet_01v8", "nfet_on_current_a"), ("pfet_01v8_hvt", "pfet_on_current_a")])
def test_on_current_matches_the_strength_run(tt_currents, device, key):
    path = ROOT / "build" / "strength.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing: run make strength")
    record = json.loads(path.read_text())
    assert tt_currents[device]["on"][0.15] == pytest.approx(record[key], rel=1e-3)
    assert record["on_current_a_per_um"][device]["0.15"] == pytest.approx(record[key], rel=1e-3)


# ngspice output

def test_parse_reads_every_current():
    corner = lengths.corners(LIMITS, ("tt",))[0]
    currents = lengths.parse(fake_log(), corner)
    assert set(currents) == {"nfet_01v8", "pfet_01v8_hvt"}
    for device in currents.values():
        assert sorted(device["off"]) == sorted(LENGTHS) and sorted(device["on"]) == sorted(LENGTHS)
        assert device["off"][0.5] == 3.3e-14


def test_model_check_warnings_are_let_through():
    corner = lengths.corners(LIMITS, ("ss",))[0]
    extra = ("Warning: A2 = 1 is larger than 1. A2 is set to 1 and A1 is set to 0.\n"
             "Warning: Eta0 = -0.00264136 is negative.\nWarning: Pdibl2 = -0.000126587 is negative.")
    assert lengths.parse(fake_log(extra=extra), corner)["nfet_01v8"]["on"][1.0] == 2.5e-4


@pytest.mark.parametrize("change, reason", [
    (("current: nfet_01v8_off_250nm 3.3e-14\n", ""), "printed no nfet_01v8_off_250nm"),
    (("current: nfet_01v8_off_250nm 3.3e-14\n", "current: nfet_01v8_off_250nm\n"), "holds no value"),
    (("current: nfet_01v8_off_250nm 3.3e-14\n", "current: nfet_01v8_off_250nm 3.3e-1#\n"), "not a number"),
    (("current: pfet_01v8_hvt_on_1000nm 0.00025\n", "current: pfet_01v8_hvt_on_1000nm -0.00025\n"),
     "on current -0.00025 A at L = 1 um, not positive"),
    (("current: pfet_01v8_hvt_off_150nm 3.3e-14\n", "current: pfet_01v8_hvt_off_150nm 0\n"),
     "off current 0 A at L = 0.15 um, not positive"),
    (("Circuit:", "Error: unknown subckt: xnfet_01v8_off_150nm\nCircuit:"), "ngspice reported"),
    (("Circuit:", "Warning: Vth0 = -0.1 is negative.\nCircuit:"), "ngspice reported"),
    (("Circuit:", "current: nfet_01v8_off_150nm 3.3e-14\nCircuit:"), "twice"),
])
def test_garbled_or_incomplete_output_fails(change, reason):
    corner = lengths.corners(LIMITS, ("tt",))[0]
    text = fake_log()
    assert change[0] in text
    with pytest.raises(LengthsError, match=reason):
        lengths.parse(text.replace(*change, 1), corner)


def test_empty_output_fails():
    with pytest.raises(LengthsError, match="corner tt: ngspice printed no nfet_01v8_off_150nm"):
        lengths.parse("", lengths.corners(LIMITS, ("tt",))[0])


def test_sweep_refuses_an_unknown_bias():
    with pytest.raises(StrengthError, match="neither off nor on"):
        strength.sweep_deck("/kit/sky130.lib.spice", "tt", 1.8, 25, "gmin=1e-15", ("leak",), "deck")


# corners

def test_corners_come_from_the_limits_file():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["corner"]}
    for corner in lengths.corners(LIMITS):
        assert (corner.process, corner.vdd, corner.temp) == \
            (rows[corner.name]["process"], rows[corner.name]["vdd"], rows[corner.name]["temp"])


@pytest.mark.parametrize("name, reason", [
    ("no_ss.limits.toml", "no \\[\\[corner\\]\\] named ss"),
    ("ss_without_vdd.limits.toml", "corner 'ss' needs process, vdd and temp"),
    ("absent.limits.toml", "cannot read"),
])
def test_bad_limits_file_fails(name, reason):
    with pytest.raises(LengthsError, match=reason):
        lengths.corners(CASES / name)


def test_missing_corner_fails_the_run(capsys, tmp_path):
    assert lengths.main(["--limits", str(CASES / "no_ss.limits.toml"), "--out", str(tmp_path / "lengths.csv"),
                         "--run", str(tmp_path / "run")]) == 1
    assert "no [[corner]] named ss" in capsys.readouterr().err
    assert not (tmp_path / "lengths.csv").exists()


def test_missing_ngspice_fails_the_run(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert lengths.main(["--config", str(CONFIG), "--limits", str(LIMITS), "--out", str(tmp_path / "lengths.csv"),
                         "--run", str(tmp_path / "run")]) == 1
    assert "ngspice is not on the PATH" in capsys.readouterr().err
    assert not (tmp_path / "lengths.csv").exists()


# the report

def test_csv_holds_both_devices_both_corners_and_every_length(monkeypatch, tmp_path):
    monkeypatch.setattr(batch, "run", lambda text, folder, deck, error: fake_log())
    out = tmp_path / "lengths.csv"
    assert lengths.main(["--config", str(CONFIG), "--limits", str(LIMITS), "--out", str(out),
                         "--run", str(tmp_path / "run")]) == 0
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by make lengths (sameheightsynth.lengths)")
    rows = list(csv.DictReader(lines[1:]))
    assert tuple(rows[0]) == lengths.COLUMNS
    assert sorted((row["device"], row["corner"], float(row["l_um"])) for row in rows) == \
        sorted((device, corner, length) for device in ("nfet_01v8", "pfet_01v8_hvt") for corner in ("tt", "ss")
               for length in LENGTHS)

    # 3.3e-14 A at 1 um is 0.033 pA/um, 2.5e-4 A is 250 uA/um
    assert {row["off_pa_per_um"] for row in rows} == {"0.033"}
    assert {row["on_ua_per_um"] for row in rows} == {"250"}
    limits = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["corner"]}
    for row in rows:
        assert float(row["vdd_v"]) == limits[row["corner"]]["vdd"]
        assert float(row["temp_c"]) == limits[row["corner"]]["temp"]


def test_decks_carry_the_corner_and_the_options():
    corner = lengths.corners(LIMITS, ("ss",))[0]
    options = strength.spice_options(CONFIG)
    deck = lengths.deck(corner, "/kit/sky130.lib.spice", options)
    assert deck.startswith("* sameheightsynth lengths deck")
    assert f"\n.lib /kit/sky130.lib.spice {corner.process}\n" in deck
    assert f"\n.option {options}\n" in deck
    assert f"\n.temp {corner.temp:g}\n" in deck
    assert f"\nVdd vdd 0 {corner.vdd:g}\n" in deck
    assert "\nset num_threads=1\n" in deck
    assert "Xpfet_01v8_hvt_off_250nm d_pfet_01v8_hvt_off_250nm vdd vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.25" \
        in deck
    assert "Xnfet_01v8_on_1000nm d_nfet_01v8_on_1000nm vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1" in deck
