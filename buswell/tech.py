# ==================================================================================================
# tech.py
# Layers and rule values read from the kit
# ==================================================================================================
from __future__ import annotations

import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from functools import cached_property, lru_cache
from pathlib import Path

KIT       = "ihp-sg13g2"
LAYERS    = "libs.tech/klayout/tech/sg13g2.lyp"
RULES     = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
EXTRACT   = "libs.tech/magic/ihp-sg13g2-extract.tech"
CIF       = "libs.tech/magic/ihp-sg13g2-cifout.tech"
SI_PREFIX = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class TechError(RuntimeError):
    """The kit could not be found or read."""


@dataclass(frozen=True)
class Tech:
    kit:    str
    root:   Path
    layers: dict  # "Activ.drawing" -> (layer, datatype)
    rules:  dict  # "Cnt_a" -> 0.16, as the kit's rule table gives it

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        key = f"{name}.{purpose}"
        try:
            return self.layers[key]
        except KeyError:
            raise TechError(f"layer {key} is not in the kit's layer table {self.root / LAYERS}") from None

    def rule(self, key: str) -> float:
        try:
            value = self.rules[key]
        except KeyError:
            raise TechError(f"rule {key} is not in the kit's rule table {self.root / RULES}") from None
        if not isinstance(value, (int, float)):
            raise TechError(f"rule {key} is not a number in the kit's rule table: {value!r}")
        return float(value)

    def value(self, key: str) -> float:
        """A rule table entry written with an SI prefix ('10u', '1.5m'), in SI units."""
        text = str(self.rules.get(key, "")).strip()
        if text and text[-1] in SI_PREFIX:
            try:
                return float(text[:-1]) * SI_PREFIX[text[-1]]
            except ValueError:
                pass
        raise TechError(f"rule {key} is not a value with an SI suffix in the kit's rule table: {text!r}")

    def size(self, key: str) -> float:
        """A length written with an SI prefix, in um."""
        return round(self.value(key) * 1e6, 9)

    # Read once, because every snap reads it. A cached_property writes the instance's own dict,
    # which a frozen dataclass allows.
    @cached_property
    def grid(self) -> float:
        return self.rule("grid")

    def snap(self, x: float, up: bool = False) -> float:
        """up=True rounds away from zero."""
        steps = x / self.grid
        steps = math.ceil(steps - 1e-6) if up else round(steps)
        return round(steps * self.grid, 6)


# Kit tables ---------------------------------------------------------------------------------------
def read_layers(path: Path) -> dict:
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as err:
        raise TechError(f"cannot read the kit's layer table {path}: {err}") from None
    layers = {}
    for entry in root.iter("properties"):
        name, source = entry.findtext("name"), entry.findtext("source")
        if not name or not source or "/" not in source:
            continue
        number, _, datatype = source.partition("/")
        try:
            layers[name.strip()] = (int(number), int(datatype.split("@")[0]))
        except ValueError:
            continue
    if not layers:
        raise TechError(f"the kit's layer table {path} holds no layers")
    return layers


def read_rules(path: Path) -> dict:
    try:
        with open(path) as table:
            return json.load(table)["techParams"]
    except (OSError, ValueError, KeyError) as err:
        raise TechError(f"cannot read the kit's rule table {path}: {err}") from None


def _statements(path: Path, what: str) -> list[list[str]]:
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise TechError(f"cannot read Magic's {what} {path}: {err}") from None
    return [line.split("#")[0].split() for line in text.splitlines() if line.split("#")[0].strip()]


def extraction_statements(path: Path, variant: str) -> list[tuple[int, list[str]]]:
    """(line number, words) of each statement of Magic's extraction table that applies to one
    variant, "" for the nominal one. Lines of a variants block apply to the variants it names,
    or to all with *."""
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise TechError(f"cannot read Magic's extraction table {path}: {err}") from None
    statements, active = [], True
    for number, line in enumerate(lines, 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            names = "".join(words[1:]).split(",")
            active = "*" in names or f"({variant})" in names
        elif active:
            statements.append((number, words))
    return statements


def _gds_types(tech: Tech, name: str) -> set[str]:
    """Magic types that the GDS output style writes to the kit layer name."""
    target = tech.layer(name)
    types, block, in_style = set(), [], False
    for words in _statements(tech.root / CIF, "GDS output table"):
        if words[0] in ("style", "end"):
            in_style = words[1:2] == ["gdsii"]
        elif in_style and words[0] in ("layer", "templayer"):
            block = words[2].split(",") if len(words) > 2 else []
        elif in_style and words[0] == "calma" and len(words) >= 3:
            if (words[1], words[2]) == tuple(map(str, target)):
                types.update(block)
    if not types:
        raise TechError(f"no Magic type is written to {name} {target} in {tech.root / CIF}")
    return types


def read_resistances(tech: Tech, sheets: tuple[str, ...], cuts: tuple[str, ...],
                     variant: str = "hrhc") -> dict[str, float]:
    """Ohms of a square of each metal in sheets and of one cut of each via in cuts, from the
    resist and contact lines of Magic's extraction variant. A kit layer is matched to its line
    through the Magic types that the GDS output style writes to it."""
    found: dict[tuple[str, str], list[float]] = {}
    for _, words in extraction_statements(tech.root / EXTRACT, variant):
        if words[0] not in ("resist", "contact") or len(words) < 3:
            continue
        try:
            value = float(words[2]) / 1000  # milliohms
        except ValueError:
            continue
        types = words[1].split("/")[0].strip("()").split(",")
        for magic_type in types:
            found.setdefault((words[0], magic_type), []).append(value)

    values = {}
    for kind, names in (("resist", sheets), ("contact", cuts)):
        for name in names:
            matches = {value for magic_type in _gds_types(tech, name)
                       for value in found.get((kind, magic_type), [])}
            if len(matches) != 1 or not (math.isfinite(min(matches)) and min(matches) > 0):
                listed = " ".join(f"{value:g}" for value in sorted(matches)) or "none"
                raise TechError(f"{name}: Magic's extraction variant {variant} gives no single positive "
                                f"{kind} value in {tech.root / EXTRACT} (found {listed})")
            values[name] = matches.pop()
    return values


@lru_cache(maxsize=None)
def load(kit: str = KIT, pdk_root: str | None = None) -> Tech:
    if kit != KIT:
        raise TechError(f"buswell draws for {KIT} only; no layers or rules for kit {kit!r}")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise TechError("PDK_ROOT is not set: buswell reads layers and rules from the kit")
    root = Path(base) / kit
    if not root.is_dir():
        raise TechError(f"kit {kit} not found under PDK_ROOT={base}")
    return Tech(kit=kit, root=root, layers=read_layers(root / LAYERS), rules=read_rules(root / RULES))
