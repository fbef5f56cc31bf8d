"""Leakage and internal energy of sa_xor2_1 at tt from hand-built ngspice decks, against the built files."""

import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy
import pytest

from sameheightsynth import batch
from sameheightsynth.verilog import VerilogError, read_liberty
from spice_checks import ERROR, built, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CELL = "sa_xor2_1"
PORTS = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
NETLIST = ROOT / "build/extracted/sa_xor2_1.spice"
RECORD = ROOT / "build/char/tt/sa_xor2_1.json"
LIBERTY = ROOT / "build/lib/sameheightsynth__tt_025C_1v80.lib"
TEMPLATE = ROOT / "benches/checks/leakage_sa_xor2_1.sp"
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A/libs.tech/combined/sky130.lib.spice"

VDD = 1.8
POINT = (3, 3)
SLEW_NS = 0.122474
LOAD_PF = 0.00620138
# a straight ramp crosses 20% to 80% in 0.6 of its length
SLEW_SHARE = 0.6
START_NS = 0.05
STOP_NS = 6.0
MAX_STEP_NS = 0.005

# Ngspice resolves the current through the 0.06 ohm VPWR strap at 1.8 V to a few percent only,
# so the top rails get 5% and the ground rails, at 0 V, get 1%. A factor of 2, a wrong input
# state (8x on this cell) and a swapped output edge (1.8x and more) all fall well outside.
LEAKAGE_TOLERANCE = 0.05
GROUND_TOLERANCE = 0.01
ENERGY_TOLERANCE = 0.05


# helpers

def within(measured, reference, tolerance):
    return abs(measured / reference - 1) <= tolerance


def fill(template, values):
    for mark, value in values.items():
        if template.count(mark) != 1:
            pytest.fail(f"the deck template holds {mark} {template.count(mark)} times, not once")
        template = template.replace(mark, str(value))
    return template


def spice(folder, name, deck):
    """Run one deck in batch mode in its own folder and return what ngspice printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    (folder / name).write_text(deck)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, env=batch.spice_environment(folder, ("set num_threads=1",)),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice on {name} exited {result.returncode}: {errors[0] if errors else output[-500:]}")
    return output


def printed(output, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", output, flags=re.MULTILINE)
    if len(found) != 1:
        pytest.fail(f"ngspice printed {name} {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        pytest.fail(f"ngspice printed {name} = {found[0]}, not a number")
    if not math.isfinite(value):
        pytest.fail(f"ngspice printed {name} = {found[0]}")
    return value


def read_wave(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", *names]:
        pytest.fail(f"{path.name} does not start with the names time {' '.join(names)}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]])
    except ValueError:
        pytest.fail(f"{path.name}: a line is not all numbers")
    if table.ndim != 2 or table.shape[1] != len(names) + 1 or len(table) < 10:
        pytest.fail(f"{path.name}: expected {len(names) + 1} columns of data")
    return table.T


def internal_energy(time, current, output, start, load, vdd):
    """Energy drawn from the top rails after 'start', less the load's charge and the leakage (J).

    'current' is i(vvpwr) + i(vvpb), negative while the rails deliver.
    """
    if not (numpy.all(numpy.isfinite([time, current, output])) and numpy.all(numpy.diff(time) > 0)):
        pytest.fail("the waveform is not finite or its time does not always go forward")
    if not time[0] <= start < time[-1]:
        pytest.fail(f"the waveform from {time[0]:g} s to {time[-1]:g} s does not hold the start {start:g} s")
    after = time > start
    times = numpy.concatenate(([start], time[after]))
    currents = numpy.concatenate(([numpy.interp(start, time, current)], current[after]))
    drawn = -vdd * numpy.trapezoid(currents, times)
    to_load = load * vdd * (output[-1] - numpy.interp(start, time, output))
    leakage = -vdd * current[0] * (time[-1] - start)
    return drawn - to_load - leakage


def energy_deck(netlist, ramp_ns):
    return f"""\
* Hand check of sa_xor2_1 internal energy, A rising with B=0, tt, 1.8 V, 25 C
.lib {MODELS} tt
.option gmin=1e-15 abstol=1e-15
.temp 25
.include {netlist}

Xcell A B VGND VNB VPB VPWR X {CELL}
Vvpwr VPWR 0 {VDD}
Vvpb VPB 0 {VDD}
Vvgnd VGND 0 0
Vvnb VNB 0 0
Va A 0 pwl(0 0 {START_NS}n 0 {START_NS + ramp_ns:.9g}n {VDD})
Vb B 0 0
Cload X 0 {LOAD_PF * 1e3:.9g}f

.control
set wr_singlescale
set wr_vecnames
tran 1p {STOP_NS}n 0 {MAX_STEP_NS}n
wrdata energy.txt i(vvpwr) i(vvpb) v(x)
.endc
.end
"""


def liberty_file(path):
    try:
        return read_liberty(built(path))
    except VerilogError as error:
        pytest.fail(f"cannot read {path}: {error}")


def only(groups, what):
    if len(groups) != 1:
        pytest.fail(f"{len(groups)} {what}, not one")
    return groups[0]


def liberty_cell(library, name):
    return only([group for group in library.children("cell") if group.name == name], f"cells {name}")


def leakage_nw(cell, when):
    group = only([group for group in cell.children("leakage_power") if group.attributes.get("when") == when],
                 f"leakage_power groups when {when} in {cell.name}")
    return float(group.attributes["value"])


def table_values(group, name):
    return [[float(item) for item in row.split(",")] for row in group.complex[name][0]]


def rise_power(cell, output, related):
    pin = only([group for group in cell.children("pin") if group.name == output], f"pins {output}")
    power = only([group for group in pin.children("internal_power") if group.attributes.get("related_pin") == related],
                 f"internal_power groups of {output} related to {related}")
    return only(power.children("rise_power"), f"rise_power tables of {output} related to {related}")


def char_record(path):
    try:
        return json.loads(built(path).read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{path} is not JSON: {error}")


def timing_entry(record, pin, sense):
    return only([entry for entry in record["timing"] if entry["related_pin"] == pin and entry["timing_sense"] == sense],
                f"timing entries {pin} {sense}")


# the helpers on made-up inputs

def test_missing_build_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="make library"):
        built(tmp_path / "sameheightsynth__tt_025C_1v80.lib")


@pytest.mark.parametrize("measured, inside", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_tolerance_edges(measured, inside):
    assert within(measured, 1.0, 0.05) is inside


def test_printed_value():
    assert printed("Note: no compatibility mode\nsupply = 3.4450879649e-13\n", "supply") == 3.4450879649e-13


@pytest.mark.parametrize("output", ["", "supply = nan\n", "supply = 3.4e-13x\n", "supply = 1\nsupply = 2\n"])
def test_garbled_print_fails(output):
    with pytest.raises(pytest.fail.Exception):
        printed(output, "supply")


def test_template_without_placeholder_fails():
    with pytest.raises(pytest.fail.Exception, match="@NETLIST@"):
        fill("* deck\n.lib @LIBRARY@ tt\n", {"@LIBRARY@": "models", "@NETLIST@": "cell.spice"})


def test_wave_with_other_names_fails(tmp_path):
    path = tmp_path / "energy.txt"
    path.write_text(" time i(vvpwr) v(x)\n" + " 0 0 0\n" * 20)
    with pytest.raises(pytest.fail.Exception, match="does not start"):
        read_wave(path, ["i(vvpwr)", "i(vvpb)", "v(x)"])


def test_integration_of_a_triangle():
    # 1 pC pulse from 1 ns to 3 ns on 1 pA of leakage, output ramps 0 to 1.8 V into 1 fF
    time = numpy.linspace(0, 10e-9, 101)
    pulse = numpy.interp(time, [0, 1e-9, 2e-9, 3e-9, 10e-9], [0, 0, 1e-3, 0, 0])
    current = -(1e-12 + pulse)
    output = numpy.interp(time, [0, 1e-9, 3e-9, 10e-9], [0, 0, VDD, VDD])
    energy = internal_energy(time, current, output, 0.5e-9, 1e-15, VDD)
    assert energy == pytest.approx(VDD * 1e-12 - 1e-15 * VDD * VDD, rel=1e-9, abs=0)


def test_integration_of_time_going_back_fails():
    time = numpy.array([0, 1e-9, 3e-9, 2e-9, 4e-9])
    with pytest.raises(pytest.fail.Exception, match="go forward"):
        internal_energy(time, -numpy.ones(5) * 1e-6, numpy.zeros(5), 0.5e-9, 1e-15, VDD)


def test_integration_from_outside_the_wave_fails():
    time = numpy.linspace(1e-9, 4e-9, 20)
    with pytest.raises(pytest.fail.Exception, match="does not hold the start"):
        internal_energy(time, -numpy.ones(20) * 1e-6, numpy.zeros(20), 0.5e-9, 1e-15, VDD)


# the built files

def test_leakage_a_high_b_low(tmp_path):
    library = liberty_file(LIBERTY)
    netlist = built(NETLIST)
    assert subckt_ports(netlist, CELL) == PORTS
    assert MODELS.is_file(), f"{MODELS} is missing"

    deck = fill(built(TEMPLATE).read_text(), {"@LIBRARY@": MODELS, "@NETLIST@": netlist})
    output = spice(tmp_path, "leakage.sp", deck)
    assert printed(output, "v(x)") == pytest.approx(VDD, abs=0.02 * VDD)
    supply, ground = printed(output, "supply"), printed(output, "ground")

    assert library.attributes.get("leakage_power_unit") == "1nW"
    cell = liberty_cell(library, CELL)
    reference = leakage_nw(cell, "A&!B") * 1e-9
    others = {when: leakage_nw(cell, when) * 1e-9 for when in ("!A&!B", "!A&B", "A&B")}
    print(f"leakage A&!B: top rails {supply * 1e12:.4f} pW, ground rails {ground * 1e12:.4f} pW, "
          f"Liberty {reference * 1e12:.4f} pW")
    assert within(supply, reference, LEAKAGE_TOLERANCE), (supply, reference)
    assert within(ground, reference, GROUND_TOLERANCE), (ground, reference)
    for when, value in others.items():
        assert not within(supply, value, LEAKAGE_TOLERANCE), (when, supply, value)


def test_internal_energy_a_rising_b_low(tmp_path):
    record = char_record(RECORD)
    netlist = built(NETLIST)
    assert subckt_ports(netlist, CELL) == PORTS
    assert MODELS.is_file(), f"{MODELS} is missing"
    assert record["cell"] == CELL
    assert record["corner"] == {"name": "tt", "process": "tt", "vdd": VDD, "temp": 25.0}
    assert record["slews_ns"][POINT[0]] == pytest.approx(SLEW_NS)
    assert record["loads_pf"][POINT[1]] == pytest.approx(LOAD_PF)
    positive = timing_entry(record, "A", "positive_unate")
    negative = timing_entry(record, "A", "negative_unate")
    assert positive["when"] == "!B"

    spice(tmp_path, "energy.sp", energy_deck(netlist, SLEW_NS / SLEW_SHARE))
    time, vpwr, vpb, output = read_wave(tmp_path / "energy.txt", ["i(vvpwr)", "i(vvpb)", "v(x)"])
    assert output[0] < 0.02 * VDD and output[-1] > 0.98 * VDD
    energy = internal_energy(time, vpwr + vpb, output, START_NS * 1e-9, LOAD_PF * 1e-12, VDD) * 1e12

    slew, load = POINT
    reference = positive["rise_energy"][slew][load]
    swapped = {"fall_energy of A positive_unate": positive["fall_energy"][slew][load],
               "rise_energy of A negative_unate": negative["rise_energy"][slew][load]}
    print(f"internal energy A rising, B=0: hand {energy:.6g} pJ, characteriser {reference:.6g} pJ, "
          + ", ".join(f"{name} {value:.6g} pJ" for name, value in swapped.items()))
    assert within(energy, reference, ENERGY_TOLERANCE), (energy, reference)
    for name, value in swapped.items():
        assert not within(energy, value, ENERGY_TOLERANCE), (name, energy, value)


def test_liberty_rise_power_is_mean_of_both_groups():
    record = char_record(RECORD)
    library = liberty_file(LIBERTY)
    table = rise_power(liberty_cell(library, CELL), "X", "A")
    slew, load = POINT
    assert table_values(table, "index_1")[0][slew] == pytest.approx(SLEW_NS)
    assert table_values(table, "index_2")[0][load] == pytest.approx(LOAD_PF)
    groups = [timing_entry(record, "A", sense) for sense in ("positive_unate", "negative_unate")]
    mean = sum(entry["rise_energy"][slew][load] for entry in groups) / 2
    assert table_values(table, "values")[slew][load] == pytest.approx(mean, rel=1e-6)
