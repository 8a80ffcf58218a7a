# ==================================================================================================
# pd.py
# Power-down current and gate check of the pd bench
# ==================================================================================================
from __future__ import annotations

import argparse
import math
import sys
from pathlib import Path

RECORD = "pd.txt"
HEADER = ["state", "ipd_ua", "vg_v"]
STATES = ("lo", "high", "low")

# Highest switch gate voltage in power-down (review R13)
GATE_LIMIT_V = 0.1


class PowerDownError(ValueError):
    """The run cannot give the figures. The message says why."""


# Record -------------------------------------------------------------------------------------------
def read_states(path) -> dict[str, tuple[float, float]]:
    """{state: (current in uA, highest gate in V)}, each state of STATES once."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise PowerDownError(f"cannot read {path}: {err}") from None
    if not lines or lines[0].split() != HEADER:
        raise PowerDownError(f"{path}: first line is not the header {' '.join(HEADER)}")

    states = {}
    for number, line in enumerate(lines[1:], start=2):
        state, *values = line.split() or [""]
        try:
            current, gate = map(float, values)
        except ValueError:
            current = gate = math.nan
        finite = math.isfinite(current) and math.isfinite(gate)
        if state not in STATES or state in states or not finite:
            raise PowerDownError(f"{path}:{number}: cannot read {line.strip()[:60]!r}")
        states[state] = (current, gate)
    missing = [state for state in STATES if state not in states]
    if missing:
        raise PowerDownError(f"{path}: no line for {' '.join(missing)}")
    return states


# Figures ------------------------------------------------------------------------------------------
def gate_figure(states) -> float:
    """The highest switch gate of any state, in V."""
    return max(states[state][1] for state in STATES)


def current_figures(states) -> dict[str, float]:
    """Each state's current and the largest, in uA. A gate above GATE_LIMIT_V or a current that is
    not above zero is refused."""
    high = [state for state in STATES if states[state][1] > GATE_LIMIT_V]
    if high:
        listed = ", ".join(f"{state} {states[state][1]:.4g} V" for state in high)
        raise PowerDownError(f"gate above {GATE_LIMIT_V} V in power-down: {listed}")

    # A supply that reads no current or a negative one is wired or sensed wrongly.
    for state in STATES:
        if not states[state][0] > 0:
            raise PowerDownError(f"state {state} reads {states[state][0]:g} uA, not above zero")

    figures = {f"ipd_{state}_ua": states[state][0] for state in STATES}
    figures["ipd_ua"] = max(figures.values())
    return figures


# Command line -------------------------------------------------------------------------------------
def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="pd.py", description="Power-down supply current and switch gates of a pd bench run.")
    parser.add_argument("folder", metavar="DIR", type=Path, help=f"run folder holding {RECORD}")
    args = parser.parse_args(argv)

    try:
        states = read_states(args.folder / RECORD)
    except PowerDownError as err:
        print(f"pd: FAIL: {err}", file=sys.stderr)
        return 1

    # A gate above the limit fails the gate row with its value, and no current is printed, so
    # the run fails both rows. Exit 1 would void the gate figure too.
    print(f"pd_gate_v = {gate_figure(states):.6g}")
    try:
        figures = current_figures(states)
    except PowerDownError as err:
        print(f"pd: FAIL: {err}; no current is printed", file=sys.stderr)
        return 0 if gate_figure(states) > GATE_LIMIT_V else 1
    print("\n".join(f"{name} = {value:.6g}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
