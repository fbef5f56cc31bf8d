"""Own logic and arcs checks of sa_eq2_1, standing in for signoff's until its decks can probe a pin named EQ."""

import itertools
import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pytest

from spice_checks import ERROR, built, subckt_ports

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/standin"
CELL = "sa_eq2_1"
INPUTS = ("A1", "A0", "B1", "B0")
OUTPUT = "EQ"
PORTS = ["A1", "A0", "B1", "B0", "VGND", "VNB", "VPB", "VPWR", "EQ"]
NETLIST = ROOT / "build/extracted/sa_eq2_1.spice"
VERILOG = ROOT / "verilog/sa_eq2_1.v"
CONFIG = ROOT / "signoff/cells.toml"
MODELS = Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / "sky130A/libs.tech/combined/sky130.lib.spice"


@dataclass(frozen=True)
class Corner:
    name: str
    liberty: Path
    vdd: float
    temperature: float
    stop_ns: float


CORNERS = {"tt": Corner("tt", ROOT / "lib/sameheightsynth__tt_025C_1v80.lib", 1.8, 25.0, 6.0),
           "ss": Corner("ss", ROOT / "lib/sameheightsynth__ss_100C_1v60.lib", 1.6, 100.0, 12.0)}

# the centre of the kit's 7 x 7 grid (index_1 and index_2 entry 3)
SLEW_NS = 0.122474
LOAD_PF = 0.00620138
# a straight ramp crosses 20% to 80% in 0.6 of its length
SLEW_SHARE = 0.6
START_NS = 0.05
MAX_STEP_NS = 0.02
TRANSIENT_OPTIONS = "trtol=1 chgtol=1e-16"

SENSES = ("positive_unate", "negative_unate")
ARCS = [(pin, sense) for pin in INPUTS for sense in SENSES]
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
RAIL_SHARE = 0.1
SETTLED_SHARE = 0.02
TOLERANCE_SHARE = 0.05
TOLERANCE_FLOOR_NS = 0.002


# files

def spice_options(path):
    try:
        data = tomllib.loads(built(path).read_text(encoding="utf-8"))
    except tomllib.TOMLDecodeError as error:
        pytest.fail(f"{path} is not TOML: {error}")
    spice = data.get("spice")
    options = spice.get("options") if isinstance(spice, dict) else None
    if not isinstance(options, str) or not options.strip():
        pytest.fail(f"{path} has no [spice] options line")
    return options.strip()


# Liberty reading

LIBERTY_TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\r?\n|"[^"]*"|[(){}:;,]|[^\s(){}:;,"\\]+', re.DOTALL)
NAME = re.compile(r"[A-Za-z_]\w*$")


@dataclass
class Group:
    kind: str
    arguments: list
    simple: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


def liberty_tokens(text, source):
    tokens, position = [], 0
    while position < len(text):
        match = LIBERTY_TOKEN.match(text, position)
        if match is None:
            line = text.count("\n", 0, position) + 1
            pytest.fail(f"{source}, line {line}: cannot read {text[position:position + 20]!r}")
        word = match.group()
        if not (word.isspace() or word.startswith("/*") or word.startswith("\\")):
            tokens.append((word, text.count("\n", 0, position) + 1))
        position = match.end()
    return tokens


def unquoted(word):
    return word[1:-1] if len(word) >= 2 and word[0] == word[-1] == '"' else word


def parse_statements(tokens, index, group, source):
    """Statements into 'group' up to its closing brace (or the end of the file for the top)."""
    def fail(line, message):
        pytest.fail(f"{source}, line {line}: {message}")

    while index < len(tokens):
        word, line = tokens[index]
        if word == "}":
            if group.kind == "":
                fail(line, "a } closes no group")
            return index + 1
        if not NAME.match(word) or index + 1 == len(tokens):
            fail(line, f"expected an attribute or a group, found {word!r}")
        mark = tokens[index + 1][0]

        if mark == ":":
            end = index + 2
            while end < len(tokens) and tokens[end][0] not in (";", "{", "}"):
                end += 1
            if end == len(tokens) or tokens[end][0] != ";" or end == index + 2:
                fail(line, f"attribute {word} has no value ending in ;")
            if word in group.simple:
                fail(line, f"attribute {word} is given twice in {group.kind} {group.arguments}")
            group.simple[word] = " ".join(unquoted(token) for token, _ in tokens[index + 2:end])
            index = end + 1
            continue

        if mark != "(":
            fail(line, f"expected : or ( after {word}, found {mark!r}")
        arguments, current, end = [], [], index + 2
        while end < len(tokens) and tokens[end][0] != ")":
            token = tokens[end][0]
            if token in ("(", "{", "}", ";", ":"):
                fail(tokens[end][1], f"unexpected {token!r} in the arguments of {word}")
            if token == ",":
                arguments.append(" ".join(current))
                current = []
            else:
                current.append(unquoted(token))
            end += 1
        if end == len(tokens):
            fail(line, f"the arguments of {word} are not closed")
        if current or arguments:
            arguments.append(" ".join(current))
        after = tokens[end + 1][0] if end + 1 < len(tokens) else None
        if after == "{":
            child = Group(word, arguments)
            group.groups.append(child)
            index = parse_statements(tokens, end + 2, child, source)
        elif after == ";":
            group.complex.setdefault(word, []).append(arguments)
            index = end + 2
        else:
            fail(line, f"{word}(...) is followed by {after!r}, not {{ or ;")

    if group.kind != "":
        pytest.fail(f"{source}: the file ends inside {group.kind} {group.arguments}")
    return index


def read_liberty(path):
    text = built(path).read_text(encoding="utf-8")
    top = Group("", [])
    parse_statements(liberty_tokens(text, path), 0, top, path)
    return only(top.children("library"), f"library groups in {path}")


def only(items, what):
    if len(items) != 1:
        pytest.fail(f"{len(items)} {what}, not one")
    return items[0]


def named(group, kind, name):
    return only([child for child in group.children(kind) if child.arguments == [name]],
                f"{kind} groups named {name} in {group.kind} {group.arguments}")


def numbers(text, what):
    try:
        values = [float(item) for item in text.split(",")]
    except ValueError:
        pytest.fail(f"{what}: '{text}' is not a list of numbers")
    if not all(math.isfinite(value) for value in values):
        pytest.fail(f"{what}: '{text}' is not finite")
    return values


def single_argument(table, name, what):
    occurrences = table.complex.get(name, [])
    if len(occurrences) != 1 or len(occurrences[0]) != 1:
        pytest.fail(f"{what} has {len(occurrences)} {name} lines, not one with one argument")
    return occurrences[0][0]


def table_value(timing, name, slew, load, what):
    what = f"{what} {name}"
    table = only(timing.children(name), f"{name} tables in {what}")
    index_1 = numbers(single_argument(table, "index_1", what), f"{what} index_1")
    index_2 = numbers(single_argument(table, "index_2", what), f"{what} index_2")
    occurrences = table.complex.get("values", [])
    if len(occurrences) != 1:
        pytest.fail(f"{what} has {len(occurrences)} values lines, not one")
    rows = [numbers(row, f"{what} values") for row in occurrences[0]]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        pytest.fail(f"{what}: the values are not {len(index_1)} rows of {len(index_2)}")
    row = [i for i, value in enumerate(index_1) if math.isclose(value, slew, rel_tol=1e-6)]
    column = [i for i, value in enumerate(index_2) if math.isclose(value, load, rel_tol=1e-6)]
    if len(row) != 1 or len(column) != 1:
        pytest.fail(f"{what}: the grid does not hold input slew {slew} ns and load {load} pF once")
    return rows[row[0]][column[0]]


def arc_figures(pin, arcs, slew, load):
    """The four table values at one grid point of every timing group in 'arcs', in ns."""
    groups = {}
    for timing in pin.children("timing"):
        key = (timing.simple.get("related_pin"), timing.simple.get("timing_sense"))
        if key in groups:
            pytest.fail(f"two timing groups of {pin.arguments} related to {key[0]}, {key[1]}")
        groups[key] = timing
    figures = {}
    for related, sense in arcs:
        if (related, sense) not in groups:
            pytest.fail(f"no timing group of {pin.arguments} related to {related}, {sense}")
        what = f"timing {related} {sense}"
        figures[related, sense] = {name: table_value(groups[related, sense], name, slew, load, what)
                                   for name in TABLES}
    return figures


def corner_library(corner):
    library = read_liberty(corner.liberty)
    expected = {"time_unit": "1ns", "nom_voltage": f"{corner.vdd:g}", "nom_temperature": f"{corner.temperature:g}"}
    for name, value in expected.items():
        found = library.simple.get(name)
        try:
            same = found == value or float(found) == float(value)
        except (TypeError, ValueError):
            same = False
        if not same:
            pytest.fail(f"{corner.liberty}: {name} is {found}, not {value}")
    if library.complex.get("capacitive_load_unit") != [["1", "pf"]]:
        pytest.fail(f"{corner.liberty}: capacitive_load_unit is {library.complex.get('capacitive_load_unit')}, "
                    "not (1, pf)")
    return library


# the function and its arcs

def function(levels):
    return int(levels["A1"] == levels["B1"] and levels["A0"] == levels["B0"])


def label(levels, switching=None, rising=None):
    """Input levels in the order A1 A0 B1 B0, the switching input as r or f."""
    return "".join(("r" if rising else "f") if pin == switching else str(levels[pin]) for pin in INPUTS)


def side_states(pin, sense):
    """Levels of the other inputs under which 'pin' drives EQ with that sense."""
    others = [name for name in INPUTS if name != pin]
    wanted = (0, 1) if sense == "positive_unate" else (1, 0)
    states = []
    for values in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, values))
        if (function({**side, pin: 0}), function({**side, pin: 1})) == wanted:
            states.append(side)
    return states


def transients():
    """(arc, side, input rising) for every edge that the arcs check simulates."""
    return [((pin, sense), side, rising) for pin, sense in ARCS for side in side_states(pin, sense)
            for rising in (True, False)]


def output_rises(sense, input_rising):
    return input_rising if sense == "positive_unate" else not input_rising


def slowest(edges):
    """The edge of greatest delay among (label, delay, slew) triples; the first on a tie."""
    if not edges:
        pytest.fail("no edges to choose the slowest from")
    return max(edges, key=lambda edge: edge[1])


def within_tolerance(table, simulated):
    return abs(table - simulated) <= max(TOLERANCE_SHARE * abs(simulated), TOLERANCE_FLOOR_NS)


# the deck

def node(port):
    return f"pin_{port.lower()}"


def level_wave(volts):
    return f"[ 0 {volts:.6g} 1 {volts:.6g} ]"


def ramp_wave(vdd, rising):
    low, high = (0.0, vdd) if rising else (vdd, 0.0)
    start, ramp = START_NS * 1e-9, SLEW_NS / SLEW_SHARE * 1e-9
    return f"[ 0 {low:.6g} {start:.6g} {low:.6g} {start + ramp:.6g} {high:.6g} ]"


def deck(corner, options, netlist, ports):
    vdd, stop = corner.vdd, corner.stop_ns * 1e-9
    lines = [f"* {CELL} logic and arcs stand-in at {corner.name}, {vdd:g} V, {corner.temperature:g} C",
             f".lib {MODELS} {corner.name}",
             f".option {options}",
             f".option {TRANSIENT_OPTIONS} noinit",
             f".temp {corner.temperature:g}",
             f".include {netlist}",
             "",
             f"Xcell {' '.join(node(port) for port in ports)} {CELL}",
             f"Vvpwr {node('VPWR')} 0 {vdd:g}",
             f"Vvpb {node('VPB')} 0 {vdd:g}",
             f"Vvgnd {node('VGND')} 0 0",
             f"Vvnb {node('VNB')} 0 0"]
    lines += [f"Vin_{pin.lower()} {node(pin)} 0 pwl(0 0 1 0)" for pin in INPUTS]
    lines += [f"Cload {node(OUTPUT)} 0 {LOAD_PF * 1e3:.9g}f", "", ".control"]

    # operating points
    for values in itertools.product((0, 1), repeat=len(INPUTS)):
        levels = dict(zip(INPUTS, values))
        lines += [f"alter @vin_{pin.lower()}[pwl] = {level_wave(vdd * levels[pin])}" for pin in INPUTS]
        lines += ["op", f"let level = v({node(OUTPUT)})", f'echo "standin op {label(levels)} $&level"', "destroy all"]

    # one edge per transient
    out, half = node(OUTPUT), vdd / 2
    for (pin, sense), side, rising in transients():
        for other, level in side.items():
            lines.append(f"alter @vin_{other.lower()}[pwl] = {level_wave(vdd * level)}")
        lines.append(f"alter @vin_{pin.lower()}[pwl] = {ramp_wave(vdd, rising)}")
        edge_in = "rise" if rising else "fall"
        edge_out = "rise" if output_rises(sense, rising) else "fall"
        first, second = (0.2 * vdd, 0.8 * vdd) if edge_out == "rise" else (0.8 * vdd, 0.2 * vdd)
        lines += [f"tran 1e-12 {stop:.6g} 0 {MAX_STEP_NS * 1e-9:.6g}",
                  f"meas tran delay trig v({node(pin)}) val={half:.6g} {edge_in}=1 "
                  f"targ v({out}) val={half:.6g} {edge_out}=1",
                  f"meas tran slew trig v({out}) val={first:.6g} {edge_out}=1 "
                  f"targ v({out}) val={second:.6g} {edge_out}=1",
                  f"let initial = v({out})[0]",
                  f"let final = v({out})[length(v({out})) - 1]",
                  f'echo "standin arc {label(side, pin, rising)} $&delay $&slew $&initial $&final"',
                  "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def spice(folder, name, text):
    """Run one deck in batch mode in its own folder and return what ngspice printed."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on the PATH")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / name).write_text(text)
    result = subprocess.run([ngspice, "-b", name], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(output)
    errors = [line.strip() for line in output.splitlines() if ERROR.search(line)]
    if result.returncode != 0 or errors:
        pytest.fail(f"ngspice on {folder / name} exited {result.returncode}: "
                    f"{errors[0] if errors else output[-500:]}")
    return output


def printed_figures(output, kind, labels, count):
    """The 'count' numbers that the deck echoed for each label of one kind."""
    found = {}
    for match in re.finditer(rf"^standin {kind} (\S+)(.*)$", output, flags=re.MULTILINE):
        name, words = match.group(1), match.group(2).split()
        if name in found:
            pytest.fail(f"ngspice printed {kind} {name} twice")
        try:
            values = [float(word) for word in words]
        except ValueError:
            pytest.fail(f"ngspice printed {kind} {name} as '{match.group(2).strip()}', not numbers")
        if len(values) != count or not all(math.isfinite(value) for value in values):
            pytest.fail(f"ngspice printed {kind} {name} as '{match.group(2).strip()}', not {count} numbers")
        found[name] = values
    missing = [name for name in labels if name not in found]
    extra = [name for name in found if name not in labels]
    if missing or extra:
        pytest.fail(f"ngspice printed no {kind} {', '.join(missing)}" if missing else
                    f"ngspice printed an unexpected {kind} {', '.join(extra)}")
    return found


def logic_level(volts, vdd):
    if volts <= RAIL_SHARE * vdd:
        return 0
    if volts >= (1 - RAIL_SHARE) * vdd:
        return 1
    return None


# the helpers on made-up inputs

def test_every_arc_has_two_side_states():
    for pin, sense in ARCS:
        states = side_states(pin, sense)
        assert len(states) == 2, (pin, sense, states)
    assert side_states("A1", "positive_unate") == [{"A0": 0, "B1": 1, "B0": 0}, {"A0": 1, "B1": 1, "B0": 1}]
    assert len(transients()) == 32


def test_function_table():
    assert [function(dict(zip(INPUTS, values))) for values in itertools.product((0, 1), repeat=4)] == \
        [1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1]


@pytest.mark.parametrize("table, inside", [(0.419, True), (0.421, False), (0.381, True), (0.379, False)])
def test_tolerance_share(table, inside):
    assert within_tolerance(table, 0.4) is inside


@pytest.mark.parametrize("table, inside", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_tolerance_floor(table, inside):
    assert within_tolerance(table, 0.02) is inside


@pytest.mark.parametrize("order", [1, -1])
def test_slowest_of_two(order):
    edges = [("r010", 0.31e-9, 0.19e-9), ("r111", 0.33e-9, 0.20e-9)][::order]
    assert slowest(edges)[0] == "r111"


def test_slowest_of_none_fails():
    with pytest.raises(pytest.fail.Exception, match="no edges"):
        slowest([])


def test_missing_file_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="is missing"):
        read_liberty(tmp_path / "sameheightsynth__tt_025C_1v80.lib")


def test_case_liberty_is_read():
    pin = named(named(read_liberty(CASES / "eq2_two_groups.lib"), "cell", CELL), "pin", OUTPUT)
    figures = arc_figures(pin, [("A1", "positive_unate"), ("A1", "negative_unate")], SLEW_NS, LOAD_PF)
    assert figures["A1", "positive_unate"] == {"cell_rise": 0.2757, "cell_fall": 0.2169,
                                               "rise_transition": 0.1969, "fall_transition": 0.0688}
    assert figures["A1", "negative_unate"]["cell_rise"] == 0.4429


def test_missing_group_fails():
    pin = named(named(read_liberty(CASES / "eq2_two_groups.lib"), "cell", CELL), "pin", OUTPUT)
    with pytest.raises(pytest.fail.Exception, match="no timing group .* A0, positive_unate"):
        arc_figures(pin, ARCS, SLEW_NS, LOAD_PF)


def test_point_off_the_grid_fails():
    pin = named(named(read_liberty(CASES / "eq2_two_groups.lib"), "cell", CELL), "pin", OUTPUT)
    with pytest.raises(pytest.fail.Exception, match="does not hold"):
        arc_figures(pin, [("A1", "positive_unate")], 0.282311, LOAD_PF)


def test_garbled_value_fails():
    pin = named(named(read_liberty(CASES / "eq2_garbled_value.lib"), "cell", CELL), "pin", OUTPUT)
    with pytest.raises(pytest.fail.Exception, match="not a list of numbers"):
        arc_figures(pin, [("A1", "positive_unate")], SLEW_NS, LOAD_PF)


def test_unclosed_group_fails():
    with pytest.raises(pytest.fail.Exception, match="ends inside"):
        read_liberty(CASES / "eq2_unclosed.lib")


def test_printout_is_read():
    output = "standin arc r010 3.12031E-10 1.95495E-10 1.47558E-10 1.8\nstandin op 1010 1.79999E+00\n"
    assert printed_figures(output, "arc", ["r010"], 4) == {"r010": [3.12031e-10, 1.95495e-10, 1.47558e-10, 1.8]}
    assert printed_figures(output, "op", ["1010"], 1) == {"1010": [1.79999]}


@pytest.mark.parametrize("output, phrase", [
    ("standin arc r010 3.1E-10 1.9E-10 0 1.8\n", "no arc r111"),
    ("standin arc r010 3.1E-10 1.9E-10 0 1.8\nstandin arc r111 1.9E-10 0 1.8\n", "not 4 numbers"),
    ("standin arc r010 3.1E-10 1.9E-10 0 1.8\nstandin arc r111 \n", "not 4 numbers"),
    ("standin arc r010 3.1E-10 1.9E-10 0 1.8\nstandin arc r111 x 1.9E-10 0 1.8\n", "not numbers"),
    ("standin arc r010 3.1E-10 1.9E-10 0 1.8\nstandin arc r010 3.1E-10 1.9E-10 0 1.8\n", "twice"),
])
def test_garbled_printout_fails(output, phrase):
    with pytest.raises(pytest.fail.Exception, match=phrase):
        printed_figures(output, "arc", ["r010", "r111"], 4)


def test_failed_measurement_fails(tmp_path):
    # ngspice prints "failed!" and still exits 0 when a measurement finds no crossing
    text = ("* no crossing\nV1 pin_one 0 1\nR1 pin_one 0 1k\n.control\ntran 1n 10n\n"
            "meas tran never when v(pin_one)=2\n.endc\n.end\n")
    with pytest.raises(pytest.fail.Exception, match="ngspice on"):
        spice(tmp_path, "never.sp", text)


@pytest.mark.parametrize("volts, level", [(0.17, 0), (0.19, None), (1.61, None), (1.63, 1)])
def test_logic_level_edges(volts, level):
    assert logic_level(volts, 1.8) == level


def test_deck_names_no_bare_eq():
    text = deck(CORNERS["tt"], "gmin=1e-15 abstol=1e-15 klu", Path("cell.spice"), PORTS)
    assert not re.search(r"(?i)\beq\b", text)
    assert text.count("\ntran ") == 32 and text.count("\nop\n") == 16


# the committed views and the extracted netlist

@pytest.fixture(scope="module", params=sorted(CORNERS))
def simulated(request, tmp_path_factory):
    """Operating points and edges of one corner, from one ngspice process."""
    corner = CORNERS[request.param]
    netlist = built(NETLIST)
    ports = subckt_ports(netlist, CELL)
    if ports != PORTS:
        pytest.fail(f"{netlist}: the ports of {CELL} are {ports}, not {PORTS}")
    if not MODELS.is_file():
        pytest.fail(f"{MODELS} is missing (set PDK_ROOT to the kit's folder)")
    folder = tmp_path_factory.mktemp(f"standin_{corner.name}")
    output = spice(folder, "standin.sp", deck(corner, spice_options(CONFIG), netlist, ports))
    states = [label(dict(zip(INPUTS, values))) for values in itertools.product((0, 1), repeat=len(INPUTS))]
    edges = [label(side, pin, rising) for (pin, _), side, rising in transients()]
    return corner, printed_figures(output, "op", states, 1), printed_figures(output, "arc", edges, 4)


def test_logic_by_simulation(simulated):
    corner, levels, _ = simulated
    wrong = []
    for values in itertools.product((0, 1), repeat=len(INPUTS)):
        state = dict(zip(INPUTS, values))
        volts = levels[label(state)][0]
        if logic_level(volts, corner.vdd) != function(state):
            wrong.append(f"{label(state)}: EQ at {volts:.4g} V, expected {function(state)}")
    assert not wrong, f"{corner.name}: " + "; ".join(wrong)


def test_arcs_against_liberty(simulated):
    corner, _, edges = simulated
    library = corner_library(corner)
    figures = arc_figures(named(named(library, "cell", CELL), "pin", OUTPUT), ARCS, SLEW_NS, LOAD_PF)

    # settled before and after every edge
    unsettled = []
    for (pin, sense), side, rising in transients():
        name = label(side, pin, rising)
        _, _, initial, final = edges[name]
        start, end = (0.0, corner.vdd) if output_rises(sense, rising) else (corner.vdd, 0.0)
        if abs(initial - start) > SETTLED_SHARE * corner.vdd or abs(final - end) > SETTLED_SHARE * corner.vdd:
            unsettled.append(f"{name}: EQ from {initial:.4g} V to {final:.4g} V")
    assert not unsettled, f"{corner.name}: " + "; ".join(unsettled)

    # slowest side state per output edge against the tables
    rows, outside, errors = [], [], []
    for pin, sense in ARCS:
        row = [f"{pin} {sense:14}"]
        for rising in (True, False):
            edge = "rise" if output_rises(sense, rising) else "fall"
            name, delay, slew = slowest([(label(side, pin, rising), *edges[label(side, pin, rising)][:2])
                                         for side in side_states(pin, sense)])
            for table, simulated_ns in ((f"cell_{edge}", delay * 1e9), (f"{edge}_transition", slew * 1e9)):
                value = figures[pin, sense][table]
                error = abs(value - simulated_ns)
                row.append(f"{table} {value:.4f}/{simulated_ns:.4f}")
                errors.append((error, error / simulated_ns, f"{pin} {sense} {table} ({name})"))
                if not within_tolerance(value, simulated_ns):
                    outside.append(f"{pin} {sense} {table}: Liberty {value:.5g} ns, simulated {simulated_ns:.5g} ns "
                                   f"({name})")
        rows.append("  ".join(row))
    print(f"{corner.name}: Liberty/simulated in ns at input slew {SLEW_NS} ns and load {LOAD_PF} pF")
    print("\n".join(rows))
    error, share, where = max(errors)
    print(f"{corner.name}: largest error {error * 1e3:.2f} ps ({share:.2%}), {where}")
    error, share, where = max(errors, key=lambda item: item[1])
    print(f"{corner.name}: largest share {share:.2%} ({error * 1e3:.2f} ps), {where}")
    assert not outside, f"{corner.name}: " + "; ".join(outside)


def test_verilog_model(tmp_path):
    model = built(VERILOG)
    compiler, runner = shutil.which("iverilog"), shutil.which("vvp")
    if compiler is None or runner is None:
        pytest.fail("iverilog and vvp must be on the PATH")
    (tmp_path / "bench.v").write_text(f"""\
`timescale 1ns / 1ps
module standin_bench;
    reg [3:0] state;
    wire result;
    integer i;

    {CELL} checked (.A1(state[3]), .A0(state[2]), .B1(state[1]), .B0(state[0]), .{OUTPUT}(result));

    initial begin
        for (i = 0; i < 16; i = i + 1) begin
            state = i;
            #5 $display("standin model %b %b", state, result);
        end
        $finish;
    end
endmodule
""")
    compiled = subprocess.run([compiler, "-g2012", "-o", "bench.vvp", "bench.v", str(model)], cwd=tmp_path,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog exited {compiled.returncode}: {(compiled.stdout + compiled.stderr)[-500:]}")
    run = subprocess.run([runner, "bench.vvp"], cwd=tmp_path, capture_output=True, text=True)
    if run.returncode != 0:
        pytest.fail(f"vvp exited {run.returncode}: {(run.stdout + run.stderr)[-500:]}")

    states = [label(dict(zip(INPUTS, values))) for values in itertools.product((0, 1), repeat=len(INPUTS))]
    found = {}
    for state, result in re.findall(r"^standin model (\S+) (\S+)$", run.stdout, flags=re.MULTILINE):
        if result not in ("0", "1"):
            pytest.fail(f"the model gives EQ = {result} in state {state}")
        found[state] = int(result)
    assert sorted(found) == states, f"vvp printed states {sorted(found)}"
    wrong = [state for state in states if found[state] != function(dict(zip(INPUTS, map(int, state))))]
    assert not wrong, f"the model's EQ differs from (A1 == B1) & (A0 == B0) in states {wrong}"
