"""The versus-kit bench: parsing, figures and picks on hand-written ngspice output, and one real run."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/versus_kit"
sys.path.insert(0, str(ROOT / "benches"))

import versus_kit  # noqa: E402
from versus_kit import BenchError, Cell  # noqa: E402

INVERTER = Cell("inv", CASES / "inv.spice", ("A", "VGND", "VNB", "VPB", "VPWR", "Y"), ("A",), ("Y",))


def case(name):
    return (CASES / name).read_text()


def figures(name, **options):
    return versus_kit.evaluate(INVERTER, versus_kit.parse_output("inv", case(name)), **options)


# good output

def test_good_output():
    result = figures("inverter.out")
    assert result["function"] == {"A=0": {"Y": 1}, "A=1": {"Y": 0}}
    assert result["leakage_pW"] == pytest.approx({"A=0": 3.6, "A=1": 0.54})
    assert result["leakage_least"] == {"state": "A=1", "pW": pytest.approx(0.54)}
    assert result["leakage_largest"] == {"state": "A=0", "pW": pytest.approx(3.6)}
    assert result["input_capacitance_fF"]["A"] == pytest.approx(2.5)
    assert result["reference_load_fF"] == pytest.approx(10.0)

    expected = {"5fF": (40, 32.5), "20fF": (100, 85), "reference": (60, 50)}
    for load, (worst_delay, mean_delay) in expected.items():
        figures_at = result["loads"][load]
        assert figures_at["worst_delay_ps"] == pytest.approx(worst_delay)
        assert figures_at["mean_delay_ps"] == pytest.approx(mean_delay)
        assert figures_at["worst_arc"] == "A fall (none) to Y rise"

    arcs = result["loads"]["5fF"]["arcs"]
    assert [arc["slew_ps"] for arc in arcs] == pytest.approx([35, 45])
    assert [arc["energy_fJ"] for arc in arcs] == pytest.approx([3.618 - 2.7e-6, 21.636 - 1.8e-5])


def test_reference_load_of_another_cell():
    assert figures("inverter.out", reference_load=1.0e-14)["reference_load_fF"] == pytest.approx(10.0)
    with pytest.raises(BenchError, match=r"^inv: load reference was 1e-14 F in the deck, not 1.2e-14 F"):
        figures("inverter.out", reference_load=1.2e-14)


# broken output

def test_garbled_number_fails():
    with pytest.raises(BenchError, match=r"^inv: arc_a_none_l2_y_down50 = '6.15000O-09' is not a number"):
        figures("inverter_garbled.out")


def test_missing_measure_fails():
    with pytest.raises(BenchError, match=r"^inv: measure arc_a_none_l2_y_down50 is missing"):
        figures("inverter_missing.out")


def test_error_line_fails():
    with pytest.raises(BenchError, match=r"^inv: ngspice reported: Error: measure\s+arc_a_none_l2_y_down50"):
        figures("inverter_error.out")


def test_measure_on_unsensitised_arc_fails():
    text = case("inverter.out") + "arc_b_none_l1_inup  =  1.050000e-09\n"
    with pytest.raises(BenchError, match=r"^inv: arc_b_none_l1_inup was measured on an arc that the DC states"):
        versus_kit.evaluate(INVERTER, versus_kit.parse_output("inv", text))


def test_repeated_value_fails():
    text = case("inverter.out") + "dc_a1_y = 3.1000000000e-10\n"
    with pytest.raises(BenchError, match=r"^inv: dc_a1_y is printed twice"):
        versus_kit.parse_output("inv", text)


# logic levels, just inside and just past each limit

@pytest.mark.parametrize("volts, bit", [(0.18, 0), (1.62, 1)])
def test_level_at_limit(volts, bit):
    assert versus_kit.level("inv", volts, "Y") == bit


@pytest.mark.parametrize("volts", [0.1801, 1.6199])
def test_level_past_limit_fails(volts):
    with pytest.raises(BenchError, match=r"^inv: Y is .* V, not a logic level"):
        versus_kit.level("inv", volts, "Y")


# picks, with unequal values in both orders

@pytest.mark.parametrize("leakage", [{"A=0": 2.0, "A=1": 1.0}, {"A=1": 1.0, "A=0": 2.0}])
def test_least_and_largest_state(leakage):
    assert versus_kit.least(leakage) == "A=1"
    assert versus_kit.largest(leakage) == "A=0"


@pytest.mark.parametrize("delays", [(120.0, 80.0), (80.0, 120.0)])
def test_worst_arc(delays):
    arcs = [{"pin": pin, "delay_ps": delay} for pin, delay in zip("AB", delays)]
    assert versus_kit.worst(arcs)["delay_ps"] == 120.0
    assert versus_kit.worst(arcs)["pin"] == "AB"[delays.index(120.0)]


# missing inputs

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^sa_xor2_1: extracted netlist .*sa_xor2_1.spice is missing"):
        versus_kit.read_cell("sa_xor2_1", root=tmp_path)


def test_missing_netlist_fails_the_command(tmp_path, capsys):
    assert versus_kit.main(["sa_nosuch_1", "--out", str(tmp_path)]) == 1
    assert "versus_kit: sa_nosuch_1: extracted netlist" in capsys.readouterr().err


def test_missing_spice_options_fail(tmp_path):
    config = tmp_path / "cells.toml"
    config.write_text('[library]\ncells = ["sa_xor2_1"]\n')
    with pytest.raises(BenchError, match=r"no \[spice\] options line"):
        versus_kit.spice_options(config)


# one real ngspice run

def test_ngspice_leakage_of_one_state(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    leakage, levels = versus_kit.leakage_of_state("sa_xnor2_1", {"A": 1, "B": 1}, tmp_path,
                                                  versus_kit.spice_options())
    assert levels == {"Y": 1}
    assert 0.01 < leakage < 100
    assert (tmp_path / "bench.log").is_file()


# another netlist for a cell

def netlist_file(folder, name="sa_xor2_1"):
    path = folder / f"{name}.spice"
    path.write_text(f".subckt {name} A B VGND VNB VPB VPWR X\n"
                    "XMNaoic X inor VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
                    ".ends\n")
    return path


def test_given_netlist_is_benched(tmp_path):
    path = netlist_file(tmp_path)
    cell = versus_kit.read_cell("sa_xor2_1", netlist=path)
    assert cell.netlist == path.resolve()
    assert cell.inputs == ("A", "B") and cell.outputs == ("X",)
    assert f".include {path.resolve()}\n" in versus_kit.bench_deck(cell, tmp_path / "header.spice")


def test_given_netlist_missing_fails(tmp_path):
    with pytest.raises(BenchError, match=r"^sa_xor2_1: netlist .*nosuch.spice is missing$"):
        versus_kit.read_cell("sa_xor2_1", netlist=tmp_path / "nosuch.spice")


def test_given_netlist_without_the_subckt_fails(tmp_path):
    path = netlist_file(tmp_path, "sa_xnor2_1")
    with pytest.raises(BenchError, match=r"^sa_xor2_1: .*sa_xnor2_1.spice has no .subckt sa_xor2_1$"):
        versus_kit.read_cell("sa_xor2_1", netlist=path)


def test_netlist_pairs(tmp_path):
    path = netlist_file(tmp_path)
    cells = ["sa_xor2_1", "sky130_fd_sc_hd__xor2_1"]
    assert versus_kit.netlist_pairs([f"sa_xor2_1={path}"], cells) == {"sa_xor2_1": path.resolve()}
    assert versus_kit.netlist_pairs([], cells) == {}


@pytest.mark.parametrize("entry, message", [
    ("{path}", r"needs the form CELL=PATH"),
    ("sa_xor2_1=", r"needs the form CELL=PATH"),
    ("=sa_xor2_1", r"needs the form CELL=PATH"),
    ("sa_nosuch_1={path}", r"sa_nosuch_1 is not a cell of this run"),
    ("sa_xor2_1={path}.missing", r"sa_xor2_1\.spice\.missing is missing"),
])
def test_bad_netlist_entry_fails(tmp_path, entry, message):
    entry = entry.format(path=netlist_file(tmp_path))
    with pytest.raises(BenchError, match=message):
        versus_kit.netlist_pairs([entry], ["sa_xor2_1"])


def test_second_netlist_for_a_cell_fails(tmp_path):
    path = netlist_file(tmp_path)
    with pytest.raises(BenchError, match=r"sa_xor2_1 already has the netlist"):
        versus_kit.netlist_pairs([f"sa_xor2_1={path}", f"sa_xor2_1={path}"], ["sa_xor2_1"])


def test_bad_netlist_fails_the_command_before_ngspice(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(versus_kit, "run_ngspice", lambda *arguments: pytest.fail("ngspice was started"))
    assert versus_kit.main(["sa_xor2_1", "--netlist", "sa_xor2_1", "--out", str(tmp_path)]) == 2
    assert "versus_kit: --netlist sa_xor2_1: needs the form CELL=PATH" in capsys.readouterr().err


def test_netlist_reaches_only_its_own_cell(tmp_path, capsys, monkeypatch):
    path = netlist_file(tmp_path)
    given = {}

    def bench(name, out, options, reference_load=None, reference_of=None, root=ROOT, netlist=None):
        given[name] = netlist
        raise BenchError(f"{name}: stopped by the test")

    monkeypatch.setattr(versus_kit, "bench_cell", bench)
    arguments = ["sa_xor2_1", "sa_xnor2_1", "--netlist", f"sa_xor2_1={path}", "--out", str(tmp_path)]
    assert versus_kit.main(arguments) == 1
    assert given == {"sa_xor2_1": path.resolve(), "sa_xnor2_1": None}
    assert "versus_kit: sa_xor2_1: stopped by the test" in capsys.readouterr().err


def test_signal_pins_get_their_own_node_names():
    # a pin named like an operator of ngspice's control language (eq, or) would not parse in v()
    assert versus_kit.node("X") == "pin_x"
    assert versus_kit.node("or") == "pin_or"
    assert versus_kit.node("VPWR") == "VPWR"
