"""Length and width bins of the kit's combined device models, as ngspice chooses among them."""

from __future__ import annotations

import functools
import os
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

MODEL_FILE = "sky130A/libs.tech/combined/continuous/models_fet.spice"
EDGES = ("lmin", "lmax", "wmin", "wmax")
NM_PER_M = Decimal("1e9")

SUBCKT = re.compile(r"\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"\.ends\b", re.IGNORECASE)
MODEL = re.compile(r"\.model\s+(\S+)", re.IGNORECASE)
SETTING = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")


class BinError(Exception):
    pass


@dataclass(frozen=True)
class Bin:
    """One model card and the sizes it takes, in nm. ngspice takes a size on either edge."""
    name: str
    line: int
    lmin: Decimal
    lmax: Decimal
    wmin: Decimal
    wmax: Decimal

    def holds(self, width_nm, length_nm) -> bool:
        return self.lmin <= length_nm <= self.lmax and self.wmin <= width_nm <= self.wmax


@dataclass(frozen=True)
class ModelBins:
    path: str
    models: dict         # subckt name: [Bin]

    def bins(self, model) -> list:
        found = self.models.get(model)
        if found is None:
            raise BinError(f"{self.path} has no .subckt {model}")
        if not found:
            raise BinError(f"{self.path}: .subckt {model} holds no binned .model card")
        return found

    def lengths(self, model) -> list:
        """The lengths that some bin takes, as (least, greatest) nm, with abutting bins joined."""
        spans = []
        for low, high in sorted((found.lmin, found.lmax) for found in self.bins(model)):
            if spans and low <= spans[-1][1]:
                spans[-1] = (spans[-1][0], max(spans[-1][1], high))
            else:
                spans.append((low, high))
        return spans

    def covers_length(self, model, length_nm) -> bool:
        return any(low <= length_nm <= high for low, high in self.lengths(model))

    def holding(self, model, width_nm, length_nm) -> list:
        return [found for found in self.bins(model) if found.holds(width_nm, length_nm)]


def model_file(pdk_root=None) -> Path:
    root = Path(pdk_root or os.environ.get("PDK_ROOT") or "/opt/pdk")
    return root / MODEL_FILE


def load(pdk_root=None) -> ModelBins:
    return read(str(model_file(pdk_root)))


@functools.lru_cache(maxsize=4)
def read(path) -> ModelBins:
    """Every .subckt of the model file with the bins of its .model cards. A card with none of
    lmin, lmax, wmin and wmax is an unbinned model and adds no bin; one with some of them fails."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise BinError(f"cannot read model file {path}: {error.strerror or error}") from None
    except UnicodeDecodeError as error:
        raise BinError(f"model file {path} is not text ({error.reason} at byte {error.start})") from None

    models = {}
    subckt = None
    cards = []
    card = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if card is not None:
                card[2].append(line[1:])
            continue
        if not line or line.startswith("*"):
            continue
        card = None
        found = SUBCKT.match(line)
        if found:
            if subckt is not None:
                raise BinError(f"{path}:{number}: .subckt {found[1]} inside .subckt {subckt}")
            subckt = found[1]
            if subckt in models:
                raise BinError(f"{path}:{number}: .subckt {subckt} is defined twice")
            models[subckt] = []
            continue
        if ENDS.match(line):
            if subckt is None:
                raise BinError(f"{path}:{number}: .ends with no open .subckt")
            subckt = None
            continue
        found = MODEL.match(line)
        if found and subckt is not None:
            card = (found[1], number, [line[found.end():]])
            cards.append((subckt, card))
    if subckt is not None:
        raise BinError(f"{path}: no .ends for .subckt {subckt}")
    if not models:
        raise BinError(f"{path} holds no .subckt")

    for subckt, (name, number, parts) in cards:
        edges = {}
        for key, value in SETTING.findall(" ".join(parts)):
            key = key.lower()
            if key not in EDGES:
                continue
            if key in edges:
                raise BinError(f"{path}:{number}: .model {name} gives {key} twice")
            if not NUMBER.fullmatch(value):
                raise BinError(f"{path}:{number}: {key} = {value} of .model {name} is not a number")
            edges[key] = Decimal(value) * NM_PER_M
        if not edges:
            continue
        missing = [key for key in EDGES if key not in edges]
        if missing:
            raise BinError(f"{path}:{number}: .model {name} has no {' or '.join(missing)}")
        if edges["lmin"] >= edges["lmax"] or edges["wmin"] >= edges["wmax"]:
            raise BinError(f"{path}:{number}: .model {name} has an empty bin")
        models[subckt].append(Bin(name, number, edges["lmin"], edges["lmax"], edges["wmin"], edges["wmax"]))
    return ModelBins(str(path), models)
