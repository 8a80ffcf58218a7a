"""Typed parameters with bounds. A primitive's parameters are a frozen dataclass whose fields
carry their bounds; a value of the wrong type or out of bounds raises ParamError before anything
is drawn or written."""
from __future__ import annotations

from dataclasses import field, fields
from typing import get_args, get_origin, get_type_hints, Literal


class ParamError(ValueError):
    """A parameter of the wrong type or out of its bounds."""


def bounded(default, lo: float, hi: float, *, unit: str = "", even: bool = False, about: str = ""):
    """A numeric field with a default that must lie in [lo, hi]; even=True also asks for an even
    whole number."""
    return field(default=default, metadata={"lo": lo, "hi": hi, "unit": unit, "even": even, "about": about})


def check(obj) -> None:
    """Raises ParamError on the first field of obj out of its type or bounds."""
    name = type(obj).__name__
    hints = get_type_hints(type(obj))
    for f in fields(obj):
        value = getattr(obj, f.name)
        kind = hints[f.name]
        if get_origin(kind) is Literal:
            if value not in get_args(kind):
                raise ParamError(f"{name}.{f.name} = {value!r}: must be one of {get_args(kind)}")
            continue
        if kind is bool:
            if not isinstance(value, bool):
                raise ParamError(f"{name}.{f.name} = {value!r}: must be True or False")
            continue
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ParamError(f"{name}.{f.name} = {value!r}: must be a whole number")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise ParamError(f"{name}.{f.name} = {value!r}: must be a number")
        meta = f.metadata
        if "lo" in meta:
            unit = f" {meta['unit']}" if meta["unit"] else ""
            if not (meta["lo"] <= value <= meta["hi"]):
                raise ParamError(f"{name}.{f.name} = {value}{unit}: out of bounds "
                                 f"[{meta['lo']}, {meta['hi']}]{unit}")
            if meta["even"] and value % 2:
                raise ParamError(f"{name}.{f.name} = {value}: must be even")


def bounds(cls) -> dict:
    """{field: (lo, hi)} of a parameter class, for tests and documentation."""
    return {f.name: (f.metadata["lo"], f.metadata["hi"]) for f in fields(cls) if "lo" in f.metadata}


def on_grid(owner: str, grid: float, *values: float) -> None:
    """Raises ParamError on the first value that is not a whole number of grid steps."""
    for value in values:
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise ParamError(f"{owner}: {value} um is off the kit's {grid} um grid")
