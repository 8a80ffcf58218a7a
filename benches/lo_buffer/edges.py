# ==================================================================================================
# edges.py
# Overlap, duty, skew and edge times of the LO buffer gates
# ==================================================================================================
from __future__ import annotations

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# Limits -------------------------------------------------------------------------------------------
# Allowed departure, in steps, of a time step from the mean step. It is far narrower than the
# uneven steps of a raw (not linearized) ngspice record.
GRID_TOL  = 1e-3
# wrdata prints 9 significant digits unless numdgt is set, so a printed time can be off by 5e-9
# of its value. Twice that is added to the step allowance, or a long record would be refused.
PRINT_REL = 1e-8
# Allowed departure of the record span from a whole number of LO cycles, in cycles. A thousandth
# of a cycle is 2.3 ps at 433 MHz, more than one step of a fine grid.
CYCLE_TOL = 1e-3
# Rise and fall times run between these shares of VDD.
EDGE_LOW  = 0.1
EDGE_HIGH = 0.9
COLUMNS   = 3
PS        = 1e12


class EdgesError(ValueError):
    """The record or the log cannot give the figures. The message says why."""


@dataclass(frozen=True)
class EdgesResult:
    overlap_s: float  # time per LO cycle with both gates above vth
    duty1:     float  # share of the record with G1 above VDD/2
    duty2:     float  # share of the record with G2 above VDD/2
    skew12_s:  float  # least G2 rise minus G1 fall, through vth
    skew21_s:  float  # least G1 rise minus G2 fall, through vth
    rise1_s:   float  # slowest 10 % to 90 % edge of G1
    fall1_s:   float  # slowest 90 % to 10 % edge of G1
    rise2_s:   float  # slowest 10 % to 90 % edge of G2
    fall2_s:   float  # slowest 90 % to 10 % edge of G2

    def figures(self, tag: str) -> list[tuple[str, float]]:
        return [
            (f"overlap_{tag}_ps", self.overlap_s * PS),
            (f"duty1_{tag}_pct",  self.duty1 * 100.0),
            (f"duty2_{tag}_pct",  self.duty2 * 100.0),
            (f"duty_{tag}_pct",   min(self.duty1, self.duty2) * 100.0),
            (f"skew12_{tag}_ps",  self.skew12_s * PS),
            (f"skew21_{tag}_ps",  self.skew21_s * PS),
            (f"rise1_{tag}_ps",   self.rise1_s * PS),
            (f"fall1_{tag}_ps",   self.fall1_s * PS),
            (f"rise2_{tag}_ps",   self.rise2_s * PS),
            (f"fall2_{tag}_ps",   self.fall2_s * PS),
        ]


# Record -------------------------------------------------------------------------------------------
def read_record(path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Time, V(G1) and V(G2) from a wrdata record. A first line that is not all numbers holds the
    vector names and is skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise EdgesError(f"cannot read record {path}: {err}") from err

    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number > 1:
                raise EdgesError(f"record {path} is garbled at line {number}: "
                                 f"{line.strip()[:60]!r}") from None
            if len(fields) != COLUMNS:
                raise EdgesError(f"record {path} names {len(fields)} vectors, expected 3 "
                                 f"(time, V(G1), V(G2))") from None
            continue
        if len(values) != COLUMNS:
            raise EdgesError(f"record {path} has {len(values)} columns at line {number}, "
                             f"expected 3 (time, V(G1), V(G2))")
        rows.append(values)

    if not rows:
        raise EdgesError(f"record {path} is empty")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise EdgesError(f"record {path} holds a non-finite value")
    return data[:, 0].copy(), data[:, 1].copy(), data[:, 2].copy()


def read_vth(path, tag: str) -> float:
    """The switch threshold that the deck prints in its log as vth_TAG_v."""
    name = f"vth_{tag}_v"
    try:
        lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as err:
        raise EdgesError(f"cannot read log {path}: {err}") from err

    # A garbled line under the name fails the run even when a clean one is also present.
    values = set()
    for line in lines:
        if not re.match(rf"\s*{re.escape(name)}\b", line):
            continue
        found = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*", line)
        try:
            value = float(found.group(1)) if found else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise EdgesError(f"log {path} holds a garbled {name} line: {line.strip()[:60]!r}")
        if not value > 0:
            raise EdgesError(f"{name} is {value:g} V, not positive")
        values.add(value)

    if not values:
        raise EdgesError(f"log {path} holds no {name} line")
    if len(values) > 1:
        raise EdgesError(f"log {path} gives {name} {len(values)} different values")
    return values.pop()


def _uniform_step(t: np.ndarray) -> float:
    if t.size < 2:
        raise EdgesError("record holds fewer than two samples")
    dt = (t[-1] - t[0]) / (t.size - 1)
    if not dt > 0:
        raise EdgesError("record time does not increase")
    allowed = GRID_TOL * dt + PRINT_REL * np.max(np.abs(t))
    if np.max(np.abs(np.diff(t) - dt)) > allowed:
        raise EdgesError("record is not on a uniform time grid (linearize it first)")
    return float(dt)


# Crossings ----------------------------------------------------------------------------------------
def crossings(t, v, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Rising and falling times of v through level, interpolated between samples. A sample at
    exactly the level counts as below it."""
    above = v > level
    i = np.flatnonzero(above[:-1] != above[1:])
    times = t[i] + (level - v[i]) / (v[i + 1] - v[i]) * (t[i + 1] - t[i])
    rising = above[i + 1]
    return times[rising], times[~rising]


def above_parts(v, level: float) -> tuple[np.ndarray, np.ndarray]:
    """Part of each sample interval, as start and end fractions, in which the interpolated v is
    above level. An empty part has its end before its start."""
    v0, v1 = v[:-1], v[1:]
    above0, above1 = v0 > level, v1 > level
    split = above0 != above1
    cross = np.zeros_like(v0)
    cross[split] = (level - v0[split]) / (v1[split] - v0[split])
    start = np.where(above0, 0.0, np.where(above1, cross, 1.0))
    end = np.where(above1, 1.0, np.where(above0, cross, 0.0))
    return start, end


def _edge_spans(starts, ends, aborts) -> np.ndarray:
    """Time from each start to the first end after it. An edge with an abort before its end is a
    runt, and one whose end lies past the record is cut off. Both are left out."""
    spans = []
    for start in starts:
        j = np.searchsorted(ends, start, side="right")
        k = np.searchsorted(aborts, start, side="right")
        if j == ends.size or (k < aborts.size and aborts[k] < ends[j]):
            continue
        spans.append(ends[j] - start)
    return np.array(spans)


def edge_times(t, v, vdd: float) -> tuple[np.ndarray, np.ndarray]:
    """10 % to 90 % times of the complete rising edges and 90 % to 10 % times of the complete
    falling edges."""
    low_up, low_down = crossings(t, v, EDGE_LOW * vdd)
    high_up, high_down = crossings(t, v, EDGE_HIGH * vdd)
    return _edge_spans(low_up, high_up, low_down), _edge_spans(high_down, low_down, high_up)


def least_skew(falls, rises, period: float) -> float | None:
    """Each fall is paired with the rise nearest to it within half an LO period, and the skew is
    the rise time minus the fall time, so it is negative when the other gate rises before this
    one has fallen. Falls at the ends of the record with no such rise are left out."""
    skews = []
    for fall in falls:
        offsets = rises - fall
        near = offsets[np.abs(offsets) < period / 2]
        if near.size:
            skews.append(near[np.argmin(np.abs(near))])
    return min(skews) if skews else None


# Figures ------------------------------------------------------------------------------------------
def measure(t, g1, g2, vdd: float, f_lo: float, vth: float) -> EdgesResult:
    """Figures of one record. Raises EdgesError whenever the record cannot decide one of them."""
    t, g1, g2 = (np.asarray(x, dtype=float) for x in (t, g1, g2))

    # arguments
    if t.ndim != 1 or g1.shape != t.shape or g2.shape != t.shape:
        raise EdgesError("time and gate voltages must be equal-length 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(g1)) and np.all(np.isfinite(g2))):
        raise EdgesError("record holds a non-finite value")
    if not (math.isfinite(vdd) and vdd > 0):
        raise EdgesError(f"VDD must be positive, got {vdd}")
    if not (math.isfinite(f_lo) and f_lo > 0):
        raise EdgesError(f"LO frequency must be positive, got {f_lo}")
    if not (math.isfinite(vth) and 0 < vth < vdd):
        raise EdgesError(f"vth of {vth:g} V does not lie between 0 and VDD ({vdd:g} V)")

    # record span
    _uniform_step(t)
    span = t[-1] - t[0]
    cycles_exact = span * f_lo
    cycles = round(cycles_exact)
    if cycles < 1 or abs(cycles_exact - cycles) > CYCLE_TOL:
        raise EdgesError(f"record spans {cycles_exact:.4f} LO cycles, not a whole number")
    width = np.diff(t)

    # complete edges of each gate
    levels = (("vth", vth), ("VDD/2", vdd / 2), ("10 % of VDD", EDGE_LOW * vdd),
              ("90 % of VDD", EDGE_HIGH * vdd))
    gates = {}
    for label, v in (("G1", g1), ("G2", g2)):
        for level_name, level in levels:
            up, down = crossings(t, v, level)
            if not (up.size and down.size):
                raise EdgesError(f"{label} lacks a rising or a falling crossing of {level_name} "
                                 f"({level:.4g} V), so it is stuck or does not swing")
        rise, fall = edge_times(t, v, vdd)
        if not (rise.size and fall.size):
            raise EdgesError(f"{label} has no complete 10 % to 90 % rising or falling edge")
        gates[label] = (v, rise, fall)

    # overlap through vth
    start1, end1 = above_parts(g1, vth)
    start2, end2 = above_parts(g2, vth)
    both = np.clip(np.minimum(end1, end2) - np.maximum(start1, start2), 0.0, None)
    overlap = float(np.sum(both * width)) / cycles

    # duty at VDD/2
    duty = []
    for v in (g1, g2):
        start, end = above_parts(v, vdd / 2)
        duty.append(float(np.sum(np.clip(end - start, 0.0, None) * width)) / span)

    # skew through vth
    rise1, fall1 = crossings(t, g1, vth)
    rise2, fall2 = crossings(t, g2, vth)
    skew12 = least_skew(fall1, rise2, 1.0 / f_lo)
    skew21 = least_skew(fall2, rise1, 1.0 / f_lo)
    if skew12 is None or skew21 is None:
        raise EdgesError("no falling gate has a rising edge of the other within half an LO "
                         "period, so the skew is undecided")

    return EdgesResult(overlap, duty[0], duty[1], float(skew12), float(skew21),
                       float(np.max(gates["G1"][1])), float(np.max(gates["G1"][2])),
                       float(np.max(gates["G2"][1])), float(np.max(gates["G2"][2])))


def measure_run(folder, tag: str, vdd: float, f_lo: float) -> EdgesResult:
    folder = Path(folder)
    t, g1, g2 = read_record(folder / f"edges_{tag}.txt")
    vth = read_vth(folder / "run.log", tag)
    try:
        return measure(t, g1, g2, vdd, f_lo, vth)
    except EdgesError as err:
        raise EdgesError(f"{tag}: {err}") from err


# Command line -------------------------------------------------------------------------------------
def _positive(text: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def _tag(text: str) -> str:
    if not re.fullmatch(r"\w+", text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a size tag (letters, digits, _)")
    return text


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="edges.py",
        description="Overlap, duty, skew and edge times of the LO buffer gates G1 and G2.")
    parser.add_argument("--vdd", type=_positive, required=True, help="supply, V")
    parser.add_argument("--f-lo", type=_positive, required=True, help="LO frequency, Hz")
    parser.add_argument("folder", metavar="DIR", type=Path,
                        help="run folder holding run.log and edges_TAG.txt")
    parser.add_argument("tags", metavar="TAG", nargs="+", type=_tag,
                        help="cell size (min, typ, max)")
    args = parser.parse_args(argv)
    if len(set(args.tags)) != len(args.tags):
        parser.error("a tag is given twice")

    # Every tag is measured before any figure is printed, so a failing tag leaves no figures of
    # the others behind.
    lines = []
    try:
        for tag in args.tags:
            result = measure_run(args.folder, tag, args.vdd, args.f_lo)
            lines += [f"{name} = {value:.4f}" for name, value in result.figures(tag)]
    except EdgesError as err:
        print(f"edges: FAIL: {err}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
