"""Design rules and parasitics of sky130A, read from the kit's KLayout deck and Magic tech file."""

from __future__ import annotations

import json
import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

KIT = "sky130A"
DECK = "libs.tech/klayout/drc/sky130A_mr.drc"
TECH = "libs.tech/magic/sky130A.tech"
TABLE = Path(__file__).resolve().parents[1] / "rules" / "sky130.toml"

# Rules the layout generator uses.  A tuple lists names that can each satisfy the need.
# Magic states licon.9 only summed with psdm.5a, and neither file states licon.15.
REQUIRED = (
    "poly.1a", "poly.2", "poly.4", "poly.7", "poly.8",
    "licon.1", "licon.2", "licon.4", "licon.5a", "licon.5c", "licon.8", "licon.8a",
    ("licon.9", "licon.9+psdm.5a"), "licon.11", "licon.11.stdcell", "licon.14",
    ("licon.6", "licon.15"),
    "difftap.1", "difftap.3", "diff/tap.2", "diff/tap.2.stdcell", "diff/tap.8", "diff/tap.9",
    "nsd.5a", "psd.5a", "nsdm.1", "nsdm.2", "nsdm.5", "nsdm.6", "psdm.1", "psdm.2", "psdm.5", "psdm.6",
    "npc.1", "npc.2", "nwell.1", "nwell.2a", "hvtp.1", "hvtp.2",
    "li.1", "li.3", "li.5", "li.6",
    "ct.1_a", "ct.2", "ct.4",
    "m1.1", "m1.2", "m1.4", "m1.5", "m1.6",
)

# Parasitics: key, Magic extract keyword, a Magic type the statement must cover, unit and, for an
# overlap or a fringe to another layer, the type that it reaches
PARASITICS = (
    ("li1.sheet_resistance", "resist", "locali", "ohm/square"),
    ("met1.sheet_resistance", "resist", "metal1", "ohm/square"),
    ("poly.sheet_resistance", "resist", "poly", "ohm/square"),
    ("licon1.ndiff.contact_resistance", "contact", "ndc", "ohm/contact"),
    ("licon1.pdiff.contact_resistance", "contact", "pdc", "ohm/contact"),
    ("licon1.poly.contact_resistance", "contact", "pc", "ohm/contact"),
    ("mcon.contact_resistance", "contact", "mcon", "ohm/contact"),
    ("li1.area_cap", "defaultareacap", "locali", "aF/um2"),
    ("li1.perimeter_cap", "defaultperimeter", "locali", "aF/um"),
    ("met1.area_cap", "defaultareacap", "metal1", "aF/um2"),
    ("met1.perimeter_cap", "defaultperimeter", "metal1", "aF/um"),
    ("poly.area_cap", "defaultareacap", "poly", "aF/um2"),
    ("poly.perimeter_cap", "defaultperimeter", "poly", "aF/um"),
    ("li1.sidewall_cap", "defaultsidewall", "locali", "aF"),
    ("li1.sidewall_offset", "defaultsidewall", "locali", "um"),
    ("met1.sidewall_cap", "defaultsidewall", "metal1", "aF"),
    ("met1.sidewall_offset", "defaultsidewall", "metal1", "um"),
    ("poly.sidewall_cap", "defaultsidewall", "poly", "aF"),
    ("poly.sidewall_offset", "defaultsidewall", "poly", "um"),
    ("li1.over_poly_cap", "defaultoverlap", "locali", "aF/um2", "poly"),
    ("li1.over_diff_cap", "defaultoverlap", "locali", "aF/um2", "ndiff"),
    ("met1.over_li1_cap", "defaultoverlap", "metal1", "aF/um2", "locali"),
    ("met1.over_poly_cap", "defaultoverlap", "metal1", "aF/um2", "poly"),
    ("met1.over_diff_cap", "defaultoverlap", "metal1", "aF/um2", "ndiff"),
    ("li1.fringe_to_poly_cap", "defaultsideoverlap", "locali", "aF/um", "poly"),
    ("li1.fringe_to_diff_cap", "defaultsideoverlap", "locali", "aF/um", "ndiff"),
    ("li1.fringe_to_met1_cap", "defaultsideoverlap", "locali", "aF/um", "metal1"),
    ("met1.fringe_to_li1_cap", "defaultsideoverlap", "metal1", "aF/um", "locali"),
    ("met1.fringe_to_poly_cap", "defaultsideoverlap", "metal1", "aF/um", "poly"),
    ("met1.fringe_to_diff_cap", "defaultsideoverlap", "metal1", "aF/um", "ndiff"),
    ("poly.fringe_to_li1_cap", "defaultsideoverlap", "poly", "aF/um", "locali"),
    ("poly.fringe_to_met1_cap", "defaultsideoverlap", "poly", "aF/um", "metal1"),
    ("ndiff.sheet_resistance", "resist", "ndiff", "ohm/square"),
    ("pdiff.sheet_resistance", "resist", "pdiff", "ohm/square"),
    ("extract.sidehalo", "sidehalo", "", "um"),
)

# Where a statement keeps its value. A sidewall's offset is optional and 0 when left out.
VALUE_FIELD = {"resist": 2, "contact": 2, "defaultareacap": 3, "defaultperimeter": 3, "defaultsidewall": 3,
               "defaultoverlap": 5, "defaultsideoverlap": 5, "sidehalo": 1}
OFFSET_FIELD = 4

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)")


class RuleError(Exception):
    """A kit file or the rule table could not be read."""


class UnknownRule(KeyError):
    def __str__(self):
        return self.args[0]


# Committed table

class RuleTable:
    def __init__(self, data: dict, path: Path):
        self.path = path
        self.meta = data.get("meta", {})
        self.rules = data.get("rule", {})
        self.parasitics = data.get("parasitic", {})

    def names(self) -> list[str]:
        return sorted(self.rules)

    def entry(self, name: str) -> dict:
        if name not in self.rules:
            raise UnknownRule(f"rule {name!r} is not in the rule table {self.path}")
        return dict(self.rules[name])

    def value(self, name: str) -> float:
        return float(self.entry(name)["value"])

    def parasitic(self, name: str) -> float:
        if name not in self.parasitics:
            raise UnknownRule(f"parasitic {name!r} is not in the rule table {self.path}")
        return float(self.parasitics[name]["value"])


def load(path: str | os.PathLike | None = None) -> RuleTable:
    path = Path(path) if path is not None else TABLE
    try:
        text = path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise RuleError(f"rule table {path} does not exist; run tools/read_rules.py") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RuleError(f"rule table {path} is not valid TOML: {error}") from None

    for section in ("meta", "rule", "parasitic"):
        if not isinstance(data.get(section), dict) or not data[section]:
            raise RuleError(f"rule table {path} has no [{section}] entries")
    for section in ("rule", "parasitic"):
        for name, entry in data[section].items():
            value = entry.get("value") if isinstance(entry, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RuleError(f"rule table {path}: {section} {name!r} has no numeric value")
    return RuleTable(data, path)


# Reading the kit

@dataclass
class Kit:
    deck: str
    tech: str
    meta: dict
    rules: dict = field(default_factory=dict)
    parasitics: dict = field(default_factory=dict)
    warnings: list = field(default_factory=list)


def build(pdk_root: str | os.PathLike) -> str:
    return render(read_kit(pdk_root))


def read_kit(pdk_root=None, *, deck=None, tech=None) -> Kit:
    kit_dir = Path(pdk_root) / KIT if pdk_root is not None else None
    if deck is None or tech is None:
        if kit_dir is None:
            raise RuleError("no PDK root given")
    deck_path = Path(deck) if deck is not None else kit_dir / DECK
    tech_path = Path(tech) if tech is not None else kit_dir / TECH
    deck_lines = _read_lines(deck_path, "KLayout DRC deck")
    tech_lines = _read_lines(tech_path, "Magic tech file")
    deck_name = _display(deck_path, kit_dir)
    tech_name = _display(tech_path, kit_dir)

    deck_rules, release = _read_deck(deck_lines, deck_name)
    magic = _Magic(tech_lines, tech_name)
    magic_rules = magic.rules()

    kit = Kit(deck=deck_name, tech=tech_name, meta={
        "kit": KIT,
        "klayout_deck": deck_name,
        "klayout_release": release,
        "magic_tech": tech_name,
        "magic_version": magic.version,
        "magic_drc_scalefactor": magic.drc_scale,
        "magic_lambda_nm": _number_text(magic.lambda_nm),
        "magic_extract_style": magic.extract_style,
    })
    kit.rules, kit.warnings = _merge(deck_rules, magic_rules, deck_name, tech_name)
    kit.parasitics = magic.parasitics()

    missing = []
    for need in REQUIRED:
        names = need if isinstance(need, tuple) else (need,)
        if not any(name in kit.rules for name in names):
            missing.append(" or ".join(names))
    if missing:
        raise RuleError(f"required rule(s) not found in {deck_name} or {tech_name}: {', '.join(missing)}")
    return kit


def _read_lines(path: Path, what: str) -> list[str]:
    try:
        return path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise RuleError(f"{what} {path} does not exist") from None
    except UnicodeDecodeError as error:
        raise RuleError(f"{what} {path} is not UTF-8 text: {error}") from None


def _display(path: Path, kit_dir: Path | None) -> str:
    if kit_dir is not None:
        try:
            return path.resolve().relative_to(kit_dir.resolve()).as_posix()
        except ValueError:
            pass
    return str(path)


def _source(file: str, line: int) -> str:
    return f"{file} line {line}"


def _parse_number(text: str) -> Decimal | None:
    text = text.strip()
    if NUMBER.fullmatch(text):
        return Decimal(text)
    return None


def _number_text(value: Decimal) -> Decimal:
    """Round to 1 nm (or 1e-6 of the unit) so that every read writes the same digits."""
    return Decimal(format(value.quantize(Decimal("0.000001")).normalize(), "f"))


# KLayout deck

DECK_LAYER_NAMES = {
    "licon": "licon1", "li": "li1",
    "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4", "m5": "met5",
}

DECK_CHECKS = {
    "width": (0, "width"), "space": (0, "spacing"), "isolated": (0, "spacing"), "notch": (0, "spacing"),
    "separation": (1, "spacing"), "enclosing": (1, "enclosure"), "enclosed": (1, "enclosure"),
    "overlap": (1, "overlap"),
}

OUTPUT = re.compile(r"""\.output\(\s*(["'])(.*?)\1\s*,\s*(["'])(.*?)\3\s*\)""")
ASSIGNMENT = re.compile(r"^\s*([a-z_]\w*)\s*=(?!=)\s*(.+?)\s*$")
IDENTIFIER = re.compile(r"(?<![\w.$@])([a-z_]\w*)\b(?!\s*\()")
MESSAGE_VALUE = re.compile(r":\s*([^\s:]+?)\s*um(?:²|\^2)?\s*$")
ZERO_COVER = re.compile(r"\.not\(\s*([a-z_]\w*)\s*\)\s*$")


@dataclass
class _DeckRule:
    name: str
    line: int
    message: str
    value: Decimal | None
    kind: str | None
    layers: list
    value_line: int | None = None


def _strip_ruby_comment(line: str) -> str:
    quote = None
    for index, char in enumerate(line):
        if quote:
            if char == "\\":
                continue
            if char == quote:
                quote = None
        elif char in "\"'":
            quote = char
        elif char == "#":
            return line[:index]
    return line


def _blank_strings(text: str) -> str:
    return re.sub(r"\"[^\"]*\"|'[^']*'", '""', text)


def _method_calls(expr: str):
    """Yield (method, arguments, text before the call) for every .name(...) in expr."""
    for match in re.finditer(r"\.(\w+)\(", expr):
        depth, start, args, quote = 1, match.end(), [], None
        index = start
        while index < len(expr) and depth:
            char = expr[index]
            if quote:
                if char == quote:
                    quote = None
            elif char in "\"'":
                quote = char
            elif char == "(":
                depth += 1
            elif char == ")":
                depth -= 1
                if depth == 0:
                    args.append(expr[start:index])
            elif char == "," and depth == 1:
                args.append(expr[start:index])
                start = index + 1
            index += 1
        if depth == 0:
            yield match.group(1), [arg.strip() for arg in args], expr[:match.start()]


class _Deck:
    def __init__(self, lines: list[str], file: str):
        self.file = file
        self.statements = [_strip_ruby_comment(line).strip() for line in lines]
        self.assignments: dict[str, list[tuple[int, str]]] = {}
        for number, text in enumerate(self.statements, start=1):
            match = ASSIGNMENT.match(text)
            if match and ".output(" not in text:
                self.assignments.setdefault(match.group(1), []).append((number, match.group(2)))

    def assigned(self, name: str, before: int):
        found = None
        for number, expr in self.assignments.get(name, ()):
            if number < before:
                found = (number, expr)
        return found

    def base_layer(self, name: str, before: int) -> str | None:
        found = self.assigned(name, before)
        if found is None:
            return None
        expr = found[1]
        if name.endswith("_wildcard") and re.fullmatch(r"\"\d+/\d+\"", expr):
            name = name[: -len("_wildcard")]
        elif not re.fullmatch(r"(?:polygons|input)\(\s*(?:\d+\s*,\s*\d+|[a-z_]\w*_wildcard)\s*\)", expr):
            return None
        if name.startswith("areaid_"):
            return ""
        return DECK_LAYER_NAMES.get(name, name)

    def number(self, text: str, line: int) -> Decimal | None:
        text = text.strip()
        value = _parse_number(text)
        if value is not None:
            return value
        # a bound written as value + 1.dbu
        match = re.fullmatch(r"(\S+)\s*\+\s*1\.dbu", text)
        if match and _parse_number(match.group(1)) is not None:
            return _parse_number(match.group(1))
        if re.match(r"[+-]?[\d.]", text):
            raise RuleError(f"{_source(self.file, line)}: check value {text!r} is not a number")
        return None

    def checks(self, expr: str, line: int) -> list[tuple[Decimal, str]]:
        found = []
        for method, args, before in _method_calls(expr):
            if method in DECK_CHECKS:
                position, kind = DECK_CHECKS[method]
                if len(args) > position:
                    value = self.number(args[position], line)
                    if value is not None:
                        found.append((value, kind))
            elif method == "with_area" and args:
                bound = args[1] if len(args) > 1 else args[0].split("..")[-1]
                value = self.number(bound, line) if bound not in ("nil", "") else None
                if value is not None:
                    found.append((value, "hole_area" if before.rstrip().endswith(".holes") else "area"))
            elif method == "without_length" and len(args) == 2:
                value = self.number(args[1], line)
                if value is not None:
                    found.append((value, "max_length"))
            elif method == "drc" and len(args) == 1:
                match = re.fullmatch(r"(width|length|space)\s*(<|>=|>)\s*(\S+)", args[0])
                if match:
                    kind = {("width", "<"): "width", ("space", "<"): "spacing",
                            ("width", ">="): "max_width", ("length", ">"): "max_length"}.get(match.group(1, 2))
                    value = self.number(match.group(3), line)
                    if kind and value is not None:
                        found.append((value, kind))
        return found

    def identifiers(self, expr: str) -> list[str]:
        return IDENTIFIER.findall(_blank_strings(expr))

    def trace_values(self, expr: str, line: int, seen: set) -> list[tuple[Decimal, str, int]]:
        direct = self.checks(expr, line)
        if direct:
            return [(value, kind, line) for value, kind in direct]
        found = []
        for name in self.identifiers(expr):
            assigned = self.assigned(name, line)
            if assigned is None or (name, assigned[0]) in seen or self.base_layer(name, line) is not None:
                continue
            seen.add((name, assigned[0]))
            found += self.trace_values(assigned[1], assigned[0], seen)
        return found

    def trace_layers(self, expr: str, line: int, seen: set, layers: list) -> list:
        for name in self.identifiers(expr):
            base = self.base_layer(name, line)
            if base is not None:
                if base and base not in layers:
                    layers.append(base)
                continue
            assigned = self.assigned(name, line)
            if assigned is None or (name, assigned[0]) in seen:
                continue
            seen.add((name, assigned[0]))
            self.trace_layers(assigned[1], assigned[0], seen, layers)
        return layers

    def rule(self, line: int, text: str) -> _DeckRule | None:
        match = OUTPUT.search(text)
        if match is None:
            raise RuleError(f"{_source(self.file, line)}: cannot read the output() call")
        name, message = match.group(2), match.group(4)
        expr = text[: match.start()]
        layers = self.trace_layers(expr, line, set(), [])

        stated = None
        said = MESSAGE_VALUE.search(message)
        if said:
            stated = _parse_number(said.group(1))
            if stated is None:
                raise RuleError(f"{_source(self.file, line)}: {name} message value "
                                f"{said.group(1)!r} is not a number")

        where = _source(self.file, line)
        found = self.trace_values(expr, line, set())
        values = {value for value, _, _ in found}
        kinds = {kind for _, kind, _ in found}
        if len(values) > 1:
            listed = ", ".join(str(value) for value in sorted(values))
            raise RuleError(f"{where}: {name} has several check values ({listed})")
        if len(kinds) > 1:
            raise RuleError(f"{where}: {name} mixes checks of kinds {', '.join(sorted(kinds))}")
        if found:
            value, kind, value_line = found[0]
            if stated is not None and stated != value:
                raise RuleError(f"{where}: {name} checks {value} but its message says {stated}")
            return _DeckRule(name, line, message, value, kind, layers,
                             value_line if value_line != line else None)

        # X.not(Y) flags any X outside Y, an enclosure of zero.  The deck reuses the message
        # of the matching enclosure rule for some of these (licon.6), so its value is not checked.
        if ZERO_COVER.search(expr):
            return _DeckRule(name, line, message, Decimal(0), "enclosure", layers)
        if stated is not None:
            raise RuleError(f"{where}: {name} message says {stated} but no numeric check value was found")
        return None


def _read_deck(lines: list[str], file: str):
    deck = _Deck(lines, file)
    release = ""
    if "release" in deck.assignments:
        release = deck.assignments["release"][0][1].strip("\"'")

    by_key: dict[str, list[_DeckRule]] = {}
    for number, text in enumerate(deck.statements, start=1):
        if ".output(" not in text:
            continue
        rule = deck.rule(number, text)
        if rule is not None:
            key = re.sub(r"^\d+_", "", rule.name)
            by_key.setdefault(key, []).append(rule)

    chosen = {}
    for key, found in by_key.items():
        # a coverage check (zero) gives way to a stated enclosure of the same name
        valued = [rule for rule in found if rule.value != 0] or found
        values = {rule.value for rule in valued}
        if len(values) > 1:
            lines_text = ", ".join(str(rule.line) for rule in valued)
            raise RuleError(f"{file}: {key} is stated with different values on lines {lines_text}")
        chosen[key] = valued[0]
    if not chosen:
        raise RuleError(f"{file}: no rule with an output() call was found")
    return chosen, release


# Magic tech file

MAGIC_SECTIONS = {
    "tech", "version", "planes", "types", "contact", "aliases", "styles", "compose", "connect",
    "cifoutput", "cifinput", "mzrouter", "drc", "extract", "lef", "wiring", "router", "plowing", "plot",
}

MAGIC_KINDS = {
    "width": "width", "spacing": "spacing", "surround": "enclosure", "overhang": "overhang",
    "extend": "extension", "area": "area", "widespacing": "spacing", "edge4way": None,
}

# Statements that state no distance, or that measure generated CIF layers instead of Magic
# types (nwell.8, hvntm.1, m1.3a and others).  Any other keyword stops the read.
MAGIC_SKIPPED = {
    "style", "scalefactor", "cifstyle", "variants", "angles", "rect_only", "exact_overlap",
    "cifmaxwidth", "cifspacing", "cifwidth",
}

PLANE_LAYERS = {
    "locali": "li1", "metal1": "met1", "metal2": "met2", "metal3": "met3", "metal4": "met4",
    "metal5": "met5", "cap1": "capm", "cap2": "cap2m", "metali": "rdl",
}

CUT_LAYERS = {
    frozenset({"active", "locali"}): "licon1",
    frozenset({"locali", "metal1"}): "mcon",
    frozenset({"metal1", "metal2"}): "via",
    frozenset({"metal2", "metal3"}): "via2",
    frozenset({"metal3", "metal4"}): "via3",
    frozenset({"metal4", "metal5"}): "via4",
    frozenset({"cap1", "metal4"}): "via3",
    frozenset({"cap2", "metal5"}): "via4",
}

# Message words that tell apart several values Magic gives under one rule name
QUALIFIERS = (
    ("standard cell", "stdcell"), ("SRAM", "sram"), ("SONOS", "sonos"),
    ("N-Transistor", "nfet"), ("P-Transistor", "pfet"),
)


@dataclass
class _MagicRule:
    name: str
    key: str
    kind: str
    value: Decimal
    unit: str
    layers: list
    line: int
    message: str
    extra: dict


class _Magic:
    def __init__(self, lines: list[str], file: str):
        self.file = file
        self.sections: dict[str, list[tuple[int, list[str], str]]] = {}
        current = None
        pending, start = "", 0
        for number, raw in enumerate(lines, start=1):
            if current is None:
                word = raw.strip()
                if word in MAGIC_SECTIONS and not raw[:1].isspace():
                    current = word
                    self.sections[current] = []
                continue
            if raw.rstrip() == "end" and not pending:
                current = None
                continue
            text = raw.strip()
            if not pending and (not text or text.startswith("#")):
                continue
            if not pending:
                start = number
            if text.endswith("\\"):
                pending += text[:-1] + " "
                continue
            text = pending + text
            pending = ""
            self.sections[current].append((start, text.split(), text))
        if current is not None:
            raise RuleError(f"{file}: section {current!r} has no closing 'end'")
        for needed in ("types", "aliases", "contact", "cifoutput", "drc", "extract"):
            if needed not in self.sections:
                raise RuleError(f"{file}: no '{needed}' section")

        self.version = next((words[1] for _, words, _ in self.sections.get("version", ())
                             if words[0] == "version" and len(words) > 1), "")
        self._read_types()
        self._read_scale()

    # layer names

    def _read_types(self):
        self.canonical, self.plane = {}, {}
        for line, words, _ in self.sections["types"]:
            if len(words) != 2:
                raise RuleError(f"{_source(self.file, line)}: cannot read type line")
            names = words[1].split(",")
            self.plane[names[0]] = words[0].lstrip("-")
            for name in names:
                self.canonical[name] = names[0]
        self.aliases = {}
        for line, words, _ in self.sections["aliases"]:
            if len(words) != 2:
                raise RuleError(f"{_source(self.file, line)}: cannot read alias line")
            self.aliases[words[0]] = words[1]
        self.contacts = {}
        for line, words, _ in self.sections["contact"]:
            if len(words) >= 3:
                residues = [self.canonical.get(name) for name in words[1:]]
                if None in residues:
                    raise RuleError(f"{_source(self.file, line)}: contact residue is not a known type")
                self.contacts[self.canonical[words[0]]] = residues

        self.fets = set(self.expand("allfets", 0))
        self.taps = (set(self.expand("allnactivetap", 0)) | set(self.expand("allpactivetap", 0))) - self.fets
        self.polys = (set(self.expand("allpolynonfet", 0)) | set(self.expand("polyfill", 0))) - set(self.contacts)

    def expand(self, name: str, line: int, seen=()) -> list[str]:
        name = name.lstrip("*").split("/")[0]
        if name in self.canonical:
            return [self.canonical[name]]
        if name in self.aliases and name not in seen:
            found = []
            for part in self.aliases[name].split(","):
                for item in self.expand(part, line, seen + (name,)):
                    if item not in found:
                        found.append(item)
            return found
        if name in ("space", "0", ""):
            return []
        where = _source(self.file, line) if line else self.file
        raise RuleError(f"{where}: {name!r} is not a Magic type or alias")

    def type_list(self, text: str, line: int) -> list[str] | None:
        text = text.strip()
        if text.startswith("~"):
            return None
        match = re.fullmatch(r"\(([^()]*)\)(?:/\w+)?", text)
        inner = match.group(1) if match else text
        found = []
        for part in inner.split(","):
            for item in self.expand(part, line):
                if item not in found:
                    found.append(item)
        return found

    def layer_of(self, magic_type: str) -> list[str]:
        if magic_type in self.contacts:
            planes = frozenset(self.plane[residue] for residue in self.contacts[magic_type])
            cut = CUT_LAYERS.get(planes)
            return [cut] if cut else []
        if magic_type in self.fets:
            return ["poly", "diff"]
        plane = self.plane.get(magic_type)
        if plane == "active":
            return ["tap" if magic_type in self.taps else "poly" if magic_type in self.polys else "diff"]
        if plane == "well":
            return ["nwell"] if magic_type == "nwell" else []
        if plane == "dwell":
            return ["dnwell"] if magic_type == "dnwell" else []
        if plane == "block":
            return ["pad"] if magic_type == "glass" else []
        return [PLANE_LAYERS[plane]] if plane in PLANE_LAYERS else []

    def side_layers(self, types: list[str]) -> list[str]:
        plain, cuts, fets = [], [], []
        for magic_type in types:
            group = cuts if magic_type in self.contacts else fets if magic_type in self.fets else plain
            group += self.layer_of(magic_type)
        # contacts and transistors in a list of plain layers only stand for those layers
        layers = plain or cuts + fets or [f"magic:{magic_type}" for magic_type in types]
        return list(dict.fromkeys(layers))

    # units

    def _read_scale(self):
        drc = self.sections["drc"]
        self.drc_scale, cifstyle = None, None
        for line, words, _ in drc:
            if words[0] == "scalefactor":
                self.drc_scale = self._int(words[1:2], line, "scalefactor")
            elif words[0] == "cifstyle":
                cifstyle = words[1] if len(words) > 1 else None
        if self.drc_scale is None:
            raise RuleError(f"{self.file}: the drc section states no scalefactor")
        if cifstyle is None:
            raise RuleError(f"{self.file}: the drc section names no cifstyle")

        style, self.lambda_nm = None, None
        for line, words, _ in self.sections["cifoutput"]:
            if words[0] == "style":
                style = words[1] if len(words) > 1 else None
            elif words[0] == "scalefactor" and style == cifstyle and self.lambda_nm is None:
                scale = self._int(words[1:2], line, "scalefactor")
                unit = words[2] if len(words) > 2 else ""
                nanometers = {"nanometers": 1, "angstroms": Decimal("0.1")}.get(unit, 10)
                self.lambda_nm = Decimal(scale) * nanometers
        if self.lambda_nm is None:
            raise RuleError(f"{self.file}: cifoutput style {cifstyle!r} states no scalefactor")

    def _int(self, words: list[str], line: int, what: str) -> int:
        if not words or not re.fullmatch(r"\d+", words[0]):
            raise RuleError(f"{_source(self.file, line)}: {what} is not a whole number")
        return int(words[0])

    def to_um(self, value: Decimal) -> Decimal:
        return value / self.drc_scale * self.lambda_nm / 1000

    # design rules

    def rules(self) -> dict[str, _MagicRule]:
        found = []
        for line, words, text in self.sections["drc"]:
            keyword = words[0]
            if keyword in MAGIC_SKIPPED:
                continue
            if keyword not in MAGIC_KINDS:
                raise RuleError(f"{_source(self.file, line)}: unknown drc statement {keyword!r}")
            found.append(self._rule(line, keyword, text))
        return self._name_rules(found)

    def _rule(self, line: int, keyword: str, text: str) -> _MagicRule:
        first, last = text.find('"'), text.rfind('"')
        if first < 0 or last <= first:
            raise RuleError(f"{_source(self.file, line)}: {keyword} rule has no quoted message")
        message = text[first + 1:last]
        words = text[:first].split()
        named = re.search(r"\(([^()]*)\)\s*$", message)
        if not named:
            raise RuleError(f"{_source(self.file, line)}: message {message!r} gives no rule name")
        name = named.group(1).strip()

        # positions of the type lists and the distance in each statement
        layout = {
            "width": ((1,), 2), "spacing": ((1, 2), 3), "surround": ((1, 2), 3),
            "overhang": ((1, 2), 3), "extend": ((1, 2), 3), "area": ((1,), 2),
            "widespacing": ((1, 3), 4), "edge4way": ((1, 2, 4, 5), 3),
        }[keyword]
        lists, position = layout
        if len(words) <= max(lists + (position,)):
            raise RuleError(f"{_source(self.file, line)}: {keyword} rule has too few fields")
        raw = _parse_number(words[position])
        if raw is None:
            raise RuleError(f"{_source(self.file, line)}: {keyword} value {words[position]!r} is not a number")

        extra = {}
        if keyword == "area":
            value = raw / self.drc_scale ** 2 * self.lambda_nm ** 2 / 1000000
            unit = "um2"
        else:
            value, unit = self.to_um(raw), "um"
        if keyword == "surround" and "directional" in words[position + 1:]:
            extra["one_direction"] = True
        if keyword == "widespacing":
            wide = _parse_number(words[2])
            if wide is None:
                raise RuleError(f"{_source(self.file, line)}: widespacing width {words[2]!r} is not a number")
            extra["wide_width"] = _number_text(self.to_um(wide))

        kind = MAGIC_KINDS[keyword]
        if kind is None:
            lowered = message.lower()
            kind = next((word for word in ("width", "length", "spacing", "overlap") if word in lowered), "edge")
            if kind == "overlap":
                kind = "enclosure"

        layers = []
        for index in lists:
            types = self.type_list(words[index], line)
            if types:
                layers += [layer for layer in self.side_layers(types) if layer not in layers]

        key = re.sub(r"\s+", "", name)
        key = re.sub(r"^met(\d)\.", r"m\1.", key)
        key = re.sub(r"^mcon\.", "ct.", key)
        return _MagicRule(name, key, kind, value, unit, layers, line, message, extra)

    def _name_rules(self, found: list[_MagicRule]) -> dict[str, _MagicRule]:
        groups: dict[str, list[_MagicRule]] = {}
        for rule in found:
            groups.setdefault(rule.key, []).append(rule)
        named = {}
        for key, group in groups.items():
            if len({(rule.value, rule.kind) for rule in group}) == 1:
                named[key] = group[0]
                continue
            split: dict[str, list[_MagicRule]] = {}
            for rule in group:
                words = [tag for text, tag in QUALIFIERS if text in rule.message]
                split.setdefault(".".join([key] + words), []).append(rule)
            for qualified, members in split.items():
                if len({(rule.value, rule.kind) for rule in members}) > 1:
                    lines_text = ", ".join(str(rule.line) for rule in members)
                    raise RuleError(f"{self.file}: {key} has different values on lines {lines_text} "
                                    "that the reader cannot tell apart")
                members[0].key = qualified
                named[qualified] = members[0]
        return named

    # parasitics

    @property
    def extract_style(self) -> str:
        for _, words, _ in self.sections["extract"]:
            if words[0] == "style":
                return words[1]
        return ""

    def _extract_statements(self):
        """Statements of the first extract style that apply to its default variant."""
        active, style_seen = True, False
        for line, words, text in self.sections["extract"]:
            if words[0] == "style":
                if style_seen:
                    break
                style_seen = True
                continue
            if words[0] == "variants":
                names = re.findall(r"\(([^()]*)\)", " ".join(words[1:]))
                active = words[1:] == ["*"] or "" in names
                continue
            if active:
                yield line, words, text

    def parasitics(self) -> dict:
        statements = list(self._extract_statements())
        if not any(words[:2] == ["units", "microns"] for _, words, _ in statements):
            raise RuleError(f"{self.file}: the extract style does not state 'units microns'")
        table = {}
        for key, keyword, magic_type, unit, *under in PARASITICS:
            wanted = self.canonical.get(magic_type)
            below = self.canonical.get(under[0]) if under else None
            matches = []
            for line, words, text in statements:
                if words[0] != keyword:
                    continue
                if not magic_type:
                    matches.append((line, words, text))
                    continue
                if len(words) < 3 or wanted is None or wanted not in (self.type_list(words[1], line) or []):
                    continue
                if under and (len(words) < 4 or below not in (self.type_list(words[3], line) or [])):
                    continue
                matches.append((line, words, text))
            if len(matches) != 1:
                what = "no" if not matches else "more than one"
                over = f" over {under[0]}" if under else ""
                raise RuleError(f"{self.file}: {what} '{keyword}' statement covers {magic_type}{over} "
                                f"(needed for parasitic {key})")
            line, words, text = matches[0]
            position = OFFSET_FIELD if key.endswith("_offset") else VALUE_FIELD[keyword]
            fields = words + ["0"] if key.endswith("_offset") and len(words) == position else words
            if len(fields) <= position:
                raise RuleError(f"{_source(self.file, line)}: {keyword} statement has too few fields")
            raw = _parse_number(fields[position])
            if raw is None:
                raise RuleError(f"{_source(self.file, line)}: {keyword} value {fields[position]!r} is not a number")
            # Magic states resistances in milliohms, for a contact per contact cut
            value = raw / 1000 if keyword in ("resist", "contact") else raw
            table[key] = {
                "value": _number_text(value),
                "unit": unit,
                "layers": (self.layer_of(wanted) if magic_type else []) + (self.layer_of(below) if under else []),
                "source": _source(self.file, line),
                "statement": " ".join(words),
            }
        return table


# Merging the two files

def _merge(deck_rules: dict, magic_rules: dict, deck_file: str, tech_file: str):
    table, warnings = {}, []
    for key in sorted(set(deck_rules) | set(magic_rules)):
        deck = deck_rules.get(key)
        magic = magic_rules.get(key)
        if deck is not None:
            entry = {
                "name": deck.name,
                "kind": deck.kind,
                "layers": deck.layers,
                "value": _number_text(deck.value),
                "unit": "um2" if deck.kind in ("area", "hole_area") else "um",
                "source": _source(deck_file, deck.line),
                "message": deck.message,
            }
            if deck.value_line is not None:
                entry["value_source"] = _source(deck_file, deck.value_line)
            if magic is not None:
                entry["magic_source"] = _source(tech_file, magic.line)
                if magic.name != deck.name:
                    entry["magic_name"] = magic.name
                if magic.value != deck.value or magic.kind != deck.kind:
                    entry["magic_value"] = _number_text(magic.value)
                    entry["magic_kind"] = magic.kind
                    entry["magic_message"] = magic.message
                    warnings.append(
                        f"{key}: {entry['source']} gives {deck.kind} {entry['value']} "
                        f"but {entry['magic_source']} gives {magic.kind} {entry['magic_value']}")
        else:
            entry = {
                "name": magic.name,
                "kind": magic.kind,
                "layers": magic.layers,
                "value": _number_text(magic.value),
                "unit": magic.unit,
                "source": _source(tech_file, magic.line),
                "message": magic.message,
            }
            entry.update(magic.extra)
        table[key] = entry
    return table, warnings


# Writing the table

def _toml_value(value) -> str:
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, Decimal):
        text = format(value, "f")
        return text if "." in text else text + ".0"
    if isinstance(value, str):
        return json.dumps(value, ensure_ascii=False)
    if isinstance(value, list):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise TypeError(f"cannot write {value!r} to TOML")


def render(kit: Kit) -> str:
    lines = [
        f"# Generated by tools/read_rules.py from the {KIT} KLayout DRC deck and Magic tech file:",
        f"#   $PDK_ROOT/{KIT}/{kit.deck}" if not Path(kit.deck).is_absolute() else f"#   {kit.deck}",
        f"#   $PDK_ROOT/{KIT}/{kit.tech}" if not Path(kit.tech).is_absolute() else f"#   {kit.tech}",
        "# Do not edit by hand. Run tools/read_rules.py to regenerate, or with --check to compare.",
        "# Lengths are in um and areas in um2. Resistances are in ohm, capacitances in aF.",
        "",
        "[meta]",
    ]
    lines += [f"{name} = {_toml_value(kit.meta[name])}" for name in sorted(kit.meta)]
    for section, entries in (("rule", kit.rules), ("parasitic", kit.parasitics)):
        for key in sorted(entries):
            lines += ["", f"[{section}.{json.dumps(key)}]"]
            entry = entries[key]
            lines += [f"{name} = {_toml_value(entry[name])}" for name in sorted(entry)]
    return "\n".join(lines) + "\n"


def compare(on_disk: str, fresh: str) -> list[str]:
    """Differences between two table texts, one line per differing entry or field."""
    if on_disk == fresh:
        return []
    try:
        old = tomllib.loads(on_disk)
    except tomllib.TOMLDecodeError as error:
        return [f"the table on disk is not valid TOML: {error}"]
    new = tomllib.loads(fresh)
    differences = []
    for section in ("meta", "rule", "parasitic"):
        before, after = old.get(section, {}), new.get(section, {})
        if section == "meta":
            before, after = {"": before}, {"": after}
        for key in sorted(set(before) | set(after)):
            label = f"{section}.{key}" if key else section
            if key not in after:
                differences.append(f"{label}: on disk only")
            elif key not in before:
                differences.append(f"{label}: missing on disk (fresh value {after[key].get('value')})")
            elif before[key] != after[key]:
                for name in sorted(set(before[key]) | set(after[key])):
                    if before[key].get(name) != after[key].get(name):
                        differences.append(f"{label}.{name}: on disk {before[key].get(name)!r}, "
                                           f"fresh {after[key].get(name)!r}")
    if not differences:
        differences.append("entries agree but the text differs (header or formatting)")
    return differences
