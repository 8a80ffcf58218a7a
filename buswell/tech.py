"""Layers and rule values of the process kit, read from the kit itself at run time.

Layer numbers come from the KLayout technology's layer properties
(libs.tech/klayout/tech/sg13g2.lyp, entries such as "Activ.drawing" -> 1/0).
Rule values come from the PCell library's rule table
(libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json, techParams), the same
table that the kit's own PCells read. No value is retyped here.
"""
from __future__ import annotations

import json
import os
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

KIT = "ihp-sg13g2"
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
_SI = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class TechError(RuntimeError):
    """The kit could not be found or read."""


@dataclass(frozen=True)
class Tech:
    kit: str
    root: Path
    layers: dict  # "Activ.drawing" -> (layer, datatype)
    rules: dict  # "Cnt_a" -> 0.16 (um), as the kit's rule table gives them

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        key = f"{name}.{purpose}"
        try:
            return self.layers[key]
        except KeyError:
            raise TechError(f"layer {key} is not in the kit's layer table {self.root / LYP}") from None

    def rule(self, key: str) -> float:
        try:
            value = self.rules[key]
        except KeyError:
            raise TechError(f"rule {key} is not in the kit's rule table {self.root / RULES}") from None
        if not isinstance(value, (int, float)):
            raise TechError(f"rule {key} is not a number in the kit's rule table: {value!r}")
        return float(value)

    def value(self, key: str) -> float:
        """A value written with an SI suffix in the rule table ('10u', '1.5m', '40p'), in SI units."""
        text = str(self.rules.get(key, "")).strip()
        if text and text[-1] in _SI:
            try:
                return float(text[:-1]) * _SI[text[-1]]
            except ValueError:
                pass
        raise TechError(f"rule {key} is not a value with an SI suffix in the kit's rule table: {text!r}")

    def size(self, key: str) -> float:
        """A length written with an SI suffix in the rule table ('10u'), in um."""
        return round(self.value(key) * 1e6, 9)

    @property
    def grid(self) -> float:
        return self.rule("grid")

    def snap(self, x: float, up: bool = False) -> float:
        """x on the manufacturing grid; up=True rounds away from zero."""
        import math

        g = self.grid
        n = x / g
        n = math.ceil(n - 1e-6) if up else round(n)
        return round(n * g, 6)


def _read_layers(path: Path) -> dict:
    try:
        root = ET.parse(path).getroot()
    except (OSError, ET.ParseError) as err:
        raise TechError(f"cannot read the kit's layer table {path}: {err}") from None
    layers = {}
    for prop in root.iter("properties"):
        name, source = prop.findtext("name"), prop.findtext("source")
        if not name or not source or "/" not in source:
            continue
        lay, _, dt = source.partition("/")
        try:
            layers[name.strip()] = (int(lay), int(dt.split("@")[0]))
        except ValueError:
            continue
    if not layers:
        raise TechError(f"the kit's layer table {path} holds no layers")
    return layers


def _read_rules(path: Path) -> dict:
    try:
        with open(path) as f:
            rules = json.load(f)["techParams"]
    except (OSError, ValueError, KeyError) as err:
        raise TechError(f"cannot read the kit's rule table {path}: {err}") from None
    return rules


@lru_cache(maxsize=None)
def load(kit: str = KIT, pdk_root: str | None = None) -> Tech:
    """The kit's layers and rules. Fails with TechError on a kit other than ihp-sg13g2,
    or where $PDK_ROOT does not hold it."""
    if kit != KIT:
        raise TechError(f"buswell draws for {KIT} only; no layers or rules for kit {kit!r}")
    base = pdk_root or os.environ.get("PDK_ROOT")
    if not base:
        raise TechError("PDK_ROOT is not set: buswell reads layers and rules from the kit")
    root = Path(base) / kit
    if not root.is_dir():
        raise TechError(f"kit {kit} not found under PDK_ROOT={base}")
    return Tech(kit=kit, root=root, layers=_read_layers(root / LYP), rules=_read_rules(root / RULES))
