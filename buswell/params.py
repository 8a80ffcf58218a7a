# ==================================================================================================
# params.py
# Typed, bounded parameters of the primitives
# ==================================================================================================
from __future__ import annotations

from dataclasses import field, fields
from typing import Literal, get_args, get_origin, get_type_hints


class ParamError(ValueError):
    """A parameter of the wrong type or out of its bounds."""


def bounded(default, lo: float, hi: float, *, unit: str = "", even: bool = False, about: str = ""):
    return field(default=default, metadata={"lo": lo, "hi": hi, "unit": unit, "even": even, "about": about})


def check(params) -> None:
    """Raises ParamError on the first field out of its type or bounds, before anything is drawn."""
    owner = type(params).__name__
    hints = get_type_hints(type(params))
    for item in fields(params):
        value = getattr(params, item.name)
        kind = hints[item.name]
        where = f"{owner}.{item.name} = {value!r}"

        # type
        if get_origin(kind) is Literal:
            if value not in get_args(kind):
                raise ParamError(f"{where}: must be one of {get_args(kind)}")
            continue
        if kind is bool:
            if not isinstance(value, bool):
                raise ParamError(f"{where}: must be True or False")
            continue
        if kind is int and (isinstance(value, bool) or not isinstance(value, int)):
            raise ParamError(f"{where}: must be a whole number")
        if kind is float and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise ParamError(f"{where}: must be a number")

        # bounds
        meta = item.metadata
        if "lo" in meta:
            unit = f" {meta['unit']}" if meta["unit"] else ""
            if not (meta["lo"] <= value <= meta["hi"]):
                raise ParamError(f"{owner}.{item.name} = {value}{unit}: out of bounds "
                                 f"[{meta['lo']}, {meta['hi']}]{unit}")
            if meta["even"] and value % 2:
                raise ParamError(f"{owner}.{item.name} = {value}: must be even")


def bounds(cls) -> dict:
    """{field: (lo, hi)} of a parameter class."""
    return {item.name: (item.metadata["lo"], item.metadata["hi"]) for item in fields(cls) if "lo" in item.metadata}


def on_grid(owner: str, grid: float, *values: float) -> None:
    for value in values:
        if abs(round(value / grid) * grid - value) > 1e-9:
            raise ParamError(f"{owner}: {value} um is off the kit's {grid} um grid")
