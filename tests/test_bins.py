"""The reader of the kit's model bins, on a hand-written model file and on the kit's own."""

from decimal import Decimal
from pathlib import Path

import pytest

from sameheightsynth import bins
from sameheightsynth.bins import BinError

MODELS = Path(__file__).parent / "cases" / "bins" / "models.spice"
TEXT = MODELS.read_text()
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8_hvt"


def nm(value):
    return Decimal(value)


def written(tmp_path, old, new, count=1):
    assert TEXT.count(old) == count, old
    path = tmp_path / "models.spice"
    path.write_text(TEXT.replace(old, new))
    return str(path)


# the hand-written file

def test_bins_of_each_model():
    models = bins.read(str(MODELS))
    assert [(found.name, found.line) for found in models.bins(NFET)] == [
        ("case_nfet.1", 10), ("case_nfet.2", 14), ("case_nfet.3", 17), ("case_nfet.4", 21)]
    assert models.bins(NFET)[3] == bins.Bin("case_nfet.4", 21, nm(1000), nm(2000), nm(420), nm(10000))
    assert [found.name for found in models.bins(PFET)] == ["case_pfet.1"]


def test_unbinned_card_adds_no_bin():
    with pytest.raises(BinError, match=r"\.subckt sky130_fd_pr__res_case holds no binned \.model card"):
        bins.read(str(MODELS)).bins("sky130_fd_pr__res_case")


def test_abutting_bins_join_and_a_gap_stays():
    assert bins.read(str(MODELS)).lengths(NFET) == [(nm(150), nm(500)), (nm(1000), nm(2000))]


@pytest.mark.parametrize("length, covered", [
    (150, True), (145, False), (180, True), (250, True), (500, True), (505, False), (995, False), (1000, True),
    (2000, True), (2005, False),
])
def test_length_edges(length, covered):
    assert bins.read(str(MODELS)).covers_length(NFET, nm(length)) is covered


@pytest.mark.parametrize("width, length, names", [
    (420, 250, ["case_nfet.1"]),
    (1000, 250, ["case_nfet.1", "case_nfet.3"]),
    (995, 255, []),
    (1000, 255, ["case_nfet.3"]),
    (420, 180, ["case_nfet.1", "case_nfet.2"]),
    (415, 180, []),
])
def test_bins_holding_a_size(width, length, names):
    assert [found.name for found in bins.read(str(MODELS)).holding(NFET, nm(width), nm(length))] == names


def test_model_not_in_the_file_fails():
    with pytest.raises(BinError, match=r"models\.spice has no \.subckt nokit_nfet$"):
        bins.read(str(MODELS)).bins("nokit_nfet")


# missing or garbled files

def test_missing_file_fails(tmp_path):
    with pytest.raises(BinError, match=r"cannot read model file .*nosuch\.spice: No such file"):
        bins.read(str(tmp_path / "nosuch.spice"))


def test_missing_kit_fails(tmp_path):
    with pytest.raises(BinError, match=r"cannot read model file .*nokit/sky130A/libs\.tech/combined/continuous"):
        bins.load(tmp_path / "nokit")


@pytest.mark.parametrize("old, new, phrase", [
    ("lmax = 2.5E-7 wmin", "lmax = 2.5E-7x wmin", r":10: lmax = 2.5E-7x of \.model case_nfet\.1 is not a number"),
    ("lmax = 2.5E-7 wmin", "lmax = {2.5E-7} wmin", r":10: lmax = \{2.5E-7\} of \.model case_nfet\.1 is not a number"),
    ("+ wmax = 1E-5 version = 4.5\n+ toxe", "+ version = 4.5\n+ toxe", r":10: \.model case_nfet\.1 has no wmax"),
    ("lmin = 1.5E-7 lmax = 1.8E-7", "lmin = 1.5E-7 lmax = 1.8E-7 lmin = 1.5E-7",
     r":14: \.model case_nfet\.2 gives lmin twice"),
    ("lmin = 2.5E-7 lmax = 5E-7", "lmin = 5E-7 lmax = 2.5E-7", r":17: \.model case_nfet\.3 has an empty bin"),
    (".ends sky130_fd_pr__pfet_01v8_hvt\n", "", r"\.subckt sky130_fd_pr__res_case inside \.subckt"),
    (".ends sky130_fd_pr__res_case\n", "", r"no \.ends for \.subckt sky130_fd_pr__res_case"),
    (".subckt  sky130_fd_pr__res_case  1 2\n", "", r"\.ends with no open \.subckt"),
    (".subckt  sky130_fd_pr__pfet_01v8_hvt ", ".subckt  sky130_fd_pr__nfet_01v8 ", r"\.subckt sky130_fd_pr__nfet_01v8 "
     r"is defined twice"),
])
def test_garbled_file_fails(tmp_path, old, new, phrase):
    with pytest.raises(BinError, match=phrase):
        bins.read(written(tmp_path, old, new))


@pytest.mark.parametrize("text", ["", "* models\n.model case_nfet.1 nmos\n+ lmin = 1.5E-7\n"])
def test_file_without_subckt_fails(tmp_path, text):
    path = tmp_path / "models.spice"
    path.write_text(text)
    with pytest.raises(BinError, match=r"models\.spice holds no \.subckt"):
        bins.read(str(path))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "models.spice"
    path.write_bytes(b".subckt \xff\xfe")
    with pytest.raises(BinError, match=r"is not text"):
        bins.read(str(path))


# the kit

@pytest.mark.parametrize("model", [NFET, PFET])
def test_kit_bins(model):
    models = bins.load()
    assert len(models.bins(model)) == 48
    assert models.lengths(model) == [(nm(150), nm(20200))]
    assert [found.name for found in models.holding(model, nm(420), nm(150))] == [
        "nshort_model.48" if model == NFET else "phighvt_model.48"]
    assert models.holding(model, nm(415), nm(150)) == []
