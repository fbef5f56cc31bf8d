from pathlib import Path

import pytest

from sameheightsynth import bins
from sameheightsynth.netlist import (
    MIN_LENGTH, MIN_WIDTH, NFET_MODEL_MIN_WIDTH, Device, NetlistError, Subckt, _number, read_cdl, read_cell,
)

CASES = Path(__file__).parent / "cases" / "cdl"
MODELS = Path(__file__).parent / "cases" / "bins" / "models.spice"
KIT = Path(__file__).parent / "fixtures" / "cdl" / "sky130_fd_sc_hd_excerpt.cdl"
KIT_PARAMS = {"sa": "0.265", "sb": "0.265", "sd": "0.28", "topography": "normal", "area": "0.063", "perim": "1.14"}


def devices(cell):
    return {device.name: device for device in cell.devices}


# defaults

def test_defaults():
    assert MIN_WIDTH == {"nfet": 0.42, "pfet": 0.42}
    assert NFET_MODEL_MIN_WIDTH == 0.42
    assert MIN_LENGTH == 0.15


# kit excerpt

def test_kit_excerpt_cells_in_file_order():
    cells = read_cdl(KIT)
    assert list(cells) == ["sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1", "sky130_fd_sc_hd__nor2_1"]
    assert [len(cell.devices) for cell in cells.values()] == [10, 10, 4]


def test_kit_xor2_1():
    cell = read_cell(KIT, "sky130_fd_sc_hd__xor2_1")
    assert cell.ports == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert cell.pininfo == {"A": "I", "B": "I", "VGND": "I", "VNB": "I", "VPB": "I", "VPWR": "I", "X": "O"}
    assert cell.line == 18 and cell.path == str(KIT)
    assert cell.internal_nets() == {"inor", "sndNA", "sndPA", "pmid"}
    assert cell.nets() == set(cell.ports) | cell.internal_nets()
    assert [device.name for device in cell.devices] == [
        "MMNnor0", "MMNnor1", "MMNaoi10", "MMNaoi11", "MMNaoi20",
        "MMPnor0", "MMPnor1", "MMPaoi10", "MMPaoi11", "MMPaoi20",
    ]
    assert cell.devices[0] == Device("MMNnor0", "nfet_01v8", "nfet", "inor", "A", "VGND", "VNB",
                                     0.65, 0.15, 1, KIT_PARAMS, 20, "")
    assert cell.devices[9] == Device("MMPaoi20", "pfet_01v8_hvt", "pfet", "X", "inor", "pmid", "VPB",
                                     1.0, 0.15, 1, KIT_PARAMS, 38, "")
    assert [device.kind for device in cell.devices] == ["nfet"] * 5 + ["pfet"] * 5
    assert {(device.w, device.l, device.m) for device in cell.devices[:5]} == {(0.65, 0.15, 1)}
    assert {(device.w, device.l, device.m) for device in cell.devices[5:]} == {(1.0, 0.15, 1)}


def test_kit_xnor2_1_and_nor2_1():
    cells = read_cdl(KIT)
    xnor = cells["sky130_fd_sc_hd__xnor2_1"]
    assert xnor.pininfo["Y"] == "O"
    assert xnor.internal_nets() == {"sndNA", "inand", "nmid", "sndPA"}
    nor = cells["sky130_fd_sc_hd__nor2_1"]
    assert [(d.name, d.drain, d.gate, d.source, d.bulk, d.w) for d in nor.devices] == [
        ("MMP0", "VPWR", "A", "sndPA", "VPB", 1.0),
        ("MMP1", "sndPA", "B", "Y", "VPB", 1.0),
        ("MMN0", "Y", "A", "VGND", "VNB", 0.65),
        ("MMN1", "Y", "B", "VGND", "VNB", 0.65),
    ]
    assert nor.devices[2].line == 72


# our own format

def test_own_cell():
    cell = read_cell(CASES / "sa_xor2_1.cdl")
    assert cell.name == "sa_xor2_1"
    assert cell.pininfo["X"] == "O"
    assert cell.internal_nets() == {"nor", "p1", "n1", "p2"}
    by_name = devices(cell)
    assert {name: device.w for name, device in by_name.items()} == {
        "MN1": 0.42, "MN2": 0.42, "MN3": 0.42, "MN4": 0.42, "MN5": 0.42,
        "MP1": 0.84, "MP2": 0.84, "MP3": 0.84, "MP4": 0.84, "MP5": 0.84,
    }
    assert {device.l for device in cell.devices} == {0.15}
    assert by_name["MP1"].note == "stacked pair, so twice the nfet width"
    assert by_name["MP1"].line == 8 and by_name["MP1"].params == {}
    assert by_name["MP2"].note == ""


def test_mixed_format():
    cells = read_cdl(CASES / "format_mix.cdl")
    assert list(cells) == ["mix_inv", "mix_buf"]
    inv = devices(cells["mix_inv"])
    assert inv["mn0"].model == "nfet_01v8" and inv["mn0"].m == 6 and inv["mn0"].w == 0.65
    assert inv["mn0"].params == {"sa": "0.265", "sb": "0.265", "topography": "normal"}
    assert inv["mn0"].note == "two fingers kit spacing"
    assert inv["MP0"].model == "pfet_01v8_hvt" and inv["MP0"].w == 1.0 and inv["MP0"].line == 8
    assert cells["mix_inv"].pininfo == {"A": "I", "VGND": "I", "VNB": "I", "VPB": "I", "VPWR": "I", "Y": "O"}
    assert len(cells["mix_buf"].devices) == 4


def test_spaced_parameters():
    cell = read_cell(CASES / "spaced_params.cdl")
    assert [(d.name, d.w, d.l, d.m, d.line, d.params) for d in cell.devices] == [
        ("MN0", 0.65, 0.15, 1, 4, {}),
        ("MP0", 1.0, 0.15, 2, 5, {}),
    ]


def test_x_lines():
    cell = read_cell(CASES / "xlines.cdl")
    assert [(d.name, d.model, d.kind, d.drain, d.bulk, d.w) for d in cell.devices] == [
        ("XMN0", "nfet_01v8", "nfet", "Y", "VNB", 0.65),
        ("XMP0", "pfet_01v8_hvt", "pfet", "Y", "VPB", 1.0),
    ]


@pytest.mark.parametrize("text, um", [
    ("0.42", 0.42), ("0.42u", 0.42), ("420n", 0.42), ("4.2e-1", 0.42), ("0.42U", 0.42),
    ("420000p", 0.42), ("0.00042m", 0.42), (".15", 0.15), ("1.5e-7meg", 150000.0),
])
def test_number(text, um):
    assert float(_number(text, "w", "M0")) == um


def test_device_hashable():
    cell = read_cell(CASES / "xlines.cdl")
    assert len(set(cell.devices)) == 2


# limits

def test_at_limits():
    cell = read_cell(CASES / "at_limits.cdl")
    assert [(d.kind, d.w, d.l) for d in cell.devices] == [("nfet", 0.42, 0.15), ("pfet", 0.42, 0.15)]


def test_at_largest_size():
    cell = read_cell(CASES / "size_100.cdl")
    assert [(d.w, d.l) for d in cell.devices] == [(100.0, 0.15), (0.42, 20.2)]


def test_lengths_in_the_model_bins():
    cell = read_cell(CASES / "lengths_binned.cdl")
    assert [(d.name, d.l) for d in cell.devices] == [
        ("MN0", 0.15), ("MN1", 0.18), ("MN2", 0.25), ("MN3", 20.0), ("MP0", 0.25), ("MP1", 20.2)]


@pytest.mark.parametrize("name, line, phrase", [
    ("nfet_w0415.cdl", 4, "nfet MN0 W 0.415 um is under 0.42 um"),
    ("nfet_w0415.cdl", 4, "could not find a valid modelname"),
    ("nfet_w0380.cdl", 4, "model has no bin under 0.42 um"),
    ("nfet_w0380.cdl", 4, 'ngspice reports "could not find a valid modelname"'),
    ("pfet_w0410.cdl", 5, "pfet MP0 W 0.41 um is under the 0.42 um minimum"),
    ("length_0145.cdl", 4, "L 0.145 um is under the 0.15 um minimum"),
    ("width_scaled.cdl", 4, "W 790000 um is over 100 um: check the unit"),
    ("width_100005.cdl", 5, "W 100.005 um is over 100 um"),
    ("length_100005.cdl", 4, "L 100.005 um is over 100 um"),
    ("length_25.cdl", 4, "nfet MN0 L 25 um is outside every bin of sky130_fd_pr__nfet_01v8 (0.15 to 20.2 um)"),
    ("length_25.cdl", 4, 'ngspice would report "could not find a valid modelname"'),
    ("length_20205.cdl", 5, "pfet MP0 L 20.205 um is outside every bin of sky130_fd_pr__pfet_01v8_hvt"),
    ("length_0152.cdl", 4, "nfet MN0 L 0.152 um is off the 0.005 um grid"),
])
def test_under_limit(name, line, phrase):
    check_error(name, line, phrase)


def test_pfet_reason_is_not_the_model_bin():
    with pytest.raises(NetlistError) as caught:
        read_cdl(CASES / "pfet_w0410.cdl")
    assert "modelname" not in caught.value.reason


def wide_models(folder):
    """A model file whose one bin per device goes down to 0.14 um long and 0.36 um wide."""
    cards = []
    for model, kind in (("nfet_01v8", "nmos"), ("pfet_01v8_hvt", "pmos")):
        cards += [f".subckt sky130_fd_pr__{model} d g s b", f".model wide_{model}.1 {kind}",
                  "+ lmin = 1.4E-7 lmax = 2.02E-5 wmin = 3.6E-7 wmax = 1.01E-3", f".ends sky130_fd_pr__{model}"]
    path = folder / "wide.spice"
    path.write_text("\n".join(cards) + "\n")
    return bins.read(str(path))


def test_limit_overrides(tmp_path):
    models = wide_models(tmp_path)
    assert read_cell(CASES / "nfet_w0380.cdl", min_width={"nfet": 0.36}, models=models).devices[0].w == 0.38
    assert read_cell(CASES / "length_0145.cdl", min_length=0.14, models=models).devices[0].l == 0.145
    with pytest.raises(NetlistError, match="nfet MN0 L 0.15 um is under the 0.2 um minimum"):
        read_cdl(CASES / "at_limits.cdl", min_length=0.2)
    with pytest.raises(NetlistError, match="pfet MP0 W 0.42 um is under the 0.5 um minimum"):
        read_cdl(CASES / "at_limits.cdl", min_width={"pfet": 0.5})
    with pytest.raises(ValueError, match="nfet and pfet"):
        read_cdl(CASES / "at_limits.cdl", min_width={"nmos": 0.42})


# A lower minimum does not pass a size that no model bin holds.
@pytest.mark.parametrize("name, limits, phrase", [
    ("nfet_w0380.cdl", {"min_width": {"nfet": 0.36}},
     "nfet MN0 W 0.38 um at L 0.15 um is in no bin of sky130_fd_pr__nfet_01v8"),
    ("length_0145.cdl", {"min_length": 0.14}, "nfet MN0 L 0.145 um is outside every bin"),
])
def test_overrides_stop_at_the_model_bins(name, limits, phrase):
    check_error(name, 4, phrase, **limits)


# model bins of a hand-written model file

def test_sizes_in_the_bins_of_a_model_file():
    cell = read_cell(CASES / "bins_case.cdl", models=bins.read(str(MODELS)))
    assert [(d.w, d.l) for d in cell.devices] == [(0.42, 0.25), (1.0, 0.3), (0.42, 1.0), (0.42, 2.0), (1.0, 0.5)]


@pytest.mark.parametrize("name, line, phrase", [
    ("bins_narrow.cdl", 5, "nfet MN1 W 0.995 um at L 0.255 um is in no bin of sky130_fd_pr__nfet_01v8, so ngspice"),
    ("bins_gap.cdl", 5, "nfet MN1 L 0.505 um is outside every bin of sky130_fd_pr__nfet_01v8 "
                        "(0.15 to 0.5 um and 1 to 2 um)"),
])
def test_sizes_outside_the_bins_of_a_model_file(name, line, phrase):
    check_error(name, line, phrase, models=bins.read(str(MODELS)))


def test_model_missing_from_the_model_file_fails(tmp_path):
    text = MODELS.read_text()
    start = text.index(".subckt  sky130_fd_pr__pfet_01v8_hvt")
    end = text.index(".ends sky130_fd_pr__pfet_01v8_hvt")
    path = tmp_path / "models.spice"
    path.write_text(text[:start] + text[end + len(".ends sky130_fd_pr__pfet_01v8_hvt"):])
    check_error("at_limits.cdl", 5, "models.spice has no .subckt sky130_fd_pr__pfet_01v8_hvt",
                models=bins.read(str(path)))


@pytest.mark.parametrize("text, phrase", [
    (None, "cannot read model file"),
    ("* models\n", "holds no .subckt"),
    (".subckt sky130_fd_pr__nfet_01v8 d g s b\n.model case.1 nmos\n+ lmin = 1.5E-7 lmax = x\n.ends\n",
     "lmax = x of .model case.1 is not a number"),
])
def test_kit_without_usable_models_fails(tmp_path, monkeypatch, text, phrase):
    root = tmp_path / "nokit"
    if text is not None:
        path = root / bins.MODEL_FILE
        path.parent.mkdir(parents=True)
        path.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root))
    check_error("at_limits.cdl", None, "cannot check device sizes against the model bins: ")
    check_error("at_limits.cdl", None, phrase)


# errors

def check_error(name, line, phrase, **limits):
    path = CASES / name
    with pytest.raises(NetlistError) as caught:
        read_cdl(path, **limits)
    error = caught.value
    assert error.path == str(path)
    assert error.line == line
    assert phrase in error.reason
    where = f"{path}:{line}" if line is not None else f"{path}"
    assert str(error) == f"{where}: {error.reason}"


@pytest.mark.parametrize("name, line, phrase", [
    ("few_fields.cdl", 4, "too few fields"),
    ("many_fields.cdl", 4, "too many fields"),
    ("not_name_value.cdl", 4, "'fast' of MN0 is not name=value"),
    ("param_no_name.cdl", 4, "parameter '=0.5' of MN0 has no name"),
    ("param_no_value.cdl", 4, "parameter 'w=' of MN0 has no value"),
    ("param_no_value_last.cdl", 4, "parameter 'w=' of MN0 has no value"),
    ("param_space_before.cdl", 5, "parameter '=1.0' of MP0 has no name"),
    ("param_space_after.cdl", 4, "parameter 'w=' of MN0 has no value"),
    ("param_value_equals.cdl", 4, "parameter 'w=l=0.15' of MN0 is not name=value"),
    ("not_number.cdl", 4, "w=0.65x of MN0 is not a number"),
    ("no_width.cdl", 4, "MN0 has no w="),
    ("twice_width.cdl", 4, "parameter w of MN0 is given twice"),
    ("m_fraction.cdl", 4, "m=1.5 of MN0 is not a positive whole number"),
    ("garbled_start.cdl", 5, "garbled line '# shell-style comment'"),
    ("early_continuation.cdl", 2, "continuation line '+' with no line to continue"),
    ("resistor.cdl", 6, "unknown device type 'R0'"),
    ("capacitor.cdl", 6, "unknown device type 'C0'"),
    ("bipolar.cdl", 6, "unknown device type 'Q0'"),
    ("model_lvt.cdl", 4, "unknown device model 'nfet_01v8_lvt'"),
    ("model_nokit.cdl", 4, "unknown device model 'nokit_nfet'"),
    ("cell_instance.cdl", 4, "unknown device model 'sky130_fd_sc_hd__inv_1'"),
    ("missing_ends.cdl", 2, "no .ENDS for .SUBCKT t_inv"),
    ("nested_subckt.cdl", 6, ".SUBCKT inside .SUBCKT t_inv"),
    ("stray_ends.cdl", 7, ".ENDS with no open .SUBCKT"),
    ("outside_subckt.cdl", 7, "device MN1 outside any .SUBCKT"),
    ("pininfo_outside.cdl", 2, "*.PININFO outside any .SUBCKT"),
    ("pininfo_missing.cdl", 3, "port Y of t_inv missing from *.PININFO"),
    ("pininfo_extra.cdl", 3, "*.PININFO pin Z is not a port of t_inv"),
    ("pininfo_direction.cdl", 3, "direction 'X' of Y is not I, O or B"),
    ("pininfo_garbled.cdl", 3, "entry 'Y' is not pin:direction"),
    ("pininfo_twice.cdl", 4, "*.PININFO gives pin Y twice"),
    ("pininfo_absent.cdl", 2, "t_inv has no *.PININFO line"),
    ("duplicate_device.cdl", 5, "device mn0 already defined on line 4"),
    ("duplicate_port.cdl", 2, "port A appears twice"),
    ("duplicate_subckt.cdl", 8, "subcircuit t_inv already defined on line 2"),
    ("ends_name.cdl", 6, "'.ENDS t_buf' does not close .SUBCKT t_inv"),
    ("control_line.cdl", 1, "unsupported control line .GLOBAL"),
    ("subckt_parameter.cdl", 2, "subcircuit parameter 'wn=0.65'"),
    ("empty.cdl", None, "empty file"),
    ("no_subckt.cdl", None, "no .SUBCKT in file"),
    ("absent.cdl", None, "cannot read netlist: No such file or directory"),
    ("latin1.cdl", None, "not a text file (invalid start byte at byte 11)"),
    ("", None, "cannot read netlist: Is a directory"),
])
def test_error(name, line, phrase):
    check_error(name, line, phrase)


def test_missing_file_has_no_traceback_chain():
    with pytest.raises(NetlistError) as caught:
        read_cdl(CASES / "absent.cdl")
    assert caught.value.__cause__ is None and caught.value.__suppress_context__


# read_cell choice

def test_read_cell_choice():
    assert read_cell(CASES / "format_mix.cdl", "mix_buf").name == "mix_buf"
    assert isinstance(read_cell(KIT, name="sky130_fd_sc_hd__nor2_1"), Subckt)
    with pytest.raises(NetlistError, match="2 subcircuits"):
        read_cell(CASES / "format_mix.cdl")
    with pytest.raises(NetlistError, match="no subcircuit mix_nand"):
        read_cell(CASES / "format_mix.cdl", "mix_nand")
