"""The Verilog writer on a Liberty file written from hand-written characterisation files, with Icarus Verilog."""

import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from sameheightsynth import function, liberty, verilog
from sameheightsynth.verilog import VerilogError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/char"
XOR = "sa_testxor2_1"
CMP = "sa_testcmp_1"
SPECIFY = re.compile(r"^\s+\((\w+) => (\w+)\) = \(([-0-9.]+), ([-0-9.]+)\);$", re.MULTILINE)


def record(cell):
    return json.loads((CASES / f"{cell}.json").read_text())


def write_library(folder, paths, name="sameheightsynth__tt_025C_1v80.lib"):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    path.write_text(liberty.build([str(item) for item in paths], "tt", CASES, CASES))
    return path


def models(library_path, folder, cells=(XOR, CMP)):
    arguments = ["--liberty", str(library_path), "--out-dir", str(folder)]
    assert verilog.main(arguments + [str(CASES / f"{cell}.cdl") for cell in cells]) == 0
    return {cell: (folder / f"{cell}.v").read_text() for cell in cells}


def delays(text):
    return {(source, target): (float(rise), float(fall)) for source, target, rise, fall in SPECIFY.findall(text)}


def model_from_text(text, folder, cell=XOR):
    path = folder / "edited.lib"
    path.write_text(text)
    return verilog.model(CASES / f"{cell}.cdl", verilog.read_liberty(path), path.name)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("verilog")
    library_path = write_library(folder / "lib", [CASES / f"{XOR}.json", CASES / f"{CMP}.json"])
    return library_path, models(library_path, folder / "v")


# model text

def test_first_line(written):
    first = written[1][XOR].splitlines()[0]
    assert first.startswith("// ")
    assert "sameheightsynth.verilog" in first and "sameheightsynth__tt_025C_1v80.lib" in first
    assert "/lib" not in first
    assert "0.0531329 ns" in first and "0.00267906 pF" in first


def test_ports(written):
    text = written[1][CMP]
    header = text[text.index("module"):text.index(");")]
    assert re.findall(r"\b\w+\b", header)[2:] == ["EQ_in", "GT_in", "A", "B", "EQ_out", "GT_out",
                                                  "ifdef", "USE_POWER_PINS", "VPWR", "VGND", "VPB", "VNB", "endif"]
    assert "`timescale 1ns / 1ps" in text and "`celldefine" in text and "`endcelldefine" in text
    assert "    inout wire VPWR;" in text and "    supply0 VGND;" in text
    assert "    assign EQ_out = EQ_in & ~(A ^ B);" in text


def test_delay_is_the_table_point(written):
    entry = next(entry for entry in record(CMP)["timing"] if entry["related_pin"] == "EQ_in"
                 and entry["output"] == "EQ_out")
    found = delays(written[1][CMP])
    assert found[("EQ_in", "EQ_out")] == (entry["cell_rise"][2][2], entry["cell_fall"][2][2])
    assert entry["cell_rise"][2][2] not in (entry["cell_rise"][1][2], entry["cell_rise"][2][1])
    assert sorted(found) == sorted([("EQ_in", "EQ_out"), ("A", "EQ_out"), ("B", "EQ_out"), ("EQ_in", "GT_out"),
                                    ("GT_in", "GT_out"), ("A", "GT_out"), ("B", "GT_out")])


def test_larger_of_two_groups_in_both_orders(tmp_path):
    data = record(XOR)
    first, second = [entry for entry in data["timing"] if entry["related_pin"] == "A"]
    # the first group has the larger rise and the second the larger fall
    assert first["cell_rise"][2][2] > second["cell_rise"][2][2]
    assert first["cell_fall"][2][2] < second["cell_fall"][2][2]
    expected = (first["cell_rise"][2][2], second["cell_fall"][2][2])
    for order, timing in (("given", data["timing"]), ("reversed", data["timing"][::-1])):
        folder = tmp_path / order
        folder.mkdir()
        (folder / f"{XOR}.json").write_text(json.dumps({**data, "timing": timing}))
        library_path = write_library(folder, [folder / f"{XOR}.json"])
        assert delays(models(library_path, folder, (XOR,))[XOR])[("A", "X")] == expected


# broken Liberty

@pytest.fixture
def library_text(written, tmp_path):
    return written[0].read_text(), tmp_path


def test_missing_cell_fails(tmp_path):
    library_path = write_library(tmp_path, [CASES / f"{XOR}.json"])
    with pytest.raises(VerilogError, match=f"0 cells named {CMP}"):
        verilog.model(CASES / f"{CMP}.cdl", verilog.read_liberty(library_path), library_path.name)


def test_missing_pin_fails(library_text):
    text, folder = library_text
    with pytest.raises(VerilogError, match="0 pins named B"):
        model_from_text(text.replace('pin ("B")', 'pin ("C")', 1), folder)


def test_missing_table_fails(library_text):
    text, folder = library_text
    with pytest.raises(VerilogError, match="0 cell_fall tables"):
        model_from_text(text.replace('cell_fall ("del_1_7_7")', 'cell_fell ("del_1_7_7")', 1), folder)


def test_missing_arc_fails(library_text):
    text, folder = library_text
    edited = text.replace('related_pin : "B";', 'related_pin : "A";')
    with pytest.raises(VerilogError, match="no timing from B to X"):
        model_from_text(edited, folder)


def test_short_row_fails(library_text):
    text, folder = library_text
    edited = text.replace('values("0.0705, 0.0797033, ', 'values("0.0797033, ', 1)
    with pytest.raises(VerilogError, match="values are not 7 rows of 7"):
        model_from_text(edited, folder)


def test_tables_at_another_point_fail(library_text):
    text, folder = library_text
    index = 'index_1("0.01, 0.0230506, 0.0531329,'
    position = text.index(index, text.rindex('cell_fall ("del_1_7_7")'))
    edited = text[:position] + index.replace("0.0531329", "0.06") + text[position + len(index):]
    with pytest.raises(VerilogError, match="table point"):
        model_from_text(edited, folder, CMP)


def test_garbled_liberty_fails(library_text):
    text, folder = library_text
    half = text.index("\n", len(text) // 2)
    with pytest.raises(VerilogError, match="ends inside a group"):
        model_from_text(text[:half], folder)
    with pytest.raises(VerilogError, match="':' or '\\(' expected after 'timing_type'"):
        model_from_text(text.replace('timing_type : "combinational"', 'timing_type = "combinational"', 1), folder)


def test_command_fails_with_a_message(tmp_path, capsys):
    library_path = write_library(tmp_path, [CASES / f"{XOR}.json"])
    code = verilog.main(["--liberty", str(library_path), "--out-dir", str(tmp_path / "v"),
                         str(CASES / f"{XOR}.cdl"), str(CASES / f"{CMP}.cdl")])
    assert code == 1
    assert f"0 cells named {CMP}" in capsys.readouterr().err
    assert not (tmp_path / "v").exists()


# Icarus Verilog

def run_tool(command, folder):
    if shutil.which(command[0]) is None:
        pytest.fail(f"{command[0]} is not on the PATH")
    result = subprocess.run(command, capture_output=True, text=True, timeout=60, cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return result.stdout + result.stderr


@pytest.mark.parametrize("cell", [XOR, CMP])
@pytest.mark.parametrize("defines", [[], ["-DUSE_POWER_PINS"]])
def test_iverilog_compiles(written, tmp_path, cell, defines):
    path = tmp_path / f"{cell}.v"
    path.write_text(written[1][cell])
    output = run_tool(["iverilog", "-Wall", "-gspecify", *defines, "-o", "model.vvp", str(path)], tmp_path)
    assert "warning" not in output.lower() and "error" not in output.lower(), output


def bench(cell_function):
    inputs, outputs = cell_function.inputs, list(cell_function.outputs)
    connections = ", ".join(f".{pin}({pin})" for pin in (*inputs, *outputs))
    lines = ["`timescale 1ns / 1ps", "module bench;", f"    reg {', '.join(inputs)};",
             f"    wire {', '.join(outputs)};", f"    {cell_function.cell} dut ({connections});", "    initial begin"]
    for state in cell_function.states():
        lines.append("        " + " ".join(f"{pin} = {state[pin]};" for pin in inputs) + " #5;")
        values = " ".join("%b" for _ in (*inputs, *outputs))
        lines.append(f'        $display("state {values}", {", ".join((*inputs, *outputs))});')
    lines += ["        $finish;", "    end", "endmodule", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("cell", [XOR, CMP])
def test_model_follows_the_function(written, tmp_path, cell):
    cell_function = function.read(CASES / f"{cell}.cdl")
    (tmp_path / f"{cell}.v").write_text(written[1][cell])
    (tmp_path / "bench.v").write_text(bench(cell_function))
    run_tool(["iverilog", "-gspecify", "-o", "bench.vvp", "bench.v", f"{cell}.v"], tmp_path)
    output = run_tool(["vvp", "-n", "bench.vvp"], tmp_path)
    rows = [line.split()[1:] for line in output.splitlines() if line.startswith("state ")]
    states = cell_function.states()
    assert len(rows) == len(states)
    width = len(cell_function.inputs)
    for state, row in zip(states, rows):
        assert row[:width] == [str(state[pin]) for pin in cell_function.inputs]
        assert row[width:] == [str(cell_function.value(output, state)) for output in cell_function.outputs]
