import pytest

from sameheightsynth import rules, template
from sameheightsynth.folder import FoldError, FoldLimits, fold, fold_device, split_width
from sameheightsynth.netlist import Device, Subckt

MODELS = {"nfet": "nfet_01v8", "pfet": "pfet_01v8_hvt"}
BULKS = {"nfet": "VNB", "pfet": "VPB"}


@pytest.fixture(scope="module")
def limits():
    return FoldLimits.from_template(template.load(), rules.load())


def device(kind, w, m=1, name="M1", l=0.15):
    return Device(name, MODELS.get(kind, kind), kind, "d", "g", "s", BULKS.get(kind, "b"), w, l, m)


def widths(kind, w, limits, m=1):
    return [finger.w for finger in fold_device("cell", device(kind, w, m), limits)]


def fold_message(kind, w, limits, cell="cell", name="M1"):
    with pytest.raises(FoldError) as error:
        fold_device(cell, device(kind, w, name=name), limits)
    return str(error.value)


# limits

def test_limits_from_template(limits):
    assert limits.max_width == {"nfet": 650, "pfet": 1000}
    assert limits.min_width == {"nfet": 420, "pfet": 420}


def test_split_width_spreads_remainder():
    assert split_width(1005, 2) == [505, 500]
    assert split_width(2005, 3) == [670, 670, 665]
    assert split_width(840, 2) == [420, 420]


# nfet

@pytest.mark.parametrize("w, expected", [
    (0.42, [420]),
    (0.65, [650]),
    (0.84, [420, 420]),
    (1.3, [650, 650]),
    (1.305, [435, 435, 435]),
])
def test_nfet_folds(limits, w, expected):
    assert widths("nfet", w, limits) == expected


@pytest.mark.parametrize("w", [0.415, 0.655, 0.7, 0.76, 0.835])
def test_nfet_fingers_under_model_minimum(limits, w):
    assert "could not find a valid modelname" in fold_message("nfet", w, limits)


def test_nfet_076_gives_model_reason(limits):
    message = fold_message("nfet", 0.76, limits)
    assert "0.38, 0.38 um" in message
    assert "no nfet_01v8 bin under 0.42 um" in message


def test_nfet_070_message(limits):
    message = fold_message("nfet", 0.70, limits, cell="sa_cell_1", name="MNdrive")
    assert message.startswith("sa_cell_1: MNdrive: nfet W 0.7 um")
    assert "2 fingers" in message
    assert "0.35, 0.35 um" in message
    assert "use 0.65 or 0.84 um" in message


def test_nfet_just_past_gap_on_each_side(limits):
    assert "giving 0.33, 0.325 um" in fold_message("nfet", 0.655, limits)
    assert "giving 0.42, 0.415 um" in fold_message("nfet", 0.835, limits)


# pfet

@pytest.mark.parametrize("w, expected", [
    (0.42, [420]),
    (1.0, [1000]),
    (1.005, [505, 500]),
    (2.0, [1000, 1000]),
    (2.005, [670, 670, 665]),
])
def test_pfet_folds(limits, w, expected):
    assert widths("pfet", w, limits) == expected


def test_pfet_under_minimum(limits):
    message = fold_message("pfet", 0.415, limits)
    assert "diff/tap.2" in message
    assert "under the 0.42 um minimum" in message


def test_single_finger_advice_has_no_zero_width(limits):
    assert "use 0 " not in fold_message("pfet", 0.415, limits)


# multiplier and whole cells

def test_multiplier_doubles_fingers(limits):
    fingers = fold_device("cell", device("nfet", 0.84, m=2), limits)
    assert [finger.w for finger in fingers] == [420] * 4
    assert [finger.name for finger in fingers] == ["M1.0", "M1.1", "M1.2", "M1.3"]
    assert widths("pfet", 1.0, limits, m=2) == [1000, 1000]


def test_fold_keeps_terminals_and_order(limits):
    cell = Subckt("inv", ["A", "Y"], devices=[device("nfet", 0.65, name="MN"), device("pfet", 2.0, name="MP")])
    fingers = fold(cell, limits)
    assert [finger.name for finger in fingers] == ["MN.0", "MP.0", "MP.1"]
    for finger in fingers:
        assert (finger.gate, finger.drain, finger.source, finger.l) == ("g", "d", "s", 150)
    assert fingers[1].bulk == "VPB"


def test_fold_of_empty_cell_is_empty(limits):
    assert fold(Subckt("empty", []), limits) == []


# garbled input

@pytest.mark.parametrize("w", [0.652, 0.423, 0.838])
def test_width_off_grid(limits, w):
    assert "off the 0.005 um grid" in fold_message("nfet", w, limits)


@pytest.mark.parametrize("l", [0.152, 0.253])
def test_length_off_grid(limits, l):
    with pytest.raises(FoldError, match=rf"cell: M1: L {l} um is off the 0.005 um grid"):
        fold_device("cell", device("nfet", 0.65, l=l), limits)


def test_fingers_keep_the_length(limits):
    fingers = fold_device("cell", device("pfet", 2.0, l=0.25), limits)
    assert [(finger.w, finger.l) for finger in fingers] == [(1000, 250), (1000, 250)]


@pytest.mark.parametrize("w", [0.0, -0.42])
def test_width_not_positive(limits, w):
    fold_message("nfet", w, limits)


def test_error_names_cell_of_failing_device(limits):
    cell = Subckt("sa_bad_1", [], devices=[device("nfet", 0.65, name="MNok"), device("nfet", 0.76, name="MNbad")])
    with pytest.raises(FoldError, match=r"^sa_bad_1: MNbad: "):
        fold(cell, limits)


def test_unknown_kind(limits):
    assert "unknown device kind" in fold_message("nmos", 0.65, limits)
