"""The pin-access probe with OpenROAD, on the kit's xor2_1 and on a boxed-in li1 pin."""

import json
from pathlib import Path

import pytest

from sameheightsynth import pin_access
from sameheightsynth.pin_access import ORIENTATIONS, PHASES, CheckError, main, probe, read_run

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/pin_access"
FLOW_HOME = Path(pin_access.FLOW_HOME)
MERGED_LEF = FLOW_HOME / "platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef"
KIT_CDL = ROOT / "tests/fixtures/cdl/sky130_fd_sc_hd_excerpt.cdl"
KIT_XOR = "sky130_fd_sc_hd__xor2_1"
BOXED = "pa_boxed_1"

# Pin A of pa_boxed_1 is one mcon of li1 at (0.69, 1.36) with met1 OBS 0.35 um from its centre to
# the north, south and west, which leaves room for every L1M1 pad but for no wire. To the east a
# 0.14 um wire three widths long (0.42 um) ends 0.49 um from the centre with its half-width end,
# so it needs the OBS at 0.63 um. The blocked copy has the OBS at 0.625 um.


def probe_cli(tmp_path, lef, cdl, cell):
    out = tmp_path / "pin_access.json"
    status = main(["--lef", str(lef), "--cdl", str(cdl), "--out", str(out), "--work", str(tmp_path / "work"),
                   "--flow-home", str(FLOW_HOME), cell])
    return status, json.loads(out.read_text())["cells"][cell]


# against OpenROAD

def test_kit_xor2_1_reaches_every_pin(tmp_path):
    result = probe(KIT_XOR, MERGED_LEF, KIT_CDL, tmp_path, FLOW_HOME)
    assert result.pins == ["A", "B", "X"]
    assert result.failures == []
    assert result.runs == PHASES
    assert result.summary() == f"{KIT_XOR}: 68 placements, every pin reached"
    for orientation in ORIENTATIONS:
        offsets = {offset for (where, _), offset in result.track_offsets.items() if where == orientation}
        assert len(offsets) == PHASES


def test_boxed_pin_fails_at_every_placement(tmp_path, capsys):
    status, record = probe_cli(tmp_path, CASES / "pa_boxed_1_blocked.lef", CASES / "pa_boxed_1.cdl", BOXED)
    assert status == 1
    assert capsys.readouterr().out.strip() == f"{BOXED}: 68 placements, pin A unreachable in 68"
    assert record["unreachable"] == {"A": 68}
    assert [(item["orientation"], item["phase"], item["pin"]) for item in record["failures"]] == \
        [(orientation, phase, "A") for orientation in ORIENTATIONS for phase in range(PHASES)]
    # one failing run and one clean run a phase
    assert record["openroad_runs"] == 2 * PHASES


def test_boxed_pin_with_room_for_the_wire_passes(tmp_path, capsys):
    status, record = probe_cli(tmp_path, CASES / "pa_boxed_1_clear.lef", CASES / "pa_boxed_1.cdl", BOXED)
    assert status == 0
    assert capsys.readouterr().out.strip() == f"{BOXED}: 68 placements, every pin reached"
    assert record["failures"] == [] and record["openroad_runs"] == PHASES


# inputs that stop the check

def test_missing_lef_fails(tmp_path, capsys):
    status, record = probe_cli(tmp_path, CASES / "pa_missing.lef", CASES / "pa_boxed_1.cdl", BOXED)
    assert status == 2
    assert record["error"].startswith("no LEF")
    assert "check could not run" in capsys.readouterr().out


def test_cell_without_signal_pins_fails(tmp_path):
    with pytest.raises(CheckError, match="no signal pin"):
        probe("pa_tap_1", CASES / "pa_boxed_1_clear.lef", CASES / "pa_tap_1.cdl", tmp_path, FLOW_HOME)


def test_openroad_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    status, record = probe_cli(tmp_path, CASES / "pa_boxed_1_clear.lef", CASES / "pa_boxed_1.cdl", BOXED)
    assert status == 2
    assert "openroad is not on PATH" in record["error"]


# reading openroad's output

NAMES = {"p_R0_0", "p_MX_0"}
FAILED = ("[ERROR DRT-0073] No access point for p_R0_0/A (pa_boxed_1).\n"
          "[ERROR DRT-0073] No access point for p_MX_0/A (pa_boxed_1).\n"
          "Error: probe.tcl, 37 DRT-0073\n")


def test_reads_failures():
    run = read_run(FAILED, 1, BOXED, NAMES, ["A", "Z"])
    assert not run.clean
    assert run.failures == [("p_R0_0", "A"), ("p_MX_0", "A")]


@pytest.mark.parametrize("text, status", [
    ("[ERROR ODB-0086] Cannot open LEF file pa_boxed_1.lef\nError: probe.tcl, 3 ODB-0086\n", 1),
    (FAILED.replace("DRT-0073] No access point", "DRT-0075] No access pattern"), 1),
    (FAILED.replace("p_MX_0/A", "p_MY_0/A"), 1),
    (FAILED + "[ERROR DRT-0100] Something else.\n", 1),
    ("[INFO DRT-0165] Start pin access.\nSignal 11 received\n", 139),
    ("[INFO DRT-0165] Start pin access.\n", 0),
    (f"{pin_access.MARKER}\n", 1),
    (f"[WARNING ODB-0220] WARNING (LEFPARS-1100): unknown statement\n{pin_access.MARKER}\n", 0),
])
def test_garbled_output_fails(text, status):
    with pytest.raises(CheckError):
        read_run(text, status, BOXED, NAMES, ["A", "Z"])


@pytest.mark.parametrize("phases", [0, 18])
def test_phases_out_of_range_fail(tmp_path, phases):
    with pytest.raises(CheckError, match="phases asked for"):
        probe("pa_boxed_1", CASES / "pa_boxed_1_clear.lef", CASES / "pa_boxed_1.cdl", tmp_path, FLOW_HOME, phases)
