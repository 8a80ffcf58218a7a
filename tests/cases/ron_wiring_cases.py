# ==================================================================================================
# ron_wiring_cases.py
# Stand-in extracted netlists for the wiring bench
# ==================================================================================================
from __future__ import annotations

import re
from pathlib import Path

VIEWS = Path(__file__).resolve().parents[2] / "views"


def view(cell: str) -> str:
    return (VIEWS / f"{cell}.spice").read_text()


# Variants of the committed view -------------------------------------------------------------------
def with_wires(cell: str, wire1: float, wire2: float) -> str:
    """The bare devices, with a resistor (ohm) between each OUT port and its switch's drain."""
    lines = []
    for line in view(cell).splitlines():
        if line.upper().startswith("X"):
            line = re.sub(r"\bOUT([12])\b", r"DRAIN\1", line)
        lines.append(line)
        if line.lower().startswith(".subckt"):
            lines += [f"Rwire1 OUT1 DRAIN1 {wire1!r}",
                      f"Rwire2 OUT2 DRAIN2 {wire2!r}"]
    return "\n".join(lines) + "\n"


def renamed(cell: str) -> str:
    """The view under another subcircuit name, so that the cell is missing."""
    return re.sub(rf"\b{cell}\b", f"{cell}_other", view(cell))


def garbled(cell: str) -> str:
    """The view cut short in the middle of its first device line."""
    text = view(cell)
    device = re.search(r"(?m)^X", text).start()
    return text[:device + 12]
